DCO core
========

The DCO core is a three-stage current-starved ring on the LDO's output vdco.
One sink under the ring's NMOS carries a mirror of iref_dco (20.4 uA from the
bias cell). The five-bit band bank switches MIM capacitance off each ring node
and adds 40 uA of ring current a band step, and the eight-bit binary fine DAC
steers PMOS unit currents away from the ring. A level shifter brings one ring
node to vdd for the post-divider and the hybrid /4/5 prescaler.

1. Current reference
--------------------

iref_dco enters a diode-connected nfet_01v8 (W 2.5, L 0.5 um) at about gm/ID
10. The diode's gate drives ngate through a low-pass filter, and ngate is the
gate of every current source of the core: the ring's sink (80 diode units),
the band sources (two units a band step) and the fine DAC's reference, which
turns the current into pgate for the DAC's PMOS units. The filter keeps the
bias cell's noise off the ring current above its corner.

Table 1 gives the filter.

.. list-table:: Table 1. Mirror gate filter
   :header-rows: 1

   * - element
     - device
     - value
   * - resistor
     - res_high_po_0p35, L 21 um
     - 21.9 kohm
   * - MOS capacitor
     - nfet_01v8, W 10, L 10 um, 320 fingers
     - 234 pF
   * - MIM capacitor, over the MOS capacitor
     - cap_mim_m3_1, 70.6 um square
     - 10 pF
   * - sink and band source gates
     -
     - about 1.5 pF
   * - diode, 1/gm
     -
     - about 5 kohm
   * - time constant, (R + 1/gm) C
     -
     - 6.7 us (24 kHz)

The MOS capacitor sits in inversion at ngate (0.79 to 0.85 V) and keeps 7.2
to 7.5 fF/um2 at tt, ss 125 C, ff -40 C and ss -40 C (scratch ac runs,
schematic). No current flows in the resistor in steady state, so ngate is the
diode's voltage, and neither the ring's headroom nor the band coverage
depends on the filter.

2. Code-change memory
---------------------

A code change moves vn, the ring's sink node, and the drains of the band
sources, which fall to ground when a band bit turns off and rise to vn when
it turns on. Their gate-drain capacitance couples a charge into ngate at each
change, and the filter holds the kick for its time constant, which is far
longer than the 300 ns after which a hop's DCO must lie within 0.05 % of its
settled frequency. The kick falls as 1/C, and at a fixed corner frequency the
resistor's noise falls as 1/sqrt(C), so the filter was mended by its
capacitance and not by a faster RC. The kick reaches the ring current through
the sinks' gm/ID, which is highest cold, so the capacitance was sized with
margin over the 140 pF that would read about 0.055 % at ff and at ss -40 C.

Table 2 gives the kick of the hop's band change at tt before and after the
mend (up direction, 480 MHz code to 600 MHz code).

.. list-table:: Table 2. Mirror gate kick at tt
   :header-rows: 1

   * - filter
     - gate kick
     - DCO gain to the gate
     - deviation at 300 ns
     - fitted time constant
   * - 480 kohm, 11 pF
     - 0.93 mV
     - 0.71 %/mV
     - 0.66 %
     - 6.1 us
   * - 22 kohm, 246 pF
     - 0.043 mV
     - 0.69 %/mV
     - 0.030 %
     - 6.6 us

Both rows re-read the up run's wave of the hop bench at commit ef24e08
(signoff sim signoff/pll.toml, bench hop, tt, schematic), the first with the
filter of commit 1cc1630 and the second with the mended one, through the
functions of the committed bench over the first 2.2 us. Against the dco
bench's settled reading they read 0.63 % and 0.006 % at 300 ns. The time
constants are those of the fit, against 5.3 us and 6.7 us from the filters'
elements. Section 3 gives whole runs of the bench.

3. Response to a hop's code change
----------------------------------

The hop bench drives the preset codes of 480 MHz and 600 MHz (the dco bench's
preset) through dfxtp_1 flops clocked by one reference edge through a buf_2,
each bit leaving through a buf_1 as in the loop deck. The core runs on the
bias cell and the LDO and is loaded with the post-divider's and the counters'
input stages. Each direction starts from the running state at its old code,
with the flops' latches set to the old code, and 2.2 us are kept after the
edge. The frequency is read over windows of whole prescaler cycles, about
25 ns long.

Two settled levels are used. The first is the dco bench's reading at the end
of its chained runs at the code. The second is the level that the record
itself reaches with the mirror gate back at its value before the edge, found
by a straight line of window frequency against the window's gate voltage
from 300 ns on. The gate's DC value is the diode's and does not depend on the
code, and at tt the line left a residue of 4e-7 of the frequency, so the
second level holds the record's whole slow part. deviation_pct is the
largest deviation from 300 ns after the change on, over both directions and
against both levels. The record against the second level is fitted with
a exp(-t / tau) from 300 ns on, one tau for both directions, and a is divided
by the relative settled change (f_new - f_old) / f_new, so that a positive
response overshoots past the new frequency. code_delay_ns runs from the
reference edge at the flops' clock to the last changed bit at the switch
gates, which are the core's band and fine pins and the band bank's own
inverted bits.

The bench of its own keeps 2.2 us and runs outside CI (make hop, through
whole/hop.toml), because it takes 43 to 61 minutes a corner. In CI the model
bench runs the same deck with 1.0 us kept after the edge, prints its figures
with the prefix hop_ (hop_deviation_pct is the figure of the row
dco_hop_response) and gives the fitted response and the code delay to the
model. Re-read over the first 1.1 us, the tt records of Table 3 give the same
deviation_pct, a tau of 6.65 us in place of 6.60 and responses within 15 %.

Table 3 gives the bench's figures (signoff sim signoff/pll.toml, bench hop,
schematic, commit bbb58d9, with the fine DAC of that time). The deviations against the gate's level are the
filter's kick, 0.037 to 0.045 mV at the gate. The larger deviations against
the dco bench's reading come from that reading's own error at the 480 MHz
code (Design failures, note 64), and they set deviation_pct.

.. list-table:: Table 3. Response to the hop's code change
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - 480 MHz code (band, fine)
     - 10, 146
     - 19, 148
     - 2, 130
   * - 600 MHz code (band, fine)
     - 18, 97
     - 27, 106
     - 9, 133
   * - gate kick, up and down (mV)
     - 0.043, -0.043
     - 0.045, -0.045
     - 0.037, -0.037
   * - deviation from 300 ns against the gate's level, up and down (%)
     - 0.033, 0.032
     - 0.026, 0.031
     - 0.035, 0.037
   * - deviation from 300 ns against the dco bench's reading, up and down (%)
     - 0.009, 0.042
     - 0.006, 0.048
     - 0.023, 0.038
   * - deviation_pct (%)
     - 0.042
     - 0.048
     - 0.038
   * - fitted response, up and down
     - 0.0016, 0.0013
     - 0.0012, 0.0012
     - 0.0018, 0.0014
   * - fitted tau, shared (us)
     - 6.60
     - 7.95
     - 5.64
   * - fitted tau, up and down (us)
     - 6.60, 6.60
     - 7.33, 8.41
     - 5.69, 5.60
   * - code_delay_ns, up and down
     - 1.30, 1.25
     - 1.17, 1.06
     - 0.70, 0.69
   * - bench time beside six other simulations (minutes)
     - 45.1
     - 42.9
     - 61

The response is a small overshoot in both directions, 0.12 to 0.18 % of the
code's relative step, and largest at ff, where the DCO's gain to the gate is
0.89 to 0.93 %/mV against 0.70 to 0.74 at tt. Its time constant is the
filter's, longer at ss, where the resistor corner is high. The code delay is set by the band4 bit, whose
buf_1 drives the sixteen switches of the largest band source, and the bank's
inverter after it.

4. Figures at the corners
-------------------------

Table 4 gives the DCO core's other rows on the mended filter (signoff sim
signoff/pll.toml, benches dco, supply and vdco, nominal, schematic, commits
9c7adda to d4ae8f7, whose circuits are one). The filter carries no current
in steady state, and the worst corners' band figures match those of the
former filter in the whole run of .ci/run on commit f896acd (423.3 and
695.5 MHz, 52.84 % and 1.516 V).

.. list-table:: Table 4. DCO core figures
   :header-rows: 1

   * - figure
     - bench
     - tt
     - ss
     - ff
   * - band-covered interval (MHz)
     - dco
     - 324.6 to 896.8
     - 247.4 to 695.8
     - 423.3 to 1136.0
   * - least band overlap (%)
     - dco
     - 55.4
     - 52.8
     - 60.6
   * - largest band step (%)
     - dco
     - 3.86
     - 3.34
     - 3.87
   * - fine range (%)
     - dco
     - 6.93
     - 5.97
     - 8.18
   * - Kdco (MHz per fine LSB)
     - dco
     - 0.172
     - 0.148
     - 0.205
   * - code for 600 MHz (band, fine)
     - dco
     - 18, 98
     - 27, 112
     - 9, 135
   * - least running vn (V)
     - dco
     - 0.424
     - 0.442
     - 0.426
   * - repeat error (fine LSB)
     - dco
     - 1.52
     - 5.94
     - 1.22
   * - vdco after three chained runs (V)
     - dco
     - 1.5064
     - 1.5156
     - 1.4944
   * - vdco settled (V)
     - vdco
     - 1.5055
     - 1.5113
     - 1.4947
   * - chained runs until vdco held
     - vdco
     - 5
     - 6
     - 5
   * - DCO shift for the 1.80 to 1.75 V step (%)
     - supply
     - 0.115
     - 0.138
     - 0.089
   * - iref_dco shift for the step (%)
     - supply
     - 0.037
     - 0.016
     - 0.081

At ss, -40 C and 1.71 V the least running vn over the band table is 0.359 V,
above the 0.35 V that keeps the sink saturated, and the bands cover 257.2 to
793.2 MHz (signoff sim signoff/pll.toml, bench dco, ss with temp=-40, nominal,
schematic, commit 1153fa3, whose circuit is that of 9c7adda).

The repeat error is not the filter's: the mirror gate held within 10 uV
through every run, and the error is that of a reading taken 5 ns after a
run's start, inside the ring's own start (Design failures, note 64).

5. Layout
---------

layout/dco_core.py draws the core as one cell, 464.7 by 291.6 um (612.8 by
275.7 um in its first drawing). The mirror and its gate filter stand at the
left, with the filter MIM over the MOS capacitor. The ring bank stands right
of the mirror in a substrate guard ring, and the fine DAC's array over the
ring bank, beside the filter. The level shifter and the prescaler stand
right of the ring bank. Every port drops on m3 to an m2 channel under the
parts, where the top cell labels it. The guard rings of the mirror and the
ring bank join vss there, the cell's one substrate ground.

Each ring node has a slice of the capacitor field, which holds its fixed
load and its five band strips side by side with their bottoms aligned. The
top plates leave downward on m4 to the node's line under its slice, and the
line meets the node's m3 spine. The three stages stand under the field at a
21 um pitch, so that each node's spine, between its stage's drains and the
next stage's gates, lies under its own slice. The plate switches and holds
stand under their strips, and each plate's spine rises straight into its
strip. The ring nodes reach the level shifter on m4 across the bank's right
side, not through the channel. n3 runs back from the third stage to the
first across the ring rows and carries 4 to 6 fF more than n1 and n2,
which its smaller fixed load gives back.

The DAC's units fill eight rows of 32 places (four rows of bit 7, two of
bit 6, one of bit 5 and one of bits 4 to 0), each row between two dummies.
The steering and dump switches of a row's units stand left of its first
dummy, and each unit node runs along its own row to a spine beside the
switches. The bit drivers stand in one NMOS and one PMOS row under the
array, where the bits' local nets share tracks. pgate drops between vss and
vdco and runs on the top track of every unit row, away from the code lines.

Table 5 gives the wiring of the nets that set the ring's frequency and the
DAC's steps, as the sum of the extracted capacitors on each net (signoff
extract signoff/dco_core.toml dco_core, extracted).

.. list-table:: Table 5. Extracted wiring (fF)
   :header-rows: 1

   * - net
     - commit 6802726
     - commit b549bfe
   * - n1, n2, n3
     - 169.0, 178.7, 194.9
     - 129.1, 127.3, 133.4
   * - vn
     - 474.1
     - 450.3
   * - u0, u1, u2, u3
     - 64.7, 64.7, 64.2, 62.7
     - 26.6, 36.7, 37.8, 39.3
   * - u4, u5, u6, u7
     - 57.0, 68.8, 129.1, 256.2
     - 37.2, 53.5, 107.9, 216.6
   * - pgate
     - 782.6
     - 822.5
   * - ngate
     - 2,388
     - 2,355
   * - whole cell
     - 8,634
     - 9,089

About 100 fF of each ring node's wire lies inside the devices and the MIMs,
in the drain strips beside their sources (22 to 28 fF to vdco and 15 to 19
fF to vn or s1) and at the edges of the node's own strips (24 to 27 fF to
their plates). A row of 32 units and their switches carries 53 fF of unit
node, so u7 keeps four times that. The whole cell's wiring grew with the
vss and vdco rails of the longer rows.

The drawn nodes carry 100 fF more wire than the schematic's former 30 fF
estimates, and the fixed loads were cut from 11.75 um squares (276 fF) to
10.2 um (10.07 um on n3), which keeps the band ends that the schematic had
with those estimates. The schematic now holds no wire loads inside the core,
and every configuration simulates the extracted cell. Table 6 gives the
core's rows on it (signoff run signoff/pll.toml on a clone of commit
fb0a748, extracted with parasitics c and the fingers merged).

.. list-table:: Table 6. DCO core figures on the extracted cell
   :header-rows: 1

   * - figure
     - bench
     - tt
     - ss
     - ff
   * - band-covered interval (MHz)
     - dco
     - 322.8 to 894.3
     - 248.2 to 703.6
     - 416.5 to 1115.8
   * - least band overlap (%)
     - dco
     - 50.7
     - 44.3
     - 59.8
   * - largest band step (%)
     - dco
     - 4.15
     - 4.11
     - 4.03
   * - Kdco (MHz per fine LSB)
     - dco
     - 0.178
     - 0.152
     - 0.207
   * - vdco after three chained runs (V)
     - dco
     - 1.5063
     - 1.5155
     - 1.4944
   * - dnl_max_lsb (LSB)
     - dac
     - 0.220
     - 0.878
     - 0.249
   * - DCO shift for the 1.80 to 1.75 V step (%)
     - supply
     - 0.121
     - 0.133
     - 0.094

The dac bench reads each code over whole cycles of four DCO periods, the
prescaler's cycle with mod low. With the first drawing of the prescaler the
dco edges repeated a pattern every five periods at tt and about every six at
ss, as the prescaler's kick on its input would in /5 and /6, and
fine_dac_linearity missed at tt (1.001 LSB) and ss (1.958 LSB) on the cell
of commit b549bfe (Design failures, note 74). With the compact prescaler
(the document Prescaler, section 7) the same bench reads 0.220, 0.878 and
0.249 LSB at tt, ss and ff, and 0.175 to 0.556 LSB over the ten tt samples,
so both DAC rows are met. The ss figure lies 0.02 LSB inside the row's
0.9 LSB, closer than the bench's two readings of the mid-scale carry have
agreed at every corner (signoff/pending, dac_bench_resolution).

Fine DAC
========

The fine DAC trims the ring current of the DCO between band steps. It is an
eight-bit binary-weighted current-steering array of PMOS units fed from vdco
and biased from pgate, the gate that the mirror's 20 reference units set. A
unit whose bit is 0 steers its current into vn, where the ring's sink takes it
in place of ring current. A bit at 1 dumps its units' current to vss, so more
of the sink's current flows through the ring and the frequency rises with the
code.

1. Circuit
----------

Each unit (W 2, L 4 um, 1 uA) feeds a pair of PMOS switches (W 2, L 0.5 um
each, per unit), one to vn and one to vss. A switch is on with its gate at
vss and off with its gate at vdd. The switch that conducts is saturated and
serves as the unit's cascode, so the unit's drain (u) stays at one voltage in
both states, and no node whose voltage follows the code hangs on vn. Table 1
lists the bits.

.. list-table:: Table 1. Bits
   :header-rows: 1

   * - bit
     - units (m)
     - switch pair, per switch
     - final driver of the steering gate, n / p
     - final driver of the dump gate, n / p
   * - 7
     - 128
     - 128 x W 2, L 0.5 um
     - 16 / 32 um
     - 32 / 4 um
   * - 6
     - 64
     - 64 x W 2, L 0.5 um
     - 8 / 16 um
     - 16 / 2 um
   * - 5
     - 32
     - 32 x W 2, L 0.5 um
     - 4 / 8 um
     - 8 / 1 um
   * - 4
     - 16
     - 16 x W 2, L 0.5 um
     - 2 / 4 um
     - 4 / 0.5 um
   * - 3 to 0
     - 8 to 1
     - 8 to 1 x W 2, L 0.5 um
     - 1 to 0.42 / 2 to 0.42 um
     - 2 to 0.42 / 0.42 um

The units and the mirror's reference units are the same device, so the LSB
follows the reference current. The units keep the size that gives 1.2 %
current mismatch at 1 uA.

2. Switch drivers
-----------------

Each bit drives its two switch gates from local drivers whose sizes scale
with the bit's weight, so that bit 7's switches (about 1.1 pF of gate each,
estimated from the gate area) and bit 0's switches move together. The code
line sees one small inverter per bit, which drives a larger one, and that
drives two branches of matched delay: an inverter to the steering gate's
driver and a pass gate to the dump gate's driver. The steering gate's driver
has balanced edges. The dump gate's driver has a pull-up of a quarter of its
pull-down's width, so a bit moving from vss to vn turns its dump switch off
only after its steering switch is on. For that moment the unit's current is
shared between the two, which costs nothing. A bit moving from vn to vss is
left without a path for about 30 ps (bit 7 at tt, in the scratch deck of
Table 2), in which its node u rises by about 60 mV, and that charge goes to
vss with the current that follows it.

The DAC adds about 0.35 ns from the code line to the switches at tt against
about 0.13 ns before, through three driver stages in place of one inverter.

3. The mid-scale carry
----------------------

At the carry between 127 and 128 every bit switches. In the earlier cell each
unit fed a cascode with its gate at vss, and an NMOS switch took the cascode's
drain (d) to vn and another to vss, the first driven through an inverter
(inv_1) from the code and the second by the code itself. Two dynamic faults
took charge from vn at every carry, whatever its direction.

- A bit moving from vss to vn took its node d from vss up to vn (about
  0.4 V), and the charge came from vn. The nodes of bits 0 to 6 (127->128)
  and of bit 7 (128->127) hold about the same capacitance.
- Both NMOS switches of a bit moving from vn to vss conducted for an inverter
  delay, 133 ps for bit 7 at tt, and shorted vn to vss through d.

Table 2 gives the charge that the carry delivered into vn beyond an ideal
step, in a scratch deck of the DAC alone: pgate from 20 reference units at
20 uA, vn held at 0.4 V by a source, vdco at 1.5 V, and the code from kit
flops (dfxtp_1) through buf_1 (schematic; the earlier cell at commit 0f76ff0,
the present one at commit cb452f8). A negative figure is charge taken from
vn, which the ring must make up, so the DCO gains phase.

.. list-table:: Table 2. Charge into vn at a code change (fC), DAC cell alone
   :header-rows: 1

   * - cell
     - corner
     - 127->128
     - 128->127
   * - earlier
     - tt
     - -90.8
     - -69.7
   * - earlier
     - ss
     - -87.2
     - -70.6
   * - earlier
     - ff
     - not read
     - -69.5
   * - present
     - tt
     - +2.2
     - -1.1
   * - present
     - ss
     - +1.0
     - +1.1
   * - present
     - ff
     - not read
     - -1.6

At about 2.5 mA of ring current, 70 to 91 fC is 28 to 36 ps of DCO phase,
which matches the 30 to 45 ps that each 127 <-> 128 change took from the
divided edge in the transistor loop at ff. A change of bit 0 alone moves about
1 fC in either cell.

The full core shows the same. Table 3 compares a run that changes the code
from 127 to 128 at 300 ns and back 3.1 us later with a run held at 127, both
from the same start (bias, LDO and dco_core, band 18, 608 MHz, codes from kit
flops, scratch deck, tt, schematic, commit 0f76ff0). The phase jump is the
step in the changed run's lead over the held run between straight fits of
the 40 ns before the change and the 60 ns after it. The frequency step is
read over 100 ns windows centred 300 ns, 1 us and 3 us after the change, in
the LSB of the dac bench at the same corner (0.1896 MHz).

The same pair of runs was made with a scratch copy of the mirror whose gate
filter is a 200 pF MOS capacitor with 27 kohm, in place of 11 pF with 480
kohm, changing back after 1.1 us (605 MHz, same deck and commit).

.. list-table:: Table 3. The carry of the earlier cell in the core, tt
   :header-rows: 1

   * - quantity
     - present mirror
     - mirror with 200 pF, 27 kohm
   * - phase jump at 127->128, DCO edge
     - +28.4 ps
     - +29.4 ps
   * - phase jump at 128->127, DCO edge
     - +27.3 ps
     - +25.5 ps
   * - frequency step at 300 ns
     - 1.054 LSB
     - 1.065 LSB
   * - frequency step at 1 us
     - 1.026 LSB
     - 1.067 LSB
   * - frequency step at 3 us
     - 1.065 LSB
     - not run
   * - vn 0.5 ns after 127->128
     - -2.1 mV
     -
   * - mirror gate (ngate) 0.5 ns after 127->128
     - -0.013 mV
     -

The carry's excess is therefore a phase jump at the change, not a frequency
error. The step is the same at 300 ns, 1 us and 3 us, and a mended current reference
leaves both the jump and the step as they were, so the filtered mirror gate
keeps no memory of the carry and is not its cause.

In the closed loop the carry is crossed cycle by cycle. Table 4 gives the
phase jump at each of ten changes, 127 to 128 and back every 25 ns from kit
flops, against a run held at 127 (bias, LDO and dco_core, band 18, 657 MHz,
ff, schematic, scratch deck; the jump from fits of the 20 ns before and after
each change, the step in the ff LSB of 0.204 MHz).

.. list-table:: Table 4. Phase jump at the carry, toggled every 25 ns, ff
   :header-rows: 1

   * - cell
     - commit
     - 127->128 (five changes)
     - 128->127 (five changes)
     - frequency step
   * - earlier
     - 0f76ff0
     - +31.1 to +37.1 ps
     - +24.8 to +29.2 ps
     - 1.02 to 1.19 LSB
   * - present
     - cb452f8
     - -1.2 to -0.2 ps
     - -0.3 to +1.0 ps
     - 0.85 to 1.01 LSB

4. Static error
---------------

With the charge gone, what remains at the carry is the units' mismatch, which
grows as the unit's times the square root of 255 (0.19 LSB rms at 1.2 %). At
tt sample 3 the mid-scale carry now reads 1.41 and 1.36 LSB, against 1.55 and
1.90 LSB with the earlier cell, so about 0.4 LSB of that sample's carry is
static. The earlier readings (whole run of commit 4569f80) differed by 0.35
LSB between themselves, which points to the charge of section 3 for the
rest. The units keep their size: the static part meets the
0.9 LSB row over the ten samples at tt without the larger units (W 4, L 8 um)
that moved the model's trimmed bandwidth (Design failures, note 53).

5. Measured figures
-------------------

Table 5 gives the bench figures of the present cell (signoff sim
signoff/pll.toml, schematic of bias, ldo and dco_core; dac at tt nominal on
commit cb452f8, the other runs on commit 42cbae1, which holds the same
circuit). The repeat error is the difference between the two readings of the
mid-scale carry in one run.

.. list-table:: Table 5. Bench figures
   :header-rows: 1

   * - bench, corner, samples
     - figure
     - value
   * - dac, tt, nominal
     - dnl_max_lsb
     - 0.211 LSB
   * - dac, tt, nominal
     - lsb_mhz at band 18, 604.0 MHz
     - 0.184 MHz
   * - dac, tt, nominal
     - repeat_error_lsb
     - 0.005 LSB
   * - dac, tt, 10 samples
     - dnl_max_lsb (fine_dac_mismatch)
     - 0.251 to 0.577 LSB, worst at sample 4
   * - dac, tt, 10 samples
     - repeat_error_lsb
     - 0.037 to 0.189 LSB
   * - dco, tt, nominal
     - kdco_mhz_per_lsb
     - 0.177 MHz
   * - dco, tt, nominal
     - fine_range_pct
     - 7.11 %
   * - dco, tt, nominal
     - band_step_max_pct
     - 3.81 %
   * - dco, tt, nominal
     - cover_low_mhz, cover_high_mhz
     - 324.2, 897.4 MHz
   * - dco, tt, nominal
     - overlap_min_pct
     - 56.5 %
   * - dco, tt, nominal
     - vdco_v
     - 1.506 V
   * - supply, tt, nominal
     - dco_shift_pct
     - 0.152 %

The fine range at tt is 1.87 times the largest band step, above the 1.5
times that the range needs.

At ff the systematic excess of the carry is gone too. The nominal mid-scale
carry reads 0.99 and 1.11 LSB against 1.22 and 1.30 with the earlier cell,
and sample 3, whose carry read 2.16 and 2.09 LSB before, reads 1.36 and 1.42
LSB (Design failures, note 53; signoff sim signoff/pll.toml, bench dac, ff,
10 samples, schematic, commit 42cbae1). Table 6 gives the ff and ss figures
that this run and the ss run (signoff sim signoff/pll.toml, bench dac, ss,
10 samples, schematic, commit f74721b, which holds the same circuit) had
reached when they were stopped.

.. list-table:: Table 6. dac bench at ff and ss, runs not finished
   :header-rows: 1

   * - corner, sample
     - dnl_max_lsb
     - lsb_mhz
     - repeat_error_lsb
   * - ff, nominal
     - 0.111
     - 0.205
     - 0.124
   * - ff, sample 1
     - 0.351
     - 0.204
     - 0.010
   * - ff, sample 2
     - 0.382
     - 0.216
     - 0.000
   * - ff, sample 3
     - 0.422
     - 0.204
     - 0.067
   * - ff, sample 4
     - 0.227
     - 0.204
     - 0.017
   * - ss, nominal
     - 0.072
     - 0.148
     - 0.119
   * - ss, sample 1
     - 0.367
     - 0.156
     - 0.076

6. Drawn array
--------------

The drawn units fill eight rows of 32 places between dummies, with each
row's steering and dump switches beside its units, and the bit drivers
stand in one NMOS and one PMOS row under the array (DCO core, section 5).
The unit nodes carry 27 to 54 fF of wire up to bit 5, 108 fF on u6 and
217 fF on u7, against the schematic's estimates of 2 to 32 fF. pgate runs
away from the code lines. Beside fine7's drop it took 19 fF from that line,
and the mid-scale carry read 3.1 LSB high (Design failures, note 74).

On the extracted cell the dac bench reads 1.001 LSB at tt, above the row's
0.9 LSB, because the prescaler's kick on the dco edges repeats every five
periods against the bench's four-period windows. Read over five-period
groups, the same run gives 0.204 LSB, a repeat error of 0.126 LSB and an
LSB of 0.184 MHz (signoff sim on a copy of signoff/pll.toml whose dco_core
has its layout and the finger-merged netlist, bench dac, tt, nominal,
extracted, commit b549bfe).

7. Verification
---------------

Two rows judge the DAC through the dac bench, both at 0.9 LSB of DNL at
most: fine_dac_linearity at tt and fine_dac_mismatch over ten samples at tt.
The carry's phase jump has no row of its own. It shows in the loop bench's
model_agreement at ff, where the transistor loop crosses the carry, and in
the scratch toggle of Table 4, which serves while designing.

Crossing corners
================

The block benches of the sign-off configuration were run once at four
crossing corners, outside CI, to show where the process, temperature, supply
and passive corners pull against each other. The corners and the rows sit in
crossings/crossings.toml, whose benches are those of signoff/pll.toml. Every
figure below is from the schematic of commit 28a754a, with no mismatch
samples. The prescaler bench ran on the counters as they stand at that
commit, before their reload moves to the divided edge. After the bandgap
amplifier was mended (section 4.1), the dco bench at ff_hot_low and the supply
bench at all four corners ran again on commit 30cde69. Tables 3 and 4 give
those figures in the columns they replace, and Table 6 sets them beside the
earlier ones.

1. Corners
----------

Table 1 gives the four corners. The first two pair the slow process with the
cold end and the fast process with the hot end at the low supply, with the
passives on their matching corners. The last two put the passives against
the transistors.

.. list-table:: Table 1. Crossing corners
   :header-rows: 1

   * - corner
     - MOS
     - supply (V)
     - temperature (°C)
     - resistors
     - capacitors
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
     - high
   * - ff_hot_low
     - ff
     - 1.71
     - 125
     - low
     - low
   * - ss_rc_low
     - ss
     - 1.71
     - 125
     - low
     - low
   * - ff_rc_high
     - ff
     - 1.89
     - -40
     - high
     - high

The supply bench steps its supply from 1.80 to 1.75 V at each corner's
process and temperature, so the corner supply does not apply to it.

2. Runs
-------

Each bench ran at the four corners in one command,
``signoff sim crossings/crossings.toml BENCH --corner
ss_cold,ff_hot_low,ss_rc_low,ff_rc_high -j 2 --samples 0``, except the dco
bench, which ran as two commands of two corners each (ss_rc_low and
ff_rc_high, then ss_cold and ff_hot_low). Table 2 gives the wall time of each
command on two cores of a machine shared with other simulations. The reruns
on commit 30cde69 took one core each.
``make crossings``, which calls ``signoff run`` on the same configuration,
was not run.

.. list-table:: Table 2. Crossing runs
   :header-rows: 1

   * - bench
     - corners
     - wall time (min)
   * - postdiv
     - all four
     - 3.7
   * - tdc
     - all four
     - 7.0
   * - supply
     - all four
     - 7.0
   * - dac
     - all four
     - 10.6
   * - dco
     - ss_rc_low, ff_rc_high
     - 12.2
   * - dco
     - ss_cold, ff_hot_low
     - 10.3
   * - prescaler
     - all four
     - 21.2
   * - dco, commit 30cde69
     - ff_hot_low
     - 6.7
   * - supply, commit 30cde69
     - ff_rc_high, ss_cold
     - 6.4
   * - supply, commit 30cde69
     - ff_hot_low, ss_rc_low
     - 5.0

3. Results
----------

Table 3 holds every row of the configuration at each corner. Each figure
comes from the command of Table 2 for its bench at the column's corner, on
the schematic. The dco rows at ff_hot_low and supply_step come from the runs
on commit 30cde69, and every other figure from commit 28a754a. The dco rows
at ss_cold, ss_rc_low and ff_rc_high and every row of the dac and prescaler
benches were not run again after the change. dco_supply at ff_hot_low, the
one row that missed, is now met.

.. list-table:: Table 3. Rows at the crossing corners (signoff sim crossings/crossings.toml, schematic)
   :header-rows: 1

   * - row
     - bench
     - limit
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - band_cover_low
     - dco
     - <= 480 MHz
     - 257.6
     - 319.8
     - 359.1
     - 284.3
   * - band_cover_high
     - dco
     - >= 600 MHz
     - 793.8
     - 805.7
     - 885.3
     - 868.2
   * - band_overlap
     - dco
     - >= 10 %
     - 46.1
     - 55.6
     - 57.4
     - 52.9
   * - dco_supply
     - dco
     - 1.45 to 1.55 V
     - 1.487
     - 1.488
     - 1.492
     - 1.500
   * - fine_dac_linearity
     - dac
     - <= 0.9 LSB
     - 0.568
     - 0.392
     - 0.151
     - 0.163
   * - supply_step
     - supply
     - <= 0.2 %
     - 0.168
     - 0.151
     - 0.153
     - 0.132
   * - prescaler_low
     - prescaler
     - <= 300 MHz
     - 1 (floor)
     - 42.95
     - 4.32
     - 1 (floor)
   * - prescaler_high
     - prescaler
     - >= 800 MHz
     - 1181
     - 2167
     - 1532
     - 2691
   * - prescaler_edge_equation
     - prescaler
     - 0.5 to 2
     - 0.518
     - 0.705
     - 0.619
     - 0.813
   * - prescaler_leakage_equation
     - prescaler
     - 0.2 to 5, ff_hot_low only
     - none
     - 3.04
     - 9.76 (outside)
     - none
   * - tdc_linearity
     - tdc
     - <= 0.9 LSB
     - 0.240
     - 0.109
     - 0.194
     - 0.265
   * - postdiv_ratio
     - postdiv
     - <= 0
     - 0
     - 0
     - 0
     - 0
   * - postdiv_glitch
     - postdiv
     - >= 600 ps
     - 822
     - 813
     - 809
     - 823

The row prescaler_leakage_equation belongs to ff_hot_low alone. The corner
list of the command replaces a row's own corners, so signoff sim judged it
at all four and reported it as not measured where the division held down to
the 1 MHz floor and the bench prints no ratio. At ss_rc_low the ratio lies
outside the row's window (section 4.2).

Table 4 gives other figures of the same runs that the loop depends on.

.. list-table:: Table 4. Other figures of the crossing runs (schematic)
   :header-rows: 1

   * - figure
     - bench
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - band for 600 MHz
     - dco
     - 23
     - 20
     - 16
     - 20
   * - Kdco (MHz per fine LSB)
     - dco
     - 0.151
     - 0.170
     - 0.177
     - 0.165
   * - repeat error (fine LSB)
     - dco
     - 1.04
     - 3.35
     - 1.75
     - 0.78
   * - least vn (V)
     - dco
     - 0.362
     - 0.524
     - 0.342
     - 0.502
   * - vdco, step bench at 1.80 V (V)
     - supply
     - 1.485
     - 1.495
     - 1.505
     - 1.482
   * - TDC step tau (ps)
     - tdc
     - 29.8
     - 25.4
     - 32.4
     - 19.5
   * - TDC sign errors
     - tdc
     - 0
     - 0
     - 0
     - 0
   * - div high phase (ns)
     - prescaler
     - 4.99
     - 4.97
     - 4.92
     - 5.01

4. Misses and their causes
--------------------------

4.1 DCO supply at ff_hot_low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The LDO holds vdco at 1.383 V at ff_hot_low, 67 mV under the window, in the
dco, dac and supply benches alike. The LDO itself follows its reference (fb
lies 4 mV above vref), and vref has fallen to 1.103 V. The bandgap's loop
amplifier has run out of headroom. Its PMOS input pair sits on VBE, which is
only 0.51 V at ff and 125 °C, while the diode of its NMOS mirror stays near
0.80 V. The input device on the diode side is then left 0.30 V from source to
drain against a saturation voltage of 0.34 V, so it falls into triode, its
output conductance rises from 0.35 to 20 uS, and the pair takes a 13.6 mV
offset to balance its currents (scratch operating points of the supply
bench's deck at ff, 1.71 V, 27 and 125 °C, schematic). Since 1 mV of offset
moves vref by about 0.65%, vref falls by 86 mV from its level at 20 °C.

Table 5 shows the fall, which starts near 80 °C and grows fast above 95 °C.
The figures come from scratch temperature sweeps of the operating point of
the same deck, with the ring held in its operating point.

.. list-table:: Table 5. Bandgap and LDO against temperature (scratch operating points, schematic)
   :header-rows: 1

   * - corner models
     - temperature (°C)
     - vref (V)
     - amplifier inputs apart (mV)
     - vdco (V)
   * - ff, resistors low, 1.71 V
     - 20
     - 1.190
     - 2.5
     - 1.486
   * - ff, resistors low, 1.71 V
     - 95
     - 1.179
     - 4.1
     - 1.475
   * - ff, resistors low, 1.71 V
     - 125
     - 1.103
     - 13.6
     - 1.383
   * - ff, resistors high, 1.89 V
     - 125
     - 1.163
     - 7.0
     - 1.462
   * - ss, resistors high, 1.71 V
     - 125
     - 1.202
     - 1.9
     - 1.502

The mirror of the amplifier now runs at W 100 um and L 20 um, a W/L of 5
against 2, and its diode sits at 0.66 to 0.73 V. The input device on its side
keeps 0.44 V from source to drain at ff and 125 °C, 0.11 V above its
saturation voltage, and the inputs stay within 3.0 mV of each other there.
The mirror's 2,000 um2 and its gm of 1.5 to 1.7 times the pair's keep its
share of the amplifier's offset near the former 0.17 mV. A width of 120 um
met the dco rows as well, but with it the supply bench found no operating
point at ff_rc_high (Design failures, note on the bandgap amplifier).

Table 6 sets the figures of the runs on commit 30cde69 beside those of commit
28a754a. vdco at ff_hot_low rose from 1.383 to 1.488 V in the dco bench.

.. list-table:: Table 6. Figures before and after the change of the mirror (signoff sim crossings/crossings.toml, schematic)
   :header-rows: 1

   * - figure
     - bench
     - corner
     - commit 28a754a
     - commit 30cde69
   * - dco_supply (V)
     - dco
     - ff_hot_low
     - 1.383
     - 1.488
   * - supply_step (%)
     - supply
     - ss_cold
     - 0.174
     - 0.168
   * - supply_step (%)
     - supply
     - ff_hot_low
     - 0.117
     - 0.151
   * - supply_step (%)
     - supply
     - ss_rc_low
     - 0.145
     - 0.153
   * - supply_step (%)
     - supply
     - ff_rc_high
     - 0.120
     - 0.132
   * - vdco, step bench at 1.80 V (V)
     - supply
     - ss_cold
     - 1.485
     - 1.485
   * - vdco, step bench at 1.80 V (V)
     - supply
     - ff_hot_low
     - 1.379
     - 1.495
   * - vdco, step bench at 1.80 V (V)
     - supply
     - ss_rc_low
     - 1.493
     - 1.505
   * - vdco, step bench at 1.80 V (V)
     - supply
     - ff_rc_high
     - 1.481
     - 1.482

At the sign-off corners of signoff/pll.toml the rows of the same two benches
stay met on commit 30cde69. The dco bench read vdco at 1.506 V at tt,
1.516 V at ss and 1.494 V at ff, and the supply bench read supply_step
at 0.146 % at tt, 0.154 % at ss and 0.105 % at ff (signoff sim
signoff/pll.toml, benches dco and supply, corners tt, ss and ff, no mismatch
samples, schematic). The band rows there were met as well, with
the covered interval at 324.6 to 896.9 MHz at tt, 247.4 to 695.5 MHz at ss
and 423.3 to 1136 MHz at ff.

Scratch operating points of the supply bench's deck give the spread over
temperature. At the process, resistor and supply settings of tt and the four
crossing corners, each at -40 and 125 °C and all but ss_rc_low at 27 °C,
vdco lay between 1.476 and 1.544 V, against 1.383 to 1.511 V with the former
mirror (schematic, no mismatch). The highest figure is at ff with high
resistors, 1.89 V and 125 °C, which no corner of either configuration holds.

4.2 Prescaler leakage limit at ss_rc_low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss and 125 °C the divider still divides correctly down to 4.32 MHz, far
under the 300 MHz bar, but that limit is 9.76 times the 0.44 MHz of the
leakage equation, whose window is 0.2 to 5. At 3.50 MHz every prescaler cycle
lasted four input cycles and every divided interval twelve, so the /5 modulus
is what fails, as at ff_hot_low. A scratch rerun of that search run with mod
and the ring nodes saved showed mod high through the cycles that should
divide by five, so the counters ask for /5 on time and the prescaler loses
the fifth cycle itself. In those cycles stage 2's low output rose by 0.94 to
1.05 V within one input period, where the run at 4.32 MHz kept it under 0.1 V
in the comparable cycle. The failing node is therefore the one of the
equation, but its DC leakage (15.7 nA into 15.7 fF) and its switching level
of VDD less the PMOS threshold predict a failure only below 0.44 MHz. The
cause was found later at the ss corner, which has the same process, supply
and temperature. When the header opens, charge shared from p2 lifts g2 by
about 0.56 V at once, the partly open xmp2 then charges it at about 64 nA,
and stage 3's stack opens near 0.6 V. The equation counts none of the three
(the document Prescaler). The locked limits now judge the row at 125 °C at
every corner, and its miss at ss stands in signoff/pending.

5. Observations
---------------

The least vn of the ring's sink is 0.342 V at ss_rc_low, under the 0.35 V
that the ring was sized for at ss cold, and 0.362 V at ss_cold itself.
Neither band row is near its limit there. The TDC's step spans 19.5 ps at
ff_rc_high to 32.4 ps at ss_rc_low, so its 12 steps cover 234 to 389 ps.
The dco bench's repeat error reaches 3.35 fine LSB at ff_hot_low, within the
0.6 to 6.1 LSB already listed for it.

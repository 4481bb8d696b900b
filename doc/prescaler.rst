Prescaler
=========

The prescaler divides the DCO clock by 4 or 5 ahead of the TSPC P and S
counters. It is a ring of five dynamic inverting stages whose clocked headers
and footers are switched by the buffered input (ck). A modulus switch in stage
2 removes two half-cycles from the ring's period for /4, and a series NMOS in
stage 3 lowers that stage's leakage. A two-inverter buffer drives the
counters from stage 4. The prescaler is the subcircuit prescaler45 inside
dco_core.

1. Ports
--------

The ports of prescaler45 are listed in Table 1.

.. list-table:: Table 1. Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.8 V digital supply and ground
   * - in
     - input
     - DCO clock, 480 to 600 MHz in the loop
   * - mod
     - input
     - modulus select, high divides by 5 and low by 4
   * - out
     - output
     - divided clock to the counters, rising once per prescaler cycle

2. Operation
------------

Each stage inverts its input. While ck is low only its header conducts, so an
output can rise. While ck is high only its footer conducts, so an output can
fall. One edge therefore travels round the ring, one stage per half-cycle of
the input, and returns with the same polarity after ten half-cycles, which
divides by 5. Between its own transitions each output is held for part of
the time only by the charge on its node.

With mod low, the modulus switch xmc conducts in parallel with the header of
stage 2. Stage 2's output g2 then rises in the same high phase in which g1
falls, and g3 falls in that phase as well. The ring skips two half-cycles
once per cycle and divides by 4. With mod high, xmc is off and stage 2
behaves as the other stages. mod must be settled before the input edge that
opens the high phase in which g1 falls.

Stage 3 has a series NMOS under its pull-down input device. No stage has a
keeper (section 5).

3. Locking limits
-----------------

The prescaler bench drives the core's input through a kit buffer, counts the
division through the counters with S stepping every reload, and searches the
highest and lowest input frequencies at which both moduli divide correctly.
The search steps geometrically from 800 MHz to 3.2 GHz and down to 1 MHz, 32
steps each way. Each limit is compared with a design equation.

The upper limit is compared with the edge-time equation::

    f_high = 1 / (2 (t_fall + t_rise))

where t_fall is the fall time of ck and t_rise the rise time of g4, each from
0 to 70 % of the swing, extrapolated from 10 to 70 %, in the run at 800 MHz.

The lower limit is compared with the leakage equation::

    f_low = I_leak / (2 C (VDD - |Vtp|))

where I_leak is the DC current into g2 held at 0 V with ck high, g1 low and
mod high, C is the load of g2 at 10 MHz in the same state, and Vtp is the
threshold magnitude of a ring PMOS (1.26/0.15 um) at the corner. The equation describes
a low g2 that floats through one half-cycle, is charged by the off current of
its header and of xmc, and fails when it reaches the point where stage 3's
PMOS turns off.

The rows that judge the prescaler are listed in Table 2.

.. list-table:: Table 2. Rows of the prescaler bench
   :header-rows: 1

   * - row
     - figure
     - limit
     - temperatures
   * - prescaler_low
     - lowest_mhz
     - at most 300 MHz
     - -40 and 125 °C
   * - prescaler_high
     - highest_mhz
     - at least 800 MHz
     - -40 and 125 °C
   * - prescaler_edge_equation
     - high_vs_equation
     - 0.5 to 2
     - -40 and 125 °C
   * - prescaler_leakage_equation
     - low_vs_equation
     - 0.2 to 5
     - 125 °C

4. Lower limit at ss and 125 °C
-------------------------------

The bench measured a lower limit of 4.32 MHz at ss and 125 °C against
0.44 MHz from the leakage equation (ratio 9.76, from 15.7 nA into 15.7 fF),
where tt and 125 °C gave 4.81 (whole run of .ci/run on commit a7a0ee2, bench
prescaler, schematic). The /5 modulus failed, with mod high in time.

The bench's own deck was run at 3.5 MHz with the ring nodes saved (ss,
1.71 V, 125 °C, schematic, prescaler of commit 0f76ff0). Table 3 follows the
cycle that should have divided by five. The failing node is g3, and the
sequence starts at stage 1.

.. list-table:: Table 3. Failing /5 cycle at 3.5 MHz, ss and 125 °C
   :header-rows: 1

   * - phase
     - event
     - node voltages
   * - ck rises
     - g1 is high and floats, its footer joins it to n1, which stands at 0 V
     - g1 1.71 to 1.35 V, n1 0 to 1.2 V
   * - ck high
     - xmp2, gate at 1.33 V, recharges p2 while the header is off
     - p2 0.73 to 1.71 V
   * - ck falls
     - the header joins p2 to the low g2
     - g2 0 to 0.56 V
   * - ck low, 143 ns
     - xmp2, gate at 1.49 V, charges g2 through the header
     - g2 0.56 to 0.95 V
   * - ck rises
     - g1 falls, g2 floats at 0.63 V, stage 3's footer opens
     - g3 1.71 to 0.13 V in 14 ns

The high g3 is lost, so the edge overtakes itself and the cycle counts four.
The rise of 0.39 V in 143 ns on g2 and p2 together (15.7 fF and an estimated
7.6 fF, from the 0.56 V step) takes about 64 nA, four times the equation's
15.7 nA.

In a scratch deck of the prescaler alone (kit buffer input, mod tied high,
4 MHz, ss and 125 °C, schematic, same commit) the device currents were saved.
xmp2 carried 3.4 nA with its gate at 1.71 V and 40 to 60 nA with it at
1.50 V, and the stack of xmf3, xmn3 and xms3 carried 0.3 uA with its gates at
g2's 0.56 V.

The equation leaves out three effects, all present in the circuit:

- Charge sharing at the header. p2 carries the junctions of xmp2 (2.1 um)
  and of xmc (3.36 um), so each falling ck lifts a low g2 to 0.56 V, a third
  of VDD, before any leakage acts. The step depends on capacitance alone.
- A partly open pull-up. The high g1 is lowered by its own footer node at
  every rising ck, so xmp2 conducts 12 to 18 times its off current in the
  following low phase, and the open header passes that current to g2. The
  equation takes the off current of the header and of xmc with g1 low only.
- The switching level. Stage 3 loses its high output once g2 opens the NMOS
  stack, at about 0.6 V, well before g2 reaches VDD less Vtp (1.14 V).

The charge-sharing step does not scale with leakage, so it weighs most where
leakage is least, at ss. The failing path was not traced at tt and ff.

5. Stage 2 keeper, attempt 1
----------------------------

The first attempt at the ss miss held g2 with a weak inverter driven by g3,
so that g2 is pulled low while g3 is high and high while g3 is low. Each side
was a minimum device (0.42/0.15 um) under g3, in series with a long device
(0.42/1.5 um) whose gate was tied to a rail and set the current. The long
devices kept g3's added load at two minimum gates. Such a keeper fights g2's
own transitions only until g3 follows, and sets a ratioed level meanwhile.

The length was chosen from single division trials of the bench deck at ss
and 125 °C and from the prescaler alone at ss and -40 °C (schematic). Table 4
lists them.

.. list-table:: Table 4. Keeper trials at ss
   :header-rows: 1

   * - keeper on g2
     - bench deck, 125 °C
     - prescaler alone, -40 °C
   * - none
     - fails at 3.50 MHz
     - /5 divides to 1.2 GHz
   * - 0.42/1 single device each side
     - divides at 1.52 MHz, fails at 1.0 MHz
     - /5 fails at 0.9 GHz
   * - 0.42/0.15 with 0.42/1
     - divides at 1.52 MHz, fails at 1.23 MHz
     - /5 fails at 1.0 GHz
   * - 0.42/0.15 with 0.42/1.5
     - divides at 1.52 MHz, fails at 1.0 MHz
     - /5 divides to 1.1 GHz
   * - 0.42/0.15 with 0.42/2
     - divides at 1.87 MHz, fails at 1.52 MHz
     - /5 divides to 1.2 GHz

The bench was then run at every corner with the 1.5 um keeper (signoff sim
signoff/pll.toml prescaler, --samples 0 -j 1, one corner or temperature at a
time, schematic, commit f285de4). Table 5 gives its figures.

.. list-table:: Table 5. Prescaler bench with the stage 2 keeper
   :header-rows: 1

   * - corner
     - lowest (MHz)
     - highest (MHz)
     - high_vs_equation
     - low_vs_equation
     - minutes
   * - ss, 125 °C
     - 1.87
     - 1405
     - 0.558
     - 5.46
     - 4.4
   * - ss, -40 °C
     - 1 (floor)
     - 1131
     - 0.480
     - not judged
     - 9.3
   * - tt, 125 °C
     - 4.32
     - 1822
     - 0.593
     - 2.20
     - 5.7
   * - tt, -40 °C
     - 1 (floor)
     - 1671
     - 0.553
     - not judged
     - 10.5
   * - ff, 125 °C
     - 28.3
     - 2263
     - 0.659
     - 2.15
     - 6.4
   * - ff, -40 °C
     - 1 (floor)
     - 2263
     - 0.667
     - not judged
     - 10.6

At ss and 125 °C the lower limit fell from 4.32 to 1.87 MHz. The keeper's
parts on g2 also raised the equation's load from 15.7 to 20.9 fF, with
16.2 nA of leakage, so the equation fell to 0.343 MHz and the ratio read
5.46, still outside the window. The trial at 1.52 MHz that divided alone
failed inside the bench's search, so the limit lies near that step.

At ss and -40 °C the upper limit fell by one step of the search, from
1181 MHz to 1131 MHz, and prescaler_edge_equation read 0.480 against its
minimum of 0.5. In single trials at 1181 MHz and ss -40 °C the bare ring
divided, and the keeper's NMOS half alone and its PMOS half alone each
failed. The keeper was therefore removed, and the circuit is that of commit
0f76ff0 again.

At -40 °C the bench printed a leakage of 3 to 4.7 uA into g2 with the keeper
in place, against 0.005 to 0.18 nA without it. The operating point leaves g3
floating, and a low g3 would turn the keeper's PMOS on. That is the likely
source, but g3's value was not printed. The row is not judged at -40 °C,
but that figure steered the cold search's first trials far above the limit.

The bench was run again at every corner on the circuit without the keeper
(signoff sim signoff/pll.toml prescaler, --samples 0 -j 1, one corner at a
time, schematic, commit bd1f5dd). Table 6 gives its figures, which are those
of the prescaler today.

.. list-table:: Table 6. Prescaler bench without the keeper
   :header-rows: 1

   * - corner
     - lowest (MHz)
     - highest (MHz)
     - high_vs_equation
     - low_vs_equation
     - minutes
   * - ss, 125 °C
     - 4.32
     - 1532
     - 0.619
     - 9.76
     - 4.5
   * - ss, -40 °C
     - 1 (floor)
     - 1181
     - 0.518
     - not judged
     - 3.6
   * - tt, 125 °C
     - 12.3
     - 2075
     - 0.685
     - 4.81
     - 5.0
   * - tt, -40 °C
     - 1 (floor)
     - 1745
     - 0.596
     - not judged
     - 3.5
   * - ff, 125 °C
     - 52.9
     - 2468
     - 0.727
     - 3.05
     - 5.8
   * - ff, -40 °C
     - 1 (floor)
     - 2691
     - 0.812
     - not judged
     - 3.8

The leakage equation read 0.442 MHz at ss (15.7 nA into 15.7 fF), 2.55 MHz
at tt and 17.3 MHz at ff, all at 125 °C. Against Table 5, the keeper lowered
the upper limit at every corner and temperature, by 4 to 16 %.

6. Next attempt
---------------

Every trial toward a second attempt is bound by the upper limit at ss and
-40 °C, where the bare ring divides at 1181 MHz and high_vs_equation reads
0.518, one step of the search above the row's minimum. A run of the bench
deck at 1181 MHz and ss -40 °C with the ring saved showed that each half of
the keeper breaks the /5 cycles, which last 5.85 to 6.02 input cycles, while
the /4 cycles still last four. The keeper slows g2's transitions in /5 by
more than the half-cycle allows.

Table 7 lists the single trials made after the keeper was removed, with the
same trial decks as Table 4.

.. list-table:: Table 7. Trials toward a second attempt
   :header-rows: 1

   * - change
     - bench deck, ss 125 °C
     - bench deck, ss -40 °C
   * - xmc fed by its own PMOS (2.1 um, gate g1), so that p2 holds no
       junction of xmc in /5
     - fails at 1.87 MHz
     - divides at 1181 MHz
   * - PMOS keeper on g1, driven by g2 (0.42/0.15 with 0.42/1.5)
     - fails at 2.31 MHz
     - divides at 1181 MHz
   * - the two changes above together
     - fails at 1.52 MHz
     - not run
   * - NMOS keeper from n2 to vss, driven by g3 (0.42/0.15 with 0.42/1.5),
       which acts through the footer while ck is high
     - fails at 2.31 MHz
     - divides at 1181 MHz
   * - the n2 keeper and the g1 keeper together
     - fails at 1.87 MHz
     - not run

The changes that leave the upper limit in place do not cut the step on g2
far enough, and the keeper that does cut it costs the /5 phase at speed. A
second attempt would have to do both at once. The likeliest route is to
take the lift out of p2 rather than hold g2 against it. The step is VDD
times the share of p2 in the capacitance of p2 and g2, a third today, and
p2's estimate of 7.6 fF is mostly the separate junctions of xmp2, xmh2 and
xmc. Drawn with p2 as one shared diffusion, those junctions would shrink
without any load on the ring, and stage 2's /5 path would then be sized
again from the layout's figures. Section 8 gives that attempt on the drawn
cell. With any keeper the row's target at ss is narrow as well. The equation
then falls to about 0.34 MHz, so the limit must lie at the 1.52 or 1.23 MHz
step, and a ring that divides at the bench's 1 MHz floor prints no ratio at
all.

7. Layout
---------

prescaler45 is drawn as one part of dco_core, 30.0 by 17.7 um, beside the
level shifter (layout/dco_core.py). Its NMOS devices stand in one row over the
substrate tap and its PMOS devices in a row above them over the well tap. The
input buffer stands at the left, and the stages follow in the order 1, 5, 2,
4, 3, with the output buffer between stages 4 and 3, so that no stage's
output passes more than one other stage. Each stage's clocked device and its
input device share one diffusion, and the node between them (n1, n2, n4, n5,
p1, p3 to p5, and s3 under stage 3's two input devices) has neither contact
nor wire. p2 is contacted, because xmc joins it, and xmp2 and xmh2 share its
strip. n3 is contacted as well, between stage 3's input pair and its footer.

The NMOS row's m2 tracks lie above its diffusion and the PMOS row's below its
own, so that both face the gap between the rows. Each inner node (ck, inb,
g1 to g5 and g4b) rises on m3 at its devices, and nets whose vias lie apart
share one track. Only the ports run to risers at the part's left edge. mod
takes the PMOS row's outermost track, away from ck, and its riser stands
between those of the two rails, away from in and out.

Table 8 gives the extracted capacitance of the prescaler's nets, ground and
coupling together, for the first drawing and the two compact ones (signoff
extract signoff/dco_core.toml dco_core, extracted with parasitics c).

.. list-table:: Table 8. Extracted capacitance of the prescaler's nets (fF)
   :header-rows: 1

   * - net
     - long rows, commit 6802726
     - compact rows, commit 6420711
     - series pairs, commit a1113e9
   * - ck
     - 26.7
     - 20.4
     - 18.2
   * - g1
     - 16.3
     - 7.5
     - 6.4
   * - g2
     - 20.2
     - 11.3
     - 11.3
   * - g3
     - 19.5
     - 9.5
     - 8.7
   * - g4
     - 24.2
     - 11.6
     - 10.9
   * - g5
     - 22.9
     - 8.2
     - 6.5
   * - g4b
     - 20.2
     - 4.6
     - 4.6
   * - inb
     - 11.1
     - 4.0
     - 3.9
   * - p2
     - 2.63
     - 4.23
     - 3.33
   * - other series nodes
     - 0.96 to 1.68
     - 1.68 to 2.63
     - 0.04 to 0.07 (n3 1.89)
   * - mod
     - 15.3
     - 8.6
     - 8.5
   * - all inner nets
     - 177.1
     - 102.5
     - 76.1

The core bench drives the drawn cell's prescaler in both moduli at 300 and
800 MHz and counts 32 output cycles in each case. With the series pairs every
case counted 0 at tt, ss and ff, at -40 and 125 °C (signoff sim on a copy of
signoff/dco_core.toml that reads the merged netlist of layout/fingers.py,
bench core, commit a1113e9, extracted), as it had with the compact rows
(commit 6420711). The Magic netlist, which the sign-off simulates, gave the
same 0 at ss (signoff sim signoff/dco_core.toml core --corner ss, commit
a1113e9, extracted). The first drawing missed at 800 MHz in /4 at every
corner (the document Design failures, note 72).

8. Shared p2 diffusion, attempt 2
---------------------------------

In the drawn cell xmp2 and xmh2 share one p2 strip, 0.34 um wide, and xmc
keeps a strip of its own, since a straight diffusion gives each strip only
two neighbouring gates. The extraction gives 0.3381 um2 and 2.44 um of that
strip to each of xmp2 and xmh2, so p2's junction falls from 2.07 to 1.65 um2
and its perimeter from 16.0 to 12.2 um against the schematic's separate
strips.

With those junctions in the schematic (xmp2's ad and pd and xmh2's as and
ps), the prescaler bench at ss gave the same figures as before (signoff sim
signoff/pll.toml prescaler --corner ss --samples 0, schematic, commit
17cd93b). The lower limit stayed at the 4.32 MHz step at 125 °C,
with 15.7 nA into 15.7 fF and low_vs_equation 9.76, and the upper limit at
-40 °C stayed at 1181 MHz with high_vs_equation 0.518. A fifth less junction
on p2 does not move the limit by one step of the search (a factor of 1.23),
so the circuit has the junctions of commit bd1f5dd again (commit c825ac2),
and the row stays open.

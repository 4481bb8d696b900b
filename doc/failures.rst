Design failures
===============

Each failure met while building the clock generator is kept here with its
cause and its fix, newest last.

1. Logic outputs scrambled in the co-simulation
-----------------------------------------------

The first loop deck drove pll_ctrl through a 37-bit input vector. Register
writes never landed and the outputs held their reset values. ngspice's
Verilator shim sets an input bit with a 32-bit shift, so bits above 31 of a
wider vector are lost. The co-simulation wrapper now takes a 30-bit input
vector and writes registers a byte at a time (tb/cosim/pll_ctrl_cosim.v). Both
vectors are listed most significant bit first in the instance, which a probe
module showed before the loop deck was written.

2. Logic started without a reset
--------------------------------

With rst_n low from time zero, Verilator saw no falling edge, so the
asynchronous reset never acted and the registers started at zero (open loop
cleared, band 0). The loop deck now holds rst_n high at time zero and pulls it
low from 0.1 ns to 2 ns.

3. Register writes ignored by d_source
--------------------------------------

The vector file for XSPICE's d_source was first written with times such as
1.000000e-10. d_source read only the first row and ignored the rest without a
message. Times are now written with a unit suffix (0.1000n).

4. Two Verilator models in one run
----------------------------------

A behavioural divider compiled by vlnggen crashed ngspice when loaded beside
pll_ctrl, because both libraries export the same Verilator class. An Icarus
model of the divider crashed it as well. The behavioural divider is now made of
XSPICE frequency dividers at a fixed ratio, which the settling runs need.

5. Behavioural DCO phase at the operating point
-----------------------------------------------

The stand-in DCO integrates its frequency on a capacitor. At the operating
point the capacitor is open, so the phase node went to 1e23 V and the run lost
its accuracy. The integrating current is now held at zero until 1 ps.

6. Post-divider too slow to simulate
------------------------------------

The first post-divider had about 620 transistors, with clock and clear
inverters inside every static flop and a separate code register, and its bench
took 15 minutes a corner. The clock phases and the clear are now shared, the
flops running at the DCO rate are TSPC flops with weak keepers, and the code
is held in two static latches, which leaves 164 transistors.

7. Post-divider select bits resolving in different cycles
---------------------------------------------------------

During a change between 01 and 10 the two select bits can resolve one clock
apart, and the code 00 in between would select /1 for a moment, above both
rates. A code is now taken only when two synchroniser stages agree. The first
bench changed the select at multiples of four clock periods, so every change
met the same state of the /4 count and the agreement check went untested; the
change times are now spread over four periods.

8. Post-divider state lost with the clock stopped
-------------------------------------------------

The /4 flop was first clocked by the /2 output. With the clock stopped while
/2 was high that flop sat in its dynamic phase, leaked and flipped within 2 us
at ff and 125 C. Every flop now takes the same internal clock.

9. LDO decoupling wired to ground
---------------------------------

The MOS decoupling capacitors were first written with their gates on vss,
which left the LDO with no decoupling and a phase margin of -57 degrees. The
gates are now on vdco.

10. Bandgap stuck at zero current
---------------------------------

At tt and ff the bandgap settled at zero current because the branch that sets
the cascode gate fed itself. The start-up circuit now pulls that gate down as
well as the main PMOS gate.

11. Reference current moved by the supply step
----------------------------------------------

With only the output sources cascoded, iref_dco moved 0.24% for the 50 mV
step, and about 0.5% while the bias gates lagged vdd. The core is now
cascoded too, the bias gates have capacitors to vdd, the output cascode has a
gate of its own, and the filter resistor sits over an n-well on vdd.

12. Prescaler divided by three
------------------------------

With the clocked header and footer at the rails, the 2 fF on the series node
was shared onto settled stage outputs, and the ring divided by 3 instead of 5
at 300 MHz. The clocked devices now sit next to the stage output.

13. Prescaler lower limit set by PMOS leakage
---------------------------------------------

The dissertation's leakage limit comes from an NMOS discharging a high node.
In this kit the pfet_01v8 leaks about 1,000 times more than the nfet_01v8 at
ff and 125 C, so the lower limit comes from a floating low node charged by the
header and the modulus PMOS. The bench's equation uses that current. The TSPC
nodes of the counters would have failed first with standard PMOS, so the
counters use high-threshold PMOS.

14. TSPC hold race in the counters
----------------------------------

At ss and -40 C a captured 1-to-0 change of mod was undone, because the
dynamic node rose 0.8 ns after the clock while the output was still rising
slowly, which gave a false lower limit of 9 MHz. The pull-up was widened to
1.68 um and the keeper on the inner node removed.

15. Transistor loop longer than 30 minutes a corner
---------------------------------------------------

The whole loop holds about 1,010 transistors of the six blocks and 130 in the
kit cells between the logic and the blocks, and it needs about 90 time points
a nanosecond at 600 MHz, so it can't run in 30 minutes a corner. ngspice
spends most of the time evaluating devices. The operating point first failed
to converge and fell back to a slow pseudo-transient, because dynamic nodes of
the counters float with the clock stopped; a 10 Gohm shunt on every node
fixed it. The post-divider was cut from 352 to 164 transistors and the TDC
from 600 to 379 (note 18). The runs that set the preset and the reference
phase stop at the closing edge and keep only the TDC's input stage, which
halves their cost, and the loop closes two cycles sooner by writing FREQ
after CTRL. In the whole run of .ci/run on commit a43dff4 the loop bench took
56 minutes at tt: three short runs of 168 to 189 s and a settling run of
1.48 us in 2,741 s (signoff run signoff/pll.toml, bench loop, tt, schematic),
and the whole of .ci/run took 78 minutes on 8 cores, against the 60 aimed
at, because the loop bench starts only when the block benches are done. The
closed loop runs at the typical corner alone; at ss and ff the loop bench
measures the DCO and the TDC only, and lock_corners stays pending until the
two-run form of the specification is built.

16. Preset 2.9 % fast in the loop
---------------------------------

The loop bench chose the preset from the DCO's own deck, measured from 20 to
45 ns after the operating point. At that point the ring sits at its switching
threshold, draws more than it does running, and vdco starts at 1.415 V. vdco
recovers to 1.50 V in about 300 ns, and band 19 with fine code 130 settles at
608.7 MHz, not the 600 MHz read early (the loop bench's DCO deck run by
hand for 1 us, tt, schematic). In the loop deck the same codes run at 618 MHz, so the loop closed
with the DCO 85 fine steps fast, which it can't pull in within the run
(signoff sim, bench loop, tt, schematic). The 10 Gohm node shunt that the
loop deck needs explains 0.3 % of the difference: it lowers the bias
circuit's filtered gate by 0.4 mV, which raises iref_dco. The rest is not yet
explained and is listed as dco_deck_vs_loop. The bench now corrects the fine
code from the frequency that the loop's own DCO shows at the preset in short
runs of the loop, and the first reference edge moves to 100 ns, after vdco
has settled.

17. Start offset missed by 118 ps
---------------------------------

One short run predicted the reference phase for a 1 ns start from the ratio
of the DCO frequencies before and after the preset. After a 17 ns shift of the
reference the offset was 631 ps against 749 ps wanted (signoff sim, bench
loop, tt, schematic, with a shortened settling run), outside the bench's
100 ps tolerance, because the DCO was still drifting as vdco settled. A
further short run at the predicted phase now corrects the estimate, and the
runs stop once the offset is within 25 ps and the frequency within one fine
step.

18. TDC too heavy for the loop
------------------------------

The first TDC held 600 of the loop's 1,400 transistors: two rails of 14
stages with a cross-coupling pair and a tap load on every stage, and 13
sense-amplifier flops of 25 devices. ngspice spends its time evaluating
devices, so the TDC took half of the loop's run time. A single rail, with each
flop comparing two adjacent taps, failed: adjacent taps cross near 0.2 V and
1.5 V in turn, the flop's threshold follows the input common mode, and the
code widths alternated between 7 and 45 ps (DNL 0.74 LSB). Complementary rails
with no cross-coupling failed too, because the splitter left 19 ps of rail
skew, which the flops read as a code shift of about 1.5 ps per ps, alternating
in sign (DNL 0.64 LSB). The rails are now aligned by two cross-coupled pairs
at the line input only; the tap loads and the dummy flop are gone, and the
flop drops its NOR latch and inner precharge devices for 19 devices. A
17-device flop without the output inverters showed 5 ps of hysteresis at ff,
so they stay. The cell holds 379 transistors, and the tdc bench takes 129 to
152 s of CPU a run, against 318 s before (signoff sim, bench tdc, tt, ss, ff
and 10 mismatch samples, schematic).

19. Sign detector stale after power-up
--------------------------------------

With the lighter TDC the operating point left the detector's ref-side flop
set. Its output then gave no edge at the first reference edge, the capture
flop clocked by it kept a stale sign, and the tdc bench counted one output
change too few. The capture is now clocked by a copy of ref delayed through
two inverters, which works from any power-up state and still samples the
div-side flop before the delayed reset clears it.

20. Gain trim off by a fifth at the lowest loop gain
----------------------------------------------------

The trim spread the start phases of its 16 pairs with fine offsets of 0 to 3,
which covers about one TDC code at g = 0.3 but only half a code at g/sqrt(3).
The quantised readings then no longer averaged out: in the closed-loop logic
bench (pll_ctrl in Verilator around the loop model, typical parameter set with
the fine gain divided by the square root of 3, model) the trimmed a came out at
0.240, 0.222, 0.159 and 0.226 for N = 12 to 15 against 0.19 +-15 %, and the
loop model's copy of the logic on the ss parameter set gave 0.223 and 0.220 at
N = 12 and 15. The
offsets now run from -4 to +3 in the interleaved order -4, 1, -2, 3, 0, -3, 2,
-1, so that the start phases cover a code at the lowest g and the closed
cycles between pairs carry no trend into the sum. The same bench then gives a
within 0.175 to 0.210 at g/sqrt(3), g and sqrt(3) g.

21. Ring node read through the supply
-------------------------------------

The model bench reads the ring's device noise and node capacitance with n1,
n2, n3 and vn forced at voltages taken from one running period. Its first
deck kept the LDO on vdco. At 10 MHz the node then read 3 to 126 pF, because
the conducting PMOS or NMOS joined n1 to the vdco decoupling or to vn, and the
current noise into n1 read 5.9e-10 A/√Hz at 1 MHz, ten times the devices'
own, because vdco's noise drove current through the conducting PMOS and would
have been counted again through the supply sensitivity (runs of the model
bench's noise deck at tt, band 18, fine 150, schematic). The capacitance is
now read at 5 GHz, near the rate of the ring's edges, where it lies between
0.89 and 0.97 pF at every bias point, and vdco is forced for the ring's own
noise, which then reads 2.6e-11 A/√Hz at 1 MHz with a flicker corner near
1.4 MHz. The LDO, mirror and bias noise come from a second deck with the LDO
running.

22. Counters take S a whole count before the code load
------------------------------------------------------

The loop design has the counters take a new S at their reload just before
reference edge k+1, within about 1.3 ns of the band and integrator load at
that edge. The counters reload on the first prescaler edge after a div edge
instead: 6.4 to 6.5 ns after div edge k and 15.8 to 16.0 ns before edge k+1
(signoff sim, bench model, tt and ss, schematic, 600 MHz input, S stepped on
every div edge). The div interval that holds the reload then lasts
N_k + c_(k-1) - c_k input cycles, where c is 5 after a count with S = 3 and 4
otherwise. In a hop from N = 15 to N = 12 written at edge k, the interval up
to edge k+1 is 13 cycles of the old 600 MHz, 21.7 ns, so the divided edge
arrives about 3.3 ns early, far outside the TDC's 0.3 ns, and the loop must
remove that phase through saturation. The model takes the measured reload
timing and the interval rule; the hop sequence in the logic, or the reload
point, needs to change so that the new N and the new code start together.

23. vdco spread over mismatch
-----------------------------

vref follows the ratio of its own source to the bandgap's core sources one
for one, and those were pfet_01v8_lvt of 48 um2 in weak inversion (10.9 mV um
of threshold mismatch at gm/ID near 25, about 4 % of current each). The
loop amplifier's 4/1 um NMOS pair read branches lifted by two resistors whose
own mismatch acted as offset, and each 1 mV of offset moved vref by 0.94 %.
The LDO amplifier's lvt load of 4 um2 added 2.4 mV of input offset a side.
With a 2.5 mA load, vref spread from 0.99 to 1.41 V and vdco from 1.239 to
1.734 V over kit mismatch seeds 1 to 10 at tt (operating point of bias and
ldo alone, scratch deck, schematic). The core units are now strong-inversion
pfet_01v8 of 450 um2 (gm/ID 7), the vref source has no cascode so that it
keeps its overdrive at 1.71 V, the loop amplifier has a PMOS pair of 1,000
um2 a side that reads the VBE nodes directly, the emitter ratio is 24, so
1 mV of offset moves vref by 0.65 %, and the LDO pair is 16/2 um with an lvt
load of 9 um2. The same deck gives vdco 1.486 to 1.516 V over seeds 1 to 10
at tt, ss and ff.

24. LDO pair pushed out of saturation by its load
-------------------------------------------------

A first try gave the LDO amplifier a pfet_01v8 load (4/1 um) for its better
matching. Its 1.18 V of vsg put the diode node 0.13 V above the tail, so the
input device on that side left saturation. vdco then dropped 6.8 mV in the
supply step and stayed 4 to 5 mV low for microseconds (signoff sim, bench
supply, tt, schematic: dco_shift_pct 0.151), and the amplifier's systematic
offset moved vdco by 7 mV. A 2/2 um load, at 1.38 V of vsg, pushed the
device further and halved the loop's crossover. The load is now pfet_01v8_lvt 6/1.5 um at 0.66 V of vsg, and
the step dips vdco by 2.9 mV (scratch deck of bias and ldo, tt, schematic).

25. Bandgap loop rang after a supply step
-----------------------------------------

With the PMOS pair's well on vdd, the supply step reached the branch nodes
through about 8 pF of gate and pulled them 40 mV down. With the well on the
tail, the branches and the tail still fell by half the step together, and
because the two branches have different impedances the loop saw a few mV of
error and rang for about 3 us, moving iref_dco by up to 0.15 % (scratch deck
of bias and ldo with a 1.80 to 1.75 V step, tt, schematic). The pair's well
is now on the tail, and the capacitor that holds vbp to vdd is four times
larger (about 40 pF), which damps the loop and halves the excursion.

26. Bias gate capacitors below threshold
----------------------------------------

With the lvt core units, vbp rested at 1.21 V, so the pfet_01v8 capacitors
from vdd to vbp and to the output gates had 0.59 V of vsg against a 1.06 V
threshold. The one on the output gates gave 6.6 pF instead of the 25 pF that
it gives inverted (operating point of the device alone, tt), so the output
filter's corner lay several times above the 5 kHz that it was drawn for.
With the strong-inversion units vbp rests near 0.5 V and the capacitors are
inverted.

27. No operating point at one mismatch sample
---------------------------------------------

At ff sample 9 the dac deck found no operating point: gmin and source
stepping failed, and the pseudo-transient operating point ran for 16 minutes
before it was stopped (signoff sim, bench dac, ff, 10 samples, schematic).
With more gmin and source steps the pseudo-transient point finished but with
vdco at 0 V, vref at 1.07 V and the bandgap's branches 5 mV apart, so not a
working state. The other 32 runs of the three corners converged. Whether this
sample holds a second stable state of the bias and LDO or only defeats the
solver is not yet known, and dco_supply_mismatch stays pending until it is.

28. Overflow in the supply deck's operating point at ff
-------------------------------------------------------

With the matched bias and LDO, the supply deck at ff printed "out of range
for ^" during dynamic gmin stepping. True gmin stepping then converged, but
the bench voids any run in which ngspice prints an error, so supply_step
gave no value at ff (signoff sim, bench supply, ff, schematic). The same
decks ran at tt and ss. The expression that overflows and the fix are not
yet found.

29. Band table read before the mirror gate settled
--------------------------------------------------

The dco bench swept every code in one run, 4 ns after each change, and the
loop ran 2 to 5 % faster than it at the same codes. vn, the ring's sink node,
falls by about 0.2 V from band 0 to band 31 and steps at every start from the
operating point. Through the gate-drain capacitance of the sinks each step
moves the filtered mirror gate by up to 1.5 % of its size, and the filter
holds the error for its 5 us: a start with vn 0.28 V below its running level
left the gate 4.3 mV high and the ring 3.8 % fast at band 31, fine 255
(scratch run, ss -40 C 1.71 V, schematic). The LDO's load steps with the band
as well, and vdco still crept by 2 mV in 20 ns 250 ns after a start. The bench
now reads each code in a run of its own, started by .ic from the running
state: the LDO's nodes and the DAC gate from three chained 150 ns runs at one
code, vn from short runs at the code or, for the band table, at every other
band, and the mirror gate at its operating point, which is its settled value.
The code nearest 600 MHz, read at the end of the chained runs and again in a
run of its own, differed by 0.6 to 2.6 fine LSB at ss -40 C 1.71 V, ff, tt and
ff 125 C 1.71 V, and by 6.1 LSB at ss 125 C (bench dco, schematic). The ring's
start from a held node still kicks the mirror gate by 0.1 to 0.4 mV, so that
residue stays open as dco_repeat_error.

30. Ring PMOS starved at L 0.3
------------------------------

The ring's pull-up stays near vn's level at the low end of its swing, so its
PMOS sees about 1.1 V of gate drive. pfet_01v8 at L 0.3 has a threshold of
1.08 V at ss -40 C and passed 2.8 uA per 5 um there against 40 uA at
L 0.15 (DC operating point, schematic), too little to pull the ring up. The
ring's PMOS are now pfet_01v8_lvt at L 0.35, which passes 163 uA per 5 um at
the same bias, so 100 um do the work of the former 150 um at L 0.15 with more
than twice the length. The freed speed went to 30 fF of wire on each ring
node and the bank plates' bottom-plate capacitance. The first sizes with
these loads reached only 612 MHz at band 31, fine 255 at ss 125 C (bench
dco, ss, schematic), so the band step now adds 40 uA instead of 30 uA, the
ring NMOS grew from 50 um to 120 um to keep vn at 0.355 V at ss -40 C with
the larger current, and the fixed MIM fell from 307 fF to 276 fF.

31. Reload latency taken as a delay doubles the trimmed gain
------------------------------------------------------------

The measured 15.8 ns from the counters' reload to the next div edge was first
given to the model's original counters, which place the divided edge a fixed
time after the reload. That form turns the 15.8 ns into a delay of the
divided edge, so a code change at edge k reached edge k+1 only for the 9 ns
after the reload. The trim read the loop gain as half, doubled Kp to 1038 at
N = 12 and left a bandwidth of 5.3 to 6.2 MHz (model on the recorded tt
figures of the model bench, schematic). The model now counts the counters as
they are: the reload comes c cycles after a divided edge, and the count it
starts makes the next divided edge after N - c cycles. The trimmed Kp is back
to 498 and the bandwidth to 1.89 to 2.01 MHz.

32. Hops lose lock with the counters' reload point
--------------------------------------------------

With the counters taking S a whole count before the code load (section 22),
the model's hops from N = 12 to 15 and from 15 to 12 both put the divided
edge 3 to 4 ns from the reference. The TDC reads saturated codes, the relock
counts 32 saturated readings after its first 32 edges, declares the loss of
lock and goes back to the search, and neither hop is in track after 100 us
(signoff sim signoff/pll.toml, bench model, tt, ss and ff, model on the
schematic block figures). With a reload 0.24 ns before the reference edge the
same figures settle both hops in 0.025 us. The fix belongs to the logic or the
counters: load S at edge k+1 together with the band and the integrator, or
move the reload to the end of the count, so that the new N and the new code
start together. hop_settle stays open until then.
A scratch run of the logic bench on the same figures with the reload 0.24 ns
before the reference edge still read ``|e|`` of 3 to 4 codes after the hops of
its two hop cases, against its bound of 2, so the hop's phase step on these
figures needs a look of its own as well; its cause was not traced.

33. DCO faster in the loop than in its own deck
-----------------------------------------------

Notes 33 to 38 come from a version of the loop bench that starts in lock
(commits 7d586c5 to 1106706). Its first whole runs did not pass at any
corner, so the sign-off configuration still runs the loop bench that starts
1 ns from lock after short runs of the loop, and "the bench" in these notes
means the version started in lock.

The loop bench chose its preset from short DCO runs read 20 to 60 ns after the
operating point. Three things made that read low. vdco had only reached
1.444 V of its settled 1.498 V. The start of the ring kicked the mirror gate
1.1 mV below its DC value through the sink's gate capacitance, and the gate's
480 kohm and 10 pF filter takes about 5 us to recover, so the DCO kept
creeping upward long after vdco had settled. The deck also ran without the
loop deck's 10 Gohm node shunt and time step. At band 19 and fine code 128 the
early read gave 601.6 MHz, the same deck 300 ns after the operating point
609.1 MHz, and a run started from that state with the mirror gate set to its
diode's voltage 612.5 MHz, drifting by less than 0.1 LSB over 20 ns (the loop
bench's DCO deck, tt, schematic). The gate's DC value equals the diode's
because no current flows in its filter resistor, so this start removes the
5 us creep without a long run. The DCO deck in the loop bench now drives
enable, mod and the codes through kit buffers, loads dco and psc_out with the
next stages' clock inputs, runs on the loop deck's settings, and takes the
preset, Kdco and the loop's starting state from such settled runs. At the
preset it gives (band 18, fine code 149) the deck reads 599.90 MHz and the
loop's DCO 599.96 MHz, so preset_error_lsb is -0.21 (scratch run of the
bench's DCO and short-loop decks on the signoff header and netlist, tt,
schematic). The bench now fails when the loop's DCO at the preset is more
than one fine LSB from the target (note 36 gives the corners where it still
does), and the fine code is no longer tuned on the loop.

34. Loop deck cost
------------------

Each simulator setting was tried on the same ten reference cycles of the old
loop deck at tt (band 19, fine code 126, from the operating point), one
change at a time, on a machine shared with other simulations. The result was
judged by the DCO frequency over the last 100 ns and the divided edge's offset
at each reference edge.

.. list-table::
   :header-rows: 1

   * - Setting
     - Time (s)
     - Time points
     - DCO frequency (MHz)
     - Kept
   * - sparse solver, reltol 1e-3 (as before)
     - 1,104
     - 28,322
     - 616.380
     - reference
   * - KLU
     - 877
     - 28,207
     - 616.387
     - yes
   * - KLU, bypass
     - 342
     - 17,906
     - 178.4
     - no, the DCO runs at the wrong frequency
   * - KLU, reltol 2e-3
     - 605
     - 20,710
     - 616.329
     - yes
   * - KLU, reltol 2e-3, trtol 14
     - 650
     - 20,710
     - 616.329
     - no, no fewer points
   * - KLU, reltol 5e-3
     - 551
     - 16,367
     - 616.333
     - no, kept to twice the default tolerance

KLU and reltol 2e-3 together cut the deck's time by 45%. The frequency moves
by 0.05 MHz (a quarter of a fine LSB) and the offsets by under 25 ps after
250 ns of free running 16 MHz off the target, which is within what the loop
resolves. The DCO and TDC decks of the loop bench use the same settings, so
that the preset and the lock point are measured as the loop sees them. The
rest of the cost is the devices, as the earlier profile showed, and no block
is cut for speed. The bench also saves only the vectors it reads, starts the
first reference edge at 20 ns instead of 100 ns, and needs one short run to
the closing edge in place of up to four. In the whole bench the settling run
of 80 reference cycles took 3,260 s at tt, 2,761 s at ss and 4,121 s at ff,
about 41 s a reference cycle at tt against 46 to 53 s before, and the bench
took 65, 56 and 81 minutes (signoff sim, bench loop, tt, ss and ff, schematic,
commit 7d586c5, three corners at once on a shared machine). That is still two
to three times the 30 minutes aimed at, and the aim is listed as unmet. The
bench keeps its 110-minute time-out, since five more cycles and the whole TDC
in the phase run add some 8 minutes a corner.

35. Slow settling after a phase step
------------------------------------

After the 1 ns reference step the saturated proportional path corrects about
28 ps a cycle, and the integrator gathers about 3 fine LSBs on the way. After
the crossing the offset then sat 3 to 4 TDC steps past the lock point for
about 20 cycles while the integrator unwound at Ki = Kp/32, so 55 cycles after
the step still held readings of -3 and -4 in the last 20 (the loop bench on the
behavioural stand-ins, make loop-behavioural, tt, with the logic as built). The lock check
needs every reading of the judged window within ``|e|`` <= 2. On transistors at
tt the loop crossed the lock point 29 cycles after the step, overshot to four
steps past it, and read -3 until 52 cycles after the step, so the last 20 of
70 cycles held three readings of -3 while phase_pp_ps was 44.8 (signoff sim,
bench loop, tt, schematic, commit 7d586c5). The run now lasts 75 cycles after
the step. A proportional path that weights a saturated reading twice shortens
the pull-in and the integrator's overshoot, which a difference equation of the
loop puts at about 57 cycles to settle, so the count can come down with it.

36. Loop closed while the LDO recovers from the reset band
----------------------------------------------------------

The logic holds band 16 and fine code 128 from reset until the open loop
takes the preset at the third reference edge, and the loop closes three edges
later. At ss the preset is band 25, so the ring current steps up at the load
and vdco dips; the DCO ran 597.0 MHz in the first 20 ns after the load and
599.9 MHz 60 ns later, still rising. At ff the preset is band 11 and the DCO
overshoots instead. Read over the divided cycles from one reference period
after the load to the closing edge, the loop's DCO lay -2.58 LSB from the
target at ss and +1.55 LSB at ff, against -0.21 at tt, where the preset is band
18 (signoff sim, bench loop, tt, ss and ff, schematic, commit 7d586c5). Those
runs then moved the fine code by the same amount, which the loop must undo
once the LDO has settled. The bench now reads the loop's DCO over the last
divided cycle before the loop closes, which gives -0.26, -1.15 and +1.37 LSB
on the same data, and it keeps the settled preset nearest the target among
the codes tried (the ff run had kept a code whose own settled read was 0.6 LSB
high while seeding the loop from its neighbour's state). The remaining error
at ss and ff is the LDO's recovery, so the bench still fails there on
preset_error_lsb. Waiting some eight reference cycles between the PRESET and
CTRL writes would let the LDO settle before the loop closes; the write timing
does not yet allow a gap.

37. Start phase missed at ss
----------------------------

The run that sets the reference phase kept only the TDC's input stage, which
halves its cost. At ss its first divided edge came 10.4 ns after the start,
while the whole run with the same DCO state and the same reset came 32.8 ns
after it, so the whole run started with the divided edge 6.96 ns ahead of the
reference instead of 0.29 ns, every reading before the step saturated, and the
loop was still pulling in at the end of the run (signoff sim, bench loop, ss,
schematic, commit 7d586c5). The counters' dynamic nodes settle at the
operating point to a state that depends on the rest of the netlist, and the
reset does not fix the count of the first divided cycles. The same short deck
with the whole TDC gave the first divided edge at 32.82 ns, as the whole run
did (a 45 ns run of that deck, ss, schematic). The short run now keeps the
whole TDC, and with it the divided edge at the closing edge lay at -294 ps
against the -287 ps aimed at (the bench's steps up to the closing edge of the
whole run, run by hand on the signoff header and netlist of ss, schematic,
commit 1e47951). The ff run of commit 7d586c5 started 3.29 ns late for the
same reason.

38. Sign detector reads a late divided edge as leading
------------------------------------------------------

In the ff run that started with the divided edge 3.29 ns after the reference,
every reading was +6, the sign detector's lead, so the loop slowed the DCO
and the divided edge drifted on to 5.76 ns late by the end of the run (signoff
sim, bench loop, ff, schematic, commit 7d586c5). A divided edge 1.2 ns early
read +6 at tt and one 7 ns early read +6 at ss, as they should. The detector
therefore takes a divided edge a few ns late as leading the next reference
edge, so the loop pulls the wrong way until the edge has slipped by most of a
reference period. The loop bench steps the reference later, which the
detector reads correctly, and it now starts within a few tens of ps of lock,
but a disturbance that leaves the divided edge late would show the first
loop's drift again. The detector's range on the late side has not been
measured yet.

39. Model bench broken by the reworked dco bench
------------------------------------------------

The model bench swept the band table through the dco bench's deck and
constants, and read the counters' reload from the prescaler deck with its
ideal core supplies removed. The dco bench now reads each code settled with
its codes held by parameters, and the prescaler deck feeds the core from the
bias and LDO, so the model bench stopped on a missing constant in the whole
run of .ci/run on commit 36ba945. The model bench now keeps its own swept DCO
deck (benches/model.sp) and removes the bias and LDO with the stopped core,
and it gives its rows again at tt, ss and ff (signoff sim signoff/pll.toml,
bench model, schematic block figures).

40. Loop settling run slower on the rebuilt circuits
----------------------------------------------------

With the matched bias and LDO and the DCO ring with its wire loads, the loop
deck's settling run passed 60 minutes of one core at tt with the default
solver, against 46 to 49 before, which with the block benches ahead of it in
the queue would have taken the whole CI past 120 minutes. The loop deck now
runs with KLU and a relative tolerance of 2e-3 (note 34), and the whole loop
bench took 35 minutes at tt, holding 55.0 ps peak to peak (signoff sim
signoff/pll.toml, bench loop, tt, schematic).

41. Hops still lost lock with S one edge ahead of the code load
---------------------------------------------------------------

The logic writes S at edge k and loads band and integrator at edge k+1, on the
assumption that the counters take S at a reload just before edge k+1 (section
32). The counters took S at the clock edge that ends P state 10, one prescaler
cycle, about 6.5 ns, after div edge k. The div interval that ended at edge
k+1 therefore already counted the new N at the old band's frequency, the hop
landed 3 to 4 ns off, the TDC saturated and the relock failed at tt, ss and ff.
The thermometer now takes S at the clock edge that leaves state 01, where q1
and div rise, by selecting on q0 in place of q1. Each count starts at its own
div edge, and the S written at edge k is taken at the div edge just before
edge k+1. At a fixed N the counts are the same, since the thermometer is only
rotated. The prescaler bench divides at tt, ss and ff, at -40 and 125 C
(signoff sim signoff/pll.toml, bench prescaler, schematic), and the model
bench reads the reload 0.41 ns before the div edge that it raises, with
19.2 ns of setup and 0.70 ns of hold for S stepped on every div edge (bench
model, tt, schematic). The model's
hops now settle in 0.225 us at tt (bench model, tt, model on schematic block
figures).

The hop keeps a phase step. The DCO runs at the old frequency from the reload
to edge k+1, 0.41 ns of reload-to-div delay plus the 0.22 ns lock lead, so the
divided edge moves by 0.63 ns (1 - f_old / f_new): 5 codes late for 12 to 15
and 6 codes early for 15 to 12 at tt, with an overshoot of up to 4 codes as
the loop takes it out (time-step model on the recorded tt figures). The logic
bench's two hop cases bound ``|e|`` to 2 after the hop, which the step alone
exceeds, so they still fail. Removing the step takes a one-cycle correction in
the logic at edge k+1, sized from the latency, N_old, N_new and the trimmed
gain.

pll_ctrl now adds a hop offset to fine at edge k+1 alone, 25.4 (N_new - N_old)
/ N_new TDC codes over g = 0.19 / Kp with the Kp kept for the new N, and the
model's copy does the same (Loop control, section 7). The reload's lead is
25.3 to 25.9 TDC stages at the three corners, so one constant serves. Both
hop cases of the logic bench now pass (signoff sim signoff/pll.toml logic, corner sets from
the recorded model bench runs, model and RTL), and time-step runs on the
recorded figures settle both hops in 0.05 us at tt, ss and ff (scratch runs of
loopmodel.run, model on schematic block figures).

42. Drift carried to other entries as the same number of codes
--------------------------------------------------------------

In the locked state the logic adds the drift of the current N's entry to
every other entry as the same number of fine codes. A drift of the DCO is a
fraction of its frequency, so it needs more codes at a higher N and where
Kdco is lower. With the recorded tt figures the 0.4 % drift of the logic
bench moved the N = 12 entry (band 10, 0.159 MHz a code) by -12.0 codes, while
N = 15 (band 18, 0.167 MHz a code) needs -14.4. After the hop to 15 the loop
settled 2.2 codes below the moved entry, against the case's bound of 2
(signoff sim signoff/pll.toml logic, corner sets from the recorded model bench
runs). A scratch run of the logic bench on the earlier recorded figures, with
a 0.25 ns reload-to-div delay put in, had left a gap of 1.3 codes. Scaling the
drift by N_to / N_from and by the ratio of the two entries' slopes would close
it. It is not built, and the hop's own phase step (section 41) fails the same
case as well.

pll_ctrl now carries the drift to entry m as d Kp_m / Kp_n, which is the same
ratio taken from the trimmed gains, since g is proportional to Kdco / N
(Loop control, section 7). In the logic bench the 0.4 % drift moved the
entries by -12.00, -12.88, -14.25 and -14.50 codes against -12.05, -12.87,
-13.74 and -14.37 from the DCO's slopes, and the loop settled within 0.35
codes of the moved entry of N = 15 (signoff sim signoff/pll.toml logic, model
and RTL).

43. Bandgap amplifier in triode at ff and 125 °C
------------------------------------------------

At the crossing corner of ff, 125 °C and 1.71 V the LDO held vdco at 1.383 V,
under the 1.45 V end of its window (signoff sim crossings/crossings.toml,
bench dco, ff_hot_low, schematic). The LDO followed its reference, which had
fallen to 1.103 V. The bandgap's PMOS input pair sits on VBE, 0.51 V there,
while the diode of its NMOS mirror stays near 0.80 V, so the input device on
the diode side kept 0.30 V across it against 0.34 V of saturation voltage and
fell into triode. The pair then balanced with its inputs 13.6 mV apart,
against 2.5 mV at 20 °C (scratch operating points and temperature sweeps of
the supply bench's deck, ff, schematic). The fall of vref starts near 80 °C,
grows fast above 95 °C, and is smaller with high resistors at 1.89 V (vdco
1.462 V at 125 °C) and absent at ss. A mirror four times wider, which brings
its diode to 0.62 V, held vdco within 1.475 to 1.514 V from -40 to 125 °C at
ff and ss in the same scratch sweeps.

The mirror now runs at W 100 um and L 20 um, a W/L of 5 against 2. Its diode
sits at 0.66 to 0.73 V, which leaves the input device 0.44 V from source to
drain at ff and 125 °C, 0.11 V above its saturation voltage. With 2,000 um2 and
a gm 1.5 to 1.7 times the pair's, its share of the offset stays near the
former 0.17 mV. In scratch operating points of the supply bench's deck at
the process, resistor and supply settings of tt and the four crossing corners,
each at -40 and 125 °C and all but ss_rc_low at 27 °C, vdco then lay between
1.476 and 1.544 V, against 1.383 to 1.511 V before (schematic, no mismatch).
The dco bench read vdco at 1.488 V at ff_hot_low (signoff sim
crossings/crossings.toml, bench dco, schematic, commit 30cde69).

A width of 120 um was tried first. It held the dco rows at ff_hot_low and
ss_cold (vdco 1.4925 and 1.4846 V, signoff sim crossings/crossings.toml,
bench dco, schematic, commit 0deab5d), but the supply bench found no operating
point at ff_rc_high for band 20. Gmin and source stepping failed, and
ngspice's transient operating point settled with the ring stopped and vdco at
1.03 V, so supply_step gave no value there. The same deck converged at widths
of 80, 100, 140 and 160 um (scratch runs with signoff's start-up file). The
operating point of these decks is thus fragile, and a bench that loses it
reports a missing value, not a wrong one.

44. Drift lost to rounding at each refresh
------------------------------------------

The first scaled carry rounded d Kp_m / Kp_n to the entry's LSB at every
refresh. The 0.4 % drift of the logic bench arrives over 16 refreshes of a
few LSB each, and at a ratio of 1.07 a move of 6 LSB rounds to 6 every time,
so the entry of N = 13 moved by -12.00 codes against the -12.87 that its slope
asks (closed-loop bench, scratch run, model and RTL). Each entry now keeps the
ten fractional bits of its product as a residue for the next refresh, which
restarts at a half when the entry is written, and the same run moved it by
-12.88 codes.

45. Mirror gate kicked by the logic's first codes
-------------------------------------------------

The loop bench, rebuilt to start in lock from the dco bench's settled preset
and running state, found the loop's DCO at 611.0 MHz at tt, 613.0 MHz at ss
and 607.0 MHz at ff over the last divided cycle before the loop closed, where
the dco bench's functions had read 600.0, 599.9 and 600.2 MHz at the same
codes, and the loop's DCO was still falling by about 0.05 MHz every 20 ns
(signoff sim, bench loop, tt, ss and ff, schematic; preset_error_lsb of 60.8,
87.8 and 33.5). A scratch run of the loop deck at tt that saved the mirror
gate showed the cause. The logic's outputs are all low at the operating point,
before its reset acts, so the operating point held band 0 and fine code 0.
When the reset code reached the bank 2 ns later, the mirror gate stepped from
0.8028 to 0.8050 V and stayed there, to decay with the gate filter's 5 us. The
dco bench's deck holds its codes from the operating point on and sees no such
step. The loop deck's solver settings on the dco bench's deck moved the DCO by
only 0.25 MHz, and the reset band's first 55 ns with the change to the preset
by 1.3 MHz (scratch runs of both decks, tt, schematic).

The loop deck now holds the code nodes at the preset for the operating point.
The reset code then comes and goes within the first 70 ns, the mirror gate
returns to its operating point, and the loop's DCO ran 600.1 MHz from 100 to
140 ns (scratch run of the loop deck, tt, schematic). Every band change in
operation kicks the mirror gate in the same way, by up to 0.7 mV for the step
from the reset code to the preset at tt, which the hop and search sequences
meet as a creep of the DCO over some microseconds.

46. Sign detector paired with the wrong reference edge
------------------------------------------------------

The sign detector is a phase-frequency detector whose divided-side flop is
captured a flop delay after each reference edge, so a divided edge reads as
leading whenever that flop is set at the capture, whichever reference edge
the divided edge belongs to. Started with the divided-side flop set, the
detector pairs each divided edge with the next reference edge, and a
divided edge a few ns late then reads as leading for as long as the edges
keep that order, which is what the ff run of note 38 met. The loop bench now
measures both cases with the TDC bench's deck at the corner. From a detector
cleared by a cycle without a divided edge, divided edges 0.2 to 12 ns late
all read as lagging at tt, ss and ff (sign_late_ns = 12, the largest lateness
tried). From the operating point, with no clearing cycle, one of four cycles
of a divided edge 1 ns late read as leading at ss and none at tt and ff
(sign_power_up_leads; signoff sim, bench loop, tt, ss and ff, schematic).
The late range is therefore not a limit of the detector but of its pairing,
which only a cycle with no divided edge, or two in one reference period,
resets. The loop bench starts with the divided edge leading by the lock
point, 0.17 to 0.28 ns, and its 1 ns step moves it to lead by about 1.2 ns,
so a correct pairing reads every saturated cycle of the pull-in as leading;
the bench's sign_errors show whether the pairing at the closing edge was
right.

47. Loop closed before the LDO recovered, mended by a pause
-----------------------------------------------------------

Note 36 left the loop closing three reference edges after the preset loaded,
while the LDO was still recovering from the change out of the reset band. The
register writes now take a pause of six idle reference edges between the GAIN
and CTRL writes, so that the DCO runs 225 ns at the preset with the loop open
before it closes. With the code nodes held at the preset for the operating
point (note 45), the loop's DCO over the last divided cycle before the loop
closed lay 0.81, 0.03 and 0.21 fine LSB from 600 MHz at tt, ss and ff, against
-0.26, -1.15 and +1.37 in note 36, and every TDC reading before the step had
``|e|`` of 1 or less. The run lasts 75 reference cycles after the step, which the
model's step response at the recorded model bench figures put five cycles
past the slowest corner's settling (note 35), and the last 20 held phase_pp_ps
of 18.6, 16.2 and 15.7 ps with no reading beyond ``|e|`` = 1 (signoff sim
signoff/pll.toml, bench loop, tt, ss and ff, schematic, commit a136a78).

48. Dac bench search window too short at ss
-------------------------------------------

In the whole run of .ci/run on commit 36ba945, ss sample 4 of the dac bench
gave no figures, so row dco_supply_mismatch had nine values at ss. The bench
first reads the DCO at every other band from 6 to 30 at mid code, each over a
12 ns window, and needs four rising edges in each. The ring ran normally, but
band 6 ran at 306 MHz in that sample, so the window held 3.7 periods and, at
that sample's phase, only three edges. The search window is now 16 ns, which
holds three periods at any phase down to 250 MHz, and each code window is
read over whole periods by a reader that also refuses a window with a missing
edge or a stopped ring, where the old one would have averaged over the gap.
Over ten samples at ss band 6 ran at 306 to 334 MHz, and sample 4 gave vdco
1.494 V (signoff sim signoff/pll.toml, bench dac, ss, 10 samples, schematic).

49. Band search from an unsettled operating point
-------------------------------------------------

At ff sample 7 the dac bench chose band 20, and its carries ran at 837 MHz
instead of near 600 MHz (signoff sim signoff/pll.toml, bench dac, ff, 10
samples, schematic, commit f79c4c8). The search deck solves its operating
point twice, the second time with vn held at its running level. In that
sample gmin and source stepping failed on the second solve, and ngspice's
transient operating point ended with vref at 1.127 V and vdco at 1.09 V,
against 1.190 V and 1.48 V after the first. The search then read every band
about 30% slow. The same deck run on for 3 us (scratch run, same sample and
start-up file) showed vref and vdco still climbing, to 1.136 V and 1.148 V,
so the point looks like one short of equilibrium that the bias leaves
slowly rather than a second stable state; a run long enough to see it reach
1.19 V was not made. The carries deck of the same sample solved normally and
settled vdco at 1.488 V. The bench now refuses a carries run whose mid code
lies more than 10% from the search's estimate for its band, against at most
1.3% in the other runs at tt, ss and ff, and a scratch run of the bench on
this sample (commit ecc5ffd) now stops with band 20 at 836.9 MHz against
594.2 MHz. The search does not yet start from the running state as the dco
bench does. ff sample 9, which found no
operating point with the earlier ring (note 27), now converges and settles
vdco at 1.494 V.

50. Fine DAC mismatch missed after the bandgap mirror was widened
-----------------------------------------------------------------

With the bandgap amplifier's mirror widened from W 40 to W 100 um for the
crossing at ff and 125 °C (note 43), the dac bench read a DNL of 1.075 LSB at
tt sample 3 against the 0.9 of fine_dac_mismatch, with the other nine samples
at 0.22 to 0.43 LSB (whole run of .ci/run on commit 153d441, bench dac, tt,
10 samples, schematic). With the former mirror the same bench had read 0.09 to
0.68 LSB over those samples (signoff sim, bench dac, tt, 10 samples, commits
f79c4c8 and ecc5ffd). The mirror was checked at the crossings and at tt, ss
and ff without mismatch, but its mismatch samples were not run before the
whole run. The new devices change each sample's draw, and the bench's step
resolution of 0.2 to 0.3 LSB (dac_bench_resolution) makes one sample's DNL
move further. The mirror's size is to be chosen again against both the
crossing and this row, and the row stands in signoff/pending until then.

51. Model agreement missed at ss in the whole run
-------------------------------------------------

The loop bench's model starts from the dco bench's settled reading of the
preset. In the whole run of .ci/run on commit 153d441 that reading lay 2.31
fine LSB below the loop's own DCO at ss (deck_error_lsb) and 1.81 at tt, and
model_error_pct read 22.1 % at ss against 20, with 15.7 % at tt and 11.8 % at
ff (bench loop, schematic). The runs of commit a136a78 had given 18.2 % at ss
with 1.01 LSB between the decks. The loop's frequency is measured in the
bench's own phase run before the loop closes, and the model now starts from
that figure (commit c650b41). The recorded runs of commit 153d441 judged again
with that start (their logs and waves read back through the bench's own
judging, with no new simulation) gave 3.5, 8.8 and 16.8 % at tt, ss and ff.
In the whole run of .ci/run on commit 4569f80 the bench gave 3.54 % at tt and
8.75 % at ss, as judged again, and its ff corner ran past the bench's
110-minute time-out on a machine about twice as slow (note 54), so ff rests
on the 16.8 % judged again from the run of commit 153d441, whose loop deck is
the same. The row is met at tt and ss, and is no longer listed.

52. Ring stalled in the dac bench's search at ff sample 8
---------------------------------------------------------

The dac bench's decks start from the operating point with the ring's first
node held low. At ff -40 °C mismatch sample 8 the ring did not start in the
band search: no rising edge came in the first band's window, vdco rose to
1.75 V within 60 ns, and the bench gave no value for dco_supply_mismatch
(whole run of .ci/run on commit 153d441). With n1 held high instead, the ring
ran, but the second operating point of the search, taken with vn at its
running level, overflowed in the LDO's feedback resistor model during gmin
stepping, which the bench reads as an error (signoff sim signoff/pll.toml,
bench dac, ff, 8 samples, schematic, a trial of this change). Holding vdco
at 1.5 V as well, as the dco bench's first settling run does, solved both
points with no error and the search found every band, 533 MHz at band 6 to
1,081 MHz at band 30 (that sample's search deck, run by hand on signoff's
header, netlist and start-up file). The deck now holds n1 low and vdco at
1.5 V for the operating point (commit c650b41). In the whole run of
.ci/run on commit 4569f80 every ff sample then gave a value, but at ss sample
7 the carries deck's second operating point printed the same overflow inside
a dynamic gmin attempt, which ngspice dropped before true gmin stepping
completed and the transient ran to its end with the ring at about 600 MHz.
The bench's reading of ngspice's log now sets aside such an overflow line,
and only where ngspice reports that attempt failed and a later stepping
completed; any other error line still fails the run, as the known-answer
cases of tests/test_ngspice.py check. Read that way, the recorded logs and
waves of ss sample 7 give vdco 1.5169 V and a DNL of 0.286 LSB (the bench's
judging run again on that run's files, with no new simulation). Holding vdco
costs a start transient: released at 1.5 V, vdco at ss sample 7 rose to
1.57 V and came back to 1.511 V over some 300 ns, so the carries start on a
drifting supply. Starting the decks from the running state, as the dco bench
does, would remove it and is not built yet.

A trap met on the way: the same deck run by hand without signoff's start-up
file, which selects ngspice's HSPICE compatibility, reads the kit's models
differently. The loop's phase run gave the DCO 1.35 MHz (6.6 fine LSB)
slower and the closing edge 793 ps earlier that way than under signoff, so a
deck is rerun by hand only with SPICE_USERINIT_DIR pointing at the run's own
start-up file.

53. Fine DAC mismatch: the mid-scale carry of the binary array
--------------------------------------------------------------

The cause of the miss in note 50 is the fine DAC's own units, not the bias.
Per-carry steps read back from the dac bench's carries runs at ff (signoff
sim signoff/pll.toml, bench dac, ff, 8 samples, schematic, with the search's
start of note 52 in its trial form; samples 1 to 7 and the nominal gave
carries) show two parts. Without mismatch the step in LSB rises with the
bit, from 0.95 at bit 0 to 1.22 and 1.30 at bit 7 (its two readings), a
systematic 0.25 LSB of DNL at mid-scale. Over the samples the mid-scale carry
reads 0.71 to 2.16 LSB, about 0.47 LSB rms, and sample 3, which gives the
worst DNL at tt as well, reads 2.16 and 2.09 LSB, for a DNL of 1.09 LSB; the
lower carries stay within 0.88 to 1.48 LSB. The units (W 2, L 4 um at 1 uA)
were sized for 1.2 % current mismatch, which gives 0.19 LSB rms at the
mid-scale carry, so the spread is about 2.5 times that figure: the bench's
step resolution (dac_bench_resolution) adds 0.2 to 0.3 LSB, and the rest is
unit mismatch above the sizing's figure at this bias. A cure is larger
units (W 4, L 8 um halves the mismatch and quadruples the 19 pF on pgate, so
the mirror's settling slows from about 0.1 to 0.4 us) or thermometer-coded
upper bits.

Attempt 1: units of W 4, L 8 um, with the mirror's 20 reference units the
same, held fine_dac_mismatch at tt: 0.19 to 0.63 LSB over the ten samples,
with sample 3 at 0.34 LSB and its mid-scale carry at 1.45 and 1.34 LSB
(signoff sim signoff/pll.toml, bench dac, tt, 10 samples, schematic, on a
scratch copy of commit 4569f80 with those sizes). The fine LSB at tt fell
from 0.190 to 0.169 MHz and the pgate node carries four times the gate
capacitance. On the same copy the dco bench at tt, ss and ff and the supply
bench at the three corners met their rows: bands cover 425 to 696 MHz at
their worst, fine LSB 0.173, 0.147 and 0.199 MHz at tt, ss and ff against
0.172, 0.148 and 0.204 in the loop bench's figures of the current circuit,
supply step at most 0.160 % (signoff sim signoff/pll.toml, benches dco and
supply, tt, ss and ff, schematic). The model bench then ran on the same sizes
(signoff sim signoff/pll.toml, bench model, tt, ss and ff, schematic, on a
scratch copy of commit 1c6411c): peaking, hop settling and jitter were met
(1.16 dB, 0.05 us and 9.9 ps at worst), but the trimmed bandwidth reached
2.59 MHz at ss against the 2.5 MHz of loop_bandwidth_max (1.96 to 2.59 MHz
over N = 12 to 15, against 2.28 MHz at most on the present units). The larger
units therefore trade one row for another and are not in the circuit;
fine_dac_mismatch stands in signoff/pending with this cause and this attempt.

54. Whole run over its time budget
----------------------------------

The whole run of .ci/run must stay within 75 minutes on 8 cores, and the
loop bench's corners should start first. signoff dispatches its runs to the
workers in the order of the locked limits file's rows, mismatch samples in
place, and the loop's rows come after those of every block bench and the
model, so the loop's three corners start some 22 minutes into the run
(seen with a scratch configuration in an earlier session and in the run
folders' times of the whole run of commit 153d441). Its ff corner then took
70.9 minutes, which set the end at 98 minutes. Three attempts at the loop
bench's cost are recorded:

1. Solver settings (note 34): KLU and reltol 2e-3 cut the deck's time by
   45%, and are kept.
2. More solver settings on the ff phase deck of 13 reference edges (scratch
   runs of that deck in an earlier session): trtol 14 and a second reltol
   changed nothing, abstol 1e-10 with vntol 1e-5 was slower, and chgtol
   1e-13 took 29% fewer time points but only 4% less time. Device
   evaluation and Newton iterations (4.2 an accepted point) set the cost,
   not the step count. None was kept.
3. The phase run on a deck with the TDC and the post-divider cut to their
   input stages: 274 s against 712 s at ff, closing offset within 5.8 ps
   and preset frequency within 0.07 fine LSB of the whole deck's (scratch
   runs of this session). It was not kept, because the counters'
   operating-point state depends on the rest of the netlist, and a cut
   phase deck once started the loop 7 ns off at ss (note 37); it would save
   about 4 minutes a corner.

The judged run of 91 reference edges holds most of each corner's time, and
its length is set by the settling after the 1 ns step (note 35).

The whole run of .ci/run on commit 4569f80 ran on a machine that took 1.7 to
2.2 times as long for each bench as the run of commit 153d441 (dco 50.5
against 23.3 minutes of runs, prescaler 125.2 against 63.7, the loop at tt
104.4 against 58.2). The loop's corners started 49 to 50 minutes in, its ff
corner passed the bench's 110-minute time-out, and the run ended after 160
minutes with SIGNOFF FAIL on the three loop rows at ff that gave no value, on
fine_dac_mismatch (0.901 LSB, note 53) and on dco_supply_mismatch at ss sample
7 (note 52). The budget stays unmet and stands in signoff/pending
(loop_bench_time), with the dispatch order as a row of its own
(loop_corners_first).

55. Whole loop past 30 minutes a corner
---------------------------------------

The whole transistor loop, run from the closing edge through 75 cycles after
the 1 ns step, took 58.2, 49.4 and 70.9 minutes at tt, ss and ff in the whole
run of commit 153d441 and passed the bench's 110-minute time-out at ff on
the slower machine of the run of commit 4569f80, and the landing run then
stopped at 120 minutes. Each cycle of that deck costs about 55 s at ff, and
the settling after the step, not the deck, sets the count of cycles (note 35).
The specification puts two runs in place of such a loop, and the loop bench
now makes them:

- The transistor run starts in lock from the same phase run as before and
  lasts 17 reference cycles from the closing edge: 12 in lock, then the step
  and four cycles of pull-in. It gives count_errors, sign_errors (three or
  four judged cycles), the spur and the power over the 12 cycles in lock, and
  the model's error over the four cycles after the step (transistor_model_pct).
- The settling run has the TDC on transistors and pll_ctrl in d_cosim, with
  the DCO and divider behavioural (tb/behavioural/dco_divider.sp): the preset
  band runs linearly through the frequency that the transistor DCO ran at in
  the phase run, with the dco bench's gain, and div and div8 rise where the
  phase passes whole multiples of N and 8N cycles. A short run to the closing
  edge sets the starting phase so that the loop closes at the lock point. It
  runs 75 cycles after the step and gives phase_pp_ps, the lock check and
  model_error_pct. transistor_vs_settling_pct compares the two runs over the
  cycles that both hold.
- The TDC, counter and DCO figures that the bench needs first are three
  independent groups of simulations, and run side by side.

With eight cycles in lock, the bench took 44.3 minutes at ff against the 110
before: blocks 10.2, phase run 13.2, then the transistor run (about 21
minutes) beside the settling run (7.3). Every loop row was met: phase_pp_ps
17.2 ps, no count or sign errors, model_error_pct 1.5 % against the settling
run, transistor_vs_settling_pct 4.2 %, and the settling run closed 6.7 ps from
the lock point (signoff sim signoff/pll.toml, bench loop, ff, schematic).
The spur read -31.1 dBc there over the eight cycles in lock, and -61 to -67
dBc over nine or ten cycles of the same run. The DCO's frequency alternated
by about 0.17 MHz from cycle to cycle in that window, as the fine code
toggled, and at eight cycles the search around fref reaches the skirt of the
sidebands at fref/2 that this makes. The run now holds 12 cycles in lock.

The settling run's largest time step is 250 ps, since it has no ring and its
TDC is idle between edges. Its deck took 189 s for 40 reference cycles at ff
against 391 s at the transistor deck's 25 ps. Over the first 27 cycles after
the closing edge the two steps gave offsets within 6 ps of each other, except
at three cycles where a TDC reading differed by one code (17 to 26 ps)
(scratch runs of the settling deck at ff with the preset of the run above).

The comparison with the model over 40 cycles after the step is now made
against the settling run, not the transistors, which the review of the
revised plan (P3) foresaw. The whole transistor loop through the settling
stays as make loop-whole (the loop bench with LOOP_RUN=whole), outside CI,
because a whole run that holds it cannot end within 120 minutes on the
slower machine. Both stand in signoff/pending (loop_two_runs).

In the whole run of .ci/run on commit f896acd the bench took 46.7, 42.0 and
54.0 minutes at tt, ss and ff on a busy machine and met every loop row:
phase_pp_ps 40.4, 55.9 and 34.4 ps on the settling run, model_error_pct 2.5,
4.1 and 1.4 %, no count or sign errors and a spur of -69.0 dBc at tt on the
transistor run. The whole run took 115 minutes and ended SIGNOFF FAIL on the
prescaler bench at ss and 125 °C, which passed the default 30-minute time-out
of a run (note 56).

56. Bench runs past 30 minutes on a busy machine
------------------------------------------------

In the whole run of commit f896acd the machine took 35 % longer for the tdc
bench than in the run of commit 4569f80, and the prescaler bench at ss and
125 °C passed the 30 minutes that signoff allows a run by default, so its
three rows gave no value there and the run failed. The model bench at ff took
29.9 minutes and the dco bench at ff 22.6. The dco, prescaler and model
benches now allow 45 minutes a run. No whole run has covered that change.

57. Whole run past 120 minutes on the landing machine
-----------------------------------------------------

The whole run of .ci/run on commit 874a5d7 did not end within the 120
minutes after which a run does not land. Its runs need about 780 minutes of
one core, and the loop bench's side threads add about 60 more, so eight cores
cannot end them much before 100 minutes even when the loop starts early, and
this machine ran 1.4 to 1.7 times slower on some evenings than on others. Four
benches were cut, each to the same figures:

- The prescaler bench starts both searches from the design equations, on the
  same 32 geometric steps as before, so a limit lands in the same bracket
  (4.4 % upper, 23 % lower) with 6 trials at the cold corners and 9 at the hot
  ones instead of 7 and 11. A trial first runs 66 input cycles, and only a
  count that the ten missing cycles could still change is run again over 76.
  Its decks use KLU and bypass. Bypass gave the loop deck a ring running at
  178 MHz (note 34), but here the ring is stopped and the input drives every
  edge, and it moved the anchor run's edges by less than 0.05 ps at ss and
  125 °C. At ss and ff both limits came out exactly as in the run of commit
  f896acd, and the equation ratios within 0.04 %, in 12 to 16 minutes a run against 19 to 40
  for the same bench on the same evening (signoff sim, bench prescaler,
  schematic).
- The dac bench reads vdco alone at the ss and ff mismatch samples, where
  no row judges the DNL, in one run at a fixed band near 600 MHz (26 at ss, 9
  at ff). Two bands moved vdco by 0.24 to 0.38 mV at ss and ff, and the
  readings of three samples at each corner lay 0.3 to 0.7 mV above the whole
  bench's (signoff sim, bench dac, schematic). Such a run costs about a third
  of the whole bench.
- The tdc bench leaves out the sign run at its mismatch samples, which are
  judged on the code widths alone.
- The loop bench chains its state at the preset from the band's own state, in
  two settling runs instead of three from a guess.

A cut of the model bench's band table to the bands that the calibration's
search reads saved about 14 of its 65 minutes of runs at three corners, but
it copied the logic's search steps into the bench and left bands of the
recorded tables empty, so it was not taken.

The whole run of .ci/run on commit ec84621, with these cuts, ran on an
evening when the machine took 1.4 to 1.7 times as long for each bench as in
the run of commit f896acd (the dco bench 77.6 minutes of runs against 52.5,
the tdc bench 117.6 against 100.8, the dac bench's tt runs 9 to 11 minutes
against 6). The prescaler bench took 84.7 minutes of runs against 116 and a
time-out, and the dac bench's twenty ss and ff samples 3.6 to 5.4 minutes
each beside the loop against 5 to 9. The model bench at ff passed its
45-minute time-out (the tt run had taken 42.1), so its rows gave no value
there, and the loop's corners started 56 to 57 minutes into signoff's run,
against 51 to 53. The dco, prescaler and model benches now allow 60, 60 and
75 minutes a run. The loop met every loop
row at ss in 59.5 minutes and at tt in 67.6, and at ff in 81.2, which ended signoff's run
139 minutes in and the whole run at 146 minutes with SIGNOFF FAIL.

58. Fast DCO at the fine DAC's mid-scale carry
----------------------------------------------

The loop bench in its present form starts the whole loop on transistors in
lock and steps the reference 16 TDC steps later, and the model, started from
the run's own state, must follow the 10 cycles after the step within 20 % of
the step. At ff the loop locks at fine 133, and the pull-back takes the code
down to 127 and 128. The model missed by 23.0 % there (7.2 % at tt, 5.1 % at
ss; signoff sim signoff/pll.toml, bench loop, schematic, commit 30e3f39).

The record of make loop-long at ff (commit 30e3f39) shows the cause. Over
cycles held at 127, or changing between 126 and 127, the divided edge moves
by the static fine gain and the model follows within 3 ps a cycle. Every
change between 127 and 128 leaves the edge 30 to 45 ps short of it in that
cycle, in both directions, so the DCO runs fast for part of the cycle at the
major carry. A loss of 45 ps is what about 1 ns at code 255 would give.
At tt and ss the pull-back stays below 128 and the model meets the run. The
earlier forms of the bench passed at ff because their settling run had a
behavioural DCO, and their transistor run held only four cycles after the
step.

The cure is at the fine DAC, where the same carry already spreads the
mismatch DNL (note 53): thermometer-coded upper bits, or bits retimed so that
the MSB and the lower bits switch together. model_agreement stands in
signoff/pending until then.

59. Gain trim set by the pattern of its start phases
----------------------------------------------------

With the trim's excursion centred on the lock point, the start offsets in
the order of the earlier trim (5 j mod 8) or in the order (3 j mod 8) left
one N at ss with a = 0.214 to 0.216, 13 % over its target, while ff at the
fine gain of 1.0, 1.3 and 1.5 times met 10 % (tests of the gain trim on the
recorded ss and ff sets, model without noise). Which N missed changed when
the sign detector's clear moved the locked phase at the trim's entry by a
few picoseconds. In a model without noise every pair starts from a phase
fixed by the one before, and the eight offsets cover only 8 g of the line,
1.5 codes at ss, so the quantised readings do not average over a whole code.
The offsets now alternate in sign (-4, 3, -2, 1, 0, -3, 2, -1), so that the
phase that one pair leaves unsettled in its closed cycles alternates as
well. Every set then lands within 3.3 % without noise. With the model's
noise (seeds 1 to 3) the ff trims at all three fine gains stay within 6.4 %
and use no saturated reading, tt and ss reach 10.0 %, and tt with the fine
gain at 1/sqrt(3) reaches 19.9 % at one N with seed 2, outside the 15 % of
the bandwidth rows. The earlier trim, with the excursion above the lock
point, gave 15.5 % and 21.5 % in the same case with seeds 2 and 3, so the
spread at low g is not new. A wider spread at low g is the next attempt; it
needs the void pairs that the centred excursion brought, since at ff with
the fine gain 1.5 times 18 to 26 of the 64 pairs are void already.

60. Sign detector clear released on the rising edge
---------------------------------------------------

The TDC's sign detector now has an input clear, active high, that holds both
of its flops reset through the gate at the end of its reset delay, so that
its first pairing no longer rests on the state the operating point leaves
(Design review, L11). Where the clear ends decides whether that pairing is
right. In a scratch run on the tdc bench's deck the divided edge came 1 ns
late every cycle, and a clear was released 0.3 ns after a reference rising
edge, the low end of the logic's clock-to-output. The next divided edge then
set the divided-side flop after the release, and the next reference edge read
lead at tt, ss and ff. At tt and ff the four readings after it read lead as
well, since each late edge was paired with the reference edge after it; at ss
the second reading was right again. The same clear released 0.3 ns after the
reference's falling edge read lag from the first reading on. The logic's
clear therefore ends on the falling edge, after the TDC is captured, and the
rising-edge release is kept as a failing case only. With that release the tdc
bench read every first reading right, from a wrong pairing and from the
operating point (clear_sign_errors and sign_power_up_errors 0 at tt, ss and
ff; signoff sim signoff/pll.toml, bench tdc, schematic, commit 8dabc98).

The falling-edge release has a limit of its own: a later release swallows a
divided edge that leads by nearly half a period. For an edge 12 ns early the
first reading stays right up to a release 0.7 ns after the falling edge at
tt and ss and 0.5 ns at ff (the document Loop control, section 2), so the
clear's clock-to-output in the logic must stay below about 0.5 ns.

The tdc bench places its cases of 0.2 ns about the detector's zero, not about
the reference edge. The middle tap puts that zero 193 ps ahead of ref at tt,
251 ps at ss and 149 ps at ff (signoff sim signoff/pll.toml, bench tdc,
schematic, commit 8dabc98), so a divided edge 0.2 ns ahead of ref read lag
after the clear at tt in the bench's first form, which is the detector's
designed reading and not a wrong pairing.

The loop decks take the clear from pll_ctrl, which drives it from a flop on
the falling edge through the co-simulation's bridge and a kit buffer. With it
the transistor loop met every loop row at tt (phase_pp_ps 28.1, no count or
sign error in 7 judged cycles, model_error_pct 7.75; signoff sim
signoff/pll.toml, bench loop, tt, schematic, commit c8bd017), and the
settling run from a divided edge 1 ns early gave phase_pp_ps 43.5 (bench
settle, same run form and commit).

61. Mirror noise under-read by its fit
--------------------------------------

The model took the relative noise of the ring's sink current as W (1 + fc / f),
with the white level the median density from 5 to 20 MHz and the corner where
the density doubles. The filtered mirror gate makes the measured density white
below the filter's corner and fall as 1/f^2 above it, down to the sink's own
floor, so at tt the fit lies 46 times under it at 10 kHz and 5.5 times at
100 kHz (recorded model bench figures at tt, schematic, commit 01147fc).
Through the trimmed loop the fit gave 7.05, 6.62 and 7.80 ps for the bias and
mirror line at tt, ss and ff, and the measured spectra give 9.39, 7.96 and
11.81 ps (estimates, model, recorded parameter sets with a 0.05 % response of 6 us and a
0.67 ns code delay, commit 148550e). The total jitter estimate at ff rose to
12.5 ps, past the 12 ps stretch goal.

The model now integrates the measured spectra of the ring, vdco, bias and
mirror, interpolated in log-log between the .noise points, and keeps the fits
as table figures. A known answer of a filtered white spectrum through a
first-order loop holds it, and the fit of the same spectrum fails that case by
a factor of ten.

62. The DCO's current reference remembered every code change
------------------------------------------------------------

A hop's change from the 480 MHz preset (band 10, fine 146) to the 600 MHz
preset (band 18, fine 96) at tt kicked the mirror gate up by 0.93 mV,
and the DCO ran 0.66 % above its settled level 300 ns after the change and
0.48 % above it 2.15 us after, decaying with 6.1 us (hop bench, up run at
commit ef24e08 with the filter of commit 1cc1630, tt, schematic). The sinks'
and band sources' gate-drain capacitance couples the swings of vn and of the
band sources' drains into ngate, and the 480 kohm and 11 pF filter held the
charge. The filter now has 234 pF of MOS capacitor under its 10 pF MIM and
22 kohm, so the same charge moves the gate by 0.043 mV, 0.030 % at 300 ns at
tt (the same bench and commit with the mended filter), and the resistor's
thermal noise falls with it. The DC level of the gate is the diode's, so the
band table and the ring's headroom are unchanged. The hop bench's deviation_pct
now reads 0.042, 0.048 and 0.038 % at tt, ss and ff against the 0.05 % row,
set by the dco bench's settled reading at the 480 MHz code (note 64), and
0.033, 0.031 and 0.037 % against the level with the gate settled (signoff
sim signoff/pll.toml, bench hop, schematic, commit bbb58d9; the DCO core
document, section 3).

63. Hop bench's flops lost the old code at the start
----------------------------------------------------

The first hop deck set the old code on the output flops through an .ic on
their Q nodes. The slave latches settled to 0 in the operating point, every
bit that should have held 1 fell within 0.6 ns of the start, and the bench
stopped on a code bit that changed before the reference edge (bench hop, tt,
commit 1cc1630). The deck now sets both nodes of each slave latch as well.

64. Settled readings taken inside the ring's start
--------------------------------------------------

After the mend of note 62 the dco bench's repeat error stayed at 1.52 LSB at
tt, 5.94 at ss and 1.22 at ff (bench dco, schematic, commits 9c7adda, ef24e08
and d4ae8f7, one circuit), against an aim of 0.3, while the mirror gate held
within 10 uV through every chained and point run. A point run reads its code
from 5 ns after its start, and the ring's start is not over by then: from
its own running state the 600 MHz code at ss rose from 601.0 MHz at 7 ns to
603.0 at 34 ns and 603.28 at 140 ns, with vdco and vn creeping by 2 mV. The
hop bench's first reading of the 600 MHz code at tt, from a point run, lay
0.05 % low, which the record took for a kick, and even the reading at the end
of the chained runs lay 0.024 % above the level that the record reaches with
the gate back at its DC value. The hop bench now judges its record against
both of the latter. The point runs are unchanged, and so are the chained runs
(SETTLE_RUNS, SETTLE_MORE), which the LDO still needs (3 to 6 runs of 150 ns
in the vdco bench at tt, ss and ff); a point run that reads from about
100 ns on would cost the dco bench about five times its point runs.

65. Charge taken from vn at the fine DAC's mid-scale carry
----------------------------------------------------------

Failing case: fine_dac_mismatch read 0.901 LSB at tt sample 3 against 0.9,
where the mid-scale carry read 1.55 and 1.90 LSB in its two readings, and
model_agreement read 23.0 % at ff, where every change between 127 and 128
left the divided edge 30 to 45 ps short of the static fine gain (notes 53 and
58).

Cause: dynamic, in the DAC's switches. Each unit's cascode fed a node d that
an NMOS switch took to vn (bit at 0) or to vss (bit at 1). A bit moving to vn
charged d from vss to vn's 0.4 V out of vn, and a bit moving to vss shorted vn
to vss through both of its switches for the delay of the inverter that drove
its steering switch (133 ps for bit 7 at tt). At the carry all eight bits
move, so both happen in either direction. In a scratch deck of the DAC alone
with vn held at 0.4 V the carry took 91 fC (127->128) and 70 fC (128->127)
from vn at tt, 87 and 71 fC at ss and 70 fC (128->127) at ff, against about
1 fC for a change of bit 0 (schematic, commit 0f76ff0). In the core (bias,
LDO and dco_core, band 18, 608 MHz, tt, schematic, scratch deck, commit
0f76ff0) the DCO jumped 28.4 ps ahead at 127->128 and 27.3 ps at 128->127,
while the frequency step read 1.054, 1.026 and 1.065 LSB at 300 ns, 1 us and
3 us after the change and the mirror gate moved 0.013 mV: a phase jump at the
change, with no memory in the current reference. A scratch copy of the
mirror with a 200 pF MOS capacitor and 27 kohm on its gate gave jumps of
+29.4 and +25.5 ps and steps of 1.065 and 1.067 LSB at 300 ns and 1 us, the
same as the present mirror.

Fix: each unit now feeds a pair of PMOS switches to vn and vss whose
conducting one serves as its cascode, so no node that follows the code hangs
on vn; the bits' drivers scale with their weight so that all bits switch
together, and a bit moving to vn turns its dump switch off only after its
steering switch is on. The weights stay binary and the units keep their size. The
same scratch deck reads +2.2 and -1.1 fC at tt, +1.0 and +1.1 fC at ss and
-1.6 fC (128->127) at ff (commit cb452f8).

Run: fine_dac_mismatch was met at tt, 0.251 to 0.577 LSB over the ten
samples with sample 4 the worst and sample 3 at 0.417, whose carry read 1.41
and 1.36 LSB; the carry's two readings in one run differed by 0.037 to 0.189
LSB (signoff sim signoff/pll.toml, bench dac, tt, 10 samples, schematic,
commit 42cbae1). With the code toggled between 127 and 128 every 25 ns from
kit flops at ff, the DCO's phase jump at each change fell from +24.8 to +37.1
ps to -1.2 to +1.0 ps (scratch deck of bias, LDO and dco_core, schematic). The
dco bench's rows and supply_step held at tt with Kdco 0.177 MHz per LSB and
a fine range of 7.11 % (signoff sim signoff/pll.toml, benches dco and supply,
tt, schematic, commit 42cbae1). model_agreement waits for the transistor
loop at ff.

66. Prescaler lower limit at ss and 125 C set by charge sharing
---------------------------------------------------------------

At ss and 125 °C the prescaler divided down to 4.32 MHz, 9.76 times the
0.44 MHz of the leakage equation, against a window of 0.2 to 5 (whole run of
.ci/run on commit a7a0ee2, bench prescaler, schematic). The /5 modulus
failed with mod high in time.

The bench's deck at 3.5 MHz with the ring nodes saved (ss, 125 °C,
schematic, commit 0f76ff0) showed the cause. At each rising ck the high g1 is
joined to its footer node n1 and falls from 1.71 to 1.35 V. With its gate
there, xmp2 recharges p2, and at the falling ck the header joins p2 to the
low g2, which jumps from 0 to 0.56 V. In the low phase xmp2 (gate at 1.49 V)
then charges g2 through the header to 0.95 V, about 64 nA into g2 and p2
together, against 15.7 nA in the equation. When g1 falls, g2 floats at
0.63 V, the NMOS stack of stage 3 opens, and g3 falls from 1.71 to 0.13 V in
14 ns. The equation counts neither the charge-sharing step nor the partly
open xmp2, and it puts the failure at VDD less the PMOS threshold (1.14 V),
where stage 3 fails at about 0.6 V. It was left as it is, because at ss and
125 °C the step alone nearly reaches stage 3's switching level, which no
leakage term can express.

A weak keeper on g2, driven by g3, lowered the limit to 1.87 MHz and the
ratio to 5.46, still a miss, and it lowered the upper limit at ss and -40 °C
from 1181 to 1131 MHz, so that prescaler_edge_equation read 0.480 against
0.5 (signoff sim signoff/pll.toml prescaler, schematic, commit f285de4). It
was removed (attempt 1), and the bench at ss read the former figures again:
4.32 MHz and 9.76 at 125 °C, 1181 MHz and 0.518 at -40 °C (signoff sim,
bench prescaler, schematic, commit bd1f5dd). The figures and the trials
toward a second attempt are in the document Prescaler, sections 4 to 6.

67. The loop deck's DCO moved by a solver shunt
-----------------------------------------------

Failing case: the loop bench's DCO ran 2.26 and 2.88 fine LSB from the dco
bench's reading at the preset at tt and ss, against the one LSB that the
bench allows (decks_apart_lsb, whole run of .ci/run on commit f692aa7, bench
loop, schematic), and at ss the loop then drifted 122 ps over its 9 cycles
in lock.

Cause: the loop deck set rshunt=1e10, a 10 Gohm resistor from every node to
ground, so that the counters' dynamic nodes would converge at the operating
point. With the loop held open at the preset for 1.1 us at ss, its DCO sat
at +3.0 LSB from 300 ns on and did not decay, so no memory was at work, and
the dco deck with the loop's code history (band 0, then 16, then the preset)
came back to its own reading within 0.03 LSB. The dco deck alone moved by
+3.57 LSB with rshunt=1e10 and by none with KLU or reltol=2e-3. Shunts on
single nodes placed most of it on the bias cell's vbpf, which hangs on the
0.9 Mohm of its noise filter: 0.1 nA there moves the PMOS sources' gate by
about 90 uV, +1.05 LSB (scratch decks of bias, LDO and dco_core, ss,
schematic, commit ade7a4c).

Fix: the loop deck sets no shunt; its operating point converges without it
at tt, ss and ff. The loop deck held open at the preset then ran 0.54,
0.57 and 0.56 LSB below the dco deck's reading at tt, ss and ff, from 300 to
500 ns (scratch runs of the loop deck, schematic, commit ade7a4c).

68. A TDC reading sampled before its flop had resolved
------------------------------------------------------

Failing case: the settle bench at ss stopped with "1 sampled levels lie
between 0.3 and 0.7 of vdd" (whole run of .ci/run on commit f692aa7, bench
settle, ss). The bench read q and lead 10.5 ns after each reference edge, and
a sense-amplifier flop whose divided edge fell at its decision point still
lay between the rails there at ss and 125 °C; it had resolved by 12 ns.

Cause: the bench read the outputs 2 ns before the logic takes them, on the
reference's falling edge 12.5 ns after the rising one.

Fix: the benches read q and lead 0.5 ns before the falling edge, where the
logic takes them, and still refuse a level between the rails.

69. CI past its time with the DCO's response in the model bench
---------------------------------------------------------------

Failing case: in the whole run of .ci/run on commit 16f0722 the model bench
stopped at every corner on a parameter of benches/hop.py that hid the
function of the same name, 17 to 20 minutes into its hop deck, and signoff's
run still took 47.7 minutes of the run's 51; with the model bench whole, the
benches would have needed about 55 minutes of signoff's run, against the 50
minutes of the whole. The run was bound by the machine's eight cores, not by
one long bench: the loop, settle and model benches each simulated the same
TDC thresholds, reload timing and DCO preset at their corner (16 minutes of
one core each), and the hop deck found its two presets and ran its two
changes one after another (26 minutes at tt).

Fix: the parameter is renamed. The block figures of a corner are simulated
once in a signoff run by the first bench that asks and read from a file by
the others (clockgen/shared.py); the hop deck runs its presets, then its
changes, two at a time beside the model's block figures, and takes the
600 MHz preset from the loop bench's. At tt the three benches side by side
then took 21.4, 9.6 and 13.5 minutes, the model bench against about 38
before (signoff sim signoff/pll.toml loop settle model, tt, schematic,
commit 41474d0).

The whole run of commit 35cd672 still took 52.4 minutes, the vdco bench's
30 samples ending it. The dco bench now takes the running state at band 16
from the shared figures, and the vdco bench's chained runs after the first
step at 30 a period of the running frequency, where the fixed step gave
57 to 96. Ten ss samples then read the same vdco within 0.01 mV in the same number
of runs, at 1.5 minutes a sample against 2.5 (signoff sim signoff/pll.toml
vdco, ss, schematic, commit 5cad902), and the whole run of commit 64bc5f3
took 44.4 minutes.

70. Gain trim under-read g at ss and N = 15
-------------------------------------------

Failing case: in the whole run of .ci/run on commit 35cd672 loop_bandwidth_max
read 2.757 MHz at ss against 2.5 (bench model, ss, model on schematic block
figures). The trim set Kp to 958, 940, 940 and 1245 for N = 12 to 15, so that
a read 0.212, 0.198, 0.194 and 0.234 against 0.19. With the model's noise
seeds 1, 2 and 3 the trim at N = 15 landed a at 0.229, 0.218 and 0.195.

Cause: two parts, found by printing the three readings of every pair beside
the phases that the model's TDC sampled (loopmodel.run.calibrate on the ss,
tt and ff sets of that run, model).

1. Each sample takes the code of the cycle before it only for T - L_r - L_c,
   since the reload that makes the divided edge leads the reference edge and
   the new code reaches the DCO a code delay after its own edge. With c0 + D
   and c0 - D held for two cycles each, the rise and the fall lost
   (L_r + L_c) / T of g. The sum over the unquantised phases was 0.918 to
   0.923 of 256 g at tt and ss and 0.952 at ff, so every trim read g 5 to 8 %
   low.
2. At ss g is only 0.19 to 0.23 TDC codes per fine LSB, and the excursion of
   a pair 1.5 codes. The closed cycles leave each pair's start near the lower
   edge of the lock code, and the second eight pairs repeat the phases of the
   first, so the quantisation errors of the readings did not average. The
   quantised sum was 0.882 of the unquantised one at N = 15 (40 against
   45.4) and 0.976 at N = 12, while 1.047 and 1.065 at N = 13 and 14 made up
   for the first part there.

No pair was void. At N = 15 the forced codes ran from 98 to 110, away from
the mid-scale carry, and the model's DCO has a smooth curve. The thresholds
near the lock point lie 31.6 to 33.2 ps apart at ss against their mean of
32.4 ps, which moves the readings by less than 2.5 %.

Fix: every sampled edge now follows a cycle at c0 (lead-in at c0 - D + o,
then c0, c0 + 2D, c0, c0 - 2D, c0), and the trim runs 32 pairs on a ladder of
excursions D = 16, 12, 8, 6, 4, 3 and 2, one rung down for each void pair. A
forced code past 0 or 255 voids its pair, and the start offsets run from -3
to +4 (the document Loop control, section 5).

Table 1 gives the three attempts, in pll_ctrl and the model's copy, on the
ss, tt and ff parameter sets of the whole run of commit 35cd672 (model on
schematic block figures, loopmodel.run.calibrate without noise and with
seeds 1 to 3, bandwidth from the trimmed a). The ratio column counts the
calibrations in which a at some N differs by more than 7 % from a at N = 12,
which the logic bench's drift case cannot absorb. They are 73 calibrations:
those sets without noise and with seeds 1 to 16, the logic bench's sets
without noise and with seeds 1 to 3, and the fine gain scaled by 1.3 and 1.5
at ff and by 1/sqrt(3) and sqrt(3) at tt (model).

.. list-table:: Table 1. Attempts at the gain trim
   :header-rows: 1

   * - attempt
     - a at tt, ss and ff, no noise and seeds 1 to 3
     - bandwidth
     - ratio off by 7 %
     - tests
   * - trim of commit 35cd672: 16 pairs, D = 4
     - 0.189 to 0.217, 0.189 to 0.234, 0.187 to 0.200
     - 1.97 to 2.76 MHz
     - 25 of 73
     - met
   * - 1, commit 1b84424: c0 before every sample, 16 pairs, D = 4
     - 0.172 to 0.190, 0.181 to 0.210, 0.180 to 0.194
     - 1.77 to 2.33 MHz
     - 27 of 72
     - pytest failed: the tests' ff set at 1.5 times the fine gain reached
       32 void pairs at N = 13
   * - 2, commit 5dd78fe: as 1, with D = 8, 4 and 2
     - 0.182 to 0.190, 0.179 to 0.198, 0.176 to 0.192
     - 1.82 to 2.13 MHz
     - 9 of 73
     - pytest met; logic bench failed the drift case, the entry of N = 13
       moving -14.12 codes against -12.87 after trims of a = 0.174 and
       0.191 at N = 12 and 13
   * - 3, commit 90fce37: as 2, with 32 pairs, D = 16 to 2 in seven rungs,
       rail voids and offsets -3 to +4
     - 0.175 to 0.190, 0.183 to 0.188, 0.182 to 0.191
     - 1.81 to 2.03 MHz
     - 0 of 73
     - pytest met (867 tests); logic bench met every case

The third is kept. Over the 73 calibrations its a lies within 8.4 % of 0.19,
against 24.6 % for the trim of commit 35cd672, and on the run's sets the
peaking stays at 1.20 dB or less. With seeds 1 to 3, tt at g/sqrt(3) now
lands within 4.8 % (it reached 19.9 % before, note 59) and every ff case
within 6.9 %, with no saturated reading in the sum. The trim takes 438 cycles and 13 more for each
void pair, against 225, and the first lock of the logic bench's cold start at
tt comes at edge 57,192 against 56,249 (signoff sim signoff/pll.toml logic,
model, commit 90fce37). loopmodel.run.run on the run's sets and the hop
bench's responses, as the model bench calls it, gives a bandwidth of at most
2.02, 1.97 and 2.00 MHz at tt, ss and ff, peaking of at most 1.16 dB, hop
settling of 0.200, 0.075 and 0.075 us and jitter of 11.42, 11.48 and
12.48 ps, an estimate, against 11.13, 10.71 and 12.00 ps in the run, as the
loop is narrower where a was high (model on schematic block figures). The
model bench on this trim gave a bandwidth of 1.92 to 2.02, 1.94 to 1.97 and
1.91 to 2.00 MHz at tt, ss and ff (whole run of .ci/run on commit 64bc5f3,
model on schematic block figures), so loop_bandwidth_max is met again.

71. First drawing of the DCO core against DRC and LVS
-----------------------------------------------------

Failing cases, met while layout/dco_core.py was drawn part by part
(make layout-parts, then signoff run signoff/dco_core.toml --only drc,lvs,pex):

1. Each source on the tap net had a via1 of its own onto the tap's m2, beside
   the tap's own via1 every 2 um. Where they fell together they made cuts too
   large or too close (KLayout via.1a_b and via.2, Magic's via1 spacing), and
   via pads of 0.32 um on the 0.29 um tap m1 left 15 nm notches (m1.2).
   Sources on the tap net now end on the tap's m1 without a via, and the tap
   m1 is as tall as a via pad.
2. The via3 over via2 drop to the filter MIM's top plate left a lone m3 pad
   of 0.16 um2 against the 0.24 um2 minimum (m3.6). It has a 0.6 um pad.
3. LVS found 131 nets against the schematic's 134. The top cell joined every
   riser whose name matched a channel line, and the prescaler's inner nodes
   n1 to n3 share their names with the ring's nodes, so they were shorted to
   the ring. The top cell now joins only each part's ports.
4. Cutting tracks back to their last via also cut the tap net's and left
   lone via pads 0.12 um apart (m2.2) and p-rows without a tap, and the
   filter MIM's drop lost its ngate track. The tap strip alone is left out of
   the cut, and the ngate track runs to the drop.
5. The filter MIM's m4 link stopped 50 nm short of its last stripe, which
   left ngate open and broke m4.2. The link now starts on the last stripe.

The cell passes drc in Magic's full rules and the kit's KLayout deck, lvs
(254 devices after merging, 22 ports, unique match) and pex, with 8,634 fF of
wiring, 612.8 by 275.7 um (signoff run signoff/dco_core.toml, extracted).

72. Drawn prescaler slower than its schematic
---------------------------------------------

Failing case: on the extracted cell the core bench's prescaler missed at
800 MHz in /4. psc_out gave 27, 29, 19 and 24 of 32 cycles at tt -40 C,
tt 125 C, ss -40 C and ss 125 C, counted all 32 cycles wrong at ff -40 C,
and at ff 125 C the bench could not read its input clock. At 300 MHz /4 every
corner counted 0 (signoff run signoff/dco_core.toml, bench core, extracted
with parasitics c). On the schematic every corner and temperature counted 0
in both moduli at 300 and 800 MHz (bench core, schematic, commit b7fb595).

Cause: the part was drawn as two long rows whose nets all ran on m2 tracks to
m3 risers at its left edge, so every gate node crossed the whole part. The
dynamic nodes g1 to g5 carried 16 to 24 fF of wire and the clock 26.7 fF,
against the schematic's estimates of 2 and 4 fF, and every stage's delay grew
several times.

Fix: the part is drawn compact (the document Prescaler, section 7). Each
attempt was checked with signoff run signoff/dco_core.toml --only
drc,lvs,pex and signoff extract, and run in the core bench on the merged
netlist of layout/fingers.py (signoff sim on a copy of
signoff/dco_core.toml that reads it, extracted):

1. Compact rows (commit 6420711). The ring is folded in the order 1, 5, 2,
   4, 3, the PMOS row's tracks face the NMOS row's, each inner node rises on
   m3 at its devices, and nets whose vias lie apart share one track. g1 to g5
   fell to 7.5 to 11.6 fF and ck to 20.4 fF, while the series nodes, now on
   tracks of their own, rose from 1.0 to 2.6 fF to 1.7 to 4.2 fF. In the
   first run the bench refused the record of /5 at 800 MHz at ss, because
   mod, held high by its kit buffer, moved between 1.43 and 1.92 V. ck's
   track lay beside mod's (1.3 fF), and mod's riser stood between those of
   in and out (2.2 and 2.4 fF to psc_in and psc_out). With mod on the PMOS
   row's outermost track and its riser between the rails', mod kept within
   1.63 to 1.78 V, and psc_miscounts read 0 at tt, ss and ff, -40 and
   125 C.
2. Series pairs (commit a1113e9). Each stage's clocked device shares one
   diffusion with its input device, so n1, n2, n4, n5, p1, p3 to p5 and s3
   have no contact and 0.04 to 0.07 fF of wire, and the part shrank from
   44.5 by 29.0 um to 30.0 by 17.7 um. g1 to g5 read 6.4 to 11.3 fF and ck
   18.2 fF. psc_miscounts read 0 at tt, ss and ff, -40 and 125 C. The Magic
   netlist gave the same 0 at ss, -40 and 125 C (signoff sim
   signoff/dco_core.toml core --corner ss, 18.2 minutes against 2.3 for the
   merged netlist).
3. Shared p2 strip, the second attempt at the lower limit of note 66. In the
   series pairs xmp2 and xmh2 share one p2 strip, so p2's junction falls
   from 2.07 to 1.65 um2. With those junctions in the schematic the
   prescaler bench read the same 4.32 MHz and 9.76 at ss 125 C and 1181 MHz
   and 0.518 at ss -40 C (signoff sim signoff/pll.toml prescaler --corner ss
   --samples 0, schematic, commit 17cd93b), so the circuit has its former
   junctions again (commit c825ac2) and prescaler_leakage_equation stays
   open.

The cell passes drc in Magic's full rules and the kit's KLayout deck, lvs and
pex with 8,533.6 fF of wiring, 598.3 by 275.7 um (signoff run
signoff/dco_core.toml --only drc,lvs,pex, commit a1113e9, extracted).

73. A hop in the transistor loop not settled in eleven cycles
-------------------------------------------------------------

Failing case: the whole transistor loop, started in lock at N = 12 and hopped
to N = 15 through FREQ, did not settle within the run's 11 cycles at tt. The
hop loaded band 18 and fine 98 with an offset of 41, the divided edge reached
the second edge after the hop 0.52 ns behind the lock point, the TDC read a
saturated lag at eight edges in a row, and ``|e|`` was 3 at the last edge
(make hop-loop, commit bcc6db8, schematic). The model gives 0.200 us, eight
cycles, for the same hop at tt.

The same run on commit b643841 gave the same figures: the divided edge at
k+2 (the second edge after the hop's edge k) 298 ps after its reference edge,
518 ps behind the lock point at -220 ps, eight saturated lags, ``|e|`` 3 at the
last edge and vdco 12.63 mV low (signoff sim whole/loop.toml hop, tt,
schematic, 23.1 minutes).

Cause: the hop offset left out two of the three things that delay the first
divided edge at the new N, and the model left out the same two, so the model
settled the hop in 8 cycles where the transistors could not. Scratch runs
separated the candidates (tt, schematic, commit b643841, each from the dco
bench's settled states of the run):

1. The DCO's own response. The hop bench's deck from the running state at
   band 10 fine 145 to band 18 fine 98 put the DCO 1.05 % below its settled
   600.08 MHz in the first window after the new code's arrival, 0.56 % at
   22 ns, 0.29 % at 43 ns and 0.10 % at 63 ns, 193 ps of lag by 25 ns and
   322 ps by 100 ns. To band 18 fine 139, the code of the hop's first cycle,
   the relative deviation was the same, and a change of fine alone from 98
   to 139 at band 18 was within 0.05 % of its level from the first window,
   so the deviation belongs to the band change (vn settling in the core).
   Back from band 18 to band 10 the DCO ran 0.49 % low at 10 ns and within
   0.06 % by 35 ns, about 70 ps of lag. The model takes its response from
   300 ns on, a 0.03 % overshoot, and held none of this.
2. The stored entry. After the mended hop below, fine held 97 to 99 against
   the entry 98 for ten cycles, with the edge drifting 5 to 9 ps a cycle
   early at the end, so the entry lies within about one LSB of the code the
   loop settles to.
3. The LDO's dip. With vdco held by an ideal source at its running level the
   same deck gave 0.99 % low at first, 178 ps of lag by 25 ns and 257 ps by
   50 ns against 193 and 286 ps with the LDO, so the dip carries 15 to 30 ps.
   The model bench's Kv of 38.6 MHz/V gives 29 ps for 9 mV over 50 ns, and
   the supply_step row's 0.14 % for 50 mV of vdd, which the LDO mostly
   rejects, cannot reach 0.5 ns either.
4. The reload timing. The DCO edge that closed the last count of 12 lay
   1.765 ns before edge k+1, with the divided edge 1.56 ns after it, where
   the logic took the reload lead as 25.4 codes (0.63 ns): the counters'
   reload is the prescaler's edge, 1.17 ns after the DCO edge that makes it
   (psc_out against dco in the hop deck), and the new N counts from that DCO
   edge. With the code delay of 1.30 ns at tt, where the logic held 36.0
   codes (0.89 ns), the DCO ran 3.07 ns at 480 MHz into the first count of
   15, which is 0.61 ns of lag; 0.18 ns more came from the band change and
   0.29 ns back from the offset of 41, which leaves 0.50 ns against the
   0.52 ns seen.

The model with the count starting 1.765 ns before the edge and the band
change's response, fitted as 1.21 % with 27 ns up and 0.43 % with 19 ns
down, gave lags of 512, 561, 539, 485, 409, 329, 235, 139, 37 and -78 ps over
the ten edges from k+2 against 518, 567, 538, 481, 403, 317, 226, 126, 22 and
-88 ps in the transistor run, with the run's Kp and entries on the tt set of
tests/cases (scratch run of loopmodel, model).

Attempted fix, not in the logic: the hop offset counts the reload lead from
the DCO edge (714 tenths of a code), the code delay of tt (526) and the band
change's lag over the first count (367 up, -90 down), scaled up by
T / (T - L), since only that share of a one-cycle offset acts on the first
divided edge. Where the entry's fine code cannot take the whole offset, the
rest goes on the old code at edge k, and the first relock edge adds a tail
that cancels the offset's share on the second edge and the band change's
later lag (commit e884be2, on a branch). The attempts below refit these
terms.

.. list-table:: Table 73. Attempts on the hop from 12 to 15 at tt
   :header-rows: 1

   * - attempt
     - hop offset
     - lag at k+2 and after (ps)
     - hop_e_max, hop_cycles
   * - 0, commit b643841
     - 41, lead of 61.4 codes
     - 518, 567, 538, 481, 403, 317, 226, 126, 22, -88
     - 6, none in 11 cycles
   * - 1, scratch build: leads of 183.2 and 131.1 codes, no pre-offset or tail
     - 121
     - 26, -18, 0, -3, -13, -22, -28, -37, -44, -50, -51
     - 2, 1
   * - 2, commit 6817d97: as 1, with the pre-offset and the tail, the terms
       refitted (L_r 72.5, L_c 52.7, F 39.2 codes up), on the
       extracted DCO core and the compact prescaler
     - 125, tail 5
     - 248, 147, 133, 74, 3, -43, -78, -108, -124
     - 6, none in 10 cycles
   * - 3, commit 86afc38, reverted in d158d18: as 2, with L_r 80.0 and
       F 85.2 codes up
     - 168, of which the entry took 142 and the old code 23, tail 2
     - -9, -125, -93, -63, -48, -32, -14, -3, 7
     - 5, 5

Attempt 1 is the hop run alone from attempt 0's block figures and reference
phase (scratch bench around benches.loop, tt, schematic, 11.5 minutes), with
vdco 15.2 mV low at the band change and back within 1 mV of its level
before in 285 ns.

Attempt 2 is the whole hop bench on the extracted cell (signoff sim
signoff/pll.toml hop --corner tt --samples 0, commit 6817d97, 17.7 minutes:
block figures 5.2, phase run 3.7 and hop run 8.6). The preset was band 10,
fine 166, the entry band 18, fine 113, and Kp 650. The divided edge at k+1
lay 23 ps ahead of the lock point, so the hop moved it 271 ps late by k+2,
the TDC read a saturated lag at k+2 to k+4, and the loop then overshot to
a lead of e = 5 at the last edge. vdco dipped 15.6 mV at the band change and
settled 1.24 mV below its level before the hop, within 1 mV of its last
period's level from 142 ns after the change, so vdco_recovery_ns has no
value. The bench stopped on two count errors, which came from its own count
(see below), and so gave no row a value.

The run's waveforms show where the lag came from on the extracted cell:

1. The divided edge followed the DCO edge that made it by 1.758 ns at
   480 MHz, so that DCO edge lay 1.978 ns before the reference edge at the
   lock lead (80.0 codes, against 72.5 in the logic). At 600 MHz the same
   delay was 1.646 ns, which moves the first divided edge at the new N
   0.11 ns earlier.
2. The DCO period in which the band switched lasted 2.149 ns (465 MHz)
   against 2.083 ns before it, and the next one 1.730 ns. Taken as one step
   from the old to the new frequency, the code reached the DCO 2.97 ns after
   edge k+1, not 1.30 ns.
3. With fine at 238 the DCO ran at 617.8 MHz rising to 619.2 MHz over the
   first count, against about 622 MHz for 125 codes of 0.1775 MHz at band 18.
   After k+2, with fine back at 118 to 122, it ran at 598.2 MHz and rose to
   600.9 MHz by 70 ns after the change.
4. The bench counted 16 and 14 DCO periods in the first two cycles at
   N = 15. At 600 MHz the divided edge lay 16 to 20 ps before the next DCO
   edge, and the fast first count moved that edge across it. Counted between
   points half a DCO period after the edges that make the divided edges, the
   same run gives 12 up to the hop and 15 after it. The bench now counts
   that way (benches.loop.hop_count_errors).

Attempt 3 refitted the two terms of a hop up to this run. RELOAD_LEAD took
the measured 1.978 ns (800 tenths). FAST_UP took 852 tenths, the value at
which the offset at Kp 650 would have cancelled the 271 ps, with the band
switch, the fast response and the shorter divided-edge delay all held in
it. The other terms stayed. The logic bench's plant took a fast response of
3.5 % of the step with 16.1 ns, which gives FAST_UP and NEXT_UP as lags, and
the crude loop of the Icarus tests took the same terms. The same bench
(commit 86afc38, 17.4 minutes) met both rows at tt, with hop_cycles 5 and
hop_e_max 5, and no count error. The edge at k+2 lay 9 ps ahead of the lock
point. The one at k+3 lay 125 ps ahead, since the tail cancels the 0.148 ns
of later lag that NEXT_UP holds from the schematic, and on the extracted cell
that lag is only about 0.03 ns. vdco dipped 15.6 mV, was back within 1 mV of
its level before the hop in 235 ns and settled 1.07 mV lower.

The refit was reverted, because the tree failed its other checks with it:

* pytest failed 6 of 933 tests. The model's hops at ss and ff settled in
  0.25 and 0.50 us against 0.2, since F is held in TDC codes and the
  plant's response in time. In the crude loop at 1/sqrt(3) of the fine gain,
  Kp 1235 asks for an offset of 318 codes against the limit of 255, and at
  sqrt(3) times ``|e|`` reached 4 after the hop. The typical set's hops settled
  in 0.200 us against 0.125, and one model test assumed that the entry takes
  all of the offset.
* The logic bench read two failures: ``|e|`` reached 6 after the hop to 15 in
  case R3 and 4 in the drift case's hop (signoff sim signoff/pll.toml logic
  on a copy of that tree, model). D1 passed there.

A hop up on the extracted cell thus needs an offset a third larger than
attempt 2 gives (168 against 125 codes at Kp 650), which the offset's range
does not hold at low fine gain, and a tail from the extracted cell's own
later lag. Both, at the three corners, remain open.

None of the refits stands in the logic. The tree of attempt 2 failed the
logic bench at the gain trim of case D1 (ff, 1.5 times the fine gain), which
reached its 32nd void pair at N = 13, and with the constants of commit
e884be2 and again without the pre-offset's scaling the bench failed its case
of a temperature drift followed by a hop, with ``|e|`` 3 after the hop (signoff
sim signoff/pll.toml logic, model, scratch builds of the hop branch). The
trim case sits at its void limit, so the plant's count start, which follows
RELOAD_LEAD, decides it. Attempt 3's terms are tt figures of the extracted
cell, and with them the model's hops at ss and ff took 0.25 and 0.5 us
against 0.2, and at 1/sqrt(3) of the fine gain the offset would need 318
codes against the 255 that it can take. pll_ctrl therefore keeps the offset
of attempt 0, the hop bench runs in CI at tt on the extracted cell, and
hop_transistor_cycles and hop_transistor_error stay open. Terms for each
corner, a tail fitted to the extracted cell and a trim with margin to its
void limit are needed.

74. DCO core wiring and range on the extracted cell
---------------------------------------------------

Failing case: the drawn cell of commit 6802726 carried 169.0, 178.7 and
194.9 fF of wire on n1, n2 and n3 against the schematic's 30 fF, and 256 fF
on the DAC's u7 against 32 (signoff extract signoff/dco_core.toml dco_core,
extracted). On that cell the dco bench read 295.8 to 772.7 MHz at tt and
228.1 to 608.0 MHz at ss with a least overlap of 24.9 %, so band_cover_high
held by 1.3 % at ss. The dac bench read 2.97 LSB at tt, and at ss its search
found only 290 to 578 MHz over bands 6 to 30 at mid code and gave no value
(signoff sim on a copy of signoff/pll.toml whose dco_core has its layout,
parasitics "c" and the finger-merged netlist, benches dco and dac, nominal,
extracted).

Cause: every net of a part ran on m2 tracks to a riser at the part's left
edge, so each ring node crossed the whole bank twice and the channel to the
level shifter, and the bank's plates joined their node on m4 lines back to
that edge. The DAC's unit nodes ran to switch rows far below the units.

Attempts and fixes:

1. The bank was redrawn as three slices, one a node, each node's wire within
   its stage and its slice, with the ring nodes taken to the level shifter
   on m4 (commit 607244b). n1, n2 and n3 fell to 127.9, 126.0 and 132.1 fF.
   With the fixed loads cut by the 100 fF of added wire (9.35 um squares,
   9.2 um on n3) the dco bench read 330.6 to 926.8 MHz at tt, 1.8 to 3.3 %
   above the schematic's 324.6 to 896.8 MHz (bench dco, tt, extracted,
   commit 607244b).
2. 10.2 um squares (10.07 um on n3) gave 322.8 to 895.1 MHz at tt, 248.1 to
   704.9 MHz at ss and 416.5 to 1115.9 MHz at ff, with least overlaps of
   50.7, 44.3 and 59.8 % (bench dco, extracted, commit 3650896).
3. The DAC's switches were put beside their units, row by row, and its
   drivers into two rows on shared tracks, which cut u0 to u7 to 27 to 217
   fF. The dac bench then read 1.273 LSB at tt (bench dac, tt, extracted,
   commit 3650896). Re-read over whole groups of five DCO periods, the same
   run gave 2.09 LSB, with the mid-scale carry 3.1 LSB high. pgate's drop ran
   beside fine7's down the gutter and took 19.3 fF from it, so fine7's edge
   at the carry kicked the gate of every unit. pgate now drops between vss
   and vdco and runs on the top track of the unit rows (commit b549bfe), and
   the same re-read of that commit's tt run gives 0.204 LSB.
4. The dac bench reads each code over whole four-period
   prescaler cycles, and on the extracted cell the dco edges repeat a
   pattern every five periods with mod low, as the prescaler's kick on its
   input would in /5. The bench reads 1.001 LSB at tt with a repeat error of
   1.02 LSB (bench dac, tt, extracted, commit b549bfe), so
   fine_dac_linearity misses on the extracted cell. The cell of commit
   6802726 showed the same five-period pattern. At ss the pattern repeats
   about every six periods, not strictly, and the bench reads 1.958 LSB.
   Re-read over groups of six, that run keeps a mid-scale carry 1.04 LSB
   short with a repeat error of 0.027 LSB. Its cause is not shown, and the
   prescaler's uneven pattern may hold it. A copy of the netlist without the
   97 fF between pgate and the unit, steering and dump nodes read the same
   1.044 LSB (bench dac, ss, extracted, scratch netlist), so it is not the
   coupling into the units' gate. At ff the edges show no pattern and the
   bench reads 0.354 LSB (bench dac, ss and ff, extracted, commit b549bfe).
   The prescaler's part of the mend belongs to note 72.
5. With the compact prescaler of note 72 in the cell the dac bench reads
   0.220, 0.878 and 0.249 LSB at tt, ss and ff, and at most 0.556 LSB over
   ten tt samples, so fine_dac_linearity and fine_dac_mismatch are met on
   the extracted cell (signoff run signoff/pll.toml on a clone of commit
   fb0a748, bench dac, extracted). Whether the dco edges still repeat a
   pattern was not examined.

With the mend, dco_supply held at 1.5063, 1.5155 and 1.4944 V and
supply_step at 0.121, 0.133 and 0.094 % at tt, ss and ff (benches dco and
supply, extracted, same run of commit fb0a748). The cell passes drc, lvs and
pex at 464.7 by 291.6 um (signoff run signoff/dco_core.toml, commit
fb0a748). Its figures at tt, ss and ff are in DCO core, section 5.

75. Tile clock stopped by a temperature change after calibration
----------------------------------------------------------------

Failing case: with dco_core extracted at tt, the DCO held at band 18, fine
113 runs 3.51 % fast at -40 °C and 11.2 % slow at 125 °C against 27 °C, and
its fine range is about 6 %. pll_ctrl followed a drift with the fine code
alone and searched the band at a rail, with clk_tile stopped. In the logic
bench's temperature-range cases, calibrated at a corner's temperature and
moved by the drift bench's drift over 2 ms, the logic of commit ce8f8c1
stopped clk_tile for 12807, 54774, 67068 and 69106 cycles over the drift at tt
to -40 °C, tt to 125 °C, ss to -40 °C and ff to 125 °C, and every hop after
it searched (tb/cocotb/run.py, scenario_temperature_range, on the drift
bench's ends, model). The drift bench gives 14.6 % over the range at tt,
12.5 % from 125 to -40 °C at ss and 24.7 % from -40 to 125 °C at ff (make
drift, commit 45d6dd8, dco_core extracted).

Cause: a drift over the range spans three to four fine ranges, and the band
was set only by a search. The stored entries of the other N had no way past
a rail but to go stale. The logic bench's drift case moved the DCO by 0.4 %.

Attempts and fixes, each run in scratch copies of the model's copy of the
logic around the logic bench's plant, and the last in the logic bench:

1. At a refresh past 32 or 223 codes the band stepped at once by the N's
   step, measured at calibration by a closed loop that alternates the band
   every cycle (Loop control, section 6), and the change at the next
   refresh was taken as that step's error and learned. At ff the loop lost
   lock in the locked state at 8.8 % of drift: the step from band 11 to 12
   was 106 codes against the 87 learned from the pair below, as the binary
   bank's steps differ by up to a quarter from pair to pair, and at ff a
   code error of about 10 saturates the TDC for more than 32 cycles. Carried
   entries, stepped with their own calibrated step, lay up to 93 codes off.
2. The band is handed over instead: the alternation runs in the locked
   state until the next refresh and measures the pair's step again, and the
   band then commits with it. clk_tile ran through every drift, but the
   entries, stepped with their own steps across up to ten bands, lay up to
   130 codes off at ff, and hops after the drifts at tt to 125 °C, ss to
   -40 °C and ff to 125 °C searched. The first refresh after a relock had
   also carried the loaded entry's error to every other entry as drift.
3. A table of the 31 pairs' steps, from both neighbours at calibration
   where they can be reached and from every handover, serves the carried
   entries; the first refresh after a relock carries nothing; a handover
   starts 12 codes slow with the integrator held over its first 32 cycles
   and the neighbour on every eighth cycle over its first 64, and ends after
   eight saturated readings with the pair's step moved by 16 codes. With
   these, every case kept clk_tile running over the drift, and the hops
   after the drifts at tt to -40 and 125 °C, ss to -40 °C and ff to 40 °C
   settled within 0.82 us. After ff to 125 °C the hops to 12, 13 and 14
   searched, with the entries 18 to 29 codes above their codes on the plant
   (scratch run of the copy), of which the drift scaling by the stored gains,
   fixed at each entry's calibrated code, gave 14 to 20. Scaling the drift
   by N_m / N_n instead met ff and missed ss, and a linear fit of the gains
   over the bands missed ff, so neither is in the logic.

The case at ff from -40 to 125 °C stays listed in signoff/pending. A carried
entry can follow a drift of many bands only as well as the DCO's tuning is
known between the four calibrated points, and the loop sees that only where
the current N runs.

76. Hop bench unable to open its logic build from some clone paths
------------------------------------------------------------------

Failing case: in the whole run of .ci/run on a clone at
/tmp/tmp.yXzwdMPnB9 (commit 2aea9bf), the hop bench stopped at its first
deck: ngspice reported the Icarus build
/tmp/tmp.yxzwdmpnb9/main/build/cosim_hop/pll_ctrl_hop.vvp unable to open,
so hop_transistor_cycles and hop_transistor_error got no value. Clones at
paths in lower case, as in every earlier whole run, never showed it.

Cause: ngspice lowers the case of the strings in a model's sim_args, and the
bench wrote the build's absolute path there.

Fix: the bench links the build into its run folder under a lower-case name
and gives that name (benches/loop.py, run_deck).

77. Hops after a temperature change searched, as bands drift apart
------------------------------------------------------------------

Failing case: a band's drift at a held code grows with the band. Band runs
at mid code at both ends of each case give +0.76 % at band 0 to +5.27 % at
band 31 from 27 to -40 °C at tt, -8.72 to -12.66 % from 27 to 125 °C at tt,
+3.45 to +13.79 % from 125 to -40 °C at ss, -3.07 to -7.73 % from -40 to
40 °C at ff and -22.64 to -27.75 % from -40 to 125 °C at ff (make
drift-bands, commit 0ae07c3, dco_core extracted, bias and ldo schematic).
With each band of the logic bench's plant moved by its own drift, the logic
of commit 0ae07c3 kept clk_tile running over every drift, but in every case
a hop after it fell back to a band search: to 12 at tt to -40 and to
125 °C, to 12 and 13 at ss to -40 °C and at ff to 40 °C, and to 12, 13 and
14 at ff to 125 °C, each with clk_tile stopped for 356 to 364 us
(tb/cocotb/run.py, scenario_temperature_range, commit 7cfc31a, model).

Cause: the carry moved every entry by the current N's drift, scaled by the
ratio of the stored gains, as if every band drifted alike. An entry three to
eight bands from the current N then lay 20 to 90 codes from its frequency.
In scratch runs of the model's copy of the logic on the same plant, an entry
moved by 12 codes relocked within 2.2 us at every corner, and one moved by
16 codes already searched at tt. The drift bench, at one code, and the
plant, moving every band by that code's drift, could not show it.

Attempts, each run in scratch copies of the model's copy of the logic
around the logic bench's plant with the band runs:

1. The pair next to the current band was measured again in lock, by the
   handover's alternation without the commit, each time the current code
   had moved 24 codes. The change of its step from the table's value moved
   every entry by its band distance times that change, and every stored
   step with it. The case at ff to 40 °C was met, the others were not: at tt
   to 125 °C the entry of N = 12 lay 53 codes off. Only pairs measured at
   calibration gave a change, and the current N drifts past them, while
   readings of one pair varied by 1.4 codes.
2. The same, with the step read from the sums of the calibration's
   measurement over 512 cycles. One pair read 5.6 to 7.8 codes apart from
   its two sides, since the fine gain differs between neighbouring bands,
   against a change of about 0.3 codes over 24 codes of drift. The results
   were worse, and at ff to 125 °C the loop lost lock.
3. One band slope for the carry, each entry's share of the drift scaled by
   1 + a (b_m - b_current). With a = 0.025 the cases at tt to -40 °C, ss to
   -40 °C and ff to 40 °C were met, and both cases to 125 °C searched. The
   band runs give the slope over the drift of the current band as 0.011 at
   tt to 125 °C, 0.006 at ff to 125 °C, 0.031 at ff to 40 °C, 0.030 at ss and
   0.042 at tt to -40 °C: the slope grows with the first few percent of
   drift and little after it when the DCO warms.

Fix: the carry's slope follows the drift since calibration, summed at each
refresh as drift times Kp, which is the relative drift. It is 32/1024 a
band up to 3.8 % while the codes rise and none past it, and 45/1024 up to
3.5 % while they fall and 23/1024 past it (Loop control, section 7). The
carry also steps an entry's band at 48 and 207 codes, 16 inside the
handover's thresholds. Without that, at ss the hop to 14 relocked at code 27,
below the handover's 32, and with the handover that followed, whose first
offset leaves the neighbour 12 codes (about 0.36 %) slow, the hop gave no
settling within 0.1 %. With both, every case kept clk_tile running and every hop settled
within 1.57 us, the worst at ff to 125 °C (logic bench, model, commit
934e058; the document Loop control, section 9, Table 10). The slope and
its knees were chosen on the same band runs that drive the bench's plant,
in runs of the copy over these five cases. The cases therefore do not test
them apart from that data, and a DCO whose bands drift otherwise was not
run. The logic bench's small drift after calibration moves each band by
its own drift as well, and its entries must land within two codes of their
bands' change, against one code when every band drifted alike.

78. Hops after a temperature change searched on the drawn cell's band steps
----------------------------------------------------------------------------

Fault: with the band table of the drawn cell at each corner in the logic
bench's plant (tests/cases/dco_bands_tt.csv, _ss and _ff, from the dco bench
on the extracted dco_core, commit 578c566), four of six temperature-range
cases fell back to a band search with clk_tile stopped for 348.6 to
363.1 us: the hop to 14 after 27 to 85 °C and to 125 °C at tt, the hop to 12
after 125 to -40 °C at ss, and at ff from -40 to 125 °C the hops to 12, 13
and 14, with clk_tile stopped over the drift from 106.3 °C as well (logic
bench, model, commit 3c1dc9f). The case from 27 to 85 °C at tt is new, with
its own band run (make drift-bands at 85 °C, commit 578c566).

Cause: a carried entry that crossed a pair whose step calibration had not
measured took its own pair's step. On the drawn cell a pair's step follows
the bit of the band bank into which it carries: at tt, 27 °C, 126.6 codes
from band 15 to 16 (bit 4) against 82.1 and 82.5 beside it (bit 0), where
the schematic corner sets that the bench had used held that step smaller
than its neighbours. The entry of N = 14 at tt then landed about 40 codes
off, where a relock takes up 12 to 16. Two further errors showed once the
steps were right: a step measured at calibration is 5 to 9 % smaller at
125 °C and 5 to 11 % larger at -40 °C, as the two bands drift apart, and the
trimmed Kp of each N lay up to 2.3 % from the ratio of its code's relative
frequency, which carried the entries of N = 13 at ff and 12 at tt 18 to 29
codes off over 400 to 900 codes of drift.

Attempts, each over the six cases in scratch runs of the model's copy of the
logic around the bench's plant:

1. A pair with no step took the latest measured step of a pair that carries
   into the same bit, grown by 18/1024 a band. Five cases were met; at ff to
   125 °C the entries of N = 12 and 14 lay 28.2 and 12.2 codes off and their
   hops searched.
2. Every step also moved by the band slope times the drift since
   calibration. Four cases were met; at tt to 125 °C the hop to 12 took
   2.10 us and at ff to 125 °C the hop to 13 searched.
3. With the carry's share N_m / N_current in place of Kp_m / Kp_current, as a
   fine code of the current-steering DAC adds nearly the same frequency in
   every band (52 to 58 MHz over 255 codes from band 0 to 31 at ff), every
   case was met.

Fix: the three together in pll_ctrl and its copy (commit cc1748e; Loop
control, sections 6 and 7). Every case keeps clk_tile running and every hop
settles within 1.32 us, the slowest the hop to 12 after 125 to -40 °C at ss,
whose entry lay 23.7 codes off (logic bench, model; Loop control, section 9,
Table 10). The carry bit's step is still another pair's measurement, not
the crossed pair's own, and its error was not traced pair by pair. The band
slope and its knees are those of note 77, unchanged, and were chosen on the
schematic band table with the same drift runs. The calibration bench's
crude DCO now adds a fixed frequency a fine code, as the drawn cell does.

Loop control
============

pll_ctrl runs on the 40 MHz reference clock. It starts the analog blocks,
finds a band for each feedback ratio, trims the loop gain, closes the loop,
watches the lock and applies frequency changes as hops between stored bands.
The phase-domain model runs the same sequence with the same fixed-point
arithmetic, so that the two agree code for code. Every count of cycles below
is a count of rising edges of ref_clk, and edge k+1 is the rising edge that
follows edge k.

1. Modes
--------

CTRL selects one of four modes, as Table 1 shows. Reset clears CTRL.

.. list-table:: Table 1. Modes
   :header-rows: 1

   * - enable
     - open loop
     - calibrate
     - mode
   * - 0
     - x
     - x
     - off: en_analog low, band and fine from PRESET, clk_tile stopped
   * - 1
     - 1
     - x
     - open loop: band and fine from PRESET every cycle
   * - 1
     - 0
     - 0
     - direct: the loop closes from PRESET after a sign detector clear, with no
       wait, search or trim
   * - 1
     - 0
     - 1
     - calibrated: wait, search, pull-in, trim and lock at every N, then hops

A CTRL write takes effect at the edge that takes it. It clears the lost lock,
calibration done and calibration failed flags and returns Kp to its default.
Open loop and direct mode serve test and the transistor runs. In off, open
loop and direct mode a FREQ write sets S and sel at the edge that takes it,
and sel stays at the stop code in off mode. In calibrated mode a FREQ write is
held as pending (section 6).

In off and open loop mode the integrator follows the PRESET fine code with a
zero fraction and the sigma-delta accumulator is cleared. A CTRL write that
enters direct mode from another mode loads band, fine and the integrator from
PRESET at its edge and clears the sign detector (section 2), so that the loop
holds its codes at the next two edges and acts first at the third. A CTRL
write that leaves the mode at direct does not reload. In direct mode band follows
PRESET every cycle, Kp is the default or that of GAIN, the gear is off and no
lock or loss of lock is judged. Direct mode gives the first pll_ctrl's fine,
band and S in every cycle until the first saturated reading, whose weight
(section 3) the first pll_ctrl did not have, when the two samples that the
clear skips read as zero error.

2. Phase error
--------------

tdc_q and tdc_lead are captured on the falling edge of ref_clk, so that the
TDC sample taken at edge k is used at edge k+1. The signed error is
e = ones(q) - 6. A code with 0 or 12 ones is saturated, and then e = +6 when
lead is high (the divided edge leads) and -6 otherwise. A positive e slows
the DCO. A reading with ``|e|`` <= 2 is called small below.

The sign detector is cleared through tdc_clear, which holds both of its flops
reset while high. A clear is requested at a rising edge c, and tdc_clear is
driven by a flop on the falling edge of ref_clk, so that it rises just after
the sample of edge c is captured and falls at the next falling edge, after
the sample of edge c+1 is captured. The detector is thus held over edge c+1
and released half a period before edge c+2, and its first pairing is right
for a divided edge up to half a period before or after edge c+2. A clear
released at a rising edge would let a divided edge that lags that edge by
more than the logic's clock-to-output set the detector after the release,
and the next reference edge would read a lead.

The samples of edges c and c+1 are skipped, since the first comes from the
detector as it stood before the clear and the second was taken while it was
held. A skipped sample reads as e = 0, is not saturated and leaves the count
of small readings where it was. The first sample used is that of edge c+2,
read at edge c+3. Reset acts as a request at the edge before its release.
tdc_clear is high while rst_n is low and until the falling edge after the
first rising edge, and the samples read at the first two rising edges are
skipped. Table 2 gives the timing.

.. list-table:: Table 2. Timing of tdc_clear
   :header-rows: 1

   * - edge of ref_clk
     - tdc_clear
     - sample read at the edge
   * - rising edge c
     - low
     - that of edge c-1, used
   * - falling edge after c
     - rises after the sample of edge c is captured
     -
   * - rising edge c+1
     - high
     - that of edge c, skipped
   * - falling edge after c+1
     - falls after the sample of edge c+1 is captured
     -
   * - rising edge c+2
     - low
     - that of edge c+1, skipped
   * - rising edge c+3
     - low
     - that of edge c+2, the first used

The detector is cleared where the loop closes after its pairing may have
been lost, as Table 3 gives. The model's sign detector is held by the same
output, over the half periods either side of the edge at which tdc_clear
reads high. It starts in the state that its start offset implies, paired
after a divided edge that led the first reference edge and waiting for the
divided edge otherwise.

.. list-table:: Table 3. Closings of the loop and the clear
   :header-rows: 1

   * - closing
     - cleared
     - reason
   * - reset
     - yes
     - the detector's state is unknown at power-up
   * - entry to direct mode
     - yes
     - the DCO may have just started, or ran open loop at the PRESET codes
   * - pull-in after a search
     - yes
     - in the search the divided clock ran free at up to a band step off, so
       the detector may pair a divided edge with the reference edge a period
       away
   * - lock step after the trim
     - no
     - the loop stays closed through the trim and its pairing holds
   * - relock after a hop
     - no
     - the detector was paired in lock up to the hop, whose step of at most
       13 codes (0.32 ns at tt) lies far inside half a period, and a clear
       would skip the two samples that carry the hop offset's correction

The falling-edge release has a limit of its own. A divided edge that leads
the next reference edge by nearly half a period arrives just after the
release, and a later release swallows it, so that the first reading is lag.
Table 4 gives the first reading of each case (scratch runs on the tdc
bench's deck, tt, ss and ff, schematic, commit 8dabc98; release times at the
sources, divided edge 12 ns early for the last three columns).

.. list-table:: Table 4. First reading after a clear
   :header-rows: 1

   * - Corner
     - Rising edge + 0.3 ns, 1 ns late
     - Falling edge + 0.3 ns, 1 ns late
     - Falling edge + 0.5 ns
     - Falling edge + 0.7 ns
     - Falling edge + 1.0 ns
   * - tt
     - lead, wrong
     - lag, right
     - lead, right
     - lead, right
     - lag, wrong
   * - ss
     - lead, wrong
     - lag, right
     - lead, right
     - lead, right
     - lag, wrong
   * - ff
     - lead, wrong
     - lag, right
     - lead, right
     - lag, wrong
     - lag, wrong

The clear's own clock-to-output in the logic must therefore stay below
0.5 ns for a divided edge 12 ns early to be read right; each nanosecond more
takes the same from the early range.

3. Filter and sigma-delta
-------------------------

The proportional gain Kp carries 10 fractional bits (13 bits, default 696).
The integrator carries 8 integer and 16 fractional bits and saturates at 0 and
255 + (1 - 2^-16). Ki is Kp shifted right by 5, or by 6 with GAIN bit 13 under
gain override, or by 2 while the gear is on. Each shift is an arithmetic shift
of the product Kp e in units of 2^-16, which rounds towards minus infinity.
With e_p = 2e on a saturated reading and e_p = e otherwise, each rising edge of
ref_clk computes

    integrator[k+1] = sat(integrator[k] - Ki * e[k])
    control[k]      = sat(integrator[k] - Kp * e_p[k])

so the integral path reaches fine one cycle after the proportional path. The
saturated weight speeds the pull-back from a large phase error and acts on
the proportional path alone. A first-order sigma-delta adds the carry of its
16-bit accumulator of the fraction of control to the integer part, and fine
takes the sum, held at 255.

4. Calibration
--------------

A CTRL write with enable and calibrate set, and open loop clear, starts the
sequence of Table 5. It runs for N = 12, 13, 14 and 15 in turn, with clk_tile
stopped (sel = 11) throughout. The codes of the states, which STATUS reads,
are given in Table 7.

.. list-table:: Table 5. Calibration steps
   :header-rows: 1

   * - step
     - action
     - end
   * - wait
     - en_analog high, S = 0, band 16, fine 128, integrator 128
     - 4096 cycles (102 us), once
   * - search
     - loop open, fine 128, band trials as below
     - band found; fails at band 0 with a count above 256 or at band 31
       with a count below 256
   * - pull-in
     - sign detector cleared (section 2) and loop closed from integrator 128
       at the default Kp (that of GAIN under gain override), gear on
       (Ki = Kp/4) until 16 small readings in a row, then gear off
     - 64 small readings in a row with the gear off
   * - trim
     - 32 pairs and a division (section 5); skipped under gain override
     - Kp for this N
   * - lock
     - loop closed at the trimmed Kp, gear off
     - 64 small readings in a row: lock is declared
   * - store
     - at the lock edge, TABLE[N] takes band and the integrator truncated
       to 8.3 bits, and Kp for N is kept
     - band step
   * - band step
     - loop closed with the band alternating to a neighbour (section 6)
     - 512 cycles, or 1024 where the far neighbour is measured as well;
       next N

The search begins at an entry edge that sets sel to 11 and S to the N being
searched and leaves band and fine alone, so that the tile stops one edge
before the band first moves. At the next edge band becomes 16, fine 128 and
the integrator 128. Each trial then waits 32 cycles and counts the rising
edges of the synchronised div8 over the next 2048 cycles, which gives 256 at
N fref in every N. At the last counted edge the next trial's band is set, so
a trial takes 2080 cycles. Bits 4 down to 0 are tried in turn: the bit is set
on top of the bits kept, and is cleared again if the count exceeds 256.

One more trial follows the trial of bit 0, on the band below it if that count
exceeded 256 and on the band above it otherwise. The band whose count is
nearer 256 is kept, and the trial of bit 0 wins a tie. When the trial of
bit 0 ends at band 31 with a count of 256 or less, there is no extra trial.
The last edge of a search thus comes 1 + 6 x 2080 = 12481 cycles (312 us)
after its entry edge, or one trial sooner at band 31. At that edge band takes
the kept band, fine 128, the integrator 128 and the sigma-delta accumulator
clears, and the pull-in starts with the gear on.

Lock must be declared within 2048 cycles of the edge that ends the search, or
the attempt counts as a loss of lock (section 6). The band step of section 6
follows each lock. At its last edge for N = 12, 13 and 14 the search of the
next N begins. At its last edge for N = 15 calibration done is set and a hop
to the N of FREQ starts, the pending value
if there is one, even when that N is 15. clk_tile starts with the select of
FREQ once that hop has locked, so it stays stopped from reset to the first
lock after calibration, and stays stopped while FREQ still holds its reset
value.

5. Gain trim
------------

The trim measures g, the change of e per cycle for one fine LSB, with both
filter paths frozen. At the edge that enters the trim the integrator is
rounded to the nearest code, c0. The integrator then holds its value through
the whole trim. Each of 32 pairs j takes 13 cycles, at edges P0 to P12:

1. at P0 fine = c0 - D + o(j), the lead-in, where o(j) runs through -3, 4,
   -1, 2, 1, -2, 3 and 0,
2. at P1, P3 and P5 fine = c0, at P2 fine = c0 + 2D and at P4
   fine = c0 - 2D,
3. at P6 to P12 fine comes from the filter, with the integrator held and the
   sigma-delta running.

The divided edge thus moves from g (o - D) to g (o + D) codes about the
phase at which the pair starts and back. The offsets spread the start phases
over at least one TDC code at the lowest g. Their signs alternate, so that
neither a trend nor the phase that one pair leaves unsettled in its closed
cycles builds up in the sum. The closed cycles bring the phase back from
below and leave it near the lower edge of the lock code, so the offsets are
centred on +1/2. The lead-in centres the excursion on the lock point, which
does not sit at the middle of the line in time. At ff only 5.4 codes of line
lie above it (tau 19.5 ps, top threshold 277 ps and lock lead 172 ps in the
recorded ff set of the model bench, schematic block figures), so an
excursion that ran only upward saturated the TDC and under-read g.

Every sampled edge follows a cycle at c0. A divided edge is made by a reload
L_r before its reference edge, and a new code reaches the DCO L_c after its
own edge (section 7), so each sample takes the code of the cycle before it
for only T - L_r - L_c. At c0 that cycle carries no excursion, and the rise
and the fall keep the whole of g. A pattern that held c0 + D and c0 - D for
two cycles each lost (L_r + L_c) / T of g, 7.7 % at tt, 8.0 % at ss and
4.8 % at ff on the sets of the model bench in the whole run of commit
35cd672 (model, schematic block figures).

D steps down a ladder of seven rungs, 16, 12, 8, 6, 4, 3 and 2 fine LSB, and
each trim starts on the first. A pair is void when e(P2), e(P4) or e(P6) is
saturated, since a saturated sample under-reads g, or when one of its forced
codes would pass 0 or 255, since a code held at a rail under-reads g as
well. A void pair adds nothing to S and is repeated at once one rung down,
and on the last rung with o halved towards zero (-3 to -1 to 0, 4 to 2 to 1
to 0). The count of pairs does not advance. The trim thus settles on the
widest excursion that the line holds at the corner's g, 2Dg of about 3 to 6
codes, and the quantisation of the readings weighs less in the sum than with
D fixed at 4. The 32nd void pair of one trim fails the calibration, with TRIM
holding the sum of the pairs taken so far. The next pair's P0 follows P12 at
once.

Forced codes are held to 0 to 255, and the sigma-delta accumulator holds
while they are applied. With e(Pi) the TDC sample taken at edge Pi, which the
logic reads at edge Pi+1, the rise over the cycles at c0 + 2D and c0 is
r = e(P4) - e(P2) and the fall over those at c0 - 2D and c0 is
f = e(P6) - e(P4). Each pair adds (r - f) w, where the weight w = 48 / D is
3, 4, 6, 8, 12, 16 and 24 on the seven rungs, so that on every rung

    S = sum over the pairs of (r - f) w = 32 x 4 D g x 48 / D = 6144 g

independent of any offset between c0 and the locked code. After the last
pair TRIM takes S, and S outside 384 to 12288 (g from 1/16 to 2) fails the
calibration. Otherwise a restoring division over the next 22 cycles, with
the loop as at P6 to P12, gives

    Kp = floor((2 x 1195377 + S) / (2 S)) = round(1195377 / S)

with a half rounded up, where 1195377 = round(0.19 x 6144 x 1024), so that
a = Kp g = 0.19. At the 22nd of those edges Kp takes the result and the lock
step begins. The trim takes 32 x 13 + 22 = 438 cycles and 13 more for each
void pair, so 841 at most when it ends in a Kp.

On the sets of the model bench in the whole run of commit 35cd672 the trim
lands a at 0.175 to 0.191 at tt, ss and ff, without noise and with the
model's noise seeds 1 to 3 (loopmodel.run.calibrate, model, schematic block
figures), where the trim of 16 pairs at D = 4 gave 0.187 to 0.234. Design
failures, note 70, gives the cause and the attempts.

6. Lock, hops and loss of lock
------------------------------

In the locked state STATUS shows locked and the locked output is high. Every
256 cycles in that state TABLE[N] of the current N is refreshed from the
integrator (8.3 bits). The change since its last value, the drift d, is then
carried to the other entries, one an edge over the four edges that follow,
scaled for each entry as section 7 derives. The first refresh after a relock
carries nothing, since its change is the error of the entry that the hop
loaded and not a drift of the DCO. An entry whose integer part passes 48 or
207 takes the next band, as the band steps below describe. Only an entry at
band 0 or 31 whose integer part would leave 16 to 239 is left as it was and
marked stale, and is not moved again. A hop to a stale entry runs a search
first, whose lock clears the mark.

A FREQ write in calibrated mode is held as pending, and STATUS shows a hop
pending. A later write replaces a pending one. In the locked state a pending
FREQ whose S differs from the applied one starts a hop at edge k, the first
edge at which it is pending (the edge after a write that lands while locked):

1. edge k: FREQ takes the pending value, S takes the new value, locked falls,
   and sel takes the larger of the old and new codes (00 below 01 below 10
   below 11), so that the tile never runs above the higher of its old and new
   rates,
2. edge k+1: band and the integrator load from TABLE[new N], fine takes the
   integer part of that entry plus the hop offset h of section 7 for this one
   edge, the sigma-delta accumulator clears, Kp takes the value kept for the
   new N, and the gear and a loss-of-lock mask start for the 32 edges k+2 to
   k+33,
3. at 64 small readings in a row from edge k+2, lock is declared and sel
   takes the new code.

The counters take S at their reload, the prescaler edge that raises div. In
lock the div edge leads the reference edge by the lock lead, so the S written
at edge k is taken at the div edge just before edge k+1, and the new N and the
new code start together. The DCO runs at the old frequency for the reload's
lead on edge k+1, and h cancels the phase step that this leaves (section 7).
In lock S changes after the reload by the reload-to-div delay and the lock
lead, 0.63 ns at tt, plus the logic's clock-to-output, and the next reload
comes about a reference period later. In a search the divided
edge is free against the reference, so a reload may take S one edge early or,
in a race, mix the old and new S in its thermometer for one count; either
counts between 12 and 15 and only blurs one count of the search. A hop to a
stale entry sets sel to 11 at edge k and starts the search of the new N at
that edge. A pending FREQ with the applied S sets sel at once, through the
post-divider's glitch-free path. A write that arrives while a hop relocks
stays pending until the lock. A pending FREQ also waits while a refresh
carries its drift, from the refresh edge to the fourth edge after it, so that
a hop never loads an entry that is still to move.

Loss of lock is judged in the locked state and in a hop's relock after its
mask. It is declared at 32 saturated readings in a row within those cycles,
or when the integer part of the integrator is below 8 or above 247. A
pull-in, trim and lock step, or a hop's relock, that has not declared lock
within 2048 cycles of its start counts as a loss of lock as well, at its
2048th edge. At the edge of the loss STATUS shows lost lock, sel becomes 11,
locked falls and the search of the current N begins. After that search the
pull-in, trim, lock and band step run again, and calibration then goes on
with the next N, or the stored entry is loaded as in a hop to the same N,
without an offset, and the locked state returns with the sel of FREQ after
its relock. A second loss at the
same N before lock is declared again, a failed search or a failed trim fails
the calibration. The DCO is then parked at band 0 and fine 0 with clk_tile
stopped and en_analog high, and only a CTRL write, or a VTRIM write in
calibrated mode, leaves that state.

The DCO's frequency at its 600 MHz code falls by 0.063 %/°C from 27 to
40 °C and by 0.17 %/°C from 85 to 125 °C at tt, 14.6 % over -40 to 125 °C
at tt and 24.7 % at ff (make drift at tt, ss and ff, dco_core extracted, bias
and ldo schematic, commit 45d6dd8), against a fine range of about 6 %. A
band's drift grows with the band: from 27 to 125 °C at tt band 0 at mid code
falls by 8.72 % and band 31 by 12.66 %, and from 125 to -40 °C at ss band 0
rises by 3.45 % and band 31 by 13.79 % (make drift-bands at tt, ss and ff,
commit 0ae07c3, dco_core extracted, bias and ldo schematic). The loop
therefore follows a temperature drift across bands. A band step is a
code shift S, the fine code in the next band that gives the frequency of a
code in this one. The binary bank makes S follow the bit k into which a pair
carries, k the trailing ones of b for the pair b to b + 1. On the drawn cell
at tt and 27 °C S runs from 76.7 to 110.1 codes over the pairs of k = 0
(band 9 to 31), and the pairs of k = 1 to 4 take 1.2 to 1.6 times the k = 0
steps beside them: 126.6 codes from band 15 to 16 (k = 4) against 82.1 and
82.5 beside it, and 148.0 from 23 to 24 (k = 3) against 94.4 and 94.5 (the
dco bench's settled band table, tests/cases/dco_bands_tt.csv, dco_core
extracted, commit 578c566, steps at mid code). Within one k, S grows by
about 1.8 % a band. S is measured with the loop closed, and a table of 31
pairs (band b to b + 1) keeps each measured S, in 8.3 bits, and the latest
measured S of each k with its pair.

At calibration, after the lock of each N, the loop stays closed for 512 more
cycles with the band alternating every cycle between the stored band and the
neighbour towards mid code (band + 1 at an integer part of 128 or more). The
neighbour's cycles take the loop's fine code moved towards mid code by an
offset, 112 codes at first. At the reading that follows each of them the
offset moves by Kp (e(k) - e(k-1)) / 256 codes, with Kp in units of 2^-10,
the rise of the error over the neighbour's cycle, so that the alternation of
the phase dies out. Over the last 256 cycles the sums of the
two bands' codes give

    S = 2 c0 - x - y

with c0 the stored entry and x and y the mean codes of the own band and the
neighbour. This holds as well where the neighbour's code rests at 0 or 255.
The far neighbour is measured in the same way for another 512 cycles, from
the first S, where its code would pass a rail by 16 codes at most. STEP0 to
STEP3 take the S of each N towards mid code, which a handover of that N
replaces. An S outside 16 to 191 codes
is not kept, and an N without its own S never steps its band in the locked
state, so that only the tracking depends on the measurement.

In the locked state, at a refresh whose integer part lies above 223 or below
32, a handover to the band above or below starts. Over the next 255 cycles
the band alternates as at calibration, on every eighth cycle over the first
64 and every second cycle after, from the pair's measured S, or the current
N's where the pair has none, set 12 codes to the slow side so that no cycle
runs fast while the offset is learned. The integrator holds over the first
32 cycles, so that the error of that first offset pulls the phase back
through the proportional path alone and winds up nothing. At the next
refresh the band, the integrator and fine take the offset that the
alternation has left, in 8.10 bits, and the pair's table and the current N's
S take it as well. Eight saturated readings in a row end a handover on the
own band and move the pair's S by 16 codes the way the reading points, and
the next refresh starts again from there. clk_tile runs on through a
handover, and a pending FREQ starts its hop as at any other edge.

A pair's S changes with temperature as its two bands drift apart: on the
drawn cell's band table with the band runs, S at k = 0 is about 5.5 % smaller
at 125 °C than at 27 °C at tt and 9 % smaller than at -40 °C at ff, and 11 %
larger at -40 °C than at 125 °C at ss. The table therefore holds each S as it
was at calibration. A sum E gains the drift d of the current entry times the
band slope a of section 7 at each refresh, with the slope before that
refresh, held within 2^20 - 1 and cleared when calibration starts; E >> 10
is the change of every S since calibration in 8.3 bits. A measured S is
kept with E >> 10 added, held to 0 to 2047, and taken with it subtracted,
held to 16 to 191 codes.

A carried entry whose integer part passes 207 takes the band above and loses
the pair's S, and one below 48 takes the band below and gains it. The S is
the pair's own where it was measured, else the latest measured S of its k,
grown by 18/1024 a band from that pair, floored, and held to 16 to 191
codes; an entry takes its own S only where no pair of that k was measured.
These thresholds lie 16 codes inside the handover's 32 and 223, so that a
hop's relock leaves the entry clear of a handover. An entry thus moves
across bands with the DCO, but its carried value grows less exact with
every band it crosses: the S of a k is another pair's measurement where the
crossed pair has none, the change of S with temperature follows one band
slope, and the drift is scaled by N and that slope for the whole range
(section 7). Section 9 gives the hops that follow a drift over the
temperature range on the logic bench.

7. Hop offset and drift scaling
-------------------------------

The reload that takes the new S lies L_r before edge k+1, where L_r is the
reload-to-div delay plus the lock lead, and the new band and fine reach the
DCO L_c after edge k+1, the code delay of the logic's clock-to-output, the
code drivers and the switching of the DAC and the bank. Over L = L_r + L_c
the DCO still runs at f_old = N_old fref with the new N, so the first divided
edge at the new N comes late by

    dt = L (1 - f_old / f_new) = L (N_new - N_old) / N_new

L_r, L_c and the TDC stage tau are gate delays that move together over the
corners, so the logic holds L in TDC codes. L_r / tau is 25.36 at tt, 25.91
at ss and 25.31 at ff (reload_latency_s over the mean spacing of the TDC
thresholds in the corner sets that tb/cocotb/make_cases.py wrote from the
recorded model bench runs, schematic block figures), and the logic takes
25.4. L_c, from the reference edge to the last code bit at the DCO's
switches, is 1.30 ns at tt (the model bench's hop deck, schematic), 1.17 ns
at ss and 0.70 ns at ff (the hop bench, schematic): 52.7, 36.1 and 36.0
codes of tau = 24.72, 32.39 and 19.46 ps. The clock-to-output and the code
drivers do not track the TDC stage as the reload does, so no one constant
fits all three. The logic takes 36.0: with each corner's measured delay in
the model, the hops of the three corner sets settle within 0.15 us (0.275 us
with a 0.2 % code-change response), against 0.175 us (0.35 us) with the
middle figure 44.4 and 0.175 us (0.30 us) with the former estimate of 27.1
(loopmodel.run.run on the corner sets in tests/cases with these delays and
2048 jitter cycles, model). Both are constants of pll_ctrl in tenths of a code
(RELOAD_LEAD = 254, CODE_DELAY = 360), from which the coefficients below
follow, and the model's copy holds the same two constants. L = 61.4 codes
leaves a step of 12.3 codes for 12 to 15 and 15.4 codes for 15 to 12. One fine code held for one cycle moves the divided edge
by g TDC codes, and the trim sets Kp g = 0.19 with Kp in units of 2^-10, so
fine takes the entry plus

    h = L (N_new - N_old) / N_new x Kp / (0.19 x 1024)

at edge k+1 alone, with Kp the value kept for the new N, or that of GAIN under
gain override. The DCO then gains back dt over the cycle to edge k+2, and at
k+2 fine comes from the filter again. h reaches neither the integrator nor the
sigma-delta. In fixed point

    h = (Kp C(N_new) (N_new - N_old) + 2^15) >> 16

with C(N) = round(640 x 10 L / (19 N)) = round(2^16 L / (0.19 x 1024 N)),
which is 1724, 1591, 1477 and 1379 for N = 12 to 15. The arithmetic shift
rounds to nearest with a half upward, h is held to -255 to 255 and fine to 0
to 255. At Kp = 696, h is 44 codes for 12 to 15 and -55 for 15 to 12. h is
computed at edge k and held in a register until k+1. The offset code itself
reaches the DCO L_c late, so (L_c + lock lead) / T of it, 3.6 % at tt, acts on
the next divided edge instead. What is left besides is a few tenths of a
code: L_r / tau differs from 25.4 by 2 % at ss, and the trim sets Kp to a few
percent. L_c is an estimate until the hop bench measures the code delay at
each corner, and CODE_DELAY is then set from that measurement.

A drift of the DCO is a fraction of its frequency, not a number of codes.
Since g = Kdco / (N fref^2 tau), the relative frequency of one code is
g fref tau = Kdco / (N fref), and the drift d of the current entry n is a
relative change of d Kdco_n / (N_n fref). Entry m then needs
d (N_m / N_n) (Kdco_n / Kdco_m) codes. A code of the current-steering fine
DAC adds nearly the same frequency in every band, Kdco 52 to 58 MHz over 255
codes from band 0 to 31 at ff (dco bench, dco_core extracted), so the carry
takes the ratio of the N and leaves the rest of Kdco's change to the band
slope below. The stored gains would give the same ratio as Kp_m / Kp_n, but
the trimmed Kp lay up to 2.3 % from that ratio, and over the 400 to 900
codes that an entry drifts across the temperature range that left entries 18
to 29 codes off (Design failures, note 78). The ratio r_m = N_m / N_n is
held in 2.10 bits,

    r_m = floor((1024 N_m + floor(N_n / 2)) / N_n)

which rounds to nearest, taken from a table of its 16 values, 819 to 1280. Each entry keeps a 10-bit residue q_m, and its
carry computes

    x = d r_m + q_m,   entry_m += x >> 10,   q_m = x mod 1024

so that a steady drift of a few LSB a refresh is not lost to rounding. q_m
starts at a half, which makes each carry round to nearest with a half upward,
whenever a lock or a refresh writes the entry. The carry and h share one
multiplier, as no hop starts during a carry.

As a band's drift grows with the band (section 6), the carry takes r_m with
a band slope a, in units of 2^-10 a band,

    r'_m = min(max(r_m + floor(r_m a (b_m - b_n) / 1024), 0), 4095)

with b_m and b_n the bands of entry m and of the current entry. The slope
follows the drift since calibration, summed at each refresh as

    D += d Kp_n

which is the relative drift, held within 2^23 - 1 and cleared when
calibration starts. While D is positive (the codes rise, the DCO runs
slower) a is 32 up to D = 652800 and 0 past it; while it is negative a is 45
up to -598400 and 23 past it. The knees lie at 120 and 110 codes of drift at
Kp = 680, 3.8 and 3.5 % at tt. These figures fit the band runs of make
drift-bands at tt, ss and ff, where the slope of a band's drift over the
current band's drift is 0.042 from 27 to -40 °C at tt, 0.030 from 125 to
-40 °C at ss, 0.031 from -40 to 40 °C at ff, 0.011 from 27 to 125 °C at tt
and 0.006 from -40 to 125 °C at ff; they were chosen on the temperature-range
cases of section 9, which run on the same band runs (Design failures, note
77). The same slope moves every pair's S (section 6).

8. Registers
------------

Table 6 gives the register map. Every register is 16 bits wide. Bits not
listed read as zero.

.. list-table:: Table 6. Registers
   :header-rows: 1

   * - addr
     - name
     - bits
     - reset
   * - 0
     - CTRL
     - 0 enable, 1 calibrate, 2 open loop, 3 gain override
     - 0
   * - 1
     - FREQ
     - 1:0 S, 3:2 sel (11 stops clk_tile); reads the applied value
     - 1111
   * - 2
     - STATUS
     - 0 locked, 1 lost lock (cleared by a CTRL write), 2 hop pending,
       3 calibration done, 4 calibration failed, 5 a table entry stale,
       11:8 state (Table 7)
     - 0
   * - 3
     - PRESET
     - 12:8 band, 7:0 fine
     - band 16, fine 128
   * - 4
     - GAIN
     - 12:0 Kp, 13 Ki = Kp/64 under gain override (else Kp/32); reads
       12:0 the Kp in use, 13 as written, 14 gear on
     - Kp 696, bit 13 clear
   * - 5-8
     - TABLE0-3
     - 15:11 band, 10:0 integrator (8.3 bits); read only
     - 0
   * - 9
     - VTRIM
     - 3:0 vtrim, the trim of the LDO output; a write in calibrated mode
       restarts calibration from the wait
     - 1000
   * - 10
     - TRIM
     - 15:0 S of the last trim, two's complement; read only
     - 0
   * - 11-14
     - STEP0-3
     - 10:0 band step S of each N towards mid code (8.3 bits), 0 where none
       was measured; read only
     - 0

With gain override set, Kp and Ki come from GAIN at once and the trim is
skipped. A VTRIM write in calibrated mode clears calibration done and
calibration failed, returns Kp to its default and starts the wait again from
any state. The pending FREQ survives CTRL and VTRIM writes. At reset band is
16, fine 128, S 3, sel 11, en_analog and locked low, vtrim 1000 and
tdc_clear high.

Table 7 gives the state codes that STATUS bits 11:8 read.

.. list-table:: Table 7. States
   :header-rows: 1

   * - code
     - state
   * - 0
     - off
   * - 1
     - open loop
   * - 2
     - direct
   * - 3
     - wait
   * - 4
     - search, from its entry edge to its last trial
   * - 5
     - pull-in
   * - 6
     - trim, with its division
   * - 7
     - lock step after the trim
   * - 8
     - hop, for the one cycle between edges k and k+1
   * - 9
     - relock after a hop
   * - 10
     - locked
   * - 11
     - calibration failed, DCO parked
   * - 12
     - band step measurement after a lock

9. Verification
---------------

The logic is tested in Icarus on a crude loop, and in a closed-loop bench that
runs pll_ctrl in Verilator around the loop model. None of them involves a
transistor. Table 8 lists the Icarus tests.

.. list-table:: Table 8. Tests of the logic
   :header-rows: 1

   * - test
     - what it shows
   * - loop latency
     - in direct mode fine answers a TDC step at the next edge
   * - direct mode
     - over eight resets with random PRESET, GAIN and TDC readings of 1 to 11
       ones, and the loop bench's writes through the byte-wide bus, fine, band
       and S equal those of the first pll_ctrl in every cycle, with the two
       samples that a clear skips given as six ones; with saturated readings
       they part, and a planted change of the integral shift parts them too
   * - reset
     - from unknown inputs and registers, no output or register read is
       unknown after reset: reset_unknown = 0 (signoff sim signoff/pll.toml
       logic, Icarus); a planted copy with one flop left out of reset gives 8
   * - calibration
     - on a crude DCO, whose fine code adds a fixed frequency in every band
       as the drawn cell's DAC does, and a divider and TDC model whose
       reload leads the reference edge by 25.4 TDC codes and whose new code
       reaches the DCO
       36.0 codes after the edge: the wait of 4096 cycles, one
       search, pull-in, trim and lock at each N with clk_tile stopped, bands
       within one of the nearest, FREQ written twice during a search with
       the last write applied, the stored entries following a drift, from
       the second refresh after the relock, within one code of the current
       entry's move times N_n / N_current and the band slope of a DCO
       running faster, 1 + 45 (b_n - b_current) / 1024, a hop
       from 12 to 15 with S one edge before band and no reading above
       ``|e|`` = 2, a loss of lock with the tile stopped and a new search, and a
       VTRIM write that restarts the wait
   * - FREQ writes
     - over 100 FREQ writes at random through a calibration, some on
       consecutive edges and some two edges apart, leave the four entries as
       an undisturbed run stores them, and the last write is applied
   * - trim gain
     - with the crude model's fine gain divided and multiplied by the square
       root of 3, S stays within 15% of 6144 g and Kp = round(1195377 / S)
   * - stale entry
     - with one entry moved to band 31, a slow drift carried in the ratio of
       the N takes it past 239 and marks it stale, with no other
       entry marked, and a hop to it stops clk_tile, searches and locks with
       the mark cleared
   * - time limit
     - a DCO without fine range: two pull-ins reach their time limit and fail
       the calibration with the DCO parked

The closed-loop bench (tb/cocotb, run by the logic bench of the sign-off
configuration) drives pll_ctrl from Python through cocotb. At each rising edge
of ref_clk it reads band, fine, S, sel, en_analog, tdc_clear and STATUS,
advances the loop model's DCO, counters with their reload latency, TDC and
sign detector by one reference cycle from those codes, and drives tdc_q and tdc_lead 0.3 ns after
the edge and div8 at its modelled edge times on a 1 ps grid, so the
synchroniser sees real edges. The model's DCO starts 0.3 % slow when
en_analog rises and settles with a time constant of 30 us, as bias, LDO and
mirror gate do. The tile rate, the DCO frequency over the post-divider's
ratio, is checked in every cycle against the highest rate of the FREQ values
that may be in effect, with 0.5 % for the locked loop's own ripple. The
model's copy of the logic runs beside it on the same inputs and is compared at
every edge. The parameter sets of the three corners are written by
tb/cocotb/make_cases.py to tests/cases from the recorded model bench runs at
tt, ss and ff (bench model, schematic block figures, with the counters'
reload at the div edge). The sets carry no code delay, so the bench gives the
model's DCO the logic's CODE_DELAY of 36.0 codes of each set's tau (0.89 ns
at tt), over which the old codes hold after each edge. The band table of
each set is the drawn cell's, from the dco bench on the extracted dco_core
(tests/cases/dco_bands_tt.csv, _ss and _ff, commit 578c566). Table 9 lists
its cases and what one run of the logic bench found on those sets
(tb/cocotb/run.py on the sources of commit cc1748e, model).

.. list-table:: Table 9. Cases of the closed-loop bench
   :header-rows: 1

   * - case
     - what it shows
     - found
   * - cold start at tt, ss and ff
     - all four N lock, the stored bands are the nearest at mid code, and
       clk_tile never runs above its rate
     - met at each corner
   * - quiet tile
     - sel holds 11 from reset to the first lock
     - met, first lock at edge 61,069 at tt
   * - bias settling
     - the first count opens after 100 us and every band is the nearest on
       the settled table
     - met, 103.2 us with 0.0096 % of the creep left
   * - pull-in from +-2.6 %
     - the DCO is put 2.6 % off N fref at each pull-in, at every N and corner,
       and every N locks with its code on the correct side
     - met at tt, ss and ff
   * - gain trim
     - with the fine gain at g/sqrt(3), g and sqrt(3) g, a = Kp g lies within
       15 % of 0.19 at every N
     - met, a from 0.184 to 0.195
   * - gain trim at ff
     - with the fine gain at 1.0, 1.3 and 1.5 times, no pair with a saturated
       reading enters S, and a lies within 10 % of 0.19 at every N
     - met: a from 0.182 to 0.189, 0.185 to 0.187 and 0.184 to 0.191, with
       14, 23 and 28 void pairs over the four trims
   * - hop
     - 12 to 15 and back: S at edge k, band from the entry and fine from the
       entry plus the hop offset at k+1, ``|e|`` <= 2 after, no loss
     - met: offsets of 41.3 and -43.9 codes, ``|e|`` at most 1 after each hop
   * - hop with a code-change response
     - at tt, ss and ff, 12 to 15 and back with the DCO's deviation at each
       code change at 0.25 % of the relative change (0.05 % for 480 to
       600 MHz) and then at 0.2 % for either hop, decaying over 6 us: lock
       without a search or a stop of clk_tile
     - met: lock 1.62 us after S with the first and 1.85 to 2.15 us with the
       second, at most 5 saturated readings
   * - FREQ writes
     - 37 writes in each search trial, during trims and one and two edges
       apart leave the tables of an undisturbed run, and the last one is
       applied
     - met
   * - loss of lock
     - a 3 % step at /1 and N = 15: sel 11 at the edge of the loss, the band
       first moves at the next; a second loss before lock fails calibration
       with the DCO parked
     - met
   * - VTRIM write
     - a write while locked enters the wait at its edge, searches 4096 edges
       later and calibrates again
     - met
   * - no band
     - with the band table at 0.45 of the example the search fails and parks
       the DCO
     - met
   * - stuck TDC
     - with the TDC stuck at 12 ones each pull-in ends at its 2048th edge and
       the second fails calibration
     - met
   * - temperature drift
     - after calibration each band moves by its own drift at tt to the
       temperature at which the 600 MHz code runs 0.4 % fast (+0.09 % at band
       0 to +0.61 % at band 31); each entry moves within two codes of its
       band's change of N fref over its slope, and a hop then loads the moved
       entry and settles within 2 codes of it
     - met: -8.12, -9.62, -11.50 and -13.25 codes against -8.16, -9.86,
       -11.78 and -13.84; ``|e|`` at most 1 after the hop to 15, settled 0.52
       codes below the entry
   * - TDC step
     - a 0.3 ns reference step: fine moves at the edge after the one that
       took the sample, by Kp times the change of e_p
     - met, -7 against -6.5
   * - reset in every state
     - rst_n asserted in each of the twelve states returns every output and
       register to its reset value, and a whole calibration follows
     - met
   * - model copy
     - band, fine, S, sel, locked, en_analog, tdc_clear and STATUS of
       loopmodel's copy equal the logic's at every edge of all the cases
     - met over 3,018,348 edges

The temperature-range cases are counted apart, in drift_failures, which the
row logic_drift judges. Each calibrates at a corner's temperature, moves each
band of the model's DCO over 2 ms by its own drift, and then writes FREQ to
N = 12, 13, 14 and 15 in turn at /1. The plant's band table at each corner
is the drawn cell's, from the dco bench's settled readings of every band at
fine codes 0 and 255 on the extracted dco_core (tests/cases/dco_bands_tt.csv,
_ss and _ff, commit 578c566), with the bow of the model bench's fine curve.
A band's drift is that of the 600 MHz code at the temperature, from the
drift bench's grid, times the band's ratio to it at the band runs'
temperatures on the same side of calibration, from the band runs at mid
code, linear between those temperatures and between the swept bands
(tests/cases/logic_drift.json, written by tb/cocotb/make_cases.py from make
drift at tt, ss and ff, commit 45d6dd8, make drift-bands at tt at 27, -40,
85 and 125 °C, commit 578c566, and at ss and ff, commit 0ae07c3). A case
fails when clk_tile stops or a hop does not stay within 0.1 % of N fref from
2 us after the edge at which S moves. The cycles above the tile rate's 0.5 %
margin are reported but not judged. Table 10 gives the cases and what the
logic bench found (tb/cocotb/run.py on the sources of commit cc1748e,
model).

.. list-table:: Table 10. Temperature-range cases of the closed-loop bench, drawn cell's band table
   :header-rows: 1

   * - corner, temperatures
     - DCO, band 0 to band 31
     - hops to 12, 13, 14 and 15 (us)
     - cycles above the rate margin
     - verdict
   * - tt, 27 to -40 °C
     - +0.76 to +5.27 %
     - 0.25, 0.25, 0.22, 0.05
     - none
     - met
   * - tt, 27 to 85 °C
     - -2.85 to -5.75 %
     - 0.32, 0.22, 0.20, 0.05
     - none
     - met
   * - tt, 27 to 125 °C
     - -8.72 to -12.65 %
     - 0.25, 0.28, 0.32, 0.05
     - none
     - met
   * - ss, 125 to -40 °C
     - +3.45 to +13.79 %
     - 1.32, 0.85, 0.22, 0.05
     - two in the hop to 13 and one in the hop to 14, up to 0.81 % over
       the target
     - met
   * - ff, -40 to 40 °C
     - -3.07 to -7.73 %
     - 0.05, 0.05, 0.02, 0.02
     - none
     - met
   * - ff, -40 to 125 °C
     - -22.64 to -27.75 %
     - 0.05, 0.02, 0.02, 0.02
     - two over the drift, up to 1.07 % over the target
     - met

In every case clk_tile ran through the whole drift, across the band
handovers of N = 15. The carry's band slope was chosen on cases that run on
the same band runs as the slope's fit, on the schematic band table, so these
cases show that the carry follows this DCO's drift and not that it follows a
DCO whose bands drift otherwise (Design failures, notes 77 and 78). An entry
that crosses a pair whose S calibration did not measure takes the S of its
carry bit, another pair's measurement.

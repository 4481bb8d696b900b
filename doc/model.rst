Loop model
==========

The phase-domain model in loopmodel/ steps the loop once a reference cycle. It
holds the DCO, the counters with their reload, the TDC with its measured
thresholds and the sign detector, and a fixed-point copy of pll_ctrl
(loopmodel/control.py) that runs the filter, sigma-delta, search, pull-in,
trim, lock, table refresh and hops described in the loop control document.
Beside the time-step model it computes the sampled closed loop and the phase
noise of each source. It takes the block figures of one corner as a dict and
returns the model rows of the specification: bandwidth_mhz, peaking_db,
hop_settle_us and jitter_ps. Random jitter is an estimate from simulated
sensitivities and device noise, and is always called one.

1. Time step
------------

The logic registers band, fine and S on the rising edge of the reference. The
new band and fine code reach the DCO code_delay_s after the edge (clock to
output, code drivers and the switching of DAC and bank), and the old codes
hold until then. At each code change the DCO moves to the settled frequency of
its new codes and carries a relative deviation from it that decays with
response_tau_s,

    f(t) = f_new (1 + x exp(-(t - t_c) / tau)),   x = r (f_new - f_old) / f_new,

where t_c is the edge plus the code delay and r is response_up for a rise and
response_down for a fall. A positive r overshoots past f_new in the direction
of the change, as the mirror gate's kick does. The deviations of all changes
add up, the sigma-delta's fine steps included. The phase is integrated
exactly within each cycle, so every reload falls where the integrated phase
reaches its count, and the frequency record holds the mean over each
reference cycle. With the defaults (all four figures 0) a code change acts at
the edge and at once.

Between two fine codes the settled frequency follows a cubic through the
band's two measured ends whose slope at mid code is the band's Kdco, so a
bench that gives only the ends and Kdco still gets a curve with the measured
gain where the loop locks.

The counters reload every N DCO cycles, and N comes from the S they hold at
the reload. The reload is the prescaler edge that raises div, so each count
makes the divided edge that starts it, and that edge reaches the TDC a fixed
time after the reload. In lock the reload lies reload_latency_s before the
reference edge, the sum of the reload-to-div delay and the lock lead. The
prescaler's own delay from the DCO edge that ends a count to the reload is
not measured and not in it, so the hop's phase step below is a little low. A hop
writes S at edge k and the band at edge k+1, so the reload just before edge
k+1 takes the new N while the DCO still runs at the old frequency for the last
reload_latency_s of the cycle. The divided edge then moves by
reload_latency_s (1 - f_old / f_new): 48 ps later for 12 to 15 and 60 ps
earlier for 15 to 12 at the example set's 0.24 ns, and 125 ps later and 157 ps
earlier, 5 and 6 codes, at the 0.63 ns measured at tt (section 6). The logic
cancels the step with a fine offset at edge k+1 alone, sized for a reload 25.4
TDC codes before the reference edge (loop control document, section 7), and
the copy does the same. The example set's reload is 8.7 codes, so there the
offset overshoots.

The first counters took S one prescaler cycle after the divided edge, about
6.5 ns after div edge k, so the S written at edge k already set the interval
that ends at edge k+1 at the old frequency. A hop then landed 3 to 4 ns away
from the reference and did not relock (Design failures, section 41). The
model copies only the counters as they are now.

At each reference edge the TDC code is the number of thresholds below the
lead of the latest divided edge. Codes 0 and 12 take their sign from the sign
detector, two flops with a reset that see div delayed to the middle of the
line (sign_flip_s), so a frequency error keeps one sign from cycle to cycle.
The logic captures the code on the falling edge, so it acts on the sample of
the previous edge, which is the loop's one cycle of latency.

Random frequency noise may be added once a cycle from a seeded generator. Its
white part has a variance of W fref / 2 for a one-sided density W (Hz^2/Hz).
Flicker of density K/f is a sum of first-order processes, two poles a decade
from 100 Hz to 30 MHz, each of variance K ln(sqrt(10)). Both are scaled with
the run frequency from their values at 600 MHz.

2. Block figures
----------------

Table 1 lists the fields of the parameter dict. Arrays are indexed by band
code or by TDC code step. The ring noise is given either through the impulse
sensitivity function or directly as phase noise, never both.

.. list-table:: Table 1. Parameters
   :header-rows: 1

   * - field
     - unit
     - meaning
   * - corner
     -
     - corner name
   * - fref_hz
     - Hz
     - reference, 40e6 by default
   * - band_low_hz, band_high_hz
     - Hz
     - 32 values, settled DCO frequency at fine 0 and 255
   * - kdco_hz
     - Hz
     - 32 values, DCO step for one fine LSB near mid code
   * - tdc_thresholds_s
     - s
     - 12 rising values, the div lead at which the code steps from k to k+1
   * - lock_lead_s
     - s
     - div lead in lock, inside code 6
   * - sign_flip_s
     - s
     - div lead at which the sign detector flips
   * - reload_latency_s
     - s
     - time from the counters' reload to the reference edge in lock, from
       lock_lead_s up to one reference period
   * - isf_rms, isf_dc
     -
     - rms and mean of the ring's impulse sensitivity function
   * - node_capacitance_f, swing_v
     - F, V
     - ring node capacitance and swing, q_max = C V
   * - ring_current_noise_a2_hz, ring_current_flicker_corner_hz
     - A^2/Hz, Hz
     - white current noise at one ring node and its flicker corner
   * - ring_stages
     -
     - nodes that the noise is summed over, 3 by default
   * - ring_phase_noise_dbc_hz, ring_flicker3_corner_hz
     - dBc/Hz, Hz
     - instead of the five above: the 1/f^2 phase noise at 1 MHz and its
       1/f^3 corner, at 600 MHz
   * - kv_hz_per_v, ki_hz_per_rel
     - Hz/V, Hz
     - DCO sensitivity to vdco and to a relative change of iref_dco
   * - vdco_noise_v2_hz, vdco_flicker_corner_hz
     - V^2/Hz, Hz
     - white noise of vdco and its flicker corner
   * - iref_noise_rel2_hz, iref_flicker_corner_hz
     - 1/Hz, Hz
     - white relative noise of iref_dco and its flicker corner
   * - divider_jitter_s
     - s
     - rms jitter that the prescaler and counters add to each divided edge
   * - reference_floor_dbc_hz
     - dBc/Hz
     - phase-noise floor of the 40 MHz reference
   * - response_up, response_down
     -
     - the DCO's relative deviation from its settled frequency at the instant
       of a code change, divided by (f_new - f_old) / f_new, for a rise and
       for a fall, positive past f_new, 0 by default
   * - response_tau_s
     - s
     - time constant of that deviation, positive where a response is given
   * - code_delay_s
     - s
     - reference edge to the new code at the DCO, 0 up to one period; 0 by
       default
   * - noise_frequencies_hz
     - Hz
     - offsets of the measured spectra, covering 10 kHz to 20 MHz
   * - ring_current_spectrum_a2_hz
     - A^2/Hz
     - ring drain current noise at one node, weighted by Gamma squared
   * - vdco_spectrum_v2_hz
     - V^2/Hz
     - vdco noise with the LDO running
   * - bias_spectrum_rel2_hz
     - 1/Hz
     - relative noise of iref_dco at the mirror's input
   * - mirror_spectrum_rel2_hz
     - 1/Hz
     - relative noise of the ring sink current, after the gate filter

Unknown, missing, non-numeric or non-finite fields fail, and so do figures
outside their physical range: thresholds that do not rise, a lock lead outside
code 6, bands that do not rise with the code, or a Kdco beyond 1.5 times a
band's mean fine step, where the curve would stop rising. The five spectrum
fields come all together or not at all, and each density must be positive.

3. Sampled loop
---------------

With a = Kp g, g = Kdco / (f fref tau), and one cycle of latency, the loop gain
of pll_ctrl, whose integral reaches fine one cycle after the proportional path,
is

    L(z) = a (1 + (Ki/Kp) / (z - 1)) z^-1 / (z - 1)

and with the integral in the same cycle (the architecture's Table 3)

    L(z) = a (1 + (Ki/Kp) z / (z - 1)) z^-1 / (z - 1).

Bandwidth and peaking are read from H = L / (1 + L) up to half the reference.
The model rows use the first form with the trimmed Kp of each N and the true g
at the stored band and code. Table 2 gives the known answers that the tests
hold.

.. list-table:: Table 2. Closed loop
   :header-rows: 1

   * - a
     - Ki
     - integral
     - -3 dB bandwidth
     - peaking
   * - 0.317
     - Kp/16
     - same cycle
     - 4.97 MHz
     - 1.63 dB
   * - 0.19
     - Kp/64
     - same cycle
     - 1.96 MHz
     - 0.58 dB
   * - 0.317
     - Kp/16
     - one cycle late
     - 4.55 MHz
     - 1.75 dB
   * - 0.19
     - Kp/64
     - one cycle late
     - 1.92 MHz
     - 0.59 dB
   * - 0.19
     - Kp/32
     - one cycle late
     - 2.02 MHz
     - 1.13 dB

4. Jitter
---------

Each source is turned into a one-sided density of timing jitter at the DCO.
Sources on the DCO side pass through 1 - H and those on the reference side
through H, and the densities are integrated from 10 kHz to 20 MHz at 600 MHz.
The ring's phase noise follows from the impulse sensitivity function,

    L(f) = n Gamma_rms^2 (i^2/df) / (2 q_max^2 (2 pi f)^2) (1 + f_c (Gamma_dc/Gamma_rms)^2 / f),

summed over the n ring nodes. vdco and iref_dco move the frequency through
kv and ki, and the reference floor and the divider jitter form a small floor.
The random part is the root sum of squares of these four.

Where the parameters hold measured spectra, and the model bench always gives
them, the jitter integrates the spectra themselves, interpolated in log-log
between the .noise points over 10 kHz to 20 MHz. A frequency noise S_f gives
a phase noise S_f / f^2, so vdco contributes kv^2 S_v / f^2 and the mirror
ki^2 S_m / f^2. The ring contributes

    S_phi(f) = n (Gamma_rms^2 W + Gamma_dc^2 (S_i(f) - W)) / (q_max (2 pi f))^2,

where the fitted white level W only divides the white part, which Gamma_rms
weights, from the flicker that Gamma_dc brings up. The white levels and
corners of vdco, iref_dco and the mirror are then table figures alone. The
mirror line is the bias and mirror line of the jitter budget (3 ps), since
the sink replica holds iref_dco's noise after the gate filter together with
the filter resistor's and the sink's own. The bias line, iref_dco's noise at
the mirror's input through ki, is printed beside it and kept out of the total.

The mirror's filtered spectrum shows why the fit was dropped. It is white
below the gate filter's corner and falls as 1/f^2 above it, down to the sink's
own white floor, and W (1 + fc / f) fitted to the floor lies 46 times under it
at 10 kHz at tt. A spectrum W / (1 + (f / fc)^2) through a first-order loop
integrates to

    sigma^2 = ki^2 W fc^2 / ((fb^2 - fc^2) (2 pi f0)^2) [atan(f / fc) / fc - atan(f / fb) / fb]

from 10 kHz to 20 MHz, which the model meets within 0.2 % from the spectrum
at the .noise points, while the fit of the same spectrum gives a tenth of it
(fc = 30 kHz and fb = 2 MHz, in tests/test_noise_spectra.py).

The quantised loop leaves limit cycles that device noise does not set. They are
taken from a noiseless time-step run at N = 15 with the measured thresholds,
integer codes and the sigma-delta: the divided-edge offset over 8192 locked
cycles, detrended and windowed, integrated over the same band. A timing
deviation of the divided edge in seconds is the DCO's own at that edge. This
deterministic part is reported apart, and the total is the root sum of
squares of both. The white estimates of TDC and fine DAC quantisation are
returned for plots but kept out of the total, which would otherwise count the
quantisation twice.

5. Figures of the example set
-----------------------------

tests/model_typical.py holds an example set near the architecture's budgets:
bands of 350 to 930 MHz at mid code, Kdco of 0.2 MHz near 600 MHz, a 27.5 ps
TDC with up to 1.5 ps of DNL, a ring at -98 dBc/Hz at 1 MHz, vdco noise of
60 nV per root hertz and iref_dco noise of 1.5e-8 per root hertz. It is not a
bench measurement. Table 3 gives what loopmodel.run.run returns for it
(model).

.. list-table:: Table 3. Model figures of the example set
   :header-rows: 1

   * - figure
     - value
   * - bandwidth after trim, N = 12 to 15
     - 2.04 to 2.13 MHz
   * - peaking, worst N
     - 1.13 dB
   * - trimmed a, N = 12 to 15
     - 0.197, 0.198, 0.191, 0.193
   * - hop settling to 0.1%, 12 to 15 and 15 to 12
     - 0.05 and 0.225 us (the logic's hop offset, sized for a reload 25.4
       TDC codes before the reference edge, overshoots at this set's 8.7)
   * - jitter, ring (estimate)
     - 6.3 ps
   * - jitter, vdco and iref_dco (estimate)
     - 1.9 and 2.6 ps
   * - jitter, reference and divider floor (estimate)
     - 0.3 ps
   * - jitter, random (estimate)
     - 7.1 ps
   * - jitter, deterministic (noiseless time-step run)
     - 5.7 ps
   * - jitter, total (estimate)
     - 9.1 ps

As a check, the same set run in the time-step model with its random frequency
noise switched on (seeds 11 and 12, 16384 locked cycles at N = 15) gives 9.1
and 8.7 ps over the same band.

6. Figures of the model bench
-----------------------------

The model bench measures the blocks at one corner and then runs the model on
what it measured. loopmodel.measured maps the bench's figures onto Table 1.
The ring noise comes through the impulse sensitivity function, and the
relative noise of the sink replica stands for iref_dco, since it already holds
iref_dco's noise after the gate filter and ki is the gain to a relative change
of that same current. The bench steps S on every div edge and confirms that
each count, from the reload that raises a div edge to the next, lasts 12 + S
input cycles for the S held at its reload. reload_latency_s is the measured
time from the reload to the div edge that it raises, plus the lock lead. The
bench does not
measure the divider jitter or the reference floor, so these keep the example
set's 0.3 ps and -150 dBc/Hz. Random jitter and phase noise are estimates from
.noise and the impulse sensitivity function.

The model bench takes the DCO's code-change response and code delay at its
corner from the hop bench's function (benches.hop.response, with up, down,
tau_s and code_delay_s in the meanings of Table 1), before it measures
anything, and fails where that function is missing or gives a garbled figure.
It prints the response that it used (dco_response_up, dco_response_down,
dco_response_tau_us, code_delay_ns) beside hop_settle_up_us,
hop_settle_down_us and hop_settle_us. A hop that falls back to a band search,
or is not back in track within 4000 cycles, fails the run. The bench keeps the
spectra of its own .noise runs at the corner in its parameter set, and prints
jitter_ps, jitter_random_ps and jitter_deterministic_ps with each line apart,
the bias and mirror line as jitter_mirror_ps and iref_dco ahead of the gate
filter as jitter_bias_ps, all estimates.

Table 5 gives the figures of three runs, one at each corner:
signoff sim signoff/pll.toml, bench model, with the counters' reload at the
div edge, model on the schematic block figures (schematic with wire
estimates). Each run took 11 to 13 minutes of one core, two at once, and the
model itself under a second.

.. list-table:: Table 5. Model figures from the schematic block figures
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - bandwidth after trim, N = 12 to 15 (MHz)
     - 1.90 to 2.05
     - 1.89 to 2.17
     - 1.93 to 2.01
   * - bandwidth_mhz, farthest from 2 MHz
     - 1.90
     - 2.17
     - 1.93
   * - peaking, worst N (dB)
     - 1.17
     - 1.17
     - 1.16
   * - reload to div edge (ns)
     - 0.41
     - 0.56
     - 0.32
   * - hop settling, 12 to 15 (us)
     - 0.225
     - 0.500
     - 0.150
   * - hop settling, 15 to 12 (us)
     - 0.175
     - 0.225
     - 0.175
   * - jitter, ring (estimate, ps)
     - 1.1
     - 1.1
     - 1.2
   * - jitter, vdco (estimate, ps)
     - 0.5
     - 0.4
     - 0.4
   * - jitter, iref_dco through the mirror (estimate, ps)
     - 7.4
     - 6.5
     - 8.1
   * - jitter, reference and divider floor (assumed, ps)
     - 0.3
     - 0.3
     - 0.3
   * - jitter, random (estimate, ps)
     - 7.5
     - 6.6
     - 8.2
   * - jitter, deterministic (noiseless time-step run, ps)
     - 5.0
     - 3.1
     - 4.0
   * - jitter, total (estimate, ps)
     - 9.0
     - 7.3
     - 9.1
   * - run time of the bench (wall clock)
     - 11 min 0 s
     - 11 min 11 s
     - 12 min 55 s

Bandwidth, peaking, hop settling and jitter meet their rows at every corner,
and hop settling and jitter meet their stretch goals of 1 us and 12 ps as
well. The mirror carries most of the random jitter. The hop figures of Table
5 come from the logic before it had its hop offset, when each hop kept the
phase step of section 1: reload_latency_s is 0.63, 0.84 and 0.49 ns at tt, ss
and ff, and the TDC read 5 codes late after a hop to 15 and 6 codes early
after a hop to 12 at every corner, before the loop took the step out with an
overshoot of 3 to 4 codes (time-step runs on the recorded figures). With the
offset, time-step runs of loopmodel.run on the same recorded figures settle
both hops in 0.05 us at tt, ss and ff, the offset cycle and one more (scratch
runs on the corner sets in tests/cases, model on schematic block figures).
The model bench itself was not run again. The first counters, which took S
one prescaler cycle after the div edge, put the divided edge 3 to 4 ns off
and neither hop relocked within 100 us (Design failures, sections 32 and 41).

The jitter lines of Table 5 came from the W (1 + fc / f) fits. Table 6 gives
the model on the same recorded parameter sets (tests/cases, model bench at
tt, ss and ff, schematic with wire estimates, commit 01147fc) with the
measured spectra integrated and a first-order response of 6 us at each code
change, of a peak of 0.05 % (the mended reference's limit) and of 0.2 % after
a hop in either direction, each overshooting in the direction of its change.
That is response_up = 5 peak and response_down = 4 peak, from
(f_new - f_old) / f_new of 0.2 and -0.25. The code delay is
0.67 ns at every corner, the design review's figure for the code path at tt,
and not a measurement. Each column is one run of
python3 -m loopmodel.run tests/cases/model_parameters_CORNER.json
--peak PEAK --tau 6e-6 --code-delay 0.67e-9 (model, commit 148550e), which
takes about 3 s.

.. list-table:: Table 6. Model figures with the DCO's response, recorded parameter sets
   :header-rows: 1

   * - figure
     - tt 0.05 %
     - tt 0.2 %
     - ss 0.05 %
     - ss 0.2 %
     - ff 0.05 %
     - ff 0.2 %
   * - bandwidth after trim, N = 12 to 15 (MHz)
     - 2.00 to 2.24
     - 2.02 to 2.20
     - 1.85 to 2.29
     - 2.00 to 2.36
     - 2.00 to 2.14
     - 1.93 to 2.16
   * - peaking, worst N (dB)
     - 1.14
     - 1.13
     - 1.18
     - 1.14
     - 1.14
     - 1.16
   * - hop settling, 12 to 15 (us)
     - 0.200
     - 0.300
     - 0.200
     - 0.250
     - 0.175
     - 0.400
   * - hop settling, 15 to 12 (us)
     - 0.450
     - 0.275
     - 0.425
     - 0.300
     - 0.175
     - 0.375
   * - jitter, ring (estimate, ps)
     - 1.16
     - 1.20
     - 1.15
     - 1.13
     - 1.25
     - 1.28
   * - jitter, vdco (estimate, ps)
     - 0.45
     - 0.46
     - 0.40
     - 0.39
     - 0.35
     - 0.37
   * - jitter, bias and mirror line (estimate, ps)
     - 9.39
     - 9.84
     - 7.96
     - 7.69
     - 11.81
     - 12.38
   * - jitter, iref_dco ahead of the gate filter, not in the total (estimate, ps)
     - 10.36
     - 10.57
     - 12.11
     - 11.92
     - 9.23
     - 9.41
   * - jitter, random (estimate, ps)
     - 9.48
     - 9.92
     - 8.06
     - 7.79
     - 11.88
     - 12.45
   * - jitter, deterministic (noiseless time-step run, ps)
     - 5.17
     - 5.86
     - 7.08
     - 7.25
     - 3.87
     - 4.43
   * - jitter, total (estimate, ps)
     - 10.8
     - 11.5
     - 10.7
     - 10.6
     - 12.5
     - 13.2

Every hop relocks from its stored entry, and none falls back to a band search.
Hop settling, bandwidth and peaking meet their rows at every corner, and the
jitter meets its 15 ps row, but at ff it passes the 12 ps stretch goal. The
bias and mirror line is 2.6 to 4.1 times its 3 ps budget. Integrated from the
measured spectra it is 1.33, 1.20 and 1.51 times the fit's 7.05, 6.62 and
7.80 ps at tt, ss and ff (the same runs at 0.05 % without the spectra), so
the fit under-read the largest line at every corner. These sets hold the
reference before its mend. The design review (section L9) estimates that the
mend's larger gate capacitance cuts the resistor's share of this line to 1.8
to 2.7 ps.

The response and the code delay also move the trim. The same runs with
neither (--peak 0 --code-delay 0) give 1.90, 2.17 and 1.93 MHz farthest from
2 MHz at tt, ss and ff, and hop settling of 0.05 us both ways at every
corner, and with the code delay alone 2.15, 1.85 and 2.09 MHz and hop
settling of 0.250, 0.250 and 0.175 us. The trim reads g from the change of e
over a few cycles of stepped codes, and both the code delay and the response
act on those cycles, so the trimmed gain moves with them.

Table 7 gives one run of the model bench at tt as it now stands
(signoff sim signoff/pll.toml model --corner tt --samples 0 -j 1, schematic
with wire estimates, commit 6062b28, model). benches.hop.response was not yet
on this branch, so the run took place in a scratch copy whose stand-in for it
gave a 0.05 % peak each way (up 0.0025, down 0.002), 6 us and a 0.67 ns code
delay. The model on that run's own parameter set at commit 2409a7c gives the
same figures. The bench took 11 min 58 s of wall clock and 705 s of one core,
while other simulations shared the machine, and the model 1.7 s of it.

.. list-table:: Table 7. Model bench at tt with a stand-in response
   :header-rows: 1

   * - figure
     - value
   * - bandwidth after trim, N = 12 to 15
     - 1.88 to 2.15 MHz
   * - peaking, worst N
     - 1.17 dB
   * - hop settling, 12 to 15 and 15 to 12
     - 0.200 and 0.175 us
   * - jitter, ring and vdco (estimate)
     - 1.17 and 0.45 ps
   * - jitter, bias and mirror line (estimate)
     - 9.57 ps
   * - jitter, iref_dco ahead of the gate filter, not in the total (estimate)
     - 10.43 ps
   * - jitter, random (estimate)
     - 9.65 ps
   * - jitter, deterministic (noiseless time-step run)
     - 1.86 ps
   * - jitter, total (estimate)
     - 9.83 ps

Every model row of the bench is met at tt, the stretch goals included, but
the bias and mirror line is 3.2 times its budget, on the reference before its
mend.

The phase noise by source at 600 MHz at tt is in doc/plots/phase_noise.png,
drawn by doc/plots.py from the recorded tt figures in tests/cases (an
estimate, model on the schematic block figures of the tt run above).

7. The copy of pll_ctrl
-----------------------

loopmodel/control.py updates every register of pll_ctrl at each rising edge
from the values that the registers held before the edge, in the order of the
logic's sequencer, with the loss of lock and the register writes last, so that
its outputs and STATUS equal the logic's code for code. The closed-loop logic
bench steps it beside pll_ctrl in Verilator on the same TDC samples, div8
levels and register writes, and compares band, fine, S, sel, locked,
en_analog and STATUS at every edge of all its cases (loop control document,
section 9). The band step measurement, the handover of the locked state and
the table of pair steps of the loop control document, section 6, run in it
with the same fixed-point offsets and sums. loopmodel.control.replay runs the
copy on rows of TDC thermometer, lead, div8 and register writes.

The model was written before the logic was finished, and its earlier readings
of the loop control document differed from the logic in the points of Table
4. Each now follows the logic. A failed trim already parked the DCO, and a tie
after the extra search trial already kept the trial of bit 0, as in the logic.

.. list-table:: Table 4. Points where the copy now follows the logic
   :header-rows: 1

   * - point
     - earlier reading in the model
     - the logic, and the copy now
   * - pull-in
     - trim after 16 small readings with the gear on
     - 16 small readings with the gear on, then 64 with it off, then the trim
   * - locked code c0 of the trim
     - the rounded integrator, taken again at each pair
     - the rounded integrator at the edge that enters the trim
   * - integrator through the trim
     - the filter ran in the closed cycles of each pair
     - held from the trim's first edge to the end of its division
   * - start offsets of the pairs
     - 0 to 3
     - -3 to +4 in the order -3, 4, -1, 2, 1, -2, 3, 0
   * - Kp from the trim sum
     - at the edge of the last pair
     - a restoring division over 22 edges, then the lock step
   * - time limits
     - 2048 cycles for pull-in, trim and lock step together, none after a hop
     - the same, and 2048 edges for a hop's relock
   * - table refresh
     - every 256 cycles from the lock, stale above entry 1912
     - every 256 edges of the locked state, each entry's share scaled by
       N_m / N_current and the band slope; past 48 or 207 codes an entry takes
       the next band with the pair's step, or its carry bit's, both moved with
       the drift since calibration, and one
       at band 0 or 31 goes stale below 128 or above 1919 in 8.3 bits
   * - end of calibration
     - the FREQ value taken as a pending hop after N = 15 locked
     - a hop to the FREQ target starts at the last edge of the band step
       measurement after the lock of N = 15, even when that N is 15
   * - lock after a hop
     - stored the entry again
     - the relock declares lock at 64 small readings and stores nothing
   * - register writes
     - taken at their edge and seen by the sequencer one edge later
     - act at the edge that takes them, over the sequencer's own updates
   * - state codes
     - ten, with one code for the locked state
     - the logic's thirteen of the loop control document, Table 7

8. What the model leaves out
----------------------------

The TDC sees only the rising edge of div. When a falling edge of div lies
inside the delay line at a reference edge, during cycle slips of a pull-in,
the line holds a partial code that the model does not give. A code change
carries one first-order response, so the LDO's faster recovery from the step
of ring current at a band change (150 to 300 ns on the bench) and any
settling of the fine DAC count only as far as the hop bench's fit of the
response holds them. The reference and divider floor is in the noise figures
but not in the time-step runs, and the time-step runs' random frequency noise
still takes the fitted white levels and corners.

9. Tests
--------

tests/test_model.py holds the known answers: the closed-loop rows of Table 2
and of the architecture's Table 3; a limit cycle without the sigma-delta whose
12.5 ps peak to peak is derived in the test; the first design's limit cycle
(19 cycles, about 52 ps); the phase step of a hop from the reload latency in
both directions; the hop offset, the ratio of the N and the drift
residue of the copy, the carry bit of a band pair and the step it gives a
pair without its own, and a hop that loads its entry plus the offset; integrals of known densities, the ring's phase noise from the
impulse sensitivity function, white TDC noise through the loop against its
impulse response, and white frequency noise accumulating in the divided edge;
the trim at g/sqrt(3), g and sqrt(3) g; pull-in from +2.6% and -2.6% at every
N; the band search at every N and a search that must fail; and garbled or
missing parameters. The whole file runs in about 5 s.

tests/test_dco_response.py holds the DCO's response and code delay: the
settling time into 0.1 % after a step of 480 to 600 MHz and back with a
first-order response, derived in the test from the cycle means, the sign of
the overshoot in both directions (an undershoot must lie between the old and
the new frequency), reloads that fall where the integrated phase puts them,
two responses that add, the divided edge moved by exactly
delay (f_new - f_old) / f_new by a code delay, and garbled figures.

tests/test_noise_spectra.py holds the measured spectra: log-log
interpolation, exact on power laws and refusing offsets outside the
spectrum, unsorted, non-finite or zero input; the filtered white spectrum of
section 4 through a first-order loop and free running against its analytic
integral, and through the sampled loop against a quadrature, with the fit of
the same spectrum failing; spectra of the fitted shape matching the fitted
lines; the Gamma_dc weighting of the ring's flicker; the bias line kept out of
the total; and the recorded mirror spectra at tt, ss and ff integrating to
more than their fits.

tests/test_measured.py holds the mapping from the bench's figures: each field
against its known value, the mirror and not iref_dco's own noise, the
spectra in their roles, the hop bench's response and the model bench's
failure where the hop bench is missing, every missing or garbled field, an unconfirmed interval rule, and the latency range
up to one reference period. It holds an S written at edge k that sets every
div interval from the div edge just before edge k+1, with no interval that
mixes two counts, both from 0 to 3 and back, and the recorded tt run, whose
hops relock.

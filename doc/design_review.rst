Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
and the first whole loop and the plan revised after it were reviewed again.
Each finding below came with a failing case. Table 1 gives the first review,
Table 2 the second one, Table 3 the review of the first loop, Table 4 the
review of the revised plan, Table 5 the review of the self-calibrating loop,
Table 6 that of the verification plan revised for CI's time limit, Table 7
that of the two-run loop and Table 8 that of the plan for the DCO core's
dynamics, each with the fix and the test or run that covers it. A cover that names a pending row is not built yet and stands in
signoff/pending.

Table 1 lists the findings of the first review.

.. list-table:: Table 1. First review
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bandwidth taken from the proportional crossover: with Ki = Kp/16 the
       sampled loop with one cycle of latency has 4.97 MHz and 1.63 dB.
     - serious
     - Loop designed as a sampled loop with its latency: a = 0.19,
       Ki = Kp/32 or Kp/64, Kp with ten fractional bits and an integrator
       with sixteen (rtl/pll_ctrl.sv).
     - Model bench rows loop_bandwidth_min, loop_bandwidth_max and
       loop_peaking at every corner; pytest known answers of the sampled
       loop (tests/test_model.py).
   * - R2
     - The residual error of the band search saturates the TDC, whose reading
       then takes its sign from the level of div, and the loop runs away.
     - serious
     - Phase-frequency sign detector beside the TDC, compared with the
       middle tap; saturated codes take its sign in pll_ctrl.
     - tdc bench (sign over -12.5 to +12.5 ns and under a frequency error);
       pull-in cases at +-2.6% in the model (tests/test_model.py) and at
       every N and corner in the closed-loop logic bench (row logic_bench).
   * - R3
     - A hop loads the new code before the divider takes the new N, so the
       TDC saturates for 36 to 71 cycles and a search follows.
     - serious
     - S at edge k, band and integrator at edge k+1, lost lock masked for 32
       cycles after a hop; the counters take S at the prescaler edge that
       raises div, so the reload just before edge k+1 takes it
       (circuits/counters.sp). A fine offset at edge k+1 alone, sized from
       N_old, N_new and the trimmed Kp of the new N, cancels the phase step
       that the reload's lead of 25.4 TDC codes leaves (Loop control,
       section 7).
     - tests/test_logic.py (Icarus, crude loop with the reload's lead: S one
       edge before band in a hop from 12 to 15, ``|e|`` within 2 after the
       load); prescaler and model benches (each count is 12 + S for the S
       held at its reload, with S stepped on every div edge); model
       hop_settle at every corner; closed-loop logic bench (hops 12 to 15
       and back, and after a drift, ``|e|`` within 2, row logic_bench).
   * - R4
     - TDC read on the edge that re-samples it, so the latency is 0, 1 or 2
       cycles depending on the clock tree.
     - moderate
     - tdc_q and tdc_lead captured on the falling edge of ref_clk, fine
       registered on the next rising edge.
     - tests/test_logic.py (Icarus: fine answers a TDC step exactly one cycle
       later); the same in the closed loop in the logic bench (row
       logic_bench); flow slack rows (pending).
   * - R5
     - The open-loop search overclocks the tile, and a failing pull-in
       repeats forever.
     - serious
     - The post-divider has a glitch-free stop code (sel = 11); the sequencer
       forces /4 or stop before any search and fails after two losses.
     - postdiv bench (every ratio change and the stop code);
       tests/test_logic.py (Icarus: clk_tile stopped before the band moves
       after a loss of lock, two pull-in time limits fail the calibration);
       closed-loop logic bench (loss at /1 and N = 15 with the tile rate
       checked every cycle, second loss, row logic_bench), both met on the
       corner sets from the recorded model bench runs.
   * - R6
     - Gain trim with the proportional path closed reads 0.23 to 0.62 of g.
     - serious
     - Both paths frozen, code held at the locked code +-D for K cycles.
     - tests/test_logic.py (Icarus, crude loop at g/sqrt(3), g and
       sqrt(3) g: trim sum within 15% of 6144 g, Kp = 1195377/S); closed-loop
       logic bench at the same three gains, a within 15% at every N (row
       logic_bench); model bench (bandwidth and peaking after trim).
   * - R7
     - An integer fine code and an undithered TDC form a limit cycle of about
       52 ps peak to peak.
     - serious
     - First-order sigma-delta on the fractional bits (rtl/pll_ctrl.sv);
       single-inverter TDC stages, tau 30 ps or less at tt.
     - tdc bench (tau_ps); model known answer and jitter rows (pending).
   * - R8
     - Bias and LDO noise through the loop exceed their line of the jitter
       budget.
     - serious
     - RC low-pass on the ring's mirror gate inside dco_core, RC filter on
       vref at the LDO input.
     - .noise of bias, LDO and mirror in the model bench, fed into its jitter estimate.
   * - R9
     - The supply-step split gives 0.25% against 0.2%.
     - moderate
     - vdco 6 mV, iref_dco 0.04%, everything else 0.04%.
     - supply bench (dco_shift_pct with vdco_shift_mv and iref_shift_pct).
   * - R10
     - A FREQ write during calibration or a hop corrupts the stored table.
     - moderate
     - FREQ held as pending and applied once locked.
     - tests/test_logic.py (Icarus: FREQ written at random through a
       calibration, some on consecutive edges, leaves the stored entries of
       an undisturbed run, and the last write is applied); the same cases in
       the closed-loop logic bench (row logic_bench).
   * - R11
     - Full code sweeps cost the whole CI budget.
     - moderate
     - DAC DNL from the codes beside the 8 carries; TDC thresholds by
       bisection.
     - dac and tdc benches; tests/test_measure.py (DNL from carries with a
       swapped bit order, which must fail).
   * - R12
     - A range that ends at 630 MHz on the schematic keeps 8% after
       extraction.
     - moderate
     - The schematic with wire loads covers 440 to 660 MHz at every corner.
     - dco bench at every corner on the schematic; extracted cell (pending,
       layout_dco_core).

Table 2 lists the cases of the second review, which were found by reading
the plan.

.. list-table:: Table 2. Second review
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The first band count starts before the DCO mirror filter (8 us) has
       settled, so the search ends on a band that can't reach 480 MHz.
     - serious
     - Hold the sequencer for 100 us after en_analog; model the bias
       settling in the logic bench's DCO.
     - tests/test_logic.py (Icarus: wait of 4096 cycles, 102 us, before the
       first band trial); bias settling in the logic bench's DCO (pending).
   * - S2
     - Stored entries of the other N go stale as the die warms, so a hop
       saturates and a search follows.
     - serious
     - Shift all four entries by the drift of the current one.
     - tests/test_logic.py (Icarus, crude loop: a drift of 0.2% moves all
       four entries by the same 6 codes).
   * - S3
     - A search after loss of lock at /4 overclocks a tile whose voltage was
       scaled down.
     - serious
     - Stop clk_tile with the spare code sel = 11 through every search.
     - postdiv bench (stop code); tests/test_logic.py (Icarus: sel = 11
       through every search and from reset to the first lock).
   * - S4
     - A sign detector that flips at zero lead reads +6 where -6 is right
       between 0 and 1 tau, a false lock point.
     - serious
     - The sign detector compares ref with the middle tap of the line.
     - tdc bench (q and lead read together over the offset sweep).
   * - S5
     - A pull-in that never locks is never reported, since loss of lock is
       armed only after lock.
     - serious
     - Time limit from the end of a search to lock, counted as a loss of
       lock.
     - tests/test_logic.py (Icarus: a DCO without fine range reaches the
       time limit of 2048 cycles twice and the calibration fails).

Table 3 lists the findings of the review of the first loop, which read the
netlists, benches, measurement code and lock transient of the first loop to
close on transistors at tt, with short runs at the corners and crossings.

.. list-table:: Table 3. Review of the first loop
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Over 12 mismatch samples at tt with a 600 ohm load, vdco spreads from
       1.240 to 1.723 V. Nine samples fall outside 1.45 to 1.55 V and three
       are in dropout, where a 50 mV supply step reaches vdco directly.
     - serious
     - Strong-inversion bias sources of large area, a PMOS-input bandgap
       amplifier of 1,000 um2 a side without lift resistors, an emitter ratio
       of 24 and a larger LDO pair. Matching holds the window, so VTRIM has
       no port yet.
     - Row dco_supply_mismatch of the project's configuration (dac bench, 10
       samples at tt, ss and ff): every value within 1.45 to 1.55 V in the
       whole run of .ci/run on commit 4569f80, ss sample 7 from its recorded
       files read as in Design failures, note 52; fine_dac_mismatch (dac
       bench, 10 samples at tt): pending at 0.901 LSB, its cause the fine
       DAC's mid-scale carry (note 53).
   * - L2
     - At ss, -40 C and 1.71 V the ring reaches 760 MHz on the schematic with
       2 fF on each ring node, against 20 to 40 fF of wiring there, and the
       sink sits 5.7% below its saturated current, so the drawn cell can lose
       the 600 MHz end.
     - serious
     - Wire estimates on the ring nodes and the bank plates, less fixed MIM,
       and a wider sink or ring NMOS so that vn stays at 0.35 V or more at ss
       cold. The ring nodes carry 30 fF and the bank plates their bottom-plate
       capacitance, the ring runs lvt devices at L 0.3 and 0.35, and the
       fixed MIM fell to 276 fF.
     - dco bench at every corner on the schematic with the new estimates;
       ss cold in the crossings run, 794 MHz at band 31 with vn at 0.362 V
       (Crossing corners, section 3); extracted cell (pending,
       layout_dco_core).
   * - L3
     - At the preset that the loop bench's DCO deck chose for 600 MHz, the
       loop's DCO ran at 611 to 630 MHz. The sweeps change code every 4 ns,
       while the LDO takes 150 to 300 ns to recover from a band change and
       the mirror-gate filter about 5 us.
     - serious
     - Band table measured settled and checked with a repeated code; the
       loop's preset taken from the dco bench's functions, with no tuning
       runs on the loop itself.
     - dco bench figure repeat_error_lsb at every corner (pending,
       dco_repeat_error). The loop bench takes its preset from the dco
       bench's functions with no tuning run, and the loop's DCO lay 0.81,
       0.03 and 0.21 LSB from 600 MHz at tt, ss and ff (signoff sim signoff/pll.toml, bench loop, tt, ss and ff, schematic); its reference
       phase still comes from one run of the loop deck (pending,
       loop_start_tuning and dco_deck_vs_loop).
   * - L4
     - The loop bench took 56 to 62 minutes at tt on one core, and the whole
       CI 73 to 84 minutes.
     - moderate
     - Start in lock from settled presets, a 1 ns reference step, a profiled
       and cut deck; the whole CI within 60 minutes on 8 cores.
     - Per-bench wall times in the README: the loop bench started in lock
       took 59.4, 51.0 and 72.6 minutes at tt, ss and ff (signoff sim signoff/pll.toml, bench loop, tt, ss and ff, schematic), against the
       30 aimed at. It now makes the specification's two runs, a short
       transistor run in lock and a settling run with the DCO and divider
       behavioural, and took 46.7, 42.0 and 54.0 minutes at tt, ss and ff
       in the whole run of .ci/run on commit f896acd, which took 115
       minutes (Design failures, note 55). L10 and Q1 in Tables 5 and 6
       took the whole transistor settling run out of CI.
   * - L5
     - Changing overlap_min to pick the largest overlap, or the supply step
       to pick the smallest shift, left every test passing, and the README
       table judged the figures again instead of taking signoff's verdicts.
     - moderate
     - The benches' pure functions moved into clockgen (bands, supply_step,
       counts, readings, ratios and registers) with known answers, both
       orders where a worst is picked and garbled input; the README table
       built from signoff's report and values.
     - pytest: tests/test_bands.py, test_supply_step.py, test_counts.py,
       test_readings.py, test_ratios.py, test_registers.py and
       test_results.py.
   * - L6
     - The loop bench's DCO and TDC decks drove the codes from ideal sources
       and left q unloaded, the prescaler deck fed the ring from an ideal
       vdco and iref, and vdco_v was a mean that held a start-up overshoot.
     - moderate
     - Kit drivers on every input, next-stage loads on every output, and the
       worst settled vdco in place of a mean.
     - The benches themselves. The dco, dac, supply and prescaler decks take
       their codes through kit cells and load dco with the next stages'
       first inverters, and the dac and dco benches print a settled vdco.
       The loop bench measures its preset through the dco bench's deck and
       its TDC figures through the tdc bench's deck, and has no decks of its
       own with ideal code sources.
   * - L7
     - At a crossing corner with a phase step of the other sign, the edge
       offset drifted 3.9 ps a cycle past the TDC's range with e saturated,
       and phase_pp_ps still read 74 ps against 150.
     - serious
     - Start from a settled oscillating state; fail unless every reading of
       the judged window lies inside the line (abs(e) <= 2) and the offset
       shows no trend.
     - pytest known answers of the lock check on a drifting record (clockgen
       lock check tests); the loop bench's own check, met at tt, ss and ff
       with every judged reading within abs(e) <= 1 and trends of -15.8,
       -2.3 and -7.5 ps (signoff sim signoff/pll.toml, bench loop, tt, ss and ff, schematic).

Table 4 lists the findings of the review of the revised plan, which were
worked through with a difference equation of the plan's own loop and the
first loop's lock transient.

.. list-table:: Table 4. Review of the revised plan
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - After a 1 ns step the saturated proportional path corrects about
       28.5 ps a cycle, so cycles 21 to 40 span 369 ps against 150.
     - serious
     - A saturated reading is weighted twice in the proportional path only
       (Loop control, section 3), and the model copies it.
     - Loop bench phase_pp_ps over the last 20 of 75 cycles after the step:
       18.6, 16.2 and 15.7 ps at tt, ss and ff on the whole transistor loop
       (signoff sim signoff/pll.toml, bench loop, tt, ss and ff, schematic),
       and 40.4, 55.9 and 34.4 ps on the settling run that now takes its
       place (whole run of .ci/run on commit f896acd, bench loop; Design
       failures, note 55).
   * - P2
     - A preset from the block decks, 2 to 5% off, is 60 to 150 fine LSBs
       away, so the run never reaches lock.
     - serious
     - The disagreement removed as under L3, and the loop bench fails unless
       abs(e) <= 2 before the step.
     - Loop bench preset_error_lsb (0.81, 0.03 and 0.21 at tt, ss and ff)
       and its check before the step, met with abs(e) <= 1 (signoff sim signoff/pll.toml, bench loop, tt, ss and ff, schematic); the decks
       differ by 1.03 to 1.74 LSB at tt and ss in the whole runs of commits
       153d441 and 4569f80 (pending, dco_deck_vs_loop), and the model now
       starts from the loop's own frequency.
   * - P3
     - A ten-cycle fallback run cannot give the 40-cycle comparison, so
       model_agreement would stay pending.
     - serious
     - The transistor step run is kept at every corner, with the corners in
       parallel from the start of CI and the deck profiled and cut.
     - Per-bench times in the README (Table 5); row
       lock_corners met at tt, ss and ff; model_agreement 15.5, 18.2 and
       9.4% of the step (signoff sim signoff/pll.toml, bench loop, tt, ss
       and ff, schematic, commit a136a78), then 15.7, 22.1 and 11.8% in the
       whole run of .ci/run on commit 153d441; with the model started from
       the loop's own preset frequency, 3.5 and 8.7% at tt and ss in the
       whole run of commit 4569f80 and 16.8% at ff from the run of 153d441
       judged again (Design failures, note 51). The step run on transistors
       then took too long for the budget, and the bench now compares the
       model with the settling run over 40 cycles (2.5, 4.1 and 1.4 %) and
       with a four-cycle transistor run after the step (2.6, 4.6 and 1.7 %)
       in the whole run of .ci/run on commit f896acd (Design failures, note
       55). Q1 in Table 6 replaced this fix, which the CI limit no longer
       allows: the model meets the transistors over the 10 cycles after a
       step of the loop bench, and over 40 cycles in make loop-long.
   * - P4
     - VTRIM was only a register, so no port carried it and a trim written
       after calibration moved the DCO by up to 5.4%.
     - serious
     - VTRIM register and vtrim[3:0] output of pll_ctrl, reset to mid-code;
       a write while en_analog is high restarts calibration from the wait
       (Loop control, section 8). Matching alone now holds vdco, so the LDO
       has no trim port.
     - Row dco_supply_mismatch without trim; the closed-loop
       logic bench's case of a VTRIM write (row logic_bench).
   * - P5
     - sel reset to /4, so during the 100 us wait the tile received the
       open-loop DCO divided by 4, up to 200 MHz for a tile at 120 MHz.
     - moderate
     - sel resets to the stop code and holds it until the first lock.
     - Logic reset test (logic bench, row logic_reset); tests/test_logic.py
       (Icarus: sel = 11 from reset to the first lock); the same case in the
       closed-loop logic bench (row logic_bench).
   * - P6
     - With the sigma-delta on, comparing the change of fine with -sign(e)
       gave the wrong sign in 116 of 565 cycles in lock.
     - moderate
     - The correction is judged by fine against the locked code.
     - pytest known answers of the sign measure (clockgen correction sign
       tests); loop bench row lock_correction_sign, 0 wrong of 19, 14 and 20
       judged cycles at tt, ss and ff (signoff sim signoff/pll.toml, bench loop, tt, ss and ff, schematic).

Table 5 lists the findings of the review of the self-calibrating loop, which
read its circuits and benches and ran a hop's code change on the project's
own bias, ldo and dco_core cells.

.. list-table:: Table 5. Review of the self-calibrating loop
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L8
     - A hop's band change at tt (band 10, fine 141 to band 18, fine 109)
       kicks the mirror gate 0.93 mV, which decays over about 6 us, so the
       DCO runs 0.30 to 0.62% fast for microseconds. The same memory gives
       the dco bench's repeat errors of 0.6 to 6.1 LSB and the decks'
       disagreement of 1 to 2.3 LSB.
     - serious
     - A current reference without that memory (more gate capacitance with a
       smaller resistor, cascodes that keep vn and the band drains off the
       sinks' gates), within 0.05% of the settled frequency 300 ns after a
       hop's code change; what remains goes into the model's DCO.
     - The mirror gate's filter is 246 pF (a MOS capacitor under the MIM)
       with 22 kohm (Design failures, note 62). The project's row
       dco_hop_response at tt, ss and ff, read by the model bench over 300 ns
       to 1.1 us; the hop bench of its own over 2.2 us (make hop) read 0.042,
       0.048 and 0.038 % (commit bbb58d9, the document DCO core). The
       model's DCO carries the measured response, and hop_settle includes
       it. The dco bench prints repeat_error_lsb and the loop bench
       decks_apart_lsb; both stand in signoff/pending (dco_repeat_error,
       dco_deck_vs_loop) with their new causes: the dco bench's reading
       inside the ring's start (Design failures, note 64), and a solver
       shunt in the loop deck, now removed (note 67), after which the decks
       lie 0.5 to 0.7 LSB apart.
   * - L9
     - At tt the bias and mirror line carries 7.2 ps of the model's 8.7 ps,
       against the 3 ps of the budget, through the 480 kohm gate resistor.
     - serious
     - About 140 pF of gate capacitance with about 38 kohm keeps the 30 kHz
       corner and cuts the kick and the resistor's jitter.
     - The model bench prints the bias and mirror line apart
       (jitter_mirror_ps). It reads 9.6 to 9.7 ps at tt with the mended
       filter as with the former one, so the resistor does not set it; the
       line stands in signoff/pending (jitter_mirror_line). The jitter row
       itself is met at every corner.
   * - L10
     - CI took 100 minutes on 8 cores, and the next submission passed the
       120-minute limit: the loop's corners started 25 minutes in, its 1 ns
       step needed 75 cycles on transistors, and the vdco row ran 30
       frequency sweeps of the dac bench.
     - serious
     - Loop rows first in the locked limits, the specification's two runs in
       CI (Q1), the whole transistor settling run as make loop-long, the
       vdco row on a short operating-point bench, and each bench's minutes
       set with margin.
     - Per-bench times and the whole run's time in the README (Table 5),
       from the whole run of .ci/run on commit 34c9bb1: 47.8 minutes, with
       the loop bench at ff 29.8 minutes (the run of commit 35cd672 took
       52.4, Design failures, note 69).
   * - L11
     - From the operating point, one of four cycles with a divided edge 1 ns
       late read as leading at ss, and all four did at one crossing corner.
     - moderate
     - Clear the sign detector with the logic's reset or when the loop
       closes.
     - The logic's tdc_clear ends on the reference's falling edge (the
       document Loop control); the tdc bench's clear_sign_errors and
       sign_power_up_errors read 0 at tt, ss and ff (commit 8dabc98); the
       release's latest time stands in signoff/pending
       (tdc_clear_release).
   * - L12
     - The model takes the mirror's noise as W (1 + fc / f), but the measured
       density falls as filtered white noise, 46 times above the fit at
       10 kHz, so the jitter at tt is about 11 ps rather than 8.7.
     - serious
     - Integrate the measured spectra of the ring, vdco, bias and mirror as
       the benches give them.
     - The model integrates the measured spectra interpolated in log-log;
       a known answer of a filtered white spectrum through the loop, which
       the fitted form fails (tests/test_noise_spectra.py); the jitter row
       at tt, ss and ff.

Table 6 lists the findings of the review of the verification plan as revised
for CI's time limit.

.. list-table:: Table 6. Review of the verification plan revised for CI
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - At tt with an exact preset and a step of 16 TDC steps, the offset
       moves 2.0 to 3.5 ps a cycle away from the lock point over cycles 9 to
       20 and settles only after 43 to 56 cycles, so a short transistor run
       cannot judge settling.
     - serious
     - The specification's two runs. The settle bench judges the last 20 of
       75 cycles after a 1 ns phase error with the DCO and divider
       behavioural, and the loop bench runs on transistors from lock, 8
       cycles, a step of 16 TDC steps and 10 cycles. The whole transistor
       settling run is make loop-long.
     - Rows lock_settling, lock_typical, lock_corners, lock_count,
       lock_correction_sign and model_agreement at tt, ss and ff (signoff
       sim, benches settle and loop, commit 30e3f39; model_agreement misses
       at ff, pending);
       make loop-long at tt, ss and ff (README).
   * - Q2
     - One LSB between the loop's DCO and the dco deck moves the edge 6.7 ps
       a cycle, 15 to 16.5% of a 0.4 ns step by cycle 7, when the model
       takes the dco deck as exact.
     - serious
     - The model starts from the transistor run's own state before the step,
       its edge offset and its DCO frequency from the divided edges.
     - model_agreement at tt, ss and ff (commit 30e3f39, missed at ff,
       pending); pytest known answers of the
       run's state (clockgen loop check tests); decks_apart_lsb printed.
   * - Q3
     - With the loop holding three cores for 30 minutes, CI needs about 49
       minutes with perfect packing, and a loop corner with 11 minutes of
       block figures passes signoff's default time-out of 30 minutes.
     - moderate
     - The vdco row on a short bench, each bench's minutes set with margin.
     - Per-bench times in the README (Table 5); the loop bench at ff took
       29.8 minutes and the whole run 47.8 (whole run of .ci/run on commit
       34c9bb1).

Table 7 lists the findings of the review of the two-run loop, which read its
benches and ran a whole .ci/run on a clean clone of commit a7a0ee2.

.. list-table:: Table 7. Review of the two-run loop
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L13
     - With a first-order response of 0.6 % decaying over 6 us on the
       model's DCO, the hop from N = 12 to 15 and back does not relock at two
       of three corners and falls back to a band search.
     - serious
     - The mended current reference (L8); the model's DCO carries the
       measured response; a hop that searches fails the model's run.
     - hop_settle at tt, ss and ff with the measured response (model
       bench); logic bench hop cases with the mended response and with
       0.2 % decaying over 6 us at each corner, all relocking without a
       search (signoff sim signoff/pll.toml, bench logic).
   * - L14
     - fine_dac_mismatch read 0.901 LSB at tt sample 3, and model_agreement
       23.0 % at ff, where each 127 to 128 change left the divided edge 30
       to 45 ps short of the static gain.
     - serious
     - The carry took about 70 to 90 fC from vn, by charge sharing and by
       a short through both switches of a bit (Design failures, note 65).
       Each unit now feeds a pair of PMOS switches that serve as its
       cascode, with drivers scaled by weight; the weights stay binary.
     - fine_dac_mismatch at tt over ten samples, 0.19 to 0.40 LSB, and
       model_agreement 2.1, 7.9 and 11.5 % at tt, ss and ff (whole run of
       .ci/run on commit 367d14c); ten samples at ss and at ff, 0.10 to
       0.46 LSB (signoff sim, bench dac, commit a2e1ef4); a 127 to 128
       toggle at ff now jumps -1.2 to +1.0 ps (the document Fine DAC).
   * - L15
     - The pending row loop_corners_first said that signoff starts the
       loop's corners late, while a whole run showed them started first.
     - moderate
     - Row removed.
     - Per-bench start times of the whole run in the README.
   * - L16
     - The README's results table came from an earlier commit's run and had
       no lock_settling row.
     - moderate
     - Table rebuilt by doc/results.py from a whole run of the present
       benches.
     - README Table 2, built from the whole run of .ci/run on commit
       35cd672, naming the bench of each row.
   * - L17
     - The model started at the step's edge runs away after a step that
       makes the divided edge lag, because its detector starts as if the
       reference edge had not come.
     - serious
     - The model's detector starts in the state that the start offset
       implies.
     - pytest known answers: steps of +0.4 and -0.4 ns at the first and the
       fourth edge recover in mirror image within two TDC codes
       (tests/test_detector.py).
   * - L18
     - prescaler_leakage_equation was judged at ff alone, while the
       prescaler bench measured lower limits at tt and ss at 125 °C, with
       ratios of 4.81 and 9.76.
     - moderate
     - The row holds at 125 °C at every corner. The cause at ss is charge
       shared from p2 into g2 (Design failures, note 66); attempt 1, a
       keeper on g2, broke the edge equation at ss -40 °C and is not in the
       circuit.
     - The row at tt, ss and ff at 125 °C; the miss at ss in
       signoff/pending with its attempt.

Table 8 lists the findings of the review of the plan for the DCO core's
dynamics.

.. list-table:: Table 8. Review of the plan for the DCO core's dynamics
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ff a trim pair runs the phase 0 to 11 g codes above the lock point
       with 5.4 codes of line there, so the trim reads the TDC saturated and
       under-reads g; at 1.5 times the fine gain the bandwidth reaches
       2.62 MHz.
     - serious
     - The excursion is centred on the lock point, and a pair with a
       saturated reading is void and repeated with its offset halved, in
       pll_ctrl and the model's copy.
     - pytest known answers at ff with the fine gain at 1.0, 1.3 and 1.5
       times, a within 10 % and no saturated reading used
       (tests/test_trim.py); the same cases in the logic bench. With the
       trim of 32 pairs on a ladder of excursions the case of g over the
       square root of 3 lands within 4.8 % at tt with noise seeds 1 to 3
       (model, the document Design failures, note 70).
   * - D2
     - A clear of the sign detector that ends on the rising edge reads any
       lag longer than the logic's clock-to-output as a lead.
     - serious
     - tdc_clear ends on the falling edge after the TDC is captured, and
       the two samples around it are skipped; the model's detector starts
       the same way.
     - tdc bench at tt, ss and ff (clear_sign_errors 0, divided edge at
       -12 to +12 ns); pytest known answers of the model's detector; the
       settling run from a 1 ns lag (make settle-lag) at tt, ss and ff
       settled with phase_pp_ps of 38.9, 34.6 and 30.9 ps and every reading
       of the first cycles a lag (signoff sim signoff/pll.toml settle,
       SETTLE_FROM=lag, schematic TDC, commit 73a47a8; README).
   * - D3
     - The hop offset left out about 0.67 ns of code path delay, so the
       first two readings after a hop saturate.
     - moderate
     - The offset counts the reload lead and a code delay; the model holds
       the old codes for the delay measured at its corner.
     - The model bench's hop_settle with the measured code delay at each
       corner. The logic's CODE_DELAY is now 36.0 codes, from the hop deck's
       1.30, 1.17 and 0.70 ns at tt, ss and ff (52.7, 36.1 and 36.0 codes;
       the document Loop control), with pytest known answers of the
       offsets and the logic bench's hop cases at every corner.
   * - D4
     - 140 pF with 38 kohm keeps 95 % of the kick 300 ns after a change,
       about 0.055 % at ff and at ss -40 °C.
     - moderate
     - 246 pF with 22 kohm.
     - dco_hop_response at tt, ss and ff; the code-change bench at the
       crossings is not run yet (pending, dco_hop_response).
   * - D5
     - A tile calibrated at 27 °C and warmed to 85 °C loses lock at a rail,
       and its entries go stale.
     - serious
     - Band handover in lock; entries follow the drift by N ratio and band
       slope, and step bands by measured steps, or their carry bit's.
     - Row logic_drift, met on the drawn cell's band table with each band
       moved by its own drift (notes 77, 78).

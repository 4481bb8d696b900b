Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below came with a failing case. Table 1 gives the first review,
Table 2 the second one, with the fix and the test or run that covers it. A
cover that names a pending row is not built yet and stands in signoff/pending.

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
       loop_peaking (pending, model not built).
   * - R2
     - The residual error of the band search saturates the TDC, whose reading
       then takes its sign from the level of div, and the loop runs away.
     - serious
     - Phase-frequency sign detector beside the TDC, compared with the
       middle tap; saturated codes take its sign in pll_ctrl.
     - tdc bench (sign over -12.5 to +12.5 ns and under a frequency error);
       pull-in cases at +-2.6% in the model and logic benches (pending).
   * - R3
     - A hop loads the new code before the divider takes the new N, so the
       TDC saturates for 36 to 71 cycles and a search follows.
     - serious
     - S at edge k, band and integrator at edge k+1, lost lock masked for 32
       cycles after a hop.
     - tests/test_logic.py (Icarus, crude loop: S one edge before band in a
       hop from 12 to 15, |e| within 2 after the load); model hop_settle
       (pending).
   * - R4
     - TDC read on the edge that re-samples it, so the latency is 0, 1 or 2
       cycles depending on the clock tree.
     - moderate
     - tdc_q and tdc_lead captured on the falling edge of ref_clk, fine
       registered on the next rising edge.
     - tests/test_logic.py (Icarus: fine answers a TDC step exactly one cycle
       later); flow slack rows (pending).
   * - R5
     - The open-loop search overclocks the tile, and a failing pull-in
       repeats forever.
     - serious
     - The post-divider has a glitch-free stop code (sel = 11); the sequencer
       forces /4 or stop before any search and fails after two losses.
     - postdiv bench (every ratio change and the stop code);
       tests/test_logic.py (Icarus: clk_tile stopped before the band moves
       after a loss of lock, two pull-in time limits fail the calibration);
       logic bench around the model (pending).
   * - R6
     - Gain trim with the proportional path closed reads 0.23 to 0.62 of g.
     - serious
     - Both paths frozen, code held at the locked code +-D for K cycles.
     - tests/test_logic.py (Icarus, crude loop at g/sqrt(3), g and
       sqrt(3) g: trim sum within 15% of 256 g, Kp = 49807/S); model bench
       (pending).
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
     - .noise of bias, LDO and mirror in the model bench (pending).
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
       the logic bench around the model (pending).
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

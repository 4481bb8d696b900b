//------------------------------------------------------------------------------
// calibration_tb.sv  Calibration, drift, hop and loss of lock on a crude loop
//------------------------------------------------------------------------------
`timescale 1ps/1ps
module calibration_tb;

  localparam int  PERIOD     = 25000;
  localparam int  CLOCK_TO_Q = 300;
  localparam real T_REF      = 25e-9;
  localparam real F_REF      = 40e6;

  // crude DCO, divider and TDC
  localparam real F_LOW  = 350e6;    // band 0 at mid code
  localparam real STEP   = 1.03;     // band to band
  localparam real K_FINE = 3.3e-4;   // relative frequency a fine LSB at F_FINE
  localparam real F_FINE = 540e6;    // a fine LSB adds K_FINE F_FINE in every band
  localparam real TAU    = 30e-12;
  localparam real RELOAD = 25.4 * TAU;  // reload to the next reference edge
  localparam real DELAY  = 27.1 * TAU;  // reference edge to the new code at the DCO

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [11:0] tdc_q = 12'b000000111111;
  logic        tdc_lead = 1'b1;
  logic        div8 = 1'b0;
  logic [3:0]  cfg_addr = '0;
  logic [15:0] cfg_wdata = '0;
  logic        cfg_we = 1'b0;
  logic [15:0] cfg_rdata;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic [1:0]  s, sel;
  logic        en_analog, locked;
  logic [3:0]  vtrim;

  pll_ctrl dut (
    .ref_clk, .rst_n, .tdc_q, .tdc_lead, .div8,
    .cfg_addr, .cfg_wdata, .cfg_we, .cfg_rdata,
    .band, .fine, .s, .sel, .en_analog, .locked, .vtrim
  );

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  //----------------------------------------------------------------------------
  // loop plant, one reference cycle at a time
  //----------------------------------------------------------------------------
  // The divider takes S one cycle after the logic sets it, as the counters
  // take it at their reload; band and fine act in the cycle that follows
  // their edge. The reload comes RELOAD before that edge and the new code
  // reaches the DCO DELAY after it, so the first divided edge at the new N is
  // late by (RELOAD + DELAY) (1 - f_old / f_new). The sign detector keeps its
  // sign over a slip of one period.
  real drift = 0.0;              // relative DCO drift
  real f_reload = 0.0;           // DCO frequency over the reload, once
  real k_fine = K_FINE;
  real theta = 0.0;              // divided edge ahead of ref, seconds
  real div8_phase = 0.0;         // cycles of div8
  int  band_now = 16, fine_now = 128, n_now = 15, n_next = 15;
  int  reading;                  // e that the TDC gives at the last edge

  function automatic real dco(input int band_code, input int fine_code);
    return (F_LOW * STEP ** band_code + k_fine * F_FINE * (fine_code - 128)) * (1.0 + drift);
  endfunction

  always @(posedge ref_clk) begin
    real f, x;
    int  ones;
    f = dco(band_now, fine_now);
    theta = theta + T_REF * (f / (n_now * F_REF) - 1.0);
    if (f_reload > 0.0) theta = theta - (RELOAD + DELAY) * (1.0 - f_reload / f);
    f_reload = n_next != n_now ? f : 0.0;
    if (theta > T_REF) theta = T_REF;
    if (theta < -T_REF) theta = -T_REF;
    div8_phase = div8_phase + T_REF * f / (8.0 * n_now);
    div8_phase = div8_phase - $floor(div8_phase);

    x = theta / TAU;
    if (x < 0.0)       ones = 0;
    else if (x >= 12.0) ones = 12;
    else               ones = $rtoi($floor(x));
    reading = ones == 0 ? -6 : ones == 12 ? 6 : ones - 6;

    n_now = n_next;
    #1;
    band_now = band;
    fine_now = fine;
    n_next   = 12 + s;
    #(CLOCK_TO_Q - 1);
    tdc_q    = 12'((1 << ones) - 1);
    tdc_lead = x >= 6.0;
    #7000;
    div8 = div8_phase < 0.5;
  end

  //----------------------------------------------------------------------------
  // register bus
  //----------------------------------------------------------------------------
  task automatic write(input logic [3:0] addr, input logic [15:0] data);
    @(negedge ref_clk);
    cfg_addr  = addr;
    cfg_wdata = data;
    cfg_we    = 1'b1;
    @(negedge ref_clk);
    cfg_we    = 1'b0;
    cfg_addr  = 4'd2;
  endtask

  // two words on consecutive edges
  task automatic write_pair(input logic [3:0] addr, input logic [15:0] first, input logic [15:0] second);
    @(negedge ref_clk);
    cfg_addr  = addr;
    cfg_wdata = first;
    cfg_we    = 1'b1;
    @(negedge ref_clk);
    cfg_wdata = second;
    @(negedge ref_clk);
    cfg_we    = 1'b0;
    cfg_addr  = 4'd2;
  endtask

  task automatic read(input logic [3:0] addr, output logic [15:0] data);
    @(negedge ref_clk);
    cfg_addr = addr;
    #1 data = cfg_rdata;
    cfg_addr = 4'd2;
  endtask

  //----------------------------------------------------------------------------
  // checks
  //----------------------------------------------------------------------------
  int failures = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  localparam logic [3:0] WAIT = 4'd3, SEARCH = 4'd4, PULLIN = 4'd5, TRIM = 4'd6, LOCK = 4'd7,
                         HOP = 4'd8, RELOCK = 4'd9, TRACK = 4'd10, FAILED = 4'd11;

  // state history
  int  cycle = 0, wait_cycles = 0, first_band_move = -1, enable_cycle = -1;
  int  searched [4];
  int  pulled [4], trimmed [4], lock_steps [4];
  bit  tile_ran_before_lock = 1'b0, seen_lock = 1'b0;
  bit  sel_open_in_search = 1'b0;
  logic [3:0] state_last = 4'd0;

  always @(negedge ref_clk) begin
    cycle++;
    if (en_analog && enable_cycle < 0) enable_cycle = cycle;
    if (dut.state == WAIT) wait_cycles++;
    if (first_band_move < 0 && enable_cycle >= 0 && (band !== 5'd16 || fine !== 8'd128)) first_band_move = cycle;
    if (dut.state == SEARCH && state_last != SEARCH) searched[s]++;
    if (dut.state == PULLIN && state_last != PULLIN) pulled[s]++;
    if (dut.state == TRIM && state_last != TRIM) trimmed[s]++;
    if (dut.state == LOCK && state_last != LOCK) lock_steps[s]++;
    if (dut.state == SEARCH && sel !== 2'b11) sel_open_in_search = 1'b1;
    if (locked) seen_lock = 1'b1;
    if (!seen_lock && sel !== 2'b11) tile_ran_before_lock = 1'b1;
    state_last = dut.state;
  end

  task wait_state(input logic [3:0] wanted, input int limit);
    int waited;
    waited = 0;
    while (dut.state != wanted && waited < limit) begin
      @(negedge ref_clk);
      waited++;
    end
    check(dut.state == wanted, $sformatf("state %0d not reached in %0d cycles", wanted, limit));
  endtask

  function automatic int expected_band(input int n);
    int  best = 0;
    real best_error = 1.0e9;
    for (int b = 0; b < 32; b++) begin
      real error;
      error = dco(b, 128) / (n * F_REF) - 1.0;
      if (error < 0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = b;
      end
    end
    return best;
  endfunction

  //----------------------------------------------------------------------------
  // scenarios
  //----------------------------------------------------------------------------
  logic [15:0] word, trim, status, entries [4], entries_after [4];
  logic [3:0]  expected_freq = 4'b0000;
  int          storm_writes = 0, current;
  bit          storming;
  logic [3:0]  first, second;
  int          hop_edge, band_edge, relock, worst_after_hop;
  int          moved [4];
  real         scaled_move;
  real         g, trim_expected;

  task calibrate_and_hop();
    for (int n = 0; n < 4; n++) begin
      searched[n] = 0; pulled[n] = 0; trimmed[n] = 0; lock_steps[n] = 0;
    end

    // enable with calibration
    write(4'd0, 16'h0003);

    if ($test$plusargs("freq_storm")) begin
      // FREQ at random through the calibration, some one or two cycles apart
      storming = 1'b1;
      while (storming) begin
        repeat (100 + $urandom % 900) @(negedge ref_clk);
        storming = !dut.cal_done && !(s == 2'd3 && (dut.state == TRIM || dut.state == LOCK));
        if (storming) begin
          first  = {2'($urandom % 3), 2'($urandom % 3)};
          second = {2'($urandom % 3), 2'($urandom % 3)};
          case ($urandom % 3)
            0: write(4'd1, {12'd0, first});
            1: write_pair(4'd1, {12'd0, first}, {12'd0, second});
            default: begin
              write(4'd1, {12'd0, first});
              write(4'd1, {12'd0, second});
            end
          endcase
          expected_freq = cfg_wdata[3:0];
          storm_writes++;
          read(4'd2, status);
          check(status[2] && s == dut.current, "FREQ write not held as pending");
        end
      end
      $display("storm_writes = %0d", storm_writes);
    end else begin
      // FREQ written twice during the search at N = 13; the last one wins
      wait_state(SEARCH, 5000);
      while (s != 2'd1) @(negedge ref_clk);
      repeat (700) @(negedge ref_clk);
      write(4'd1, {12'd0, 2'b01, 2'd1});
      write(4'd1, {12'd0, 2'b00, 2'd0});
      read(4'd2, status);
      check(status[2], "hop pending not shown during calibration");
      check(s == 2'd1, "FREQ changed S during the search");
    end

    wait_state(TRACK, 80000);
    current = s;
    $display("wait_cycles = %0d", wait_cycles);
    $display("first_band_move_cycle = %0d", first_band_move - enable_cycle);
    for (int n = 0; n < 4; n++)
      $display("N = %0d: searches %0d, pull-ins %0d, trims %0d, lock steps %0d",
               12 + n, searched[n], pulled[n], trimmed[n], lock_steps[n]);
    check(wait_cycles >= 4096, "wait shorter than 4096 cycles");
    check(first_band_move - enable_cycle >= 4096, "band moved before the end of the wait");
    for (int n = 0; n < 4; n++)
      check(searched[n] >= 1 && pulled[n] >= 1 && trimmed[n] >= 1 && lock_steps[n] >= 1,
            $sformatf("N = %0d missed a step", 12 + n));
    check(!sel_open_in_search, "clk_tile ran during a search");
    check(!tile_ran_before_lock, "clk_tile ran before the first lock");
    check({sel, s} == expected_freq, "last FREQ write not applied after calibration");
    read(4'd2, status);
    check(status[3] && !status[4] && !status[1] && !status[2], $sformatf("status %h after calibration", status));

    // stored bands and the trim
    for (int n = 0; n < 4; n++) begin
      read(4'd5 + 4'(n), entries[n]);
      $display("TABLE%0d: band %0d (nearest %0d), integrator %0.3f", n, entries[n][15:11],
               expected_band(12 + n), entries[n][10:0] / 8.0);
      check(entries[n][15:11] - expected_band(12 + n) <= 1 && expected_band(12 + n) - entries[n][15:11] <= 1,
            $sformatf("TABLE%0d band %0d, nearest %0d", n, entries[n][15:11], expected_band(12 + n)));
    end
    read(4'd10, trim);
    g = T_REF * k_fine * F_FINE / (15 * F_REF) / TAU;
    trim_expected = 6144.0 * g;
    $display("trim_sum = %0d (6144 g = %0.1f)", $signed(trim), trim_expected);
    check($signed(trim) > 0.85 * trim_expected && $signed(trim) < 1.15 * trim_expected, "trim sum off 6144 g");

    // drift: every entry follows the current one, scaled by N_n / N_current
    // and by the band slope of a DCO running faster, 1 + 45 (b_n - b_current)
    // / 1024, from the second refresh after the relock, as the first carries
    // nothing
    repeat (300) @(negedge ref_clk);
    for (int n = 0; n < 4; n++) read(4'd5 + 4'(n), entries[n]);
    drift = 0.002;
    repeat (6000) @(negedge ref_clk);
    for (int n = 0; n < 4; n++) read(4'd5 + 4'(n), entries_after[n]);
    for (int n = 0; n < 4; n++)
      moved[n] = $signed({1'b0, entries_after[n][10:0]}) - $signed({1'b0, entries[n][10:0]});
    for (int n = 0; n < 4; n++) begin
      scaled_move = moved[current] * real'(12 + n) / real'(12 + current)
                    * (1.0 + 45.0 * (real'(entries[n][15:11]) - real'(entries[current][15:11])) / 1024.0);
      $display("TABLE%0d moved by %0.3f, %0.3f scaled from the current entry", n, moved[n] / 8.0, scaled_move / 8.0);
      check(moved[n] - scaled_move <= 8.0 && scaled_move - moved[n] <= 8.0,
            $sformatf("TABLE%0d did not move with the current entry", n));
    end
    // 0.002 fast is 0.002 N F_REF / (K_FINE F_FINE) codes low, 5.4 at N = 12
    check(moved[current] < -4.0 * 0.002 * (12 + current) * F_REF / (k_fine * F_FINE),
          "current entry did not follow the drift by half its codes");

    // hop from 12 to 15
    write(4'd1, {12'd0, 2'b00, 2'd3});
    hop_edge = -1;
    band_edge = -1;
    for (int k = 0; k < 4; k++) begin
      @(posedge ref_clk);
      #2;
      if (hop_edge < 0 && s == 2'd3) hop_edge = k;
      if (band_edge < 0 && band == entries_after[3][15:11]) band_edge = k;
    end
    $display("hop: S at edge %0d, band at edge %0d", hop_edge, band_edge);
    check(band_edge == hop_edge + 1, "band did not follow S by one edge");
    relock = 0;
    worst_after_hop = 0;
    while (!locked && relock < 3000) begin
      @(negedge ref_clk);
      relock++;
      if (relock > 2 && (reading > worst_after_hop || -reading > worst_after_hop))
        worst_after_hop = reading < 0 ? -reading : reading;
    end
    $display("hop_relock_cycles = %0d, worst |e| after the load = %0d", relock, worst_after_hop);
    check(locked && relock < 200, "no lock within 200 cycles of the hop");
    check(worst_after_hop <= 2, "hop left |e| above 2");
    read(4'd2, status);
    check(!status[1], "loss of lock during the hop");

    // TRIM holds the sum of N = 15, the last trimmed
    read(4'd4, word);
    $display("kp = %0d at N = 15 (1195377 / S = %0.2f)", word[12:0], 1195377.0 / $signed(trim));
    check(word[12:0] == $rtoi($floor(1195377.0 / $signed(trim) + 0.5)), "Kp is not 1195377 / S rounded");
  endtask

  task lose_lock();
    // a step of 3 % drives the TDC to saturation
    int stopped_at, moved_at;
    logic [4:0] locked_band;
    stopped_at = -1;
    moved_at = -1;
    locked_band = band;
    drift = drift + 0.03;
    for (int k = 0; k < 200; k++) begin
      @(negedge ref_clk);
      if (stopped_at < 0 && sel == 2'b11) stopped_at = k;
      if (moved_at < 0 && band != locked_band) moved_at = k;
    end
    read(4'd2, status);
    check(status[1], "loss of lock not shown");
    check(stopped_at >= 0, "clk_tile not stopped after loss of lock");
    check(moved_at < 0 || moved_at > stopped_at, "band moved before clk_tile stopped");
    wait_state(TRACK, 20000);
    check(sel == 2'b00 && locked, "tile not restarted after the new search");
  endtask

  task pull_in_times_out();
    // a DCO with no fine range never reaches lock: two time limits fail it
    k_fine = 0.0;
    drift = 0.006;
    write(4'd0, 16'h0003);
    wait_state(FAILED, 40000);
    read(4'd2, status);
    $display("status after two time limits = %h", status);
    check(status[4] && status[1], "two pull-in time limits did not fail the calibration");
    check(band == 5'd0 && fine == 8'd0 && sel == 2'b11, "DCO not parked after the failure");
  endtask

  task hop_to_stale_entry();
    // A slow drift takes one other entry past 239, which marks it. Entry n
    // moves by the current one's drift times N_n / N_current. Any entry
    // below band 31 would take the next band at 223 instead, so the chosen
    // entry is moved to band 31 first.
    int  highest, searches_before;
    real shift, reach;
    highest = -1;
    shift = 1.0e9;
    for (int n = 0; n < 4; n++) read(4'd5 + 4'(n), entries[n]);
    for (int n = 0; n < 4; n++) begin
      reach = (246.0 - entries[n][10:0] / 8.0) * real'(12 + current) / real'(12 + n);
      if (n != current && reach < shift) begin
        shift = reach;
        highest = n;
      end
    end
    check(entries[current][10:0] / 8.0 + shift < 230.0, "no entry can be made stale with the current one in range");
    @(negedge ref_clk);
    dut.table_band[highest] = 5'd31;
    for (int k = 0; k < 400; k++) begin
      drift = drift - shift * k_fine * F_FINE / ((12 + current) * F_REF) / 400.0;
      repeat (100) @(negedge ref_clk);
    end
    read(4'd2, status);
    $display("stale: TABLE%0d, status %h", highest, status);
    check(status[5] && locked, "no entry marked stale");

    searches_before = searched[highest];
    write(4'd1, {12'd0, 2'b00, 2'(highest)});
    repeat (2) @(negedge ref_clk);
    check(dut.state == SEARCH && sel == 2'b11, "hop to a stale entry did not search with clk_tile stopped");
    wait_state(TRACK, 20000);
    read(4'd2, status);
    check(s == 2'(highest) && searched[highest] == searches_before + 1 && !status[5] && !status[1],
          $sformatf("search for the stale entry did not lock cleanly, status %h", status));
  endtask

  task vtrim_restarts();
    write(4'd9, 16'h0005);
    @(negedge ref_clk);
    check(dut.state == WAIT && vtrim == 4'd5, "VTRIM write did not restart from the wait");
  endtask

  // time-out of the whole bench
  initial begin
    #(64'(PERIOD) * 400000);
    $display("FAIL bench time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

  initial begin
    real scale;
    if ($value$plusargs("fine_scale=%f", scale)) k_fine = K_FINE * scale;
    #100 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    if ($test$plusargs("timeout")) begin
      pull_in_times_out();
    end else begin
      calibrate_and_hop();
      if ($test$plusargs("stale")) begin
        write(4'd1, {12'd0, 2'b00, 2'd0});
        repeat (4) @(negedge ref_clk);
        wait_state(TRACK, 20000);
        current = s;
        hop_to_stale_entry();
      end else
        lose_lock();
      vtrim_restarts();
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

//------------------------------------------------------------------------------
// pll_ctrl.sv  Loop control of the tile clock generator
//------------------------------------------------------------------------------
module pll_ctrl #(
  parameter int          FRAC       = 16,
  parameter logic [12:0] KP_DEFAULT = 13'd696,  // 0.68 in units of 2^-10: a = 0.19 at g = 0.28
  parameter bit          KI_DEFAULT = 1'b0      // Ki = Kp/32
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [11:0] tdc_q,
  input  logic        tdc_lead,
  input  logic        div8,
  input  logic [3:0]  cfg_addr,
  input  logic [15:0] cfg_wdata,
  input  logic        cfg_we,
  output logic [15:0] cfg_rdata,
  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic [1:0]  s,
  output logic [1:0]  sel,
  output logic        en_analog,
  output logic        locked,
  output logic [3:0]  vtrim,
  output logic        tdc_clear
);

  //----------------------------------------------------------------------------
  // addresses
  //----------------------------------------------------------------------------
  localparam logic [3:0] ADDR_CTRL   = 4'd0;
  localparam logic [3:0] ADDR_FREQ   = 4'd1;
  localparam logic [3:0] ADDR_STATUS = 4'd2;
  localparam logic [3:0] ADDR_PRESET = 4'd3;
  localparam logic [3:0] ADDR_GAIN   = 4'd4;
  localparam logic [3:0] ADDR_TABLE0 = 4'd5;
  localparam logic [3:0] ADDR_TABLE1 = 4'd6;
  localparam logic [3:0] ADDR_TABLE2 = 4'd7;
  localparam logic [3:0] ADDR_TABLE3 = 4'd8;
  localparam logic [3:0] ADDR_VTRIM  = 4'd9;
  localparam logic [3:0] ADDR_TRIM   = 4'd10;
  localparam logic [3:0] ADDR_STEP0  = 4'd11;
  localparam logic [3:0] ADDR_STEP1  = 4'd12;
  localparam logic [3:0] ADDR_STEP2  = 4'd13;
  localparam logic [3:0] ADDR_STEP3  = 4'd14;

  //----------------------------------------------------------------------------
  // sequencer states, as STATUS reads them
  //----------------------------------------------------------------------------
  localparam logic [3:0] OFF     = 4'd0;
  localparam logic [3:0] OPEN    = 4'd1;
  localparam logic [3:0] DIRECT  = 4'd2;
  localparam logic [3:0] WAIT    = 4'd3;
  localparam logic [3:0] SEARCH  = 4'd4;
  localparam logic [3:0] PULLIN  = 4'd5;
  localparam logic [3:0] TRIM    = 4'd6;
  localparam logic [3:0] LOCK    = 4'd7;
  localparam logic [3:0] HOP     = 4'd8;
  localparam logic [3:0] RELOCK  = 4'd9;
  localparam logic [3:0] TRACK   = 4'd10;
  localparam logic [3:0] FAILED  = 4'd11;
  localparam logic [3:0] STEP    = 4'd12;

  // search phases
  localparam logic [1:0] START  = 2'd0;
  localparam logic [1:0] SETTLE = 2'd1;
  localparam logic [1:0] COUNT  = 2'd2;

  //----------------------------------------------------------------------------
  // timing and thresholds
  //----------------------------------------------------------------------------
  localparam int WAIT_CYCLES     = 4096;   // 102 us for bias, LDO and mirror gate
  localparam int SETTLE_CYCLES   = 32;
  localparam int COUNT_CYCLES    = 2048;
  localparam int COUNT_TARGET    = 256;    // div8 edges in COUNT_CYCLES at N fref
  localparam int LIMIT_CYCLES    = 2048;
  localparam int GEAR_RUN        = 16;
  localparam int LOCK_RUN        = 64;
  localparam int HOP_CYCLES      = 32;
  localparam int SATURATION_RUN  = 32;
  localparam int RAIL_MARGIN     = 8;
  localparam int STALE_MARGIN    = 16;
  localparam int TRIM_PAIRS      = 32;
  localparam int TRIM_RUNGS      = 7;        // D = 16, 12, 8, 6, 4, 3, 2
  localparam int PAIR_CYCLES     = 13;       // 1 lead-in, 5 forced, 7 closed
  localparam int VOID_LIMIT      = 32;
  localparam int DIVIDE_CYCLES   = 22;
  localparam int TRIM_SUM_MIN    = 384;      // S = 6144 g for g from 1/16 to 2
  localparam int TRIM_SUM_MAX    = 12288;
  localparam int TRIM_NUMERATOR  = 1195377;  // round(0.19 * 6144 * 1024)
  localparam int HOP_SHIFT       = 16;
  localparam int HOP_LIMIT       = 255;
  localparam int RATIO_FRAC      = 10;     // N_m / N_current in 2.10 bits
  localparam int RATIO_TOP       = 4095;
  localparam int STEP_CYCLES     = 512;    // band step measurement, sums over the second half
  localparam int STEP_GUESS      = 112;    // first offset of the neighbour band's cycles
  localparam int STEP_LOW        = 32;     // the locked loop steps the band
  localparam int STEP_HIGH       = 223;    // outside these integer parts
  localparam int CARRY_LOW       = 48;     // and the carry outside these, so that a relock
  localparam int CARRY_HIGH      = 207;    // leaves an entry clear of a handover
  localparam int STEP_MIN        = 16;     // a measured step outside these is not kept
  localparam int STEP_MAX        = 191;
  localparam int REACH           = 16;     // codes past a rail at which the far side is measured
  localparam int PAIRS           = 31;     // steps between band b and b + 1
  localparam int GIVE_UP         = 8;      // saturated readings in a row that end a handover
  localparam int NUDGE           = 16;     // codes by which its pair's step then moves
  localparam int SPARSE          = 64;     // first cycles of a handover, every eighth on the neighbour
  localparam int SLOW_START      = 12;     // codes by which its first offset leaves the neighbour slow
  localparam int SLOPE_WARM      = 32;     // band slope of the drift in 1/1024, codes rising
  localparam int SLOPE_COLD      = 45;     // codes falling, up to KNEE_COLD
  localparam int SLOPE_COLDER    = 23;     // codes falling, past KNEE_COLD
  localparam int KNEE_WARM       = 652800; // 120 codes of drift at Kp = 680, 3.8 %
  localparam int KNEE_COLD       = 598400; // 110 codes, 3.5 %
  localparam int DRIFT_SUM_TOP   = (1 << 23) - 1;
  localparam int CARRY_BITS      = 5;      // bits of the band bank into which a pair carries
  localparam int CLASS_GROWTH    = 18;     // growth of a carry bit's step a band, in 1/1024
  localparam int STEP_DRIFT_TOP  = (1 << 20) - 1;
  localparam int STEP_TOP        = (1 << 11) - 1;   // a kept step in 8.3 bits

  localparam int WIDTH = FRAC + 10;

  localparam logic signed [WIDTH-1:0] TOP = WIDTH'({8'hff, {FRAC{1'b1}}});
  localparam logic signed [WIDTH-1:0] MID = WIDTH'({8'd128, FRAC'(0)});

  //----------------------------------------------------------------------------
  // register state
  //----------------------------------------------------------------------------
  logic        ctrl_enable, ctrl_calibrate, ctrl_open_loop, ctrl_gain_override;
  logic [3:0]  freq_applied, freq_pending;
  logic        pending;
  logic [12:0] preset;
  logic [13:0] gain;
  logic [3:0]  vtrim_code;
  logic [15:0] trim_sum;

  logic [3:0][4:0]  table_band;
  logic [3:0][10:0] table_integrator;
  logic [3:0][12:0] table_kp;
  logic [3:0][9:0]  drift_residue;
  logic [3:0]       stale;
  logic signed [8:0] hop_offset;
  logic [3:0][10:0] table_step;
  logic [PAIRS-1:0][10:0] pair_step;
  logic [PAIRS-1:0]       pair_known;
  logic [CARRY_BITS-1:0][10:0] class_step;
  logic [CARRY_BITS-1:0][4:0]  class_pair;
  logic [CARRY_BITS-1:0]       class_known;
  logic signed [20:0]          step_drift;

  logic        lost_lock, cal_done, cal_failed, lost_once, gear;
  logic [3:0]  state;
  logic [1:0]  current;          // index of the current N, N = 12 + current
  logic [11:0] count, limit;

  logic        calibrated_mode;

  assign calibrated_mode = ctrl_enable && ctrl_calibrate && !ctrl_open_loop;
  assign en_analog       = ctrl_enable;
  assign vtrim           = vtrim_code;

  //----------------------------------------------------------------------------
  // div8 synchroniser and edge detector
  //----------------------------------------------------------------------------
  logic [2:0] div8_sync;
  logic       div8_rise;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) div8_sync <= '0;
    else        div8_sync <= {div8_sync[1:0], div8};

  assign div8_rise = div8_sync[1] && !div8_sync[2];

  //----------------------------------------------------------------------------
  // TDC capture
  //----------------------------------------------------------------------------
  // The sense-amplifier flops change just after the rising edge of ref, so
  // they are taken on the falling edge: the loop then has exactly one cycle
  // of latency whatever the clock tree adds.
  logic [11:0] q_held;
  logic        lead_held;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      q_held    <= 12'b000000111111;
      lead_held <= 1'b1;
    end else begin
      q_held    <= tdc_q;
      lead_held <= tdc_lead;
    end

  //----------------------------------------------------------------------------
  // sign detector clear
  //----------------------------------------------------------------------------
  // A clear requested at edge c runs from the falling edge after c to the
  // one after c+1, each just after a capture, so that the first pairing is
  // right for a divided edge up to half a period either side of edge c+2. A
  // clear ending on a rising edge would read a lag longer than the clock to
  // output as a lead. The samples of edges c and c+1 are skipped.
  logic [1:0] clearing;
  logic       skipped;

  assign skipped = clearing[0];

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) tdc_clear <= 1'b1;
    else        tdc_clear <= clearing[1];

  //----------------------------------------------------------------------------
  // signed phase error
  //----------------------------------------------------------------------------
  logic [3:0]        ones;
  logic signed [4:0] error;
  logic              saturated, small_error;

  always_comb begin
    ones = '0;
    for (int k = 0; k < 12; k++) ones += {3'd0, q_held[k]};
  end

  // Outside the line's range the sign detector gives the sign. A skipped
  // sample reads as zero error.
  assign saturated = !skipped && (ones == 4'd0 || ones == 4'd12);

  always_comb
    if (skipped)        error = '0;
    else if (saturated) error = lead_held ? 5'sd6 : -5'sd6;
    else                error = $signed({1'b0, ones}) - 5'sd6;

  assign small_error = error >= -5'sd2 && error <= 5'sd2;

  //----------------------------------------------------------------------------
  // PI filter
  //----------------------------------------------------------------------------
  // Kp carries ten fractional bits and the integrator FRAC. A positive error
  // means the divided edge leads, so the DCO is slowed. A saturated reading
  // counts twice in the proportional path only.
  logic [12:0]             kp, kp_active;
  logic                    ki_select;
  logic signed [WIDTH-1:0] kp_wide, error_wide, product, proportional, integral_step;
  logic signed [WIDTH-1:0] integrator, integrator_next, control;

  assign kp         = ctrl_gain_override ? gain[12:0] : kp_active;
  assign ki_select  = ctrl_gain_override ? gain[13]   : KI_DEFAULT;
  assign kp_wide    = WIDTH'(signed'({1'b0, kp}));
  assign error_wide = WIDTH'(error);

  always_comb begin
    product       = (kp_wide * error_wide) <<< (FRAC - 10);
    proportional  = saturated ? product <<< 1 : product;
    if (gear)           integral_step = product >>> 2;
    else if (ki_select) integral_step = product >>> 6;
    else                integral_step = product >>> 5;
  end

  assign integrator_next = saturate(integrator - integral_step);
  assign control         = saturate(integrator - proportional);

  function automatic logic signed [WIDTH-1:0] saturate(logic signed [WIDTH-1:0] value);
    if (value < 0)        return '0;
    else if (value > TOP) return TOP;
    else                  return value;
  endfunction

  //----------------------------------------------------------------------------
  // sigma-delta on the fractional bits
  //----------------------------------------------------------------------------
  logic [FRAC-1:0] residue;
  logic [FRAC:0]   sum;
  logic [8:0]      code;
  logic [7:0]      loop_fine;

  assign sum       = {1'b0, residue} + {1'b0, control[FRAC-1:0]};
  assign code      = {1'b0, control[FRAC+7:FRAC]} + {8'd0, sum[FRAC]};
  assign loop_fine = code[8] ? 8'hff : code[7:0];

  //----------------------------------------------------------------------------
  // integrator views
  //----------------------------------------------------------------------------
  logic [7:0]  integer_part;
  logic [10:0] stored_integrator;
  logic [8:0]  rounded;
  logic [7:0]  locked_code;
  logic        near_rail;

  assign integer_part      = integrator[FRAC+7:FRAC];
  assign stored_integrator = integrator[FRAC+7:FRAC-3];
  assign rounded           = {1'b0, integer_part} + {8'd0, integrator[FRAC-1]};
  assign locked_code       = rounded[8] ? 8'hff : rounded[7:0];
  assign near_rail         = integer_part < 8'(RAIL_MARGIN) || integer_part > 8'(255 - RAIL_MARGIN);

  //----------------------------------------------------------------------------
  // table drift
  //----------------------------------------------------------------------------
  // Each entry moves by the drift of the current one since its last refresh,
  // scaled by N_m / N_current: a code moves the DCO by nearly the same Hz in
  // every band, so the ratio of the relative frequency of one code at the two
  // entries is that of their frequencies, and the trimmed Kp of each N,
  // up to 2.3 % apart from it, would carry that error into every entry. The
  // rest of the gain's change over the bands goes with the band slope below.
  // The first refresh after a relock carries
  // nothing, since its change is the error of the entry that the hop loaded.
  // An entry that would come within STALE_MARGIN of a rail is left and marked.
  logic signed [12:0] drift, drift_held;
  logic signed [23:0] drift_sum;
  logic [2:0]         carry_step;
  logic [1:0]         carry_entry, carry_from;
  logic               carry_busy;

  logic [4:0]  current_band;
  logic [10:0] current_integrator;
  logic [12:0] current_kp;

  assign current_band       = table_band[current];
  assign current_integrator = table_integrator[current];
  assign current_kp         = table_kp[current];

  assign drift = $signed({2'b0, stored_integrator}) - $signed({2'b0, current_integrator});

  // A band's drift at a held code grows with the band, by about 0.13 to
  // 0.33 % a band over the range (make drift-bands at tt, ss and ff,
  // dco_core extracted). The carry scales each entry's share of the drift by
  // 1 + slope (b_m - b_current) / 1024, with the slope set by the drift
  // since calibration, summed at each refresh as drift times Kp, which is
  // the relative drift: SLOPE_WARM up to KNEE_WARM while the codes rise and
  // none past it, SLOPE_COLD up to KNEE_COLD while they fall and
  // SLOPE_COLDER past it.
  logic signed [27:0] drift_sum_wide;
  logic [5:0]         slope;
  logic signed [5:0]  band_gap;
  logic signed [25:0] slope_product;
  logic signed [14:0] sloped_wide;
  logic [11:0]        sloped_ratio;

  assign drift_sum_wide = 28'(drift_sum) + 28'(drift) * 28'($signed({1'b0, current_kp}));

  assign slope          = drift_sum < 0 ? (-drift_sum < 24'(KNEE_COLD) ? 6'(SLOPE_COLD) : 6'(SLOPE_COLDER))
                                        : (drift_sum < 24'(KNEE_WARM) ? 6'(SLOPE_WARM) : 6'd0);
  assign band_gap       = $signed({1'b0, table_band[carry_entry]}) - $signed({1'b0, table_band[carry_from]});
  assign slope_product  = $signed({1'b0, n_ratio(carry_entry, carry_from)}) * $signed({1'b0, slope}) * band_gap;
  assign sloped_wide    = $signed({3'b0, n_ratio(carry_entry, carry_from)}) + 15'(slope_product >>> RATIO_FRAC);
  assign sloped_ratio   = sloped_wide < 0 ? 12'd0 : sloped_wide > 15'(RATIO_TOP) ? 12'(RATIO_TOP)
                                                                                 : sloped_wide[11:0];

  // A pair b to b + 1 switches on bit k of the band bank and off the k bits
  // below it, k the trailing ones of b. On the drawn cell a pair's step in
  // fine codes follows its k, 1.2 to 1.6 times the k = 0 steps beside it at
  // k = 1 to 4, and grows by about 1.8 % a band within one k (dco bench,
  // dco_core extracted, tt, ss and ff). A pair with no step of its own takes
  // that of the last measured pair of its k, grown by CLASS_GROWTH / 1024 a
  // band. A pair's step also changes with temperature as its two bands
  // drift apart, by the band slope times the drift in codes: step_drift sums
  // drift times slope at each refresh, and the pair table holds each step as
  // it was at calibration, step_drift's part in 8.3 bits added when it is
  // kept and taken off when it is used.
  logic signed [10:0] step_change;

  assign step_change = 11'(step_drift >>> 10);

  function automatic logic [2:0] carry_bit(logic [3:0] low);
    return !low[0] ? 3'd0 : !low[1] ? 3'd1 : !low[2] ? 3'd2 : !low[3] ? 3'd3 : 3'd4;
  endfunction

  function automatic logic [10:0] kept_range(logic signed [12:0] value);
    return value < 13'(8 * STEP_MIN) ? 11'(8 * STEP_MIN) : value > 13'(8 * STEP_MAX + 7) ? 11'(8 * STEP_MAX + 7)
                                                                                          : value[10:0];
  endfunction

  // the step of a pair now: its own, else its carry bit's latest grown to it, else fallback
  function automatic logic [10:0] pair_now(logic [4:0] pair, logic [10:0] fallback);
    logic [2:0]         k;
    logic signed [5:0]  bands;
    logic signed [23:0] growth;
    logic [10:0]        kept;
    k      = carry_bit(pair[3:0]);
    bands  = $signed({1'b0, pair}) - $signed({1'b0, class_pair[k]});
    growth = $signed({13'd0, class_step[k]}) * 24'(CLASS_GROWTH) * 24'(bands);
    kept   = pair_known[pair] ? pair_step[pair]
                              : kept_range($signed({2'b0, class_step[k]}) + 13'(growth >>> 10));
    if (!pair_known[pair] && !class_known[k])
      return fallback;
    return kept_range($signed({2'b0, kept}) - 13'(step_change));
  endfunction

  // a step as it stands now, as it was at calibration
  function automatic logic [10:0] kept_now(logic [10:0] step);
    logic signed [12:0] value;
    value = $signed({2'b0, step}) + 13'(step_change);
    return value < 0 ? 11'd0 : value > 13'(STEP_TOP) ? 11'(STEP_TOP) : value[10:0];
  endfunction

  localparam logic signed [15:0] STALE_LOW  = 16'(8 * STALE_MARGIN);
  localparam logic signed [15:0] STALE_HIGH = 16'(8 * (256 - STALE_MARGIN) - 1);
  localparam logic signed [15:0] CARRY_LOW_WIDE  = 16'(8 * CARRY_LOW);
  localparam logic signed [15:0] CARRY_HIGH_WIDE = 16'(8 * (CARRY_HIGH + 1) - 1);

  // One entry a cycle in the four edges after a refresh, through one
  // multiplier. A hop waits for the carry, so that it loads a moved entry.
  // The scaled drift keeps the fraction below the entry's LSB for the next
  // refresh, since rounding a steady drift of a few LSB a refresh would bias
  // the entry. The fraction restarts at a half whenever the entry is written.
  logic signed [26:0] shared_product;
  logic signed [24:0] scaled_drift;
  logic signed [15:0] moved;
  logic               move_stale;

  assign carry_entry  = 2'(carry_step - 3'd1);
  assign carry_busy   = carry_step != 3'd0 || count[7:0] == 8'hff;
  assign scaled_drift = shared_product[24:0] + $signed({15'd0, drift_residue[carry_entry]});
  assign moved        = $signed({5'b0, table_integrator[carry_entry]}) + 16'(scaled_drift >>> RATIO_FRAC);

  // An entry that passes CARRY_LOW or CARRY_HIGH takes the next band and the
  // step of that pair now (pair_now), or its own where neither the pair nor
  // its carry bit has one, and only an entry at an end band can go stale.
  logic [4:0]         moved_band, moved_pair;
  logic [10:0]        moved_step;
  logic signed [15:0] relocated;
  logic               move_rise, move_fall;

  assign move_rise  = moved > CARRY_HIGH_WIDE && table_band[carry_entry] != 5'd31 && table_step[carry_entry] != '0;
  assign move_fall  = moved < CARRY_LOW_WIDE && table_band[carry_entry] != 5'd0 && table_step[carry_entry] != '0;
  assign moved_band = move_rise ? table_band[carry_entry] + 5'd1
                    : move_fall ? table_band[carry_entry] - 5'd1 : table_band[carry_entry];
  assign moved_pair = move_rise ? table_band[carry_entry] : table_band[carry_entry] - 5'd1;
  assign moved_step = pair_now(moved_pair, table_step[carry_entry]);
  assign relocated  = move_rise ? moved - $signed({5'b0, moved_step})
                    : move_fall ? moved + $signed({5'b0, moved_step}) : moved;
  assign move_stale = relocated < STALE_LOW || relocated > STALE_HIGH;

  // N_m / N_n in 2.10 bits, floor((1024 N_m + floor(N_n / 2)) / N_n), for
  // m = 0 to 3 at each n
  function automatic logic [11:0] n_ratio(logic [1:0] m, logic [1:0] n);
    case ({n, m})
      4'h0: return 12'd1024;  4'h1: return 12'd1109;  4'h2: return 12'd1195;  4'h3: return 12'd1280;
      4'h4: return 12'd945;   4'h5: return 12'd1024;  4'h6: return 12'd1103;  4'h7: return 12'd1182;
      4'h8: return 12'd878;   4'h9: return 12'd951;   4'ha: return 12'd1024;  4'hb: return 12'd1097;
      4'hc: return 12'd819;   4'hd: return 12'd887;   4'he: return 12'd956;   default: return 12'd1024;
    endcase
  endfunction

  //----------------------------------------------------------------------------
  // band step
  //----------------------------------------------------------------------------
  // After the lock of each N the loop stays closed for STEP_CYCLES with the
  // band alternating each cycle between its own and the neighbour towards
  // mid code, whose cycles take fine less the offset. The offset follows the
  // rise of the phase error over those cycles. Over the second half the sums
  // of the two bands' codes give the step in 8.3 bits as 2 c0 - x - y, with
  // c0 the stored entry and x, y the mean codes, which holds as well where
  // the neighbour's code rests at 0 or 255.
  logic              step_up, handing, fresh, far_side;
  logic [4:0]        step_band;
  logic [17:0]       step_offset, offset_followed;   // 8.10 bits
  logic [14:0]       sum_own, sum_other;
  logic signed [4:0] error_held;
  logic signed [5:0] error_rise;
  logic signed [19:0] offset_change;
  logic signed [19:0] offset_next;
  logic signed [9:0]  other_wide;
  logic [7:0]         other_fine;
  logic signed [17:0] step_total, step_signed, step_shifted;
  logic               step_valid;

  // step drift at a refresh, with the slope before it
  logic signed [22:0] step_drift_wide;
  logic signed [20:0] step_drift_next;

  assign step_drift_wide = 23'(step_drift) + (fresh ? 23'd0 : 23'(drift) * 23'($signed({1'b0, slope})));
  assign step_drift_next = step_drift_wide > 23'(STEP_DRIFT_TOP) ? 21'(STEP_DRIFT_TOP)
                         : step_drift_wide < -23'(STEP_DRIFT_TOP) ? -21'(STEP_DRIFT_TOP) : step_drift_wide[20:0];

  assign error_rise    = 6'(error) - 6'(error_held);
  assign offset_change = ($signed({1'b0, kp}) * 20'(error_rise)) <<< 2;
  assign offset_next   = $signed({2'b0, step_offset}) + (step_up ? offset_change : -offset_change);
  assign offset_followed = offset_next < 0 ? '0 : offset_next > 20'sh3ffff ? 18'h3ffff : offset_next[17:0];
  assign other_wide    = step_up ? $signed({2'b0, loop_fine}) - $signed({2'b0, step_offset[17:10]})
                                 : $signed({2'b0, loop_fine}) + $signed({2'b0, step_offset[17:10]});
  assign other_fine    = clamp_code(other_wide);
  assign step_total    = $signed({2'b0, table_integrator[current], 5'b0}) - $signed({3'b0, sum_own})
                         - $signed({3'b0, sum_other});
  assign step_signed   = step_up ? step_total : -step_total;
  assign step_shifted  = step_signed >>> 4;
  assign step_valid    = step_kept(step_shifted);

  function automatic logic step_kept(logic signed [17:0] value);
    return value >= 18'(8 * STEP_MIN) && value <= 18'(8 * STEP_MAX + 7);
  endfunction

  // a handover's cycle at this phase of its refresh period on the neighbour
  function automatic logic on_neighbour(logic [7:0] at);
    return at < 8'(SPARSE) ? at[2:0] == 3'd0 : !at[0];
  endfunction

  // The side towards mid code comes first, and the far side follows where
  // its code would pass a rail by REACH codes at most. A side whose step lies
  // outside STEP_MIN to STEP_MAX stores none, and an N without a step of its
  // own never steps its band in the locked state, so that only tracking
  // depends on the measurement and calibration goes on without it.
  logic [4:0]         step_pair;
  logic signed [12:0] far_code;
  logic               far_reached;

  assign step_pair   = step_up ? table_band[current] : step_band;
  assign far_code    = step_up ? $signed({2'b0, current_integrator}) + $signed({2'b0, step_shifted[10:0]})
                               : $signed({2'b0, current_integrator}) - $signed({2'b0, step_shifted[10:0]});
  assign far_reached = step_up ? table_band[current] != 5'd0 && far_code <= 13'(8 * (255 + REACH) + 7)
                               : table_band[current] != 5'd31 && far_code >= -13'(8 * REACH);

  // In the locked state, at a refresh, an integer part past STEP_LOW or
  // STEP_HIGH starts a handover: the band alternates as above, every eighth
  // cycle over the first SPARSE and every second after, until the next
  // refresh, where the band and the integrator take the offset that the
  // alternation has left. The first offset is the pair's step now, or
  // the current N's, SLOW_START codes to the slow side, and the integrator
  // holds over the first HOP_CYCLES, so that the error of that first guess
  // pulls the phase back through the proportional path alone and winds up
  // nothing. GIVE_UP saturated readings in a row end the handover on the own
  // band and move the pair's step by NUDGE codes the way the reading points,
  // and the next refresh starts again from there.
  logic [10:0]        current_step, offset_step, start_step, known_step;
  logic [4:0]         start_pair;
  logic [7:0]         phase, phase_before;
  logic               neighbour, followed, nudge_up;
  logic [17:0]        start_offset;
  logic [19:0]        start_wide;
  logic signed [12:0] nudged_wide;
  logic [10:0]        nudged;
  logic [7:0]         offset_code;
  logic               step_rise, step_fall, offset_valid;
  logic signed [WIDTH:0] offset_wide, committed_wide;
  logic signed [WIDTH-1:0] committed;
  logic signed [9:0]  committed_fine;

  assign current_step   = table_step[current];
  assign start_pair     = step_rise ? band : band - 5'd1;
  assign start_step     = pair_now(start_pair, current_step);
  assign start_wide     = step_rise ? {2'b0, start_step, 7'd0} + 20'(SLOW_START << 10)
                                    : {2'b0, start_step, 7'd0} - 20'(SLOW_START << 10);
  assign start_offset   = start_wide[19] ? '0 : start_wide > 20'h3ffff ? 18'h3ffff : start_wide[17:0];
  assign phase          = count[7:0];
  assign phase_before   = phase - 8'd2;
  assign neighbour      = on_neighbour(phase);
  assign followed       = phase >= 8'd2 && on_neighbour(phase_before);
  assign known_step     = pair_now(step_pair, current_step);
  assign nudge_up       = (error > 0) == step_up;
  assign nudged_wide    = nudge_up ? $signed({2'b0, known_step}) + 13'(8 * NUDGE)
                                   : $signed({2'b0, known_step}) - 13'(8 * NUDGE);
  assign nudged         = nudged_wide < 13'(8 * STEP_MIN) ? 11'(8 * STEP_MIN)
                        : nudged_wide > 13'(8 * STEP_MAX + 7) ? 11'(8 * STEP_MAX + 7) : nudged_wide[10:0];
  assign step_rise      = integer_part > 8'(STEP_HIGH) && band != 5'd31 && current_step != '0;
  assign step_fall      = integer_part < 8'(STEP_LOW) && band != 5'd0 && current_step != '0;
  assign offset_step    = step_offset[17:7];
  assign offset_code    = step_offset[17:10] + {7'd0, step_offset[9]};
  assign offset_valid   = step_kept($signed({7'd0, offset_step}));
  assign offset_wide    = (WIDTH+1)'({step_offset, 6'd0});
  assign committed_wide = step_up ? $signed({1'b0, integrator_next}) - offset_wide
                                  : $signed({1'b0, integrator_next}) + offset_wide;
  assign committed      = committed_wide < 0 ? '0 : committed_wide > (WIDTH+1)'(TOP) ? TOP
                                                  : committed_wide[WIDTH-1:0];
  assign committed_fine = step_up ? $signed({2'b0, loop_fine}) - $signed({2'b0, offset_code})
                                  : $signed({2'b0, loop_fine}) + $signed({2'b0, offset_code});

  //----------------------------------------------------------------------------
  // trim arithmetic
  //----------------------------------------------------------------------------
  // Kp = round(TRIM_NUMERATOR / S) = floor((2 TRIM_NUMERATOR + S) / 2 S), by
  // restoring division over DIVIDE_CYCLES cycles.
  logic [7:0]         trim_code;
  logic [4:0]         pair;
  logic [3:0]         step;
  logic [2:0]         trim_rung;
  logic [4:0]         excursion, weight;
  logic signed [15:0] trim_accumulator, trim_total, trim_weighted;
  logic signed [5:0]  pair_sum, pair_sum_next;
  logic               pair_void, pair_void_next;
  logic [5:0]         voids;
  logic [21:0]        quotient;
  logic [14:0]        remainder;
  logic [15:0]        partial;
  logic [14:0]        divisor;
  logic signed [5:0]  trim_reading;
  logic               trim_sampled, trim_outside;

  logic               quotient_bit;

  assign divisor      = {trim_accumulator[13:0], 1'b0};
  assign partial      = {remainder, quotient[21]};
  assign quotient_bit = partial >= {1'b0, divisor};

  assign trim_sampled = step == 4'd3 || step == 4'd5 || step == 4'd7;

  always_comb
    case (step)
      4'd3:    trim_reading = -6'(error);
      4'd5:    trim_reading = 6'(error) <<< 1;
      4'd7:    trim_reading = -6'(error);
      default: trim_reading = '0;
    endcase

  // excursion D and weight 48 / D of each rung
  always_comb
    case (trim_rung)
      3'd0:    begin excursion = 5'd16; weight = 5'd3;  end
      3'd1:    begin excursion = 5'd12; weight = 5'd4;  end
      3'd2:    begin excursion = 5'd8;  weight = 5'd6;  end
      3'd3:    begin excursion = 5'd6;  weight = 5'd8;  end
      3'd4:    begin excursion = 5'd4;  weight = 5'd12; end
      3'd5:    begin excursion = 5'd3;  weight = 5'd16; end
      default: begin excursion = 5'd2;  weight = 5'd24; end
    endcase

  // A saturated reading under-reads g, and so does a forced code held at a
  // rail, so either pair is left out of the sum. The weight makes S = 6144 g
  // on every rung.
  assign pair_sum_next  = pair_sum + trim_reading;
  assign pair_void_next = pair_void || (saturated && trim_sampled) || trim_outside;
  assign trim_weighted  = 16'(pair_sum_next) * $signed(16'(weight));
  assign trim_total     = trim_accumulator + trim_weighted;

  // Start offsets of -3 to +4 in the order -3 4 -1 2 1 -2 3 0 spread the
  // start phases over a TDC code at the lowest g. Their signs alternate, so
  // that neither a trend nor the phase that one pair leaves unsettled in its
  // closed cycles builds up in the sum. The closed cycles leave the phase at
  // the lower edge of the lock code, so the offsets centre on +1/2. A void
  // pair is repeated one rung down, and on the last rung with its offset
  // halved towards zero.
  logic signed [3:0] trim_offset, next_offset, halved_offset;
  logic signed [9:0] forced_wide;
  logic [7:0]        trim_forced;

  assign next_offset   = spread_offset(pair[2:0] + 3'd1);
  assign halved_offset = (trim_offset + $signed({3'd0, trim_offset[3]})) >>> 1;

  function automatic logic signed [3:0] spread_offset(logic [2:0] index);
    case (index)
      3'd0:    return -4'sd3;
      3'd1:    return  4'sd4;
      3'd2:    return -4'sd1;
      3'd3:    return  4'sd2;
      3'd4:    return  4'sd1;
      3'd5:    return -4'sd2;
      3'd6:    return  4'sd3;
      default: return  4'sd0;
    endcase
  endfunction

  // The code delay and the reload lead carry part of each cycle's code into
  // the next sample. Every sampled edge follows a cycle at c0, so that part
  // adds nothing to the rise or the fall.
  always_comb
    case (step)
      4'd0:    forced_wide = 10'(trim_code) - 10'(excursion) + 10'(trim_offset);
      4'd2:    forced_wide = 10'(trim_code) + 10'({excursion, 1'b0});
      4'd4:    forced_wide = 10'(trim_code) - 10'({excursion, 1'b0});
      default: forced_wide = 10'(trim_code);
    endcase

  assign trim_outside = forced_wide < 0 || forced_wide > 10'sd255;
  assign trim_forced  = clamp_code(forced_wide);

  function automatic logic [7:0] clamp_code(logic signed [9:0] value);
    if (value < 0)              return 8'd0;
    else if (value > 10'sd255) return 8'hff;
    else                        return value[7:0];
  endfunction

  //----------------------------------------------------------------------------
  // hop phase step
  //----------------------------------------------------------------------------
  // The reload that takes the new S leads edge k+1, and the new band and
  // fine reach the DCO a code delay after edge k+1. Over both the DCO runs at
  // the old frequency with the new N, so the divided edge moves by
  // HOP_LEAD (N_new - N_old) / N_new codes. fine takes the entry plus that
  // step over g = 0.19 / Kp for one cycle. Both leads are gate delays that
  // track tau over the corners, so they are held in tenths of a TDC code.
  //   RELOAD_LEAD  reload_latency_s over the mean threshold spacing: 25.36 at
  //                tt, 25.91 at ss, 25.31 at ff (recorded model bench sets,
  //                schematic block figures)
  //   CODE_DELAY   reference edge to the new code at the DCO (clock to output,
  //                code drivers, DAC and bank switching): 52.7 codes at tt,
  //                36.1 at ss and 36.0 at ff (1.30, 1.17 and 0.70 ns over
  //                tau, schematic); 36.0 settles the model's hops soonest
  //                over the three corners
  localparam int RELOAD_LEAD = 254;
  localparam int CODE_DELAY  = 360;
  localparam int HOP_LEAD    = RELOAD_LEAD + CODE_DELAY;

  // round(2^16 HOP_LEAD / 10 / (0.19 * 1024 N)) = round(640 HOP_LEAD / (19 N))
  function automatic int coefficient_of(int n);
    return (1280 * HOP_LEAD + 19 * n) / (38 * n);
  endfunction

  localparam logic [10:0] HOP_C12 = 11'(coefficient_of(12));
  localparam logic [10:0] HOP_C13 = 11'(coefficient_of(13));
  localparam logic [10:0] HOP_C14 = 11'(coefficient_of(14));
  localparam logic [10:0] HOP_C15 = 11'(coefficient_of(15));

  function automatic logic [10:0] hop_coefficient(logic [1:0] to);
    case (to)
      2'd0:    return HOP_C12;
      2'd1:    return HOP_C13;
      2'd2:    return HOP_C14;
      default: return HOP_C15;
    endcase
  endfunction

  // magnitude is Kp times the coefficient of N_new; a half rounds upward
  function automatic logic signed [8:0] hop_step_offset(logic [1:0] from, logic [1:0] to, logic [23:0] magnitude);
    logic [25:0]        times;
    logic signed [26:0] scaled, shifted_offset;

    case (to > from ? to - from : from - to)
      2'd0:    times = '0;
      2'd1:    times = {2'd0, magnitude};
      2'd2:    times = {1'd0, magnitude, 1'b0};
      default: times = {2'd0, magnitude} + {1'd0, magnitude, 1'b0};
    endcase
    scaled         = (to > from ? $signed({1'd0, times}) : -$signed({1'd0, times})) + 27'sd32768;
    shifted_offset = scaled >>> HOP_SHIFT;
    if (shifted_offset > 27'(HOP_LIMIT))       return 9'(HOP_LIMIT);
    else if (shifted_offset < -27'(HOP_LIMIT)) return -9'(HOP_LIMIT);
    else                                       return shifted_offset[8:0];
  endfunction

  //----------------------------------------------------------------------------
  // search arithmetic
  //----------------------------------------------------------------------------
  logic [9:0]  edges, edges_total, last_count;
  logic [4:0]  last_band, bit_mask, result_band;
  logic [2:0]  trial;
  logic [1:0]  search_phase;
  logic        too_fast;
  logic [10:0] distance_last, distance_extra;

  assign edges_total    = edges + {9'd0, div8_rise};
  assign too_fast       = edges_total > 10'(COUNT_TARGET);
  assign bit_mask       = 5'b10000 >> trial;
  assign result_band    = too_fast ? band & ~bit_mask : band;
  assign distance_last  = distance(last_count);
  assign distance_extra = distance(edges_total);

  function automatic logic [10:0] distance(logic [9:0] edge_count);
    return edge_count > 10'(COUNT_TARGET) ? 11'(edge_count) - 11'(COUNT_TARGET)
                                          : 11'(COUNT_TARGET) - 11'(edge_count);
  endfunction

  // A band at either end whose count is still beyond the target
  function automatic logic search_failed(logic [4:0] found, logic [9:0] edge_count);
    return (found == 5'd0 && edge_count > 10'(COUNT_TARGET)) || (found == 5'd31 && edge_count < 10'(COUNT_TARGET));
  endfunction

  //----------------------------------------------------------------------------
  // run counters
  //----------------------------------------------------------------------------
  logic [6:0]  good, good_next;
  logic [5:0]  saturated_run, saturated_run_next;
  logic        armed, timed_out, lost;

  assign good_next          = skipped ? good : small_error ? (good == 7'(LOCK_RUN) ? good : good + 7'd1) : 7'd0;
  assign armed              = state == TRACK || (state == RELOCK && count == 12'(HOP_CYCLES));
  assign saturated_run_next = armed && saturated ? saturated_run + 6'd1 : 6'd0;
  assign timed_out          = (state == PULLIN || state == TRIM || state == LOCK || state == RELOCK)
                              && limit == 12'(LIMIT_CYCLES - 1);
  assign lost               = armed && (saturated_run_next == 6'(SATURATION_RUN) || near_rail);

  //----------------------------------------------------------------------------
  // sequencer and datapath
  //----------------------------------------------------------------------------
  logic [3:0] target;

  assign target = pending ? freq_pending : freq_applied;

  // The carry and a hop's offset share one multiplier, since a hop never
  // starts while the carry runs.
  logic [1:0]         hop_target;
  logic [12:0]        hop_gain;
  logic signed [13:0] multiplicand;
  logic signed [12:0] multiplier_factor;

  assign hop_target        = target[1:0];
  assign hop_gain          = ctrl_gain_override ? gain[12:0] : table_kp[hop_target];
  assign multiplicand      = carry_step != 3'd0 ? 14'(drift_held) : $signed({1'b0, hop_gain});
  assign multiplier_factor = carry_step != 3'd0 ? $signed({1'b0, sloped_ratio})
                                                : $signed({2'b0, hop_coefficient(hop_target)});
  assign shared_product    = multiplicand * multiplier_factor;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ctrl_enable        <= 1'b0;
      ctrl_calibrate     <= 1'b0;
      ctrl_open_loop     <= 1'b0;
      ctrl_gain_override <= 1'b0;
      freq_applied       <= 4'b1111;
      freq_pending       <= 4'b1111;
      pending            <= 1'b0;
      preset             <= {5'd16, 8'd128};
      gain               <= {KI_DEFAULT, KP_DEFAULT};
      vtrim_code         <= 4'b1000;
      trim_sum           <= '0;
      table_band         <= '0;
      table_integrator   <= '0;
      table_kp           <= {4{KP_DEFAULT}};
      drift_residue      <= {4{10'd512}};
      drift_held         <= '0;
      drift_sum          <= '0;
      carry_step         <= '0;
      carry_from         <= '0;
      hop_offset         <= '0;
      table_step         <= '0;
      pair_step          <= '0;
      pair_known         <= '0;
      class_step         <= '0;
      class_pair         <= '0;
      class_known        <= '0;
      step_drift         <= '0;
      far_side           <= 1'b0;
      step_up            <= 1'b0;
      handing            <= 1'b0;
      fresh              <= 1'b0;
      step_band          <= '0;
      step_offset        <= '0;
      sum_own            <= '0;
      sum_other          <= '0;
      error_held         <= '0;
      stale              <= '0;
      lost_lock          <= 1'b0;
      cal_done           <= 1'b0;
      cal_failed         <= 1'b0;
      lost_once          <= 1'b0;
      gear               <= 1'b0;
      state              <= OFF;
      current            <= 2'd3;
      kp_active          <= KP_DEFAULT;
      integrator         <= MID;
      residue            <= '0;
      band               <= 5'd16;
      fine               <= 8'd128;
      s                  <= 2'd3;
      sel                <= 2'b11;
      locked             <= 1'b0;
      count              <= '0;
      limit              <= '0;
      good               <= '0;
      saturated_run      <= '0;
      edges              <= '0;
      last_count         <= '0;
      last_band          <= '0;
      trial              <= '0;
      search_phase       <= START;
      trim_code          <= '0;
      pair               <= '0;
      step               <= '0;
      trim_accumulator   <= '0;
      trim_rung          <= '0;
      trim_offset        <= '0;
      pair_sum           <= '0;
      pair_void          <= 1'b0;
      voids              <= '0;
      quotient           <= '0;
      remainder          <= '0;
      clearing           <= 2'b11;
    end else begin
      good          <= good_next;
      saturated_run <= saturated_run_next;
      clearing      <= {1'b0, clearing[1]};
      error_held    <= error;

      //------------------------------------------------------------------------
      // drift carried to the other entries
      //------------------------------------------------------------------------
      if (carry_step != 3'd0) begin
        carry_step <= carry_step == 3'd4 ? 3'd0 : carry_step + 3'd1;
        if (carry_entry != carry_from && !stale[carry_entry]) begin
          if (move_stale) stale[carry_entry] <= 1'b1;
          else begin
            table_band[carry_entry]       <= moved_band;
            table_integrator[carry_entry] <= relocated[10:0];
            drift_residue[carry_entry]    <= scaled_drift[RATIO_FRAC-1:0];
          end
        end
      end

      //------------------------------------------------------------------------
      // states
      //------------------------------------------------------------------------
      case (state)
        OFF, OPEN: begin
          integrator <= WIDTH'({preset[7:0], FRAC'(0)});
          residue    <= '0;
          fine       <= preset[7:0];
          band       <= preset[12:8];
        end

        DIRECT: begin
          integrator <= integrator_next;
          residue    <= sum[FRAC-1:0];
          fine       <= loop_fine;
          band       <= preset[12:8];
        end

        WAIT: begin
          count <= count + 12'd1;
          if (count == 12'(WAIT_CYCLES - 1)) enter_search();
        end

        SEARCH:
          case (search_phase)
            START: begin
              integrator   <= MID;
              residue      <= '0;
              fine         <= 8'd128;
              band         <= 5'b10000;
              trial        <= '0;
              count        <= '0;
              search_phase <= SETTLE;
            end

            SETTLE: begin
              count <= count + 12'd1;
              edges <= '0;
              if (count == 12'(SETTLE_CYCLES - 1)) begin
                count        <= '0;
                search_phase <= COUNT;
              end
            end

            default: begin
              count <= count + 12'd1;
              edges <= edges_total;
              if (count == 12'(COUNT_CYCLES - 1)) begin
                count        <= '0;
                search_phase <= SETTLE;
                last_band    <= band;
                last_count   <= edges_total;
                if (trial < 3'd4) begin
                  band  <= result_band | (bit_mask >> 1);
                  trial <= trial + 3'd1;
                end else if (trial == 3'd4) begin
                  // one more trial on the far side of the last one
                  if (too_fast) begin
                    band  <= band - 5'd1;
                    trial <= 3'd5;
                  end else if (band != 5'd31) begin
                    band  <= band + 5'd1;
                    trial <= 3'd5;
                  end else
                    end_search(band, edges_total);
                end else if (distance_extra < distance_last)
                  end_search(band, edges_total);
                else
                  end_search(last_band, last_count);
              end
            end
          endcase

        PULLIN: begin
          closed_loop();
          if (gear && good_next == 7'(GEAR_RUN)) begin
            gear <= 1'b0;
            good <= '0;
          end else if (!gear && good_next == 7'(LOCK_RUN)) begin
            good <= '0;
            if (ctrl_gain_override) state <= LOCK;
            else                    enter_trim();
          end
        end

        TRIM:
          if (count == '0) begin
            limit     <= limit + 12'd1;
            pair_sum  <= pair_sum_next;
            pair_void <= pair_void_next;
            if (step < 4'd6) fine <= trim_forced;
            else             integrator_held_loop();
            if (step != 4'(PAIR_CYCLES - 1))
              step <= step + 4'd1;
            else begin
              step      <= '0;
              pair_sum  <= '0;
              pair_void <= 1'b0;

              // void pair: repeat it, up to VOID_LIMIT times in one trim
              if (pair_void_next) begin
                voids <= voids + 6'd1;
                if (trim_rung != 3'(TRIM_RUNGS - 1)) trim_rung   <= trim_rung + 3'd1;
                else                                 trim_offset <= halved_offset;
                if (voids == 6'(VOID_LIMIT - 1)) begin
                  trim_sum <= trim_accumulator;
                  fail();
                end
              end else begin
                trim_accumulator <= trim_total;
                trim_offset      <= next_offset;
                pair             <= pair + 5'd1;
                if (pair == 5'(TRIM_PAIRS - 1)) begin
                  trim_sum <= trim_total;
                  if (trim_total < $signed(16'(TRIM_SUM_MIN)) || trim_total > $signed(16'(TRIM_SUM_MAX)))
                    fail();
                  else begin
                    quotient  <= 22'(2 * TRIM_NUMERATOR) + 22'(trim_total);
                    remainder <= '0;
                    count     <= 12'd1;
                  end
                end
              end
            end
          end else begin
            // restoring division, one quotient bit a cycle
            limit     <= limit + 12'd1;
            count     <= count + 12'd1;
            quotient  <= {quotient[20:0], quotient_bit};
            remainder <= quotient_bit ? 15'(partial - {1'b0, divisor}) : partial[14:0];
            integrator_held_loop();
            if (count == 12'(DIVIDE_CYCLES)) begin
              kp_active <= {quotient[11:0], quotient_bit};
              good      <= '0;
              state     <= LOCK;
            end
          end

        LOCK: begin
          closed_loop();
          if (good_next == 7'(LOCK_RUN)) begin
            table_band[current]       <= band;
            table_integrator[current] <= stored_integrator;
            table_kp[current]         <= kp_active;
            drift_residue[current]    <= 10'd512;
            stale[current]            <= 1'b0;
            lost_once                 <= 1'b0;
            enter_step();
          end
        end

        // own band at odd counts, the neighbour at even ones
        STEP: begin
          closed_loop();
          count <= count + 12'd1;
          if (count == 12'(STEP_CYCLES)) begin
            band       <= table_band[current];
            integrator <= WIDTH'({table_integrator[current], (FRAC-3)'(0)});
            fine       <= current_integrator[10:3];
            residue    <= '0;
            if (step_valid) begin
              measured_pair(step_shifted[10:0]);
            end
            if (!far_side && step_valid && far_reached) begin
              table_step[current] <= step_shifted[10:0];
              far_side            <= 1'b1;
              step_up             <= !step_up;
              step_band           <= step_up ? table_band[current] - 5'd1 : table_band[current] + 5'd1;
              step_offset         <= {step_shifted[10:0], 7'd0};
              sum_own             <= '0;
              sum_other           <= '0;
              count               <= '0;
            end else begin
              if (!far_side) table_step[current] <= step_valid ? step_shifted[10:0] : '0;
              far_side <= 1'b0;
              if (!cal_done && current != 2'd3)
                enter_search_at(current + 2'd1);
              else if (!cal_done) begin
                cal_done <= 1'b1;
                start_hop(target);
              end else
                relock_current();
            end
          end else if (count[0] == 1'b0) begin
            band <= step_band;
            fine <= other_fine;
            if (count >= 12'd2) step_offset <= offset_followed;
            if (count >= 12'(STEP_CYCLES / 2)) sum_other <= sum_other + {7'd0, other_fine};
          end else begin
            band <= table_band[current];
            if (count >= 12'(STEP_CYCLES / 2)) sum_own <= sum_own + {7'd0, loop_fine};
          end
        end

        HOP: begin
          band       <= current_band;
          integrator <= WIDTH'({current_integrator, (FRAC-3)'(0)});
          fine       <= clamp_code($signed({2'b0, current_integrator[10:3]}) + 10'(hop_offset));
          residue    <= '0;
          kp_active  <= current_kp;
          gear       <= 1'b1;
          count      <= '0;
          limit      <= '0;
          good       <= '0;
          state      <= RELOCK;
        end

        RELOCK: begin
          closed_loop();
          if (count != 12'(HOP_CYCLES)) count <= count + 12'd1;
          if (count == 12'(HOP_CYCLES - 1)) gear <= 1'b0;
          if (good_next == 7'(LOCK_RUN)) begin
            lost_once <= 1'b0;
            enter_track();
          end
        end

        TRACK: begin
          closed_loop();
          count <= count + 12'd1;
          if (count[7:0] == 8'hff) begin
            table_integrator[current] <= stored_integrator;
            drift_residue[current]    <= 10'd512;
            drift_held                <= fresh ? '0 : drift;
            if (!fresh)
              drift_sum <= drift_sum_wide > 28'(DRIFT_SUM_TOP) ? 24'(DRIFT_SUM_TOP)
                         : drift_sum_wide < -28'(DRIFT_SUM_TOP) ? -24'(DRIFT_SUM_TOP) : drift_sum_wide[23:0];
            carry_from                <= current;
            carry_step                <= 3'd1;
            fresh                     <= 1'b0;
            step_drift                <= step_drift_next;
            if (handing) begin
              handing <= 1'b0;
              if (offset_valid) begin
                measured_pair(offset_step);
                band                      <= step_band;
                integrator                <= committed;
                fine                      <= clamp_code(committed_fine);
                table_band[current]       <= step_band;
                table_integrator[current] <= step_up ? stored_integrator - offset_step
                                                     : stored_integrator + offset_step;
                table_step[current]       <= offset_step;
              end
            end else if (step_rise || step_fall) begin
              handing     <= 1'b1;
              step_up     <= step_rise;
              step_band   <= step_rise ? band + 5'd1 : band - 5'd1;
              step_offset <= start_offset;
            end
          end else if (handing) begin
            if (count[7:0] < 8'(HOP_CYCLES)) integrator <= integrator;
            if (saturated_run_next >= 6'(GIVE_UP)) begin
              pair_step[step_pair]  <= kept_now(nudged);
              pair_known[step_pair] <= 1'b1;
              handing               <= 1'b0;
              band                  <= table_band[current];
            end else begin
              if (followed) step_offset <= offset_followed;
              if (neighbour) begin
                band <= step_band;
                fine <= other_fine;
              end else
                band <= table_band[current];
            end
          end
          if (pending && !lost && !carry_busy) begin
            if (freq_pending[1:0] != freq_applied[1:0])
              start_hop(freq_pending);
            else begin
              sel          <= freq_pending[3:2];
              freq_applied <= freq_pending;
              pending      <= 1'b0;
            end
          end
        end

        default: begin
          integrator <= '0;
          residue    <= '0;
          band       <= '0;
          fine       <= '0;
          sel        <= 2'b11;
          locked     <= 1'b0;
        end
      endcase

      //------------------------------------------------------------------------
      // loss of lock and the time limit
      //------------------------------------------------------------------------
      if ((lost || timed_out) && !(state == LOCK && good_next == 7'(LOCK_RUN))
                              && !(state == RELOCK && good_next == 7'(LOCK_RUN))) begin
        lost_lock <= 1'b1;
        locked    <= 1'b0;
        sel       <= 2'b11;
        gear      <= 1'b0;
        if (lost_once) fail();
        else begin
          lost_once <= 1'b1;
          enter_search_at(current);
        end
      end

      //------------------------------------------------------------------------
      // register writes
      //------------------------------------------------------------------------
      if (cfg_we)
        case (cfg_addr)
          ADDR_CTRL: begin
            {ctrl_gain_override, ctrl_open_loop, ctrl_calibrate, ctrl_enable} <= cfg_wdata[3:0];
            lost_lock  <= 1'b0;
            cal_done   <= 1'b0;
            cal_failed <= 1'b0;
            lost_once  <= 1'b0;
            locked     <= 1'b0;
            gear       <= 1'b0;
            kp_active  <= KP_DEFAULT;
            s          <= freq_applied[1:0];
            if (!cfg_wdata[0]) begin
              state <= OFF;
              sel   <= 2'b11;
            end else if (cfg_wdata[2]) begin
              state <= OPEN;
              sel   <= freq_applied[3:2];
            end else if (!cfg_wdata[1]) begin
              state <= DIRECT;
              sel   <= freq_applied[3:2];
              if (state != DIRECT) begin
                integrator <= WIDTH'({preset[7:0], FRAC'(0)});
                residue    <= '0;
                fine       <= preset[7:0];
                band       <= preset[12:8];
                clearing   <= 2'b11;
              end
            end else
              enter_wait();
          end

          ADDR_FREQ:
            if (calibrated_mode) begin
              freq_pending <= cfg_wdata[3:0];
              pending      <= 1'b1;
            end else begin
              freq_applied <= cfg_wdata[3:0];
              pending      <= 1'b0;
              s            <= cfg_wdata[1:0];
              sel          <= ctrl_enable ? cfg_wdata[3:2] : 2'b11;
            end

          ADDR_PRESET: preset <= cfg_wdata[12:0];
          ADDR_GAIN:   gain   <= cfg_wdata[13:0];

          ADDR_VTRIM: begin
            vtrim_code <= cfg_wdata[3:0];
            if (calibrated_mode) begin
              cal_done   <= 1'b0;
              cal_failed <= 1'b0;
              lost_once  <= 1'b0;
              locked     <= 1'b0;
              gear       <= 1'b0;
              kp_active  <= KP_DEFAULT;
              enter_wait();
            end
          end

          default: ;
        endcase
    end

  //----------------------------------------------------------------------------
  // sequencer steps
  //----------------------------------------------------------------------------
  task automatic closed_loop();
    integrator <= integrator_next;
    residue    <= sum[FRAC-1:0];
    fine       <= loop_fine;
    limit      <= limit + 12'd1;
  endtask

  // fine from the filter with the integrator held
  task automatic integrator_held_loop();
    residue <= sum[FRAC-1:0];
    fine    <= loop_fine;
  endtask

  // a measured step of step_pair, kept also as the latest of its carry bit
  task automatic measured_pair(logic [10:0] found);
    pair_step[step_pair]                   <= kept_now(found);
    pair_known[step_pair]                  <= 1'b1;
    class_step[carry_bit(step_pair[3:0])]  <= kept_now(found);
    class_pair[carry_bit(step_pair[3:0])]  <= step_pair;
    class_known[carry_bit(step_pair[3:0])] <= 1'b1;
  endtask

  task automatic enter_wait();
    state      <= WAIT;
    pair_known <= '0;
    class_known <= '0;
    drift_sum  <= '0;
    step_drift <= '0;
    current    <= 2'd0;
    s          <= 2'd0;
    sel        <= 2'b11;
    count      <= '0;
    integrator <= MID;
    residue    <= '0;
    band       <= 5'd16;
    fine       <= 8'd128;
  endtask

  // The tile stops at this edge; the band first moves at the next.
  task automatic enter_search();
    state        <= SEARCH;
    search_phase <= START;
    sel          <= 2'b11;
    locked       <= 1'b0;
    gear         <= 1'b0;
    count        <= '0;
  endtask

  task automatic enter_search_at(logic [1:0] index);
    enter_search();
    current <= index;
    s       <= index;
  endtask

  task automatic end_search(logic [4:0] found, logic [9:0] found_count);
    if (search_failed(found, found_count))
      fail();
    else begin
      band       <= found;
      fine       <= 8'd128;
      integrator <= MID;
      residue    <= '0;
      kp_active  <= KP_DEFAULT;
      gear       <= 1'b1;
      good       <= '0;
      limit      <= '0;
      clearing   <= 2'b11;
      state      <= PULLIN;
    end
  endtask

  task automatic enter_trim();
    state            <= TRIM;
    trim_code        <= locked_code;
    pair             <= '0;
    step             <= '0;
    count            <= '0;
    trim_accumulator <= '0;
    trim_rung        <= '0;
    trim_offset      <= spread_offset(3'd0);
    pair_sum         <= '0;
    pair_void        <= 1'b0;
    voids            <= '0;
  endtask

  // The neighbour towards mid code, or the one inside at an end band
  logic mid_above;

  assign mid_above = band == 5'd0 || (band != 5'd31 && integer_part >= 8'd128);

  task automatic enter_step();
    state       <= STEP;
    count       <= '0;
    step_up     <= mid_above;
    step_band   <= mid_above ? band + 5'd1 : band - 5'd1;
    step_offset <= 18'(STEP_GUESS) << 10;
    sum_own     <= '0;
    sum_other   <= '0;
  endtask

  // back to the stored entry of the current N through a relock, clk_tile stopped
  task automatic relock_current();
    hop_offset <= '0;
    locked     <= 1'b0;
    gear       <= 1'b0;
    state      <= HOP;
  endtask

  task automatic enter_track();
    state      <= TRACK;
    locked     <= 1'b1;
    sel        <= freq_applied[3:2];
    count      <= '0;
    handing    <= 1'b0;
    fresh      <= 1'b1;
  endtask

  // S moves at this edge, band and integrator at the next.
  task automatic start_hop(logic [3:0] next);
    freq_applied <= next;
    pending      <= 1'b0;
    s            <= next[1:0];
    current      <= next[1:0];
    locked       <= 1'b0;
    hop_offset   <= hop_step_offset(current, next[1:0], shared_product[23:0]);
    if (stale[next[1:0]]) begin
      enter_search();
    end else begin
      sel   <= next[3:2] > sel ? next[3:2] : sel;
      state <= HOP;
    end
  endtask

  task automatic fail();
    state      <= FAILED;
    cal_failed <= 1'b1;
    locked     <= 1'b0;
    sel        <= 2'b11;
    band       <= '0;
    fine       <= '0;
    gear       <= 1'b0;
  endtask

  //----------------------------------------------------------------------------
  // register reads
  //----------------------------------------------------------------------------
  always_comb
    case (cfg_addr)
      ADDR_CTRL:   cfg_rdata = {12'd0, ctrl_gain_override, ctrl_open_loop, ctrl_calibrate, ctrl_enable};
      ADDR_FREQ:   cfg_rdata = {12'd0, freq_applied};
      ADDR_STATUS: cfg_rdata = {4'd0, state, 2'd0, |stale, cal_failed, cal_done, pending, lost_lock, locked};
      ADDR_PRESET: cfg_rdata = {3'd0, preset};
      ADDR_GAIN:   cfg_rdata = {1'b0, gear, gain[13], kp};
      ADDR_TABLE0: cfg_rdata = {table_band[0], table_integrator[0]};
      ADDR_TABLE1: cfg_rdata = {table_band[1], table_integrator[1]};
      ADDR_TABLE2: cfg_rdata = {table_band[2], table_integrator[2]};
      ADDR_TABLE3: cfg_rdata = {table_band[3], table_integrator[3]};
      ADDR_VTRIM:  cfg_rdata = {12'd0, vtrim_code};
      ADDR_TRIM:   cfg_rdata = trim_sum;
      ADDR_STEP0:  cfg_rdata = {5'd0, table_step[0]};
      ADDR_STEP1:  cfg_rdata = {5'd0, table_step[1]};
      ADDR_STEP2:  cfg_rdata = {5'd0, table_step[2]};
      ADDR_STEP3:  cfg_rdata = {5'd0, table_step[3]};
      default:     cfg_rdata = 16'd0;
    endcase

endmodule

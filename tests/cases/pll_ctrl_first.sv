//------------------------------------------------------------------------------
// pll_ctrl_first.sv  First pll_ctrl, reference for direct mode
//------------------------------------------------------------------------------
module pll_ctrl_first #(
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
  output logic        locked
);

  localparam logic [3:0] ADDR_CTRL   = 4'd0;
  localparam logic [3:0] ADDR_FREQ   = 4'd1;
  localparam logic [3:0] ADDR_PRESET = 4'd3;
  localparam logic [3:0] ADDR_GAIN   = 4'd4;

  localparam int WIDTH = FRAC + 10;

  //----------------------------------------------------------------------------
  // registers
  //----------------------------------------------------------------------------
  logic        ctrl_enable, ctrl_open_loop, ctrl_gain_override;
  logic [3:0]  freq;
  logic [12:0] preset;
  logic [13:0] gain;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ctrl_enable        <= 1'b1;
      ctrl_open_loop     <= 1'b1;
      ctrl_gain_override <= 1'b0;
      freq               <= 4'b1011;
      preset             <= {5'd16, 8'd128};
      gain               <= {KI_DEFAULT, KP_DEFAULT};
    end else if (cfg_we)
      case (cfg_addr)
        ADDR_CTRL:   {ctrl_gain_override, ctrl_open_loop, ctrl_enable} <= {cfg_wdata[3:2], cfg_wdata[0]};
        ADDR_FREQ:   freq   <= cfg_wdata[3:0];
        ADDR_PRESET: preset <= cfg_wdata[12:0];
        ADDR_GAIN:   gain   <= cfg_wdata[13:0];
        default: ;
      endcase

  always_comb
    case (cfg_addr)
      ADDR_CTRL:   cfg_rdata = {12'd0, ctrl_gain_override, ctrl_open_loop, 1'b0, ctrl_enable};
      ADDR_FREQ:   cfg_rdata = {12'd0, freq};
      ADDR_PRESET: cfg_rdata = {3'd0, preset};
      ADDR_GAIN:   cfg_rdata = {2'd0, gain};
      default:     cfg_rdata = 16'd0;
    endcase

  assign en_analog = ctrl_enable;
  assign s         = freq[1:0];
  assign sel       = freq[3:2];
  assign locked    = 1'b0;

  //----------------------------------------------------------------------------
  // div8 synchroniser
  //----------------------------------------------------------------------------
  logic [1:0] div8_sync;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) div8_sync <= '0;
    else        div8_sync <= {div8_sync[0], div8};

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
  // signed phase error
  //----------------------------------------------------------------------------
  logic [3:0]        ones;
  logic signed [4:0] error;

  always_comb begin
    ones = '0;
    for (int k = 0; k < 12; k++) ones += {3'd0, q_held[k]};
  end

  // Outside the line's range the sign detector gives the sign.
  always_comb
    if (ones == 4'd0 || ones == 4'd12) error = lead_held ? 5'sd6 : -5'sd6;
    else                               error = $signed({1'b0, ones}) - 5'sd6;

  //----------------------------------------------------------------------------
  // PI filter
  //----------------------------------------------------------------------------
  // Kp carries ten fractional bits and the integrator FRAC. A positive error
  // means the divided edge leads, so the DCO is slowed.
  logic [12:0]              kp;
  logic                     ki_select;
  logic signed [WIDTH-1:0]  proportional, integral_step, integrator, control;

  assign kp        = ctrl_gain_override ? gain[12:0] : KP_DEFAULT;
  assign ki_select = ctrl_gain_override ? gain[13]   : KI_DEFAULT;

  logic signed [WIDTH-1:0] kp_wide, error_wide;

  assign kp_wide    = WIDTH'(signed'({1'b0, kp}));
  assign error_wide = WIDTH'(error);

  always_comb begin
    proportional  = (kp_wide * error_wide) <<< (FRAC - 10);
    integral_step = ki_select ? proportional >>> 6 : proportional >>> 5;
  end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)              integrator <= WIDTH'({preset[7:0], FRAC'(0)});
    else if (ctrl_open_loop) integrator <= WIDTH'({preset[7:0], FRAC'(0)});
    else                     integrator <= saturate(integrator - integral_step);

  assign control = saturate(integrator - proportional);

  function automatic logic signed [WIDTH-1:0] saturate(logic signed [WIDTH-1:0] value);
    localparam logic signed [WIDTH-1:0] TOP = WIDTH'({8'hff, {FRAC{1'b1}}});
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

  assign sum  = {1'b0, residue} + {1'b0, control[FRAC-1:0]};
  assign code = {1'b0, control[FRAC+7:FRAC]} + {8'd0, sum[FRAC]};

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      residue <= '0;
      fine    <= 8'd128;
      band    <= 5'd16;
    end else if (ctrl_open_loop) begin
      residue <= '0;
      fine    <= preset[7:0];
      band    <= preset[12:8];
    end else begin
      residue <= sum[FRAC-1:0];
      fine    <= code[8] ? 8'hff : code[7:0];
      band    <= preset[12:8];
    end

endmodule

//------------------------------------------------------------------------------
// reset_tb.sv  Outputs of pll_ctrl known after reset from unknown state
//------------------------------------------------------------------------------
`timescale 1ps/1ps
module reset_tb;

  localparam int PERIOD = 25000;
  localparam int CHECK_CYCLES = 48;

  // no initial values: every input and register starts unknown
  logic        ref_clk;
  logic        rst_n;
  logic [11:0] tdc_q;
  logic        tdc_lead;
  logic        div8;
  logic [3:0]  cfg_addr;
  logic [15:0] cfg_wdata;
  logic        cfg_we;

  logic [15:0] cfg_rdata;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic [1:0]  s, sel;
  logic        en_analog, locked, tdc_clear;
  logic [3:0]  vtrim;

  pll_ctrl dut (
    .ref_clk, .rst_n, .tdc_q, .tdc_lead, .div8,
    .cfg_addr, .cfg_wdata, .cfg_we, .cfg_rdata,
    .band, .fine, .s, .sel, .en_analog, .locked, .vtrim, .tdc_clear
  );

  // every output bit, with cfg_rdata for each address
  localparam int PORT_BITS = 5 + 8 + 2 + 2 + 1 + 1 + 4 + 1;

  logic [PORT_BITS-1:0] seen_ports;
  logic [15:0]          seen_rdata [16];

  function automatic int unknown_bits(input logic [PORT_BITS-1:0] value);
    int count = 0;
    for (int k = 0; k < PORT_BITS; k++) if (value[k] !== 1'b0 && value[k] !== 1'b1) count++;
    return count;
  endfunction

  function automatic int unknown_word(input logic [15:0] value);
    int count = 0;
    for (int k = 0; k < 16; k++) if (value[k] !== 1'b0 && value[k] !== 1'b1) count++;
    return count;
  endfunction

  // An output bit counts once if it is unknown at any check after reset.
  task automatic sample();
    logic [PORT_BITS-1:0] now;
    now = {band, fine, s, sel, en_analog, locked, vtrim, tdc_clear};
    for (int k = 0; k < PORT_BITS; k++)
      if (now[k] !== 1'b0 && now[k] !== 1'b1) seen_ports[k] = 1'bx;
    for (int k = 0; k < 16; k++)
      if (cfg_rdata[k] !== 1'b0 && cfg_rdata[k] !== 1'b1) seen_rdata[cfg_addr][k] = 1'bx;
  endtask

  initial begin
    int total;
    seen_ports = '0;
    for (int a = 0; a < 16; a++) seen_rdata[a] = '0;

    // unknown clock and inputs, then reset with the inputs still unknown
    #(3 * PERIOD);
    rst_n = 1'b0;
    #(PERIOD);
    ref_clk = 1'b0;
    repeat (4) #(PERIOD / 2) ref_clk = ~ref_clk;

    // inputs known, reset released
    tdc_q     = 12'b000000111111;
    tdc_lead  = 1'b1;
    div8      = 1'b0;
    cfg_addr  = 4'd0;
    cfg_wdata = 16'd0;
    cfg_we    = 1'b0;
    #(PERIOD / 4);
    rst_n = 1'b1;
    #1;
    for (int a = 0; a < 16; a++) begin
      cfg_addr = a;
      #1 sample();
    end

    for (int cycle = 0; cycle < CHECK_CYCLES; cycle++) begin
      #(PERIOD / 2) ref_clk = ~ref_clk;
      div8 = cycle % 8 < 4;
      #(PERIOD / 2) ref_clk = ~ref_clk;
      for (int a = 0; a < 16; a++) begin
        cfg_addr = a;
        #1 sample();
      end
      cfg_addr = 4'd0;
    end

    total = unknown_bits(seen_ports);
    for (int a = 0; a < 16; a++) total += unknown_word(seen_rdata[a]);
    $display("reset_unknown = %0d", total);
    $finish;
  end

endmodule

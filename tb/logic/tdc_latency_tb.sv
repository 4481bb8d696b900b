//------------------------------------------------------------------------------
// tdc_latency_tb.sv  Fine code answers a TDC step one cycle later
//------------------------------------------------------------------------------
`timescale 1ps/1ps
module tdc_latency_tb;

  localparam int PERIOD = 25000;
  localparam int CLOCK_TO_Q = 300;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [11:0] tdc_q = 12'b000000111111;
  logic        tdc_lead = 1'b1;
  logic [3:0]  cfg_addr = '0;
  logic [15:0] cfg_wdata = '0;
  logic        cfg_we = 1'b0;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic [1:0]  s, sel;
  logic        en_analog, locked;
  logic [3:0]  vtrim;
  logic [15:0] cfg_rdata;

  pll_ctrl dut (
    .ref_clk, .rst_n, .tdc_q, .tdc_lead, .div8(1'b0),
    .cfg_addr, .cfg_wdata, .cfg_we, .cfg_rdata,
    .band, .fine, .s, .sel, .en_analog, .locked, .vtrim
  );

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  task automatic write(input logic [3:0] addr, input logic [15:0] data);
    @(negedge ref_clk);
    cfg_addr  = addr;
    cfg_wdata = data;
    cfg_we    = 1'b1;
    @(negedge ref_clk);
    cfg_we    = 1'b0;
  endtask

  int         changed_at;
  logic [7:0] fine_before;

  initial begin
    #1000 rst_n = 1'b0;
    #1000 rst_n = 1'b1;

    // preset at mid code, closed loop
    write(4'd3, {3'd0, 5'd16, 8'd128});
    write(4'd0, 16'h0001);
    repeat (8) @(posedge ref_clk);
    #1;
    fine_before = fine;

    // TDC step just after a sampling edge
    @(posedge ref_clk);
    #(CLOCK_TO_Q) tdc_q = 12'b000000000011;

    changed_at = -1;
    for (int cycle = 1; cycle <= 4; cycle++) begin
      @(posedge ref_clk);
      #1;
      if (changed_at < 0 && fine !== fine_before) changed_at = cycle;
    end

    if (changed_at == 1) $display("PASS latency 1 cycle (fine %0d to %0d)", fine_before, fine);
    else                 $display("FAIL latency %0d cycles", changed_at);
    $finish;
  end

endmodule

//------------------------------------------------------------------------------
// hop_load_tb.sv  Stored-table load and hop of the hop cosim build
//------------------------------------------------------------------------------
`timescale 1ps/1ps
module hop_load_tb;

  localparam int PERIOD     = 25000;
  localparam int KP         = 696;
  localparam int BAND_FROM  = 10;
  localparam int FINE_FROM  = 141;
  localparam int BAND_TO    = 18;
  localparam int FINE_TO    = 109;
  localparam int HOP_OFFSET = (KP * 1379 * 3 + 32768) >>> 16;

  logic        ref_clk = 1'b0;
  logic        rst_n   = 1'b1;
  logic        write   = 1'b0;
  logic        high    = 1'b0;
  logic [7:0]  data    = '0;
  logic [3:0]  addr    = '0;
  logic [23:0] dout;
  int          failures = 0;

  // Six ones and a lag sign read as zero error.
  pll_ctrl_hop_cosim dut (
    .din  ({write, high, data, addr, 1'b0, 1'b0, 12'b000000111111, rst_n, ref_clk}),
    .dout (dout)
  );

  wire [7:0] fine   = dout[7:0];
  wire [4:0] band   = dout[12:8];
  wire [1:0] s      = dout[14:13];
  wire       locked = dout[18];

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  // one word a byte an edge, low byte first
  task automatic put(input logic [3:0] address, input logic [15:0] word);
    for (int half = 0; half < 2; half++) begin
      @(negedge ref_clk);
      write = 1'b1;
      high  = half[0];
      addr  = address;
      data  = half ? word[15:8] : word[7:0];
    end
    @(negedge ref_clk);
    write = 1'b0;
    high  = 1'b0;
  endtask

  task automatic expect_that(input logic held, input string what);
    if (!held) begin
      failures++;
      $display("FAIL %s: band %0d fine %0d s %0d locked %0d", what, band, fine, s, locked);
    end
  endtask

  initial begin
    #100 rst_n = 1'b0;
    #100 rst_n = 1'b1;

    // direct mode at N = 12
    put(4'd3, 16'(BAND_FROM << 8 | FINE_FROM));
    put(4'd4, 16'(KP));
    put(4'd1, 16'd0);
    put(4'd0, 16'd9);
    repeat (4) @(posedge ref_clk);
    expect_that(band == BAND_FROM && s == 2'd0 && !locked, "direct mode at N = 12");

    // entries and the tracking state
    put(4'd15, 16'(BAND_TO << 8 | FINE_TO));
    @(posedge ref_clk); #1;
    expect_that(locked && dut.cosim.ctrl.state == 4'd10, "tracking after the load");
    expect_that(dut.cosim.ctrl.table_band[0] == BAND_FROM && dut.cosim.ctrl.table_integrator[0][10:3] == fine,
                "entry 0 from the running codes");
    expect_that(dut.cosim.ctrl.table_band[3] == BAND_TO && dut.cosim.ctrl.table_integrator[3] == 11'(FINE_TO << 3),
                "entry 3 from the word");

    // hop through FREQ
    put(4'd1, 16'd3);
    @(posedge ref_clk); #1;
    expect_that(s == 2'd3 && band == BAND_FROM && !locked, "S at the hop's edge");
    @(posedge ref_clk); #1;
    expect_that(band == BAND_TO && fine == FINE_TO + HOP_OFFSET, "entry and hop offset at the next edge");
    $display("hop_offset = %0d", fine - FINE_TO);
    @(posedge ref_clk); #1;
    expect_that(band == BAND_TO && fine == FINE_TO, "entry after the offset's edge");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

//------------------------------------------------------------------------------
// pll_ctrl_cosim.v  pll_ctrl behind one input and one output vector
//------------------------------------------------------------------------------
// ngspice's Verilator shim reorders ports and handles at most 32 bits a
// vector, so the loop deck writes registers a byte at a time: a write with
// high = 0 holds the low byte, one with high = 1 completes the word.
`timescale 1ps/1ps
module pll_ctrl_cosim (
  input  wire [29:0] din,
  output wire [23:0] dout
);

  wire       ref_clk = din[0];
  wire       rst_n   = din[1];
  wire [3:0] addr    = din[19:16];
  wire [7:0] data    = din[27:20];
  wire       high    = din[28];
  wire       write   = din[29];

  reg  [7:0] low_byte;

  always @(posedge ref_clk or negedge rst_n)
    if (!rst_n)              low_byte <= 8'd0;
    else if (write && !high) low_byte <= data;

  pll_ctrl ctrl (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .tdc_q     (din[13:2]),
    .tdc_lead  (din[14]),
    .div8      (din[15]),
    .cfg_addr  (addr),
    .cfg_wdata ({data, low_byte}),
    .cfg_we    (write && high),
    .cfg_rdata (),
    .fine      (dout[7:0]),
    .band      (dout[12:8]),
    .s         (dout[14:13]),
    .sel       (dout[16:15]),
    .en_analog (dout[17]),
    .locked    (dout[18]),
    .vtrim     (dout[22:19]),
    .tdc_clear (dout[23])
  );

endmodule

//------------------------------------------------------------------------------
// pll_ctrl_hop_cosim.v  pll_ctrl for Icarus with a stored-table load
//------------------------------------------------------------------------------
// pll_ctrl_cosim behind the same vectors. TABLE0-3 are read only and only a
// calibration fills them, which is far too long for a transistor run, so a
// word written to address 15 stands in for it: at the next falling edge of
// ref_clk entry 0 takes the running band and integrator, entry 3 takes the
// word's band and fine, and pll_ctrl enters the tracking state at N = 12 in
// calibrated mode. pll_ctrl itself ignores address 15.
`timescale 1ps/1ps
module pll_ctrl_hop_cosim (
  input  wire [29:0] din,
  output wire [23:0] dout
);

  localparam [3:0] ADDR_LOAD = 4'd15;
  localparam [3:0] TRACK     = 4'd10;

  wire       ref_clk = din[0];
  wire       rst_n   = din[1];
  wire [3:0] addr    = din[19:16];
  wire [7:0] data    = din[27:20];
  wire       high    = din[28];
  wire       write   = din[29];

  reg        load;
  reg  [4:0] load_band;
  reg  [7:0] load_fine;

  // load request
  always @(posedge ref_clk or negedge rst_n)
    if (!rst_n) load <= 1'b0;
    else if (write && high && addr == ADDR_LOAD) begin
      load      <= 1'b1;
      load_band <= data[4:0];
      load_fine <= cosim.low_byte;
    end else
      load <= 1'b0;

  // table load
  // Written half a period after the rising edge, so that no register of
  // pll_ctrl is assigned twice in one time step.
  always @(negedge ref_clk)
    if (load) begin
      cosim.ctrl.table_band[0]       = cosim.ctrl.band;
      cosim.ctrl.table_integrator[0] = cosim.ctrl.stored_integrator;
      cosim.ctrl.table_band[3]       = load_band;
      cosim.ctrl.table_integrator[3] = {load_fine, 3'b000};
      cosim.ctrl.stale               = 4'b0000;
      cosim.ctrl.current             = 2'd0;
      cosim.ctrl.ctrl_calibrate      = 1'b1;
      cosim.ctrl.cal_done            = 1'b1;
      cosim.ctrl.lost_once           = 1'b0;
      cosim.ctrl.locked              = 1'b1;
      cosim.ctrl.count               = 12'd0;
      cosim.ctrl.limit               = 12'd0;
      cosim.ctrl.state               = TRACK;
    end

  pll_ctrl_cosim cosim (
    .din  (din),
    .dout (dout)
  );

endmodule

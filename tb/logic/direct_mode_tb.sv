//------------------------------------------------------------------------------
// direct_mode_tb.sv  Direct mode against the first pll_ctrl
//------------------------------------------------------------------------------
`timescale 1ps/1ps
module direct_mode_tb;

  localparam int PERIOD     = 25000;
  localparam int CLOCK_TO_Q = 300;
  localparam int ROUNDS     = 8;
  localparam int CYCLES     = 600;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [11:0] tdc_q = 12'b000000111111;
  logic        tdc_lead = 1'b1;
  logic        div8 = 1'b0;
  logic [3:0]  cfg_addr = '0;
  logic [15:0] cfg_wdata = '0;
  logic        cfg_we = 1'b0;

  logic [4:0]  band, band_first;
  logic [7:0]  fine, fine_first;
  logic [1:0]  s, s_first, sel, sel_first;
  logic        en_analog, en_first, locked, locked_first;
  logic [15:0] rdata, rdata_first;
  logic [3:0]  vtrim;

  pll_ctrl dut (
    .ref_clk, .rst_n, .tdc_q, .tdc_lead, .div8,
    .cfg_addr, .cfg_wdata, .cfg_we, .cfg_rdata(rdata),
    .band, .fine, .s, .sel, .en_analog, .locked, .vtrim
  );

  pll_ctrl_first first (
    .ref_clk, .rst_n, .tdc_q, .tdc_lead, .div8,
    .cfg_addr, .cfg_wdata, .cfg_we, .cfg_rdata(rdata_first),
    .band(band_first), .fine(fine_first), .s(s_first), .sel(sel_first),
    .en_analog(en_first), .locked(locked_first)
  );

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  //----------------------------------------------------------------------------
  // random TDC readings
  //----------------------------------------------------------------------------
  // Without +saturated the readings keep 1 to 11 ones, where the two filters
  // must agree; with it, codes 0 and 12 come in too.
  bit with_saturated;

  function automatic logic [11:0] reading(input int ones_wanted);
    logic [11:0] q;
    int          placed;
    q = '0;
    placed = 0;
    while (placed < ones_wanted) begin
      int k;
      k = $urandom % 12;
      if (!q[k]) begin
        q[k] = 1'b1;
        placed++;
      end
    end
    return q;
  endfunction

  // The two samples that a sign detector clear makes the logic skip read
  // as zero error in both, so they are given as six ones.
  always @(posedge ref_clk) begin
    int ones_wanted;
    #(CLOCK_TO_Q);
    ones_wanted = with_saturated ? $urandom % 13 : 1 + $urandom % 11;
    tdc_q    = dut.clearing != 2'b00 ? 12'b000000111111 : reading(ones_wanted);
    tdc_lead = $urandom % 2;
    div8     = $urandom % 2;
  end

  //----------------------------------------------------------------------------
  // register writes as the cosim wrapper makes them
  //----------------------------------------------------------------------------
  // The loop deck sends each word a byte at a time, half a cycle before the
  // edges; only the high byte raises cfg_we.
  task automatic write(input logic [3:0] addr, input logic [15:0] data);
    @(negedge ref_clk);
    cfg_addr  = addr;
    cfg_wdata = {8'd0, data[7:0]};
    cfg_we    = 1'b0;
    @(negedge ref_clk);
    cfg_wdata = data;
    cfg_we    = 1'b1;
    @(negedge ref_clk);
    cfg_we    = 1'b0;
    cfg_addr  = 4'd0;
  endtask

  //----------------------------------------------------------------------------
  // comparison
  //----------------------------------------------------------------------------
  int mismatches = 0, compared = 0, fine_changes = 0, saturated_cycles = 0;
  logic [7:0] fine_last;
  bit comparing = 1'b0;

  always @(negedge ref_clk)
    if (comparing) begin
      compared++;
      if (fine !== fine_first || band !== band_first || s !== s_first) begin
        mismatches++;
        if (mismatches <= 5)
          $display("mismatch at %0t: fine %0d/%0d band %0d/%0d s %0d/%0d", $time,
                   fine, fine_first, band, band_first, s, s_first);
      end
      if (fine !== fine_last) fine_changes++;
      fine_last = fine;
      if (dut.saturated) saturated_cycles++;
    end

  //----------------------------------------------------------------------------
  // rounds
  //----------------------------------------------------------------------------
  initial begin
    with_saturated = $test$plusargs("saturated");
    for (int round = 0; round < ROUNDS; round++) begin
      logic [4:0]  preset_band;
      logic [7:0]  preset_fine;
      logic [12:0] kp_code;
      logic        ki_select;

      rst_n = 1'b0;
      repeat (2) @(posedge ref_clk);
      #1000 rst_n = 1'b1;
      comparing = 1'b1;

      // the loop bench's sequence
      preset_band = $urandom % 32;
      preset_fine = $urandom % 256;
      kp_code     = 100 + $urandom % 3000;
      ki_select   = $urandom % 2;
      write(4'd3, {3'd0, preset_band, preset_fine});
      write(4'd4, {2'd0, ki_select, kp_code});
      write(4'd0, round % 2 ? 16'h0001 : 16'h0009);
      write(4'd1, 16'h0003);

      // later writes of the same registers
      for (int cycle = 0; cycle < CYCLES; cycle++) begin
        @(negedge ref_clk);
        if (round >= 4 && $urandom % 100 == 0) begin
          case ($urandom % 3)
            0: write(4'd3, $urandom % 8192);
            1: write(4'd4, $urandom % 16384);
            default: write(4'd1, $urandom % 16);
          endcase
        end
      end
      comparing = 1'b0;
    end

    $display("compared = %0d", compared);
    $display("fine_changes = %0d", fine_changes);
    $display("saturated_cycles = %0d", saturated_cycles);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule

*------------------------------------------------------------------------------
* postdiv.sp  Glitch-free /1 /2 /4 post-divider and tile clock driver
*------------------------------------------------------------------------------
.include parts/postdiv_gates.sp
.include parts/postdiv_flops.sp

.subckt postdiv vdd vss rst_n clk sel1 sel0 clk_tile

*------------------------------------------------------------------------------
* clock buffers
*------------------------------------------------------------------------------
* clki carries about 40 fF of flop and mux gates. The delay_inverter table
* gives 35 ps a stage for wn 0.84 and 31 ps for wn 1.26 at tt and P/N 2; the
* second stage is wider than its nearest row.
xclkb   vdd vss clk   clkb  postdiv_inv wn=0.84 wp=1.68
xclki   vdd vss clkb  clki  postdiv_inv wn=1.68 wp=3.36

*------------------------------------------------------------------------------
* select synchroniser
*------------------------------------------------------------------------------
* a = !sel one cycle late and b = sel two cycles late. b is set to 11
* (stopped) while rst_n is low, so the release never opens a ratio by itself.
* clk-to-q 186 ps rise and 295 ps fall at ss from the delay_tspc table.
xa1     vdd vss sel1  clki a1  postdiv_tspc
xa0     vdd vss sel0  clki a0  postdiv_tspc
xb1     vdd vss a1 rst_n clki b1 postdiv_tspc_set
xb0     vdd vss a0 rst_n clki b0 postdiv_tspc_set

* keepers
xa1n    vdd vss a1    a1n   postdiv_inv
xa0n    vdd vss a0    a0n   postdiv_inv
xka1    vdd vss a1n   a1    postdiv_keep
xka0    vdd vss a0n   a0    postdiv_keep
xb1n    vdd vss b1    b1n   postdiv_inv
xb0n    vdd vss b0    b0n   postdiv_inv
xkb1    vdd vss b1n   b1    postdiv_keep
xkb0    vdd vss b0n   b0    postdiv_keep

* A bit is unsettled (u high) when a and b show the same level, that is when
* the two last samples of sel differ. The two bits can resolve one cycle
* apart, so no code is taken while either is unsettled.
xu1     vdd vss a1 a1n b1 u1 postdiv_xnor2
xu0     vdd vss a0 a0n b0 u0 postdiv_xnor2

*------------------------------------------------------------------------------
* divide by 2 and 4
*------------------------------------------------------------------------------
* The count runs 00 11 10 01, so q1 has been low for a whole cycle when q0
* falls into 00. Both flops take clki, because a flop clocked by q0 would sit
* in its dynamic phase whenever clk stops with q0 high. clk-to-q 137 ps rise
* and 210 ps fall at ss for wn 0.84 from the delay_tspc table.
xq0     vdd vss q0    clki q0  postdiv_tspc wn=0.84 wp=1.68
xd1     vdd vss q0n q0 q1 d1   postdiv_xnor2
xq1     vdd vss d1    clki q1  postdiv_tspc wn=0.84 wp=1.68

* keepers
xq0n    vdd vss q0    q0n   postdiv_inv
xq1n    vdd vss q1    q1n   postdiv_inv
xkq0    vdd vss q0n   q0    postdiv_keep
xkq1    vdd vss q1n   q1    postdiv_keep

*------------------------------------------------------------------------------
* code latch
*------------------------------------------------------------------------------
* The latch is open while clk, q0 and q1 are all low and both bits are
* settled, which is the second half of count 00. Neither the old nor the new
* clock can then be cut, and every new clock starts at the next rising edge.
* It closes on clkb, one inverter ahead of the flops that move b.
xzero   vdd vss q0 q1 u1 u0 open postdiv_nor4
xgn     vdd vss clkb  open  gn  postdiv_nand2
xg      vdd vss gn    g     postdiv_inv

xs1     vdd vss b1 g gn rst_n s1 s1n postdiv_latch
xs0     vdd vss b0 g gn rst_n s0 s0n postdiv_latch

*------------------------------------------------------------------------------
* output mux and tile clock driver
*------------------------------------------------------------------------------
xo1     vdd vss clki s1n s0n o1 postdiv_nand3
xo2     vdd vss q0   s1n s0  o2 postdiv_nand3
xo4     vdd vss q1   s1  s0n o4 postdiv_nand3
xpre    vdd vss o1 o2 o4 pre postdiv_nand3
* P/N of 3 at the output balances the edges into the clkbuf_16 and 110 fF:
* 135 ps rise and 135 ps fall, 10 to 90 %, at tt (simulated).
xdrv    vdd vss pre drv postdiv_inv wn=1.0 wp=2.0
xout    vdd vss drv clk_tile postdiv_inv wn=4.0 wp=12.0

*------------------------------------------------------------------------------
* wire loads
*------------------------------------------------------------------------------
cw_clkb   clkb   vss 2f
cw_clki   clki   vss 2f
cw_a1     a1     vss 2f
cw_a0     a0     vss 2f
cw_a1n    a1n    vss 2f
cw_a0n    a0n    vss 2f
cw_b1     b1     vss 2f
cw_b0     b0     vss 2f
cw_b1n    b1n    vss 2f
cw_b0n    b0n    vss 2f
cw_u1     u1     vss 2f
cw_u0     u0     vss 2f
cw_q0     q0     vss 2f
cw_q1     q1     vss 2f
cw_q0n    q0n    vss 2f
cw_q1n    q1n    vss 2f
cw_d1     d1     vss 2f
cw_open   open   vss 2f
cw_gn     gn     vss 2f
cw_g      g      vss 2f
cw_s1     s1     vss 2f
cw_s0     s0     vss 2f
cw_s1n    s1n    vss 2f
cw_s0n    s0n    vss 2f
cw_o1     o1     vss 2f
cw_o2     o2     vss 2f
cw_o4     o4     vss 2f
cw_pre    pre    vss 2f
cw_drv    drv    vss 2f

.ends postdiv

*------------------------------------------------------------------------------
* postdiv_flops.sp  TSPC flip-flops and code latch of the post-divider
*------------------------------------------------------------------------------
* Gates come from postdiv_gates.sp, which the cell file includes first. The
* TSPC flops capture on the rising edge of clk and give qn = !d. Their
* output floats while clk is low, so the cell adds a keeper on every one.

*------------------------------------------------------------------------------
* TSPC flip-flop
*------------------------------------------------------------------------------
* The evaluating stack is twice wn, so b falls before the output pull-down
* can dip qn when clk rises on a precharged b.
.subckt postdiv_tspc vdd vss d clk qn wn=0.42 wp=0.84

* input latch, open while clk is low
xp1  x1 d   vdd vdd sky130_fd_pr__pfet_01v8 w={wp}    l=0.15 ad={0.29*wp}    as={0.29*wp}    pd={2*(wp+0.29)}    ps={2*(wp+0.29)}
xp2  a  clk x1  vdd sky130_fd_pr__pfet_01v8 w={wp}    l=0.15 ad={0.29*wp}    as={0.29*wp}    pd={2*(wp+0.29)}    ps={2*(wp+0.29)}
xn1  a  d   vss vss sky130_fd_pr__nfet_01v8 w={wn}    l=0.15 ad={0.29*wn}    as={0.29*wn}    pd={2*(wn+0.29)}    ps={2*(wn+0.29)}

* precharged stage
xp3  b  clk vdd vdd sky130_fd_pr__pfet_01v8 w={wp}    l=0.15 ad={0.29*wp}    as={0.29*wp}    pd={2*(wp+0.29)}    ps={2*(wp+0.29)}
xn2  b  a   x2  vss sky130_fd_pr__nfet_01v8 w={2*wn}  l=0.15 ad={0.58*wn}    as={0.58*wn}    pd={2*(2*wn+0.29)}  ps={2*(2*wn+0.29)}
xn3  x2 clk vss vss sky130_fd_pr__nfet_01v8 w={2*wn}  l=0.15 ad={0.58*wn}    as={0.58*wn}    pd={2*(2*wn+0.29)}  ps={2*(2*wn+0.29)}

* output stage
xp4  qn b   vdd vdd sky130_fd_pr__pfet_01v8 w={wp}    l=0.15 ad={0.29*wp}    as={0.29*wp}    pd={2*(wp+0.29)}    ps={2*(wp+0.29)}
xn4  qn clk x3  vss sky130_fd_pr__nfet_01v8 w={1.5*wn} l=0.15 ad={0.435*wn}  as={0.435*wn}  pd={2*(1.5*wn+0.29)} ps={2*(1.5*wn+0.29)}
xn5  x3 b   vss vss sky130_fd_pr__nfet_01v8 w={1.5*wn} l=0.15 ad={0.435*wn}  as={0.435*wn}  pd={2*(1.5*wn+0.29)} ps={2*(1.5*wn+0.29)}

* wire loads
cw_x1  x1 vss 2f
cw_a   a  vss 2f
cw_b   b  vss 2f
cw_x2  x2 vss 2f
cw_x3  x3 vss 2f
.ends postdiv_tspc

*------------------------------------------------------------------------------
* TSPC flip-flop, set while rst_n is low
*------------------------------------------------------------------------------
* The input stage is a clocked nand, so qn = !(d rst_n) from the next rising
* edge of clk on. The set is synchronous.
.subckt postdiv_tspc_set vdd vss d rst_n clk qn wn=0.42 wp=0.84

* input latch, open while clk is low
xp1  x1 d     vdd vdd sky130_fd_pr__pfet_01v8 w={wp}    l=0.15 ad={0.29*wp}    as={0.29*wp}    pd={2*(wp+0.29)}    ps={2*(wp+0.29)}
xp1r x1 rst_n vdd vdd sky130_fd_pr__pfet_01v8 w={wp}    l=0.15 ad={0.29*wp}    as={0.29*wp}    pd={2*(wp+0.29)}    ps={2*(wp+0.29)}
xp2  a  clk   x1  vdd sky130_fd_pr__pfet_01v8 w={wp}    l=0.15 ad={0.29*wp}    as={0.29*wp}    pd={2*(wp+0.29)}    ps={2*(wp+0.29)}
xn1  a  d     x0  vss sky130_fd_pr__nfet_01v8 w={2*wn}  l=0.15 ad={0.58*wn}    as={0.58*wn}    pd={2*(2*wn+0.29)}  ps={2*(2*wn+0.29)}
xn1r x0 rst_n vss vss sky130_fd_pr__nfet_01v8 w={2*wn}  l=0.15 ad={0.58*wn}    as={0.58*wn}    pd={2*(2*wn+0.29)}  ps={2*(2*wn+0.29)}

* precharged stage
xp3  b  clk   vdd vdd sky130_fd_pr__pfet_01v8 w={wp}    l=0.15 ad={0.29*wp}    as={0.29*wp}    pd={2*(wp+0.29)}    ps={2*(wp+0.29)}
xn2  b  a     x2  vss sky130_fd_pr__nfet_01v8 w={2*wn}  l=0.15 ad={0.58*wn}    as={0.58*wn}    pd={2*(2*wn+0.29)}  ps={2*(2*wn+0.29)}
xn3  x2 clk   vss vss sky130_fd_pr__nfet_01v8 w={2*wn}  l=0.15 ad={0.58*wn}    as={0.58*wn}    pd={2*(2*wn+0.29)}  ps={2*(2*wn+0.29)}

* output stage
xp4  qn b     vdd vdd sky130_fd_pr__pfet_01v8 w={wp}    l=0.15 ad={0.29*wp}    as={0.29*wp}    pd={2*(wp+0.29)}    ps={2*(wp+0.29)}
xn4  qn clk   x3  vss sky130_fd_pr__nfet_01v8 w={1.5*wn} l=0.15 ad={0.435*wn}  as={0.435*wn}  pd={2*(1.5*wn+0.29)} ps={2*(1.5*wn+0.29)}
xn5  x3 b     vss vss sky130_fd_pr__nfet_01v8 w={1.5*wn} l=0.15 ad={0.435*wn}  as={0.435*wn}  pd={2*(1.5*wn+0.29)} ps={2*(1.5*wn+0.29)}

* wire loads
cw_x0  x0 vss 2f
cw_x1  x1 vss 2f
cw_a   a  vss 2f
cw_b   b  vss 2f
cw_x2  x2 vss 2f
cw_x3  x3 vss 2f
.ends postdiv_tspc_set

*------------------------------------------------------------------------------
* code latch, open while g is high, set while rst_n is low
*------------------------------------------------------------------------------
* A clocked inverter takes d, because d is a TSPC output that floats while
* the latch is open and a pass gate would share its charge. q = d when open,
* q = 1 at once when rst_n falls.
.subckt postdiv_latch vdd vss d g gn rst_n q qn

* clocked input inverter
xp1  c1 d  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2  m  gn c1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2  m  g  c2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1  c2 d  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* storage loop, closed while g is low
xq   vdd vss m rst_n q postdiv_nand2
xqn  vdd vss q qn postdiv_inv
xfn  qn gn m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp  qn g  m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cw_c1  c1 vss 2f
cw_c2  c2 vss 2f
cw_m   m  vss 2f
.ends postdiv_latch

*------------------------------------------------------------------------------
* postdiv_gates.sp  Static CMOS gates of the post-divider
*------------------------------------------------------------------------------
* Widths are parameters (um) so that a gate can be scaled where it is placed.
* Every device is single-finger with contacted diffusion on both sides
* (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)).

*------------------------------------------------------------------------------
* inverter
*------------------------------------------------------------------------------
* P/N of 2 for equal edges: 47.0 ps against 47.7 ps per stage at tt from
* the delay_inverter table.
.subckt postdiv_inv vdd vss a y wn=0.42 wp=0.84
xn  y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp  y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends postdiv_inv

*------------------------------------------------------------------------------
* keeper
*------------------------------------------------------------------------------
* Weak inverter at L = 1 um that holds a TSPC output while clk is stopped.
* The output stage of the flop overrides it at every edge (simulated).
.subckt postdiv_keep vdd vss a y
xn  y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp  y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends postdiv_keep

*------------------------------------------------------------------------------
* nand2
*------------------------------------------------------------------------------
.subckt postdiv_nand2 vdd vss a b y wn=0.64 wp=0.84
xna  y  a sn  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb  sn b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa  y  a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb  y  b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends postdiv_nand2

*------------------------------------------------------------------------------
* nand3
*------------------------------------------------------------------------------
* Input a is nearest the output, so the clock goes there.
.subckt postdiv_nand3 vdd vss a b c y wn=0.84 wp=0.84
xna  y  a s1  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb  s1 b s2  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc  s2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa  y  a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb  y  b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc  y  c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends postdiv_nand3

*------------------------------------------------------------------------------
* nor4
*------------------------------------------------------------------------------
* Its inputs settle during the high phase of clk and it is read only in the
* low phase, so a slow four-high PMOS stack is acceptable.
.subckt postdiv_nor4 vdd vss a b c d y wn=0.42 wp=1.26
xna  y  a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb  y  b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc  y  c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnd  y  d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa  s1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb  s2 b s1  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc  s3 c s2  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpd  y  d s3  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
cw_s1  s1 vss 1f
cw_s2  s2 vss 1f
cw_s3  s3 vss 1f
.ends postdiv_nor4

*------------------------------------------------------------------------------
* xnor2, transmission-gate form
*------------------------------------------------------------------------------
* y = b when a is high and !b when a is low. The complement an comes from
* the cell, where it also feeds a keeper. a, an and b must all be driven.
.subckt postdiv_xnor2 vdd vss a an b y
xtn  b  a  y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp  b  an y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin  y  b  a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip  y  b an vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends postdiv_xnor2

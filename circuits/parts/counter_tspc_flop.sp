*------------------------------------------------------------------------------
* counter_tspc_flop.sp  TSPC flip-flop with reset and static output
*------------------------------------------------------------------------------
.subckt counter_tspc_flop vdd vss clk d rst_n q qn

* input latch
* Every PMOS of the counters is hvt, which leaks 0.5 nA at 1.26 um against
* 220 nA for pfet_01v8 at ff 125 C (simulated), so the dynamic nodes hold.
xmp1    x1       d        vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp2    a        clk      x1    vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn1    a        d        vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* precharged stage
* wider than the three-high output pull-down, so b falls before qn can dip
* when the clock rises on a precharged b
xmp3    b        clk      vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn2    b        a        x2    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn3    x2       clk      vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* output stage with reset
* The pull-up of qn must finish before a next-state input that rises after the
* clock edge pulls a low. At 0.84 with a keeper on b, a 1-to-0 capture of mod
* was undone at ss -40 C (simulated), so b has no keeper and xmp4 is 1.68.
xmp4    qn       b        vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xmp5    qn       rst_n    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn4    qn       clk      x3    vss  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
xmn5    x3       b        x4    vss  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
xmn6    x4       rst_n    vss   vss  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86

* output inverter and keeper
* The weak keeper holds qn while the clock is low, so q is static at any rate.
xmp6    q        qn       vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn7    q        qn       vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmk2    qn       q        vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmk3    qn       q        vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* wire loads
cw_x1 x1 vss 2f
cw_a  a  vss 2f
cw_b  b  vss 2f
cw_x2 x2 vss 2f
cw_x3 x3 vss 2f
cw_x4 x4 vss 2f
.ends counter_tspc_flop

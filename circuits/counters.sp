*------------------------------------------------------------------------------
* counters.sp  TSPC P and S counters with div and div8
*------------------------------------------------------------------------------
.include parts/counter_tspc_flop.sp
.include parts/counter_static_flop.sp

.subckt counters vdd vss rst_n clk s1 s0 mod div div8

*------------------------------------------------------------------------------
* clock buffer
*------------------------------------------------------------------------------
* five TSPC flops load ck with about 20 fF
xmp1    ckn      clk      vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn1    ckn      clk      vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp2    ck       ckn      vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xmn2    ck       ckn      vss   vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1

*------------------------------------------------------------------------------
* modulus code decode
*------------------------------------------------------------------------------
* s_none = !(s1 | s0), s_any = s1 | s0, s_both_n = !(s1 & s0)
xmp3    sn1      s1       vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp4    s_none   s0       sn1   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn3    s_none   s1       vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn4    s_none   s0       vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp5    s_any    s_none   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn5    s_any    s_none   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp6    s_both_n s1       vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp7    s_both_n s0       vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn6    s_both_n s1       sn2   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn7    sn2      s0       vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

*------------------------------------------------------------------------------
* next state
*------------------------------------------------------------------------------
* The P counter runs q1 q0 = 00, 01, 10. At the reload the thermometer takes
* mod = S > 0, t1 = S > 1 and t2 = S = 3, and it then shifts one place a cycle,
* so mod is high for the first S of the three prescaler cycles. The reload is
* the edge that leaves 01, at which q1 and div rise, so a count starts at its
* own div edge and S written after div edge k sets the interval from div edge
* k+1. The selects therefore take q0 and q0n, not q1. The gates are at or near
* the least width, because the next state has a whole prescaler cycle to
* settle.

* d0 = !(q0 | q1)
xmp8    pn1      q0       vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp9    d0       q1       pn1   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn8    d0       q0       vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn9    d0       q1       vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* dt2 = q0 & s1 & s0
* The selects take q0n, so q1n drives div alone and div rises sooner.
xmp10   tn1      q0n      vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp11   dt2      s_both_n tn1   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn10   dt2      q0n      vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn11   dt2      s_both_n vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* dt1 = q0 ? s1 : t2
xmp12   an1      q0       vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp13   an1      s1       vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp14   y1       q0n      an1   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp15   y1       t2       an1   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn12   y1       q0       an2   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn13   an2      s1       vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn14   y1       q0n      an3   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn15   an3      t2       vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp16   dt1      y1       vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn16   dt1      y1       vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* dm = q0 ? s_any : t1
xmp17   bn1      q0       vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp18   bn1      s_any    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp19   y2       q0n      bn1   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp20   y2       t1       bn1   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn17   y2       q0       bn2   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn18   bn2      s_any    vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn19   y2       q0n      bn3   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn20   bn3      t1       vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp21   dm       y2       vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn21   dm       y2       vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

*------------------------------------------------------------------------------
* output drivers
*------------------------------------------------------------------------------
* mod drives the 3.36 um modulus switch and 10 fF of wire
xmp22   mod      mn       vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xmn22   mod      mn       vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* div drives the TDC input and 10 fF of wire
xmp23   div      q1n      vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xmn23   div      q1n      vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmp24   div8     e8n      vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xmn24   div8     e8n      vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

*------------------------------------------------------------------------------
* flops
*------------------------------------------------------------------------------
* mod is registered on the rising edge of psc_out, about 3.4 input cycles
* before the input-high half in which the prescaler samples it. rst_n low
* clears every flop, so the prescaler divides by 4 during reset.
xq0   vdd vss ck  d0   rst_n q0 q0n counter_tspc_flop
xq1   vdd vss ck  q0   rst_n q1 q1n counter_tspc_flop
xt2   vdd vss ck  dt2  rst_n t2 t2n counter_tspc_flop
xt1   vdd vss ck  dt1  rst_n t1 t1n counter_tspc_flop
xm    vdd vss ck  dm   rst_n m  mn  counter_tspc_flop

* div8 ripple divider
* static flops, because they hold their state for microseconds at the low end
xe2   vdd vss q1  e2n  rst_n e2 e2n counter_static_flop
xe4   vdd vss e2n e4n  rst_n e4 e4n counter_static_flop
xe8   vdd vss e4n e8n  rst_n e8 e8n counter_static_flop

*------------------------------------------------------------------------------
* wire loads
*------------------------------------------------------------------------------
cw_ckn      ckn      vss 2f
cw_ck       ck       vss 2f
cw_sn1      sn1      vss 2f
cw_s_none   s_none   vss 2f
cw_s_any    s_any    vss 2f
cw_s_both_n s_both_n vss 2f
cw_sn2      sn2      vss 2f
cw_pn1      pn1      vss 2f
cw_q0       q0       vss 2f
cw_d0       d0       vss 2f
cw_q1       q1       vss 2f
cw_tn1      tn1      vss 2f
cw_q1n      q1n      vss 2f
cw_dt2      dt2      vss 2f
cw_an1      an1      vss 2f
cw_y1       y1       vss 2f
cw_t2       t2       vss 2f
cw_an2      an2      vss 2f
cw_an3      an3      vss 2f
cw_dt1      dt1      vss 2f
cw_bn1      bn1      vss 2f
cw_y2       y2       vss 2f
cw_t1       t1       vss 2f
cw_bn2      bn2      vss 2f
cw_bn3      bn3      vss 2f
cw_dm       dm       vss 2f
cw_mn       mn       vss 2f
cw_e8n      e8n      vss 2f
cw_q0n      q0n      vss 2f
cw_t2n      t2n      vss 2f
cw_t1n      t1n      vss 2f
cw_m        m        vss 2f
cw_e2n      e2n      vss 2f
cw_e2       e2       vss 2f
cw_e4n      e4n      vss 2f
cw_e4       e4       vss 2f
cw_e8       e8       vss 2f
.ends counters

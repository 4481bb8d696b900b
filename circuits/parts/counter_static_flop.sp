*------------------------------------------------------------------------------
* counter_static_flop.sp  Static master-slave flip-flop with reset
*------------------------------------------------------------------------------
.subckt counter_static_flop vdd vss clk d rst_n q qn

* local clocks
xmp1    ckn      clk      vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn1    ckn      clk      vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp2    ckp      ckn      vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn2    ckp      ckn      vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* master latch
xmp3    m        ckp      d     vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn3    m        ckn      d     vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp4    mn       m        vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp5    mn       rst_n    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn4    mn       m        x1    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn5    x1       rst_n    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp6    mf       mn       vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn6    mf       mn       vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp7    m        ckn      mf    vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn7    m        ckp      mf    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* slave latch
xmp8    s        ckn      mn    vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn8    s        ckp      mn    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp9    q        s        vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn9    q        s        vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp10   sf       q        vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp11   sf       rst_n    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn10   sf       q        x2    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn11   x2       rst_n    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmp12   s        ckp      sf    vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmn12   s        ckn      sf    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* inverted output
xmp13   qn       q        vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmn13   qn       q        vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* wire loads
cw_ckn ckn vss 2f
cw_ckp ckp vss 2f
cw_m   m   vss 2f
cw_mn  mn  vss 2f
cw_x1  x1  vss 2f
cw_mf  mf  vss 2f
cw_s   s   vss 2f
cw_sf  sf  vss 2f
cw_x2  x2  vss 2f
.ends counter_static_flop

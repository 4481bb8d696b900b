*------------------------------------------------------------------------------
* fine_dac.sp  Eight-bit binary current-steering fine DAC
*------------------------------------------------------------------------------
.subckt dco_fine_dac vdd vdco vss fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 pgate vn

* A bit at 1 dumps its current to vss, so more of the sink current flows
* through the ring and the frequency rises with the code. mult follows m so
* that the mismatch model sees the whole area of a bit.
*
* Each unit feeds a pair of PMOS switches whose gates swing 0 to vdd. The one
* that conducts is saturated and serves as the unit's cascode, so the unit's
* drain u stays near 1.1 V in both states and no node that swings with the
* code hangs on vn. With NMOS switches to vn and vss the steering node fell
* from vn to vss and back, and both switches of a bit conducted for an
* inverter delay. At the mid-scale carry that took 70 to 91 fC from vn.
*
* Each bit's drivers scale with its weight, so every bit switches at the
* same time. The dump gate's pull-up is weak, so a bit moving to vn turns its
* dump switch off only after its steering switch is on. That overlap only
* shares a unit's current. A bit moving to vss is left without a path for
* about 30 ps at tt.

* bit 7
* unit, 1.2 % at 1 uA as before
xmu7     u7      pgate   vdco    vdco  sky130_fd_pr__pfet_01v8     w=2 l=4 m=128 mult=128  ad=0.58 as=0.58 pd=4.58 ps=4.58
* steering switch, saturated when on, so it is the cascode
xms7     vn      steer7  u7      vdco  sky130_fd_pr__pfet_01v8     w=2 l=0.5 m=128 mult=128  ad=0.58 as=0.58 pd=4.58 ps=4.58
* dump switch, the steering switch's twin
xmd7     vss     dump7   u7      vdco  sky130_fd_pr__pfet_01v8     w=2 l=0.5 m=128 mult=128  ad=0.58 as=0.58 pd=4.58 ps=4.58
* input inverter, light load on the code line
xma7n    a7      fine7   vss     vss   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xma7p    a7      fine7   vdd     vdd   sky130_fd_pr__pfet_01v8     w=1.68 l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* drives the true branch and the pass gate
xmx7n    x7      a7      vss     vss   sky130_fd_pr__nfet_01v8     w=6 l=0.15  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmx7p    x7      a7      vdd     vdd   sky130_fd_pr__pfet_01v8     w=12 l=0.15  ad=3.48 as=3.48 pd=24.58 ps=24.58
* true branch, delay matched to the pass gate
xmy7n    y7      x7      vss     vss   sky130_fd_pr__nfet_01v8     w=4 l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmy7p    y7      x7      vdd     vdd   sky130_fd_pr__pfet_01v8     w=8 l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58
* pass gate, complement branch
xmz7n    z7      vdd     x7      vss   sky130_fd_pr__nfet_01v8     w=4 l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmz7p    z7      vss     x7      vdd   sky130_fd_pr__pfet_01v8     w=8 l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58
* steering gate, balanced edges
xgs7n    steer7  y7      vss     vss   sky130_fd_pr__nfet_01v8     w=16 l=0.15  ad=4.64 as=4.64 pd=32.58 ps=32.58
xgs7p    steer7  y7      vdd     vdd   sky130_fd_pr__pfet_01v8     w=32 l=0.15  ad=9.28 as=9.28 pd=64.58 ps=64.58
* dump gate, its quarter-width pull-up turns it off late
xgd7n    dump7   z7      vss     vss   sky130_fd_pr__nfet_01v8     w=32 l=0.15  ad=9.28 as=9.28 pd=64.58 ps=64.58
xgd7p    dump7   z7      vdd     vdd   sky130_fd_pr__pfet_01v8     w=4 l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 6
xmu6     u6      pgate   vdco    vdco  sky130_fd_pr__pfet_01v8     w=2 l=4 m=64 mult=64  ad=0.58 as=0.58 pd=4.58 ps=4.58
xms6     vn      steer6  u6      vdco  sky130_fd_pr__pfet_01v8     w=2 l=0.5 m=64 mult=64  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd6     vss     dump6   u6      vdco  sky130_fd_pr__pfet_01v8     w=2 l=0.5 m=64 mult=64  ad=0.58 as=0.58 pd=4.58 ps=4.58
xma6n    a6      fine6   vss     vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma6p    a6      fine6   vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmx6n    x6      a6      vss     vss   sky130_fd_pr__nfet_01v8     w=3 l=0.15  ad=0.87 as=0.87 pd=6.58 ps=6.58
xmx6p    x6      a6      vdd     vdd   sky130_fd_pr__pfet_01v8     w=6 l=0.15  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmy6n    y6      x6      vss     vss   sky130_fd_pr__nfet_01v8     w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmy6p    y6      x6      vdd     vdd   sky130_fd_pr__pfet_01v8     w=4 l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmz6n    z6      vdd     x6      vss   sky130_fd_pr__nfet_01v8     w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmz6p    z6      vss     x6      vdd   sky130_fd_pr__pfet_01v8     w=4 l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
xgs6n    steer6  y6      vss     vss   sky130_fd_pr__nfet_01v8     w=8 l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58
xgs6p    steer6  y6      vdd     vdd   sky130_fd_pr__pfet_01v8     w=16 l=0.15  ad=4.64 as=4.64 pd=32.58 ps=32.58
xgd6n    dump6   z6      vss     vss   sky130_fd_pr__nfet_01v8     w=16 l=0.15  ad=4.64 as=4.64 pd=32.58 ps=32.58
xgd6p    dump6   z6      vdd     vdd   sky130_fd_pr__pfet_01v8     w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 5
xmu5     u5      pgate   vdco    vdco  sky130_fd_pr__pfet_01v8     w=2 l=4 m=32 mult=32  ad=0.58 as=0.58 pd=4.58 ps=4.58
xms5     vn      steer5  u5      vdco  sky130_fd_pr__pfet_01v8     w=2 l=0.5 m=32 mult=32  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd5     vss     dump5   u5      vdco  sky130_fd_pr__pfet_01v8     w=2 l=0.5 m=32 mult=32  ad=0.58 as=0.58 pd=4.58 ps=4.58
xma5n    a5      fine5   vss     vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma5p    a5      fine5   vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx5n    x5      a5      vss     vss   sky130_fd_pr__nfet_01v8     w=1.5 l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58
xmx5p    x5      a5      vdd     vdd   sky130_fd_pr__pfet_01v8     w=3 l=0.15  ad=0.87 as=0.87 pd=6.58 ps=6.58
xmy5n    y5      x5      vss     vss   sky130_fd_pr__nfet_01v8     w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmy5p    y5      x5      vdd     vdd   sky130_fd_pr__pfet_01v8     w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmz5n    z5      vdd     x5      vss   sky130_fd_pr__nfet_01v8     w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz5p    z5      vss     x5      vdd   sky130_fd_pr__pfet_01v8     w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xgs5n    steer5  y5      vss     vss   sky130_fd_pr__nfet_01v8     w=4 l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
xgs5p    steer5  y5      vdd     vdd   sky130_fd_pr__pfet_01v8     w=8 l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58
xgd5n    dump5   z5      vss     vss   sky130_fd_pr__nfet_01v8     w=8 l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58
xgd5p    dump5   z5      vdd     vdd   sky130_fd_pr__pfet_01v8     w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4
xmu4     u4      pgate   vdco    vdco  sky130_fd_pr__pfet_01v8     w=2 l=4 m=16 mult=16  ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4     vn      steer4  u4      vdco  sky130_fd_pr__pfet_01v8     w=2 l=0.5 m=16 mult=16  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd4     vss     dump4   u4      vdco  sky130_fd_pr__pfet_01v8     w=2 l=0.5 m=16 mult=16  ad=0.58 as=0.58 pd=4.58 ps=4.58
xma4n    a4      fine4   vss     vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma4p    a4      fine4   vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx4n    x4      a4      vss     vss   sky130_fd_pr__nfet_01v8     w=0.75 l=0.15  ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xmx4p    x4      a4      vdd     vdd   sky130_fd_pr__pfet_01v8     w=1.5 l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58
xmy4n    y4      x4      vss     vss   sky130_fd_pr__nfet_01v8     w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xmy4p    y4      x4      vdd     vdd   sky130_fd_pr__pfet_01v8     w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz4n    z4      vdd     x4      vss   sky130_fd_pr__nfet_01v8     w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xmz4p    z4      vss     x4      vdd   sky130_fd_pr__pfet_01v8     w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xgs4n    steer4  y4      vss     vss   sky130_fd_pr__nfet_01v8     w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xgs4p    steer4  y4      vdd     vdd   sky130_fd_pr__pfet_01v8     w=4 l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd4n    dump4   z4      vss     vss   sky130_fd_pr__nfet_01v8     w=4 l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd4p    dump4   z4      vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 3
xmu3     u3      pgate   vdco    vdco  sky130_fd_pr__pfet_01v8     w=2 l=4 m=8 mult=8  ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3     vn      steer3  u3      vdco  sky130_fd_pr__pfet_01v8     w=2 l=0.5 m=8 mult=8  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3     vss     dump3   u3      vdco  sky130_fd_pr__pfet_01v8     w=2 l=0.5 m=8 mult=8  ad=0.58 as=0.58 pd=4.58 ps=4.58
xma3n    a3      fine3   vss     vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma3p    a3      fine3   vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx3n    x3      a3      vss     vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx3p    x3      a3      vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.75 l=0.15  ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xmy3n    y3      x3      vss     vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmy3p    y3      x3      vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xmz3n    z3      vdd     x3      vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmz3p    z3      vss     x3      vdd   sky130_fd_pr__pfet_01v8     w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xgs3n    steer3  y3      vss     vss   sky130_fd_pr__nfet_01v8     w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xgs3p    steer3  y3      vdd     vdd   sky130_fd_pr__pfet_01v8     w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xgd3n    dump3   z3      vss     vss   sky130_fd_pr__nfet_01v8     w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xgd3p    dump3   z3      vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
xmu2     u2      pgate   vdco    vdco  sky130_fd_pr__pfet_01v8     w=2 l=4 m=4 mult=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2     vn      steer2  u2      vdco  sky130_fd_pr__pfet_01v8     w=2 l=0.5 m=4 mult=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2     vss     dump2   u2      vdco  sky130_fd_pr__pfet_01v8     w=2 l=0.5 m=4 mult=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2n    a2      fine2   vss     vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma2p    a2      fine2   vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx2n    x2      a2      vss     vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx2p    x2      a2      vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmy2n    y2      x2      vss     vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmy2p    y2      x2      vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmz2n    z2      vdd     x2      vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmz2p    z2      vss     x2      vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgs2n    steer2  y2      vss     vss   sky130_fd_pr__nfet_01v8     w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xgs2p    steer2  y2      vdd     vdd   sky130_fd_pr__pfet_01v8     w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xgd2n    dump2   z2      vss     vss   sky130_fd_pr__nfet_01v8     w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xgd2p    dump2   z2      vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
xmu1     u1      pgate   vdco    vdco  sky130_fd_pr__pfet_01v8     w=2 l=4 m=2 mult=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1     vn      steer1  u1      vdco  sky130_fd_pr__pfet_01v8     w=2 l=0.5 m=2 mult=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1     vss     dump1   u1      vdco  sky130_fd_pr__pfet_01v8     w=2 l=0.5 m=2 mult=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
xma1n    a1      fine1   vss     vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1p    a1      fine1   vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx1n    x1      a1      vss     vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx1p    x1      a1      vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmy1n    y1      x1      vss     vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmy1p    y1      x1      vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmz1n    z1      vdd     x1      vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmz1p    z1      vss     x1      vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgs1n    steer1  y1      vss     vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgs1p    steer1  y1      vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xgd1n    dump1   z1      vss     vss   sky130_fd_pr__nfet_01v8     w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xgd1p    dump1   z1      vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0
xmu0     u0      pgate   vdco    vdco  sky130_fd_pr__pfet_01v8     w=2 l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0     vn      steer0  u0      vdco  sky130_fd_pr__pfet_01v8     w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd0     vss     dump0   u0      vdco  sky130_fd_pr__pfet_01v8     w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xma0n    a0      fine0   vss     vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0p    a0      fine0   vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx0n    x0      a0      vss     vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx0p    x0      a0      vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmy0n    y0      x0      vss     vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmy0p    y0      x0      vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmz0n    z0      vdd     x0      vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmz0p    z0      vss     x0      vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgs0n    steer0  y0      vss     vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgs0p    steer0  y0      vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgd0n    dump0   z0      vss     vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgd0p    dump0   z0      vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dco_fine_dac

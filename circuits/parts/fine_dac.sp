*------------------------------------------------------------------------------
* fine_dac.sp  Eight-bit binary current-steering fine DAC
*------------------------------------------------------------------------------
.subckt dco_fine_dac vdd vdco vss fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 pgate vn

* A bit at 1 dumps its current to vss, so more of the sink current
* flows through the ring and the frequency rises with the code.
* Units are 2/4 um for 1.2 % current mismatch at 1 uA (simulated). mult
* follows m so that the mismatch model sees the whole area of a bit.
* The cascodes have their gates at vss, which leaves the units 0.4 V or
* more and keeps the switching drains off the shared pgate.
* bit 7
xmu7     u7     pgate  vdco   vdco  sky130_fd_pr__pfet_01v8      w=2 l=4 m=128 mult=128     ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc7     d7     vss    u7     vdco  sky130_fd_pr__pfet_01v8      w=2 l=0.5 m=128 mult=128   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr7     d7     keep7  vn     vss   sky130_fd_pr__nfet_01v8      w=8 l=0.15                 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmd7     d7     fine7  vss    vss   sky130_fd_pr__nfet_01v8      w=8 l=0.15                 ad=2.32 as=2.32 pd=16.6 ps=16.6
xinv7    fine7 vss vss vdd vdd keep7 sky130_fd_sc_hd__inv_1
* bit 6
xmu6     u6     pgate  vdco   vdco  sky130_fd_pr__pfet_01v8      w=2 l=4 m=64 mult=64       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc6     d6     vss    u6     vdco  sky130_fd_pr__pfet_01v8      w=2 l=0.5 m=64 mult=64     ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr6     d6     keep6  vn     vss   sky130_fd_pr__nfet_01v8      w=4 l=0.15                 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd6     d6     fine6  vss    vss   sky130_fd_pr__nfet_01v8      w=4 l=0.15                 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv6    fine6 vss vss vdd vdd keep6 sky130_fd_sc_hd__inv_1
* bit 5
xmu5     u5     pgate  vdco   vdco  sky130_fd_pr__pfet_01v8      w=2 l=4 m=32 mult=32       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc5     d5     vss    u5     vdco  sky130_fd_pr__pfet_01v8      w=2 l=0.5 m=32 mult=32     ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr5     d5     keep5  vn     vss   sky130_fd_pr__nfet_01v8      w=2 l=0.15                 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd5     d5     fine5  vss    vss   sky130_fd_pr__nfet_01v8      w=2 l=0.15                 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv5    fine5 vss vss vdd vdd keep5 sky130_fd_sc_hd__inv_1
* bit 4
xmu4     u4     pgate  vdco   vdco  sky130_fd_pr__pfet_01v8      w=2 l=4 m=16 mult=16       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc4     d4     vss    u4     vdco  sky130_fd_pr__pfet_01v8      w=2 l=0.5 m=16 mult=16     ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr4     d4     keep4  vn     vss   sky130_fd_pr__nfet_01v8      w=1 l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd4     d4     fine4  vss    vss   sky130_fd_pr__nfet_01v8      w=1 l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv4    fine4 vss vss vdd vdd keep4 sky130_fd_sc_hd__inv_1
* bit 3
xmu3     u3     pgate  vdco   vdco  sky130_fd_pr__pfet_01v8      w=2 l=4 m=8 mult=8         ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc3     d3     vss    u3     vdco  sky130_fd_pr__pfet_01v8      w=2 l=0.5 m=8 mult=8       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr3     d3     keep3  vn     vss   sky130_fd_pr__nfet_01v8      w=0.5 l=0.15               ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd3     d3     fine3  vss    vss   sky130_fd_pr__nfet_01v8      w=0.5 l=0.15               ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv3    fine3 vss vss vdd vdd keep3 sky130_fd_sc_hd__inv_1
* bit 2
xmu2     u2     pgate  vdco   vdco  sky130_fd_pr__pfet_01v8      w=2 l=4 m=4 mult=4         ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2     d2     vss    u2     vdco  sky130_fd_pr__pfet_01v8      w=2 l=0.5 m=4 mult=4       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2     d2     keep2  vn     vss   sky130_fd_pr__nfet_01v8      w=0.5 l=0.15               ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd2     d2     fine2  vss    vss   sky130_fd_pr__nfet_01v8      w=0.5 l=0.15               ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv2    fine2 vss vss vdd vdd keep2 sky130_fd_sc_hd__inv_1
* bit 1
xmu1     u1     pgate  vdco   vdco  sky130_fd_pr__pfet_01v8      w=2 l=4 m=2 mult=2         ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1     d1     vss    u1     vdco  sky130_fd_pr__pfet_01v8      w=2 l=0.5 m=2 mult=2       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr1     d1     keep1  vn     vss   sky130_fd_pr__nfet_01v8      w=0.5 l=0.15               ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd1     d1     fine1  vss    vss   sky130_fd_pr__nfet_01v8      w=0.5 l=0.15               ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv1    fine1 vss vss vdd vdd keep1 sky130_fd_sc_hd__inv_1
* bit 0
xmu0     u0     pgate  vdco   vdco  sky130_fd_pr__pfet_01v8      w=2 l=4                    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc0     d0     vss    u0     vdco  sky130_fd_pr__pfet_01v8      w=2 l=0.5                  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr0     d0     keep0  vn     vss   sky130_fd_pr__nfet_01v8      w=0.5 l=0.15               ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd0     d0     fine0  vss    vss   sky130_fd_pr__nfet_01v8      w=0.5 l=0.15               ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv0    fine0 vss vss vdd vdd keep0 sky130_fd_sc_hd__inv_1

* wire loads
* A bit's steering node runs along its units (about 20 um per 8 units), and
* its load switches between vn and vss with the code, so it is kept binary.
cw_d0       d0       vss 2f
cw_d1       d1       vss 2f
cw_d2       d2       vss 2f
cw_d3       d3       vss 2f
cw_d4       d4       vss 4f
cw_d5       d5       vss 8f
cw_d6       d6       vss 16f
cw_d7       d7       vss 32f
cw_u0       u0       vss 2f
cw_u1       u1       vss 2f
cw_u2       u2       vss 2f
cw_u3       u3       vss 2f
cw_u4       u4       vss 2f
cw_u5       u5       vss 2f
cw_u6       u6       vss 2f
cw_u7       u7       vss 2f
cw_keep0    keep0    vss 2f
cw_keep1    keep1    vss 2f
cw_keep2    keep2    vss 2f
cw_keep3    keep3    vss 2f
cw_keep4    keep4    vss 2f
cw_keep5    keep5    vss 2f
cw_keep6    keep6    vss 2f
cw_keep7    keep7    vss 2f
.ends dco_fine_dac

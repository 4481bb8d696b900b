*------------------------------------------------------------------------------
* dco_ring.sp  Three-stage current-starved ring and its sink
*------------------------------------------------------------------------------
.subckt dco_ring vdco vss en ngate vn n1 n2 n3

* mult follows m so that the mismatch model sees the whole area.

* stage 1, NAND with en
* At L 0.3 the PMOS threshold is 0.94 V against 0.70 V at L 0.15 (pfet_01v8
* table, tt), too little overdrive under 1.5 V, so it runs at L 0.15. With
* the lvt NMOS at L 0.3 (threshold 0.55 V against 0.65 V for nfet_01v8,
* tables at tt) this leaves vn near 0.45 V at 2 mA (simulated), the sink's
* headroom.
xmp1     n1     n3     vdco   vdco  sky130_fd_pr__pfet_01v8      w=5 l=0.15 m=30 mult=30    ad=1.45 as=1.45 pd=10.6 ps=10.6
xmpe     n1     en     vdco   vdco  sky130_fd_pr__pfet_01v8      w=1 l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1     n1     n3     s1     vss   sky130_fd_pr__nfet_01v8_lvt  w=5 l=0.3 m=10 mult=10     ad=1.45 as=1.45 pd=10.6 ps=10.6
xmne     s1     en     vn     vss   sky130_fd_pr__nfet_01v8      w=10 l=0.15 m=10 mult=10   ad=2.9 as=2.9 pd=20.6 ps=20.6

* stage 2
xmp2     n2     n1     vdco   vdco  sky130_fd_pr__pfet_01v8      w=5 l=0.15 m=30 mult=30    ad=1.45 as=1.45 pd=10.6 ps=10.6
xmn2     n2     n1     vn     vss   sky130_fd_pr__nfet_01v8_lvt  w=5 l=0.3 m=10 mult=10     ad=1.45 as=1.45 pd=10.6 ps=10.6

* stage 3
xmp3     n3     n2     vdco   vdco  sky130_fd_pr__pfet_01v8      w=5 l=0.15 m=30 mult=30    ad=1.45 as=1.45 pd=10.6 ps=10.6
xmn3     n3     n2     vn     vss   sky130_fd_pr__nfet_01v8_lvt  w=5 l=0.3 m=10 mult=10     ad=1.45 as=1.45 pd=10.6 ps=10.6

* fixed load, sets the top band
xcf1     n1     vss    sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xcf2     n2     vss    sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xcf3     n3     vss    sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4

* vn decoupling
* Holds vn against the ring's current pulses, so the fine DAC switch nodes
* that hang on vn do not move the frequency. Tied to vdco so that vn
* follows a supply step.
xcvn     vn     vdco   sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ring current sink
* Mirror ratio 80 from the diode. Near gm/ID 10 at L 0.5 (nfet_01v8 table,
* tt), so about 0.2 V of saturation voltage.
xmsink   vn     ngate  vss    vss   sky130_fd_pr__nfet_01v8      w=2.5 l=0.5 m=80 mult=80   ad=0.725 as=0.725 pd=5.58 ps=5.58

* wire loads
cw_n1       n1       vss 2f
cw_n2       n2       vss 2f
cw_n3       n3       vss 2f
cw_s1       s1       vss 2f
cw_vn       vn       vss 10f
.ends dco_ring

*------------------------------------------------------------------------------
* dco_ring.sp  Three-stage current-starved ring and its sink
*------------------------------------------------------------------------------
.subckt dco_ring vdco vss en ngate vn n1 n2 n3

* mult follows m so that the mismatch model sees the whole area.

* stage 1, NAND with en
* PMOS: pfet_01v8 at L 0.3 passes 2.8 uA per 5 um at |vgs| 1.1 V and ss
* -40 C against 40 uA at L 0.15 (threshold 1.08 V, simulated), so the
* ring uses pfet_01v8_lvt at L 0.35, which passes 163 uA there and has
* more than twice the length of the L 0.15 device against flicker. At
* 100 um it passes 3.3 mA there, above the 2.9 mA of the full sink.
* NMOS: lvt at L 0.3, 120 um, needed for the sink's headroom. vn averages
* 0.355 V at band 31, fine 255, ss -40 C 1.71 V (bench dco, short run from
* the band 16 state). nfet_01v8 would need twice the width and gate load.
xmp1     n1     n3     vdco   vdco  sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 m=20 mult=20   ad=1.45 as=1.45 pd=10.6 ps=10.6
xmpe     n1     en     vdco   vdco  sky130_fd_pr__pfet_01v8      w=1 l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1     n1     n3     s1     vss   sky130_fd_pr__nfet_01v8_lvt  w=5 l=0.3 m=24 mult=24     ad=1.45 as=1.45 pd=10.6 ps=10.6
xmne     s1     en     vn     vss   sky130_fd_pr__nfet_01v8      w=10 l=0.15 m=10 mult=10   ad=2.9 as=2.9 pd=20.6 ps=20.6

* stage 2
xmp2     n2     n1     vdco   vdco  sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 m=20 mult=20   ad=1.45 as=1.45 pd=10.6 ps=10.6
xmn2     n2     n1     vn     vss   sky130_fd_pr__nfet_01v8_lvt  w=5 l=0.3 m=24 mult=24     ad=1.45 as=1.45 pd=10.6 ps=10.6

* stage 3
xmp3     n3     n2     vdco   vdco  sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 m=20 mult=20   ad=1.45 as=1.45 pd=10.6 ps=10.6
xmn3     n3     n2     vn     vss   sky130_fd_pr__nfet_01v8_lvt  w=5 l=0.3 m=24 mult=24     ad=1.45 as=1.45 pd=10.6 ps=10.6

* fixed load, sets the top band
* The drawn nodes carry 126 to 132 fF of wire (extracted), and 10.2 um
* squares keep the band ends that 11.75 um squares with 30 fF of wire gave
* before the drawing: band 0, fine 0 at 423 MHz at ff and band 31, fine 255
* at 696 MHz at ss. n3 runs back from the third stage to the first and
* carries 5 fF more wire, which its smaller load gives back.
xcf1     n1     vss    sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
xcf2     n2     vss    sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
xcf3     n3     vss    sky130_fd_pr__cap_mim_m3_1 w=10.07 l=10.07

* vn decoupling
* Holds vn against the ring's current pulses, so the fine DAC switch nodes
* that hang on vn do not move the frequency. Tied to vdco so that vn
* follows a supply step.
xcvn     vn     vdco   sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ring current sink
* Mirror ratio 80 from the diode. Near gm/ID 10 at L 0.5 (nfet_01v8 table,
* tt), so about 0.2 V of saturation voltage.
xmsink   vn     ngate  vss    vss   sky130_fd_pr__nfet_01v8      w=2.5 l=0.5 m=80 mult=80   ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends dco_ring

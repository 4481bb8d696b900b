*------------------------------------------------------------------------------
* ldo_amp.sp  LDO error amplifier, two stages
*------------------------------------------------------------------------------
.subckt ldo_amp vdd vss inp inn gate nbias enb

* first stage, 5 uA a side
* 16 um by 2 um for noise and offset: 0.59 mV rms of threshold each
* (nfet_01v8, 3.36 mV um), gm/ID 19 at 0.31 uA/um (simulated, tt).
* The load is lvt, at vsg 0.66 V, so that the diode node stays well above
* the tail and the pair saturated; pfet_01v8 loads matched better but put
* that node within 0.13 V of the tail. At 9 um2 the load adds 1.6 mV of
* input offset a side (10.9 mV um at gm/ID near 8.6), against 2.4 mV at 4 um2.
xmn1  load inp   tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2  out1 inn   tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp1  load load  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2  out1 load  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt   tail nbias vss  vss sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58

* lag-lead network
* 41.5 k sets the loop crossover near 13 MHz at 2.5 mA. With 1.9 pF the
* zero falls at 2 MHz: 54 degrees or more at every corner and load, and a
* 0.5 mA load step settles within 2 mV in 300 ns.
xrz   out1 zc vss     sky130_fd_pr__res_high_po w=0.69 l=87
xcz   vss  zc vss vss sky130_fd_pr__nfet_01v8   w=15   l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* second stage
* 7.3 uA/um at 2.5 mA load, gm/ID 10.9 at L 0.5 (nfet_01v8 table, tt)
* 1.9 k of degeneration keeps the stage gain near 1 and lets out1 reach
* the 160 uA that a 4 mA load needs at every corner.
xmcs  gate out1 src vss sky130_fd_pr__nfet_01v8   w=16   l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrs   src  vss  vss     sky130_fd_pr__res_high_po w=0.69 l=3

* disable
xmoff out1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
cw_load  load vss 2f
cw_tail  tail vss 2f
cw_out1  out1 vss 2f
cw_zc    zc   vss 2f
cw_src   src  vss 2f
.ends ldo_amp

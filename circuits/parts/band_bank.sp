*------------------------------------------------------------------------------
* band_bank.sp  Five-bit band bank, switched MIM and ring current
*------------------------------------------------------------------------------
.subckt dco_band_node vdd vdco vss on4 on3 on2 on1 on0 node

* A bit at 0 grounds its MIM through the NMOS switch. A bit at 1 lets the
* plate float, held near vdco by a minimum PMOS (about 40 kohm) so that
* the off bits keep little capacitance of their own.
* bit 4
xc4      node   b4     sky130_fd_pr__cap_mim_m3_1 w=3 l=50.25
xms4     b4     on4    vss    vss   sky130_fd_pr__nfet_01v8      w=1.5 l=0.15 m=16 mult=16  ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp4     b4     on4    vdco   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5               ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 3
xc3      node   b3     sky130_fd_pr__cap_mim_m3_1 w=3 l=25.05
xms3     b3     on3    vss    vss   sky130_fd_pr__nfet_01v8      w=1.5 l=0.15 m=8 mult=8    ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp3     b3     on3    vdco   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5               ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 2
xc2      node   b2     sky130_fd_pr__cap_mim_m3_1 w=3 l=12.45
xms2     b2     on2    vss    vss   sky130_fd_pr__nfet_01v8      w=1.5 l=0.15 m=4 mult=4    ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp2     b2     on2    vdco   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5               ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 1
xc1      node   b1     sky130_fd_pr__cap_mim_m3_1 w=3 l=6.15
xms1     b1     on1    vss    vss   sky130_fd_pr__nfet_01v8      w=1.5 l=0.15 m=2 mult=2    ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp1     b1     on1    vdco   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5               ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 0
xc0      node   b0     sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xms0     b0     on0    vss    vss   sky130_fd_pr__nfet_01v8      w=1.5 l=0.15               ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp0     b0     on0    vdco   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5               ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends dco_band_node

.subckt dco_band_bank vdd vdco vss band4 band3 band2 band1 band0 ngate vn n1 n2 n3

* bit drivers
xinv4    band4 vss vss vdd vdd on4 sky130_fd_sc_hd__inv_1
xinv3    band3 vss vss vdd vdd on3 sky130_fd_sc_hd__inv_1
xinv2    band2 vss vss vdd vdd on2 sky130_fd_sc_hd__inv_1
xinv1    band1 vss vss vdd vdd on1 sky130_fd_sc_hd__inv_1
xinv0    band0 vss vss vdd vdd on0 sky130_fd_sc_hd__inv_1

* one capacitor bank per ring node
xbank1   vdd vdco vss on4 on3 on2 on1 on0 n1 dco_band_node
xbank2   vdd vdco vss on4 on3 on2 on1 on0 n2 dco_band_node
xbank3   vdd vdco vss on4 on3 on2 on1 on0 n3 dco_band_node

* band current
* Each band step adds 40 uA to the ring as well as taking capacitance
* away. The current share falls with the band and the capacitance share
* rises, so the relative step stays at 3 to 4 % over the whole range. At
* 30 uA a step, band 31 reached only 612 MHz at ss (bench dco, settled).
* mult follows m so that the mismatch model sees the whole area.
xmi4     i4     ngate  vss    vss   sky130_fd_pr__nfet_01v8      w=5 l=0.5    m=16 mult=16  ad=1.45 as=1.45 pd=10.58 ps=10.58
xmw4     vn     band4  i4     vss   sky130_fd_pr__nfet_01v8      w=2 l=0.15 m=16 mult=16    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi3     i3     ngate  vss    vss   sky130_fd_pr__nfet_01v8      w=5 l=0.5    m=8 mult=8    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmw3     vn     band3  i3     vss   sky130_fd_pr__nfet_01v8      w=2 l=0.15 m=8 mult=8      ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2     i2     ngate  vss    vss   sky130_fd_pr__nfet_01v8      w=5 l=0.5    m=4 mult=4    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmw2     vn     band2  i2     vss   sky130_fd_pr__nfet_01v8      w=2 l=0.15 m=4 mult=4      ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1     i1     ngate  vss    vss   sky130_fd_pr__nfet_01v8      w=5 l=0.5    m=2 mult=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmw1     vn     band1  i1     vss   sky130_fd_pr__nfet_01v8      w=2 l=0.15 m=2 mult=2      ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi0     i0     ngate  vss    vss   sky130_fd_pr__nfet_01v8      w=5 l=0.5                  ad=1.45 as=1.45 pd=10.58 ps=10.58
xmw0     vn     band0  i0     vss   sky130_fd_pr__nfet_01v8      w=2 l=0.15                 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dco_band_bank

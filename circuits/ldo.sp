*------------------------------------------------------------------------------
* ldo.sp  DCO supply regulator, PMOS pass, 1.5 V out
*------------------------------------------------------------------------------
.include parts/ldo_amp.sp
.include parts/ldo_decap.sp

.subckt ldo vdd vss en vref iref_ldo vdco

*------------------------------------------------------------------------------
* enable
*------------------------------------------------------------------------------
* With en low the pass gate goes to vdd, the amplifier bias to vss and
* vdco is pulled to vss.
xmenp   enb      en  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmenn   enb      en  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoffg  gate     en  vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xmoffb  iref_ldo enb vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmoffo  vdco     enb vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58

*------------------------------------------------------------------------------
* bias from iref_ldo
*------------------------------------------------------------------------------
* 10 uA, mirrored 1:1 into the first-stage tail
xmbias  iref_ldo iref_ldo vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

*------------------------------------------------------------------------------
* reference filter
*------------------------------------------------------------------------------
* 1 MOhm and 20 pF, 8 kHz: bandgap noise at 1 MHz drops 130 times and a
* supply edge on vref never reaches the amplifier.
xrf  vref vreff vss     sky130_fd_pr__res_xhigh_po w=0.69 l=320
xcf  vss  vreff vss vss sky130_fd_pr__nfet_01v8    w=120  l=20  nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32

*------------------------------------------------------------------------------
* error amplifier
*------------------------------------------------------------------------------
xamp  vdd vss vreff fb gate iref_ldo enb ldo_amp

*------------------------------------------------------------------------------
* pass device and its mirror diode
*------------------------------------------------------------------------------
* 1000 um, well above the 150 um that 210 mV of headroom needs, so the pass
* device stays saturated with 250 mV at 2.5 mA (vsg 1.10 V at tt) and its
* gds stays near 1 mS. A supply step then moves its current by about 50 uA
* only, because the diode holds the gate on vdd.
xmpass   vdco gate vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=50 ad=145 as=150.8 pd=1014.5 ps=1055.08
* mirror ratio 25: 100 uA at 2.5 mA load
xmdiode  gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=40   l=0.35 nf=2  ad=5.8 as=11.6  pd=40.58  ps=81.16

*------------------------------------------------------------------------------
* feedback divider
*------------------------------------------------------------------------------
* 49.9 k over 200 k sets 1.250 vref at 6 uA. The 5 pF across the top
* resistor makes the divider unity above 1 MHz, which cancels the pole of
* the amplifier input and keeps the divider's noise and a fifth of the
* amplifier's off vdco (48 nV/rtHz at 1 MHz at ss).
xrtop  vdco fb  vss sky130_fd_pr__res_high_po  w=0.69 l=104.7
xrbot  fb   vss vss sky130_fd_pr__res_high_po  w=0.69 l=424
xcff   vdco fb      sky130_fd_pr__cap_mim_m3_1 w=50   l=50

*------------------------------------------------------------------------------
* output decoupling
*------------------------------------------------------------------------------
xdecap  vdco vss ldo_decap

*------------------------------------------------------------------------------
* wire loads
*------------------------------------------------------------------------------
cw_enb    enb   vss 2f
cw_gate   gate  vss 2f
cw_vreff  vreff vss 2f
cw_fb     fb    vss 2f
.ends ldo

*------------------------------------------------------------------------------
* bias.sp  PNP bandgap reference with cascoded current outputs
*------------------------------------------------------------------------------
.include parts/bias_amp.sp
.include parts/bias_start.sp

.subckt bias vdd vss en vref iref_ldo iref_dco

*------------------------------------------------------------------------------
* enable
*------------------------------------------------------------------------------
xmenp   enb  en  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmenn   enb  en  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoffp  vbp  en  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmoffc  vbpc en  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmofff  vbpf en  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmoffo  vbpo en  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmoffn  nbn  enb vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

*------------------------------------------------------------------------------
* core sources
*------------------------------------------------------------------------------
* Unit 5 uA. W 24 at L 2 puts the lvt source in weak inversion, so it keeps
* saturated with 0.2 V (vsg 0.59 V at tt), which leaves the vref branch its
* cascode at vdd 1.71 V.
xm1   s1   vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2   ad=6.96 as=6.96 pd=48.58 ps=48.58
xm1c  na   vbpc s1  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2   s2   vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2   ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2c  nb   vbpc s2  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3   s3   vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2   ad=6.96 as=6.96 pd=48.58 ps=48.58
xm3c  vref vbpc s3  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

*------------------------------------------------------------------------------
* bandgap core
*------------------------------------------------------------------------------
* Each branch carries VT ln8 / R1 through its PNP and VBE / R2 through R2.
* R2 / R1 = 10.4 cancels the slope of VBE: vref 1.193 to 1.201 V from
* -40 to 125 C at tt. Equal lift resistors Ra put the amplifier inputs 0.3 V
* above VBE, inside the NMOS pair's range when hot.
xraa  na   xa  vss sky130_fd_pr__res_high_po w=0.69 l=127
xrab  nb   xb  vss sky130_fd_pr__res_high_po w=0.69 l=127
xr2a  xa   vss vss sky130_fd_pr__res_high_po w=0.69 l=538
xr2b  xb   vss vss sky130_fd_pr__res_high_po w=0.69 l=538
xr1   xb   eb  vss sky130_fd_pr__res_high_po w=0.69 l=51.7
xr3   vref vss vss sky130_fd_pr__res_high_po w=0.69 l=516.6

* emitter ratio 8
xq1   vss vss xa sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40

*------------------------------------------------------------------------------
* loop amplifier and its bias
*------------------------------------------------------------------------------
xamp  vdd vss nb na vbp nbn bias_amp

xm4   s4  vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2   ad=6.96 as=6.96 pd=48.58 ps=48.58
xm4c  nbn vbpc s4  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb  nbn nbn  vss vss sky130_fd_pr__nfet_01v8     w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58

* Holds vbp to vdd through a fast step (0.04 mV lag at mid-edge) and sets
* the loop's dominant pole.
xcc  vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=20 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

*------------------------------------------------------------------------------
* cascode gate of the core
*------------------------------------------------------------------------------
* vsg 0.75 V at 5 uA leaves the core sources 0.2 V at tt
xm5   vbpc nbn  vss vss sky130_fd_pr__nfet_01v8     w=4  l=4       ad=1.16 as=1.16 pd=8.58  ps=8.58
xmcb  vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5  l=2       ad=1.45 as=1.45 pd=10.58 ps=10.58
xccc  vdd  vbpc vdd vdd sky130_fd_pr__pfet_01v8     w=30 l=20 nf=2 ad=4.35 as=8.7  pd=30.58 ps=61.16

*------------------------------------------------------------------------------
* cascode gate of the outputs
*------------------------------------------------------------------------------
* vsg 1.08 V at 5 uA, one vsg below vbpc, leaves the output sources 0.3 to
* 0.37 V, so their current moves less than 0.03 % in a 50 mV supply step.
xm6   vbpo nbn  vss vss sky130_fd_pr__nfet_01v8     w=4  l=4  ad=1.16 as=1.16 pd=8.58  ps=8.58
xmob  vbpo vbpo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2  l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58
xcob  vdd  vbpo vdd vdd sky130_fd_pr__pfet_01v8     w=20 l=20 ad=5.8  as=5.8  pd=40.58 ps=40.58

*------------------------------------------------------------------------------
* current outputs
*------------------------------------------------------------------------------
* The output gates sit behind a 5 kHz RC low-pass whose capacitor goes to
* vdd, so amplifier noise on vbp is filtered while vdd steps still pass.
* The resistor lies over an n-well on vdd to keep its substrate capacitance
* off vss, because that capacitance alone would shift iref by 0.1 % in a step.
xrof  vbp vbpf vdd     sky130_fd_pr__res_xhigh_po w=0.69 l=317
xcof  vdd vbpf vdd vdd sky130_fd_pr__pfet_01v8    w=180  l=20  nf=10 ad=26.1 as=31.32 pd=182.9 ps=219.5

* 2 and 4 units. The cascodes are small because their drain junction on the
* vdd well couples a supply edge straight into iref.
xmol   sl       vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=2 ad=6.96  as=13.92 pd=48.58 ps=97.16
xmolc  iref_ldo vbpo sl  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=1 nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16
xmod   sd       vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7
xmodc  iref_dco vbpo sd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32  as=4.64  pd=16.58 ps=33.16

*------------------------------------------------------------------------------
* start-up
*------------------------------------------------------------------------------
xstart  vdd vss enb vref vbp vbpc bias_start

*------------------------------------------------------------------------------
* wire loads
*------------------------------------------------------------------------------
cw_enb   enb   vss 2f
cw_vbp   vbp   vss 2f
cw_vbpc  vbpc  vss 2f
cw_vbpf  vbpf  vss 2f
cw_vbpo  vbpo  vss 2f
cw_nbn   nbn   vss 2f
cw_na    na    vss 2f
cw_nb    nb    vss 2f
cw_xa    xa    vss 2f
cw_xb    xb    vss 2f
cw_eb    eb    vss 2f
cw_s1    s1    vss 2f
cw_s2    s2    vss 2f
cw_s3    s3    vss 2f
cw_s4    s4    vss 2f
cw_sl    sl    vss 2f
cw_sd    sd    vss 2f
.ends bias

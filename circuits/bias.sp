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
* Unit 5 uA. vref follows the ratio of xm3 to xm1 and xm2 one for one, so
* the units are strong-inversion pfet_01v8 of 450 um2: gm/ID 7 (simulated)
* and 0.28 mV rms of threshold (5.86 mV um) give 0.19 % each. xm3 has no
* cascode: vref at 1.2 V leaves it 0.51 V at ss, above its 0.3 V overdrive.
xm1   s1   vbp  vdd vdd sky130_fd_pr__pfet_01v8     w=30 l=15  nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xm1c  na   vbpc s1  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5      ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2   s2   vbp  vdd vdd sky130_fd_pr__pfet_01v8     w=30 l=15  nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xm2c  nb   vbpc s2  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5      ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3   vref vbp  vdd vdd sky130_fd_pr__pfet_01v8     w=30 l=15  nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

*------------------------------------------------------------------------------
* bandgap core
*------------------------------------------------------------------------------
* Each branch carries VT ln24 / R1 through its PNP and VBE / R2 through R2.
* R2 / R1 = 6.8 cancels the slope of VBE: vref 1.195 to 1.205 V from -40
* to 125 C at tt. The amplifier reads the branches directly, with no lift
* resistors. The emitter ratio of 24 makes 1 mV of its offset move vref by
* 0.65 %, against 0.94 % at a ratio of 8.
xr2a  na   vss vss sky130_fd_pr__res_high_po w=0.69 l=538
xr2b  nb   vss vss sky130_fd_pr__res_high_po w=0.69 l=538
xr1   nb   eb  vss sky130_fd_pr__res_high_po w=0.69 l=79
xr3   vref vss vss sky130_fd_pr__res_high_po w=0.69 l=516.6

* emitter ratio 24
xq1   vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40
xq200  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq201  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq202  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq203  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq204  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq205  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq206  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq207  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq208  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq209  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq210  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq211  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq212  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq213  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq214  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq215  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq216  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq217  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq218  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq219  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq220  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq221  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq222  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq223  vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40

*------------------------------------------------------------------------------
* loop amplifier and its bias
*------------------------------------------------------------------------------
* The tail hangs on vbp, so the amplifier runs whenever the core does.
xamp  vdd vss nb na vbp vbp bias_amp

xm4   s4  vbp  vdd vdd sky130_fd_pr__pfet_01v8     w=30 l=15  nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xm4c  nbn vbpc s4  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5      ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb  nbn nbn  vss vss sky130_fd_pr__nfet_01v8     w=4  l=4        ad=1.16 as=1.16 pd=8.58  ps=8.58

* Holds vbp to vdd through a fast step and sets the loop's dominant pole.
* About 40 pF: a supply step moves the branches and the amplifier's tail
* together by half the step, and with a quarter of this the loop rang for
* 3 us and moved iref_dco by 0.15 %.
xcc  vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=20 nf=16 ad=34.8 as=39.15 pd=244.64 ps=275.22

*------------------------------------------------------------------------------
* cascode gate of the core
*------------------------------------------------------------------------------
* vsg 1.0 V at 5 uA leaves the core sources 0.43 to 0.47 V
xm5   vbpc nbn  vss vss sky130_fd_pr__nfet_01v8     w=4  l=4       ad=1.16 as=1.16 pd=8.58  ps=8.58
xmcb  vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=6       ad=1.16 as=1.16 pd=8.58  ps=8.58
xccc  vdd  vbpc vdd vdd sky130_fd_pr__pfet_01v8     w=30 l=20 nf=2 ad=4.35 as=8.7  pd=30.58 ps=61.16

*------------------------------------------------------------------------------
* cascode gate of the outputs
*------------------------------------------------------------------------------
* vsg 1.15 V at 5 uA leaves the output sources 0.37 to 0.42 V, above their
* overdrive, so their current moves little in a 50 mV supply step.
xm6   vbpo nbn  vss vss sky130_fd_pr__nfet_01v8     w=4  l=4  ad=1.16 as=1.16 pd=8.58  ps=8.58
xmob  vbpo vbpo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2  l=5  ad=0.58 as=0.58 pd=4.58  ps=4.58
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

* 2 and 4 core units, 4 % wider, which holds iref_dco at its former 20.4 uA
* at tt. The cascodes are small because their drain junction on the vdd
* well couples a supply edge straight into iref.
xmol   sl       vbpf vdd vdd sky130_fd_pr__pfet_01v8     w=62.5 l=15 nf=4 ad=9.06 as=13.59 pd=63.66 ps=95.49
xmolc  iref_ldo vbpo sl  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=1 nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16
xmod   sd       vbpf vdd vdd sky130_fd_pr__pfet_01v8     w=125  l=15 nf=8 ad=18.13 as=22.66 pd=127.32 ps=159.15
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
cw_eb    eb    vss 2f
cw_s1    s1    vss 2f
cw_s2    s2    vss 2f
cw_s4    s4    vss 2f
cw_sl    sl    vss 2f
cw_sd    sd    vss 2f
.ends bias

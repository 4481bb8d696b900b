supply bench: bias, LDO and DCO core through a supply step
*------------------------------------------------------------------------------
* supply.sp  DCO supply step at a fixed code
*------------------------------------------------------------------------------
.param vhigh=1.80 vlow=1.75 tstep=100n tedge=10n
.param band=16 fine=128

*------------------------------------------------------------------------------
* start-up state
*------------------------------------------------------------------------------
* The run starts from the operating point with one ring node held high, so
* the ring starts from a defined state and the bias and LDO are not
* simulated through their start-up. Held high, the node fights only the
* starved pull-down. Held low it would draw milliamperes from vdco and start
* the LDO 0.35 V low.
.ic v(xdco.n1)=1.5

* The bias and the LDO reference filter start near their levels: from zero
* ngspice's dynamic gmin stepping drives the kit's xhigh_po model out of range at ff.
.nodeset v(vref)=1.2 v(xldo.vreff)=1.2

*------------------------------------------------------------------------------
* supply and logic levels
*------------------------------------------------------------------------------
vsup    vdd    0  pwl(0 {vhigh} {tstep} {vhigh} {tstep+tedge} {vlow})
vlogic  vlogic 0  {vhigh}

*------------------------------------------------------------------------------
* enables, codes and modulus through kit cells
*------------------------------------------------------------------------------
xbufen   vlogic 0 0 vdd vdd en      sky130_fd_sc_hd__buf_2
xbufmod  0      0 0 vdd vdd mod     sky130_fd_sc_hd__buf_2

vband4  cb4 0 {vhigh*(floor(band/16)-2*floor(band/32))}
vband3  cb3 0 {vhigh*(floor(band/8)-2*floor(band/16))}
vband2  cb2 0 {vhigh*(floor(band/4)-2*floor(band/8))}
vband1  cb1 0 {vhigh*(floor(band/2)-2*floor(band/4))}
vband0  cb0 0 {vhigh*(band-2*floor(band/2))}
vfine7  cf7 0 {vhigh*(floor(fine/128)-2*floor(fine/256))}
vfine6  cf6 0 {vhigh*(floor(fine/64)-2*floor(fine/128))}
vfine5  cf5 0 {vhigh*(floor(fine/32)-2*floor(fine/64))}
vfine4  cf4 0 {vhigh*(floor(fine/16)-2*floor(fine/32))}
vfine3  cf3 0 {vhigh*(floor(fine/8)-2*floor(fine/16))}
vfine2  cf2 0 {vhigh*(floor(fine/4)-2*floor(fine/8))}
vfine1  cf1 0 {vhigh*(floor(fine/2)-2*floor(fine/4))}
vfine0  cf0 0 {vhigh*(fine-2*floor(fine/2))}

xbufb4  cb4 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2
xbufb3  cb3 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xbufb2  cb2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xbufb1  cb1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbufb0  cb0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuff7  cf7 0 0 vdd vdd fine7 sky130_fd_sc_hd__buf_2
xbuff6  cf6 0 0 vdd vdd fine6 sky130_fd_sc_hd__buf_2
xbuff5  cf5 0 0 vdd vdd fine5 sky130_fd_sc_hd__buf_2
xbuff4  cf4 0 0 vdd vdd fine4 sky130_fd_sc_hd__buf_2
xbuff3  cf3 0 0 vdd vdd fine3 sky130_fd_sc_hd__buf_2
xbuff2  cf2 0 0 vdd vdd fine2 sky130_fd_sc_hd__buf_2
xbuff1  cf1 0 0 vdd vdd fine1 sky130_fd_sc_hd__buf_2
xbuff0  cf0 0 0 vdd vdd fine0 sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* bias, LDO and DCO core
*------------------------------------------------------------------------------
xbias  vdd 0 en vref iref_ldo iref_bias bias
xldo   vdd 0 en vref iref_ldo vdco ldo
xdco   vdd vdco 0 en iref_dco band4 band3 band2 band1 band0
+      fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dco dco mod psc_out dco_core

* ammeter for iref_dco
vmeter  iref_bias iref_dco 0

*------------------------------------------------------------------------------
* loads and wires
*------------------------------------------------------------------------------
* Input stages of the next blocks, copied from their netlists: the
* post-divider's first clock inverter with its second stage's gates, and
* the counters' clock inverter with its fan-out.
xmpost_n post_b  dco     0    0    sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpost_p post_b  dco     vdd  vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmcnt_n  cnt_b   psc_out 0    0    sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcnt_p  cnt_b   psc_out vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cl_post  post_b  0 8f
cl_cnt   cnt_b   0 6f

cw_vref      vref      0 10f
cw_iref_ldo  iref_ldo  0 10f
cw_iref_dco  iref_dco  0 10f
cw_vdco      vdco      0 10f
cw_dco       dco       0 10f
cw_psc_out   psc_out   0 10f
cw_en        en        0 10f

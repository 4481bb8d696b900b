dco bench: band table of the DCO core fed by the LDO
*------------------------------------------------------------------------------
* dco.sp  Band and fine-code sweep of the DCO core
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* codes
*------------------------------------------------------------------------------
* The script sets band and fine with alterparam, and starts each code from
* the running state of the LDO, the ring's sink node and the DAC gate with
* an .ic line of its own, so that no step at the start couples into the
* filtered mirror gate.
.param band = 16
.param fine = 128

*------------------------------------------------------------------------------
* supplies and static controls
*------------------------------------------------------------------------------
vdd    vdd     0  {vdd}
vdrv   vdrv    0  {vdd}
ven    en_src  0  {vdd}
vmod   mod_src 0  0
xen    en_src  0 0 vdrv vdrv en   sky130_fd_sc_hd__buf_2
xmod   mod_src 0 0 vdrv vdrv mod  sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* code drivers
*------------------------------------------------------------------------------
vband4  band4_src 0 {vdd*(floor(band/16)-2*floor(band/32))}
vband3  band3_src 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband2  band2_src 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1  band1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0  band0_src 0 {vdd*(floor(band/1)-2*floor(band/2))}
vfine7  fine7_src 0 {vdd*(floor(fine/128)-2*floor(fine/256))}
vfine6  fine6_src 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
vfine5  fine5_src 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
vfine4  fine4_src 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
vfine3  fine3_src 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vfine2  fine2_src 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vfine1  fine1_src 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vfine0  fine0_src 0 {vdd*(floor(fine/1)-2*floor(fine/2))}

xb4    band4_src 0 0 vdrv vdrv band4 sky130_fd_sc_hd__buf_2
xb3    band3_src 0 0 vdrv vdrv band3 sky130_fd_sc_hd__buf_2
xb2    band2_src 0 0 vdrv vdrv band2 sky130_fd_sc_hd__buf_2
xb1    band1_src 0 0 vdrv vdrv band1 sky130_fd_sc_hd__buf_2
xb0    band0_src 0 0 vdrv vdrv band0 sky130_fd_sc_hd__buf_2
xf7    fine7_src 0 0 vdrv vdrv fine7 sky130_fd_sc_hd__buf_2
xf6    fine6_src 0 0 vdrv vdrv fine6 sky130_fd_sc_hd__buf_2
xf5    fine5_src 0 0 vdrv vdrv fine5 sky130_fd_sc_hd__buf_2
xf4    fine4_src 0 0 vdrv vdrv fine4 sky130_fd_sc_hd__buf_2
xf3    fine3_src 0 0 vdrv vdrv fine3 sky130_fd_sc_hd__buf_2
xf2    fine2_src 0 0 vdrv vdrv fine2 sky130_fd_sc_hd__buf_2
xf1    fine1_src 0 0 vdrv vdrv fine1 sky130_fd_sc_hd__buf_2
xf0    fine0_src 0 0 vdrv vdrv fine0 sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* bias, LDO and DCO core
*------------------------------------------------------------------------------
xbias  vdd 0 en vref iref_ldo iref_dco bias
xldo   vdd 0 en vref iref_ldo vdco ldo
xdco   vdd vdco 0 en iref_dco band4 band3 band2 band1 band0
+      fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dco dco mod psc_out dco_core

*------------------------------------------------------------------------------
* next stages
*------------------------------------------------------------------------------
* Input stages of the next blocks, copied from their netlists: the
* post-divider's first clock inverter (0.84/1.68) with its second stage's
* gates, and the counters' clock inverter (hvt 0.84/0.42) with its fan-out.
xmpost_n post_b  dco     0    0    sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpost_p post_b  dco     vdrv vdrv sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmcnt_n  cnt_b   psc_out 0    0    sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcnt_p  cnt_b   psc_out vdrv vdrv sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cl_post  post_b  0 8f
cl_cnt   cnt_b   0 6f

*------------------------------------------------------------------------------
* wires between blocks
*------------------------------------------------------------------------------
cw_vref     vref     0 10f
cw_iref_ldo iref_ldo 0 10f
cw_iref_dco iref_dco 0 10f
cw_vdco     vdco     0 10f
cw_dco      dco      0 10f
cw_mod      mod      0 10f
cw_psc_out  psc_out  0 10f
cw_en       en       0 10f
cw_band4    band4    0 10f
cw_band3    band3    0 10f
cw_band2    band2    0 10f
cw_band1    band1    0 10f
cw_band0    band0    0 10f
cw_fine7    fine7    0 10f
cw_fine6    fine6    0 10f
cw_fine5    fine5    0 10f
cw_fine4    fine4    0 10f
cw_fine3    fine3    0 10f
cw_fine2    fine2    0 10f
cw_fine1    fine1    0 10f
cw_fine0    fine0    0 10f

.option method=trap

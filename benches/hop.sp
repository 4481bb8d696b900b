hop bench: DCO response to a hop's code change
*------------------------------------------------------------------------------
* hop.sp  DCO core through a code change from its running state
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* codes
*------------------------------------------------------------------------------
* The flops hold the old code from the operating point through an .ic on
* their slave latches, which the script writes with the running state, and
* take the new code at the one reference edge at tedge.
.param band = 18
.param fine = 109
.param tedge = 100n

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
* reference edge
*------------------------------------------------------------------------------
vref_src ref_src 0 pwl(0 0 {tedge} 0 {tedge+50p} {vdd})
xref_buf ref_src 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_2
cw_ref   ref     0 10f

*------------------------------------------------------------------------------
* new code into the output flops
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

xd_band4  band4_src 0 0 vdrv vdrv band4_d sky130_fd_sc_hd__buf_2
xd_band3  band3_src 0 0 vdrv vdrv band3_d sky130_fd_sc_hd__buf_2
xd_band2  band2_src 0 0 vdrv vdrv band2_d sky130_fd_sc_hd__buf_2
xd_band1  band1_src 0 0 vdrv vdrv band1_d sky130_fd_sc_hd__buf_2
xd_band0  band0_src 0 0 vdrv vdrv band0_d sky130_fd_sc_hd__buf_2
xd_fine7  fine7_src 0 0 vdrv vdrv fine7_d sky130_fd_sc_hd__buf_2
xd_fine6  fine6_src 0 0 vdrv vdrv fine6_d sky130_fd_sc_hd__buf_2
xd_fine5  fine5_src 0 0 vdrv vdrv fine5_d sky130_fd_sc_hd__buf_2
xd_fine4  fine4_src 0 0 vdrv vdrv fine4_d sky130_fd_sc_hd__buf_2
xd_fine3  fine3_src 0 0 vdrv vdrv fine3_d sky130_fd_sc_hd__buf_2
xd_fine2  fine2_src 0 0 vdrv vdrv fine2_d sky130_fd_sc_hd__buf_2
xd_fine1  fine1_src 0 0 vdrv vdrv fine1_d sky130_fd_sc_hd__buf_2
xd_fine0  fine0_src 0 0 vdrv vdrv fine0_d sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* output flops and code drivers
*------------------------------------------------------------------------------
* As in the loop deck, each code bit leaves the logic through a buf_1.
xq_band4  ref band4_d 0 0 vdrv vdrv band4_q sky130_fd_sc_hd__dfxtp_1
xq_band3  ref band3_d 0 0 vdrv vdrv band3_q sky130_fd_sc_hd__dfxtp_1
xq_band2  ref band2_d 0 0 vdrv vdrv band2_q sky130_fd_sc_hd__dfxtp_1
xq_band1  ref band1_d 0 0 vdrv vdrv band1_q sky130_fd_sc_hd__dfxtp_1
xq_band0  ref band0_d 0 0 vdrv vdrv band0_q sky130_fd_sc_hd__dfxtp_1
xq_fine7  ref fine7_d 0 0 vdrv vdrv fine7_q sky130_fd_sc_hd__dfxtp_1
xq_fine6  ref fine6_d 0 0 vdrv vdrv fine6_q sky130_fd_sc_hd__dfxtp_1
xq_fine5  ref fine5_d 0 0 vdrv vdrv fine5_q sky130_fd_sc_hd__dfxtp_1
xq_fine4  ref fine4_d 0 0 vdrv vdrv fine4_q sky130_fd_sc_hd__dfxtp_1
xq_fine3  ref fine3_d 0 0 vdrv vdrv fine3_q sky130_fd_sc_hd__dfxtp_1
xq_fine2  ref fine2_d 0 0 vdrv vdrv fine2_q sky130_fd_sc_hd__dfxtp_1
xq_fine1  ref fine1_d 0 0 vdrv vdrv fine1_q sky130_fd_sc_hd__dfxtp_1
xq_fine0  ref fine0_d 0 0 vdrv vdrv fine0_q sky130_fd_sc_hd__dfxtp_1

xo_band4  band4_q 0 0 vdrv vdrv band4 sky130_fd_sc_hd__buf_1
xo_band3  band3_q 0 0 vdrv vdrv band3 sky130_fd_sc_hd__buf_1
xo_band2  band2_q 0 0 vdrv vdrv band2 sky130_fd_sc_hd__buf_1
xo_band1  band1_q 0 0 vdrv vdrv band1 sky130_fd_sc_hd__buf_1
xo_band0  band0_q 0 0 vdrv vdrv band0 sky130_fd_sc_hd__buf_1
xo_fine7  fine7_q 0 0 vdrv vdrv fine7 sky130_fd_sc_hd__buf_1
xo_fine6  fine6_q 0 0 vdrv vdrv fine6 sky130_fd_sc_hd__buf_1
xo_fine5  fine5_q 0 0 vdrv vdrv fine5 sky130_fd_sc_hd__buf_1
xo_fine4  fine4_q 0 0 vdrv vdrv fine4 sky130_fd_sc_hd__buf_1
xo_fine3  fine3_q 0 0 vdrv vdrv fine3 sky130_fd_sc_hd__buf_1
xo_fine2  fine2_q 0 0 vdrv vdrv fine2 sky130_fd_sc_hd__buf_1
xo_fine1  fine1_q 0 0 vdrv vdrv fine1 sky130_fd_sc_hd__buf_1
xo_fine0  fine0_q 0 0 vdrv vdrv fine0 sky130_fd_sc_hd__buf_1

cw_band4_d  band4_d 0 2f
cw_band3_d  band3_d 0 2f
cw_band2_d  band2_d 0 2f
cw_band1_d  band1_d 0 2f
cw_band0_d  band0_d 0 2f
cw_fine7_d  fine7_d 0 2f
cw_fine6_d  fine6_d 0 2f
cw_fine5_d  fine5_d 0 2f
cw_fine4_d  fine4_d 0 2f
cw_fine3_d  fine3_d 0 2f
cw_fine2_d  fine2_d 0 2f
cw_fine1_d  fine1_d 0 2f
cw_fine0_d  fine0_d 0 2f
cw_band4_q  band4_q 0 2f
cw_band3_q  band3_q 0 2f
cw_band2_q  band2_q 0 2f
cw_band1_q  band1_q 0 2f
cw_band0_q  band0_q 0 2f
cw_fine7_q  fine7_q 0 2f
cw_fine6_q  fine6_q 0 2f
cw_fine5_q  fine5_q 0 2f
cw_fine4_q  fine4_q 0 2f
cw_fine3_q  fine3_q 0 2f
cw_fine2_q  fine2_q 0 2f
cw_fine1_q  fine1_q 0 2f
cw_fine0_q  fine0_q 0 2f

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
* Input stages of the next blocks, as the dco bench loads the core.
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

dac bench: fine DAC steps at the carries, DCO fed by the LDO
*------------------------------------------------------------------------------
* dac.sp  Fine DAC carry steps of the DCO core
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* start-up state
*------------------------------------------------------------------------------
* The run starts from the operating point with one ring node held low and
* vdco held at 1.5 V, so the LDO and bias are not simulated through their
* start-up. With vdco free, the ring did not start at ff -40 C mismatch
* sample 8 (vdco rose to 1.75 V in 60 ns), and with n1 held high instead,
* gmin stepping overflowed in the LDO's feedback resistor model there. vn is
* started at its running level because a step there couples into the
* filtered mirror gate, which then takes the filter's time constant (about
* 5 us) to recover.
.param vn_start = 0.40
.ic v(xdco.n1)=0 v(xdco.vn)={vn_start} v(vdco)=1.5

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
* The driver adds the band*_src and fine*_src sources.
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
* The first two clock inverters of postdiv and of counters, as drawn there,
* so that dco and psc_out carry the gates that they drive in the tile.
xpn1   post_b  dco     0   0   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpp1   post_b  dco     vdd vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpn2   post_i  post_b  0   0   sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpp2   post_i  post_b  vdd vdd sky130_fd_pr__pfet_01v8     w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3  ps=7.3
xcn1   cnt_b   psc_out 0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp1   cnt_b   psc_out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcn2   cnt_k   cnt_b   0   0   sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xcp2   cnt_k   cnt_b   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* clock loads behind them: about 40 fF of postdiv flops and muxes and 20 fF
* of counter flops
cl_post post_i 0 40f
cl_cnt  cnt_k  0 20f
cw_post_b post_b 0 2f
cw_cnt_b  cnt_b  0 2f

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

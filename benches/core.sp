core bench: prescaler of dco_core alone, both moduli
*------------------------------------------------------------------------------
* core.sp  Prescaler division of dco_core at a fixed modulus
*------------------------------------------------------------------------------
.param period  = 1.25n
.param edge    = 50p
.param modv    = 0

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
* The cell runs alone, so the LDO's 1.5 V output and the bias's 20.4 uA into
* the mirror are ideal sources.
vdd    vdd      0    {vdd}
vss    vss      0    0
vdco   vdco     vss  1.5
iref   vdd      iref_dco 20.4u

*------------------------------------------------------------------------------
* input clock and modulus through kit buffers
*------------------------------------------------------------------------------
vsrc   src      vss  pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
xdrv   src      vss vss vdd vdd psc_in sky130_fd_sc_hd__buf_2
vmsrc  mod_src  vss  {modv}
xmdrv  mod_src  vss vss vdd vdd mod    sky130_fd_sc_hd__buf_1

*------------------------------------------------------------------------------
* dco_core with its ring stopped
*------------------------------------------------------------------------------
* ring enable, band and fine codes held low by a kit tie cell
xtie   vss vss vdd vdd tie_hi low sky130_fd_sc_hd__conb_1
xcore  vdd vdco vss low iref_dco low low low low low
+      low low low low low low low low dco psc_in mod psc_out dco_core

*------------------------------------------------------------------------------
* counters' clock buffer as the load on psc_out
*------------------------------------------------------------------------------
* Copied from the clock buffer of counters.sp, with its five TSPC flops as the
* 20 fF on ck that the buffer's own comment gives.
xlmp1  ckn      psc_out  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlmn1  ckn      psc_out  vss  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xlmp2  ck       ckn      vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xlmn2  ck       ckn      vss  vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
cflops ck       vss  20f

*------------------------------------------------------------------------------
* wire loads
*------------------------------------------------------------------------------
cw_psc_in   psc_in   vss 10f
cw_mod      mod      vss 10f
cw_psc_out  psc_out  vss 10f
cw_dco      dco      vss 10f
cw_iref_dco iref_dco vss 10f
cw_vdco     vdco     vss 10f
cw_low      low      vss 10f
cw_ckn      ckn      vss 2f
cw_ck       ck       vss 2f

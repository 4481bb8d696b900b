prescaler bench: hybrid /4/5 prescaler in dco_core, counted through the counters
*------------------------------------------------------------------------------
* prescaler.sp  Prescaler range through the feedback counters
*------------------------------------------------------------------------------
.param period  = 1.25n
.param edge    = 50p
.param low     = 0
.param release = 10n

*------------------------------------------------------------------------------
* supplies, bias and LDO
*------------------------------------------------------------------------------
* The core's ring stays stopped (en low), fed by the bias and LDO as in the
* loop, which are enabled through a kit buffer.
vdd    vdd      0    {vdd}
vss    vss      0    0
vrst   rst_src  vss  pwl(0 0 {release} 0 {release + edge} {vdd})
xen    vdd      vss vss vdd vdd en_ana sky130_fd_sc_hd__buf_2
xbias  vdd vss en_ana vref iref_ldo iref_dco bias
xldo   vdd vss en_ana vref iref_ldo vdco ldo

*------------------------------------------------------------------------------
* input clock through a kit buffer
*------------------------------------------------------------------------------
vsrc   src      vss  pulse({low} {vdd} 0 {edge} {edge} {period/2 - edge} {period})
xdrv   src      vss vss vdd vdd psc_in sky130_fd_sc_hd__buf_2
xrdrv  rst_src  vss vss vdd vdd rst_n  sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* dco_core with its ring stopped, and the counters
*------------------------------------------------------------------------------
* ring enable and codes held low by a kit tie cell
xtie   vss vss vdd vdd tie_hi low sky130_fd_sc_hd__conb_1
xcore  vdd vdco vss low iref_dco low low low low low
+      low low low low low low low low dco psc_in mod psc_out dco_core
xcnt   vdd vss rst_n psc_out s1 s0 mod div div8 counters

*------------------------------------------------------------------------------
* loads as in the loop
*------------------------------------------------------------------------------
xtdc   div      vss vss vdd vdd div_b  sky130_fd_sc_hd__inv_2
xref   vss div8 vss vss vdd vdd div8_q sky130_fd_sc_hd__dfxtp_1

*------------------------------------------------------------------------------
* modulus sequencer
*------------------------------------------------------------------------------
* S steps 0, 1, 2, 3 on each rising edge of div, as the logic writes S on the
* reference edge that follows div in lock, so every reload takes a new S.
xsclk  div_b    vss vss vdd vdd seq_clk sky130_fd_sc_hd__inv_1
xs0    seq_clk  s0_d vss vss vdd vdd s0 sky130_fd_sc_hd__dfxtp_1
xs1    seq_clk  s1_d vss vss vdd vdd s1 sky130_fd_sc_hd__dfxtp_1
xs0n   s0       vss vss vdd vdd s0_d sky130_fd_sc_hd__inv_1
xs1x   s0 s1    vss vss vdd vdd s1_d sky130_fd_sc_hd__xor2_1

*------------------------------------------------------------------------------
* wire loads between blocks
*------------------------------------------------------------------------------
cw_psc_in   psc_in   vss 10f
cw_dco      dco      vss 10f
cw_mod      mod      vss 10f
cw_psc_out  psc_out  vss 10f
cw_div      div      vss 10f
cw_div8     div8     vss 10f
cw_s1       s1       vss 10f
cw_s0       s0       vss 10f
cw_rst_n    rst_n    vss 10f
cw_iref_dco iref_dco vss 10f
cw_vref     vref     vss 10f
cw_iref_ldo iref_ldo vss 10f
cw_vdco     vdco     vss 10f
cw_en_ana   en_ana   vss 10f
cw_low      low      vss 10f

supply noise bench: bias and LDO at a 2.5 mA load
*------------------------------------------------------------------------------
* supply_noise.sp  Noise of vref, vdco and iref_dco
*------------------------------------------------------------------------------
.param iload=2.5m

*------------------------------------------------------------------------------
* supplies, split to read each block's current
*------------------------------------------------------------------------------
vsupb   vdd_bias 0  {vdd}
vsupl   vdd_ldo  0  dc {vdd} ac 1
vlogic  vlogic   0  {vdd}
xbufen  vlogic 0 0 vdd_bias vdd_bias en sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* bias and LDO
*------------------------------------------------------------------------------
xbias  vdd_bias 0 en vref iref_ldo iref_bias bias
xldo   vdd_ldo  0 en vref iref_ldo vdco ldo

* iref_dco into a diode sized as the DCO core's input, through an ammeter
vmeter  iref_bias iref_dco 0
hsense  isense 0 vmeter 1
xdiode  iref_dco iref_dco 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* ring, bank and DAC current at the bench edge
iload   vdco 0 {iload}

*------------------------------------------------------------------------------
* wires
*------------------------------------------------------------------------------
cw_vref      vref      0 10f
cw_iref_ldo  iref_ldo  0 10f
cw_iref_dco  iref_dco  0 10f
cw_vdco      vdco      0 10f
cw_en        en        0 10f

*------------------------------------------------------------------------------
* dco_mirror.sp  Ring current reference with gate filter
*------------------------------------------------------------------------------
.subckt dco_mirror vdco vss iref ngate pgate

* mult follows m so that the mismatch model sees the whole area.

* iref_dco diode, one sink finger
* 8 uA/um, near gm/ID 10 at L 0.5 (8.89 uA/um in the nfet_01v8 table, tt)
xmd      iref   iref   vss    vss   sky130_fd_pr__nfet_01v8      w=2.5 l=0.5                ad=0.725 as=0.725 pd=5.58 ps=5.58

* gate low-pass
* 480 kohm against the 10 pF MIM and the sink gate (11 pF in all) gives 30 kHz
xr       iref   ngate  vss    sky130_fd_pr__res_xhigh_po_0p35 l=71
xc       ngate  vss    sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

* fine DAC reference, 20 units of the DAC cell
xmc      pgate  ngate  vss    vss   sky130_fd_pr__nfet_01v8      w=2.5 l=0.5                ad=0.725 as=0.725 pd=5.58 ps=5.58
xmpd     uref   pgate  vdco   vdco  sky130_fd_pr__pfet_01v8      w=2 l=4 m=20 mult=20       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc     pgate  vss    uref   vdco  sky130_fd_pr__pfet_01v8      w=2 l=0.5 m=20 mult=20     ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp      pgate  vdco   sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire loads
cw_iref     iref     vss 2f
cw_ngate    ngate    vss 2f
cw_pgate    pgate    vss 2f
cw_uref     uref     vss 2f
.ends dco_mirror

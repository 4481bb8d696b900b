*------------------------------------------------------------------------------
* dco_mirror.sp  Ring current reference with gate filter
*------------------------------------------------------------------------------
.subckt dco_mirror vdco vss iref ngate pgate

* mult follows m so that the mismatch model sees the whole area.

* iref_dco diode, one sink finger
* 8 uA/um, near gm/ID 10 at L 0.5 (8.89 uA/um in the nfet_01v8 table, tt)
xmd      iref   iref   vss    vss   sky130_fd_pr__nfet_01v8      w=2.5 l=0.5                ad=0.725 as=0.725 pd=5.58 ps=5.58

* gate low-pass
* A code change couples about 10 fC into ngate through the sinks' gate-drain
* capacitance, so the kick falls as 1/C and the resistor's noise as
* 1/sqrt(C) at a fixed corner frequency. 234 pF of MOS capacitor under the
* 10 pF MIM, with the sinks' gates 246 pF in all, and 22 kohm plus the
* diode's 5 kohm set 24 kHz. The MOS capacitor holds 7.2 to 7.5 fF/um2 at
* tt, ss, ff and ss -40 C.
xr       iref   ngate  vss    sky130_fd_pr__res_high_po_0p35 l=21
xc       ngate  vss    sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcg      vss    ngate  vss    vss   sky130_fd_pr__nfet_01v8      w=10 l=10 m=320 mult=320   ad=2.9 as=2.9 pd=20.58 ps=20.58

* fine DAC reference, 20 units of the DAC cell
xmc      pgate  ngate  vss    vss   sky130_fd_pr__nfet_01v8      w=2.5 l=0.5                ad=0.725 as=0.725 pd=5.58 ps=5.58
xmpd     uref   pgate  vdco   vdco  sky130_fd_pr__pfet_01v8      w=2 l=4 m=20 mult=20       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc     pgate  vss    uref   vdco  sky130_fd_pr__pfet_01v8      w=2 l=0.5 m=20 mult=20     ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp      pgate  vdco   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends dco_mirror

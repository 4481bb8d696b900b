*------------------------------------------------------------------------------
* level_shifter.sp  Ring tap to vdd-level clock
*------------------------------------------------------------------------------
.subckt dco_level_shifter vdd vdco vss n1 n2 n3 out

* ring-side inverters, equal loads on every node
xmn1     a1     n1     vss    vss   sky130_fd_pr__nfet_01v8      w=1 l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1     a1     n1     vdco   vdco  sky130_fd_pr__pfet_01v8      w=8 l=0.15                 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmn2     a2     n2     vss    vss   sky130_fd_pr__nfet_01v8      w=1 l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2     a2     n2     vdco   vdco  sky130_fd_pr__pfet_01v8      w=8 l=0.15                 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmn3     a3     n3     vss    vss   sky130_fd_pr__nfet_01v8      w=1 l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3     a3     n3     vdco   vdco  sky130_fd_pr__pfet_01v8      w=8 l=0.15                 ad=2.32 as=2.32 pd=16.6 ps=16.6

* vdd stages
* A 1.5 V high level leaves the vdd PMOS at -0.3 V, below its threshold.
xinv1    a1 vss vss vdd vdd b  sky130_fd_sc_hd__inv_2
xinv2    b  vss vss vdd vdd out sky130_fd_sc_hd__inv_4
.ends dco_level_shifter

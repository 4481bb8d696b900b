*------------------------------------------------------------------------------
* ldo_decap.sp  LDO output decoupling, MOS under MIM
*------------------------------------------------------------------------------
.subckt ldo_decap top vss

* About 250 pF of thin-oxide NMOS, in 10 um long fingers to keep the
* channel resistance low, and 60 pF of MIM stacked over it. Together they
* hold the supply-step error to about 3 mV while the loop catches up.
xcd1  vss top vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 nf=10 ad=72.5 as=87 pd=502.9 ps=603.48
xcd2  vss top vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 nf=10 ad=72.5 as=87 pd=502.9 ps=603.48
xcd3  vss top vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 nf=10 ad=72.5 as=87 pd=502.9 ps=603.48
xcd4  vss top vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 nf=10 ad=72.5 as=87 pd=502.9 ps=603.48
xcd5  vss top vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 nf=10 ad=72.5 as=87 pd=502.9 ps=603.48
xcd6  vss top vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 nf=10 ad=72.5 as=87 pd=502.9 ps=603.48

xcm1  top vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcm2  top vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcm3  top vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends ldo_decap

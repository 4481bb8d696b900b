*------------------------------------------------------------------------------
* bias_amp.sp  Bandgap loop amplifier, NMOS input
*------------------------------------------------------------------------------
.subckt bias_amp vdd vss inp inn out nbias

* input pair, 2.5 uA a side
* 0.6 uA/um, gm/ID 18.6 and gm/gds 169 at L 1 (nfet_01v8 table, tt)
xmn1  load inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2  out  inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
* Half the core sources' width at half their current, so the output rests
* at the vbp level and the systematic offset stays below 1 mV.
xmp1  load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp2  out  load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tail, 5 uA from nbn
xmt  tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire load
cw_load  load vss 2f
cw_tail  tail vss 2f
.ends bias_amp

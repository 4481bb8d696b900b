*------------------------------------------------------------------------------
* bias_start.sp  Bandgap start-up kick
*------------------------------------------------------------------------------
.subckt bias_start vdd vss enb vref vbp vbpc

* weak pull-up, released by vref
* The detector wins once vref passes about 0.6 V, near the 0.59 V threshold
* of nfet_01v8 at L 1 (table, tt). In operation kick rests near 10 mV at
* every corner.
xmpu   kick enb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdet  kick vref vss vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58 ps=2.58
xmoff  kick enb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pulls the source and cascode gates down until vref rises
xmkick   vbp  kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkickc  vbpc kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
cw_kick  kick vss 2f
.ends bias_start

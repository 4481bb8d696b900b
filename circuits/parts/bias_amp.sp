*------------------------------------------------------------------------------
* bias_amp.sp  Bandgap loop amplifier, PMOS input
*------------------------------------------------------------------------------
.subckt bias_amp vdd vss inp inn out pbias

* input pair, 19 uA a side at tt
* The inputs sit on VBE, 0.52 V at 125 C and 0.82 V at -40 C. Each 1 mV of
* offset moves vref by 0.65 %, so the pair is large: 0.49 mV rms between
* the two at 1,000 um2 each (pfet_01v8_lvt, 10.9 mV um). The pair sits in a
* well of its own on the tail, because a well on vdd couples a supply step
* straight onto the branches through 8 pF of gate.
xmp1  load inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp2  out  inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* mirror load
* W/L 5 holds the diode at 0.66 to 0.73 V, so the input on its side keeps
* 0.44 V from source to drain at ff 125 C, against 0.34 V of saturation
* voltage. A diode near 0.8 V put that device in triode there and pulled
* vref 86 mV low. The mirror's gm is 1.5 to 1.7 times the pair's, and its
* 2,000 um2 keep its share of the offset near 0.17 mV (nfet_01v8,
* 3.36 mV um). At W 120 the supply bench's operating point at ff, -40 C and
* 1.89 V failed to converge, so the width is 100.
xmn1  load load vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmn2  out  load vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* tail
* An lvt device on vbp: it carries about 38 uA at tt in triode, with 0.27 V
* (ff) to 0.52 V (ss) across it, which leaves the pair saturated.
xmt  tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire load
cw_load  load vss 2f
cw_tail  tail vss 2f
.ends bias_amp

*------------------------------------------------------------------------------
* tdc_saff.sp  Sense-amplifier flip-flop, StrongARM and static latch
*------------------------------------------------------------------------------
.subckt tdc_saff vdd vss clk inp inn q

* tail and input pair, evaluating while clk is high
* The rails swing through the whole integration time, so a current mismatch
* moves the decision in time, not only in voltage. Low-threshold 1 um inputs
* shorten the integration and raise the overdrive (threshold 0.57 V against
* 0.71 V at L 0.15, nfet tables, tt); with 0.5 um nfet_01v8 one
* mismatch sample moved a threshold by 13 ps.
xmt   tail  clk   vss  vss sky130_fd_pr__nfet_01v8     w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1  sp    inp   tail vss sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2  sn    inn   tail vss sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regenerative latch, out_p falls when inp is above inn
xmn1  out_p out_n sp   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn2  out_n out_p sn   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp1  out_p out_n vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp2  out_n out_p vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* precharge high while clk is low
* sp and sn have no precharge devices and charge through the latch pair to
* about vdd - vt. Without them every threshold sits about 20 ps later at tt,
* and the code after a 0 still matched the code after a 1 in 5 ps steps.
xmr1  out_p clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2  out_n clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverters
* They give both latch outputs the same load whatever the held state; with the
* SR latch on these nodes the code after a 0 sat 10 ps away from the code after a 1.
* Set and reset pfets gated straight from out_p and out_n did the same by
* more than 5 ps at ff.
xmsn  s     out_p vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsp  s     out_p vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrn  r     out_n vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrp  r     out_n vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set and reset pull-downs into a static latch
* The reset device must win over the 0.84 um pfet of the q driver, so it is
* 1.68 um.
xmsd  q_n   s     vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmrd  q     r     vss  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* latch, the q side drives the output pin
xmqn  q     q_n   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmqp  q     q_n   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmkn  q_n   q     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkp  q_n   q     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
cw_tail   tail  vss 2f
cw_sp     sp    vss 2f
cw_sn     sn    vss 2f
cw_out_p  out_p vss 2f
cw_out_n  out_n vss 2f
cw_s      s     vss 2f
cw_r      r     vss 2f
cw_q_n    q_n   vss 2f
.ends tdc_saff

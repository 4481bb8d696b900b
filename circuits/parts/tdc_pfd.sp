*------------------------------------------------------------------------------
* tdc_pfd.sp  Sign detector, PFD with captured div-side state
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* edge-set flop, data tied high, asynchronous reset
*------------------------------------------------------------------------------
.subckt tdc_pfd_flop vdd vss clk rst rst_n q q_n

* master, precharged high while clk is low
* The precharge path opens during reset, so reset wins whatever clk does.
xmc   mc   clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmg   m    rst   mc   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmr   m    rst   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* keeper, long and weak: at l = 0.6 it held m at 0.64 V against the precharge
xmin  m_n  m     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip  m_n  m     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkn  m    m_n   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0  ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkp  m    m_n   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0  ad=0.12 as=0.12 pd=1.42 ps=1.42

* slave, transparent while clk is high
xsc   q_n  clk   s    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsm   s    m     vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsr   q_n  rst_n vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* output and keeper
xson  q    q_n   vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xsop  q    q_n   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xskn  q_n  q     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0  ad=0.12 as=0.12 pd=1.42 ps=1.42
xskp  q_n  q     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0  ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
cw_mc   mc   vss 2f
cw_m    m    vss 2f
cw_m_n  m_n  vss 2f
cw_s    s    vss 2f
.ends tdc_pfd_flop

*------------------------------------------------------------------------------
* detector
*------------------------------------------------------------------------------
.subckt tdc_pfd vdd vss ref div clear lead

* flops
xup   vdd vss div rst rst_n up up_n tdc_pfd_flop
xdn   vdd vss ref rst rst_n dn dn_n tdc_pfd_flop

* reset when both are set
xan1  both_n up   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xan2  both_n dn   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xan3  both_n up   an   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xan4  an     dn   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reset delay
* The pulse must outlast the slower flop's reset, otherwise the first flop
* to clear ends it and the other one stays set. The first three stages are
* Wn 0.42 at P/N 1, 59.3 ps each at tt and 75.4 ps at ss 1.8 V from the
* delay_inverter table.
xd1   vdd vss both_n d1    tdc_inv   wn=0.42 wp=0.42
xd2   vdd vss d1     d2    tdc_inv   wn=0.42 wp=0.42
xd3   vdd vss d2     d3    tdc_inv   wn=0.42 wp=0.42

* reset or clear, rst_n = !(d3 | clear)
* The clear holds both flops reset for as long as it is high, whatever ref
* and div do. Each series PMOS is twice the 0.84 um of the inverter it
* replaces, so the end of the self-reset pulse keeps its timing. Clear's
* PMOS sits at vdd, so that d3 alone switches the output in normal running.
xd4n1 rst_n  d3     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4n2 rst_n  clear  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4p1 rst_n  d3     nor  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd4p2 nor    clear  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd5   vdd vss rst_n  rst   tdc_inv   wn=0.84 wp=1.68

* capture of the div side, a flop delay after ref
* A delayed copy of ref clocks the capture, not dn. A dn left set at power-up
* gives no edge, so the first cycles kept a stale sign. The capture must
* still sample up before the delayed reset clears it.
xcd1  vdd vss ref    ref_n  tdc_inv   wn=0.42 wp=0.84
xcd2  vdd vss ref_n  cap    tdc_inv   wn=0.84 wp=1.68
xcap  vdd vss cap up up_n lead tdc_saff

* wire loads
cw_up     up     vss 2f
cw_up_n   up_n   vss 2f
cw_dn     dn     vss 2f
cw_dn_n   dn_n   vss 2f
cw_both   both_n vss 2f
cw_an     an     vss 2f
cw_d1     d1     vss 2f
cw_d2     d2     vss 2f
cw_d3     d3     vss 2f
cw_nor    nor    vss 2f
cw_rst_n  rst_n  vss 2f
cw_rst    rst    vss 2f
cw_ref_n  ref_n  vss 2f
cw_cap    cap    vss 2f
.ends tdc_pfd

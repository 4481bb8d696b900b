*------------------------------------------------------------------------------
* prescaler45.sp  Hybrid /4/5 prescaler, input-gated five-stage ring
*------------------------------------------------------------------------------
.subckt prescaler45 vdd vss in mod out

*------------------------------------------------------------------------------
* input buffer
*------------------------------------------------------------------------------
* The second stage pulls up harder than it pulls down, so ck stays high 56-58 %
* of the cycle from 1.2 to 1.6 GHz (simulated, ss 125 C) and the /4 phase can
* hold its three transitions.
xmnb1   inb      in       vss   vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmpb1   inb      in       vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
* drives 5 headers, 5 footers and 4 fF, about 30 fF
xmnb2   ck       inb      vss   vss  sky130_fd_pr__nfet_01v8      w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
xmpb2   ck       inb      vdd   vdd  sky130_fd_pr__pfet_01v8      w=4.2   l=0.15 ad=1.218  as=1.218  pd=8.98  ps=8.98
*------------------------------------------------------------------------------
* ring
*------------------------------------------------------------------------------
* The clocked header and footer of each stage sit next to its output, so the
* 2 fF held on the series node is shared onto the output only while the next
* stage is disabled. With the switches at the rails, the charge shared from
* that node lifted settled outputs and the ring divided by 3 instead of 5 at
* 300 MHz (simulated, tt).

* Stages 1, 4 and 5 are sized alike. g4, the slowest output because it also
* drives the output buffer, rises in 133 ps (0-70 %) at ss 125 C, under half
* the 312 ps half-cycle at 1.6 GHz (simulated).

* stage 1
xmp1    p1       g5       vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmh1    g1       ck       p1    vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xmf1    g1       ck       n1    vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn1    n1       g5       vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* stage 2 with the modulus switch
* With mod low, xmc bypasses the header and g2 rises inside the /4 phase
* through xmp2 and xmc in series. 2.1 and 3.36 hold /4 to 1.6 GHz at ss 125 C
* for the prescaler alone, where 1.26 and 2.52 failed at 1.4 GHz (simulated).
* Their off current charges a low g2 in /5 and sets the low limit at ff 125 C.
* No keeper is fitted on g2. A weak inverter from g3 (0.42/0.15 under g3 in
* series with 0.42/1.5 on a rail, each side) lowered the ss 125 C limit from
* 4.32 to 1.87 MHz, but either half alone stopped the division at 1181 MHz
* at ss -40 C, where the bare ring divides (simulated, bench deck).
xmp2    p2       g1       vdd   vdd  sky130_fd_pr__pfet_01v8      w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
xmh2    g2       ck       p2    vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xmc     g2       mod      p2    vdd  sky130_fd_pr__pfet_01v8      w=3.36  l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3
xmf2    g2       ck       n2    vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn2    n2       g1       vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* stage 3 with the series NMOS
* xms3 is stacked under xmn3 against leakage. The fall through three devices
* also lies inside the /4 phase, so all three are 1.68 (simulated as above).
xmp3    p3       g2       vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmh3    g3       ck       p3    vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xmf3    g3       ck       n3    vss  sky130_fd_pr__nfet_01v8      w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xmn3    n3       g2       s3    vss  sky130_fd_pr__nfet_01v8      w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xms3    s3       g2       vss   vss  sky130_fd_pr__nfet_01v8      w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94

* stage 4, drives the output buffer
xmp4    p4       g3       vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmh4    g4       ck       p4    vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xmf4    g4       ck       n4    vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn4    n4       g3       vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* stage 5
xmp5    p5       g4       vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmh5    g5       ck       p5    vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xmf5    g5       ck       n5    vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmn5    n5       g4       vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
*------------------------------------------------------------------------------
* output buffer
*------------------------------------------------------------------------------
* first stage at the smallest inverter to keep the load on g4 low
xmno1   g4b      g4       vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmpo1   g4b      g4       vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* drives the counters' clock buffer and 10 fF of wire
* Wn 1.26 at P/N 2, 31.3 ps a stage at tt and 40.7 ps at ss 1.71 V from the
* delay_inverter table.
xmno2   out      g4b      vss   vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xmpo2   out      g4b      vdd   vdd  sky130_fd_pr__pfet_01v8      w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
.ends prescaler45

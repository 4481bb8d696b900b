tdc bench: code thresholds, sign and clock-to-output
*------------------------------------------------------------------------------
* tdc.sp  Thresholds, sign and clock-to-output of the TDC
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* stimulus
*------------------------------------------------------------------------------
* d1 .. d48 are the rising edges of div at its source. The driver places
* each one against a ref edge and parks the unused ones after the stop time.
.param ref_start  = 5n
.param ref_period = 25n
.param ref_high   = 12.5n
.param div_high   = 2n
.param edge       = 50p
.param d1  = 11u  d2  = 12u  d3  = 13u  d4  = 14u  d5  = 15u  d6  = 16u
.param d7  = 17u  d8  = 18u  d9  = 19u  d10 = 20u  d11 = 21u  d12 = 22u
.param d13 = 23u  d14 = 24u  d15 = 25u  d16 = 26u  d17 = 27u  d18 = 28u
.param d19 = 29u  d20 = 30u  d21 = 31u  d22 = 32u  d23 = 33u  d24 = 34u
.param d25 = 35u  d26 = 36u  d27 = 37u  d28 = 38u  d29 = 39u  d30 = 40u
.param d31 = 41u  d32 = 42u  d33 = 43u  d34 = 44u  d35 = 45u  d36 = 46u
.param d37 = 47u  d38 = 48u  d39 = 49u  d40 = 50u  d41 = 51u  d42 = 52u
.param d43 = 53u  d44 = 54u  d45 = 55u  d46 = 56u  d47 = 57u  d48 = 58u

* supply and sources
vdd    vdd     0  {vdd}
vref   ref_src 0  pulse(0 {vdd} {ref_start} {edge} {edge} {ref_high - edge} {ref_period})
vdiv   div_src 0  pwl(0 0
+ {d1} 0 {d1 + edge} {vdd} {d1 + div_high} {vdd} {d1 + div_high + edge} 0
+ {d2} 0 {d2 + edge} {vdd} {d2 + div_high} {vdd} {d2 + div_high + edge} 0
+ {d3} 0 {d3 + edge} {vdd} {d3 + div_high} {vdd} {d3 + div_high + edge} 0
+ {d4} 0 {d4 + edge} {vdd} {d4 + div_high} {vdd} {d4 + div_high + edge} 0
+ {d5} 0 {d5 + edge} {vdd} {d5 + div_high} {vdd} {d5 + div_high + edge} 0
+ {d6} 0 {d6 + edge} {vdd} {d6 + div_high} {vdd} {d6 + div_high + edge} 0
+ {d7} 0 {d7 + edge} {vdd} {d7 + div_high} {vdd} {d7 + div_high + edge} 0
+ {d8} 0 {d8 + edge} {vdd} {d8 + div_high} {vdd} {d8 + div_high + edge} 0
+ {d9} 0 {d9 + edge} {vdd} {d9 + div_high} {vdd} {d9 + div_high + edge} 0
+ {d10} 0 {d10 + edge} {vdd} {d10 + div_high} {vdd} {d10 + div_high + edge} 0
+ {d11} 0 {d11 + edge} {vdd} {d11 + div_high} {vdd} {d11 + div_high + edge} 0
+ {d12} 0 {d12 + edge} {vdd} {d12 + div_high} {vdd} {d12 + div_high + edge} 0
+ {d13} 0 {d13 + edge} {vdd} {d13 + div_high} {vdd} {d13 + div_high + edge} 0
+ {d14} 0 {d14 + edge} {vdd} {d14 + div_high} {vdd} {d14 + div_high + edge} 0
+ {d15} 0 {d15 + edge} {vdd} {d15 + div_high} {vdd} {d15 + div_high + edge} 0
+ {d16} 0 {d16 + edge} {vdd} {d16 + div_high} {vdd} {d16 + div_high + edge} 0
+ {d17} 0 {d17 + edge} {vdd} {d17 + div_high} {vdd} {d17 + div_high + edge} 0
+ {d18} 0 {d18 + edge} {vdd} {d18 + div_high} {vdd} {d18 + div_high + edge} 0
+ {d19} 0 {d19 + edge} {vdd} {d19 + div_high} {vdd} {d19 + div_high + edge} 0
+ {d20} 0 {d20 + edge} {vdd} {d20 + div_high} {vdd} {d20 + div_high + edge} 0
+ {d21} 0 {d21 + edge} {vdd} {d21 + div_high} {vdd} {d21 + div_high + edge} 0
+ {d22} 0 {d22 + edge} {vdd} {d22 + div_high} {vdd} {d22 + div_high + edge} 0
+ {d23} 0 {d23 + edge} {vdd} {d23 + div_high} {vdd} {d23 + div_high + edge} 0
+ {d24} 0 {d24 + edge} {vdd} {d24 + div_high} {vdd} {d24 + div_high + edge} 0
+ {d25} 0 {d25 + edge} {vdd} {d25 + div_high} {vdd} {d25 + div_high + edge} 0
+ {d26} 0 {d26 + edge} {vdd} {d26 + div_high} {vdd} {d26 + div_high + edge} 0
+ {d27} 0 {d27 + edge} {vdd} {d27 + div_high} {vdd} {d27 + div_high + edge} 0
+ {d28} 0 {d28 + edge} {vdd} {d28 + div_high} {vdd} {d28 + div_high + edge} 0
+ {d29} 0 {d29 + edge} {vdd} {d29 + div_high} {vdd} {d29 + div_high + edge} 0
+ {d30} 0 {d30 + edge} {vdd} {d30 + div_high} {vdd} {d30 + div_high + edge} 0
+ {d31} 0 {d31 + edge} {vdd} {d31 + div_high} {vdd} {d31 + div_high + edge} 0
+ {d32} 0 {d32 + edge} {vdd} {d32 + div_high} {vdd} {d32 + div_high + edge} 0
+ {d33} 0 {d33 + edge} {vdd} {d33 + div_high} {vdd} {d33 + div_high + edge} 0
+ {d34} 0 {d34 + edge} {vdd} {d34 + div_high} {vdd} {d34 + div_high + edge} 0
+ {d35} 0 {d35 + edge} {vdd} {d35 + div_high} {vdd} {d35 + div_high + edge} 0
+ {d36} 0 {d36 + edge} {vdd} {d36 + div_high} {vdd} {d36 + div_high + edge} 0
+ {d37} 0 {d37 + edge} {vdd} {d37 + div_high} {vdd} {d37 + div_high + edge} 0
+ {d38} 0 {d38 + edge} {vdd} {d38 + div_high} {vdd} {d38 + div_high + edge} 0
+ {d39} 0 {d39 + edge} {vdd} {d39 + div_high} {vdd} {d39 + div_high + edge} 0
+ {d40} 0 {d40 + edge} {vdd} {d40 + div_high} {vdd} {d40 + div_high + edge} 0
+ {d41} 0 {d41 + edge} {vdd} {d41 + div_high} {vdd} {d41 + div_high + edge} 0
+ {d42} 0 {d42 + edge} {vdd} {d42 + div_high} {vdd} {d42 + div_high + edge} 0
+ {d43} 0 {d43 + edge} {vdd} {d43 + div_high} {vdd} {d43 + div_high + edge} 0
+ {d44} 0 {d44 + edge} {vdd} {d44 + div_high} {vdd} {d44 + div_high + edge} 0
+ {d45} 0 {d45 + edge} {vdd} {d45 + div_high} {vdd} {d45 + div_high + edge} 0
+ {d46} 0 {d46 + edge} {vdd} {d46 + div_high} {vdd} {d46 + div_high + edge} 0
+ {d47} 0 {d47 + edge} {vdd} {d47 + div_high} {vdd} {d47 + div_high + edge} 0
+ {d48} 0 {d48 + edge} {vdd} {d48 + div_high} {vdd} {d48 + div_high + edge} 0
+ )

* drivers
* The bench adds vclear_src, held low or pulsed as the logic's clear. buf_1
* drives the clear as it does in the loop decks.
xdref  ref_src   0 0 vdd vdd ref   sky130_fd_sc_hd__buf_2
xddiv  div_src   0 0 vdd vdd div   sky130_fd_sc_hd__buf_2
xdclr  clear_src 0 0 vdd vdd clear sky130_fd_sc_hd__buf_1

* device under test
xdut   vdd 0 ref div clear q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 lead tdc

* next stage
* inv_1 stands for the D pin of the logic's capture flop (dfxtp_1), 2.30 fF
* against 1.68 fF in the Liberty file, and keeps the deck small.
xlq11   q11  0 0 vdd vdd in_q11  sky130_fd_sc_hd__inv_1
xlq10   q10  0 0 vdd vdd in_q10  sky130_fd_sc_hd__inv_1
xlq9    q9   0 0 vdd vdd in_q9   sky130_fd_sc_hd__inv_1
xlq8    q8   0 0 vdd vdd in_q8   sky130_fd_sc_hd__inv_1
xlq7    q7   0 0 vdd vdd in_q7   sky130_fd_sc_hd__inv_1
xlq6    q6   0 0 vdd vdd in_q6   sky130_fd_sc_hd__inv_1
xlq5    q5   0 0 vdd vdd in_q5   sky130_fd_sc_hd__inv_1
xlq4    q4   0 0 vdd vdd in_q4   sky130_fd_sc_hd__inv_1
xlq3    q3   0 0 vdd vdd in_q3   sky130_fd_sc_hd__inv_1
xlq2    q2   0 0 vdd vdd in_q2   sky130_fd_sc_hd__inv_1
xlq1    q1   0 0 vdd vdd in_q1   sky130_fd_sc_hd__inv_1
xlq0    q0   0 0 vdd vdd in_q0   sky130_fd_sc_hd__inv_1
xllead  lead 0 0 vdd vdd in_lead sky130_fd_sc_hd__inv_1
cw_q11   q11  0 2f
cw_q10   q10  0 2f
cw_q9    q9   0 2f
cw_q8    q8   0 2f
cw_q7    q7   0 2f
cw_q6    q6   0 2f
cw_q5    q5   0 2f
cw_q4    q4   0 2f
cw_q3    q3   0 2f
cw_q2    q2   0 2f
cw_q1    q1   0 2f
cw_q0    q0   0 2f
cw_lead  lead 0 2f

* wire loads
cw_ref    ref   0 10f
cw_div    div   0 10f
cw_clear  clear 0 10f

.option method=trap

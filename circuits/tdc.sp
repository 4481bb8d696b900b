*------------------------------------------------------------------------------
* tdc.sp  Delay-line TDC with sense-amplifier flops and sign
*------------------------------------------------------------------------------
.include parts/tdc_stage.sp
.include parts/tdc_saff.sp
.include parts/tdc_pfd.sp

.subckt tdc vdd vss ref div clear q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 lead

*------------------------------------------------------------------------------
* clock and line input
*------------------------------------------------------------------------------
* ref buffer, the last stage drives 12 flop clocks (about 70 fF)
xclk1  vdd vss ref    ref_n  tdc_inv   wn=0.84 wp=1.68
xclk2  vdd vss ref_n  clk    tdc_inv   wn=3.0  wp=6.0

* div buffer and rail splitter
* Rail b starts one inverter later than rail a, and the pass gate on rail a
* stands in for that inverter. At 0.84 um the mean rail skew is about
* -0.5 ps at tt, -2.5 ps at ss and +1.5 ps at ff; at 1.0 um ff reached +5 ps.
xin1   vdd vss div    div_1  tdc_inv   wn=1.0  wp=1.5
xin2   vdd vss div_1  div_2  tdc_inv   wn=1.0  wp=2.0
xin3   vdd vss div_2  div_3  tdc_inv   wn=1.0  wp=2.0
xgn    div_t  vdd div_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgp    div_t  vss div_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa    vdd vss div_t  pa     tdc_stage wn=2.0  wp=4.0
xpb    vdd vss div_3  pb     tdc_stage wn=2.0  wp=4.0

* rail alignment at the line input
* Two cross-coupled pairs, none further down. The flops read a rail skew as
* a code shift of about 1.5 ps per ps, alternating in sign from stage to
* stage, so the skew is trimmed here and the rails then run free.
xka    vdd vss pa     pb     tdc_stage wn=1.0  wp=2.0
xkb    vdd vss pb     pa     tdc_stage wn=1.0  wp=2.0
xkc    vdd vss a0     b0     tdc_stage wn=1.0  wp=2.0
xkd    vdd vss b0     a0     tdc_stage wn=1.0  wp=2.0

*------------------------------------------------------------------------------
* delay line
*------------------------------------------------------------------------------
* complementary rails a and b, stage 13 is the load of stage 12
xa0     vdd vss pa     a0     tdc_stage
xb0     vdd vss pb     b0     tdc_stage
xa1     vdd vss a0     a1     tdc_stage
xb1     vdd vss b0     b1     tdc_stage
xa2     vdd vss a1     a2     tdc_stage
xb2     vdd vss b1     b2     tdc_stage
xa3     vdd vss a2     a3     tdc_stage
xb3     vdd vss b2     b3     tdc_stage
xa4     vdd vss a3     a4     tdc_stage
xb4     vdd vss b3     b4     tdc_stage
xa5     vdd vss a4     a5     tdc_stage
xb5     vdd vss b4     b5     tdc_stage
xa6     vdd vss a5     a6     tdc_stage
xb6     vdd vss b5     b6     tdc_stage
xa7     vdd vss a6     a7     tdc_stage
xb7     vdd vss b6     b7     tdc_stage
xa8     vdd vss a7     a8     tdc_stage
xb8     vdd vss b7     b8     tdc_stage
xa9     vdd vss a8     a9     tdc_stage
xb9     vdd vss b8     b9     tdc_stage
xa10    vdd vss a9     a10    tdc_stage
xb10    vdd vss b9     b10    tdc_stage
xa11    vdd vss a10    a11    tdc_stage
xb11    vdd vss b10    b11    tdc_stage
xa12    vdd vss a11    a12    tdc_stage
xb12    vdd vss b11    b12    tdc_stage
xa13    vdd vss a12    a13    tdc_stage
xb13    vdd vss b12    b13    tdc_stage

*------------------------------------------------------------------------------
* sampling flops
*------------------------------------------------------------------------------
* q[k] compares the two rails of stage k+1. Rail a falls at odd stages,
* so the inputs swap there.
xq0    vdd vss clk b1    a1    q0    tdc_saff
xq1    vdd vss clk a2    b2    q1    tdc_saff
xq2    vdd vss clk b3    a3    q2    tdc_saff
xq3    vdd vss clk a4    b4    q3    tdc_saff
xq4    vdd vss clk b5    a5    q4    tdc_saff
xq5    vdd vss clk a6    b6    q5    tdc_saff
xq6    vdd vss clk b7    a7    q6    tdc_saff
xq7    vdd vss clk a8    b8    q7    tdc_saff
xq8    vdd vss clk b9    a9    q8    tdc_saff
xq9    vdd vss clk a10   b10   q9    tdc_saff
xq10   vdd vss clk b11   a11   q10   tdc_saff
xq11   vdd vss clk a12   b12   q11   tdc_saff

*------------------------------------------------------------------------------
* sign detector
*------------------------------------------------------------------------------
* div side from the middle tap, ref side from the sampling clock
* Tap a7 and the two ref-side buffers place the flip at code 5 at tt, ss and
* ff. With tap b6 and 0.42 um ref-side buffers the flip sat at code 2.
xsd1    vdd vss a7     sd1    tdc_inv   wn=0.42 wp=0.42
xref1   vdd vss clk    ref_1  tdc_inv   wn=0.84 wp=1.68
xref2   vdd vss ref_1  ref_2  tdc_inv   wn=0.84 wp=1.68
* clear is active high and holds both detector flops reset
xpfd    vdd vss ref_2  sd1    clear  lead tdc_pfd

*------------------------------------------------------------------------------
* wire loads
*------------------------------------------------------------------------------
cw_ref_n  ref_n  vss 2f
cw_div_1  div_1  vss 2f
cw_div_2  div_2  vss 2f
cw_div_3  div_3  vss 2f
cw_div_t  div_t  vss 2f
cw_pa     pa     vss 2f
cw_pb     pb     vss 2f
cw_a0     a0     vss 2f
cw_b0     b0     vss 2f
cw_a1     a1     vss 2f
cw_b1     b1     vss 2f
cw_a2     a2     vss 2f
cw_b2     b2     vss 2f
cw_a3     a3     vss 2f
cw_b3     b3     vss 2f
cw_a4     a4     vss 2f
cw_b4     b4     vss 2f
cw_a5     a5     vss 2f
cw_b5     b5     vss 2f
cw_a6     a6     vss 2f
cw_b6     b6     vss 2f
cw_a7     a7     vss 2f
cw_b7     b7     vss 2f
cw_a8     a8     vss 2f
cw_b8     b8     vss 2f
cw_a9     a9     vss 2f
cw_b9     b9     vss 2f
cw_a10    a10    vss 2f
cw_b10    b10    vss 2f
cw_a11    a11    vss 2f
cw_b11    b11    vss 2f
cw_a12    a12    vss 2f
cw_b12    b12    vss 2f
cw_a13    a13    vss 2f
cw_b13    b13    vss 2f
cw_sd1    sd1    vss 2f
cw_ref_1  ref_1  vss 2f
cw_ref_2  ref_2  vss 2f
* clock net across the 12 flops, about 60 um
cw_clk    clk    vss 12f
.ends tdc

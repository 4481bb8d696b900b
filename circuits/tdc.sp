*------------------------------------------------------------------------------
* tdc.sp  Delay-line TDC with sense-amplifier flops and sign
*------------------------------------------------------------------------------
.include parts/tdc_stage.sp
.include parts/tdc_saff.sp
.include parts/tdc_pfd.sp

.subckt tdc vdd vss ref div q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 lead

*------------------------------------------------------------------------------
* clock and line input
*------------------------------------------------------------------------------
* ref buffer, the last stage drives 13 flop clocks (about 80 fF)
xclk1  vdd vss ref    ref_n  tdc_inv   wn=0.84 wp=1.68
xclk2  vdd vss ref_n  clk    tdc_inv   wn=3.0  wp=6.0

* div buffer and rail splitter
* Rail b starts one inverter later than rail a. The pass gate on rail a
* matches that inverter (rails 3 ps apart at stage 0, 8 ps with 0.42 um),
* and the cross-coupled pairs pull the rails into step.
xin1   vdd vss div    div_1  tdc_inv   wn=1.0  wp=1.5
xin2   vdd vss div_1  div_2  tdc_inv   wn=1.0  wp=2.0
xin3   vdd vss div_2  div_3  tdc_inv   wn=1.0  wp=2.0
xgn    div_t  vdd div_2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp    div_t  vss div_2 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa1   vdd vss div_t  pa1    tdc_stage wn=2.0  wp=4.0
xpb1   vdd vss div_3  pb1    tdc_stage wn=2.0  wp=4.0
xpa2   vdd vss pa1    pa2    tdc_stage
xpb2   vdd vss pb1    pb2    tdc_stage
xca1   vdd vss pa1    pb1    tdc_stage wn=1.0  wp=2.0
xcb1   vdd vss pb1    pa1    tdc_stage wn=1.0  wp=2.0
xca2   vdd vss pa2    pb2    tdc_stage wn=1.0  wp=2.0
xcb2   vdd vss pb2    pa2    tdc_stage wn=1.0  wp=2.0

*------------------------------------------------------------------------------
* delay line
*------------------------------------------------------------------------------
* complementary rails a and b, stage 13 is the dummy load of stage 12
xa0     vdd vss pa2    a0     tdc_stage
xb0     vdd vss pb2    b0     tdc_stage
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

* cross-coupling, an eighth of a stage, holds the rails within 3 ps
xka0    vdd vss a0     b0     tdc_stage wn=0.5 wp=1.0
xkb0    vdd vss b0     a0     tdc_stage wn=0.5 wp=1.0
xka1    vdd vss a1     b1     tdc_stage wn=0.5 wp=1.0
xkb1    vdd vss b1     a1     tdc_stage wn=0.5 wp=1.0
xka2    vdd vss a2     b2     tdc_stage wn=0.5 wp=1.0
xkb2    vdd vss b2     a2     tdc_stage wn=0.5 wp=1.0
xka3    vdd vss a3     b3     tdc_stage wn=0.5 wp=1.0
xkb3    vdd vss b3     a3     tdc_stage wn=0.5 wp=1.0
xka4    vdd vss a4     b4     tdc_stage wn=0.5 wp=1.0
xkb4    vdd vss b4     a4     tdc_stage wn=0.5 wp=1.0
xka5    vdd vss a5     b5     tdc_stage wn=0.5 wp=1.0
xkb5    vdd vss b5     a5     tdc_stage wn=0.5 wp=1.0
xka6    vdd vss a6     b6     tdc_stage wn=0.5 wp=1.0
xkb6    vdd vss b6     a6     tdc_stage wn=0.5 wp=1.0
xka7    vdd vss a7     b7     tdc_stage wn=0.5 wp=1.0
xkb7    vdd vss b7     a7     tdc_stage wn=0.5 wp=1.0
xka8    vdd vss a8     b8     tdc_stage wn=0.5 wp=1.0
xkb8    vdd vss b8     a8     tdc_stage wn=0.5 wp=1.0
xka9    vdd vss a9     b9     tdc_stage wn=0.5 wp=1.0
xkb9    vdd vss b9     a9     tdc_stage wn=0.5 wp=1.0
xka10   vdd vss a10    b10    tdc_stage wn=0.5 wp=1.0
xkb10   vdd vss b10    a10    tdc_stage wn=0.5 wp=1.0
xka11   vdd vss a11    b11    tdc_stage wn=0.5 wp=1.0
xkb11   vdd vss b11    a11    tdc_stage wn=0.5 wp=1.0
xka12   vdd vss a12    b12    tdc_stage wn=0.5 wp=1.0
xkb12   vdd vss b12    a12    tdc_stage wn=0.5 wp=1.0
xka13   vdd vss a13    b13    tdc_stage wn=0.5 wp=1.0
xkb13   vdd vss b13    a13    tdc_stage wn=0.5 wp=1.0

* tap loads, one on every node, so that the sign tap on a6 loads it like
* the others
xta0    vdd vss a0     ta0    tdc_inv   wn=0.42 wp=0.42
xtb0    vdd vss b0     tb0    tdc_inv   wn=0.42 wp=0.42
xta1    vdd vss a1     ta1    tdc_inv   wn=0.42 wp=0.42
xtb1    vdd vss b1     tb1    tdc_inv   wn=0.42 wp=0.42
xta2    vdd vss a2     ta2    tdc_inv   wn=0.42 wp=0.42
xtb2    vdd vss b2     tb2    tdc_inv   wn=0.42 wp=0.42
xta3    vdd vss a3     ta3    tdc_inv   wn=0.42 wp=0.42
xtb3    vdd vss b3     tb3    tdc_inv   wn=0.42 wp=0.42
xta4    vdd vss a4     ta4    tdc_inv   wn=0.42 wp=0.42
xtb4    vdd vss b4     tb4    tdc_inv   wn=0.42 wp=0.42
xta5    vdd vss a5     ta5    tdc_inv   wn=0.42 wp=0.42
xtb5    vdd vss b5     tb5    tdc_inv   wn=0.42 wp=0.42
xta6    vdd vss a6     ta6    tdc_inv   wn=0.42 wp=0.42
xtb6    vdd vss b6     tb6    tdc_inv   wn=0.42 wp=0.42
xta7    vdd vss a7     ta7    tdc_inv   wn=0.42 wp=0.42
xtb7    vdd vss b7     tb7    tdc_inv   wn=0.42 wp=0.42
xta8    vdd vss a8     ta8    tdc_inv   wn=0.42 wp=0.42
xtb8    vdd vss b8     tb8    tdc_inv   wn=0.42 wp=0.42
xta9    vdd vss a9     ta9    tdc_inv   wn=0.42 wp=0.42
xtb9    vdd vss b9     tb9    tdc_inv   wn=0.42 wp=0.42
xta10   vdd vss a10    ta10   tdc_inv   wn=0.42 wp=0.42
xtb10   vdd vss b10    tb10   tdc_inv   wn=0.42 wp=0.42
xta11   vdd vss a11    ta11   tdc_inv   wn=0.42 wp=0.42
xtb11   vdd vss b11    tb11   tdc_inv   wn=0.42 wp=0.42
xta12   vdd vss a12    ta12   tdc_inv   wn=0.42 wp=0.42
xtb12   vdd vss b12    tb12   tdc_inv   wn=0.42 wp=0.42
xta13   vdd vss a13    ta13   tdc_inv   wn=0.42 wp=0.42
xtb13   vdd vss b13    tb13   tdc_inv   wn=0.42 wp=0.42

*------------------------------------------------------------------------------
* sampling flops
*------------------------------------------------------------------------------
* q[k] compares the two rails of stage k+1. Rail a falls at even stages,
* so the inputs swap there. xqd loads stage 0 like the other stages.
xqd    vdd vss clk b0    a0    qd    tdc_saff
xq0    vdd vss clk a1    b1    q0    tdc_saff
xq1    vdd vss clk b2    a2    q1    tdc_saff
xq2    vdd vss clk a3    b3    q2    tdc_saff
xq3    vdd vss clk b4    a4    q3    tdc_saff
xq4    vdd vss clk a5    b5    q4    tdc_saff
xq5    vdd vss clk b6    a6    q5    tdc_saff
xq6    vdd vss clk a7    b7    q6    tdc_saff
xq7    vdd vss clk b8    a8    q7    tdc_saff
xq8    vdd vss clk a9    b9    q8    tdc_saff
xq9    vdd vss clk b10   a10   q9    tdc_saff
xq10   vdd vss clk a11   b11   q10   tdc_saff
xq11   vdd vss clk b12   a12   q11   tdc_saff

*------------------------------------------------------------------------------
* sign detector
*------------------------------------------------------------------------------
* div side from the middle tap, ref side from the sampling clock
* The two buffers place the flip at code 6 at tt (lead 150 to 160 ps). Each
* inverter is 35.4 ps a stage at tt for Wn 0.84 and P/N 2 from the
* delay_inverter table.
xsd1    vdd vss ta6    sd1    tdc_inv   wn=0.84 wp=1.68
xsd2    vdd vss sd1    sd2    tdc_inv   wn=0.84 wp=1.68
xsd3    vdd vss sd2    sd3    tdc_inv   wn=0.84 wp=1.68
xsd4    vdd vss sd3    sd4    tdc_inv   wn=0.84 wp=1.68
xref1  vdd vss clk    ref_1  tdc_inv   wn=0.42 wp=0.84
xref2  vdd vss ref_1  ref_2  tdc_inv   wn=0.42 wp=0.84
xpfd   vdd vss ref_2  sd4    lead tdc_pfd

*------------------------------------------------------------------------------
* wire loads
*------------------------------------------------------------------------------
cw_ref_n  ref_n  vss 2f
cw_div_1  div_1  vss 2f
cw_div_2  div_2  vss 2f
cw_div_3  div_3  vss 2f
cw_div_t  div_t  vss 2f
cw_pa1    pa1    vss 2f
cw_pb1    pb1    vss 2f
cw_pa2    pa2    vss 2f
cw_pb2    pb2    vss 2f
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
cw_ta0    ta0    vss 2f
cw_tb0    tb0    vss 2f
cw_ta1    ta1    vss 2f
cw_tb1    tb1    vss 2f
cw_ta2    ta2    vss 2f
cw_tb2    tb2    vss 2f
cw_ta3    ta3    vss 2f
cw_tb3    tb3    vss 2f
cw_ta4    ta4    vss 2f
cw_tb4    tb4    vss 2f
cw_ta5    ta5    vss 2f
cw_tb5    tb5    vss 2f
cw_ta6    ta6    vss 2f
cw_tb6    tb6    vss 2f
cw_ta7    ta7    vss 2f
cw_tb7    tb7    vss 2f
cw_ta8    ta8    vss 2f
cw_tb8    tb8    vss 2f
cw_ta9    ta9    vss 2f
cw_tb9    tb9    vss 2f
cw_ta10   ta10   vss 2f
cw_tb10   tb10   vss 2f
cw_ta11   ta11   vss 2f
cw_tb11   tb11   vss 2f
cw_ta12   ta12   vss 2f
cw_tb12   tb12   vss 2f
cw_ta13   ta13   vss 2f
cw_tb13   tb13   vss 2f
cw_sd1    sd1    vss 2f
cw_sd2    sd2    vss 2f
cw_sd3    sd3    vss 2f
cw_sd4    sd4    vss 2f
cw_qd     qd     vss 2f
cw_ref_1  ref_1  vss 2f
cw_ref_2  ref_2  vss 2f
* clock net across the 13 flops, about 60 um
cw_clk    clk    vss 12f
.ends tdc

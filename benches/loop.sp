Tile clock generator closed loop
*------------------------------------------------------------------------------
* loop.sp  Whole loop on transistors with pll_ctrl in d_cosim
*------------------------------------------------------------------------------

* supplies
* The logic and its bridge cells sit on vdd_logic, so power excludes them.
vdd       vdd       0 {vdd}
vlogic    vdd_logic 0 {vdd}

* reference clock
* The bench adds vref_src, a PWL clock whose edges move by the phase step.
xref_buf  ref_src 0 0 vdd_logic vdd_logic ref sky130_fd_sc_hd__buf_2
cw_ref    ref 0 10f

* chip enable
* Held high from the start so that bias and vdco begin at their operating point.
ven_src   en_src 0 {vdd}
xen_buf   en_src 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_1

* clock generator
xtop vdd 0 ref en rst_n
+ band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ s1 s0 sel1 sel0 tdc_clear q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 lead div8 clk_tile pll_top

* tile clock load
xtile     clk_tile 0 0 vdd_logic vdd_logic tile_clk sky130_fd_sc_hd__clkbuf_16
cl_tile   clk_tile 0 100f
cw_tile   tile_clk 0 10f

* TDC and div8 into the logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aread [ref q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 lead div8]
+ [d_ref d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_lead d_div8] to_logic
cw_q11 q11 0 10f
cw_q10 q10 0 10f
cw_q9  q9  0 10f
cw_q8  q8  0 10f
cw_q7  q7  0 10f
cw_q6  q6  0 10f
cw_q5  q5  0 10f
cw_q4  q4  0 10f
cw_q3  q3  0 10f
cw_q2  q2  0 10f
cw_q1  q1  0 10f
cw_q0  q0  0 10f
cw_lead lead 0 10f
cw_div8 div8 0 10f

* register writes and reset
acfg [d_rst_n d_we d_high d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_a3 d_a2 d_a1 d_a0] cfg_source
.model cfg_source d_source input_file="cfg.txt"

* pll_ctrl
* Both vectors are listed most significant bit first.
actl [d_we d_high d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_a3 d_a2 d_a1 d_a0
+ d_div8 d_lead d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_rst_n d_ref]
+ [d_clear d_vt3 d_vt2 d_vt1 d_vt0 d_locked d_en d_sel1 d_sel0 d_s1 d_s0 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] pll_ctrl
.model pll_ctrl d_cosim simulation="$ROOT/build/cosim/pll_ctrl_cosim.so"

* logic outputs through kit cells
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
awrite [d_rst_n d_b4 d_b3 d_b2 d_b1 d_b0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_s1 d_s0 d_sel1 d_sel0 d_en d_clear]
+ [l_rst_n l_b4 l_b3 l_b2 l_b1 l_b0 l_f7 l_f6 l_f5 l_f4 l_f3 l_f2 l_f1 l_f0
+ l_s1 l_s0 l_sel1 l_sel0 l_en l_clear] from_logic
xb_rst_n l_rst_n 0 0 vdd_logic vdd_logic rst_n sky130_fd_sc_hd__buf_1
xb_b4    l_b4    0 0 vdd_logic vdd_logic band4 sky130_fd_sc_hd__buf_1
xb_b3    l_b3    0 0 vdd_logic vdd_logic band3 sky130_fd_sc_hd__buf_1
xb_b2    l_b2    0 0 vdd_logic vdd_logic band2 sky130_fd_sc_hd__buf_1
xb_b1    l_b1    0 0 vdd_logic vdd_logic band1 sky130_fd_sc_hd__buf_1
xb_b0    l_b0    0 0 vdd_logic vdd_logic band0 sky130_fd_sc_hd__buf_1
xb_f7    l_f7    0 0 vdd_logic vdd_logic fine7 sky130_fd_sc_hd__buf_1
xb_f6    l_f6    0 0 vdd_logic vdd_logic fine6 sky130_fd_sc_hd__buf_1
xb_f5    l_f5    0 0 vdd_logic vdd_logic fine5 sky130_fd_sc_hd__buf_1
xb_f4    l_f4    0 0 vdd_logic vdd_logic fine4 sky130_fd_sc_hd__buf_1
xb_f3    l_f3    0 0 vdd_logic vdd_logic fine3 sky130_fd_sc_hd__buf_1
xb_f2    l_f2    0 0 vdd_logic vdd_logic fine2 sky130_fd_sc_hd__buf_1
xb_f1    l_f1    0 0 vdd_logic vdd_logic fine1 sky130_fd_sc_hd__buf_1
xb_f0    l_f0    0 0 vdd_logic vdd_logic fine0 sky130_fd_sc_hd__buf_1
xb_s1    l_s1    0 0 vdd_logic vdd_logic s1    sky130_fd_sc_hd__buf_1
xb_s0    l_s0    0 0 vdd_logic vdd_logic s0    sky130_fd_sc_hd__buf_1
xb_sel1  l_sel1  0 0 vdd_logic vdd_logic sel1  sky130_fd_sc_hd__buf_1
xb_sel0  l_sel0  0 0 vdd_logic vdd_logic sel0  sky130_fd_sc_hd__buf_1
xb_clear l_clear 0 0 vdd_logic vdd_logic tdc_clear sky130_fd_sc_hd__buf_1
* en_analog is loaded like the others; the held enable above drives the blocks.
xb_en    l_en    0 0 vdd_logic vdd_logic en_analog sky130_fd_sc_hd__buf_1
cw_en_analog en_analog 0 10f
cw_band4 band4 0 10f
cw_band3 band3 0 10f
cw_band2 band2 0 10f
cw_band1 band1 0 10f
cw_band0 band0 0 10f
cw_fine7 fine7 0 10f
cw_fine6 fine6 0 10f
cw_fine5 fine5 0 10f
cw_fine4 fine4 0 10f
cw_fine3 fine3 0 10f
cw_fine2 fine2 0 10f
cw_fine1 fine1 0 10f
cw_fine0 fine0 0 10f
cw_s1    s1    0 10f
cw_s0    s0    0 10f
cw_sel1  sel1  0 10f
cw_sel0  sel0  0 10f
cw_rst_n rst_n 0 10f
cw_tdc_clear tdc_clear 0 10f

* No shunt on the nodes: a 10 Gohm rshunt on every node moved the DCO 3.6
* fine LSB fast at ss through the bias cell (Design failures, note 67), and
* the operating point converges without it.
.option method=trap

* solver
* KLU and a relative tolerance of 2e-3 cut the deck's time by 45% and move
* the DCO by a quarter of a fine LSB on ten reference cycles at tt.
.option klu reltol=2e-3

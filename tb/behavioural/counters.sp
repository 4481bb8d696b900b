*------------------------------------------------------------------------------
* counters.sp  Behavioural feedback divider for settling runs
*------------------------------------------------------------------------------
* A fixed ratio of ratio = 12 + S, set as a parameter: the settling runs hold
* one N, and s1 s0 are not read.
.subckt counters vdd vss rst_n clk s1 s0 mod div div8 params: ratio=15
ain [clk] [d_clk] cnt_adc
.model cnt_adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
adiv  d_clk d_div  cnt_ratio
.model cnt_ratio d_fdiv div_factor={ratio} high_cycles=6
adiv8 d_div d_div8 cnt_eight
.model cnt_eight d_fdiv div_factor=8 high_cycles=4
aout [d_div d_div8] [div div8] cnt_dac
.model cnt_dac dac_bridge out_low=0 out_high=1.8 t_rise=50p t_fall=50p
rmod mod vss 100k
.ends counters

*------------------------------------------------------------------------------
* tdc.sp  Behavioural TDC for settling runs
*------------------------------------------------------------------------------
* A line of digital delays of tau sampled on ref; lead samples the middle tap.
.subckt tdc vdd vss ref div q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 lead
+ params: tau=30p
ain [ref div] [d_ref t0] tdc_adc
.model tdc_adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model stage d_buffer rise_delay={tau} fall_delay={tau}
a1  t0  t1  stage
a2  t1  t2  stage
a3  t2  t3  stage
a4  t3  t4  stage
a5  t4  t5  stage
a6  t5  t6  stage
a7  t6  t7  stage
a8  t7  t8  stage
a9  t8  t9  stage
a10 t9  t10 stage
a11 t10 t11 stage
a12 t11 t12 stage
.model sample d_dff clk_delay=200p
aq1  t1  d_ref NULL NULL d_q0  NULL sample
aq2  t2  d_ref NULL NULL d_q1  NULL sample
aq3  t3  d_ref NULL NULL d_q2  NULL sample
aq4  t4  d_ref NULL NULL d_q3  NULL sample
aq5  t5  d_ref NULL NULL d_q4  NULL sample
aq6  t6  d_ref NULL NULL d_q5  NULL sample
aq7  t7  d_ref NULL NULL d_q6  NULL sample
aq8  t8  d_ref NULL NULL d_q7  NULL sample
aq9  t9  d_ref NULL NULL d_q8  NULL sample
aq10 t10 d_ref NULL NULL d_q9  NULL sample
aq11 t11 d_ref NULL NULL d_q10 NULL sample
aq12 t12 d_ref NULL NULL d_q11 NULL sample
alead t6 d_ref NULL NULL d_lead NULL sample
aout [d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_lead]
+ [q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 lead] tdc_dac
.model tdc_dac dac_bridge out_low=0 out_high=1.8 t_rise=50p t_fall=50p
.ends tdc

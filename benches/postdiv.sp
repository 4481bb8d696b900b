postdiv bench: every ratio change at 600 MHz
*------------------------------------------------------------------------------
* postdiv.sp  Ratio changes of the post-divider at 600 MHz
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* timing
*------------------------------------------------------------------------------
* t1 .. t20 are the select changes. The driver moves each one by a different
* fraction of four clock periods, so the select is asynchronous to clk and
* meets every state of the /4 count. In the two-bit changes 01 to 10 and 10
* to 01 the rising bit lags by skew, which puts a clk edge between the bits
* and a transient 00 into the synchroniser.
.param period = 1.66667n
.param edge   = 50p
.param ramp   = 100p
.param skew   = 1.5n
.param trst   = 5n
.param seg    = 40n
.param t1  = {trst + 1*seg}    t2  = {trst + 2*seg}    t3  = {trst + 3*seg}
.param t4  = {trst + 4*seg}    t5  = {trst + 5*seg}    t6  = {trst + 6*seg}
.param t7  = {trst + 7*seg}    t8  = {trst + 8*seg}    t9  = {trst + 9*seg}
.param t10 = {trst + 10*seg}   t11 = {trst + 11*seg}   t12 = {trst + 12*seg}
.param t13 = {trst + 13*seg}   t14 = {trst + 14*seg}   t15 = {trst + 15*seg}
.param t16 = {trst + 16*seg}   t17 = {trst + 17*seg}   t18 = {trst + 18*seg}
.param t19 = {trst + 19*seg}   t20 = {trst + 20*seg}

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
* The post-divider has its own supply, so its power excludes the stimulus
* cells and the clkbuf_16 behind the load.
vdd    vdd   0  {vdd}
vdrv   vdrv  0  {vdd}

*------------------------------------------------------------------------------
* clock, reset and select through kit cells
*------------------------------------------------------------------------------
vclk   clk_src  0  pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
xclk   clk_src  0 0 vdrv vdrv clk    sky130_fd_sc_hd__buf_2

vrst   rst_src  0  pwl(0 0 {trst} 0 {trst+ramp} {vdd})
xrst   rst_src  0 0 vdrv vdrv rst_n  sky130_fd_sc_hd__buf_2

* sel1 sel0: 00 01 10 00 10 01 00 11 01 11 10 11 00 01 10 01 10 01 10 01 10
vsel1  sel1_src 0  pwl(0 0
+                      {t2+skew}  0      {t2+skew+ramp}  {vdd}
+                      {t3}       {vdd}  {t3+ramp}       0
+                      {t4}       0      {t4+ramp}       {vdd}
+                      {t5}       {vdd}  {t5+ramp}       0
+                      {t7}       0      {t7+ramp}       {vdd}
+                      {t8}       {vdd}  {t8+ramp}       0
+                      {t9}       0      {t9+ramp}       {vdd}
+                      {t12}      {vdd}  {t12+ramp}      0
+                      {t14+skew} 0      {t14+skew+ramp} {vdd}
+                      {t15}      {vdd}  {t15+ramp}      0
+                      {t16+skew} 0      {t16+skew+ramp} {vdd}
+                      {t17}      {vdd}  {t17+ramp}      0
+                      {t18+skew} 0      {t18+skew+ramp} {vdd}
+                      {t19}      {vdd}  {t19+ramp}      0
+                      {t20+skew} 0      {t20+skew+ramp} {vdd})
vsel0  sel0_src 0  pwl(0 0
+                      {t1}       0      {t1+ramp}       {vdd}
+                      {t2}       {vdd}  {t2+ramp}       0
+                      {t5+skew}  0      {t5+skew+ramp}  {vdd}
+                      {t6}       {vdd}  {t6+ramp}       0
+                      {t7}       0      {t7+ramp}       {vdd}
+                      {t10}      {vdd}  {t10+ramp}      0
+                      {t11}      0      {t11+ramp}      {vdd}
+                      {t12}      {vdd}  {t12+ramp}      0
+                      {t13}      0      {t13+ramp}      {vdd}
+                      {t14}      {vdd}  {t14+ramp}      0
+                      {t15+skew} 0      {t15+skew+ramp} {vdd}
+                      {t16}      {vdd}  {t16+ramp}      0
+                      {t17+skew} 0      {t17+skew+ramp} {vdd}
+                      {t18}      {vdd}  {t18+ramp}      0
+                      {t19+skew} 0      {t19+skew+ramp} {vdd}
+                      {t20}      {vdd}  {t20+ramp}      0)
xsel1  sel1_src 0 0 vdrv vdrv sel1   sky130_fd_sc_hd__buf_2
xsel0  sel0_src 0 0 vdrv vdrv sel0   sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* post-divider and its load
*------------------------------------------------------------------------------
xdut   vdd 0 rst_n clk sel1 sel0 clk_tile postdiv

xload  clk_tile 0 0 vdrv vdrv tile_buf sky130_fd_sc_hd__clkbuf_16
cl     clk_tile 0 100f
cl_buf tile_buf 0 100f

* wires between blocks
cw_clk   clk      0 10f
cw_rst   rst_n    0 10f
cw_sel1  sel1     0 10f
cw_sel0  sel0     0 10f
cw_tile  clk_tile 0 10f

.option method=trap

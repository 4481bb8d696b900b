*------------------------------------------------------------------------------
* dco_divider.sp  Behavioural DCO and feedback divider for the settling run
*------------------------------------------------------------------------------
* The preset band runs linearly through f_preset at fine_preset with slope
* kdco a code, as fitted at the corner. The phase is kept in DCO cycles, and
* div and div8 rise latency after it passes a whole number of N and 8N
* cycles, as the counters raise div after their reload.
.subckt dco_divider vdd vss fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 div div8
+ params: f_preset=600e6 kdco=0.17e6 fine_preset=128 ratio=15 latency=1.5e-9 vsupply=1.8

* fine code
* Read in proportion to each bit's level, so a bit's edge moves the frequency
* along its ramp and the phase integral stays exact across it.
bcode code vss v = (128*v(fine7) + 64*v(fine6) + 32*v(fine5) + 16*v(fine4)
+ + 8*v(fine3) + 4*v(fine2) + 2*v(fine1) + v(fine0)) / vsupply
rcode code vss 1meg

* phase in cycles
* The current is off at the operating point, so the deck's .ic sets the
* starting phase; 1 nF takes f * 1 nF to count one cycle a period.
bphase vss phase i = u(time - 1p) * 1e-9 * (f_preset + kdco * (v(code) - fine_preset))
cphase phase vss 1n
rphase phase vss 1e15

* edges
* tanh(20 sin) gives edges of about 0.3 ns at div, sharpened by the buffers.
* The phase latency earlier is taken at the present rate, which errs only
* while the code has changed within the last latency, by under 0.01 cycle.
bdelay delayed vss v = v(phase) - latency * (f_preset + kdco * (v(code) - fine_preset))
rdelay delayed vss 1meg
bdiv  div_src  vss v = vsupply / 2 * (1 + tanh(20 * sin(6.283185307 * v(delayed) / ratio)))
bdiv8 div8_src vss v = vsupply / 2 * (1 + tanh(20 * sin(6.283185307 * v(delayed) / (8 * ratio))))
xbuf  div_src  vss vss vdd vdd div  sky130_fd_sc_hd__buf_2
xbuf8 div8_src vss vss vdd vdd div8 sky130_fd_sc_hd__buf_1
.ends dco_divider

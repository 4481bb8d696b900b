*------------------------------------------------------------------------------
* dco_core.sp  Behavioural DCO core and prescaler for settling runs
*------------------------------------------------------------------------------
* Frequency follows f = f_band(band) * (1 + kfine * (fine - 128)); the
* parameters are fitted to the dco bench at each corner.
.subckt dco_core vdd vdco vss en iref_dco band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dco psc_in mod psc_out
+ params: f_low=350e6 f_high=930e6 kfine=3.3e-4

* codes
bband code_band vss v = u(v(band4)-0.9)*16 + u(v(band3)-0.9)*8 + u(v(band2)-0.9)*4
+ + u(v(band1)-0.9)*2 + u(v(band0)-0.9)
bfine code_fine vss v = u(v(fine7)-0.9)*128 + u(v(fine6)-0.9)*64 + u(v(fine5)-0.9)*32
+ + u(v(fine4)-0.9)*16 + u(v(fine3)-0.9)*8 + u(v(fine2)-0.9)*4 + u(v(fine1)-0.9)*2
+ + u(v(fine0)-0.9)
rband code_band vss 1meg
rfine code_fine vss 1meg

* phase in cycles
bphase vss phase i = u(time-1p) * u(v(en)-0.9) * f_low * pow(f_high/f_low, v(code_band)/31)
+ * (1 + kfine*(v(code_fine)-128))
cphase phase vss 1
rphase phase vss 1e15

* mirror load
riref iref_dco vss 50k

* output at vdd level
bout dco vss v = v(vdd)/2 * (1 + tanh(20*sin(6.283185307*v(phase))))

* prescaler passes the clock on: the counters stand-in divides by N
bpsc psc_out vss v = v(psc_in)
.ends dco_core

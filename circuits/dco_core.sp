*------------------------------------------------------------------------------
* dco_core.sp  Ring DCO core with band bank, fine DAC, prescaler
*------------------------------------------------------------------------------
.include parts/dco_mirror.sp
.include parts/dco_ring.sp
.include parts/band_bank.sp
.include parts/fine_dac.sp
.include parts/level_shifter.sp
.include parts/prescaler45.sp

.subckt dco_core vdd vdco vss en iref_dco band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dco psc_in mod psc_out

* ring current
xmirror  vdco vss iref_dco ngate pgate dco_mirror
xring    vdco vss en ngate vn n1 n2 n3 dco_ring

* tuning
xbank    vdd vdco vss band4 band3 band2 band1 band0 ngate vn n1 n2 n3 dco_band_bank
xdac     vdd vdco vss fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 pgate vn dco_fine_dac

* output and prescaler
xshift   vdd vdco vss n1 n2 n3 dco dco_level_shifter
xpsc     vdd vss psc_in mod psc_out prescaler45
.ends dco_core

*------------------------------------------------------------------------------
* parts.sp  Schematics of the DCO core's drawn parts for LVS
*------------------------------------------------------------------------------
.include ../build/lvs/parts/dco_mirror.sp
.include ../build/lvs/parts/dco_ring.sp
.include ../build/lvs/parts/band_bank.sp
.include ../build/lvs/parts/fine_dac.sp
.include ../build/lvs/parts/level_shifter.sp
.include ../build/lvs/parts/prescaler45.sp

* ring and band bank, drawn as one part
.subckt dco_ring_bank vss vdd vdco en ngate vn n1 n2 n3 band4 band3 band2 band1 band0
xring    vdco vss en ngate vn n1 n2 n3 dco_ring
xbank    vdd vdco vss band4 band3 band2 band1 band0 ngate vn n1 n2 n3 dco_band_bank
.ends dco_ring_bank

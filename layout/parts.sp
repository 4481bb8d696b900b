*------------------------------------------------------------------------------
* parts.sp  Schematics of the DCO core's drawn parts for LVS
*------------------------------------------------------------------------------
.include ../circuits/parts/dco_mirror.sp
.include ../circuits/parts/dco_ring.sp
.include ../circuits/parts/band_bank.sp
.include ../circuits/parts/fine_dac.sp
.include ../circuits/parts/level_shifter.sp
.include ../circuits/parts/prescaler45.sp

* ring and band bank, drawn as one part
.subckt dco_ring_bank vss vdd vdco en ngate vn n1 n2 n3 band4 band3 band2 band1 band0
xring    vdco vss en ngate vn n1 n2 n3 dco_ring
xbank    vdd vdco vss band4 band3 band2 band1 band0 ngate vn n1 n2 n3 dco_band_bank
.ends dco_ring_bank

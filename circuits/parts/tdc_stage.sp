*------------------------------------------------------------------------------
* tdc_stage.sp  TDC line stage and buffer inverter
*------------------------------------------------------------------------------

* line stage
* Low-threshold NMOS gives 27 ps a stage at tt, against 30 ps with nfet_01v8.
* Its threshold at L 0.15 is 0.57 V against 0.71 V (nfet tables, tt).
* wp = 3 wn brings rise and fall within 3 ps, so the two rails stay in step.
.subckt tdc_stage vdd vss in out wn=4.0 wp=12.0
xmn  out in vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp  out in vdd vdd sky130_fd_pr__pfet_01v8     w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tdc_stage

* buffer inverter
* P/N 2 for equal edges: 46.3 ps fall and 47.7 ps rise at Wn 0.42 and tt
* from the delay_inverter table.
.subckt tdc_inv vdd vss in out wn=0.42 wp=0.84 l=0.15
xmn  out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp  out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tdc_inv

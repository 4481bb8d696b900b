* dco_core with its prescaler as a cell of its own
.subckt prescaler45 vdd vss in mod out
X0 g1 ck n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends prescaler45
.subckt dco_core vdd vss psc_in mod psc_out
xpsc     vdd vss psc_in mod psc_out prescaler45
.ends dco_core

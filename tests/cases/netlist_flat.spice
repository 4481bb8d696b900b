* dco_core, extracted flat
.subckt dco_core vdd vss psc_in mod psc_out
X0 xpsc_g1 xpsc_ck xpsc_n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends dco_core

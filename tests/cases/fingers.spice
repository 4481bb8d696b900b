* three fingers of one NMOS, a lone PMOS, a MIM and a gate capacitor
.subckt cell a b vdd vss
X0 a g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.2 ps=2.0 w=1 l=0.15
X1 s g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.0 as=0.29 ps=2.58 w=1 l=0.15
X2 a g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.2 ps=2.0 w=1 l=0.15
X3 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X4 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 vss g vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.09598k ps=7.86702k w=10 l=10
X6 vss g vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=0.55 ps=3.71 w=10 l=10
.ends cell
Cw0 a b 1.5e-16

Design failures
===============

Each failure met while building the clock generator is kept here with its
cause and its fix, newest last.

1. Logic outputs scrambled in the co-simulation
-----------------------------------------------

The first loop deck drove pll_ctrl through a 37-bit input vector. Register
writes never landed and the outputs held their reset values. ngspice's
Verilator shim sets an input bit with a 32-bit shift, so bits above 31 of a
wider vector are lost. The co-simulation wrapper now takes a 30-bit input
vector and writes registers a byte at a time (tb/cosim/pll_ctrl_cosim.v). Both
vectors are listed most significant bit first in the instance, which a probe
module showed before the loop deck was written.

2. Logic started without a reset
--------------------------------

With rst_n low from time zero, Verilator saw no falling edge, so the
asynchronous reset never acted and the registers started at zero (open loop
cleared, band 0). The loop deck now holds rst_n high at time zero and pulls it
low from 0.1 ns to 2 ns.

3. Register writes ignored by d_source
--------------------------------------

The vector file for XSPICE's d_source was first written with times such as
1.000000e-10. d_source read only the first row and ignored the rest without a
message. Times are now written with a unit suffix (0.1000n).

4. Two Verilator models in one run
----------------------------------

A behavioural divider compiled by vlnggen crashed ngspice when loaded beside
pll_ctrl, because both libraries export the same Verilator class. An Icarus
model of the divider crashed it as well. The behavioural divider is now made of
XSPICE frequency dividers at a fixed ratio, which the settling runs need.

5. Behavioural DCO phase at the operating point
-----------------------------------------------

The stand-in DCO integrates its frequency on a capacitor. At the operating
point the capacitor is open, so the phase node went to 1e23 V and the run lost
its accuracy. The integrating current is now held at zero until 1 ps.

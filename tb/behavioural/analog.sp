*------------------------------------------------------------------------------
* analog.sp  Behavioural bias, LDO and post-divider for settling runs
*------------------------------------------------------------------------------
.subckt bias vdd vss en vref iref_ldo iref_dco
bvref vref vss v = 1.2 * u(v(en)-0.9)
giref_ldo vdd iref_ldo cur='10u * u(v(en)-0.9)'
giref_dco vdd iref_dco cur='20u * u(v(en)-0.9)'
.ends bias

.subckt ldo vdd vss en vref iref_ldo vdco
rload iref_ldo vss 50k
bvdco vdco_src vss v = v(vref) * 1.25
rout vdco_src vdco 0.5
cdecap vdco vss 200p
.ends ldo

* The tile clock follows the DCO at /1 whatever sel asks.
.subckt postdiv vdd vss rst_n clk sel1 sel0 clk_tile
bout clk_tile vss v = v(clk) * u(v(rst_n)-0.9)
.ends postdiv

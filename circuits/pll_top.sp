*------------------------------------------------------------------------------
* pll_top.sp  Analog top level of the tile clock generator
*------------------------------------------------------------------------------
.subckt pll_top vdd vss ref en rst_n
+ band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ s1 s0 sel1 sel0 clear q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 lead div8 clk_tile

xbias vdd vss en vref iref_ldo iref_dco bias
xldo  vdd vss en vref iref_ldo vdco ldo
xdco  vdd vdco vss en iref_dco band4 band3 band2 band1 band0
+     fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dco dco mod psc_out dco_core
xcnt  vdd vss rst_n psc_out s1 s0 mod div div8 counters
xtdc  vdd vss ref div clear q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 lead tdc
xpost vdd vss rst_n dco sel1 sel0 clk_tile postdiv

* wire loads between blocks
cw_vref     vref     vss 10f
cw_iref_ldo iref_ldo vss 10f
cw_iref_dco iref_dco vss 10f
cw_vdco     vdco     vss 10f
cw_dco      dco      vss 10f
cw_mod      mod      vss 10f
cw_psc_out  psc_out  vss 10f
cw_div      div      vss 10f
.ends pll_top

#-------------------------------------------------------------------------------
# results_drawn.toml  A drawn cell for the results tables' known answers
#-------------------------------------------------------------------------------
[[cell]]
name       = "dco_core"
layout     = "build/gds/dco_core.gds"
schematic  = "circuits/dco_core.sp"
parasitics = "c"
extracted  = "build/extracted/dco_core.merged.spice"

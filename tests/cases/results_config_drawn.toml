#-------------------------------------------------------------------------------
# results_config_drawn.toml  The same benches with the DCO core drawn
#-------------------------------------------------------------------------------
include = ["tests/cases/results_drawn.toml"]

[[bench]]
name    = "dco"
command = "python3 -m benches.dco"
cell    = ["bias", "ldo", "dco_core"]

[[bench]]
name    = "postdiv"
command = "python3 -m benches.postdiv"
cell    = ["postdiv"]

[[bench]]
name    = "model"
command = "python3 -m benches.model"
cell    = ["bias", "ldo", "dco_core"]

# Six rows in the form of the specification's limits, for the results table's tests.

kind = "models"
kit  = "sky130"

[[spec]]
name   = "band_cover_low"
figure = "dco.cover_low_mhz"
max    = 480
unit   = "MHz"

[[spec]]
name    = "fine_dac_mismatch"
figure  = "dac.dnl_max_lsb"
max     = 0.9
unit    = "LSB"
samples = 10

[[spec]]
name   = "prescaler_high"
figure = "prescaler.highest_mhz"
min    = 800
unit   = "MHz"
at     = {temp = [-40, 125]}

[[spec]]
name   = "postdiv_ratio"
figure = "postdiv.miscounts"
max    = 0

[[spec]]
name   = "loop_peaking"
figure = "model.peaking_db"
max    = 1.5
unit   = "dB"

[[spec]]
name    = "jitter_stretch"
figure  = "model.jitter_ps"
max     = 12
unit    = "ps"
stretch = true

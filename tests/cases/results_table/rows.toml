[[spec]]
name = "band_high"
figure = "tuning.fmax_mhz"
min = 1000
unit = "MHz"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 15
unit = "ps"

[[spec]]
name = "duty_cycle"
figure = "duty.duty_pct"
min = 45
max = 55
unit = "%"

[[spec]]
name = "lock_corners"
figure = "loop.lock_error_ps"
max = 30
unit = "ps"

[[spec]]
name = "bias_startup"
figure = "bias.startup_us"
max = 1
unit = "us"

[[cell]]
name = "pll_vco"
layout = "build/layout/pll_vco.gds"

[[bench]]
name = "loop"
command = "true"
cell = ["pll_bias", "pll_vco"]

[[bench]]
name = "bias"
command = "true"
cell = ["pll_bias"]

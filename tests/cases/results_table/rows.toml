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

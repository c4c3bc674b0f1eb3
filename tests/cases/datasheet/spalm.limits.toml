kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.98
temp = 105
res = "low"
cap = "low"

[[spec]]
name = "startup"
figure = "startup.t90_ns"
max = 50
unit = "ns"

[[spec]]
name = "startup_mismatch"
figure = "startup.t90_ns"
max = 50
unit = "ns"
samples = 3
corners = ["tt"]

[[spec]]
name = "band_low"
figure = "tune.f_low_ghz"
max = 2.45
unit = "GHz"

[[spec]]
name = "band_high"
figure = "tune.f_high_ghz"
min = 2.55
unit = "GHz"

[[spec]]
name = "tune_ratio"
figure = "tune.f_ratio"
min = 1.15
corners = ["tt"]

[[spec]]
name = "tune_sign"
figure = "tune.off_sign_steps"
max = 0
unit = "steps"

[[spec]]
name = "buffer_swing"
figure = "tune.vout_min_mv"
min = 100
unit = "mV"

[[spec]]
name = "phase_noise"
figure = "model.pn_1mhz_dbc_hz"
max = -105
unit = "dBc/Hz"
corners = ["tt"]

[[spec]]
name = "power"
figure = "tune.power_max_mw"
max = 30
unit = "mW"
corners = ["tt"]

[[spec]]
name = "function_corners"
figure = "tune.points_silent"
max = 0
unit = "points"

[[spec]]
name = "model_agreement"
figure = "model.f_mid_error_pct"
max = 1.5
unit = "%"

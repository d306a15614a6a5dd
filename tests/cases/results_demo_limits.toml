# Limits of a small demonstration configuration for tests/test_make_results.py.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "band_low"
figure = "osc.f_low_ghz"
max = 3.52
unit = "GHz"

[[spec]]
name = "rotation"
figure = "osc.rotation_deg"
min = 40.0
max = 50.0
unit = "deg"

[[spec]]
name = "phase_spacing"
figure = "phase.spacing_err_deg"
max = 3.0
unit = "deg"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 28.0
unit = "mW"
corners = ["tt"]

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 1.0
max = 2.0
unit = "MHz"

[[spec]]
name = "jitter"
figure = "noise.rms_jitter_ps"
max = 3.0
unit = "ps"
corners = ["slow"]

[[spec]]
name = "jitter_stretch"
figure = "noise.rms_jitter_ps"
max = 2.0
unit = "ps"
corners = ["slow"]
stretch = true

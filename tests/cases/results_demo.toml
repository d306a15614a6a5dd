# Demonstration configuration for tests/test_make_results.py; the test copies it to signoff/demo.toml.
include = "signoff/demo_limits.toml"

[library]
cells = ["rtw_seg", "cml_div23"]

[[cell]]
name   = "cml_div23"
layout = "build/layout/cml_div23.gds"

[[bench]]
name = "osc"
command = "true"
cell = ["rtw_seg", "cml_div23"]

[[bench]]
name = "startup"
command = "true"
cell = ["rtw_seg"]

[[bench]]
name = "loop"
command = "true"
cell = ["rtw_seg", "cml_div23"]

[[bench]]
name = "model"
command = "true"
cell = ["rtw_seg"]

[[bench]]
name = "noise"
command = "true"
cell = ["rtw_seg"]

[[spec]]
name = "osc_start"
figure = "startup.start_ns"
max = 6.0
unit = "ns"
at = {temp = [-40, 125]}

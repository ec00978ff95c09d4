# A small set of rows for the datasheet tests, one of each kind of limit.

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "eff_full"
figure = "tran_full.eff_pct"
min = 75
unit = "%"
at = { vpk = [3, 4, 5] }
about = "Efficiency, 10 mA, full range"

[[spec]]
name = "eff_light"
figure = "tran_light.eff_pct"
min = 60
unit = "%"
at = { vpk = [3, 4, 5] }
about = "Efficiency, 1 mA, light range"

[[spec]]
name = "reverse_charge"
figure = "tran_full.reverse_pct"
max = 2
unit = "%"
at = { vpk = 4 }
about = "Reverse charge | full range"

[[spec]]
name = "eff_stretch"
figure = "tran_full.eff_pct"
min = 85
unit = "%"
at = { vpk = 4 }
corners = ["tt"]
stretch = true
reason = "the stretch goal is set at the typical corner"

[[spec]]
name = "model_agreement"
figure = "model.eta_error_pts"
max = 2
unit = "points"
about = "Model efficiency against transistors"

[[spec]]
name = "logic_bench"
figure = "logic_tb.failures"
max = 0
corners = ["tt"]
reason = "the testbench simulates RTL"
about = "Logic bench failures"

include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "tran_full"
deck = "benches/tran_full.sp"

[[bench]]
name = "tran_light"
deck = "benches/tran_light.sp"

[[bench]]
name = "dip"
deck = "benches/ls_turnon.sp"

[[bench]]
name = "model"
command = "python3 -m gelpatch.model_bench"
cell = ["hs_pair", "ls_switch"]

[[bench]]
name = "logic_tb"
command = "make -s test-logic"
no_corners = "the testbench simulates the RTL"

[[spec]]
name = "dip_gate"
figure = "dip.dip_gate_v"
min = -0.1
max = 0.5
unit = "V"
about = "Switch gate during a ring dip"

# dll_ctrl synthesis, SPICE netlist and testbenches

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
LOGIC_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_LIBERTY := $(LOGIC_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: logic test-logic test-logic-gates logic-flow logic-tb-figures

logic: build/logic/dll_ctrl.spice

# abc hangs where TMPDIR is long and TERM is unset
build/logic/dll_ctrl.v: rtl/dll_ctrl.sv scripts/synth_logic.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c scripts/synth_logic.tcl

build/logic/dll_ctrl.spice: build/logic/dll_ctrl.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< --cells $(LOGIC_KIT)/spice/sky130_fd_sc_hd.spice \
		--liberty $(LOGIC_LIBERTY) -o $@

# RTL testbench
test-logic: build/logic/dll_ctrl_tb.vvp
	vvp -n $<

# The same for the sign-off bench, which judges the printed counts, so a failing case does not stop the run;
# a run that printed no counts fails.
logic-tb-figures: build/logic/dll_ctrl_tb.vvp
	@vvp -n $< +figures > build/logic/logic_tb.log 2>&1; status=$$?; cat build/logic/logic_tb.log; \
	grep -q '^failures = [0-9]' build/logic/logic_tb.log && grep -q '^unknown_outputs = [0-9]' build/logic/logic_tb.log \
		|| { echo "logic_tb: the testbench printed no counts (exit $$status)" >&2; exit 1; }

build/logic/dll_ctrl_tb.vvp: rtl/dll_ctrl.sv tb/dll_ctrl_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Same testbench on the synthesized cells, with the kit's functional models
test-logic-gates: build/logic/dll_ctrl_gates_tb.vvp
	vvp -n $<

build/logic/dll_ctrl_gates_tb.vvp: build/logic/dll_ctrl.v tb/dll_ctrl_tb.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o $@ \
		$(LOGIC_KIT)/verilog/primitives.v $(LOGIC_KIT)/verilog/sky130_fd_sc_hd.v $^

# Stock OpenROAD flow, worst slacks at the slow and fast corners, and routing violations
logic-flow:
	$(PYTHON) scripts/logic_flow.py

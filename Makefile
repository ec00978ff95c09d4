# gelpatch-rectifier build and test targets

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
# Magic's and xschem's start-up files find the kit through the environment, and the logic's flow its scripts
export PDK_ROOT FLOW_HOME
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := hs_pair ls_switch comparator dline bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist gates test pytest check-schematics signoff clean

all: netlist gates logic layout

netlist: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and many starting at once need the memory undo
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $*.sch
	@test -s $@

# The logic as XSPICE gates for the whole-circuit runs (abc hangs where TMPDIR is long)
LOGIC_PINS := vdd18 gnd rst_n full td strobe1 strobe2 below1 below2 off1 off2 code6 code5 code4 code3 code2 code1 code0 locked

gates: build/logic/dll_ctrl_xspice.spice

build/logic/dll_ctrl_gates.json: rtl/dll_ctrl.sv scripts/synth_gates.ys
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/synth_gates.log -s scripts/synth_gates.ys

build/logic/dll_ctrl_xspice.spice: build/logic/dll_ctrl_gates.json scripts/gates_to_xspice.py
	$(PYTHON) scripts/gates_to_xspice.py $< --top dll_ctrl --pins "$(LOGIC_PINS)" -o $@

include logic.mk
include xschem/draw/draw.mk
include layout/layout.mk
include records.mk
include crossings.mk

pytest:
	$(PYTHON) -m pytest -q tests

# the committed schematics must be what their drawing scripts make
check-schematics:
	$(MAKE) -s schematics
	git diff --exit-code --stat -- xschem

signoff: all
	signoff run signoff/core.toml
	signoff run signoff/rectifier.toml

# the bench times are printed even when the sign-off fails, then its status is returned
test: check-schematics all pytest test-logic
	status=0; signoff run signoff/core.toml || status=$$?; \
	signoff run signoff/rectifier.toml || status=$$?; \
	echo "simulation time of each bench run:"; \
	$(PYTHON) scripts/run_times.py build/signoff/core build/signoff/rectifier || true; \
	echo "pending items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build

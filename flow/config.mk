# dll_ctrl through the stock flow on sky130hd

export DESIGN_NAME = dll_ctrl
export PLATFORM = sky130hd

export LOGIC_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(LOGIC_ROOT)/rtl/dll_ctrl.sv
export SDC_FILE = $(LOGIC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC names its period through a variable, which the flow's own parser misreads
export ABC_CLOCK_PERIOD_IN_PS = 147490

# Corners
LOGIC_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LOGIC_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LOGIC_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# Routing
export DETAILED_ROUTE_END_ITERATION = 10

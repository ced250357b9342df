# PLL logic on sky130hd

export DESIGN_NAME = pll_logic
export DESIGN_NICKNAME = pll_logic
export PLATFORM = sky130hd

# Sources and constraints
export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/, \
    pll_logic_pkg.sv acquire.sv frequency_counter.sv band_search.sv start_select.sv \
    monitor_converter.sv phase_trim.sv registers.sv sequencer.sv pll_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraints.sdc

# Slow and fast corners
export KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# Tie cells
# conb_1 next to some cells breaks npc.2 in the GDS, so every placement step pads it.
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)pad_ties.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)pad_ties.tcl
export PRE_CTS_TCL = $(FLOW_DIR)pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)pad_ties.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)pad_ties.tcl

# Threads
export NUM_CORES = 2

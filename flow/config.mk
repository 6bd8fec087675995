# Calibration logic on sky130hd

PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = pll_logic
export DESIGN_NICKNAME = pll_logic
export PLATFORM = sky130hd

# synthesis set: rtl/*.sv with the cell-based edge_delay.sv, never rtl/sim, rtl/bench or rtl/cosim
export VERILOG_FILES = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# The flow reads the first -period of the SDC as picoseconds, so give ABC the logic clock here.
export ABC_CLOCK_PERIOD_IN_PS = 16000

# constraints, also read again after the tree under a name that the flow keeps
export FLOW_DIR = $(PROJECT)/flow
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export FLOW_SDC = $(SDC_FILE)

# corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# Padding spaces the cells' met1 pins, which cuts the detailed router's early violations.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# timing repair
# Repair after the tree runs in POST_CTS_TCL, once the port budgets follow the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export HOLD_SLACK_MARGIN = 0.10
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/pre_floorplan.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export OR_SEED = 1

# horvan_ctrl on the stock ORFS flow, IHP SG13G2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = horvan_ctrl
export DESIGN_NICKNAME = horvan_ctrl
export PLATFORM        = ihp-sg13g2

# Design
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/horvan_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = STEP_GAP 1
export SDC_FILE           = $(FLOW_DIR)/horvan_ctrl.sdc

# The SDC computes the clock period, so the platform's sed finds no number in it.
export ABC_CLOCK_PERIOD_IN_PS = 83333

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# Clock tree
# The Liberty fanout limit of 8 applies to the tree too, both at the leaves and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays count from the built tree, so the SDC is read again after CTS
# and timing is repaired there (post_cts.tcl) instead of in the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HORVAN_SDC             = $(SDC_FILE)

# Repair
export TNS_END_PERCENT   = 100
export HOLD_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the filler, because inserted after detailed routing
# they are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

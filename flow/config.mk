# ----------------------------------------------------------------------------
# config.mk  ORFS settings for tcr_counter on sky130hd
# ----------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT     := $(abspath $(FLOW_DIR)/..)
HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export PLATFORM                  = sky130hd
export DESIGN_NAME               = tcr_counter
export DESIGN_NICKNAME           = tcr_counter
export VERILOG_FILES             = $(ROOT)/rtl/tcr_counter.sv
export SYNTH_HDL_FRONTEND        = slang
export SDC_FILE                  = $(FLOW_DIR)/tcr_counter.sdc
export COUNTER_SDC               = $(FLOW_DIR)/tcr_counter.sdc

# The SDC gives the period in ns, which the stock extraction would hand to
# ABC as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS    = 10000

# Corners
# Slow is ss at 1.60 V, the kit's nearest view below 1.62 V, taken at -40 C
# because these cells run slower cold than hot at that supply. Fast is ff at
# 1.95 V and -40 C, the kit's highest supply, as no view reaches 1.98 V.
export CORNERS                   = slow fast
export SLOW_LIB_FILES            = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES            = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION          = 40
export CORE_ASPECT_RATIO         = 1
export CORE_MARGIN               = 2
export PLACE_DENSITY             = 0.60

# Timing repair
export SETUP_SLACK_MARGIN        = 0.1
export HOLD_SLACK_MARGIN         = 0.1
export SKIP_CTS_REPAIR_TIMING    = 1
export POST_CTS_TCL              = $(FLOW_DIR)/post_cts.tcl

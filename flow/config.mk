# =============================================================================
# config.mk
# Stock OpenROAD flow settings for aldtick_cal
# =============================================================================

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = aldtick_cal
export DESIGN_NICKNAME = aldtick_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/aldtick_cal.sv
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners and constraints
# -----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The clock tree step unsets SDC_FILE, so post_cts.tcl reads ALDTICK_SDC
export ALDTICK_SDC = $(FLOW_DIR)/constraint.sdc
export SDC_FILE    = $(ALDTICK_SDC)

# The SDC names its clock periods through variables, which the platform's
# scan for the synthesis period can't read. The fastest clock is given here.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# -----------------------------------------------------------------------------
# Clock tree and timing repair
# -----------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10

# The port delays follow the built tree, so the SDC is read again after
# clock tree synthesis and the repair runs there instead of in the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# -----------------------------------------------------------------------------
# Routing and finish
# -----------------------------------------------------------------------------
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells inserted after detailed routing, as the filler step does, are
# not clean in this kit. Only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

# ==============================================================================
# config.mk -- sequencer through OpenROAD on sky130hd
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/rtl/sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR = /tmp

# The flow would read 50 from the SDC as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.2
export SKIP_CTS_REPAIR_TIMING = 1

# The port budgets count from the clock tree, so they are set again once the
# tree is built and timing is repaired in POST_CTS_TCL.
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Tie cell padding
# ------------------------------------------------------------------------------
# conb_1 beside some cells breaks npc.2, so it is padded before each
# legalisation.
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/padding.tcl

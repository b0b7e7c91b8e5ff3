# ------------------------------------------------------------------------------
# config.mk    ORFS design configuration of the access sequencer
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/seq.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Synthesis maps at the platform's typical Liberty. Placement, the tree and
# routing repair at both corners in one session.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair aims 0.2 ns past zero, so the shifts after routing and extraction
# leave both slacks positive.
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

# The SDC gives the period through a variable, which the flow's own parser
# misses, so ABC gets it here.
export ABC_CLOCK_PERIOD_IN_PS = 25000

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 40

# ------------------------------------------------------------------------------
# Hooks
# ------------------------------------------------------------------------------

export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

export POST_CTS_TCL = $(FLOW_DIR)/names.tcl

# ============================================================================
# config.mk    OpenROAD flow settings for the trim logic
# ============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = etamir_trim
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/rtl/etamir_trim.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Both extremes are cold. At 1.60 V the cells are slower at -40 C than at
# 100 C, and at 1.95 V they are fastest at -40 C. The bench times the same
# two Liberty files. The hold margin covers the 5% derate, which the flow
# does not apply.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# ----------------------------------------------------------------------------
# Floorplan and run
# ----------------------------------------------------------------------------
# A margin of 4 um keeps the edge pins on met3 clear of the via stacks of
# a met4 strap at the core's edge, which the router never cleared at 1 um.
export CORE_UTILIZATION = 35
export CORE_MARGIN      = 4

# The router clears this block in a few iterations, so a run that needs
# more has a real fault and stops early with its violations.
export DETAILED_ROUTE_END_ITERATION = 20
export NUM_CORES                    = 1

# ==========================================================================================
# config.mk  ORFS design configuration of pll_ctrl on asap7
# ==========================================================================================
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPO_DIR := $(abspath $(FLOW_DIR)/..)

# ------------------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------------------
export PLATFORM             = asap7
export DESIGN_NAME          = pll_ctrl
export DESIGN_NICKNAME      = pll_ctrl
export VERILOG_FILES        = $(sort $(wildcard $(REPO_DIR)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(REPO_DIR)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(FLOW_DIR)/constraint.sdc

# The SDC builds its clocks in a loop, which the flow's own period scan can't read
export ABC_CLOCK_PERIOD_IN_PS = 1000

# ------------------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------------------
# The platform synthesises at its fast corner by default. Map at the slow one, and repair
# at both so that hold is fixed where it is judged.
export CORNER               = WC
export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES       = $(BC_NLDM_LIB_FILES)
export SETUP_SLACK_MARGIN   = 20
export HOLD_SLACK_MARGIN    = 20

# GEAR (107 fF) and BAND[3] (110 fF) came out of repair at 340 and 295 ps of slew against
# the slow Liberty's 320 ps. Repair to 80 % of the limit leaves room for the routed wire.
export SLEW_MARGIN          = 20

# ------------------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------------------
# Detailed route takes most of the run. A sparse placement with one free site beside each
# cell leaves the router fewer M2 end-of-line conflicts at the pins to clean up.
export CORE_UTILIZATION                   = 30
export CORE_ASPECT_RATIO                  = 1
export CORE_MARGIN                        = 2
export PLACE_DENSITY                      = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Timing-driven placement rebuffers every net, and its rebuffer aborts (RSZ-2008) on an
# output whose load no single buffer of its fast set drives within the Liberty's slew limit
# (GEAR, BAND[3] and BAND[4]). Placement is wirelength-driven, and the port buffers of those
# outputs are sized by the repair that follows placement.
export GPL_TIMING_DRIVEN                  = 0

# ------------------------------------------------------------------------------------------
# Run time
# ------------------------------------------------------------------------------------------
export SKIP_LAST_GASP       = 1

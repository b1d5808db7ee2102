# ==============================================================================
# config.mk  test block of the Tuvex library for OpenROAD-flow-scripts
# ==============================================================================

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = tuvex_block
export DESIGN_NICKNAME = tuvex_block
export PLATFORM        = tuvex

export VERILOG_FILES = $(BLOCK_DIR)/tuvex_block.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl

# The flip-flops are not dont_touch (clock tree synthesis moves their CLK
# pins), so they are dont_use instead: the resizer would otherwise exchange
# one flip-flop for another of the same function.
export DONT_USE_CELLS = tuvex__dff_*

export CORE_UTILIZATION = 55
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.70

# one seed, so that every run places the block alike
export OR_SEED = 1

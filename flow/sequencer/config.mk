# ==============================================================================
#  config.mk    stock-flow settings of the wake-up sequencer
# ==============================================================================

SEQUENCER_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)../..)
SEQUENCER_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(SEQUENCER_FLOW)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
#  Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# Timing is repaired after the tree, with the SDC read again and the clocks
# propagated, in place of the tree step's own repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(SEQUENCER_FLOW)post_cts.tcl
export SEQUENCER_SDC      = $(SDC_FILE)

# ------------------------------------------------------------------------------
#  Floorplan
# ------------------------------------------------------------------------------

export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 10 10 60 60
export PLACE_DENSITY      = 0.5

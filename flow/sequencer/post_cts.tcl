# ==============================================================================
#  post_cts.tcl    timing repair after the clock tree
# ==============================================================================

source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

repair_timing_helper
detailed_placement
check_placement -verbose

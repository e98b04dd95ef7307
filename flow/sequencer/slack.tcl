# ==============================================================================
#  slack.tcl    routed sequencer timed at the slow and fast corners
# ==============================================================================

set results $::env(SEQUENCER_RESULTS)
set libs    $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners [dict create \
    slow $libs/sky130_fd_sc_hd__ss_100C_1v60.lib \
    fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib]

# Design and parasitics
define_corners {*}[dict keys $corners]
dict for {corner lib} $corners {
    read_liberty -corner $corner $lib
}
read_db $results/6_final.odb
foreach corner [dict keys $corners] {
    read_spef -corner $corner $results/6_final.spef
}
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# Worst slack of each corner
foreach corner [dict keys $corners] {
    puts [format "%s_setup_slack_ns = %.4f" $corner [worst_slack -corner $corner -max]]
    puts [format "%s_hold_slack_ns = %.4f" $corner [worst_slack -corner $corner -min]]
}

report_checks -path_delay min_max -format full_clock_expanded -corner slow
report_checks -path_delay min_max -format full_clock_expanded -corner fast
report_check_types -max_slew -max_capacitance -violators

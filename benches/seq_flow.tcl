#!/usr/bin/env tclsh
# ==============================================================================
#  seq_flow.tcl    wake-up sequencer through the stock OpenROAD flow
# ==============================================================================

package require Tcl 8.6
package require json

set bench_folder [file dirname [file normalize [info script]]]
set root         [file dirname $bench_folder]
source [file join $root scripts command_line.tcl]
source [file join $root scripts command_bench.tcl]

set flow_config [file join $root flow sequencer]
set work_home   [file join $root build flow sequencer]
set design_path [file join sky130hd sequencer base]

# ------------------------------------------------------------------------------
#  Flow
# ------------------------------------------------------------------------------

# Synthesis to the final database, then the timing of both corners. The work
# folder is emptied first so that no report of an earlier run is read.
proc run_flow {} {
    global flow_config work_home design_path

    set flow_home [bench::environment FLOW_HOME]
    file delete -force $work_home
    file mkdir $work_home

    set log [file join $work_home flow.log]
    if {[catch {exec make -C $flow_home DESIGN_CONFIG=[file join $flow_config config.mk] \
            WORK_HOME=$work_home NUM_CORES=2 finish > $log 2>@1} message]} {
        command_line::fail "the flow failed ($message), see $log"
    }

    set slack_log [file join $work_home slack.log]
    set ::env(SEQUENCER_RESULTS) [file join $work_home results $design_path]
    set ::env(SEQUENCER_SDC)     [file join $flow_config constraint.sdc]
    if {[catch {exec openroad -no_init -no_splash -exit -threads 2 \
            [file join $flow_config slack.tcl] > $slack_log 2>@1} message]} {
        command_line::fail "timing of the routed sequencer failed ($message), see $slack_log"
    }
}

# ------------------------------------------------------------------------------
#  Reports
# ------------------------------------------------------------------------------

proc json_figure {path key} {
    if {[catch {json::json2dict [bench::read_file $path]} metrics]} {
        command_line::fail "cannot parse $path: $metrics"
    }
    if {![dict exists $metrics $key]} {
        command_line::fail "$path has no $key"
    }
    set value [dict get $metrics $key]
    if {![command_line::is_finite $value]} {
        command_line::fail "$key in $path is '$value'"
    }
    return $value
}

# Worst setup and hold slack over the corners, route violations and cells
proc read_reports {folder} {
    set slack [bench::figures [bench::read_file [file join $folder slack.log]]]
    set names {slow_setup_slack_ns fast_setup_slack_ns slow_hold_slack_ns fast_hold_slack_ns}
    bench::require $slack $names "the timing log ($folder/slack.log)"
    dict with slack {
        set setup [expr {min($slow_setup_slack_ns, $fast_setup_slack_ns)}]
        set hold  [expr {min($slow_hold_slack_ns, $fast_hold_slack_ns)}]
    }

    set logs [file join $folder logs $::design_path]
    set violations [json_figure [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
    set cells [json_figure [file join $logs 6_report.json] finish__design__instance__count__stdcell]

    return [list \
        setup_slack_ns      %.3f $setup \
        hold_slack_ns       %.3f $hold \
        route_violations    %d   $violations \
        slow_setup_slack_ns %.3f [dict get $slack slow_setup_slack_ns] \
        fast_setup_slack_ns %.3f [dict get $slack fast_setup_slack_ns] \
        slow_hold_slack_ns  %.3f [dict get $slack slow_hold_slack_ns] \
        fast_hold_slack_ns  %.3f [dict get $slack fast_hold_slack_ns] \
        cells               %d   $cells]
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

command_line::main {
    if {[llength $argv] == 0} {
        set cpu_before [bench::children_cpu]
        run_flow
        set cpu [expr {[bench::children_cpu] - $cpu_before}]
        command_line::print_figures [list {*}[read_reports $work_home] cpu_s %.1f $cpu]
    } elseif {[llength $argv] == 2 && [lindex $argv 0] eq "-reports"} {
        command_line::print_figures [read_reports [file normalize [lindex $argv 1]]]
    } else {
        command_line::fail "usage: seq_flow.tcl ?-reports WORK_HOME?"
    }
}

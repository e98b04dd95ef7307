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
set period_ns   312.5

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

# Worst setup and hold slack over the corners, route violations and cells. A
# slack above one period means that no path was timed there.
proc read_reports {slack_log route_metrics final_metrics} {
    set slack [bench::figures [bench::read_file $slack_log]]
    set names {slow_setup_slack_ns fast_setup_slack_ns slow_hold_slack_ns fast_hold_slack_ns}
    bench::require $slack $names "the timing log ($slack_log)"
    foreach name $names {
        if {[dict get $slack $name] > $::period_ns} {
            command_line::fail "$name is [dict get $slack $name], so no path was timed"
        }
    }
    dict with slack {
        set setup [expr {min($slow_setup_slack_ns, $fast_setup_slack_ns)}]
        set hold  [expr {min($slow_hold_slack_ns, $fast_hold_slack_ns)}]
    }

    set violations [json_figure $route_metrics detailedroute__route__drc_errors]
    set cells      [json_figure $final_metrics finish__design__instance__count__stdcell]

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
        set logs [file join $work_home logs $design_path]
        set figures [read_reports [file join $work_home slack.log] \
            [file join $logs 5_2_route.json] [file join $logs 6_report.json]]
        command_line::print_figures [list {*}$figures cpu_s %.1f $cpu]
    } else {
        lassign [command_line::parse $argv {-slack {} -route {} -final {}} \
            "seq_flow.tcl ?-slack LOG -route JSON -final JSON?"] options positional
        if {[llength $positional] > 0} {
            command_line::fail "unexpected argument [lindex $positional 0]"
        }
        command_line::print_figures [read_reports [dict get $options -slack] \
            [dict get $options -route] [dict get $options -final]]
    }
}

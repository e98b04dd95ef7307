#!/usr/bin/env tclsh
# ==============================================================================
#  convert_runs.tcl    whole-modulator conversion in two runs
# ==============================================================================
#
# A conversion record of about 660 cycles costs over 15 minutes in one run,
# so each record is split in two runs that start from power-down: the two DC
# levels, or the two halves of the sine period. Each run is one ngspice
# session, and scripts/convert.tcl judges both records together. The
# agreement bench runs the high DC level with the same deck, and whichever
# bench finishes it first leaves it for the other (bench::shared_ngspice).

package require Tcl 8.6

set bench_folder [file dirname [file normalize [info script]]]
set root         [file dirname $bench_folder]
source [file join $root scripts command_line.tcl]
source [file join $root scripts command_bench.tcl]

set usage "convert_runs.tcl -mode dc|sine"

source [file join $bench_folder convert_settings.tcl]

# Cycles that each mode must find in the records
set needed {dc {dc_cycles 256} sine {sine_cycles 640}}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

command_line::main {
    lassign [command_line::parse $argv {-mode {}} $usage] options positional
    set mode [dict get $options -mode]
    if {$mode ni {dc sine} || [llength $positional]} {
        command_line::fail "usage: $usage"
    }

    set folder  [bench::environment SIGNOFF_DIR]
    set header  [bench::environment SIGNOFF_HEADER]
    set netlist [bench::environment SIGNOFF_NETLIST]
    set view    [bench::int1_view $netlist]

    # The event-driven sequencer names its compiled logic from the root
    set sequencer [file join $folder sequencer_cosim.spice]
    bench::write_file $sequencer [string map [list {$ROOT} $root] \
        [bench::read_file [file join $root build rtl sequencer_cosim.spice]]]

    # Runs
    set template [bench::read_file [file join $bench_folder convert_run.sp]]
    set cpu_before [bench::children_cpu]
    set records {}
    set shared_runs 0
    dict for {name pair} [dict get $sources $mode] {
        lassign $pair source_p source_n
        set deck convert_$name.sp
        set data [file join $folder convert_$name.dat]
        file delete -force $data
        bench::write_file [file join $folder $deck] [bench::fill $template [list \
            @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @SEQUENCER@ $sequencer \
            @RECORD@ $record @SOURCE_P@ $source_p @SOURCE_N@ $source_n @DATA@ $data]]
        lassign [bench::shared_ngspice $root $folder $deck [list $data]] - shared
        incr shared_runs $shared
        lappend records $data
    }
    set cpu [expr {[bench::children_cpu] - $cpu_before}]

    # Judgement of both records
    set script [file join $root scripts convert.tcl]
    if {[catch {exec [info nameofexecutable] $script -mode $mode {*}$records} output]} {
        command_line::fail "convert.tcl failed: $output"
    }
    set figures [bench::figures $output]
    lassign [dict get $needed $mode] count_name count
    bench::require $figures [list $count_name] convert.tcl
    if {[dict get $figures $count_name] < $count} {
        command_line::fail "the records hold [dict get $figures $count_name] cycles, $count are needed"
    }

    puts "int1: $view core"
    puts $output
    set cycles [expr {[llength $records] * (23 + $record)}]
    command_line::print_figures [list \
        shared_runs     %d   $shared_runs \
        cpu_s           %.1f $cpu \
        cpu_per_cycle_s %.3f [expr {$cpu / $cycles}]]
}

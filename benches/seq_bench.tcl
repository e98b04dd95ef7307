#!/usr/bin/env tclsh
# ==============================================================================
#  seq_bench.tcl    sequencer testbench and reset test in Icarus
# ==============================================================================

package require Tcl 8.6

set bench_folder [file dirname [file normalize [info script]]]
set root         [file dirname $bench_folder]
source [file join $root scripts command_line.tcl]
source [file join $root scripts command_bench.tcl]

set kit_verilog [list primitives.v sky130_fd_sc_hd.v]
set rtl         [file join $root rtl sequencer.sv]
set netlist     [file join $root build rtl sequencer.v]
set testbench   [file join $root rtl sequencer_tb.sv]

# ------------------------------------------------------------------------------
#  One run
# ------------------------------------------------------------------------------

proc run_testbench {folder name design defines} {
    global kit_verilog testbench

    set kit [file join [bench::environment PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd verilog]
    set models {}
    foreach file $kit_verilog {
        lappend models [file join $kit $file]
    }

    set image [file join $folder $name.vvp]
    set log   [file join $folder $name.log]
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= {*}$defines -s sequencer_tb -o $image \
            {*}$models $design $testbench > [file join $folder $name.compile.log] 2>@1} message]} {
        command_line::fail "iverilog failed on $name ($message), see $folder/$name.compile.log"
    }
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        command_line::fail "vvp failed on $name ($message), see $log"
    }

    set figures [bench::figures [bench::read_file $log]]
    bench::require $figures {checks dvalid_cycles x_outputs failures} "the $name run ($log)"
    if {[dict get $figures checks] < 1000} {
        command_line::fail "the $name run made only [dict get $figures checks] checks, see $log"
    }
    return $figures
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

command_line::main {
    set folder [bench::environment SIGNOFF_DIR]

    # The netlist must come from the RTL under test
    if {![file exists $netlist] || [file mtime $netlist] < [file mtime $rtl]} {
        command_line::fail "$netlist is missing or older than $rtl; run make rtl"
    }

    set cpu_before [bench::children_cpu]
    set rtl_figures     [run_testbench $folder rtl     $rtl     {}]
    set netlist_figures [run_testbench $folder netlist $netlist -DNETLIST]
    set cpu [expr {[bench::children_cpu] - $cpu_before}]

    command_line::print_figures [list \
        failures           %d   [expr {[dict get $rtl_figures failures] + [dict get $netlist_figures failures]}] \
        x_outputs          %d   [expr {[dict get $rtl_figures x_outputs] + [dict get $netlist_figures x_outputs]}] \
        rtl_failures       %d   [dict get $rtl_figures failures] \
        rtl_x_outputs      %d   [dict get $rtl_figures x_outputs] \
        netlist_failures   %d   [dict get $netlist_figures failures] \
        netlist_x_outputs  %d   [dict get $netlist_figures x_outputs] \
        checks             %d   [expr {[dict get $rtl_figures checks] + [dict get $netlist_figures checks]}] \
        dvalid_cycles      %.3f [expr {max([dict get $rtl_figures dvalid_cycles], [dict get $netlist_figures dvalid_cycles])}] \
        cpu_s              %.1f $cpu]
}

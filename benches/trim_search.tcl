#!/usr/bin/env tclsh
# ==============================================================================
#  trim_search.tcl    production trim of one mismatch sample
# ==============================================================================
#
# The offset and DAC weights are measured on transistors at 27 C, the
# production search runs on the loop model with those figures, and the chosen
# code is then measured at the row's temperature. It is one ngspice session a
# point: the temperature changes by "option temp" between transients, which
# moves the device figures without reloading the circuit, so the sample keeps
# its mismatch.

package require Tcl 8.6

set bench_folder [file dirname [file normalize [info script]]]
set root         [file dirname $bench_folder]
source [file join $root scripts command_line.tcl]
source [file join $root scripts command_bench.tcl]

# First-integrator cycles of one point: three transients of 5 cycles of reset
# and release, three segments of 8 cycles and five of 4. The CPU per cycle
# leaves out the model's CPU.
set cycles [expr {3*5 + 3*8 + 5*4}]

set note "note: the model's input noise in the trim search is an estimate\
from kT/C of Cs1 and the sndr bench's OTA1 figure at tt"

# ------------------------------------------------------------------------------
#  Search, called by ngspice between the transients
# ------------------------------------------------------------------------------

# Runs the production search on the model in the working folder, keeps its
# figures in search.txt and prints the pin word TRIM[5:0], TRIM[5] being the
# sign. The weights were measured with the sign that opposes the measured
# offset, and the model applies them to either sign. A search that set bits
# of the other sign would rest on weights never measured, so it fails.
proc pin_word {fullscale offset weights} {
    set search [file join $::root scripts trim_model.tcl]
    if {[catch {exec [info nameofexecutable] $search search -offset $offset \
            -weights $weights -fullscale $fullscale -folder model} output]} {
        command_line::fail "trim search failed: $output"
    }
    set channel [open search.txt w]
    puts $channel $output
    close $channel
    set figures [bench::figures $output]
    bench::require $figures {sign magnitude} "the trim search"
    set sign      [dict get $figures sign]
    set magnitude [dict get $figures magnitude]
    if {$magnitude > 0 && $sign != ($offset > 0)} {
        command_line::fail "the model chose code [dict get $figures code] against a measured\
            offset of $offset mV, whose weights have the other sign"
    }
    return [expr {32*$sign + $magnitude}]
}

# ------------------------------------------------------------------------------
#  Point
# ------------------------------------------------------------------------------

proc run_point {template} {
    global root bench_folder cycles note

    set folder    [bench::environment SIGNOFF_DIR]
    set header    [bench::environment SIGNOFF_HEADER]
    set netlist   [bench::environment SIGNOFF_NETLIST]
    set row_temp  [command_line::real [bench::environment SIGNOFF_TEMP] SIGNOFF_TEMP]
    set vdd       [command_line::positive_real [bench::environment SIGNOFF_VDD] SIGNOFF_VDD]
    set fullscale [expr {1000.0*$vdd}]

    # Deck from the template
    bench::write_file [file join $folder trim_point.sp] [bench::fill [bench::read_file $template] \
        [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @VDD@ $vdd \
             @FULLSCALE@ $fullscale @ROW_TEMP@ $row_temp]]
    file delete -force [file join $folder search.txt]

    # Simulation
    set cpu_before [bench::children_cpu]
    set log [bench::ngspice $folder trim_point.sp]
    set cpu [expr {[bench::children_cpu] - $cpu_before}]

    # Figures of the deck and the search
    set deck_figures [bench::figures $log]
    bench::require $deck_figures {measure_failures offset_27c_mv weight1_mv weight2_mv
        weight4_mv weight8_mv weight16_mv trim_word offset_untrimmed_mv offset_trimmed_mv} \
        "the deck ($folder/trim_point.log)"
    if {[dict get $deck_figures measure_failures] != 0} {
        command_line::fail "[dict get $deck_figures measure_failures] measures failed"
    }
    set search_figures [bench::figures [bench::read_file [file join $folder search.txt]]]
    bench::require $search_figures {code sign magnitude window count_step_mv untrimmed_mv
        residual_mv predicted_mv measurements model_cpu_s} search.txt
    set word [expr {32*[dict get $search_figures sign] + [dict get $search_figures magnitude]}]
    if {$word != [dict get $deck_figures trim_word]} {
        command_line::fail "the deck applied TRIM\[5:0\] = [dict get $deck_figures trim_word],\
            the search chose $word"
    }

    puts $note
    command_line::print_figures [list \
        offset_untrimmed_mv %.4f [dict get $deck_figures offset_untrimmed_mv] \
        offset_trimmed_mv   %.4f [dict get $deck_figures offset_trimmed_mv] \
        code                %d   [dict get $search_figures code] \
        trim_word           %d   $word \
        window              %d   [dict get $search_figures window] \
        count_step_mv       %.5f [dict get $search_figures count_step_mv] \
        model_untrimmed_mv  %.4f [dict get $search_figures untrimmed_mv] \
        model_residual_mv   %.4f [dict get $search_figures residual_mv] \
        predicted_mv        %.4f [dict get $search_figures predicted_mv] \
        model_runs          %d   [dict get $search_figures measurements] \
        model_cpu_s         %.2f [dict get $search_figures model_cpu_s] \
        offset_27c_mv       %.4f [dict get $deck_figures offset_27c_mv] \
        weight1_mv          %.4f [dict get $deck_figures weight1_mv] \
        weight2_mv          %.4f [dict get $deck_figures weight2_mv] \
        weight4_mv          %.4f [dict get $deck_figures weight4_mv] \
        weight8_mv          %.4f [dict get $deck_figures weight8_mv] \
        weight16_mv         %.4f [dict get $deck_figures weight16_mv] \
        cpu_s               %.1f $cpu \
        cpu_per_cycle_s     %.3f [expr {($cpu - [dict get $search_figures model_cpu_s]) / $cycles}]]
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

command_line::main {
    if {[lindex $argv 0] eq "word"} {
        if {[llength $argv] != 8} {
            command_line::fail "usage: trim_search.tcl word FULLSCALE OFFSET W1 W2 W4 W8 W16"
        }
        puts [pin_word [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]]
    } elseif {[llength $argv] == 0} {
        run_point [file join $bench_folder trim_point.sp]
    } elseif {[llength $argv] == 2 && [lindex $argv 0] eq "-deck"} {
        run_point [file normalize [lindex $argv 1]]
    } else {
        command_line::fail "usage: trim_search.tcl ?-deck TEMPLATE? | word FULLSCALE OFFSET W1 W2 W4 W8 W16"
    }
}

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
# its mismatch. The three points of a sample share its 27 C measurement and
# search: the first point to finish them leaves them in a cache under
# build/, and a later point of the same sample, circuit and deck takes them
# from there and runs only the transient at its own temperature.

package require Tcl 8.6
package require sha256

set bench_folder [file dirname [file normalize [info script]]]
set root         [file dirname $bench_folder]
source [file join $root scripts command_line.tcl]
source [file join $root scripts command_bench.tcl]

# First-integrator cycles of one point: three transients of 5 cycles of reset
# and release, three segments of 8 cycles and five of 4. The CPU per cycle
# leaves out the model's CPU.
set cycles        [expr {3*5 + 3*8 + 5*4}]
set cycles_shared [expr {5 + 2*8}]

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
#  27 C figures shared by the points of a sample
# ------------------------------------------------------------------------------

set shared_figures {offset_27c_mv weight1_mv weight2_mv weight4_mv weight8_mv weight16_mv trim_word}

# Key of a sample: the header without its title and temperature, the netlist,
# the deck template and every script and model that the search runs
proc sample_key {header netlist template vdd} {
    global root bench_folder
    set lines {}
    foreach line [split [bench::read_file $header] \n] {
        if {[string match {\**} $line] || [regexp -nocase {^\s*\.temp\s} $line]} {
            continue
        }
        lappend lines $line
    }
    set text [join $lines \n]
    foreach path [list $netlist $template [file join $bench_folder trim_search.tcl] \
            [file join $root scripts trim_model.tcl] [file join $root scripts trim_procedure.tcl] \
            [file join $root model onasigma_model.sv]] {
        append text \n [bench::read_file $path]
    }
    return [sha2::sha256 -hex "$vdd\n$text"]
}

# The deck with the 27 C transients and search replaced by their figures
proc shared_deck {text figures} {
    set begin_mark "* begin of the 27 C measurement\n"
    set end_mark   "* end of the 27 C measurement\n"
    set begin [string first $begin_mark $text]
    set end   [string first $end_mark $text]
    if {$begin < 0 || $end < $begin} {
        command_line::fail "the trim deck marks no 27 C measurement"
    }
    set lines [list "* 27 C figures of this sample, from the point that measured them"]
    foreach name $::shared_figures {
        if {$name eq "trim_word"} {
            lappend lines "let trim_word = [dict get $figures $name]"
        } else {
            lappend lines "set $name = [dict get $figures $name]"
        }
    }
    lappend lines "let failures = 0"
    return [string range $text 0 [expr {$begin - 1}]][join $lines \n]\n[string range $text [expr {$end + [string length $end_mark]}] end]
}

# Keeps the figures and search.txt of a measured point, by a rename of a
# whole folder so that no point reads half a cache entry
proc keep_shared {cache figures folder} {
    set staging $cache.[pid]
    file mkdir $staging
    set lines {}
    foreach name $::shared_figures {
        lappend lines "$name = [dict get $figures $name]"
    }
    bench::write_file [file join $staging figures.txt] [join $lines \n]\n
    file copy -force [file join $folder search.txt] [file join $staging search.txt]
    if {[catch {file rename $staging $cache}]} {
        file delete -force $staging
    }
}

# ------------------------------------------------------------------------------
#  Point
# ------------------------------------------------------------------------------

proc run_point {template} {
    global root bench_folder cycles cycles_shared note shared_figures

    set folder    [bench::environment SIGNOFF_DIR]
    set header    [bench::environment SIGNOFF_HEADER]
    set netlist   [bench::environment SIGNOFF_NETLIST]
    set row_temp  [command_line::real [bench::environment SIGNOFF_TEMP] SIGNOFF_TEMP]
    set vdd       [command_line::positive_real [bench::environment SIGNOFF_VDD] SIGNOFF_VDD]
    set fullscale [expr {1000.0*$vdd}]

    # Deck from the template, without the 27 C part where another point of
    # the sample has already measured it
    set text [bench::fill [bench::read_file $template] \
        [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @VDD@ $vdd \
             @FULLSCALE@ $fullscale @ROW_TEMP@ $row_temp]]
    set cache [file join $root build trim_cache [sample_key $header $netlist $template $vdd]]
    file delete -force [file join $folder search.txt]
    set shared [file isdirectory $cache]
    if {$shared} {
        set cached [bench::figures [bench::read_file [file join $cache figures.txt]]]
        bench::require $cached $shared_figures "the cached 27 C figures ($cache)"
        set text [shared_deck $text $cached]
        file copy [file join $cache search.txt] [file join $folder search.txt]
    }
    bench::write_file [file join $folder trim_point.sp] $text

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
    if {!$shared} {
        file mkdir [file dirname $cache]
        keep_shared $cache $deck_figures $folder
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
        shared_27c          %d   $shared \
        cpu_s               %.1f $cpu \
        cpu_per_cycle_s     %.3f [expr {$shared ? $cpu / $cycles_shared
                                            : ($cpu - [dict get $search_figures model_cpu_s]) / $cycles}]]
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

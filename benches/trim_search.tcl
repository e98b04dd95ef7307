#!/usr/bin/env tclsh
# ==============================================================================
#  trim_search.tcl    production trim of one mismatch sample on transistors
# ==============================================================================
#
# Until the loop model exists, the search runs the production procedure on the
# offset and DAC weights just measured on transistors at 27 C, and the chosen
# code is then measured at the row's temperature. It is one ngspice session a
# point: the temperature changes by "option temp" between transients, which
# moves the device figures without reloading the circuit, so the sample keeps
# its mismatch.

package require Tcl 8.6

set bench_folder [file dirname [file normalize [info script]]]
set root         [file dirname $bench_folder]
source [file join $root scripts command_line.tcl]

# First-integrator cycles of one point: three transients of 5 cycles of reset
# and release, three segments of 8 cycles and five of 4.
set cycles [expr {3*5 + 3*8 + 5*4}]

set note "note: until the loop model exists, the search runs the production\
procedure on the offset and steps just measured"

# ------------------------------------------------------------------------------
#  Search, called by ngspice between the transients
# ------------------------------------------------------------------------------

# Runs the production search in the working folder, keeps its figures in
# search.txt and prints the pin word TRIM[5:0], TRIM[5] being the sign.
proc pin_word {fullscale offset weights} {
    set search [file join $::root scripts trim_search.tcl]
    if {[catch {exec [info nameofexecutable] $search -offset $offset \
            -weights $weights -fullscale $fullscale} output]} {
        command_line::fail "trim search failed: $output"
    }
    set channel [open search.txt w]
    puts $channel $output
    close $channel
    set figures [figures $output]
    foreach name {sign magnitude} {
        if {![dict exists $figures $name]} {
            command_line::fail "trim search printed no $name"
        }
    }
    return [expr {32*[dict get $figures sign] + [dict get $figures magnitude]}]
}

# ------------------------------------------------------------------------------
#  Reading results
# ------------------------------------------------------------------------------

proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![command_line::is_finite $value]} {
                command_line::fail "$name came out as '$value'"
            }
            dict set found $name $value
        }
    }
    return $found
}

proc read_file {path} {
    if {![file readable $path]} {
        command_line::fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# CPU seconds of the children that this process has waited for. The fields
# after the command name start at field 3, so cutime (16) and cstime (17) sit
# at indices 13 and 14.
proc children_cpu {} {
    set stat   [read_file /proc/self/stat]
    set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
    set ticks  [exec getconf CLK_TCK]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

# ------------------------------------------------------------------------------
#  Point
# ------------------------------------------------------------------------------

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        command_line::fail "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc run_point {template} {
    global root bench_folder cycles note

    set folder    [environment SIGNOFF_DIR]
    set header    [environment SIGNOFF_HEADER]
    set netlist   [environment SIGNOFF_NETLIST]
    set row_temp  [command_line::real [environment SIGNOFF_TEMP] SIGNOFF_TEMP]
    set vdd       [command_line::positive_real [environment SIGNOFF_VDD] SIGNOFF_VDD]
    set fullscale [expr {1000.0*$vdd}]

    # Deck from the template
    set deck [string map [list \
        @HEADER@    $header \
        @NETLIST@   $netlist \
        @ROOT@      $root \
        @VDD@       $vdd \
        @FULLSCALE@ $fullscale \
        @ROW_TEMP@  $row_temp] [read_file $template]]
    if {[regexp {@[A-Z_]+@} $deck field]} {
        command_line::fail "template field $field left unfilled"
    }
    set channel [open [file join $folder trim_point.sp] w]
    puts -nonewline $channel $deck
    close $channel

    # ngspice reads .spiceinit from its working folder before the deck
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    close $channel
    file delete -force [file join $folder search.txt]

    # Simulation
    set cpu_before [children_cpu]
    cd $folder
    set status [catch {exec ngspice -b trim_point.sp > trim_point.log 2>@1} message]
    set cpu [expr {[children_cpu] - $cpu_before}]
    set log [read_file trim_point.log]
    if {$status} {
        command_line::fail "ngspice failed ($message), see $folder/trim_point.log"
    }
    foreach pattern {{^Error} {aborted} {[Tt]imestep too small} {singular matrix}} {
        if {[regexp -line -- $pattern $log line]} {
            command_line::fail "ngspice reported '$line', see $folder/trim_point.log"
        }
    }

    # Figures of the deck and the search
    set deck_figures [figures $log]
    set names {measure_failures offset_27c_mv weight1_mv weight2_mv weight4_mv
        weight8_mv weight16_mv trim_word offset_untrimmed_mv offset_trimmed_mv}
    foreach name $names {
        if {![dict exists $deck_figures $name]} {
            command_line::fail "the deck printed no $name, see $folder/trim_point.log"
        }
    }
    if {[dict get $deck_figures measure_failures] != 0} {
        command_line::fail "[dict get $deck_figures measure_failures] measures failed"
    }
    set search_figures [figures [read_file search.txt]]
    foreach name {code sign magnitude predicted_mv} {
        if {![dict exists $search_figures $name]} {
            command_line::fail "search.txt holds no $name"
        }
    }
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
        predicted_mv        %.4f [dict get $search_figures predicted_mv] \
        offset_27c_mv       %.4f [dict get $deck_figures offset_27c_mv] \
        weight1_mv          %.4f [dict get $deck_figures weight1_mv] \
        weight2_mv          %.4f [dict get $deck_figures weight2_mv] \
        weight4_mv          %.4f [dict get $deck_figures weight4_mv] \
        weight8_mv          %.4f [dict get $deck_figures weight8_mv] \
        weight16_mv         %.4f [dict get $deck_figures weight16_mv] \
        cpu_s               %.1f $cpu \
        cpu_per_cycle_s     %.3f [expr {$cpu / $cycles}]]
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

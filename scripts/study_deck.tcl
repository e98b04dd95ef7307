#!/usr/bin/env tclsh
# ==============================================================================
#  study_deck.tcl    copy of a deck with tighter tolerances or longer records
# ==============================================================================

package require Tcl 8.6

set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder command_line.tcl]
source [file join $script_folder command_bench.tcl]

set usage "study_deck.tcl -deck DECK -out DECK ?-factor 10? ?-cycles N?"
set tolerances {reltol abstol vntol chgtol}

command_line::main {
    lassign [command_line::parse $argv {-deck {} -out {} -factor 10 -cycles 0} $usage] options positional
    if {[llength $positional] != 0} {
        command_line::fail "unexpected argument '[lindex $positional 0]'\nusage: $usage"
    }
    set deck   [file normalize [dict get $options -deck]]
    set out    [dict get $options -out]
    set factor [command_line::positive_real [dict get $options -factor] "-factor"]
    set cycles [dict get $options -cycles]
    if {$cycles != 0} {
        set cycles [command_line::positive_integer $cycles "-cycles"]
    }
    set folder [file dirname $deck]

    # Every tolerance must be stated on one .option line, so that none is
    # left at a default that the copy would not tighten. Relative includes
    # become absolute, and template fields (@HEADER@) stay as they are.
    # With -cycles, every record length of the deck (.param cycles, and let
    # cycles or weight_cycles in its control section) takes the new value.
    set lines {}
    set tightened 0
    set lengthened 0
    foreach line [split [bench::read_file $deck] \n] {
        if {[regexp -nocase {^\s*\.options?\s} $line] && [regexp -nocase {reltol=} $line]} {
            incr tightened
            foreach name $tolerances {
                set pattern "(?i)\\m${name}=(\\S+)"
                if {![regexp $pattern $line -> value]} {
                    command_line::fail "$deck states no $name on its tolerance line"
                }
                set value [command_line::positive_real $value $name]
                regsub $pattern $line "$name=[format %.3g [expr {$value / $factor}]]" line
            }
        } elseif {$cycles && [regexp {^(\s*(?:\.param|let)\s+(?:weight_)?cycles\s*=\s*)[0-9]+\s*$} $line -> head]} {
            incr lengthened
            set line "$head$cycles"
        } elseif {[regexp -nocase {^(\s*\.include\s+)(\S+)(.*)$} $line -> head path tail]
                  && [file pathtype $path] eq "relative" && ![string match @* $path]} {
            set line "$head[file normalize [file join $folder $path]]$tail"
        }
        lappend lines $line
    }
    if {$tightened != 1} {
        command_line::fail "$deck holds $tightened tolerance lines, one is needed"
    }
    if {$cycles && !$lengthened} {
        command_line::fail "$deck states no record length in cycles"
    }

    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

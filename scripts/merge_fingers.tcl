#!/usr/bin/env tclsh
# ==============================================================================
#  merge_fingers.tcl    parallel fingers of an extracted netlist merged
# ==============================================================================
#
# Magic writes one transistor for each finger. Fingers of one device share
# every node, model, width and length, so they are written here as one
# instance with mult and m set to their count, and with the mean of their
# junction areas and perimeters, which keeps the totals. The kit's models
# scale each instance's mismatch draw by 1/sqrt(l w mult), so a merged device
# draws as much mismatch as its fingers together. Every other line, the
# parasitic capacitors included, is copied unchanged.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] command_line.tcl]

set usage "merge_fingers.tcl INPUT OUTPUT"

# Parameters that belong to one side of the channel, swapped with it
set sided {ad as pd ps nrd nrs}
set swapped {ad as as ad pd ps ps pd nrd nrs nrs nrd}

# ------------------------------------------------------------------------------
#  Transistor lines
# ------------------------------------------------------------------------------

# Returns {drain gate source bulk model parameters} of a kit transistor
# line, or {} for any other line.
proc transistor {line} {
    if {![regexp {^[Xx]\S*\s+(.*)$} $line -> rest]} {
        return {}
    }
    set words [regexp -all -inline {\S+} $rest]
    if {[llength $words] < 5 || ![string match sky130_fd_pr__*fet* [lindex $words 4]]} {
        return {}
    }
    set parameters {}
    foreach word [lrange $words 5 end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> name value]} {
            command_line::fail "unparsed transistor line: $line"
        }
        dict set parameters [string tolower $name] $value
    }
    foreach name {w l} {
        if {![dict exists $parameters $name]} {
            command_line::fail "transistor without $name: $line"
        }
    }
    foreach name {mult m nf} {
        if {[dict exists $parameters $name] && [dict get $parameters $name] != 1} {
            command_line::fail "transistor already merged ($name): $line"
        }
    }
    return [list {*}[lrange $words 0 4] $parameters]
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

command_line::main {
    lassign [command_line::parse $argv {} $usage] - positional
    if {[llength $positional] != 2} {
        command_line::fail "usage: $usage"
    }
    lassign $positional input output
    if {[catch {open $input} channel]} {
        command_line::fail "cannot read $input"
    }
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel

    # Fingers grouped by nodes, model and size, each turned to its group's
    # drain and source
    set kept {}
    set groups [dict create]
    set order {}
    set count_in 0
    foreach line $lines {
        set device [transistor $line]
        if {$device eq ""} {
            if {[llength $order] && [regexp -nocase {^\.ends} $line]} {
                lappend kept [list group $order $groups]
                set order {}
                set groups [dict create]
            }
            lappend kept [list line $line]
            continue
        }
        incr count_in
        lassign $device drain gate source bulk model parameters
        set width  [dict get $parameters w]
        set length [dict get $parameters l]
        lassign [lsort [list $drain $source]] first second
        set key [list $model $first $second $gate $bulk $width $length]
        if {$drain ne $first} {
            set turned {}
            dict for {name value} $parameters {
                if {[dict exists $swapped $name]} {
                    set name [dict get $swapped $name]
                }
                dict set turned $name $value
            }
            set parameters $turned
        }
        if {![dict exists $groups $key]} {
            lappend order $key
        }
        dict lappend groups $key $parameters
    }

    # Magic writes the other elements in an order that changes from one
    # extraction to the next, and ngspice numbers its nodes in the order it
    # meets them, so a marginal run could pass or fail by the build. The
    # elements are therefore sorted by their nodes and values and named
    # again in that order. Only a capacitor's nodes are put in order, because
    # a subcircuit's may not be symmetric.
    set sorted {}
    set elements {}
    set count_elements 0
    foreach item $kept {
        lassign $item kind value
        if {$kind eq "line" && [regexp {^([CcXx])\S*\s+(\S+)\s+(\S+)\s+(.*)$} $value -> letter first second rest]} {
            if {[string toupper $letter] eq "C"} {
                lassign [lsort [list $first $second]] first second
            }
            lappend elements [list [string toupper $letter] $first $second $rest]
            continue
        }
        foreach element [lsort $elements] {
            lassign $element letter first second rest
            set prefix [expr {$letter eq "C" ? "C" : "XC"}]
            lappend sorted [list line "$prefix[incr count_elements] $first $second $rest"]
        }
        set elements {}
        lappend sorted $item
    }
    if {[llength $elements]} {
        command_line::fail "$input has elements after its last .ends"
    }
    set kept $sorted

    # Output
    set count_out 0
    set text {}
    foreach item $kept {
        lassign $item kind value found
        if {$kind eq "line"} {
            lappend text $value
            continue
        }
        foreach key [lsort $value] {
            lassign $key model drain source gate bulk width length
            set fingers [dict get $found $key]
            set count [llength $fingers]
            set words [list XM[incr count_out] $drain $gate $source $bulk $model]
            foreach name $sided {
                if {![dict exists [lindex $fingers 0] $name]} {
                    continue
                }
                set sum 0.0
                foreach finger $fingers {
                    if {![dict exists $finger $name]} {
                        command_line::fail "fingers of $model between $drain and $source differ in $name"
                    }
                    set sum [expr {$sum + [dict get $finger $name]}]
                }
                lappend words $name=[format %.6g [expr {$sum / $count}]]
            }
            lappend words w=$width l=$length mult=$count m=$count
            lappend text [join $words]
        }
    }
    if {[llength $order]} {
        command_line::fail "$input has transistors after its last .ends"
    }
    if {$count_in == 0} {
        command_line::fail "$input holds no kit transistor"
    }

    if {[catch {open $output w} channel]} {
        command_line::fail "cannot write $output"
    }
    puts -nonewline $channel [join $text \n]
    close $channel
    command_line::print_figures [list fingers %d $count_in devices %d $count_out]
}

#!/usr/bin/env tclsh
# ==============================================================================
#  trim_search.tcl    trim code from offset and DAC weights
# ==============================================================================

package require Tcl 8.6

set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder command_line.tcl]
source [file join $script_folder trim_procedure.tcl]

set usage "trim_search.tcl -offset MV -weights \"W1 W2 W4 W8 W16\" ?-window 16384? ?-fullscale 1800?"

# ------------------------------------------------------------------------------
#  Linear prediction
# ------------------------------------------------------------------------------

# Residual offset in mV. The weights are the shifts of the sign that opposes
# the offset, and a negative code moves the offset down.
proc residual {offset weights sign magnitude} {
    set shift 0.0
    foreach weight $weights bit {1 2 4 8 16} {
        if {$magnitude & $bit} {
            set shift [expr {$shift + $weight}]
        }
    }
    expr {$sign ? $offset - $shift : $offset + $shift}
}

# Sum of the window's bits, each +1 or -1, so it moves in steps of 2 and one
# step is 2/window of full scale
proc counted {offset weights window fullscale sign magnitude} {
    set mean [expr {[residual $offset $weights $sign $magnitude] / $fullscale}]
    expr {2*round($mean * $window / 2.0)}
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

command_line::main {
    lassign [command_line::parse $argv \
        {-offset {} -weights {} -window 16384 -fullscale 1800} $usage] options positional
    if {[llength $positional] != 0} {
        command_line::fail "unexpected argument '[lindex $positional 0]'\nusage: $usage"
    }

    # Options
    set offset    [command_line::real [dict get $options -offset] "-offset"]
    set window    [command_line::positive_integer [dict get $options -window] "-window"]
    if {$window % 2} {
        command_line::fail "-window must be even, because a sum of bits moves in steps of 2"
    }
    set fullscale [command_line::positive_real [dict get $options -fullscale] "-fullscale"]
    if {[catch {llength [dict get $options -weights]} count] || $count != 5} {
        command_line::fail "-weights must list five shifts in mV, for W1 W2 W4 W8 W16"
    }
    set weights [lmap weight [dict get $options -weights] {
        command_line::positive_real $weight "each weight"
    }]

    # Search
    set choice [trim::search [list counted $offset $weights $window $fullscale]]
    set sign      [dict get $choice sign]
    set magnitude [dict get $choice magnitude]

    command_line::print_figures [list \
        code         %d   [trim::code $sign $magnitude] \
        sign         %d   $sign \
        magnitude    %d   $magnitude \
        predicted_mv %.4f [residual $offset $weights $sign $magnitude]]
}

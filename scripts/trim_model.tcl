#!/usr/bin/env tclsh
# ==============================================================================
#  trim_model.tcl    production trim search on the loop model
# ==============================================================================

package require Tcl 8.6

set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder command_line.tcl]
source [file join $script_folder command_bench.tcl]
source [file join $script_folder model.tcl]
source [file join $script_folder trim_procedure.tcl]

set usage "trim_model.tcl search -offset MV -weights \"W1 W2 W4 W8 W16\" ?-fullscale 1800?\
?-window 32768? ?-folder DIR? | count FILE ?-window 32768? ?-fullscale 1800?"

# ------------------------------------------------------------------------------
#  Settings
# ------------------------------------------------------------------------------

namespace eval ::trim_model {
    # Input noise at the trim temperature, in volts rms a sample: kT/C of the
    # nominal Cs1 and the OTA1 figure of the sndr bench at tt. Over a window
    # it moves the count by about 0.2 mV / sqrt(N), far below a count step,
    # so the estimate needs no corner of its own.
    variable noise {temperature_c 27 cs1_f 1.0e-12 ota1_noise_v 146.5e-6}

    variable counts {}
    variable measurements 0
}

# ------------------------------------------------------------------------------
#  Model as the production tester
# ------------------------------------------------------------------------------

# One measurement with the input shorted: a model run of WINDOW bits from
# DVALID at the code, counted. Measurement k uses seed k.
proc ::trim_model::measure {folder offset weights fullscale window sign magnitude} {
    variable noise
    variable counts
    variable measurements
    incr measurements

    set parameters [dict create bits $window full_scale_v [expr {$fullscale / 1000.0}] \
        offset_v [expr {$offset / 1000.0}] trim_code [trim::code $sign $magnitude] \
        seed $measurements {*}$noise]
    set index 0
    foreach weight $weights {
        dict set parameters trim_weight_$index [expr {$weight / 1000.0}]
        incr index
    }

    set bits_path [model::run $folder measure$measurements $parameters]
    set count [trim::count $bits_path $window]
    dict set counts $sign,$magnitude $count
    return $count
}

# Linear sum of the offset and the weights of the chosen code, in mV, for
# comparison with the count
proc ::trim_model::predicted {offset weights sign magnitude} {
    set shift 0.0
    foreach weight $weights bit {1 2 4 8 16} {
        if {$magnitude & $bit} {
            set shift [expr {$shift + $weight}]
        }
    }
    expr {$sign ? $offset - $shift : $offset + $shift}
}

# ------------------------------------------------------------------------------
#  Commands
# ------------------------------------------------------------------------------

proc ::trim_model::window_option {options} {
    set window [command_line::positive_integer [dict get $options -window] "-window"]
    if {$window % 2} {
        command_line::fail "-window must be even, because a count moves in steps of 2/window"
    }
    return $window
}

proc ::trim_model::search_command {arguments} {
    variable counts
    variable measurements
    lassign [command_line::parse $arguments \
        {-offset {} -weights {} -fullscale 1800 -window 32768 -folder -} $::usage] options positional
    if {[llength $positional] != 0} {
        command_line::fail "unexpected argument '[lindex $positional 0]'\nusage: $::usage"
    }

    # Options
    set offset    [command_line::real [dict get $options -offset] "-offset"]
    set fullscale [command_line::positive_real [dict get $options -fullscale] "-fullscale"]
    set window    [window_option $options]
    if {[catch {llength [dict get $options -weights]} count] || $count != 5} {
        command_line::fail "-weights must list five shifts in mV, for W1 W2 W4 W8 W16"
    }
    set weights [lmap weight [dict get $options -weights] {
        command_line::positive_real $weight "each weight"
    }]
    set folder [dict get $options -folder]
    set scratch [expr {$folder eq "-"}]
    if {$scratch} {
        set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
            trim_model_[pid]]
    }

    # Search
    set cpu_before [bench::children_cpu]
    set status [catch {
        trim::search [list ::trim_model::measure $folder $offset $weights $fullscale $window]
    } choice options_caught]
    if {$scratch} {
        file delete -force $folder
    }
    if {$status} {
        return -options $options_caught $choice
    }
    set cpu [expr {[bench::children_cpu] - $cpu_before}]

    # The chosen code is the last one kept, so it has been counted
    set sign      [dict get $choice sign]
    set magnitude [dict get $choice magnitude]
    set step      [trim::count_step $window $fullscale]
    set untrimmed [dict get $counts 0,0]
    set residual  [expr {$magnitude ? [dict get $counts $sign,$magnitude] : $untrimmed}]

    command_line::print_figures [list \
        code             %d   [trim::code $sign $magnitude] \
        sign             %d   $sign \
        magnitude        %d   $magnitude \
        word             %d   [expr {32*$sign + $magnitude}] \
        window           %d   $window \
        count_step_mv    %.5f $step \
        untrimmed_count  %d   $untrimmed \
        untrimmed_mv     %.4f [expr {$untrimmed * $step}] \
        residual_count   %d   $residual \
        residual_mv      %.4f [expr {$residual * $step}] \
        predicted_mv     %.4f [predicted $offset $weights $sign $magnitude] \
        measurements     %d   $measurements \
        model_cpu_s      %.2f $cpu]
}

proc ::trim_model::count_command {arguments} {
    lassign [command_line::parse $arguments {-fullscale 1800 -window 32768} $::usage] options positional
    if {[llength $positional] != 1} {
        command_line::fail "expected one bit file\nusage: $::usage"
    }
    set fullscale [command_line::positive_real [dict get $options -fullscale] "-fullscale"]
    set window    [window_option $options]
    set count     [trim::count [lindex $positional 0] $window]
    command_line::print_figures [list \
        ones      %d    [expr {$count + $window / 2}] \
        count     %d    $count \
        mean      %.8f  [expr {2.0 * $count / $window}] \
        offset_mv %.6f  [expr {$count * [trim::count_step $window $fullscale]}]]
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

command_line::main {
    switch -exact -- [lindex $argv 0] {
        search  { trim_model::search_command [lrange $argv 1 end] }
        count   { trim_model::count_command [lrange $argv 1 end] }
        default { command_line::fail "usage: $usage" }
    }
}

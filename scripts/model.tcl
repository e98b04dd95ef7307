#!/usr/bin/env tclsh
# ==============================================================================
#  model.tcl    runs the real-number loop model in Icarus
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] command_line.tcl]
source [file join [file dirname [file normalize [info script]]] bitstream.tcl]

namespace eval ::model {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable compiled ""
}

# ------------------------------------------------------------------------------
#  Build
# ------------------------------------------------------------------------------

# Compiles the model into the folder, once a process
proc ::model::compile {folder} {
    variable root
    variable compiled
    if {$compiled ne "" && [file exists $compiled]} {
        return $compiled
    }
    file mkdir $folder
    set target [file join $folder onasigma_model.vvp]
    if {[catch {exec iverilog -g2012 -o $target [file join $root model onasigma_model.sv]} message]} {
        command_line::fail "iverilog failed: $message"
    }
    set compiled $target
    return $compiled
}

# The integrator reset count of the sequencer, from its parameter
proc ::model::reset_cycles {} {
    variable root
    set path [file join $root rtl sequencer.sv]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {parameter\s+int\s+RESET_CYCLES\s*=\s*([0-9]+)} $text -> count]} {
        command_line::fail "no RESET_CYCLES parameter in $path"
    }
    return $count
}

# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

# Runs the model on a parameter file and returns its printed figures
proc ::model::simulate {folder params_path bits_path} {
    set program [compile $folder]
    file delete -force $bits_path
    if {[catch {exec vvp -n $program +params=$params_path +bits=$bits_path 2>@1} output]} {
        set reason [lindex [split [string trim $output] \n] 0]
        command_line::fail "model failed on $params_path: $reason"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    if {![dict exists $figures bits_written] || ![file exists $bits_path]} {
        command_line::fail "model wrote no bits for $params_path"
    }
    return $figures
}

# Writes the parameters (a dict) to NAME.params in the folder, runs the
# model and returns the path of NAME.bits. The sequencer's reset count is
# added unless given.
proc ::model::run {folder name parameters} {
    file mkdir $folder
    if {![dict exists $parameters reset_cycles]} {
        dict set parameters reset_cycles [reset_cycles]
    }
    set params_path [file join $folder $name.params]
    set channel [open $params_path w]
    dict for {key value} $parameters {
        if {![command_line::is_finite $value]} {
            close $channel
            command_line::fail "model parameter $key is '$value'"
        }
        puts $channel "$key $value"
    }
    close $channel
    set bits_path [file join $folder $name.bits]
    simulate $folder $params_path $bits_path
    return $bits_path
}

# Mean of a bit file, or of its last COUNT bits, bits as +1 and -1
proc ::model::mean {path {count 0}} {
    set bits [bitstream::read $path]
    if {[llength $bits] == 0 || [llength $bits] < $count} {
        command_line::fail "$path holds [llength $bits] bits, too few"
    }
    if {$count > 0} {
        set bits [lrange $bits end-[expr {$count - 1}] end]
    }
    return [expr {[tcl::mathop::+ {*}$bits] / double([llength $bits])}]
}

# In-band SNDR of a bit file by scripts/sndr.tcl, as a dict of its figures
proc ::model::sndr {path} {
    variable root
    if {[catch {exec [info nameofexecutable] [file join $root scripts sndr.tcl] $path} output]} {
        command_line::fail "sndr.tcl failed on $path: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
#  Command line: model.tcl PARAMS ?-sndr 0|1?
# ------------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    command_line::main {
        set usage "model.tcl PARAMS ?-sndr 0|1?"
        lassign [command_line::parse $argv {-sndr 0} $usage] options positional
        if {[llength $positional] != 1} {
            command_line::fail "expected one parameter file\nusage: $usage"
        }
        set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
            onasigma_model_[pid]]
        set status [catch {
            set bits_path [file join $folder run.bits]
            model::simulate $folder [lindex $positional 0] $bits_path
            set bits [bitstream::read $bits_path]
            set figures [list bits %d [llength $bits] mean %.6f [model::mean $bits_path]]
            if {[dict get $options -sndr]} {
                set spectrum [model::sndr $bits_path]
                lappend figures sndr_db %.3f [dict get $spectrum sndr_db] \
                    signal_bin %d [dict get $spectrum signal_bin] \
                    signal_dbfs %.3f [dict get $spectrum signal_dbfs]
            }
        } message options_caught]
        file delete -force $folder
        if {$status} {
            return -options $options_caught $message
        }
        command_line::print_figures $figures
    }
}

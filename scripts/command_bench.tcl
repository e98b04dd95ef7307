# ==============================================================================
#  command_bench.tcl    shared steps of the command benches
# ==============================================================================

namespace eval ::bench {}

# ------------------------------------------------------------------------------
#  Files and environment
# ------------------------------------------------------------------------------

proc ::bench::read_file {path} {
    if {![file readable $path]} {
        command_line::fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        command_line::fail "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Fills every field between at signs, and fails on one left unfilled
proc ::bench::fill {template fields} {
    set text [string map $fields $template]
    if {[regexp {@[A-Z_]+@} $text field]} {
        command_line::fail "template field $field left unfilled"
    }
    return $text
}

# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

# Lines "name = value" of a log, as a dict
proc ::bench::figures {text} {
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

# View of int1 in the netlist that signoff handed over: "schematic" where
# its subcircuit holds the network and OTA1 as instances, "extracted" where
# it is the flat netlist of the layout. A netlist without int1 fails.
proc ::bench::int1_view {netlist} {
    set inside 0
    set found 0
    set instances 0
    regsub -all {\n\+} [read_file $netlist] " " text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+int1\s} $line]} {
            set inside 1
            incr found
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\s*x\S*\s.*\s(int1_network|ota1)\s*$} $line]} {
            incr instances
        }
    }
    if {$found != 1} {
        command_line::fail "$netlist defines int1 $found times, once is needed"
    }
    return [expr {$instances ? "schematic" : "extracted"}]
}

proc ::bench::require {figures names source} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            command_line::fail "$source printed no $name"
        }
    }
}

# ------------------------------------------------------------------------------
#  Simulation
# ------------------------------------------------------------------------------

# CPU seconds of the children that this process has waited for. The fields
# after the command name start at field 3, so cutime (16) and cstime (17) sit
# at indices 13 and 14.
proc ::bench::children_cpu {} {
    set stat   [read_file /proc/self/stat]
    set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
    set ticks  [exec getconf CLK_TCK]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

# Runs one deck in the folder on one thread and returns the log. ngspice
# reads .spiceinit from its working folder before the deck.
proc ::bench::ngspice {folder deck} {
    write_file [file join $folder .spiceinit] \
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set text [read_file $log]
    cd $here
    if {$status} {
        command_line::fail "ngspice failed ($message), see $folder/$log"
    }
    foreach pattern {{^Error} {aborted} {[Tt]imestep too small} {singular matrix}} {
        if {[regexp -line -- $pattern $text line]} {
            command_line::fail "ngspice reported '$line', see $folder/$log"
        }
    }
    return $text
}

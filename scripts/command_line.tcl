# ==============================================================================
#  command_line.tcl    options, checks and figures for measurement scripts
# ==============================================================================

namespace eval ::command_line {
    variable real_pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# ------------------------------------------------------------------------------
#  Errors
# ------------------------------------------------------------------------------

proc ::command_line::fail {message} {
    return -code error -level 1 -errorcode {MEASUREMENT} $message
}

# Every error ends the script with status 1 and nothing on stdout. An error
# that no check raised also prints its trace, because it points at a bug.
proc ::command_line::main {body} {
    if {[catch {uplevel #0 $body} message options] == 1} {
        set name [file tail $::argv0]
        if {[lindex [dict get $options -errorcode] 0] eq "MEASUREMENT"} {
            puts stderr "$name: error: $message"
        } else {
            puts stderr "$name: internal error: $message"
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
    exit 0
}

# ------------------------------------------------------------------------------
#  Options
# ------------------------------------------------------------------------------

# Returns the options merged over the defaults, followed by the positional
# arguments. A default of {} marks an option that must be given.
proc ::command_line::parse {arguments defaults usage} {
    set options $defaults
    set positional {}
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        if {[string match -* $word] && ![regexp {^-[0-9.]} $word]} {
            if {![dict exists $defaults $word]} {
                fail "unknown option $word\nusage: $usage"
            }
            if {$i + 1 >= [llength $arguments]} {
                fail "option $word needs a value\nusage: $usage"
            }
            dict set options $word [lindex $arguments [incr i]]
        } else {
            lappend positional $word
        }
    }
    dict for {option value} $options {
        if {$value eq ""} {
            fail "option $option is required\nusage: $usage"
        }
    }
    return [list $options $positional]
}

# ------------------------------------------------------------------------------
#  Number checks
# ------------------------------------------------------------------------------

proc ::command_line::is_finite {value} {
    variable real_pattern
    if {![regexp $real_pattern $value]} {
        return 0
    }
    if {[catch {expr {$value - $value}} difference]} {
        return 0
    }
    return [expr {$difference == 0.0}]
}

proc ::command_line::real {value what} {
    if {![is_finite $value]} {
        fail "$what must be a finite number, not '$value'"
    }
    return [expr {double($value)}]
}

proc ::command_line::positive_real {value what} {
    set number [real $value $what]
    if {$number <= 0.0} {
        fail "$what must be positive, not '$value'"
    }
    return $number
}

proc ::command_line::positive_integer {value what} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] <= 0} {
        fail "$what must be a positive integer, not '$value'"
    }
    return [scan $value %d]
}

# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

# Takes name, format and value triples. Nothing is printed unless every value
# is a finite number.
proc ::command_line::print_figures {figures} {
    set lines {}
    foreach {name format value} $figures {
        if {![is_finite $value]} {
            fail "$name came out as '$value'"
        }
        lappend lines [format "%s = $format" $name $value]
    }
    puts [join $lines \n]
}

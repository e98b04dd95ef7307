#!/usr/bin/env tclsh
# ==============================================================================
#  run.tcl    runner for the measurement script cases
# ==============================================================================

package require Tcl 8.6

set tests_folder [file dirname [file normalize [info script]]]
set repository   [file dirname $tests_folder]
set cases_folder [file join $tests_folder cases]
set misses_file  [file join $tests_folder known_misses]
set tclsh        [info nameofexecutable]

# ------------------------------------------------------------------------------
#  Case commands
# ------------------------------------------------------------------------------
#
# A case is a .test file under cases/, evaluated in its own interpreter with
# its folder as the working folder. Script paths are relative to the
# repository, data paths to the case folder.
#
#   run LABEL SCRIPT ?ARG ...?      must succeed, figures go to array LABEL
#   fails PATTERN SCRIPT ?ARG ...?  must fail, print no figure and give an
#                                   error that matches PATTERN
#   near EXPRESSION VALUE TOLERANCE
#   equal EXPRESSION VALUE
#   above EXPRESSION LIMIT
#   below EXPRESSION LIMIT

proc execute {script arguments} {
    global tclsh repository
    set output_channel [file tempfile output_path]
    set error_channel  [file tempfile error_path]
    close $output_channel
    close $error_channel

    set status 0
    if {[catch {exec $tclsh [file join $repository $script] {*}$arguments \
            > $output_path 2> $error_path} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "($message)"
        }
    }
    foreach path [list $output_path $error_path] {
        set channel [open $path r]
        lappend texts [read $channel]
        close $channel
        file delete $path
    }
    return [list $status {*}$texts]
}

proc figure_lines {text} {
    regexp -all -inline -line {^[A-Za-z_][A-Za-z0-9_]* = \S+$} $text
}

proc case_run {child label script args} {
    lassign [execute $script $args] status output errors
    set call "[file tail $script] [join $args]"
    if {$status != 0} {
        error "$call exited with status $status: [lindex [split [string trim $errors] \n] 0]"
    }
    if {[string trim $errors] ne ""} {
        error "$call wrote to stderr: [string trim $errors]"
    }
    set count 0
    foreach line [split [string trim $output] \n] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "$call printed a line that is no figure: '$line'"
        }
        $child eval [list set ${label}($name) $value]
        incr count
    }
    if {$count == 0} {
        error "$call printed no figure"
    }
    incr ::checks
}

proc case_fails {child pattern script args} {
    lassign [execute $script $args] status output errors
    set call "[file tail $script] [join $args]"
    if {$status == 0} {
        error "$call succeeded but must fail"
    }
    if {[llength [figure_lines $output]] > 0} {
        error "$call failed but printed [lindex [figure_lines $output] 0]"
    }
    if {![regexp -nocase -- $pattern $errors]} {
        error "$call failed with '[string trim $errors]', which does not match '$pattern'"
    }
    incr ::checks
}

proc case_value {child expression} {
    set value [$child eval [list expr $expression]]
    incr ::checks
    return $value
}

proc case_near {child expression expected tolerance} {
    set value [case_value $child $expression]
    if {abs($value - $expected) > $tolerance} {
        error "$expression is $value, expected $expected within $tolerance"
    }
}

proc case_equal {child expression expected} {
    set value [case_value $child $expression]
    if {$value != $expected} {
        error "$expression is $value, expected exactly $expected"
    }
}

proc case_above {child expression limit} {
    set value [case_value $child $expression]
    if {!($value > $limit)} {
        error "$expression is $value, expected above $limit"
    }
}

proc case_below {child expression limit} {
    set value [case_value $child $expression]
    if {!($value < $limit)} {
        error "$expression is $value, expected below $limit"
    }
}

# ------------------------------------------------------------------------------
#  Cases and known misses
# ------------------------------------------------------------------------------

proc find_cases {folder} {
    set found [glob -nocomplain -types f -directory $folder *.test]
    foreach subfolder [glob -nocomplain -types d -directory $folder *] {
        lappend found {*}[find_cases $subfolder]
    }
    return [lsort $found]
}

proc case_name {path} {
    set relative [string range $path [string length $::cases_folder]+1 end]
    return [file rootname $relative]
}

# Each line holds a case name and the reason it fails.
proc read_misses {path} {
    set misses [dict create]
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "known_misses: '$line' gives no reason"
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

proc run_case {path} {
    set ::checks 0
    set child [interp create]
    foreach command {run fails near equal above below} {
        $child alias $command case_$command $child
    }
    set folder [pwd]
    cd [file dirname $path]
    set failed [catch {
        set channel [open $path r]
        set body [read $channel]
        close $channel
        $child eval $body
        if {$::checks == 0} {
            error "the case checks nothing"
        }
    } message]
    cd $folder
    interp delete $child
    return [list $failed $message]
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

set patterns $argv
if {[llength $patterns] == 0} {
    set patterns {*}
}
if {[catch {read_misses $misses_file} misses]} {
    puts stderr "run.tcl: $misses"
    exit 1
}
set cases  [find_cases $cases_folder]
if {[llength $cases] == 0} {
    puts stderr "run.tcl: no cases under $cases_folder"
    exit 1
}

set counts [dict create PASS 0 FAIL 0 MISS 0]
set names {}
foreach path $cases {
    set name [case_name $path]
    lappend names $name
    set selected 0
    foreach pattern $patterns {
        if {[string match $pattern $name]} {
            set selected 1
        }
    }
    if {!$selected} {
        continue
    }

    set begin [clock milliseconds]
    lassign [run_case $path] failed message
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]

    set note ""
    if {!$failed} {
        set result PASS
        if {[dict exists $misses $name]} {
            set note "  (listed in known_misses but passes)"
        }
    } elseif {[dict exists $misses $name]} {
        set result MISS
        set note "  [dict get $misses $name] / $message"
    } else {
        set result FAIL
        set note "  $message"
    }
    dict incr counts $result
    set note [string map {\n " "} $note]
    puts [format "%-4s  %-44s %6.1f s%s" $result $name $seconds $note]
    flush stdout
}

foreach name [dict keys $misses] {
    if {$name ni $names} {
        puts [format "%-4s  %-44s %6s  %s" FAIL $name - "known_misses names no such case"]
        dict incr counts FAIL
    }
}

puts [format "\n%d passed, %d failed, %d known misses" \
    [dict get $counts PASS] [dict get $counts FAIL] [dict get $counts MISS]]
exit [expr {[dict get $counts FAIL] > 0}]

#!/usr/bin/env tclsh
# ==============================================================================
#  convert.tcl    bitstream against input for whole-modulator benches
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] command_line.tcl]

set usage "convert.tcl -mode sine|dc DATAFILE ?DATAFILE ...?\n       convert.tcl -mode bits -out BITFILE DATAFILE"

set columns        {time v(clk) v(dout) v(dvalid) v(vrefp) v(srcp) v(srcn)}
set decimation     32
set window         [expr {3 * $decimation}]
set minimum_outputs 4
set settle_cycles  64
set level_step     1e-3
set period_spread  0.02

# ------------------------------------------------------------------------------
#  Data file
# ------------------------------------------------------------------------------

# Reads the wrdata table into one list per column, named as in the header.
proc read_table {path} {
    global columns
    if {![file isfile $path]} {
        command_line::fail "data file $path does not exist"
    }
    set channel [open $path r]
    fconfigure $channel -encoding iso8859-1 -translation auto
    set lines [split [read $channel] \n]
    close $channel

    set header [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[lsort $header] ne [lsort $columns]} {
        command_line::fail "$path: header '$header' does not name the columns $columns"
    }

    set number {[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?}
    set row_pattern "^\\s*(?:$number\\s+){[expr {[llength $columns] - 1}]}$number\\s*\$"
    set table [dict create]
    foreach name $header {
        dict set table $name {}
    }
    set line_number 1
    set previous_time -Inf
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp $row_pattern $line]} {
            command_line::fail "$path line $line_number: not a row of [llength $columns] numbers"
        }
        set values [regexp -all -inline {\S+} $line]
        if {[regexp {[eE][+-]?0*[0-9]{3}} $line]} {
            foreach value $values {
                if {![command_line::is_finite $value]} {
                    command_line::fail "$path line $line_number: $value is out of range"
                }
            }
        }
        foreach name $header value $values {
            dict lappend table $name $value
        }
        set time [lindex $values [lsearch -exact $header time]]
        if {$time < $previous_time} {
            command_line::fail "$path line $line_number: time runs backwards"
        }
        set previous_time $time
    }
    if {[llength [dict get $table time]] < 2} {
        command_line::fail "$path holds no data"
    }
    foreach reference [dict get $table v(vrefp)] {
        if {$reference <= 0.0} {
            command_line::fail "$path: v(vrefp) is $reference, not positive"
        }
    }
    return $table
}

# Linear interpolation of one column at a time inside the record
proc value_at {table name time} {
    set times  [dict get $table time]
    set values [dict get $table $name]
    set index [lsearch -sorted -increasing -real -bisect $times $time]
    if {$index < 0 || $time > [lindex $times end]} {
        command_line::fail "time $time lies outside the record"
    }
    set time_before [lindex $times $index]
    if {$time == $time_before || $index == [llength $times] - 1} {
        return [lindex $values $index]
    }
    set time_after  [lindex $times $index+1]
    set value_before [lindex $values $index]
    set value_after  [lindex $values $index+1]
    return [expr {$value_before + ($value_after - $value_before)
                  * ($time - $time_before) / ($time_after - $time_before)}]
}

# ------------------------------------------------------------------------------
#  Clock edges
# ------------------------------------------------------------------------------

# Crossings of v(clk) through v(vrefp)/2, as {rising falling}
proc clock_edges {table} {
    set rising  {}
    set falling {}
    set previous_time  {}
    set previous_level {}
    foreach time [dict get $table time] clock [dict get $table v(clk)] \
            reference [dict get $table v(vrefp)] {
        set level [expr {$clock - 0.5 * $reference}]
        if {$previous_level ne "" && $time > $previous_time} {
            set crossing [expr {$previous_time + ($time - $previous_time)
                                * $previous_level / ($previous_level - $level)}]
            if {$previous_level < 0.0 && $level >= 0.0} {
                lappend rising $crossing
            } elseif {$previous_level >= 0.0 && $level < 0.0} {
                lappend falling $crossing
            }
        }
        set previous_time  $time
        set previous_level $level
    }
    return [list $rising $falling]
}

# ------------------------------------------------------------------------------
#  Cycles
# ------------------------------------------------------------------------------

# Returns the bits of every valid cycle, from the first with DVALID high,
# and the input sampled at the falling edge of each
proc valid_cycles {table path} {
    global period_spread
    lassign [clock_edges $table] rising falling
    set edge_count [llength $rising]
    if {$edge_count < 3} {
        command_line::fail "$path holds $edge_count rising clock edges"
    }

    # Clock period
    set period [expr {([lindex $rising end] - [lindex $rising 0]) / ($edge_count - 1)}]
    for {set k 1} {$k < $edge_count} {incr k} {
        set interval [expr {[lindex $rising $k] - [lindex $rising $k-1]}]
        if {abs($interval - $period) > $period_spread * $period} {
            command_line::fail [format "%s: clock interval of %.4g s before rising edge %d\
                against a period of %.4g s" $path $interval $k $period]
        }
    }

    # Bits, DVALID and input per complete cycle
    set bits    {}
    set inputs  {}
    set first_valid -1
    set falling_index 0
    for {set k 0} {$k < $edge_count - 1} {incr k} {
        set start [lindex $rising $k]
        set end   [lindex $rising $k+1]

        set edges_inside {}
        while {$falling_index < [llength $falling] && [lindex $falling $falling_index] < $end} {
            if {[lindex $falling $falling_index] > $start} {
                lappend edges_inside [lindex $falling $falling_index]
            }
            incr falling_index
        }
        if {[llength $edges_inside] != 1} {
            command_line::fail "$path: clock cycle $k has [llength $edges_inside] falling edges"
        }
        set sample_time [expr {$start + 0.5 * $period}]
        set threshold [expr {0.5 * [value_at $table v(vrefp) $sample_time]}]
        set valid [expr {[value_at $table v(dvalid) $sample_time] > $threshold}]

        if {$first_valid < 0} {
            if {!$valid} {
                continue
            }
            set first_valid $k
        } elseif {!$valid} {
            command_line::fail "$path: DVALID falls in clock cycle $k"
        }

        # DOUT must sit near a rail, because a level in between is no bit.
        set output [value_at $table v(dout) $sample_time]
        if {abs($output - $threshold) < 0.8 * $threshold} {
            command_line::fail [format "%s: DOUT is %.3f V in clock cycle %d, not a logic level" \
                $path $output $k]
        }
        lappend bits [expr {$output > $threshold ? 1 : -1}]

        set input_time [lindex $edges_inside 0]
        lappend inputs [expr {([value_at $table v(srcp) $input_time]
                               - [value_at $table v(srcn) $input_time])
                              / [value_at $table v(vrefp) $input_time]}]
    }
    if {$first_valid < 0} {
        command_line::fail "$path: DVALID is never high"
    }
    return [list $bits $inputs]
}

# Returns the paired sequences {bits inputs} of the valid cycles: the bit of
# cycle k + 1 against the input sampled at the falling edge of cycle k.
proc paired_cycles {table path} {
    lassign [valid_cycles $table $path] bits inputs
    return [list [lrange $bits 1 end] [lrange $inputs 0 end-1]]
}

# ------------------------------------------------------------------------------
#  Decimation
# ------------------------------------------------------------------------------

# Sinc3 by 32, unit DC gain. Output m covers the window of samples
# first + 32 m to first + 32 m + 95 and ends inside first + count.
proc sinc3 {samples first count} {
    global decimation window
    set boxcar [lrepeat $decimation 1]
    set taps $boxcar
    foreach pass {2 3} {
        set wider [lrepeat [expr {[llength $taps] + $decimation - 1}] 0]
        for {set i 0} {$i < [llength $taps]} {incr i} {
            for {set j 0} {$j < $decimation} {incr j} {
                lset wider [expr {$i + $j}] [expr {[lindex $wider $i+$j] + [lindex $taps $i]}]
            }
        }
        set taps $wider
    }
    set gain [expr {double($decimation ** 3)}]

    set outputs {}
    for {set base $first} {$base + $window <= $first + $count} {incr base $decimation} {
        set sum 0.0
        set last [expr {$base + $window - 1}]
        for {set t 0} {$t < [llength $taps]} {incr t} {
            set sum [expr {$sum + [lindex $taps $t] * [lindex $samples $last-$t]}]
        }
        lappend outputs [expr {$sum / $gain}]
    }
    return $outputs
}

proc mean {values first count} {
    set sum 0.0
    foreach value [lrange $values $first [expr {$first + $count - 1}]] {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / $count}]
}

# ------------------------------------------------------------------------------
#  Modes
# ------------------------------------------------------------------------------

# Each record is a list {bits inputs path}, decimated on its own, because
# records from separate runs do not join.
proc sine_figures {records} {
    global minimum_outputs
    set count 0
    set decimated_bits   {}
    set decimated_inputs {}
    foreach record $records {
        lassign $record bits inputs path
        set cycles [llength $bits]
        lappend decimated_bits   {*}[sinc3 $bits 0 $cycles]
        lappend decimated_inputs {*}[sinc3 $inputs 0 $cycles]
        incr count $cycles
    }
    if {[llength $decimated_bits] < $minimum_outputs} {
        command_line::fail "[join [lmap record $records {lindex $record 2}] {, }] give\
            [llength $decimated_bits] decimated outputs from $count cycles,\
            $minimum_outputs are needed"
    }
    set sum 0.0
    foreach bit $decimated_bits input $decimated_inputs {
        set sum [expr {$sum + ($bit - $input) ** 2}]
    }
    set rms [expr {sqrt($sum / [llength $decimated_bits])}]
    return [list sine_error_pct %.4f [expr {100.0 * $rms}] sine_cycles %d $count]
}

# Each record is a list {bits inputs path}. The two levels may come from one
# record or one from each of two.
proc dc_figures {records} {
    global minimum_outputs settle_cycles level_step

    # Split at each level change
    set pieces {}
    foreach record $records {
        lassign $record bits inputs path
        set starts {0}
        for {set i 1} {$i < [llength $inputs]} {incr i} {
            if {abs([lindex $inputs $i] - [lindex $inputs $i-1]) > $level_step} {
                lappend starts $i
            }
        }
        lappend starts [llength $inputs]
        foreach start [lrange $starts 0 end-1] end [lrange $starts 1 end] {
            lappend pieces [list $bits $inputs $path $start $end]
        }
    }
    if {[llength $pieces] != 2} {
        set names [join [lmap record $records {lindex $record 2}] {, }]
        command_line::fail "$names: the input holds [llength $pieces] level(s) after DVALID, 2 are needed"
    }

    # Each level after settling
    set levels {}
    foreach piece $pieces {
        lassign $piece bits inputs path start end
        set first [expr {$start + $settle_cycles}]
        set count [expr {$end - $first}]
        set decimated_bits   [sinc3 $bits $first [expr {max($count, 0)}]]
        set decimated_inputs [sinc3 $inputs $first [expr {max($count, 0)}]]
        if {[llength $decimated_bits] < $minimum_outputs} {
            command_line::fail "$path: the level from cycle $start gives\
                [llength $decimated_bits] decimated outputs, $minimum_outputs are needed"
        }
        set worst 0.0
        foreach bit $decimated_bits input $decimated_inputs {
            set worst [expr {max($worst, abs($bit - $input))}]
        }
        set level [mean $inputs $first $count]
        lappend levels [list $level $worst [expr {[mean $bits $first $count] - $level}] $count]
    }
    set levels [lsort -real -index 0 $levels]
    lassign $levels low high

    return [list \
        dc_error_pct           %.4f [expr {100.0 * max([lindex $low 1], [lindex $high 1])}] \
        dc_mean_error_low_pct  %.4f [expr {100.0 * [lindex $low 2]}] \
        dc_mean_error_high_pct %.4f [expr {100.0 * [lindex $high 2]}] \
        dc_level_low           %.5f [lindex $low 0] \
        dc_level_high          %.5f [lindex $high 0] \
        dc_cycles              %d   [expr {min([lindex $low 3], [lindex $high 3])}]]
}

# Every bit from DVALID on, written as 0 and 1, 64 a line. The first bit
# is kept, because a run from reset is compared bit for bit.
proc bits_figures {path out} {
    lassign [valid_cycles [read_table $path] $path] bits inputs
    set channel [open $out w]
    puts $channel "# DOUT from DVALID, $path"
    for {set first 0} {$first < [llength $bits]} {incr first 64} {
        puts $channel [string map {-1 0} [join [lrange $bits $first [expr {$first + 63}]] ""]]
    }
    close $channel
    return [list \
        bits     %d   [llength $bits] \
        mean     %.6f [mean $bits 0 [llength $bits]] \
        dc_level %.5f [mean $inputs 0 [llength $inputs]]]
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

command_line::main {
    lassign [command_line::parse $argv {-mode {} -out none} $usage] options positional
    set mode [dict get $options -mode]
    if {$mode ni {sine dc bits}} {
        command_line::fail "-mode must be sine, dc or bits, not '$mode'\nusage: $usage"
    }
    if {[llength $positional] < 1} {
        command_line::fail "expected a data file\nusage: $usage"
    }
    if {$mode eq "bits"} {
        if {[llength $positional] != 1 || [dict get $options -out] eq "none"} {
            command_line::fail "-mode bits takes -out BITFILE and one data file\nusage: $usage"
        }
        command_line::print_figures [bits_figures [lindex $positional 0] [dict get $options -out]]
    } else {
        if {[llength [lsort -unique $positional]] != [llength $positional]} {
            command_line::fail "a data file is given twice\nusage: $usage"
        }
        set records {}
        foreach path $positional {
            lassign [paired_cycles [read_table $path] $path] bits inputs
            lappend records [list $bits $inputs $path]
        }
        command_line::print_figures [${mode}_figures $records]
    }
}

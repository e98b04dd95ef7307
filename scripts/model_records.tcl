#!/usr/bin/env tclsh
# ==============================================================================
#  model_records.tcl    long model sweeps with one corner's parameters
# ==============================================================================

package require Tcl 8.6
package require math::fourier

set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder command_line.tcl]
source [file join $script_folder model.tcl]

set usage "model_records.tcl -params TONE.params -out FOLDER ?-sweeps 1?"

set fft_points  65536
set settle_bits 4096
set sample_rate 3.2e6
set tone_bin    63

# ------------------------------------------------------------------------------
#  Tables
# ------------------------------------------------------------------------------

proc write_table {path header rows} {
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join $row "  "]
    }
    close $channel
}

# Hann spectrum of the last FFT_POINTS bits in dBFS, where a full-scale sine
# on a bin reads 0 dBFS in its peak bin
proc spectrum {path} {
    global fft_points sample_rate
    set bits [lrange [bitstream::read $path] end-[expr {$fft_points - 1}] end]
    set windowed {}
    set n 0
    foreach bit $bits {
        lappend windowed [expr {$bit * (0.5 - 0.5 * cos(2.0 * 3.141592653589793 * $n / $fft_points))}]
        incr n
    }
    set full_scale [expr {($fft_points / 4.0) ** 2}]
    set rows {}
    set bin 0
    foreach value [lrange [math::fourier::dft $windowed] 0 [expr {$fft_points / 2}]] {
        lassign $value real imaginary
        set power [expr {($real * $real + $imaginary * $imaginary) / $full_scale}]
        if {$bin > 0} {
            lappend rows [list [format %.2f [expr {$bin * $sample_rate / $fft_points}]] \
                [format %.2f [expr {10.0 * log10($power + 1e-30)}]]]
        }
        incr bin
    }
    return $rows
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

command_line::main {
    lassign [command_line::parse $argv {-params {} -out {} -sweeps 1} $usage] options positional
    if {[llength $positional] != 0} {
        command_line::fail "unexpected arguments: $positional\nusage: $usage"
    }
    set folder [file normalize [dict get $options -out]]
    file mkdir $folder
    set runs [file join $folder runs]

    # Parameters of the corner, as the sndr bench wrote them
    set base [dict create]
    set channel [open [dict get $options -params] r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+)\s+(\S+)$} $line -> name value]} {
            dict set base $name $value
        }
    }
    close $channel
    if {![dict exists $base a1] || ![dict exists $base charge_points]} {
        command_line::fail "[dict get $options -params] is not a parameter file of the sndr bench"
    }
    dict set base bits [expr {$settle_bits + $fft_points}]
    dict set base fft_points $fft_points
    dict unset base input_dc

    # Spectrum at -6 dBFS alone, without the sweeps
    if {![dict get $options -sweeps]} {
        set bits [model::run $runs amplitude_minus6 [dict replace $base sine_dbfs -6 sine_bin $tone_bin]]
        set result [model::sndr $bits]
        write_table [file join $folder spectrum_minus6.txt] "frequency_hz  level_dbfs" [spectrum $bits]
        command_line::print_figures [list sndr_db %.2f [dict get $result sndr_db]]
        return
    }

    # Amplitude sweep at bin 63
    set rows {}
    for {set level -80} {$level <= 0} {incr level 2} {
        set name [string map {- minus} amplitude_$level]
        set bits [model::run $runs $name [dict replace $base sine_dbfs $level sine_bin $tone_bin]]
        set result [model::sndr $bits]
        lappend rows [list $level [dict get $result sndr_db] [dict get $result signal_dbfs]]
        if {$level == -6} {
            write_table [file join $folder spectrum_minus6.txt] "frequency_hz  level_dbfs" [spectrum $bits]
        }
    }
    write_table [file join $folder sndr_amplitude.txt] "input_dbfs  sndr_db  signal_dbfs" $rows
    set amplitude_rows $rows

    # Frequency sweep at -6 dBFS over odd bins from 1 kHz to 4.7 kHz
    set rows {}
    for {set bin 21} {$bin <= 95} {incr bin 4} {
        set bits [model::run $runs frequency_$bin [dict replace $base sine_dbfs -6 sine_bin $bin]]
        set result [model::sndr $bits]
        lappend rows [list $bin [format %.1f [expr {$bin * $sample_rate / $fft_points}]] \
            [dict get $result sndr_db]]
    }
    write_table [file join $folder sndr_frequency.txt] "bin  frequency_hz  sndr_db" $rows
    set frequency_rows $rows

    # DC linearity, mean of 65536 bits after settling
    set rows {}
    set worst 0.0
    for {set step -90} {$step <= 90} {incr step 2} {
        set level [expr {$step / 100.0}]
        set bits [model::run $runs dc_$step [dict replace $base sine_dbfs -400 input_dc $level]]
        set mean [model::mean $bits $fft_points]
        set error [expr {$mean - $level}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
        lappend rows [list [format %.2f $level] [format %.6f $mean] [format %.6f $error]]
    }
    write_table [file join $folder dc_linearity.txt] "input  mean  error" $rows

    # Summary
    set peak {-100 -100}
    foreach row $amplitude_rows {
        if {[lindex $row 1] > [lindex $peak 1]} {
            set peak [lrange $row 0 1]
        }
    }
    set low  [lindex [lsort -real -index 2 $frequency_rows] 0]
    set high [lindex [lsort -real -index 2 $frequency_rows] end]
    command_line::print_figures [list \
        peak_sndr_db          %.2f [lindex $peak 1] \
        peak_dbfs             %.0f [lindex $peak 0] \
        sndr_min_freq_db      %.2f [lindex $low 2] \
        sndr_min_freq_hz      %.1f [lindex $low 1] \
        sndr_max_freq_db      %.2f [lindex $high 2] \
        sndr_max_freq_hz      %.1f [lindex $high 1] \
        dc_worst_error_pct    %.4f [expr {100.0 * $worst}]]
}

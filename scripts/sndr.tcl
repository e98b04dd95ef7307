#!/usr/bin/env tclsh
# ==============================================================================
#  sndr.tcl    in-band SNDR of a bitstream by Hann FFT
# ==============================================================================

package require Tcl 8.6
package require math::fourier

set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder command_line.tcl]
source [file join $script_folder bitstream.tcl]

set usage "sndr.tcl BITFILE ?-fs 3.2e6? ?-band 10e3? ?-points 65536?"

# Bins 0 to 2 carry the Hann DC lobe. A tone off the bin grid spreads over
# about two bins each side, so the signal takes three. Its side lobes beyond
# those still hold about -40 dB, so a test tone must sit on a bin.
set first_bin  3
set lobe_bins  3

# ------------------------------------------------------------------------------
#  Spectrum
# ------------------------------------------------------------------------------

proc hann_power_spectrum {samples last_bin} {
    set count [llength $samples]
    set windowed {}
    set window_energy 0.0
    set n 0
    foreach sample $samples {
        set weight [expr {0.5 - 0.5 * cos(2.0 * 3.141592653589793 * $n / $count)}]
        lappend windowed [expr {$sample * $weight}]
        set window_energy [expr {$window_energy + $weight * $weight}]
        incr n
    }

    set powers {}
    foreach bin [lrange [math::fourier::dft $windowed] 0 $last_bin] {
        lassign $bin real imaginary
        lappend powers [expr {$real * $real + $imaginary * $imaginary}]
    }
    return [list $powers $window_energy]
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

command_line::main {
    lassign [command_line::parse $argv {-fs 3.2e6 -band 10e3 -points 65536} $usage] \
        options positional
    if {[llength $positional] != 1} {
        command_line::fail "expected one bitstream file\nusage: $usage"
    }
    set path [lindex $positional 0]

    # Options
    set sample_rate [command_line::positive_real [dict get $options -fs] "-fs"]
    set band        [command_line::positive_real [dict get $options -band] "-band"]
    set points      [command_line::positive_integer [dict get $options -points] "-points"]
    if {$points < 64 || ($points & ($points - 1)) != 0} {
        command_line::fail "-points must be a power of two of at least 64, not $points"
    }
    if {2.0 * $band >= $sample_rate} {
        command_line::fail "-band [dict get $options -band] is not below half of -fs [dict get $options -fs]"
    }
    set last_bin [expr {int(floor($band * $points / $sample_rate + 1e-9))}]
    if {$last_bin < $first_bin + 2 * $lobe_bins + 1} {
        command_line::fail "the band holds only bins up to $last_bin at $points points"
    }

    # Bits
    set bits [bitstream::read $path]
    set available [llength $bits]
    if {$available < $points} {
        command_line::fail "$path holds $available bits, $points are needed"
    }
    set bits [lrange $bits end-[expr {$points - 1}] end]

    # Spectrum
    lassign [hann_power_spectrum $bits $last_bin] powers window_energy

    # Signal and noise
    set signal_bin $first_bin
    for {set bin $first_bin} {$bin <= $last_bin} {incr bin} {
        if {[lindex $powers $bin] > [lindex $powers $signal_bin]} {
            set signal_bin $bin
        }
    }
    set signal_power 0.0
    set noise_power  0.0
    for {set bin $first_bin} {$bin <= $last_bin} {incr bin} {
        if {abs($bin - $signal_bin) <= $lobe_bins} {
            set signal_power [expr {$signal_power + [lindex $powers $bin]}]
        } else {
            set noise_power [expr {$noise_power + [lindex $powers $bin]}]
        }
    }
    if {$signal_power <= 0.0} {
        command_line::fail "$path has no signal in the band"
    }
    # Below 200 dB the noise is rounding in the FFT, not in the bits.
    if {$noise_power <= 1e-20 * $signal_power} {
        command_line::fail "$path has no noise or distortion in the band, so SNDR is not defined"
    }

    # A full-scale sine has a peak of 1 and a mean square of 1/2.
    set mean_square [expr {2.0 * $signal_power / ($points * $window_energy)}]
    command_line::print_figures [list \
        sndr_db     %.3f [expr {10.0 * log10($signal_power / $noise_power)}] \
        signal_bin  %d   $signal_bin \
        signal_dbfs %.3f [expr {10.0 * log10($mean_square / 0.5)}]]
}

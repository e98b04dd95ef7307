# ==============================================================================
#  trim_procedure.tcl    production offset trim search
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] bitstream.tcl]

namespace eval ::trim {
    variable magnitude_bits {16 8 4 2 1}
}

# Signed code from TRIM[5] and the magnitude TRIM[4:0]
proc ::trim::code {sign magnitude} {
    expr {$sign ? -$magnitude : $magnitude}
}

# Binary search of the magnitude with the input shorted. The measure command
# is called with a sign and a magnitude and returns the residual offset as a
# signed whole number of counts, so zero means no measurable offset. A
# positive count asks for a negative code (TRIM[5] set), which moves the
# input-referred offset down. Returns a dict of sign and magnitude.
proc ::trim::search {measure} {
    variable magnitude_bits
    set untrimmed [{*}$measure 0 0]
    if {$untrimmed == 0} {
        return [dict create sign 0 magnitude 0]
    }
    set sign [expr {$untrimmed > 0}]

    # A count of zero keeps the weight, because the residual is then within
    # one count of zero on either side.
    set magnitude 0
    foreach bit $magnitude_bits {
        set trial [expr {$magnitude | $bit}]
        set count [{*}$measure $sign $trial]
        if {$count == 0 || ($count > 0) == ($untrimmed > 0)} {
            set magnitude $trial
        }
    }
    return [dict create sign $sign magnitude $magnitude]
}

# ------------------------------------------------------------------------------
#  Counts
# ------------------------------------------------------------------------------

# Ones among the first WINDOW bits of a bit file, less half the window, so
# zero means no measurable offset. One more one is one less zero, so a count
# is 2/WINDOW of full scale. Bits after the window are ignored.
proc ::trim::count {path window} {
    if {$window <= 0 || $window % 2} {
        command_line::fail "the window must be a positive even number of bits, not $window"
    }
    set bits [bitstream::read $path]
    if {[llength $bits] < $window} {
        command_line::fail "$path holds [llength $bits] bits, fewer than the window of $window"
    }
    set ones [llength [lsearch -all -exact [lrange $bits 0 [expr {$window - 1}]] 1]]
    return [expr {$ones - $window / 2}]
}

# Input-referred size of one count, in the unit of the full scale
proc ::trim::count_step {window fullscale} {
    expr {2.0 * $fullscale / $window}
}

# ==============================================================================
#  bitstream.tcl    reader for 0/1 bitstream text files
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] command_line.tcl]

namespace eval ::bitstream {}

# Returns the bits as +1 and -1. Lines that start with # are comments,
# whitespace is ignored and any other character is an error.
proc ::bitstream::read {path} {
    if {![file isfile $path]} {
        command_line::fail "bitstream file $path does not exist"
    }
    set channel [open $path r]
    fconfigure $channel -encoding iso8859-1 -translation auto
    set text [::read $channel]
    close $channel

    set bits {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string index $line 0] eq "#"} {
            continue
        }
        set digits [regsub -all {[ \t\r\f\v]} $line ""]
        if {[regexp {[^01]} $digits bad]} {
            if {[string is print $bad]} {
                set shown '$bad'
            } else {
                set shown [format "byte 0x%02x" [scan $bad %c]]
            }
            command_line::fail "$path line $line_number: $shown is not a bit"
        }
        append bits [string map {0 "-1 " 1 "1 "} $digits]
    }
    return $bits
}

# ==============================================================================
#  search_probe.tcl    records the codes that trim::search measures
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] \
    .. .. .. scripts trim_procedure.tcl]

# Counts of the positive_offset case, one per code
set counts {0 23 -16 -3 -8 10 -12 4 -14 0 -15 -1}
set asked {}

proc measure {sign magnitude} {
    global counts asked
    set code [trim::code $sign $magnitude]
    lappend asked $code
    return [dict get $counts $code]
}

set choice [trim::search measure]
puts "measurements = [llength $asked]"
set i 0
foreach code $asked {
    puts "code_[incr i] = $code"
}
puts "chosen = [trim::code [dict get $choice sign] [dict get $choice magnitude]]"

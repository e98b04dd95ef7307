# ==============================================================================
#  counter_probe.tcl    trim::search against a synthetic counter
# ==============================================================================
#
# counter_probe.tcl OFFSET_MV "W1 W2 W4 W8 W16" WINDOW FULLSCALE_MV
# The counter rounds the linear residual to whole counts of 2/WINDOW of full
# scale, as a window of that length would read it without loop state or noise.

source [file join [file dirname [file normalize [info script]]] \
    .. .. .. scripts trim_procedure.tcl]

lassign $argv offset weights window fullscale
set asked 0

proc residual {sign magnitude} {
    global offset weights
    set shift 0.0
    foreach weight $weights bit {1 2 4 8 16} {
        if {$magnitude & $bit} {
            set shift [expr {$shift + $weight}]
        }
    }
    expr {$sign ? $offset - $shift : $offset + $shift}
}

proc measure {sign magnitude} {
    global window fullscale asked
    incr asked
    expr {round([residual $sign $magnitude] / [trim::count_step $window $fullscale])}
}

set choice [trim::search measure]
set sign      [dict get $choice sign]
set magnitude [dict get $choice magnitude]
puts "code = [trim::code $sign $magnitude]"
puts "sign = $sign"
puts "word = [expr {32*$sign + $magnitude}]"
puts "residual_mv = [residual $sign $magnitude]"
puts "measurements = $asked"

# ==============================================================================
#  int1.tcl    first-integrator layout for Magic
# ==============================================================================

file mkdir build/layout
set out build/layout

# ---------------------------------------------------------------- capacitor array
# One row a line, top row first. Every entry is a 250 fF MIM unit.
set placement {
    DM DM DM DM DM DM DM DM DM
    DM DM DM IP IN IP DM DM DM
    DM IN DM IN IP IN IP DM DM
    DM IP IN SN IN IP IN IP DM
    DM IN IP SP FX SP IP IN DM
    DM IP IN SN FX SN IN IP DM
    DM IN IP SP FX SP IP IN DM
    DM IP IN IP IN SN IN IP DM
    DM DM IP IN IP IN DM IN DM
    DM DM DM IP IN IP DM DM DM
    DM DM DM DM DM DM DM DM DM
}
set columns 9

# unit kind: instance prefix, top-plate net, bottom-plate net
set kinds {
    SP {CsP   TOPP BOTP}
    SN {CsN   TOPN BOTN}
    IP {CiP   SUMP V1P}
    IN {CiN   SUMN V1N}
    FX {Cfix  V1P  V1N}
    DM {dummy VSSA VSSA}
}
set nets {SUMP V1P TOPP BOTP VSSA BOTN TOPN V1N SUMN}

# Generator cell, from its lower-left corner: the metal4 top plate starts at
# x 0.395 and the metal4 strip on the bottom plate at x 12.39. Stubs overlap
# them by about 1 um.
set top_plate_end   1.4
set bottom_tap_x    12.39
set top_stub_y      8.0
set bottom_stub_y   3.0

set row_gap       1.5
set channel_edge  1.5
set track_width   0.5
set track_pitch   1.0
set bus_width     0.8
set bus_pitch     1.6

proc um {args} {
    set values {}
    foreach value $args {lappend values [format %.3fum $value]}
    return $values
}

proc paint_box {layer x0 y0 x1 y1} {
    box values {*}[um $x0 $y0 $x1 $y1]
    paint $layer
}

# Magic's via3 carries its own metal, and the rules want metal3 and metal4
# beyond it, so every via is inset 0.05 um inside the crossing.
proc paint_via {x0 y0 x1 y1} {
    paint_box via3 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}

load int1_capacitors
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 probe w 11.03 l 11.03
select cell probe
# box size is in Magic's internal unit of 5 nm
lassign [box size] unit_width unit_height
set unit_width  [expr {$unit_width * 0.005}]
set unit_height [expr {$unit_height * 0.005}]
delete

set rows [expr {[llength $placement] / $columns}]

# Tracks of each channel
# Channel c lies left of column c and carries the top plates of column c and
# the bottom plates of column c - 1. Every channel carries VSSA, which sits
# between the P and N tracks in net order and shields the two sides.
for {set channel 0} {$channel <= $columns} {incr channel} {
    set wanted VSSA
    for {set row 0} {$row < $rows} {incr row} {
        if {$channel < $columns} {
            set kind [lindex $placement [expr {$row * $columns + $channel}]]
            lappend wanted [lindex [dict get $kinds $kind] 1]
        }
        if {$channel > 0} {
            set kind [lindex $placement [expr {$row * $columns + $channel - 1}]]
            lappend wanted [lindex [dict get $kinds $kind] 2]
        }
    }
    set channel_nets($channel) {}
    foreach net $nets {
        if {$net in $wanted} {lappend channel_nets($channel) $net}
    }
}

set x 0.0
for {set channel 0} {$channel <= $columns} {incr channel} {
    set x [expr {$x + $channel_edge}]
    foreach net $channel_nets($channel) {
        set track($channel,$net) $x
        set x [expr {$x + $track_pitch}]
    }
    set x [expr {$x - $track_pitch + $track_width + $channel_edge}]
    set column_x($channel) $x
    set x [expr {$x + $unit_width}]
}
set array_width [expr {$column_x($columns) - $unit_width}]

# Units and their stubs
set row_pitch [expr {$unit_height + $row_gap}]
set half [expr {$track_width / 2}]
set index 0
foreach kind $placement {
    set row    [expr {$index / $columns}]
    set column [expr {$index % $columns}]
    incr index
    lassign [dict get $kinds $kind] prefix top bottom
    set number [incr count($prefix)]
    set x0 $column_x($column)
    set y0 [expr {($rows - 1 - $row) * $row_pitch}]

    box values {*}[um $x0 $y0 $x0 $y0]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 [format %s_%02d $prefix $number] \
        w 11.03 l 11.03

    set y [expr {$y0 + $top_stub_y}]
    set xt $track($column,$top)
    paint_box metal4 $xt [expr {$y - $half}] [expr {$x0 + $top_plate_end}] [expr {$y + $half}]
    paint_via $xt [expr {$y - $half}] [expr {$xt + $track_width}] [expr {$y + $half}]

    set y [expr {$y0 + $bottom_stub_y}]
    set xt $track([expr {$column + 1}],$bottom)
    paint_box metal4 [expr {$x0 + $bottom_tap_x}] [expr {$y - $half}] \
        [expr {$xt + $track_width}] [expr {$y + $half}]
    paint_via $xt [expr {$y - $half}] [expr {$xt + $track_width}] [expr {$y + $half}]
}
set array_height [expr {$rows * $row_pitch - $row_gap}]

# Buses and ports above the array
set bus_y [expr {$array_height + 2.0}]
set port_index 0
foreach net $nets {
    set left  $array_width
    set right 0.0
    foreach name [array names track *,$net] {
        set xt $track($name)
        paint_box metal3 $xt 0 [expr {$xt + $track_width}] [expr {$bus_y + $bus_width}]
        paint_via $xt $bus_y [expr {$xt + $track_width}] [expr {$bus_y + $bus_width}]
        set left  [expr {min($left, $xt)}]
        set right [expr {max($right, $xt + $track_width)}]
    }
    paint_box metal4 $left $bus_y $right [expr {$bus_y + $bus_width}]
    box values {*}[um $left $bus_y [expr {$left + $bus_width}] [expr {$bus_y + $bus_width}]]
    label $net FreeSans 0.5um 0 0 0 c metal4
    port make [incr port_index]
    set bus_y [expr {$bus_y + $bus_pitch}]
}

# ---------------------------------------------------------------- top cell
load int1
box values 0 0 0 0
getcell int1_capacitors
identify capacitors

# ---------------------------------------------------------------- checks
load int1_capacitors
select top cell
drc check
drc catchup
set drc_errors [drc list count total]
puts "int1_capacitors DRC count: $drc_errors"

extract path $out
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -p $out -o $out/int1_capacitors.spice

load int1
gds write $out/int1.gds
if {$drc_errors > 0} {exit 1}
quit -noprompt

# ==============================================================================
#  int1.tcl    first-integrator layout for Magic
# ==============================================================================

file mkdir build/layout
set out build/layout

# Drawing helpers, in um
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

# ==============================================================================
#  Capacitor array
# ==============================================================================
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
# Track and bus order. SHIELD is a second VSSA track, joined to VSSA above the
# rows.
set nets {V1P BOTP VSSA SUMP TOPP TOPN SUMN SHIELD BOTN V1N}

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
set track_pitch   1.5
set bus_width     0.8
set bus_pitch     1.6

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
# the bottom plates of column c - 1. The summing and top-plate tracks sit
# in the middle between the VSSA and SHIELD tracks, so none of them runs
# beside a driven net. Wiring beside a summing node adds to Ci1 or Cs1 and
# upsets their ratio, 0.1 % for every 5 fF on Ci1.
for {set channel 0} {$channel <= $columns} {incr channel} {
    set wanted {VSSA SHIELD}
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
    set bus($net) [list $right $bus_y]
    box values {*}[um $left $bus_y [expr {$left + $bus_width}] [expr {$bus_y + $bus_width}]]
    label $net FreeSans 0.5um 0 0 0 c metal4
    port make [incr port_index]
    set bus_y [expr {$bus_y + $bus_pitch}]
}

# ==============================================================================
#  Top cell
# ==============================================================================
set array_nets $nets
load int1_capacitors
select top cell
lassign [box values] child_x0 child_y0 child_x1 child_y1

load int1
box values 0 0 0 0
getcell int1_capacitors
identify capacitors
select cell capacitors
lassign [box values] parent_x0 parent_y0 parent_x1 parent_y1
select clear
# box values are in Magic's internal unit of 5 nm
set array_x     [expr {($parent_x0 - $child_x0) * 0.005}]
set array_y     [expr {($parent_y0 - $child_y0) * 0.005}]
set array_right [expr {$parent_x1 * 0.005}]
set array_top   [expr {$parent_y1 * 0.005 + 3.0}]

# ==============================================================================
#  Device rows
# ==============================================================================
# Every device is a kit generator cell. The rows stand above the array, each
# over a channel of horizontal metal3 tracks, one a net. Drains and sources
# drop metal2 stubs into the channel below their row, gates and guard rings
# rise into the channel above, and a capacitor does the same on metal4 with
# its bottom and top plate. Nets that use more than one channel, the ports
# and the array's nets join on vertical metal4 spines right of the rows.

set device_gap     2.0
set channel_margin 1.5
set wire_pitch     1.0
set wire_width     0.5
set spine_margin   4.0

set mos_options {topc 1 botc 0 viagt 100 guard 1}

# row: list of devices, each {instance generator parameters nets}
# MOS nets are {drain gate source body}, capacitor nets {top bottom}.
set rows {}
set row_blocks {}

proc add_row {block row} {
    global rows row_blocks
    lappend rows $row
    lappend row_blocks $block
}

proc mos {instance size nets} {
    lassign $size generator w l nf
    if {$nf eq ""} {set nf 1}
    # the generator's w is that of one finger
    return [list $instance $generator [list w [expr {double($w) / $nf}] l $l nf $nf] $nets]
}

proc mim {instance w l nets} {
    return [list $instance cap_mim_m3_1 [list w $w l $l] $nets]
}

# Transmission gate: nfet on EN, pfet on ENB, bodies on the analog rails
proc tgate {instance sizes a b en enb} {
    lassign $sizes nfet pfet
    return [list [mos ${instance}_n $nfet [list $a $en $b VSSA]] \
                 [mos ${instance}_p $pfet [list $b $enb $a VDDA]]]
}

# Contacts of a generated cell, read back from its .mag in um about the
# cell's origin, once for each cell
proc cell_shapes {cell} {
    global shapes_of out
    if {[info exists shapes_of($cell)]} {return $shapes_of($cell)}
    file mkdir $out/devices
    set path $out/devices/$cell.mag
    load $cell
    save $path
    load int1
    set shapes [dict create]
    set layer ""
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            if {$layer eq "checkpaint"} continue
            dict lappend shapes $layer [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] \
                                            [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
        } elseif {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            dict set shapes fixed [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] \
                                        [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
        }
    }
    close $channel
    set extent {1e9 1e9 -1e9 -1e9}
    dict for {layer rectangles} $shapes {
        if {$layer eq "fixed"} continue
        foreach rectangle $rectangles {
            lassign $rectangle x0 y0 x1 y1
            lassign $extent ex0 ey0 ex1 ey1
            set extent [list [expr {min($ex0, $x0)}] [expr {min($ey0, $y0)}] \
                             [expr {max($ex1, $x1)}] [expr {max($ey1, $y1)}]]
        }
    }
    dict set shapes extent $extent
    set shapes_of($cell) $shapes
    return $shapes
}

# Place one row with its lower edge at y, from x 0. Returns the row's top.
# Every terminal becomes a stub {net layer x0 x1 y} in stubs_up or
# stubs_down, where y is the stub's end on the device.
proc place_row {row y} {
    global device_gap mos_options stubs_up stubs_down row_right
    set x 0.0
    set top $y
    set stubs_up {}
    set stubs_down {}
    foreach device $row {
        lassign $device instance generator parameters nets
        box values {*}[um $x $y $x $y]
        if {$generator eq "cap_mim_m3_1"} {
            magic::gencell sky130::sky130_fd_pr__$generator $instance {*}$parameters
        } else {
            magic::gencell sky130::sky130_fd_pr__$generator $instance {*}$parameters {*}$mos_options
        }
        set shapes [cell_shapes [instance list celldef $instance]]
        lassign [dict get $shapes fixed] fx0 fy0
        set ox [expr {$x - $fx0}]
        set oy [expr {$y - $fy0}]
        lassign [dict get $shapes extent] ex0 ey0 ex1 ey1
        set x [expr {$ox + $ex1 + $device_gap}]
        set top [expr {max($top, $oy + $ey1)}]

        if {$generator eq "cap_mim_m3_1"} {
            lassign $nets top_net bottom_net
            lassign [lindex [dict get $shapes mimcapcontact] 0] x0 y0 x1 y1
            set xc [expr {$ox + ($x0 + $x1) / 2}]
            lappend stubs_up [list $top_net metal4 [expr {$xc - 0.25}] [expr {$xc + 0.25}] \
                                  [expr {$oy + $y1 - 0.3}]]
            lassign [lindex [dict get $shapes via3] 0] x0 y0 x1 y1
            set xc [expr {$ox + ($x0 + $x1) / 2}]
            lappend stubs_down [list $bottom_net metal4 [expr {$xc - 0.25}] [expr {$xc + 0.25}] \
                                    [expr {$oy + $y0 + 0.3}]]
            continue
        }

        # With gate contacts on top only, the lowest contacts are the drain
        # and source stripes and the highest the top of the guard ring.
        lassign $nets drain gate source body
        set contacts [dict get $shapes viali]
        set levels [lsort -real -unique [lmap contact $contacts {lindex $contact 1}]]
        set stripes {}
        set gates {}
        set ring {}
        foreach contact $contacts {
            set level [lindex $contact 1]
            if {$level == [lindex $levels 0]} {
                lappend stripes $contact
            } elseif {$level == [lindex $levels end]} {
                lappend ring $contact
            } else {
                lappend gates $contact
            }
        }

        # drains and sources alternate along the device
        set index 0
        foreach stripe [lsort -real -index 0 $stripes] {
            lassign $stripe x0 y0 x1 y1
            set xc [expr {$ox + ($x0 + $x1) / 2}]
            set yb [expr {$oy + $y0 - 0.02}]
            paint_box metal1 [expr {$xc - 0.13}] [expr {$yb - 0.04}] [expr {$xc + 0.13}] [expr {$yb + 0.30}]
            paint_box via1 [expr {$xc - 0.13}] $yb [expr {$xc + 0.13}] [expr {$yb + 0.26}]
            set net [expr {$index % 2 ? $source : $drain}]
            lappend stubs_down [list $net metal2 [expr {$xc - 0.15}] [expr {$xc + 0.15}] \
                                    [expr {$yb + 0.31}]]
            incr index
        }

        # gate pads joined on metal1, rising from the last finger
        set gates [lsort -real -index 0 $gates]
        lassign [lindex $gates 0] gx0 gy0
        lassign [lindex $gates end] - - gx1 gy1
        paint_box metal1 [expr {$ox + $gx0 - 0.06}] [expr {$oy + $gy0 - 0.03}] \
            [expr {$ox + $gx1 + 0.06}] [expr {$oy + $gy1 + 0.03}]
        lassign [lindex $gates end] x0 y0 x1 y1
        set xc [expr {$ox + ($x0 + $x1) / 2}]
        set yb [expr {$oy + $y0 - 0.03}]
        paint_box metal1 [expr {$xc - 0.17}] $yb [expr {$xc + 0.17}] [expr {$yb + 0.26}]
        paint_box via1 [expr {$xc - 0.13}] $yb [expr {$xc + 0.13}] [expr {$yb + 0.26}]
        lappend stubs_up [list $gate metal2 [expr {$xc - 0.15}] [expr {$xc + 0.15}] \
                              [expr {$yb - 0.05}]]

        # guard ring, rising from its top left corner
        set rx [expr {$ox + [tcl::mathfunc::min {*}[lmap contact $ring {lindex $contact 0}]] - 0.02}]
        lassign [lindex $ring 0] - y0 - y1
        set yc [expr {$oy + ($y0 + $y1) / 2}]
        paint_box metal1 [expr {$rx - 0.04}] [expr {$yc - 0.13}] [expr {$rx + 0.30}] [expr {$yc + 0.13}]
        paint_box via1 $rx [expr {$yc - 0.13}] [expr {$rx + 0.26}] [expr {$yc + 0.13}]
        lappend stubs_up [list $body metal2 [expr {$rx - 0.02}] [expr {$rx + 0.28}] \
                              [expr {$yc - 0.18}]]

        # nfets whose body is not VSSA sit on their own substrate
        if {[string match nfet* $generator] && $body ne "VSSA"} {
            paint_box isosub [expr {$ox + $ex0 - 0.3}] [expr {$oy + $ey0 - 0.3}] \
                [expr {$ox + $ex1 + 0.3}] [expr {$oy + $ey1 + 0.3}]
        }
    }
    set row_right [expr {$x - $device_gap}]
    return $top
}

# ==============================================================================
#  Switches and clamps of int1_network
# ==============================================================================
# cell: nfet and pfet, each {generator w l}
set gate_sizes {
    tgate_large           {{nfet_01v8_lvt 4   0.15} {pfet_01v8_lvt 8  0.35}}
    tgate_small           {{nfet_01v8_lvt 1   0.15} {pfet_01v8_lvt 2  0.35}}
    tgate_reference_large {{nfet_01v8     4.5 0.15} {pfet_01v8     10 0.2}}
}

# The 8/0.15 clamp of two fingers is drawn as two single fingers, because at
# 0.15 um the generator puts every other gate contact below the device.
set clamp_unit {nfet_01v8 4 0.15}

# instance  cell  A  B  EN  ENB
set switches {
    XinP    tgate_large           INP   BOTP  P1D    P1DB
    XrefpP  tgate_reference_large BOTP  VREFP DAC1   DAC1B
    XrefnP  tgate_reference_large BOTP  VREFN DAC0   DAC0B
    XcmP    tgate_large           TOPP  VCMI  P1     P1B
    XsumP   tgate_large           TOPP  SUMP  P2     P2B
    Xrstp   tgate_small           SUMP  VCMI  SUMRST SUMRSTB
    Xrsto   tgate_small           V1P   V1N   RST    RSTB
    Xrstn   tgate_small           SUMN  VCMI  SUMRST SUMRSTB
    XsumN   tgate_large           TOPN  SUMN  P2     P2B
    XcmN    tgate_large           TOPN  VCMI  P1     P1B
    XrefnN  tgate_reference_large BOTN  VREFN DAC1   DAC1B
    XrefpN  tgate_reference_large BOTN  VREFP DAC0   DAC0B
    XinN    tgate_large           INN   BOTN  P1D    P1DB
}

set row {}
lappend row [mos XMclampp_1 $clamp_unit {SUMP CLAMP VSSA VSSA}]
lappend row [mos XMclampp_2 $clamp_unit {SUMP CLAMP VSSA VSSA}]
foreach {instance cell a b en enb} $switches {
    lappend row {*}[tgate $instance [dict get $gate_sizes $cell] $a $b $en $enb]
}
lappend row [mos XMclampn_1 $clamp_unit {SUMN CLAMP VSSA VSSA}]
lappend row [mos XMclampn_2 $clamp_unit {SUMN CLAMP VSSA VSSA}]
add_row network $row

# ==============================================================================
#  Trim DAC
# ==============================================================================
set trim_nfet        {nfet_01v8 0.42 0.15}
set trim_pfet        {pfet_01v8 0.84 0.15}
set trim_pfet_narrow {pfet_01v8 0.42 0.15}
set trim_unit        2
set trim_coupling    2.4

# Sign, phase and enable logic, on VDDD and VSSD
set row {}
foreach {instance nets} {
    XM2  {SIGNB TRIM5 VSSD VSSD}          XM5  {STEP P1 VSSD VSSD}
    XM6  {STEP IDLE VSSD VSSD}            XM9  {IDLE P2D VSSD VSSD}
    XM10 {IDLE STEP VSSD VSSD}            XM13 {ENPB STEP ENP_STACK VSSD}
    XM14 {ENP_STACK TRIM5 VSSD VSSD}      XM17 {ENNB STEP ENN_STACK VSSD}
    XM18 {ENN_STACK SIGNB VSSD VSSD}      XM20 {TRIMB0 TRIM0 VSSD VSSD}
    XM22 {TRIMB1 TRIM1 VSSD VSSD}         XM24 {TRIMB2 TRIM2 VSSD VSSD}
    XM26 {TRIMB3 TRIM3 VSSD VSSD}         XM28 {TRIMB4 TRIM4 VSSD VSSD}
} {
    lappend row [mos trim_$instance $trim_nfet $nets]
}
foreach {instance nets} {
    XM1  {VDDD TRIM5 SIGNB VDDD}          XM3  {VDDD P1 STEP_UP VDDD}
    XM4  {STEP_UP IDLE STEP VDDD}         XM7  {VDDD P2D IDLE_UP VDDD}
    XM8  {IDLE_UP STEP IDLE VDDD}
} {
    lappend row [mos trim_$instance $trim_pfet $nets]
}
foreach {instance nets} {
    XM11 {VDDD STEP ENPB VDDD}            XM12 {VDDD TRIM5 ENPB VDDD}
    XM15 {VDDD STEP ENNB VDDD}            XM16 {VDDD SIGNB ENNB VDDD}
    XM19 {VDDD TRIM0 TRIMB0 VDDD}         XM21 {VDDD TRIM1 TRIMB1 VDDD}
    XM23 {VDDD TRIM2 TRIMB2 VDDD}         XM25 {VDDD TRIM3 TRIMB3 VDDD}
    XM27 {VDDD TRIM4 TRIMB4 VDDD}
} {
    lappend row [mos trim_$instance $trim_pfet_narrow $nets]
}
add_row trim $row

# Each side stacks its bit switches, binary units, coupling capacitor with
# the divider reset, and coupling switches, so that the bit lines keep to the
# two channels below the units and DIV and CPL to the two above them. A bit
# line beside DIV adds to its own weight, and one beside CPL or the summing
# node injects its full swing, about two trim steps for every femtofarad.
foreach side {P N} {
    set enable [expr {$side eq "P" ? "ENPB" : "ENNB"}]

    # bit switches: VREFP through two pfets, VREFN through two nfets
    set row {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend row [mos trim_up$side${bit}_1 $trim_pfet [list VREFP TRIMB$bit UP$side$bit VREFP]]
        lappend row [mos trim_up$side${bit}_2 $trim_pfet [list UP$side$bit $enable BOT$side$bit VREFP]]
        lappend row [mos trim_dn$side${bit}_1 $trim_nfet [list BOT$side$bit TRIMB$bit VREFN VREFN]]
        lappend row [mos trim_dn$side${bit}_2 $trim_nfet [list BOT$side$bit $enable VREFN VREFN]]
    }
    add_row trim $row

    # binary units
    set row {}
    for {set bit 0} {$bit < 5} {incr bit} {
        for {set unit 0} {$unit < (1 << $bit)} {incr unit} {
            lappend row [mim trim_C$side${bit}_$unit $trim_unit $trim_unit [list DIV$side BOT$side$bit]]
        }
    }
    add_row trim $row

    # coupling capacitor and divider reset
    add_row trim [list [mim trim_C${side}CPL $trim_coupling $trim_coupling [list CPL$side DIV$side]] \
                       [mos trim_div$side $trim_nfet [list DIV$side P1 VSSA VSSA]]]

    # coupling switches
    add_row trim [list [mos trim_cpl${side}1 $trim_nfet [list CPL$side P1 VCMI VSSA]] \
                       [mos trim_cpl${side}2 $trim_pfet [list VCMI P1B CPL$side VDDA]] \
                       [mos trim_sum${side}1 $trim_nfet [list CPL$side P2 SUM$side VSSA]] \
                       [mos trim_sum${side}2 $trim_pfet [list SUM$side P2B CPL$side VDDA]]]
}

# ==============================================================================
#  OTA1
# ==============================================================================
# Nets are int1's: the inputs sit on the summing nodes (INP on SUMN, INN on
# SUMP) and the outputs and their sense inputs on V1P and V1N.

# pair: whole device {generator w l nf}, units a device, nets of A, nets of B
set ota_pairs {
    input    {{pfet_01v8_lvt 72 1 24}  4  {FN SUMN TAIL TAIL}   {FP SUMP TAIL TAIL}}
    source   {{pfet_01v8_lvt 90 2 18}  2  {XP VBP VDDA VDDA}    {XN VBP VDDA VDDA}}
    pcascode {{pfet_01v8_lvt 144 2 36} 2  {V1P VCP XP VDDA}     {V1N VCP XN VDDA}}
    ncascode {{nfet_01v8     18 1 6}   2  {V1P VCN FP VSSA}     {V1N VCN FN VSSA}}
    mirror   {{nfet_01v8     54 2 18}  2  {FP VBN VSSA VSSA}    {FN VBN VSSA VSSA}}
    cmfb     {{nfet_01v8     10.5 1 4} 2  {FP CTRL VSSA VSSA}   {FN CTRL VSSA VSSA}}
}
set ota_tail    {pfet_01v8_lvt 180 2 36}
set ota_switch  [dict get $gate_sizes tgate_small]
set ota_sense   9.85
set ota_hold    4.85

# Units of a pair in common-centroid order (ABBA, or ABBAABBA for four)
proc pair_units {name size units nets_a nets_b} {
    lassign $size generator w l nf
    set unit [list $generator [expr {double($w) / $units}] $l [expr {$nf / $units}]]
    set order [lrange {A B B A A B B A} 0 [expr {2 * $units - 1}]]
    set devices {}
    set count(A) 0
    set count(B) 0
    foreach side $order {
        set nets [expr {$side eq "A" ? $nets_a : $nets_b}]
        lappend devices [mos ota_${name}_$side[incr count($side)] $unit $nets]
    }
    return $devices
}

# Switched-capacitor common-mode feedback of each side: A B EN ENB
set row {}
foreach side {P N} {
    set sense V1$side
    foreach {a b en enb} [string map [list @ $side SENSE $sense] {
        SENSE CS@  RSTB RST       SENSE CS@  P1 P1B
        CC@   CTRL RSTB RST       CC@   CTRL P1 P1B
        CS@   MS@  RST  RSTB      MS@   VCMO P2 P2B
        CC@   MC@  RST  RSTB      MC@   VBN  P2 P2B
        DS@   VCMO P1   P1B       DC@   VBN  P1 P1B
        DS@   SENSE P2  P2B       DC@   CTRL P2 P2B
    }] {
        lappend row {*}[tgate ota_${a}_${b}_$en $ota_switch $a $b $en $enb]
    }
}
add_row ota $row

# nfets: CMFB pair, mirrors and cascodes
set row {}
foreach name {cmfb mirror ncascode} {
    lassign [dict get $ota_pairs $name] size units nets_a nets_b
    lappend row {*}[pair_units $name $size $units $nets_a $nets_b]
}
add_row ota $row

# pfets: tail, input pair between dummies, sources and cascodes
set row [list [mos ota_tail $ota_tail {TAIL VBP VDDA VDDA}]]
lassign [dict get $ota_pairs input] size units nets_a nets_b
lassign $size generator w l nf
set dummy [list $generator [expr {double($w) / $units}] $l [expr {$nf / $units}]]
lappend row [mos ota_dummy_1 $dummy {TAIL TAIL TAIL TAIL}]
lappend row {*}[pair_units input $size $units $nets_a $nets_b]
lappend row [mos ota_dummy_2 $dummy {TAIL TAIL TAIL TAIL}]
foreach name {source pcascode} {
    lassign [dict get $ota_pairs $name] size units nets_a nets_b
    lappend row {*}[pair_units $name $size $units $nets_a $nets_b]
}
add_row ota $row

# CMFB capacitors
add_row ota [list [mim ota_C1 $ota_sense $ota_sense {CSP CCP}] \
                   [mim ota_C2 $ota_hold  $ota_hold  {DSP DCP}] \
                   [mim ota_C3 $ota_sense $ota_sense {CSN CCN}] \
                   [mim ota_C4 $ota_hold  $ota_hold  {DSN DCN}]]

# ==============================================================================
#  Rows and channels
# ==============================================================================
proc row_nets {row direction} {
    set nets {}
    foreach device $row {
        lassign $device - generator - terminals
        if {$generator eq "cap_mim_m3_1"} {
            lassign $terminals top bottom
            lappend nets [expr {$direction eq "up" ? $top : $bottom}]
        } else {
            lassign $terminals drain gate source body
            if {$direction eq "up"} {lappend nets $gate $body} else {lappend nets $drain $source}
        }
    }
    return [lsort -unique $nets]
}

# Summing-node, top-plate and trim divider lanes come first, between two
# VSSA shield lanes and a free lane either side (-), for the same reason as
# in the array. The OTA1 outputs follow, each between two more shield lanes,
# because OTA1's common-mode feedback takes the mean of what couples
# from each output onto its control node: 30 fF from V1P to CCN, where they
# ran side by side, against 2 fF from V1N, moved the output common mode by
# 4 % of the differential output (design note 5.13). The other lanes follow,
# the nets that end in P first and the rest in alphabetical order.
proc lane_order {nets} {
    set sensitive {SUMP TOPP TOPN SUMN CPLP DIVP CPLN DIVN}
    set outputs   {V1P V1N}
    set first  [lmap net $sensitive {if {$net ni $nets} continue; set net}]
    set second [lmap net $outputs {if {$net ni $nets} continue; set net}]
    set others {}
    foreach pattern {*P *} {
        foreach net [lsort $nets] {
            if {$net in $sensitive || $net in $outputs || $net in $others} continue
            if {[string match $pattern $net]} {lappend others $net}
        }
    }
    set order {}
    if {$first ne ""} {lappend order SHIELD_A - {*}$first - SHIELD_B}
    foreach net $second {lappend order SHIELD_$net $net}
    if {$second ne ""} {lappend order SHIELD_END}
    return [concat $order $others]
}

proc lane_net {key} {
    set net [lindex [split $key ,] 2]
    return [expr {[string match SHIELD_* $net] ? "VSSA" : $net}]
}

# Channel c holds the rising nets of row c - 1 below the falling nets of row c.
set y [expr {$array_top + $channel_margin}]
set stubs {}
set row_widths {}
set previous {}
set channel 0
foreach row $rows {
    foreach half {rising falling} nets [list $previous [row_nets $row down]] {
        foreach net [lane_order $nets] {
            if {$net ne "-"} {set lane($channel,$half,$net) $y}
            set y [expr {$y + $wire_pitch}]
        }
        set y [expr {$y + $wire_pitch}]
    }
    set top [place_row $row [expr {$y + $channel_margin}]]
    lappend row_widths $row_right
    foreach stub $stubs_down {lappend stubs [list $channel,falling {*}$stub down]}
    incr channel
    foreach stub $stubs_up   {lappend stubs [list $channel,rising {*}$stub up]}
    set previous [row_nets $row up]
    set y [expr {$top + $channel_margin}]
}
foreach net [lane_order $previous] {
    if {$net ne "-"} {set lane($channel,rising,$net) $y}
    set y [expr {$y + $wire_pitch}]
}
set rows_top $y

# Stubs and their vias
foreach stub $stubs {
    lassign $stub channel_half net layer x0 x1 y_end direction
    set key $channel_half,$net
    set yt $lane($key)
    if {$direction eq "up"} {
        paint_box $layer $x0 $y_end $x1 [expr {$yt + $wire_width}]
    } else {
        paint_box $layer $x0 $yt $x1 $y_end
    }
    if {$layer eq "metal2"} {
        paint_box via2 $x0 [expr {$yt + 0.1}] $x1 [expr {$yt + 0.4}]
    } else {
        paint_via $x0 $yt $x1 [expr {$yt + $wire_width}]
    }
    lappend reach($key) $x0 $x1
}

# Shield lanes run from the first stub of their channel half
foreach key [array names lane *,SHIELD_*] {
    lassign [split $key ,] channel half
    set xs {}
    foreach other [array names reach $channel,$half,*] {lappend xs {*}$reach($other)}
    set reach($key) [list [tcl::mathfunc::min {*}$xs]]
}

# ==============================================================================
#  Spines and ports
# ==============================================================================
set ports {VDDA VSSA VDDD VSSD INP INN VREFP VREFN VCMI VCMO VBP VCP VCN VBN
           P1 P1B P1D P1DB P2 P2B P2D P2DB DAC1 DAC1B DAC0 DAC0B RST RSTB CLAMP SUMRST SUMRSTB
           TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 V1P V1N}

proc lane_block {key} {
    global row_blocks
    lassign [split $key ,] channel half
    return [lindex $row_blocks [expr {$half eq "rising" ? $channel - 1 : $channel}]]
}

# P2DB has no device in int1, so its port gets a spine of its own.
foreach key [array names lane] {
    lappend keys_of([lane_net $key]) $key
}
foreach net [concat $array_nets $ports] {
    if {![info exists keys_of($net)]} {set keys_of($net) {}}
}

# Nets that stay within one block join on a spine right of that block's
# rows. The others, the ports and the array's nets go right of everything,
# the array's rightmost and stepping down to their buses, so that no bus
# crosses another net's spine.
set global_nets {}
set local_nets {}
foreach net [lsort [array names keys_of]] {
    if {$net in $array_nets} continue
    set blocks [lsort -unique [lmap key $keys_of($net) {lane_block $key}]]
    if {$net in $ports || [llength $blocks] > 1} {
        lappend global_nets $net
    } elseif {[llength $keys_of($net)] > 1} {
        lappend local_nets [list $net [lindex $blocks 0]]
    }
}

foreach block [lsort -unique $row_blocks] {
    set right 0.0
    foreach width $row_widths owner $row_blocks {
        if {$owner eq $block} {set right [expr {max($right, $width)}]}
    }
    set block_x($block) [expr {$right + $spine_margin}]
}
foreach entry $local_nets {
    lassign $entry net block
    if {$block eq "trim"} continue
    set spine_x($net) $block_x($block)
    set block_x($block) [expr {$block_x($block) + $wire_pitch}]
}

# The trim DAC's spines stand left of its rows, DIV and CPL innermost, so
# that no bit line or enable crosses a DIV, CPL or summing-node lane on its
# way to a spine.
set x [expr {-$spine_margin - $wire_width}]
foreach pass {divider other} {
    foreach entry $local_nets {
        lassign $entry net block
        if {$block ne "trim"} continue
        if {($pass eq "divider") != [regexp {^(DIV|CPL)[PN]$} $net]} continue
        set spine_x($net) $x
        set x [expr {$x - $wire_pitch}]
    }
}

set block_rights [lmap {block right} [array get block_x] {set right}]
set x [expr {max($array_right, [tcl::mathfunc::max {*}$block_rights]) + $spine_margin}]
foreach net [concat $global_nets [lreverse $array_nets]] {
    set spine_x($net) $x
    set x [expr {$x + $wire_pitch}]
}

foreach key [array names lane] {
    set net [lane_net $key]
    set xs $reach($key)
    if {[info exists spine_x($net)]} {
        lappend xs $spine_x($net) [expr {$spine_x($net) + $wire_width}]
    }
    set yt $lane($key)
    paint_box metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] $yt \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.1}] [expr {$yt + $wire_width}]
}

foreach net [lsort [array names spine_x]] {
    set xs $spine_x($net)
    set ys [lmap key $keys_of($net) {set lane($key)}]
    if {$ys eq ""} {set ys [list [expr {$rows_top - 2.0}]]}
    if {$net in {VSSA SHIELD}} {lappend ys $rows_top}
    if {$net in $array_nets} {
        lassign $bus($net) bus_right bus_y
        paint_box metal4 [expr {$bus_right + $array_x}] [expr {$bus_y + $array_y}] \
            [expr {$xs + $wire_width}] [expr {$bus_y + $array_y + $bus_width}]
        lappend ys [expr {$bus_y + $array_y}]
    }
    foreach key $keys_of($net) {
        paint_via $xs $lane($key) [expr {$xs + $wire_width}] [expr {$lane($key) + $wire_width}]
    }
    set spine_top($net) [expr {[tcl::mathfunc::max {*}$ys] + $wire_width}]
    paint_box metal4 $xs [tcl::mathfunc::min {*}$ys] [expr {$xs + $wire_width}] $spine_top($net)
}

# SHIELD joins VSSA above the rows
set x0 [expr {min($spine_x(VSSA), $spine_x(SHIELD))}]
set x1 [expr {max($spine_x(VSSA), $spine_x(SHIELD)) + $wire_width}]
paint_box metal3 $x0 $rows_top $x1 [expr {$rows_top + $wire_width}]
foreach net {VSSA SHIELD} {
    paint_via $spine_x($net) $rows_top [expr {$spine_x($net) + $wire_width}] \
        [expr {$rows_top + $wire_width}]
}

# Internal nets named on each lane, so that the extracted netlist keeps the
# names that the benches probe (TAIL, CTRL) and its couplings can be read
foreach key [lsort [array names lane]] {
    set net [lane_net $key]
    if {$net in $ports || $net in {VSSA SHIELD SUMP SUMN}} continue
    set x0 [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.1}]
    box values {*}[um $x0 $lane($key) [expr {$x0 + $wire_width}] \
        [expr {$lane($key) + $wire_width}]]
    label $net FreeSans 0.2um 0 0 0 c metal3
}

# Ports in the order of the subcircuit, and the summing nodes for probes
set index 0
foreach net [concat $ports SUMP SUMN] {
    set xs $spine_x($net)
    box values {*}[um $xs [expr {$spine_top($net) - $wire_width}] \
        [expr {$xs + $wire_width}] $spine_top($net)]
    label $net FreeSans 0.4um 0 0 0 c metal4
    if {$net in $ports} {port make [incr index]}
}

# ==============================================================================
#  Checks
# ==============================================================================
load int1
select top cell
drc check
drc catchup
set drc_errors [drc list count total]
puts "int1 DRC count: $drc_errors"
if {$drc_errors > 0} {
    foreach {rule boxes} [drc listall why] {
        puts "  [llength $boxes]  $rule"
    }
}

gds write $out/int1.gds
if {$drc_errors > 0} {exit 1}
quit -noprompt

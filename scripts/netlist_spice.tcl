# ----------------------------------------------------------------------------
# netlist_spice.tcl  gate-level JSON netlist to a SPICE subcircuit
# ----------------------------------------------------------------------------
#
# usage: tclsh netlist_spice.tcl -json FILE -cells KIT_SPICE -top NAME -ports {P ...} -out FILE
#            [-logic VERILOG -vvp PATH -keep {CELL ...} -liberty LIB]
#
# Kit cells keep the port order of their own .subckt lines. VPWR and VPB go to
# VDDD, VGND and VNB to VSSD, which follow the listed ports.
#
# With -logic, only the cells of the -keep types and the cells that drive a
# port stay kit transistors. The rest become the Verilog module NAME_logic,
# which d_cosim runs in Icarus from the compiled file PATH, joined to the
# transistors by bridges. Each bridged input carries the Liberty pin
# capacitance of the cells that it fed.

package require json

proc fail {message} {
    puts stderr "netlist_spice: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- arguments
array set option {-json "" -cells "" -top "" -ports "" -out "" -logic "" -vvp "" -keep "" -liberty ""}
if {[llength $argv] % 2} { fail "arguments come in pairs" }
foreach {key value} $argv {
    if {![info exists option($key)]} { fail "unknown option $key" }
    set option($key) $value
}
foreach key {-json -cells -top -ports -out} {
    if {$option($key) eq ""} { fail "$key is needed" }
}
if {$option(-logic) ne ""} {
    foreach key {-vvp -liberty} {
        if {$option($key) eq ""} { fail "$key is needed with -logic" }
    }
}

# ---------------------------------------------------------------- kit port orders
foreach line [split [regsub -all {\n\+} [read_file $option(-cells)] " "] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
        set kit_ports($name) [lsearch -all -inline -not -glob $rest *=*]
    }
}
if {![array size kit_ports]} { fail "no .subckt in $option(-cells)" }

# ---------------------------------------------------------------- design
if {[catch {json::json2dict [read_file $option(-json)]} design]} { fail "$option(-json) is not JSON" }
if {![dict exists $design modules $option(-top)]} { fail "no module $option(-top) in $option(-json)" }
set module [dict get $design modules $option(-top)]

# Net names: ports first, then named wires, then a generated name
set net_name [dict create 0 VSSD 1 VDDD]
set input_bits  {}
set output_bits {}
dict for {name port} [dict get $module ports] {
    set bits [dict get $port bits]
    if {[llength $bits] != 1} { fail "port $name has [llength $bits] bits; only scalar ports are written" }
    set bit [lindex $bits 0]
    if {[dict exists $net_name $bit]} { fail "port $name shares its net with [dict get $net_name $bit]" }
    dict set net_name $bit $name
    if {[dict get $port direction] eq "input"} {
        lappend input_bits $bit
    } else {
        lappend output_bits $bit
    }
}
set json_ports [lsort [dict keys [dict get $module ports]]]
if {$json_ports ne [lsort $option(-ports)]} {
    fail "ports $option(-ports) differ from the netlist's $json_ports"
}
dict for {name net} [dict get $module netnames] {
    if {[dict get $net hide_name]} continue
    set bits [dict get $net bits]
    for {set index 0} {$index < [llength $bits]} {incr index} {
        set bit [lindex $bits $index]
        if {[dict exists $net_name $bit]} continue
        set label [expr {[llength $bits] > 1 ? "${name}_$index" : $name}]
        dict set net_name $bit [string map {. _ \[ _ \] _ \\ ""} $label]
    }
}
proc net {bit} {
    global net_name
    if {$bit in {x z}} { fail "a cell input is left undriven ($bit)" }
    if {![dict exists $net_name $bit]} { dict set net_name $bit "net$bit" }
    return [dict get $net_name $bit]
}

# Bit of a cell pin, which must be scalar
proc pin_bit {instance cell pin} {
    set bits [dict get $cell connections $pin]
    if {[llength $bits] != 1} { fail "$instance.$pin has [llength $bits] bits" }
    return [lindex $bits 0]
}

proc pins {cell direction} {
    set found {}
    dict for {pin way} [dict get $cell port_directions] {
        if {$way eq $direction} { lappend found $pin }
    }
    return $found
}

# ---------------------------------------------------------------- split
set kept  [dict create]
set logic [dict create]
dict for {instance cell} [dict get $module cells] {
    set drives_port 0
    foreach pin [pins $cell output] {
        if {[pin_bit $instance $cell $pin] in $output_bits} { set drives_port 1 }
    }
    if {$option(-logic) eq "" || [dict get $cell type] in $option(-keep) || $drives_port} {
        dict set kept $instance $cell
    } else {
        dict set logic $instance $cell
    }
}

# Nets that cross between transistors and logic, each named once
set driver [dict create]
foreach bit $input_bits { dict set driver $bit kept }
foreach part {kept logic} {
    dict for {instance cell} [set $part] {
        foreach pin [pins $cell output] { dict set driver [pin_bit $instance $cell $pin] $part }
    }
}
set to_logic  {}
set to_kept   {}
set pin_loads [dict create]
dict for {instance cell} $logic {
    foreach pin [pins $cell input] {
        set bit [pin_bit $instance $cell $pin]
        if {$bit in {0 1} || [dict get $driver $bit] ne "kept"} continue
        if {$bit ni $to_logic} { lappend to_logic $bit }
        dict lappend pin_loads $bit [list [dict get $cell type] $pin]
    }
}
dict for {instance cell} $kept {
    foreach pin [pins $cell input] {
        set bit [pin_bit $instance $cell $pin]
        if {$bit ni {0 1} && [dict get $driver $bit] eq "logic" && $bit ni $to_kept} { lappend to_kept $bit }
    }
}
foreach bit $output_bits {
    if {[dict get $driver $bit] eq "logic" && $bit ni $to_kept} { lappend to_kept $bit }
}
if {$option(-logic) ne "" && (![llength $to_logic] || ![llength $to_kept])} {
    fail "the logic of $option(-top) needs an input and an output"
}
proc by_name {a b} { string compare -nocase [net $a] [net $b] }
set to_logic [lsort -command by_name $to_logic]
set to_kept  [lsort -command by_name $to_kept]

# ---------------------------------------------------------------- instances
set supply {VPWR VDDD VPB VDDD VGND VSSD VNB VSSD}
set lines {}
dict for {instance cell} $kept {
    set type [dict get $cell type]
    if {![info exists kit_ports($type)]} { fail "cell $type of $instance is not in the kit netlist" }
    set connections [dict get $cell connections]
    set nodes {}
    foreach port $kit_ports($type) {
        if {[dict exists $supply $port]} {
            lappend nodes [dict get $supply $port]
        } elseif {[dict exists $connections $port]} {
            lappend nodes [net [pin_bit $instance $cell $port]]
        } else {
            fail "$instance ($type) leaves its port $port unconnected"
        }
    }
    lappend lines "[join $nodes " "] $type"
}
if {![llength $lines]} { fail "$option(-top) has no cells" }

# ---------------------------------------------------------------- pin capacitance
# Input capacitance of a cell pin in pF, from the cell's group in the Liberty file
proc pin_capacitance {type pin} {
    global option liberty
    if {![info exists liberty]} { set liberty [read_file $option(-liberty)] }
    set start [string first "cell (\"$type\")" $liberty]
    if {$start < 0} { fail "no cell $type in $option(-liberty)" }
    set end [string first "\n    cell (" $liberty [expr {$start + 1}]]
    set group [string range $liberty $start [expr {$end < 0 ? "end" : $end}]]
    foreach part [lrange [split [string map [list "pin (\"" \x01] $group] \x01] 1 end] {
        if {[string match "$pin\"*" $part] && [regexp {\n\s*capacitance : ([0-9.eE+-]+)} $part -> value]} {
            return $value
        }
    }
    fail "no capacitance for $type pin $pin in $option(-liberty)"
}

# ---------------------------------------------------------------- logic
proc write_logic {} {
    global option logic to_logic to_kept
    set name "$option(-top)_logic"
    set inputs  [lmap bit $to_logic { net $bit }]
    set outputs [lmap bit $to_kept { net $bit }]
    set body {}
    set wires {}
    set index 0
    dict for {instance cell} $logic {
        set connections {}
        foreach pin [lsort [dict keys [dict get $cell connections]]] {
            set bit [pin_bit $instance $cell $pin]
            if {$bit in {0 1}} {
                lappend connections ".$pin\(1'b$bit\)"
                continue
            }
            set wire [net $bit]
            if {$wire ni $inputs && $wire ni $outputs && $wire ni $wires} { lappend wires $wire }
            lappend connections ".$pin\($wire\)"
        }
        lappend body [list [dict get $cell type] [join $connections ", "]]
    }

    set channel [open $option(-logic) w]
    puts $channel "// $name: the part of $option(-top) that d_cosim runs in Icarus"
    puts $channel "// Generated by scripts/netlist_spice.tcl from $option(-json); do not edit."
    puts $channel "`timescale 1ns / 1ps"
    puts $channel ""
    puts $channel "module $name ([join [concat $inputs $outputs] ", "]);"
    puts $channel "  input  [join $inputs ", "];"
    puts $channel "  output [join $outputs ", "];"
    if {[llength $wires]} { puts $channel "  wire   [join [lsort -dictionary $wires] ", "];" }
    puts $channel ""
    foreach line [lsort -dictionary $body] {
        lassign $line type connections
        puts $channel "  $type u[incr index] ($connections);"
    }
    puts $channel "endmodule"
    close $channel
}

# ---------------------------------------------------------------- bridges
# One threshold at VDD/2, where the kit's inverters switch, because a clock
# that passes through X sets the kit flip-flops to X. The logic's outputs
# change 0.3 ns after its inputs with 0.1 ns edges, which is the clock to Q
# of dfrtp_1 at this load at tt (0.35 ns to mid-rail, 0.09 ns edge).
set bridge_in   "in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p"
set bridge_out  "out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p"
set logic_delay 300p

# ---------------------------------------------------------------- output
set channel [open $option(-out) w]
if {$option(-logic) eq ""} {
    puts $channel "* $option(-top): gate-level netlist of sky130_fd_sc_hd cells"
} else {
    puts $channel "* $option(-top): clock gates and port drivers as sky130_fd_sc_hd cells, the rest in d_cosim"
}
puts $channel "* Generated by scripts/netlist_spice.tcl from $option(-json); do not edit."
puts $channel ".subckt $option(-top) $option(-ports) VDDD VSSD"
set index 0
foreach line [lsort -dictionary $lines] { puts $channel "x[incr index] $line" }

if {$option(-logic) ne ""} {
    write_logic
    set logic_name "$option(-top)_logic"
    set analog_in   [lmap bit $to_logic { format "%%vd(%s VSSD)" [net $bit] }]
    set digital_in  [lmap bit $to_logic { format "d_%s" [net $bit] }]
    set digital_out [lmap bit $to_kept  { format "d_%s" [net $bit] }]
    set analog_out  [lmap bit $to_kept  { format "%%vd(%s VSSD)" [net $bit] }]

    puts $channel ""
    puts $channel "* Input pins of the cells in d_cosim"
    foreach bit $to_logic {
        set femtofarads 0.0
        foreach load [dict get $pin_loads $bit] {
            set femtofarads [expr {$femtofarads + 1000.0 * [pin_capacitance {*}$load]}]
        }
        puts $channel [format "cpin_%s %s VSSD %.4gf" [net $bit] [net $bit] $femtofarads]
    }

    puts $channel ""
    puts $channel "* Bridges and the logic"
    puts $channel "ato_logic \[[join $analog_in " "]\] \[[join $digital_in " "]\] ${logic_name}_in"
    puts $channel "afrom_logic \[[join $digital_out " "]\] \[[join $analog_out " "]\] ${logic_name}_out"
    puts $channel "alogic \[[join $digital_in " "]\] \[[join $digital_out " "]\] $logic_name"
    puts $channel ".model ${logic_name}_in adc_bridge $bridge_in"
    puts $channel ".model ${logic_name}_out dac_bridge $bridge_out"
    puts $channel ".model $logic_name d_cosim simulation=\"ivlng\" sim_args=\[\"$option(-vvp)\"\] delay=$logic_delay"
}
puts $channel ".ends $option(-top)"
close $channel

#!/usr/bin/env tclsh
# ==============================================================================
#  sndr.tcl    loop model fed by this corner's block benches
# ==============================================================================

package require Tcl 8.6

set bench_folder [file dirname [file normalize [info script]]]
set root         [file dirname $bench_folder]
source [file join $root scripts command_line.tcl]
source [file join $root scripts command_bench.tcl]
source [file join $root scripts model.tcl]

# ------------------------------------------------------------------------------
#  Settings
# ------------------------------------------------------------------------------

set sample_rate  3.2e6
set fft_points   65536
set settle_bits  4096
set tone_bin     63
set tone_dbfs    -6
set seed         1

# Amplitudes of the dynamic-range sweep. The levels from -70 to -40 dBFS
# are noise-limited and fix the 0 dB crossing by a line of unit slope.
set sweep_dbfs   {-1 -3 -10 -20 -40 -55 -70}
set low_dbfs     {-40 -55 -70}

# Phase 2 lasts half a period less the non-overlap gaps and edges.
set phase2_s     150e-9

set noise_note "note: noise terms are estimates from kT/C and from .noise of OTA1,\
because ngspice has no periodic noise analysis"

# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------

# A bench deck with the corner's header and cells, its relative includes
# made absolute, and each edit (a pair of exact old and new text) applied.
proc corner_deck {name edits} {
    global bench_folder
    set text [bench::read_file [file join $bench_folder $name.sp]]
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            command_line::fail "benches/$name.sp no longer holds '[lindex [split $old \n] 0]'"
        }
        set text [string map [list $old $new] $text]
    }
    set lines [split $text \n]
    set result [list [lindex $lines 0] \
        ".include [bench::environment SIGNOFF_HEADER]" \
        ".include [bench::environment SIGNOFF_NETLIST]"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file normalize [file join $bench_folder $path]]"
        }
        lappend result $line
    }
    return [join $result \n]
}

# Runs a deck in its own folder and returns its figures
proc run_deck {name text} {
    set folder [file join [bench::environment SIGNOFF_DIR] $name]
    file mkdir $folder
    bench::write_file [file join $folder $name.sp] $text
    set cpu_before [bench::children_cpu]
    set log [bench::ngspice $folder $name.sp]
    dict set ::cpu $name [expr {[bench::children_cpu] - $cpu_before}]
    return [bench::figures $log]
}

# The loop decks with two operating points added after the search, for the
# output swing, and for OTA1 a .noise of the integrator in phase 2. The
# swing is the differential output that a 20 mV differential input drives,
# far past the linear range, the smaller of the two signs. A DC sweep costs
# a cold operating point a step here, so the curve is not traced.
proc loop_deck {name with_noise} {
    set held "Lsump   sump    vcmi    1e12\nLsumn   sumn    vcmi    1e12"
    set swept [join {
        "Lsump   sump    sump_dc 1e12"
        "Lsumn   sumn    sumn_dc 1e12"
        "Vswing  sump_dc vcmi    0"
        "Eswing  sumn_dc vcmi    sump_dc vcmi -1"
    } \n]
    set anchor "print tail_v input_cm_v output_cm_v ota_supply_ua"
    set added [list $anchor \
        "alter Vswing dc = 10m" \
        "op" \
        "let swing_out = abs(v(outp) - v(outn))" \
        "set swing_negative = \"\$&swing_out\"" \
        "alter Vswing dc = -10m" \
        "op" \
        "let swing_out = abs(v(outp) - v(outn))" \
        "set swing_positive = \"\$&swing_out\"" \
        "let swing_v = (\$swing_negative lt \$swing_positive) ? \$swing_negative : \$swing_positive" \
        "print swing_v" \
        "alter Vswing dc = 0"]
    if {$with_noise} {
        set text [bench::read_file [file join $::bench_folder $name.sp]]
        if {[regexp -nocase -line {^\s*\.option.*\mklu\M} $text]} {
            command_line::fail "benches/$name.sp sets KLU, which breaks .noise"
        }
        # The deck's save list holds no noise vector, and ngspice then skips
        # the analysis.
        lappend added \
            "alter vin acmag=1" \
            "save all" \
            "noise v(loadp, loadn) vin dec 20 1k 1g" \
            "let output_noise_v = onoise_total" \
            "print output_noise_v" \
            "alter vin acmag=0"
    }
    return [corner_deck $name [list $held $swept $anchor [join $added \n]]]
}

# ------------------------------------------------------------------------------
#  Capacitor ratios from the netlists
# ------------------------------------------------------------------------------

proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        command_line::fail "'$text' is not a SPICE number"
    }
    set value [command_line::real $number "SPICE number"]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

# MIM area capacitance and edge growth of the corner, from the parameter file
# that the header includes
proc mim_process {} {
    set header [bench::read_file [bench::environment SIGNOFF_HEADER]]
    if {![regexp {\.include\s+(\S*parameters_cap_\w+\.spice)} $header -> path]} {
        command_line::fail "the header includes no parameters_cap file"
    }
    set factor 1.0
    regexp {\.param\s+corner_factor\s*=\s*([-0-9.eE]+)} $header -> factor
    set text [bench::read_file $path]
    set values {}
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        if {![regexp "\\.param\\s+$name\\s*=\\s*\\{(\[-0-9.eE\]+)\\s*\\+\\s*corner_factor\\s*\\*\\s*(\[-0-9.eE\]+)\\}" \
                $text -> base slope]} {
            command_line::fail "no $name in $path"
        }
        lappend values [expr {$base + $factor * $slope}]
    }
    return $values
}

# Sum of the cap_mim_m3_1 units between two nodes of a subcircuit, in farads
proc capacitance {file subcircuit top bottom} {
    lassign $::mim area_f edge_m
    set text [bench::read_file [file join $::root spice $file]]
    set text [regsub -all {\n\+} $text " "]
    if {![regexp "\\.subckt\\s+$subcircuit\\s(.*?)\\.ends" $text -> body]} {
        command_line::fail "no subcircuit $subcircuit in spice/$file"
    }
    set total 0.0
    set units 0
    foreach line [split $body \n] {
        if {[regexp -nocase {^\s*x\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> node1 node2 rest]
                && [string equal -nocase $node1 $top] && [string equal -nocase $node2 $bottom]} {
            if {![regexp -nocase {\mW=(\S+)} $rest -> width] || ![regexp -nocase {\mL=(\S+)} $rest -> length]} {
                command_line::fail "spice/$file: $line gives no W and L"
            }
            if {[regexp -nocase {\m(m|mult)=} $rest]} {
                command_line::fail "spice/$file: $line has a multiplier"
            }
            set width  [expr {[spice_number $width] + $edge_m * 1e6}]
            set length [expr {[spice_number $length] + $edge_m * 1e6}]
            set total  [expr {$total + $area_f * $width * $length}]
            incr units
        }
    }
    if {$units == 0} {
        command_line::fail "spice/$file: no capacitor from $top to $bottom in $subcircuit"
    }
    return $total
}

# Both sides of a differential pair of capacitors, averaged
proc pair {file subcircuit top_p bottom_p top_n bottom_n} {
    expr {([capacitance $file $subcircuit $top_p $bottom_p]
           + [capacitance $file $subcircuit $top_n $bottom_n]) / 2.0}
}

# Capacitances of the loop (each the mean of its two sides) and their ratios
proc capacitor_ratios {} {
    set cs1 [pair int1.spice int1_network TOPP BOTP TOPN BOTN]
    set ci1 [pair int1.spice int1_network SUMP V1P SUMN V1N]
    set cs2 [pair int2.spice int2_network TOPSP BOTSP TOPSN BOTSN]
    set cf2 [pair int2.spice int2_network TOPFP BOTFP TOPFN BOTFN]
    set ci2 [pair int2.spice int2_network SUMP V2P SUMN V2N]
    set ca  [pair adder.spice adder QP BOTAP QN BOTAN]
    set cb  [pair adder.spice adder QP BOTBP QN BOTBN]
    dict create cs1 $cs1 ci1 $ci1 cs2 $cs2 cf2 $cf2 ci2 $ci2 ca $ca cb $cb \
        a1 [expr {$cs1 / $ci1}] a2 [expr {$cs2 / $ci2}] f2 [expr {$cf2 / $ci2}] k [expr {$ca / $cb}]
}

# ------------------------------------------------------------------------------
#  Charge-error table
# ------------------------------------------------------------------------------

# int1_settle prints the settled v1 and summing-node difference at the end
# of each step. OTA1 inverts, so the static error g(v1), in full scale of
# v1 and of the sign of v1, is minus the summing-node difference. Levels
# closer than 0.005 of full scale are merged.
proc static_curve {figures count vdd} {
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        bench::require $figures [list static_v1_$index static_sum_uv_$index] int1_settle
        lappend points [list [expr {[dict get $figures static_v1_$index] / $vdd}] \
                             [expr {-[dict get $figures static_sum_uv_$index] * 1e-6 / $vdd}]]
    }
    set curve {}
    set group {}
    foreach point [lsort -real -index 0 $points] {
        if {[llength $group] > 0 && [lindex $point 0] - [lindex $group end 0] > 0.005} {
            lappend curve [average $group]
            set group {}
        }
        lappend group $point
    }
    lappend curve [average $group]

    set moment 0.0
    set spread 0.0
    foreach point $curve {
        lassign $point level error
        set moment [expr {$moment + $level * $error}]
        set spread [expr {$spread + $level * $level}]
    }
    if {[llength $curve] < 2 || $spread <= 0.0 || $moment <= 0.0} {
        command_line::fail "int1_settle: the summing-node error does not follow v1 as a finite gain would"
    }
    return $curve
}

proc average {points} {
    set level 0.0
    set error 0.0
    foreach point $points {
        set level [expr {$level + [lindex $point 0]}]
        set error [expr {$error + [lindex $point 1]}]
    }
    return [list [expr {$level / [llength $points]}] [expr {$error / [llength $points]}]]
}

# The model's g(v1): linear between the levels, along the end segments beyond
proc static_error {curve level} {
    set last [expr {[llength $curve] - 1}]
    for {set index 1} {$index < $last} {incr index} {
        if {$level <= [lindex $curve $index 0]} {
            break
        }
    }
    lassign [lindex $curve [expr {$index - 1}]] level0 error0
    lassign [lindex $curve $index] level1 error1
    return [expr {$error0 + ($level - $level0) * ($error1 - $error0) / ($level1 - $level0)}]
}

# v1 after a step, as the model takes it: v1' + (1 + a1) g(v1') = v1 + g(v1) + a1 (u - y)
proc static_step {curve a1 level drive} {
    set target [expr {$level + [static_error $curve $level] + $drive}]
    set result $target
    for {set pass 0} {$pass < 4} {incr pass} {
        set result [expr {$target - (1.0 + $a1) * [static_error $curve $result]}]
    }
    return $result
}

# int1_settle gives the charge error of each step against Cs1 (u - y) VREF
# with the deck's own Cs1 and Ci1. The step of v1 that it saw, less the step
# that the model's ratio and static curve already give from the settled
# level before it, is the error left to the table, in full scale of v1. That
# leaves the charge that did not settle in phase 2. Where a step repeats,
# the larger error is kept.
proc charge_table {figures a1 curve vdd} {
    set text [bench::read_file [file join $::bench_folder int1_settle.sp]]
    foreach vector {u_step y_step} {
        if {![regexp "compose $vector values (\[^\n\]+)" $text -> values]} {
            command_line::fail "int1_settle.sp composes no $vector"
        }
        set $vector [string map {( "" ) ""} $values]
    }
    foreach name {ci1 cs1} {
        if {![regexp "let $name\\s*=\\s*(\\S+)" $text -> value]} {
            command_line::fail "int1_settle.sp sets no $name"
        }
        set deck_$name [spice_number $value]
    }
    set names [regexp -all -inline {let (qerr_\w+_fc)\s*=\s*qerr\[(\d+)\]} $text]
    if {[llength $names] != 3 * [llength $u_step] || [llength $u_step] != [llength $y_step]} {
        command_line::fail "int1_settle.sp: steps and charge-error figures do not pair up"
    }

    set table [dict create]
    foreach {- name index} $names {
        if {![dict exists $figures $name]} {
            command_line::fail "int1_settle printed no $name"
        }
        set start [expr {$index == 0 ? 0.0 : [dict get $figures static_v1_[expr {$index - 1}]] / $vdd}]
        set step  [expr {[lindex $u_step $index] - [lindex $y_step $index]}]
        set seen  [expr {([dict get $figures $name] * 1e-15 + $step * $deck_cs1 * $vdd) / ($deck_ci1 * $vdd)}]
        set given [expr {[static_step $curve $a1 $start [expr {$a1 * $step}]] - $start}]
        set error [expr {$seen - $given}]
        set key [format %.4f $step]
        if {![dict exists $table $key] || abs($error) > abs([dict get $table $key])} {
            dict set table $key $error
        }
    }
    return [lsort -real -index 0 -stride 2 $table]
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

# Another bench may source this file for the procedures above alone
if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

command_line::main {
    set cpu [dict create]
    set vdd  [command_line::positive_real [bench::environment SIGNOFF_VDD] SIGNOFF_VDD]
    set temp [command_line::real [bench::environment SIGNOFF_TEMP] SIGNOFF_TEMP]
    set folder [bench::environment SIGNOFF_DIR]

    # Capacitor ratios
    set mim [mim_process]
    set ratios [capacitor_ratios]
    dict with ratios {}

    # Block benches
    set ota1 [run_deck ota1_loop [loop_deck ota1_loop 1]]
    bench::require $ota1 {dc_gain_db ugf_hz swing_v output_noise_v} ota1_loop
    set ota2 [run_deck ota2_loop [loop_deck ota2_loop 0]]
    bench::require $ota2 {dc_gain_db ugf_hz swing_v} ota2_loop
    set comparator [run_deck comparator_offset [corner_deck comparator_offset {}]]
    bench::require $comparator {measure_failures comparator_offset_mv offset_resolution_mv} comparator_offset
    if {[dict get $comparator measure_failures] != 0} {
        command_line::fail "comparator_offset: [dict get $comparator measure_failures] measures failed"
    }
    set settle [run_deck int1_settle [corner_deck int1_settle {}]]
    bench::require $settle {settle_error_pct} int1_settle

    # Model parameters
    set steps [llength [regexp -all -inline {let qerr_\w+_fc\s*=} \
        [bench::read_file [file join $bench_folder int1_settle.sp]]]]
    set curve [static_curve $settle $steps $vdd]
    set table [charge_table $settle $a1 $curve $vdd]

    # OTA1 noise sampled at the end of phase 2, referred to the input: the
    # output noise of the integrator loop scaled by Ci1 / (Ci1 + Cs1)
    set ota1_noise_v [expr {[dict get $ota1 output_noise_v] * $ci1 / ($ci1 + $cs1)}]
    set int2_settled [expr {1.0 - exp(-2.0 * 3.141592653589793 * [dict get $ota2 ugf_hz] * $phase2_s)}]
    set comparator_offset [expr {[dict get $comparator comparator_offset_mv] * 1e-3 * ($ca + $cb) / $cb / $vdd}]

    set parameters [dict create \
        a1 $a1 a2 $a2 f2 $f2 k $k \
        ota1_gain_db [dict get $ota1 dc_gain_db] ota2_gain_db [dict get $ota2 dc_gain_db] \
        int2_settled $int2_settled \
        v1_limit [expr {[dict get $ota1 swing_v] / $vdd}] \
        v2_limit [expr {[dict get $ota2 swing_v] / $vdd}] \
        comparator_offset $comparator_offset \
        full_scale_v $vdd temperature_c $temp \
        cs1_f $cs1 cs2_f $cs2 cf2_f $cf2 ci2_f $ci2 ota1_noise_v $ota1_noise_v \
        charge_points [dict size $table] static_points [llength $curve] \
        fft_points $fft_points bits [expr {$settle_bits + $fft_points}] seed $seed \
        sine_bin $tone_bin]
    set index 0
    dict for {step error} $table {
        dict set parameters charge_step_$index $step
        dict set parameters charge_error_$index $error
        incr index
    }
    set index 0
    foreach point $curve {
        dict set parameters static_v1_$index [lindex $point 0]
        dict set parameters static_error_$index [lindex $point 1]
        incr index
    }

    # SNDR at -6 dBFS
    set model_folder [file join $folder model]
    set cpu_before [bench::children_cpu]
    set spectrum [model::sndr [model::run $model_folder tone [dict replace $parameters sine_dbfs $tone_dbfs]]]
    if {[dict get $spectrum signal_bin] != $tone_bin} {
        command_line::fail "the model's tone came out at bin [dict get $spectrum signal_bin], not $tone_bin"
    }
    set sndr_db [dict get $spectrum sndr_db]

    # Dynamic range: from the amplitude of peak SNDR down to the 0 dB
    # crossing of a line of unit slope through the noise-limited levels
    set sweep [list $tone_dbfs $sndr_db]
    foreach level $sweep_dbfs {
        set name [string map {- minus} "sweep_$level"]
        set result [model::sndr [model::run $model_folder $name [dict replace $parameters sine_dbfs $level]]]
        lappend sweep $level [dict get $result sndr_db]
    }
    set peak_dbfs $tone_dbfs
    set peak_db   $sndr_db
    set crossing  0.0
    foreach {level value} $sweep {
        if {$value > $peak_db} {
            set peak_dbfs $level
            set peak_db   $value
        }
        if {$level in $low_dbfs} {
            set crossing [expr {$crossing + ($level - $value) / [llength $low_dbfs]}]
        }
    }
    set dr_db [expr {$peak_dbfs - $crossing}]
    dict set cpu model [expr {[bench::children_cpu] - $cpu_before}]

    # Figures, then the parameters beside them
    puts $noise_note
    set printed [list \
        sndr_db            %.3f $sndr_db \
        dr_db              %.3f $dr_db \
        peak_sndr_db       %.3f $peak_db \
        peak_dbfs          %.1f $peak_dbfs \
        zero_crossing_dbfs %.2f $crossing]
    foreach {level value} [lsort -real -stride 2 -index 0 $sweep] {
        lappend printed [string map {- minus} "sndr_at_${level}_dbfs_db"] %.3f $value
    }
    lappend printed \
        a1 %.6f $a1  a2 %.6f $a2  f2 %.6f $f2  k %.6f $k \
        cs1_pf %.5f [expr {$cs1 * 1e12}]  ci1_pf %.5f [expr {$ci1 * 1e12}] \
        cs2_pf %.5f [expr {$cs2 * 1e12}]  cf2_pf %.5f [expr {$cf2 * 1e12}] \
        ci2_pf %.5f [expr {$ci2 * 1e12}] \
        ota1_dc_gain_db %.3f [dict get $ota1 dc_gain_db] \
        ota1_ugf_mhz    %.3f [expr {[dict get $ota1 ugf_hz] / 1e6}] \
        ota2_dc_gain_db %.3f [dict get $ota2 dc_gain_db] \
        ota2_ugf_mhz    %.3f [expr {[dict get $ota2 ugf_hz] / 1e6}] \
        int2_settled    %.3e $int2_settled \
        v1_limit        %.4f [expr {[dict get $ota1 swing_v] / $vdd}] \
        v2_limit        %.4f [expr {[dict get $ota2 swing_v] / $vdd}] \
        comparator_offset_mv %.4f [dict get $comparator comparator_offset_mv] \
        comparator_resolution_mv %.4f [dict get $comparator offset_resolution_mv] \
        ota1_output_noise_uv %.3f [expr {[dict get $ota1 output_noise_v] * 1e6}] \
        ota1_input_noise_uv  %.3f [expr {$ota1_noise_v * 1e6}] \
        ktc1_input_noise_uv  %.3f [expr {sqrt(4.0 * 1.380649e-23 * ($temp + 273.15) / $cs1) * 1e6}] \
        settle_error_pct %.4f [dict get $settle settle_error_pct]
    set index 0
    dict for {step error} $table {
        lappend printed charge_step_$index %.4f $step charge_error_${index}_ppm %.2f [expr {$error * 1e6}]
        incr index
    }
    set index 0
    foreach point $curve {
        lappend printed static_v1_$index %.4f [lindex $point 0] \
            static_error_${index}_ppm %.2f [expr {[lindex $point 1] * 1e6}]
        incr index
    }
    dict for {name seconds} $cpu {
        lappend printed ${name}_cpu_s %.1f $seconds
    }
    lappend printed cpu_s %.1f [tcl::mathop::+ {*}[dict values $cpu]]
    command_line::print_figures $printed
}

#!/usr/bin/env tclsh
# ==============================================================================
#  agreement.tcl    loop model against the transistors from reset
# ==============================================================================

package require Tcl 8.6

set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder sndr.tcl]

# ------------------------------------------------------------------------------
#  Settings
# ------------------------------------------------------------------------------

set cycles   256
set input_dc 0.5

# The run is convert_dc's high-input run, which keeps more cycles from
# DVALID than the bench needs.
source [file join $bench_folder convert_settings.tcl]
lassign [dict get $sources dc high] source_p source_n

# Seeds of the model's noise. A draw near a comparator tie can move one
# seed's mean by a count of 2/256, so the model's mean is taken over all.
set seeds {}
for {set seed 1} {$seed <= 16} {incr seed} {
    lappend seeds $seed
}

# ------------------------------------------------------------------------------
#  Transistors
# ------------------------------------------------------------------------------

# The high-input run of convert_dc, deck for deck and in a folder laid out
# alike, so that the two benches share one simulation at a corner
proc transistor_deck {folder} {
    global bench_folder root record source_p source_n

    # The event-driven sequencer names its compiled logic from the root
    set sequencer [file join $folder sequencer_cosim.spice]
    bench::write_file $sequencer [string map [list {$ROOT} $root] \
        [bench::read_file [file join $root build rtl sequencer_cosim.spice]]]

    bench::fill [bench::read_file [file join $bench_folder convert_run.sp]] [list \
        @HEADER@ [bench::environment SIGNOFF_HEADER] @NETLIST@ [bench::environment SIGNOFF_NETLIST] \
        @ROOT@ $root @SEQUENCER@ $sequencer @RECORD@ $record \
        @SOURCE_P@ $source_p @SOURCE_N@ $source_n @DATA@ [file join $folder convert_high.dat]]
}

# Runs the whole circuit, or takes convert_dc's run of it, and returns the
# path of its bit file, cut to the bench's cycles
proc transistor_bits {folder} {
    global cycles input_dc root
    bench::write_file [file join $folder convert_high.sp] [transistor_deck $folder]
    set cpu_before [bench::children_cpu]
    lassign [bench::shared_ngspice $root $folder convert_high.sp \
        [list [file join $folder convert_high.dat]]] - shared
    set ::shared_run $shared
    dict set ::cpu transistors [expr {[bench::children_cpu] - $cpu_before}]

    set all_bits [file join $folder transistor_all.bits]
    set script [file join $::root scripts convert.tcl]
    if {[catch {exec [info nameofexecutable] $script -mode bits -out $all_bits \
            [file join $folder convert_high.dat]} output]} {
        command_line::fail "convert.tcl failed: $output"
    }
    set figures [bench::figures $output]
    bench::require $figures {bits dc_level} convert.tcl
    if {[dict get $figures bits] < $cycles} {
        command_line::fail "the run holds [dict get $figures bits] cycles from DVALID, $cycles are needed"
    }
    if {abs([dict get $figures dc_level] - $input_dc) > 1e-4} {
        command_line::fail "the run's input is [dict get $figures dc_level] of full scale, not $input_dc"
    }

    set bits [lrange [bitstream::read $all_bits] 0 [expr {$cycles - 1}]]
    set path [file join $folder transistor.bits]
    bench::write_file $path [string map {-1 0 " " ""} [join $bits " "]]\n
    return $path
}

# ------------------------------------------------------------------------------
#  Model
# ------------------------------------------------------------------------------

# Bits of a model run as +1 and -1
proc model_bits {folder name parameters} {
    bitstream::read [model::run $folder $name $parameters]
}

# First cycle at which two bit lists differ, or their length
proc first_difference {first second} {
    set index 0
    foreach a $first b $second {
        if {$a != $b} {
            break
        }
        incr index
    }
    return $index
}

proc mean_of {bits} {
    expr {[tcl::mathop::+ {*}$bits] / double([llength $bits])}
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

command_line::main {
    set cpu [dict create]
    set vdd    [command_line::positive_real [bench::environment SIGNOFF_VDD] SIGNOFF_VDD]
    set temp   [command_line::real [bench::environment SIGNOFF_TEMP] SIGNOFF_TEMP]
    set folder [bench::environment SIGNOFF_DIR]

    # Capacitor ratios
    set mim [mim_process]
    set ratios [capacitor_ratios]
    dict with ratios {}

    # OTA loops
    # The charge-error table (int1_settle) and the comparator offset are left
    # out, because together they move the model's mean at half scale by far
    # less than the limit, and int1_settle alone costs more than the rest.
    set ota1 [run_deck ota1_loop [loop_deck ota1_loop 1]]
    bench::require $ota1 {dc_gain_db ugf_hz swing_v output_noise_v} ota1_loop
    set ota2 [run_deck ota2_loop [loop_deck ota2_loop 0]]
    bench::require $ota2 {dc_gain_db ugf_hz swing_v} ota2_loop

    # Model parameters, named as in the sndr bench
    set ota1_noise_v [expr {[dict get $ota1 output_noise_v] * $ci1 / ($ci1 + $cs1)}]
    set int2_settled [expr {1.0 - exp(-2.0 * 3.141592653589793 * [dict get $ota2 ugf_hz] * $phase2_s)}]
    set parameters [dict create \
        a1 $a1 a2 $a2 f2 $f2 k $k \
        ota1_gain_db [dict get $ota1 dc_gain_db] ota2_gain_db [dict get $ota2 dc_gain_db] \
        int2_settled $int2_settled \
        v1_limit [expr {[dict get $ota1 swing_v] / $vdd}] \
        v2_limit [expr {[dict get $ota2 swing_v] / $vdd}] \
        full_scale_v $vdd temperature_c $temp \
        cs1_f $cs1 cs2_f $cs2 cf2_f $cf2 ci2_f $ci2 ota1_noise_v $ota1_noise_v \
        input_dc $input_dc bits $cycles]

    # Transistors
    set transistor [bitstream::read [transistor_bits $folder]]
    set transistor_mean [mean_of $transistor]

    # Model over the seeds, and once without noise
    set model_folder [file join $folder model]
    set cpu_before [bench::children_cpu]
    set seed_means {}
    foreach seed $seeds {
        lappend seed_means [mean_of [model_bits $model_folder seed_$seed [dict replace $parameters seed $seed]]]
    }
    set noiseless [dict replace $parameters cs1_f 0 cs2_f 0 cf2_f 0 ci2_f 0 ota1_noise_v 0]
    set quiet [model_bits $model_folder noiseless $noiseless]

    # The first bit is decided from the reset state, where the model's adder
    # input is exactly zero. For the bit-by-bit check only, a comparator
    # offset of 1e-9 of full scale gives that tie the transistors' sign.
    set tie [expr {[lindex $transistor 0] > 0 ? -1e-9 : 1e-9}]
    set matched [model_bits $model_folder matched [dict replace $noiseless comparator_offset $tie]]
    dict set cpu model [expr {[bench::children_cpu] - $cpu_before}]
    set model_mean [mean_of $seed_means]

    # Figures, bits as +1 and -1, so a mean of 1 is full scale
    set worst 0.0
    foreach mean $seed_means {
        set worst [expr {max($worst, abs($transistor_mean - $mean))}]
    }
    set printed [list \
        mean_error_pct           %.4f [expr {100.0 * abs($transistor_mean - $model_mean)}] \
        transistor_mean          %.6f $transistor_mean \
        model_mean               %.6f $model_mean \
        model_mean_min           %.6f [tcl::mathfunc::min {*}$seed_means] \
        model_mean_max           %.6f [tcl::mathfunc::max {*}$seed_means] \
        worst_seed_error_pct     %.4f [expr {100.0 * $worst}] \
        noiseless_mean           %.6f [mean_of $quiet] \
        noiseless_error_pct      %.4f [expr {100.0 * abs($transistor_mean - [mean_of $quiet])}] \
        first_difference_cycle   %d   [first_difference $transistor $matched] \
        cycles                   %d   $cycles \
        seeds                    %d   [llength $seeds] \
        input_dc                 %.4f $input_dc \
        a1 %.6f $a1  a2 %.6f $a2  f2 %.6f $f2  k %.6f $k \
        ota1_dc_gain_db          %.3f [dict get $ota1 dc_gain_db] \
        ota1_ugf_mhz             %.3f [expr {[dict get $ota1 ugf_hz] / 1e6}] \
        ota2_dc_gain_db          %.3f [dict get $ota2 dc_gain_db] \
        ota2_ugf_mhz             %.3f [expr {[dict get $ota2 ugf_hz] / 1e6}] \
        int2_settled             %.3e $int2_settled \
        v1_limit                 %.4f [expr {[dict get $ota1 swing_v] / $vdd}] \
        v2_limit                 %.4f [expr {[dict get $ota2 swing_v] / $vdd}] \
        ota1_input_noise_uv      %.3f [expr {$ota1_noise_v * 1e6}]]
    dict for {name seconds} $cpu {
        lappend printed ${name}_cpu_s %.1f $seconds
    }
    lappend printed \
        transistor_cpu_per_cycle_s %.3f [expr {[dict get $cpu transistors] / (23.0 + $record)}] \
        shared_run               %d   $::shared_run \
        cpu_s %.1f [tcl::mathop::+ {*}[dict values $cpu]]
    puts $noise_note
    command_line::print_figures $printed
}

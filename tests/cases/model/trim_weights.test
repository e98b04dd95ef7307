# Each magnitude bit moves the offset by its own weight, in the direction of
# the code's sign. Code +5 is W1 + W4, 3.5 mV or 0.001944 of full scale, and
# code -16 with a W16 of 10 mV takes a 2 mV offset to -8 mV, -0.004444. Two
# counts of 2/16384 are 0.000244.
run plus5 scripts/model.tcl weighted_plus5.params
near {$plus5(mean)} 0.001944 0.000244
run minus16 scripts/model.tcl weighted_minus16.params
near {$minus16(mean)} -0.004444 0.000244

fails {trim_step_v or trim_weight_N}    scripts/model.tcl weighted_and_step.params
fails {from -31 to 31}                  scripts/model.tcl weighted_range.params
fails {trim_weight_N must not be neg}   scripts/model.tcl weighted_negative.params

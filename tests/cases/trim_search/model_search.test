# The production search on the loop model, 32768 bits a measurement. The
# offsets and weights are those of the counter cases, which pick the same
# codes. The model's count at a code must agree with the linear residual
# within two counts (0.22 mV), one for the count's rounding and one for the
# loop state at the end of the window.
set binary {0.7 1.4 2.8 5.6 11.2}

run positive scripts/trim_model.tcl search -offset 10 -weights $binary
equal {$positive(code)}         -14
equal {$positive(window)}       32768
near  {$positive(count_step_mv)} 0.10986 1e-5
near  {$positive(untrimmed_mv)} 10.0 0.22
near  {$positive(residual_mv)}  $positive(predicted_mv) 0.22
equal {$positive(measurements)} 6

run negative scripts/trim_model.tcl search -offset -7.3 -weights $binary
equal {$negative(code)}        10
near  {$negative(untrimmed_mv)} -7.3 0.22
near  {$negative(residual_mv)} $negative(predicted_mv) 0.22

run uneven scripts/trim_model.tcl search -offset 12 -weights {0.65 1.38 2.71 5.9 10.8}
equal {$uneven(code)} -17

run beyond scripts/trim_model.tcl search -offset -30 -weights $binary
equal {$beyond(code)}        31
near  {$beyond(residual_mv)} -8.3 0.22

run negative_zero scripts/trim_model.tcl search -offset 0.3 -weights $binary
equal {$negative_zero(word)} 32

# At 1710 mV full scale a count is 0.104 mV. W4 leaves -1.7 mV, W2 leaves
# -0.3 mV and W1 overshoots to +0.4 mV.
run narrow scripts/trim_model.tcl search -offset -4.5 -weights $binary -fullscale 1710
near  {$narrow(count_step_mv)} 0.10437 1e-5
near  {$narrow(untrimmed_mv)}  -4.5 0.21
equal {$narrow(code)}          6

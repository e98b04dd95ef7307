# The input of each cycle equals the bit of the next one, so the error is
# zero. A swapped edge, a missing one-cycle delay, a sign or a factor of 2 on
# either side would all leave an error of several percent.
run sine scripts/convert.tcl -mode sine sine_aligned.dat
near  {$sine(sine_error_pct)} 0.0 1e-4
equal {$sine(sine_cycles)}    200

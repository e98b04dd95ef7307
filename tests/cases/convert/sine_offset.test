# Bits with a mean of exactly 0.5 in every 32 cycles against an input of 0.4
run sine scripts/convert.tcl -mode sine sine_offset.dat
near  {$sine(sine_error_pct)} 10.0 1e-3
equal {$sine(sine_cycles)}    224

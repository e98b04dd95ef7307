# Two runs decimated apart: two outputs at 10 % and two at 20 % give an rms
# error of sqrt((2 x 1 + 2 x 4) / 4) x 10 % = 15.811 %. Decimating across the
# join would give six outputs and another figure.
run sine scripts/convert.tcl -mode sine sine_split_first.dat sine_split_second.dat
near  {$sine(sine_error_pct)} 15.8114 1e-3
equal {$sine(sine_cycles)}    256

# One half alone gives two outputs, under the four needed
fails {give 2 decimated outputs} scripts/convert.tcl -mode sine sine_split_first.dat

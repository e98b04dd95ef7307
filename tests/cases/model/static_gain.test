# A constant summing-node error c acts as an input offset of -c: half scale
# reads 0.49 with c = 0.01. A count step is 2/16384.
run offset scripts/model.tcl static_offset.params
near  {$offset(mean)} 0.49 0.0005

# A straight table of slope 1/100 is the finite gain of 40 dB
run table scripts/model.tcl static_linear.params
run gain  scripts/model.tcl gain_linear.params
near  {$table(mean) - $gain(mean)} 0 0.0002

fails {static_points must be 0 or a whole number} scripts/model.tcl static_one_point.params
fails {static_v1_N must rise with N}            scripts/model.tcl static_falling.params

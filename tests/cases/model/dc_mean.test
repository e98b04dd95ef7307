# Half-scale DC from reset: the mean of 4096 bits is 0.5 within the loop
# state, a few counts of 2/4096.
run half scripts/model.tcl half_scale.params
equal {$half(bits)} 4096
near  {$half(mean)} 0.5 0.002

# An input offset of 1 % of full scale, then trimmed out by code -10 of a
# 0.1 % step. A count step is 2/16384.
run offset scripts/model.tcl offset.params
near  {$offset(mean)} 0.01 0.0005
run trimmed scripts/model.tcl trimmed.params
near  {$trimmed(mean)} 0.0 0.0005

# A charge error of 0.001 of full scale on every step acts as an input
# offset of 0.001 / a1 = 0.005.
run charge scripts/model.tcl charge_offset.params
near  {$charge(mean)} 0.005 0.0005

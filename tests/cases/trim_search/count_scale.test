# A count is the ones of the window less half the window, and one count is
# 2/N of full scale.
run flat scripts/trim_model.tcl count alternating.bits -window 64
equal {$flat(count)}     0
equal {$flat(offset_mv)} 0

# 40 ones in 64 bits: a count of 8, a mean of 0.25, 450 mV at 1800 mV
run quarter scripts/trim_model.tcl count quarter.bits -window 64
equal {$quarter(ones)}      40
equal {$quarter(count)}     8
near  {$quarter(mean)}      0.25 1e-9
near  {$quarter(offset_mv)} 450 1e-6

# The production window of 32768 bits: three ones over half read 6/32768 of
# full scale, 0.32959 mV at 1800 mV and 0.31311 mV at 1710 mV, and forty
# under half read -4.39453 mV.
run plus scripts/trim_model.tcl count plus3.bits
equal {$plus(count)}     3
near  {$plus(offset_mv)} 0.329590 1e-6
run narrow scripts/trim_model.tcl count plus3.bits -fullscale 1710
near  {$narrow(offset_mv)} 0.313110 1e-6
run minus scripts/trim_model.tcl count minus40.bits
equal {$minus(count)}     -40
near  {$minus(offset_mv)} -4.394531 1e-6

# Bits after the window are not counted
run head scripts/trim_model.tcl count tail.bits -window 64
equal {$head(count)} 0
run whole scripts/trim_model.tcl count tail.bits -window 128
equal {$whole(count)} 32
near  {$whole(mean)}  0.5 1e-9

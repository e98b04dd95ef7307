# A count step is 2/4096 of full scale, and a residual reads as zero within
# half a step (0.4395 mV at 1800 mV full scale, 0.4175 mV at 1710 mV).
# W2 leaves 0.27 mV and W2 + W1 leaves -0.43 mV, which reads as zero and is
# kept at 1800 mV, and as an overshoot and is dropped at 1710 mV.
run wide   scripts/trim_search.tcl -offset 1.67 -weights {0.7 1.4 2.8 5.6 11.2} -window 4096
run narrow scripts/trim_search.tcl -offset 1.67 -weights {0.7 1.4 2.8 5.6 11.2} -window 4096 -fullscale 1710
equal {$wide(code)}           -3
near  {$wide(predicted_mv)}   -0.43 1e-4
equal {$narrow(code)}         -2
near  {$narrow(predicted_mv)} 0.27 1e-4

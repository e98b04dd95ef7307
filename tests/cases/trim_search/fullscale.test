# W1 leaves -0.215 mV: within half a count at 1800 mV full scale (0.2197 mV),
# so W1 is kept, and beyond it at 1710 mV (0.2087 mV), so W1 is dropped.
run wide   scripts/trim_search.tcl -offset 0.485 -weights {0.7 1.4 2.8 5.6 11.2}
run narrow scripts/trim_search.tcl -offset 0.485 -weights {0.7 1.4 2.8 5.6 11.2} -fullscale 1710
equal {$wide(code)}           -1
near  {$wide(predicted_mv)}   -0.215 1e-4
equal {$narrow(code)}         0
equal {$narrow(sign)}         1
near  {$narrow(predicted_mv)} 0.485 1e-4

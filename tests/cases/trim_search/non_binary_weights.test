# +12 mV against mismatched weights. W16 leaves 1.2 mV, W8 and W4 overshoot,
# W2 overshoots to -0.18 mV (a count of -2, since a step is 0.22 mV) and W1
# leaves 0.55 mV.
run trim scripts/trim_search.tcl -offset 12 -weights {0.65 1.38 2.71 5.9 10.8}
equal {$trim(code)}         -17
equal {$trim(magnitude)}    17
near  {$trim(predicted_mv)} 0.55 1e-4

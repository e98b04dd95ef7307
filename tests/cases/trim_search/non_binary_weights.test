# +12 mV against mismatched weights. W16 leaves 1.2 mV, W8 and W4 overshoot,
# W2 leaves -0.18 mV (a count of 0, kept) and W1 overshoots to -0.83 mV.
run trim scripts/trim_search.tcl -offset 12 -weights {0.65 1.38 2.71 5.9 10.8}
equal {$trim(code)}         -18
equal {$trim(magnitude)}    18
near  {$trim(predicted_mv)} -0.18 1e-4

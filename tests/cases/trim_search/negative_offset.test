# -7.3 mV: W16 overshoots to +3.9 mV, W8 leaves -1.7 mV, W4 overshoots to
# +1.1 mV, W2 leaves -0.3 mV and W1 overshoots to +0.4 mV (a count of 4 at
# 0.22 mV a count step).
run trim scripts/trim_search.tcl -offset -7.3 -weights {0.7 1.4 2.8 5.6 11.2}
equal {$trim(code)}         10
equal {$trim(sign)}         0
equal {$trim(magnitude)}    10
near  {$trim(predicted_mv)} -0.3 1e-4

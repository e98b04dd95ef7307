# -30 mV is more than the 21.7 mV of all weights together.
run trim scripts/trim_search.tcl -offset -30 -weights {0.7 1.4 2.8 5.6 11.2}
equal {$trim(code)}         31
near  {$trim(predicted_mv)} -8.3 1e-4

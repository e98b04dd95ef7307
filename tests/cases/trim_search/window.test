# With 1024 cycles a count is 1.76 mV, so the -0.5 mV left by W1 reads as
# zero and W1 is kept, unlike the 4096-cycle search of positive_offset.
run trim scripts/trim_search.tcl -offset 10 -weights {0.7 1.4 2.8 5.6 11.2} -window 1024
equal {$trim(code)}         -15
near  {$trim(predicted_mv)} -0.5 1e-4

# With 1024 cycles a count step is 3.5 mV, so the -1.2 mV left by W16 reads
# as zero and W16 is kept, unlike the 16384-cycle search of positive_offset.
run trim scripts/trim_search.tcl -offset 10 -weights {0.7 1.4 2.8 5.6 11.2} -window 1024
equal {$trim(code)}         -16
near  {$trim(predicted_mv)} -1.2 1e-4

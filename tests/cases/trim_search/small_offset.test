# A count step is 2/16384 of full scale (0.22 mV), so 0.08 mV counts as zero
# and the search stops at code 0 with TRIM[5] clear. Counting in steps of
# 1/16384 would read it as 1.
run zero scripts/trim_search.tcl -offset 0.08 -weights {0.7 1.4 2.8 5.6 11.2}
equal {$zero(code)}      0
equal {$zero(sign)}      0
equal {$zero(magnitude)} 0

# 0.3 mV counts as 2, but every weight overshoots, so only TRIM[5] is set.
run negative_zero scripts/trim_search.tcl -offset 0.3 -weights {0.7 1.4 2.8 5.6 11.2}
equal {$negative_zero(code)}         0
equal {$negative_zero(sign)}         1
equal {$negative_zero(magnitude)}    0
near  {$negative_zero(predicted_mv)} 0.3 1e-4

# a1 of 1/2.5 and a negative f2 must leave the ideal window
run wide scripts/model.tcl wide_a1.params -sndr 1
below {$wide(sndr_db)} 87.8
fails {cap ratios must be positive} scripts/model.tcl negative_f2.params -sndr 1

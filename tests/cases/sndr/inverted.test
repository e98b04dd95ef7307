# Every bit inverted gives the same figures.
run normal   scripts/sndr.tcl tone_minus6.bits
run inverted scripts/sndr.tcl tone_minus6_inverted.bits
near  {$normal(sndr_db) - $inverted(sndr_db)}         0.0 0.01
near  {$normal(signal_dbfs) - $inverted(signal_dbfs)} 0.0 0.01
equal {$normal(signal_bin) - $inverted(signal_bin)}   0

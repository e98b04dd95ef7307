# The same input noise under a tone of -6 and of -12 dBFS. SNDR must fall
# by 6 dB within 1 dB, and the signal level by 6.02 dB.
run full scripts/sndr.tcl tone_minus6.bits
run half scripts/sndr.tcl tone_minus12.bits
near  {$full(sndr_db) - $half(sndr_db)}         6.02 1.0
near  {$full(signal_dbfs) - $half(signal_dbfs)} 6.02 0.05
near  {$full(signal_dbfs)}                      -6.02 0.05
equal {$half(signal_bin)}                       67

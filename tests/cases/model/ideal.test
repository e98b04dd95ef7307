# The ideal loop against the plan's figures: 88.8 dB at -6 dBFS and 84.2 dB
# at -3 dBFS, tone at bin 63 (3076 Hz), last 65536 of 66560 bits. a1 of 0.4
# costs 5 dB, and k or a2 of 0.4 cost 1.8 dB.
run minus6 scripts/model.tcl ideal_minus6.params -sndr 1
near  {$minus6(sndr_db)}     88.8 1.0
equal {$minus6(signal_bin)}  63
near  {$minus6(signal_dbfs)} -6.0 0.02

run minus3 scripts/model.tcl ideal_minus3.params -sndr 1
near  {$minus3(sndr_db)}     84.2 1.0
near  {$minus3(signal_dbfs)} -3.0 0.02

# Ideal modulator, -6 dBFS tone at bin 41 with a third harmonic 40 dB below
run tone scripts/sndr.tcl third_harmonic_mid.bits
near  {$tone(sndr_db)}     40.0  0.1
equal {$tone(signal_bin)}  41
near  {$tone(signal_dbfs)} -6.02 0.02

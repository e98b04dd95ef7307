# Third harmonic 40 dB below the tone at bin 204, the last bin in band.
# Bin 205 of its lobe lies outside, so 1.25 of 1.5 of its power counts.
run tone scripts/sndr.tcl third_harmonic_inside.bits
near  {$tone(sndr_db)}    [expr {40.0 + 10 * log10(1.5 / 1.25)}] 0.1
equal {$tone(signal_bin)} 68

# The band ends at the last bin at or below it. At 9375 Hz that is bin 192,
# the third harmonic, so bins 191 and 192 of its lobe count (1.25 of 1.5).
run edge scripts/sndr.tcl square_1024.bits -band 9375
near {$edge(sndr_db)} [expr {9.5423 + 10 * log10(1.5 / 1.25)}] 0.01

# One hertz lower, only bin 191 counts (0.25 of 1.5).
run below scripts/sndr.tcl square_1024.bits -band 9374
near {$below(sndr_db)} [expr {9.5423 + 10 * log10(1.5 / 0.25)}] 0.01

# At 9300 Hz (bin 190) no harmonic is left in band, so there is no SNDR.
fails {no noise} scripts/sndr.tcl square_1024.bits -band 9300

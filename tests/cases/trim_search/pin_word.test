# The trim bench's search step runs the model and prints TRIM[5:0] with the
# sign in bit 5. +10 mV gives code -14 (model_search), so 32 + 14.
run positive tests/cases/trim_search/word_probe.tcl 1800 10 0.7 1.4 2.8 5.6 11.2
equal {$positive(word)}        46
equal {$positive(search_kept)} 1
equal {$positive(bit_files)}   6

# -7.3 mV gives code +10 (model_search), with TRIM[5] clear.
run negative tests/cases/trim_search/word_probe.tcl 1800 -7.3 0.7 1.4 2.8 5.6 11.2
equal {$negative(word)} 10

# +0.485 mV at 1710 mV full scale: W1 overshoots to -0.215 mV, about -2
# counts of 0.104 mV, so the search keeps only TRIM[5] and the word holds
# the sign of a zero magnitude.
run narrow tests/cases/trim_search/word_probe.tcl 1710 0.485 0.7 1.4 2.8 5.6 11.2
equal {$narrow(word)} 32

fails {each weight must be positive} tests/cases/trim_search/word_probe.tcl 1800 10 0.7 1.4 -2.8 5.6 11.2
fails {-offset must be a finite}     tests/cases/trim_search/word_probe.tcl 1800 10mV 0.7 1.4 2.8 5.6 11.2
fails {usage}                        tests/cases/trim_search/word_probe.tcl 1800 10 0.7 1.4 2.8 5.6

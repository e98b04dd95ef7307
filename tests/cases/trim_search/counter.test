# The search against a synthetic counter, with binary weights of 0.7 mV
set binary {0.7 1.4 2.8 5.6 11.2}
set probe  tests/cases/trim_search/counter_probe.tcl

# +10 mV at a count step of 0.110 mV (32768 bits, 1800 mV): W16 overshoots
# to -1.2 mV, W8 and W4 leave 4.4 and 1.6 mV, W2 leaves 0.2 mV (2 counts,
# kept) and W1 overshoots to -0.5 mV.
run positive $probe 10 $binary 32768 1800
equal {$positive(code)}         -14
equal {$positive(word)}         46
near  {$positive(residual_mv)}  0.2 1e-9
equal {$positive(measurements)} 6

# -7.3 mV: W16 overshoots to +3.9 mV, W8 leaves -1.7 mV, W4 overshoots to
# +1.1 mV, W2 leaves -0.3 mV and W1 overshoots to +0.4 mV.
run negative $probe -7.3 $binary 32768 1800
equal {$negative(code)} 10
equal {$negative(word)} 10

# +12 mV against uneven weights: W2 overshoots to -0.18 mV (-2 counts) and
# W1 leaves 0.55 mV.
run uneven $probe 12 {0.65 1.38 2.71 5.9 10.8} 32768 1800
equal {$uneven(code)}        -17
near  {$uneven(residual_mv)} 0.55 1e-9

# -30 mV is more than all weights together, 21.7 mV
run beyond $probe -30 $binary 32768 1800
equal {$beyond(code)} 31

# 0.04 mV reads as zero counts, so the search stops at code +0 after one
# measurement. 0.3 mV reads as 3 counts, every weight overshoots, and only
# TRIM[5] is set.
run zero $probe 0.04 $binary 32768 1800
equal {$zero(word)}         0
equal {$zero(measurements)} 1
run negative_zero $probe 0.3 $binary 32768 1800
equal {$negative_zero(word)} 32

# A count of zero keeps the bit. At 4096 bits a count is 0.879 mV at 1800 mV
# and 0.835 mV at 1710 mV, so W2 + W1 leaving -0.43 mV reads as zero and is
# kept at 1800 mV, and as -1 and dropped at 1710 mV.
run wide $probe 1.67 $binary 4096 1800
equal {$wide(code)} -3
run narrow $probe 1.67 $binary 4096 1710
equal {$narrow(code)} -2

# At 1024 bits a count is 3.5 mV, so the -1.2 mV left by W16 reads as zero
# and W16 is kept, where 32768 bits gave -14.
run short $probe 10 $binary 1024 1800
equal {$short(code)} -16

# +10 mV against binary weights of 0.7 mV, a count step of 2 x 1800/16384 mV.
# W16 overshoots to -1.2 mV. W8 and W4 leave 4.4 and 1.6 mV, W2 leaves
# 0.2 mV (a count of 2, kept) and W1 overshoots to -0.5 mV.
run trim scripts/trim_search.tcl -offset 10 -weights {0.7 1.4 2.8 5.6 11.2}
equal {$trim(code)}         -14
equal {$trim(sign)}         1
equal {$trim(magnitude)}    14
near  {$trim(predicted_mv)} 0.2 1e-4

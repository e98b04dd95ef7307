# Bits at -0.5 against -0.51, then at +0.5 against +0.47 (VREFP 1.71 V)
run dc scripts/convert.tcl -mode dc dc_low_first_high_worse.dat
near {$dc(dc_error_pct)}           3.0   1e-3
near {$dc(dc_mean_error_low_pct)}  1.0   1e-3
near {$dc(dc_mean_error_high_pct)} 3.0   1e-3
near {$dc(dc_level_low)}           -0.51 1e-5
near {$dc(dc_level_high)}          0.47  1e-5

# Levels of 256 cycles leave 192 after the 64 settling cycles.
equal {$dc(dc_cycles)} 192

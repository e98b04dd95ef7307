# Bits at +0.5 against +0.505, then at -0.5 against -0.535 (VREFP 1.89 V)
run dc scripts/convert.tcl -mode dc dc_high_first_low_worse.dat
near {$dc(dc_error_pct)}           3.5    1e-3
near {$dc(dc_mean_error_low_pct)}  3.5    1e-3
near {$dc(dc_mean_error_high_pct)} -0.5   1e-3
near {$dc(dc_level_low)}           -0.535 1e-5
near {$dc(dc_level_high)}          0.505  1e-5

# Bits at -0.5 against -0.48, then at +0.5 against +0.51 (VREFP 1.8 V)
run dc scripts/convert.tcl -mode dc dc_low_first_low_worse.dat
near {$dc(dc_error_pct)}           2.0   1e-3
near {$dc(dc_mean_error_low_pct)}  -2.0  1e-3
near {$dc(dc_mean_error_high_pct)} -1.0  1e-3
near {$dc(dc_level_low)}           -0.48 1e-5
near {$dc(dc_level_high)}          0.51  1e-5

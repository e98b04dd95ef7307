# The levels of dc_low_first_high_worse from two runs give its figures, in
# either order of the files.
run split scripts/convert.tcl -mode dc dc_split_low.dat dc_split_high.dat
near {$split(dc_error_pct)}           3.0   1e-3
near {$split(dc_mean_error_low_pct)}  1.0   1e-3
near {$split(dc_mean_error_high_pct)} 3.0   1e-3
near {$split(dc_level_low)}           -0.51 1e-5
near  {$split(dc_level_high)}          0.47  1e-5
equal {$split(dc_cycles)}              192

run swapped scripts/convert.tcl -mode dc dc_split_high.dat dc_split_low.dat
near {$swapped(dc_error_pct)}          3.0 1e-3
near {$swapped(dc_mean_error_low_pct)} 1.0 1e-3

# One run holds one level, and three runs with a two-level record hold four
fails {holds 1 level} scripts/convert.tcl -mode dc dc_split_low.dat
fails {holds 4 level} scripts/convert.tcl -mode dc dc_split_low.dat dc_split_high.dat \
    dc_low_first_high_worse.dat

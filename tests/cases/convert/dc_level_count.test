fails {holds 53 level}  scripts/convert.tcl -mode dc sine_aligned.dat
fails {holds 1 level}   scripts/convert.tcl -mode dc sine_offset.dat

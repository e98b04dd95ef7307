fails {0 rising clock edges}           scripts/convert.tcl -mode sine no_clock.dat
fails {clock interval of 4.125e-07 s}  scripts/convert.tcl -mode sine irregular_clock.dat

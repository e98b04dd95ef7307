fails {option -mode is required}   scripts/convert.tcl short.dat
fails {-mode must be sine, dc or bits}   scripts/convert.tcl -mode ac short.dat
fails {expected a data file}       scripts/convert.tcl -mode sine
fails {given twice}                scripts/convert.tcl -mode sine short.dat short.dat
fails {unknown option -points}     scripts/convert.tcl -mode sine -points 4 short.dat

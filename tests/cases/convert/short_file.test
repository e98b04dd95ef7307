fails {0 decimated outputs from 40 cycles} scripts/convert.tcl -mode sine short.dat
fails {holds 1 level}                      scripts/convert.tcl -mode dc short.dat
fails {holds no data}                      scripts/convert.tcl -mode sine header_only.dat
fails {header '' does not name}            scripts/convert.tcl -mode dc empty.dat

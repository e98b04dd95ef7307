fails {does not exist} scripts/convert.tcl -mode sine no_such_file.dat
fails {does not exist} scripts/convert.tcl -mode dc no_such_file.dat

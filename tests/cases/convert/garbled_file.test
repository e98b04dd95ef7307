fails {line 102: not a row of 7 numbers} scripts/convert.tcl -mode sine garbled_value.dat
fails {line 102: not a row of 7 numbers} scripts/convert.tcl -mode dc garbled_nan.dat
fails {line 102: .* is out of range}     scripts/convert.tcl -mode sine overflow_value.dat
fails {line 241: not a row of 7 numbers} scripts/convert.tcl -mode sine truncated.dat
fails {line 103: time runs backwards}    scripts/convert.tcl -mode sine time_backwards.dat
fails {does not name the columns}        scripts/convert.tcl -mode sine no_header.dat
fails {does not name the columns}        scripts/convert.tcl -mode dc wrong_header.dat

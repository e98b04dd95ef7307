fails {does not exist} scripts/sndr.tcl no_such_file.bits

fails {DVALID is never high}             scripts/convert.tcl -mode sine no_dvalid.dat
fails {DVALID falls in clock cycle 24}   scripts/convert.tcl -mode dc dvalid_drops.dat

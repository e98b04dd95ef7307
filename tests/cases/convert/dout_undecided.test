fails {DOUT is 0.900 V in clock cycle 24} scripts/convert.tcl -mode sine dout_undecided.dat

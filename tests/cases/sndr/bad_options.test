fails {expected one bitstream file}  scripts/sndr.tcl
fails {expected one bitstream file}  scripts/sndr.tcl square_1024.bits tone_minus6.bits
fails {unknown option -window}       scripts/sndr.tcl square_1024.bits -window 10
fails {option -fs needs a value}     scripts/sndr.tcl square_1024.bits -fs
fails {-fs must be a finite number}  scripts/sndr.tcl square_1024.bits -fs 3.2MHz
fails {-band must be positive}       scripts/sndr.tcl square_1024.bits -band -10e3
fails {power of two}                 scripts/sndr.tcl square_1024.bits -points 65000
fails {-points must be a positive}   scripts/sndr.tcl square_1024.bits -points 0x10000
fails {not below half of -fs}        scripts/sndr.tcl square_1024.bits -band 1.6e6
fails {the band holds only bins}     scripts/sndr.tcl square_1024.bits -band 400

fails {holds 1000 bits, 65536 are needed} scripts/sndr.tcl short_1000.bits
fails {holds 4095 bits, 4096 are needed} \
    scripts/sndr.tcl short_4095.bits -points 4096 -fs 4096 -band 60
fails {holds 0 bits} scripts/sndr.tcl empty.bits
fails {holds 0 bits} scripts/sndr.tcl comments_only.bits

# The second level lasts 255 cycles, which leaves 191 after settling and
# three decimated outputs. The first level, at 256 cycles, would give four.
fails {from cycle 256 gives 3 decimated outputs} \
    scripts/convert.tcl -mode dc dc_short_level.dat

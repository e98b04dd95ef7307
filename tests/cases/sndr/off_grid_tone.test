# A tone half a bin off the grid. Its Hann side lobes beyond three bins hold
# -41.53 dB of its power (from the Hann kernel of a pure sine at 16384 points),
# and the three bins each side hold its level.
run tone scripts/sndr.tcl off_grid_tone.bits -points 16384 -band 20e3
near  {$tone(sndr_db)}     41.53 0.2
equal {$tone(signal_bin)}  41
near  {$tone(signal_dbfs)} -6.02 0.05

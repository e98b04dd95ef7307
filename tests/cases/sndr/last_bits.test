# 4096 ones, then a square wave of period 256. Only the last 4096 bits count.
run square scripts/sndr.tcl square_256_after_ones.bits -points 4096 -fs 4096 -band 60
near  {$square(sndr_db)}     9.5407 0.01
equal {$square(signal_bin)}  16
near  {$square(signal_dbfs)} 2.0984 0.01

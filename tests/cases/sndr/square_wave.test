# Square wave of period 1024: only the fundamental (bin 64) and the third
# harmonic (bin 192) fall in band, and their ratio is sin(3 pi/1024) / sin(pi/1024).
run square scripts/sndr.tcl square_1024.bits
near  {$square(sndr_db)}     9.5423 0.01
equal {$square(signal_bin)}  64
near  {$square(signal_dbfs)} 2.0982 0.01

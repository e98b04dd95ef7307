# Every valid cycle gives a bit, the first one too: -1, then 64 alternating,
# then six periods of a +0.5 pattern, 176 ones and a sum of 95 in 257 bits
close [file tempfile bits_path]
run high scripts/convert.tcl -mode bits -out $bits_path dc_split_high.dat
equal {$high(bits)} 257
near  {$high(mean)} [expr {95.0 / 257}] 1e-6
near  {$high(dc_level)} [expr {0.47 * 256 / 257}] 1e-5

set channel [open $bits_path r]
set text [regsub -all -line {^#.*$} [read $channel] ""]
close $channel
file delete $bits_path
equal [regexp -all {1} $text] 176
equal [regexp -all {0} $text] 81

fails {takes -out}           scripts/convert.tcl -mode bits dc_split_high.dat
fails {takes -out}           scripts/convert.tcl -mode bits -out x.bits dc_split_high.dat dc_split_low.dat
fails {DVALID is never high} scripts/convert.tcl -mode bits -out x.bits no_dvalid.dat

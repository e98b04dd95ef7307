# A DC input of 0.3, far above the tone, must not count as the signal.
run tone scripts/sndr.tcl dc_and_tone.bits -points 16384 -band 20e3
equal {$tone(signal_bin)}  40
near  {$tone(signal_dbfs)} -12.04 0.05
above {$tone(sndr_db)}     60

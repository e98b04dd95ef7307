# Third harmonic 40 dB below the tone at bin 207, whose lobe (206 to 208)
# lies wholly above the band. Only the modulator noise is left.
run tone scripts/sndr.tcl third_harmonic_outside.bits
above {$tone(sndr_db)}    80
equal {$tone(signal_bin)} 69

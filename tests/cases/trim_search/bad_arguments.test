# Counting
fails {fewer than the window}          scripts/trim_model.tcl count short.bits -window 64
fails {line 2: '2' is not a bit}       scripts/trim_model.tcl count garbled.bits -window 64
fails {does not exist}                 scripts/trim_model.tcl count no_such_file.bits
fails {-window must be even}           scripts/trim_model.tcl count alternating.bits -window 63
fails {-window must be a positive int} scripts/trim_model.tcl count alternating.bits -window 0
fails {-fullscale must be positive}    scripts/trim_model.tcl count alternating.bits -fullscale -1800
fails {expected one bit file}          scripts/trim_model.tcl count
fails {usage}                          scripts/trim_model.tcl
fails {usage}                          scripts/trim_model.tcl sweep

# Search, all refused before the model runs
set weights {0.7 1.4 2.8 5.6 11.2}
fails {option -offset is required}      scripts/trim_model.tcl search -weights $weights
fails {option -weights is required}     scripts/trim_model.tcl search -offset 1
fails {option -offset needs a value}    scripts/trim_model.tcl search -weights $weights -offset
fails {-offset must be a finite number} scripts/trim_model.tcl search -offset 1mV -weights $weights
fails {-offset must be a finite number} scripts/trim_model.tcl search -offset inf -weights $weights
fails {five shifts}                     scripts/trim_model.tcl search -offset 1 -weights {0.7 1.4 2.8 5.6}
fails {five shifts}                     scripts/trim_model.tcl search -offset 1 -weights {0.7 1.4 2.8 5.6 11.2 22.4}
fails {five shifts}                     scripts/trim_model.tcl search -offset 1 -weights "0.7 \{1.4"
fails {each weight must be positive}    scripts/trim_model.tcl search -offset 1 -weights {0.7 1.4 0 5.6 11.2}
fails {each weight must be a finite}    scripts/trim_model.tcl search -offset 1 -weights {0.7 1.4 x 5.6 11.2}
fails {-window must be even}            scripts/trim_model.tcl search -offset 1 -weights $weights -window 4095
fails {-fullscale must be positive}     scripts/trim_model.tcl search -offset 1 -weights $weights -fullscale 0
fails {unknown option -code}            scripts/trim_model.tcl search -offset 1 -weights $weights -code 3
fails {unexpected argument}             scripts/trim_model.tcl search -offset 1 -weights $weights 5

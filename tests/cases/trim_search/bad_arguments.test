set weights {0.7 1.4 2.8 5.6 11.2}
fails {option -offset is required}      scripts/trim_search.tcl -weights $weights
fails {option -weights is required}     scripts/trim_search.tcl -offset 1
fails {option -offset needs a value}    scripts/trim_search.tcl -weights $weights -offset
fails {-offset must be a finite number} scripts/trim_search.tcl -offset 1mV -weights $weights
fails {-offset must be a finite number} scripts/trim_search.tcl -offset inf -weights $weights
fails {five shifts}                     scripts/trim_search.tcl -offset 1 -weights {0.7 1.4 2.8 5.6}
fails {five shifts}                     scripts/trim_search.tcl -offset 1 -weights {0.7 1.4 2.8 5.6 11.2 22.4}
fails {five shifts}                     scripts/trim_search.tcl -offset 1 -weights "0.7 \{1.4"
fails {each weight must be positive}    scripts/trim_search.tcl -offset 1 -weights {0.7 1.4 0 5.6 11.2}
fails {each weight must be positive}    scripts/trim_search.tcl -offset 1 -weights {0.7 1.4 2.8 -5.6 11.2}
fails {each weight must be a finite}    scripts/trim_search.tcl -offset 1 -weights {0.7 1.4 x 5.6 11.2}
fails {-window must be a positive int}  scripts/trim_search.tcl -offset 1 -weights $weights -window 0
fails {-window must be a positive int}  scripts/trim_search.tcl -offset 1 -weights $weights -window 4096.5
fails {-window must be even}            scripts/trim_search.tcl -offset 1 -weights $weights -window 4095
fails {-fullscale must be positive}     scripts/trim_search.tcl -offset 1 -weights $weights -fullscale 0
fails {unknown option -code}            scripts/trim_search.tcl -offset 1 -weights $weights -code 3
fails {unexpected argument}             scripts/trim_search.tcl -offset 1 -weights $weights 5

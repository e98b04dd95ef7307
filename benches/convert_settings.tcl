# ==============================================================================
#  convert_settings.tcl    record length and inputs of the conversion runs
# ==============================================================================
#
# convert_runs.tcl and agreement.tcl both read these, so that their decks of
# the high DC level stay equal and the two benches share that simulation.

# Paired cycles from DVALID in each run: 64 settling and 256 measured for a
# DC level, 320 for half a period of 5 kHz at 3.2 MHz, and one spare.
set record 321

# Input sources of each run, 1 kOhm per side behind them
set sources {
    dc {
        low  {{{0.5*vdd - 0.25*vdd}} {{0.5*vdd + 0.25*vdd}}}
        high {{{0.5*vdd + 0.25*vdd}} {{0.5*vdd - 0.25*vdd}}}
    }
    sine {
        first  {{sin({vdd/2} {vdd/4} 5k 0 0 0)}   {sin({vdd/2} {-vdd/4} 5k 0 0 0)}}
        second {{sin({vdd/2} {vdd/4} 5k 0 0 180)} {sin({vdd/2} {-vdd/4} 5k 0 0 180)}}
    }
}

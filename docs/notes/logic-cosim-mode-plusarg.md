# Logic: "+mode=preset" stops ngspice

**What failed.** The cosim wrapper read `+mode=preset|cold`. In a d_cosim model line,
`sim_args=["egal_cosim.vvp" "+mode=preset"]` made ngspice 45 stop at parse time with
`Undefined parameter [preset]` and `Cannot compute substitute`: its netlist parser takes `=word`
inside the quoted sim_args for a parameter reference. Numeric plusargs (`+preset_dac=100`) pass,
because `=100` is a number.

**Fix.** The wrapper keeps `+mode=preset|cold` for vvp's own command line and also takes the flags
`+mode_preset` and `+mode_cold` (`$test$plusargs`), which carry no `=`; decks use the flags.
tests/test_rtl.py runs the deck with `+mode_preset` and checks both forms on vvp's command line, and
that an unknown mode (`+mode=warm`) is reported as an error.

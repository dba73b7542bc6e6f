# A closed-loop run went on with no logic: the wrapper's path held a capital letter

**What failed.** A scratch copy of bench loop's typical deck, set to a 2 ps step for the step check, was
run from a folder whose name held a capital letter. Its log said `.../halfb/egal_cosim.vvp: Unable to
open input file.` and `mismatched XSPICE/co-simulator input counts: 4/0` (and output counts 23/0), then
ran the whole transient (65 CPU-minutes) with the logic's outputs held. ngspice exited normally and no
line of the log held the words that egal.spice's log check looks for.

**Cause.** ngspice lowercases the deck's text, the strings of d_cosim's sim_args included, so vvp was
asked for `halfb` instead of `halfB`. d_cosim then runs with no module behind it.

**Fix.** egal.loopdeck.closed_loop_deck refuses a wrapper path with capitals, and bench loop checks its
closed-loop log with egal.loopdeck.check_cosim_log: the wrapper's start line (`egal_cosim: mode=`) must
be there and neither of the two messages above, else the bench fails. The step check was run again from
a lowercase folder.

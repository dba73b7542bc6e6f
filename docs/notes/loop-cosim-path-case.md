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

**Then: a checkout whose own path holds capitals.** The refusal above made bench loop stop at every
corner in a clean clone under a folder whose name held capitals ("the wrapper's path ... holds
capitals"): the wrapper was compiled into the run folder and named in sim_args by its absolute path,
which holds the checkout's path, the user's to choose. Fix: the deck names the wrapper by its path
relative to the run folder, where ngspice runs (egal.loopdeck.wrapper_arg: `egal_cosim.vvp`); the
checkout's path never reaches sim_args. `.include` lines with capitals were tried and are read as
written (a scratch deck including a file under /tmp/capt/Dir_ABC ran). The refusal stays for a path
that would still hold capitals. Test: tests/test_loopdeck.py compiles the wrapper into a run folder
under `My_EGAL_Checkout`, runs a short d_cosim deck there (8 reference cycles) and checks the wrapper's
start line and its plusargs in the log. A scratch run of the same deck naming the wrapper by its
absolute path under a folder with capitals did not go on with the logic held this time: ngspice
waited with no CPU for over ten minutes and was stopped by hand, so the refusal before ngspice starts
is what guards it.

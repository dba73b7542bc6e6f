# Acquisition near a band's end: a rail in gear 0 sent the loop back to the band search

**What failed.** Bench logic's case band_overlap (5 GHz in the middle of the overlap of bands 6 and 7 of
a synthetic table at 15 % overlap: band 6 at code 66) passed on the band search's own branch and failed
once the fb count's first flop moved to clk_ref's falling edge (the lock detector's change): the count
of one code step then fell on the other side of its whole number, the code search ended at code 39
instead of 53, and the loop never locked in its 4300 cycles (bench logic on the merged tree, 13:15 UTC:
failures 1 of 24; lock never 1, 854 ps peak to peak at the end). Its record (egal.cycle, the same
inputs): CAL ended at edge 2900 with band 6, code 39; gear 0 slewed the start's phase error of -1.37 ns
by slowing the ring, its integral step (1.75 codes a decision) took the integrator to 0 at edge 2904,
and at that rail the sequencer started the whole band search again (edge 2924), which ran past the
case's end.

**Why.** Two things that the specification's 10 % overlap brings together. The code search counts 256
reference cycles a step, so it resolves 1/256 in frequency (0.39 %), some 20 to 28 codes at the DAC's
0.7 to 0.93 MHz a code: a slow code near the target can count 256 and be judged fast, and the result
can lie that far from the 5 GHz code (band_search's header said "under 3 codes", a figure from the
8-bit DAC; it now says 20 to 28). And at 10 to 15 % overlap a target in an overlap lies within some
15 % of the codes of a rail in either band. Gear 0 slews the phase step of the start at its full
proportional and integral steps, and its integrator can touch the rail for tens of edges while the band
holds the target; the sequencer took any rail in ACQ as proof that the band cannot reach it.

**Fix (rtl/seq.sv, egal/ctrl.py).** In ACQ a rail sends the loop back to the band search only in gear 1
or 2 (once gear 0 has settled, the integrator sits near the target's code, and a rail there means the
band cannot reach it). A target that the band truly cannot reach keeps gear 0 slipping cycles, so that
it never settles and shifts: ACQ is now bounded, ACQ_MAX = 2048 edges (6.6 us) from its entry, after
which the band search starts again. The window timer counts the stay (cleared at each entry to ACQ: a
preset load, the search's result, a loss of lock's gear reset). Longest stays in ACQ over bench logic's
24 cases (egal.cycle on the cases' inputs, 13:25 UTC): 945 edges (drift_fast, the ring drifting at 4
times the tracking gear's slew), 97 to 329 in the others. Cost: a comparator on the existing timer, no
flop.

**Tests that failed before the fix** (tests/test_ctrl.py, the RTL replayed in Icarus edge by edge
against egal.ctrl): test_rail_in_gear_0_is_not_acted_on (the integrator at 0 in gear 0 from R9 on; ACQ
holds 2048 edges: before, CAL 5 edges after ACQ's entry) and test_acq_is_bounded_away_from_the_rails
(decisions in runs of 10 never settle gear 0; CAL 2048 edges after each entry: before, ACQ forever).
test_rail_in_gear_1_sends_to_cal passes before and after (the rule kept in gear 1). Bench logic's
band_overlap: failed on the merged tree before this fix, passes after (lock at 11.95 us, band 6).

**Runs.** `python3 benches/logic.py` (SIGNOFF_DIR in /tmp, 13:30 UTC): failures 0, cases 24,
cal_fail_cases 3, x_outputs 0, 0.67 CPU-minutes; `python3 -m pytest -q tests`: 430 passed. Not run
here: the model's and the loop's benches (the clean-clone CI runs them).

## Later: the time limit at a slip

ACQ_MAX edges in ACQ now end it at a cycle slip only, and the fourth loss of lock before any lock since the filter's
last load starts the search: a ramp of the ring that gear 2 follows no longer restarts the band search in mid-ramp,
and a band that cannot reach the target, whose slipping phase can shift the gears up to TRACK, still ends in a new
search (the note "Logic on a real die: long runs before lock, the time limit in a ramp, the band further from a
rail, and the DAC's steps in the cycle model", section 2). The tests named above keep their expectation with fb
slipping in their stimuli (a band that cannot reach slips cycles); without a slip ACQ holds.

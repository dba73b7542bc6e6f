# Bench loop: a closed-loop length from the transistors' own settling (a staged run)

**What failed.** The closed loop's length came from the phase-domain model's run from the same presets
and step: the first cycle after the model's settling from which 64 cycles stayed within 15 ps, plus
64, plus 10 (docs/notes/loop-cost.md). The model's settling is not the transistors' (agree_settle is
missed at typical and fast), and its 15 ps hold came late in the logic's second gear: in the CI run of
7b0fbd9 the transistors had settled 89, 78 and 116 cycles before the end at typical, slow and fast,
where the rows need 64, so 25, 14 and 52 reference cycles (80 to 166 ns, some 5 to 13 CPU-minutes a
corner) were simulated for nothing.

**Fix.** The closed loop runs in ngspice's pipe mode (egal.spice.run_staged): it halts at FIRST_ACT +
10 + 64 + 4 reference cycles, reads what has been simulated, and goes on stage by stage until the
record holds, after the transistors' own settling (egal.loopdeck.figures: the cycle after the last one
outside 20% of the step from the mean of the last 64), 64 + 4 cycles, and its last 64 cycles lie
within the rows' 20 ps peak to peak (egal.loopbench.cycles_needed and next_halt, with their tests in
tests/test_loopbench.py); at most 220 cycles, where the rows then fail. A halt does not change the
integration: ngspice pauses at an accepted time point and resumes from it (tests/test_spice.py runs an
RC deck both ways; it adds a time point or two, as a breakpoint does).

**Measured at typical** (`signoff sim signoff/egal.toml loop --corner typical` of this change in a copy
of the tree, 12:10 to 12:37 UTC, the machine shared with five other runs; CPU from the bench's rusage of
its children; the same corner of the commit before, run at the same time, beside it):

| | before (model's length) | staged |
|---|---|---|
| closed-loop cycles | 128 | 109 (halts at 91, 106, 109) |
| closed-loop CPU | 1139.3 s (416 ns) | 863.4 s (353.5 ns) |
| whole bench's simulations | 1219.5 s | 944.8 s |
| phase error, cycles 0 to 108 | | the same within 0.04 ps |
| phase_pp_ps (last 64 cycles) | 17.165 | 18.429 |
| hold_cycles, settle_cycles, gear_shifts | 89, 28, 2 | 69, 29, 2 |
| power_mw | 0.5642 | 0.5642 |

The held window now starts four cycles after the settling, where the second gear is still taking up
the first gear's last overshoot (the shift to it is at cycle 43, and the window holds cycles 45 to
108): phase_pp_ps rises from 17.17 to 18.43 ps, which is what the loop holds right after settling.
At slow the same rule on the commit before's record (settled at cycle 37, 105 cycles) gives 17.11 ps,
as the whole 114 did.

**The first rule (settling + 68 alone) was not enough.** At the fast corner the 20% band (34 ps of a
167 ps step) already holds the first gear's limit cycle: the transistors settle at cycle 27 while the
logic is still in gear 0 (it shifts at 36 and 84), so 95 cycles would have ended with 43 ps peak to
peak in the last 64 (read on the record of the commit before, fast, 143 cycles at 3 ps), and the
rows would have failed on a run cut short rather than on the loop. The run therefore also goes on
while the last 64 cycles swing wider than the rows' 20 ps. On the records of the commit before, the
first 64-cycle window within 20 ps ends at cycle 109 at typical (18.4 ps), 101 at slow (17.1) and 113
at fast (19.0; 16.2 from cycle 130 on, in the third gear): each is the plateau that follows the last
overshoot leaving the window, not a value that creeps under the limit. So phase_pp_ps is the swing
held once the loop first holds the rows' limit for 64 cycles after settling; the steady swing of the
tracking gear is bench model's (its limit cycle).

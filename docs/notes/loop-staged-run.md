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
outside 20% of the step from the mean of the last 64), 64 + 4 cycles (egal.loopbench.cycles_needed and
next_halt, with their tests in tests/test_loopbench.py); at most 220 cycles. A halt does not change the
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

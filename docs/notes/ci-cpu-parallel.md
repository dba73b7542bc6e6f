# CI: 197.2 CPU-minutes against 150, with every core of the machine in use

**What failed.** The clean-clone CI run of commit 0ecdd71 (2026-12-19, 18:45 UTC, `.ci/run` with an
empty HOME) ended SIGNOFF OPEN with every flow row met and the layout fault caught, but its children
used 197.2 CPU-minutes against the budget of 150, so `.ci/run` failed. `make test` took 3211 s of
wall time. The sign-off run used every core of this 8-core machine (signoff's default).

Where the CPU went, from each bench's own report of its simulations' CPU in that run:

| bench | runs | CPU-s |
|---|---|---|
| loop | 3 | 5005 (1885, 1503, 1617) |
| flow | 1 | 2405 (detailed routing 1769) |
| model | 6 | 1517 (241 to 271 a run) |
| dco | 12 | 1053 (95 to 108 a run) |
| faults dco_latch_wide, dco_latch_wide_speed | 6 + 6 | 898 |
| fault flow_no_tracks | 1 | 530 |

**Why.** The same work costs more CPU with more runs beside it. Bench dco at typical alone (its four
runs at once on the otherwise idle machine, 19:42 UTC) took 62 to 65 CPU-s a run, against 95 to 108
in the CI run; the model's runs took 141 to 152 CPU-s and the dco runs 44 to 67 in the CI run of
dff6d57 (13:16 UTC), 241 to 271 and 95 to 108 in this one; the flow's first detailed-routing pass
took 365 s of CPU at 14:33 and 664 s in this run, for the same design and the same result.

**What was done.** `make test` runs the sign-off with `-j 2` (CORES in the Makefile), the machine
kind's stated size, which the CI's CPU budget assumes: fewer runs at once, more wall time (the CI has
120 minutes). A clean-clone CI run of that (commit 0e73ab9, 19:44 UTC) was stopped by hand at 20:29,
while bench loop at fast and bench flow ran, once its figures showed that it could not fit either: at 2 cores the same runs cost
only 15 to 20% less than at 8 (dco 854 CPU-s for its 12 runs against 1053; model 197 to 229 a run
against 241 to 271; loop 1365 and 1473 at two corners against 1503 to 1885). From those figures the
whole CI with the flow comes to some 165 to 170 CPU-minutes on this machine, and without the flow and
its fault to some 125 to 130.

**Left open.** Bench flow and its fault flow_no_tracks are out of the sign-off configuration (their
rows and the fault are on signoff/pending with the figures of the 18:45 run: every flow row met, the
fault caught); `make flow` runs the bench alone. To bring them back with some margin, about 30 CPU-minutes
must come out of the CI on this machine. Where they might come from, from the figures above: the detailed
router (1769 CPU-s of the flow's 2405 in the 18:45 run; docs/notes/flow-cost.md lists the settings
tried), and bench loop (some 74 CPU-minutes at 2 cores, docs/notes/loop-cost.md).

**The run without them.** The clean-clone CI run of 65b0ee4 (20:31 UTC, bench flow and its fault out,
`-j 2`) ended SIGNOFF OPEN in 5288 s of wall time with 148.1 CPU-minutes: within the budget by 1.9,
less than the run-to-run spread of bench loop (1365 to 1957 CPU-s a corner over the runs above). The
commit after it takes out the two runs of bench model that only the stretch rows with doubled wire
loads at typical and fast asked for (some 7 CPU-minutes in that run); no CI run was made of that
commit in this session.

**Back in the run (2026-12-20).** The layout fault is now flow_pin_spacing (flow_no_tracks above was
replaced: docs/notes/flow-layout-fault.md). With the 278-flop logic, bench flow's cheaper settings
(docs/notes/flow-cost.md) and bench loop, dco and model made cheaper (docs/notes/loop-cost.md,
dco-bench-cost.md, model-bench-sweep-and-supply.md), bench flow and its fault are back in
signoff/egal.toml. The clean-clone CI run of c5ac363 (08:47 UTC, `-j 2`, this machine with little else
on it) ended SIGNOFF OPEN, exit 0, every flow row met and the fault caught, in 2631 s of wall time for
`make test` and **84.4 CPU-minutes**:

| bench | runs | CPU-s |
|---|---|---|
| loop | 3 | 2890 (1099, 838, 953) |
| flow | 1 | 810 (detailed routing 563) |
| model | 4 + 1 under idac_filter_to_pbias | 434 + 88 |
| dco | 12 | 360 (21.5 to 41.3 a run) |
| faults dco_latch_wide, dco_latch_wide_speed | 6 + 6 | 299 |
| fault flow_pin_spacing | 1 | 56 |
| logic, and under band_search_sense | 1 + 1 | about 29 |

The landing CI of the same commit, on the machine that ran it, took 4450 s of wall time, 1.7 times
this run's; its CPU figure is not on record here. At 1.7 times this run's CPU it would be some 140
CPU-minutes: within the gate of 150, not within the aim of 130.

The clean-clone CI run of fdf5abe (09:56 UTC, the same machine, the logic with its third synchroniser
flop and the filter's wider update, the loop bench's detector output loaded by its kit input cell):
SIGNOFF OPEN, exit 0, 2631 s of wall time for `make test`, **83.8 CPU-minutes**: loop 2744 CPU-s
(1062, 760, 922), flow 790, model 435 + 98 under its fault, dco 446, the wide-latch faults 330, the
layout fault 60, logic 16 + 20.

**Later (2026-12-20, evening).** The CI's CPU gate now counts work (ngspice's counts and a reference deck
timed in the same run, docs/notes/ci-cpu-work-gate.md), and `make test` runs the sign-off on
min(4, nproc) cores.

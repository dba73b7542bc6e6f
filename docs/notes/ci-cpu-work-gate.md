# CI: a CPU gate that counts work, not the machine's speed

**What failed.** `.ci/run` failed when its children's CPU (bash `times`) passed 150 CPU-minutes. The same
work costs very different CPU on machines of the same kind and under load: the closed loop of bench loop
at typical took 115,726 time points at 3.69 Newton iterations a point in three CI runs, identical to the
digit, and 1062, 1341 and 2110 CPU-s; a clean-clone CI printed 162.7 CPU-minutes for work that printed
92 to 100 before, and failed with every figure unchanged; a landing machine ran 1.7 times slower than
this one (docs/notes/ci-cpu-parallel.md). The gate passed or failed by the machine.

**What was done.** The gate counts work (egal/work.py, its command line egal/work_cli.py, called by
`.ci/run`):

1. *A ledger of ngspice runs.* `.ci/run` sets `EGAL_WORK_LEDGER` to an absolute path
   (build/ci-work/ledger.jsonl). Every ngspice process that egal starts (egal.spice.run and run_staged,
   egal.tuning's sweep; no other code of the project starts ngspice outside pytest) appends one JSON
   line: the deck, its status, its own CPU (the change in the bench's children's CPU around it) and
   ngspice's counts. signoff's fault runs work on copies of the project but inherit the variable, so
   the absolute path collects them too. A line is one `write` under `flock` with `O_APPEND`; four
   processes writing 200 lines of 3 kB each at once left 800 whole lines (tests/test_work.py). Unset,
   nothing is written and no deck is copied: benches run alone as before.
2. *ngspice's counts.* `rusage` prints the circuit's Newton iterations, time points and equations, and
   `inventory` its devices by kind. ngspice counts from zero after `reset`: the tuning sweep (48 resets
   a run) showed 150 of its 9,300 accepted points in its last `rusage`. So a batch deck runs from a copy
   beside it (NAME.counted.sp: `egal.work.counted_deck`) that prints the counts before each `reset`,
   `source`, `remcirc`, `setcirc`, `quit` and the last `.endc`, each after a mark, and marks each
   `noise`/`ac` command, whose frequency points are read from ngspice's next "No. of Data Rows" line. No
   other line changes: bench dco (4 runs) and bench model (2 runs) at typical printed the same figures
   to the last digit with and without the copy (20:56 and 21:08 UTC against 20:52 and 21:00). A staged
   run is sent the same commands after its `rusage all`. A deck without a .control section, or with a
   .noise or .ac card, cannot be counted and fails while the ledger is set (none in the project).
3. *The work of a run* is its device-iterations: (Newton iterations + frequency points) x the
   circuit's BSIM-CMG transistors (`bsimcmg_va` in the inventory), summed over the segments between
   resets. Device evaluation is most of these decks' CPU (83% in the closed loop, loop-cost.md).
4. *A reference deck*, tests/cases/work_ref_ring.sp: a 15-stage ring of 3-fin RVT inverters, 24 ns at
   a 1 ps step, one thread: 72,396 iterations, 24,012 points, 30 transistors, 13.7 to 25.9 CPU-s here.
   `.ci/run` times it before `make test`, every 240 s while it runs (beside the benches, under their
   load) and after. A run with other counts (another ngspice or kit) fails: its time would be no
   measure.
5. *The gate*: work = device-iterations x RATE (reference CPU-s) + (all children's CPU - the counted
   runs' CPU - the reference runs' CPU) / ratio, ratio = median reference CPU of the run / REF_CPU_S.
   The second part is what ngspice does not count: bench flow's OpenROAD, Icarus outside ngspice, the
   model's Python, pytest (its ngspice runs too: tests/conftest.py keeps the ledger out of the tests),
   signoff, and any ngspice run that failed without printing its counts. It passes at work <= 150
   reference CPU-minutes and prints the raw CPU-minutes, the counts, the reference timings and ratio,
   both parts, and the CPU and counted work of each kind of deck.
6. *A run that cannot count or time its parts fails*: a missing, empty or garbled ledger or reference
   file, a run that succeeded without printing its counts (its bench fails and its line says
   "nocounts"), fewer than two reference runs, a reference run that failed or counted otherwise, or
   more CPU in the ledger and the reference runs than in all. A run that failed anyway (a fault's
   patched copy) is kept: its counts if its log holds them, else its CPU goes with the scaled part.

**Which figure tracks the work.** Measured in `signoff sim -j 1 signoff/egal.toml dco --corner typical`
(4 ngspice runs: 0 and 105 C, wire_scale 1 and 2), then `... model --corner typical` (18: nine decks at
wire_scale 1 and 2) and a 20 ns piece of the closed-loop deck at typical (egal.loopdeck through
run_staged, presets band 4 code 427: a design deck, not bench loop), with the ledger set, the reference
deck running in a loop beside them (one ngspice each, two at once), this 8-core machine shared with
other work (its 1-minute load 1.3 to 14.6). In the two runs marked "busy" four more processes ran
beside it all (two Python integer loops, two NumPy loops streaming 320 MB arrays).

| run (UTC, 2026-12-20) | busy | reference during: runs, median (range) | dco raw / normalised | model raw / normalised | loop piece raw / normalised |
|---|---|---|---|---|---|
| q1 21:04-21:13 | no | 25, 20.55 (14.5-25.9) | 166.8 / 129.9 | 245.9 / 191.5 | - |
| l1 21:14-21:33 | yes | 25, 16.60 (14.5-21.9) | 141.0 / 136.0 | 208.5 / 201.0 | - |
| lp1 21:39-21:40 | no | 4, 15.64 (14.3-17.5) | - | - | 49.4 / 50.5 |
| q2 21:44-21:53 | no | 28, 17.15 (14.2-21.1) | 133.5 / 124.5 | 212.4 / 198.1 | 62.7 / 58.5 |
| l2 21:53-22:13 | yes | 26, 17.77 (13.7-20.7) | 146.6 / 132.0 | 205.6 / 185.1 | 66.7 / 60.1 |

CPU-s; normalised = raw x 16.0 / the run's median reference during it. The counts were the same in every
run: dco 130,896 iterations, model 217,873 (and 1,300 frequency points), the loop piece 18,657 (3.65 a
point, the full loop's 3.69). Spread over the runs: raw CPU 1.25x (dco), 1.20x (model), 1.35x (loop
piece); normalised by the reference timed during the run 1.09x, 1.09x, 1.19x; normalised by the mean of
the before and after timings alone 1.20x, 1.26x, 1.20x (dco 122.2 to 146.7): a timing during the run
tracks the load better, hence the sampling in `.ci/run`. The busy processes did not raise the CPU: the
machine was already oversubscribed, and time waiting for a core is not CPU time (the reference's wall
time was 2 to 4 times its CPU in l1 and l2); the load that does raise CPU is other work on the cores
beside, which moved over the evening. All 121 reference runs of the session: 13.7 to 25.9 CPU-s, median
17.5, 10% and 90% points 14.9 and 21.2; within q1 alone 14.5 to 25.9.

How well the counts track CPU across the kinds of deck: CPU of a device-iteration per reference CPU-s
timed beside it (CPU-weighted over the runs above, with the spread of single runs):

| kind | runs | 1e-7 | single runs | raw CPU per device-iteration |
|---|---|---|---|---|
| dco sweep (egal.tuning, 49 segments a run) | 16 | 5.26 | 4.77-5.89 | 7.2-11.5 us |
| model: tuning sweeps | 24 | 5.08 | 4.09-6.30 | 6.3-12.3 us |
| model: ISF transient | 8 | 4.74 | 4.39-5.17 | 7.1-11.5 us |
| model: supply transients | 16 | 5.05 | 4.13-7.78 | 6.1-13.0 us |
| model: ring .noise (24 ops, 624 noise points) | 8 | 6.00 | 4.69-7.16 | 8.9-15.2 us |
| loop: closed loop with d_cosim (KLU, 2,800 R and C of the kit cells) | 3 | 6.11 | 5.59-6.43 | 9.0-12.1 us |

The blocks' decks agree within some 10% (5.03 over all of them); the closed loop costs 1.21 times as
much a device-iteration (Icarus inside ngspice, the kit cells' parasitic R and C, KLU). The short runs
(a few CPU-s) scatter most, their few overlapping reference runs being the noise. Iterations x equations,
the first figure tried, tracked worse: one rate fitted all these runs to 19% rms (the loop piece 1.1 us
per iteration-equation, the blocks' decks 2.5 to 3), device-iterations to 11%. A noise point costs about
one iteration: the ring .noise deck run twice with 50 points a decade instead of 5 (21:35 to 21:36 UTC)
took 2.8 and 4.3 CPU-s more for 388,800 more point-transistors, 7.2 and 11.1 us each, against 8.6 and
14.4 us a device-iteration in the same deck with 5 points a decade.

**The committed figures.** CPU_PER_DEVICE_ITER = 5.75e-7 is the kinds' figures weighted by the CI's
device-iterations, estimated from the counts above and the README's run counts: the closed loop some 64%
(427,000 iterations at typical, some 300,000 at slow and 380,000 at fast from their 100 and 94
cycles, 295 transistors) at 6.11e-7, its open-loop runs 7% taken
at 5.57e-7 (not measured: halfway), bench dco and model 29% at 5.03e-7. REF_CPU_S = 16.0 s is the
reference deck's time on this machine in the state of the CI run of 57e98cc (99.8 CPU-minutes, one of
those the budget of 150 was set against): its closed loop at typical took 1341.2 - 119.0 = 1222 CPU-s
for 1.26e8 device-iterations, which at 6.11e-7 a device-iteration per reference CPU-s means a reference
run of 15.9 s (15.1 to 17.4 with the loop pieces' spread), rounded up so that the gate is no less strict.
RATE = 5.75e-7 x 16.0 = 9.2e-6 reference CPU-s a device-iteration. With these, the closed loop's counted
work is 6% below its CPU at a reference of 16 s and the blocks' decks' 14% above: a change in the CI's mix
moves the work figure by that much, not the machine. Estimated for the run of 57e98cc (its ledger does
not exist): some 5.2e8 device-iterations, 4,780 reference CPU-s, and some 1,500 CPU-s of other work at a
ratio near 1: about 105 reference CPU-minutes against its raw 99.8. A new ngspice or kit changes the
reference deck's counts and fails the gate until REF_COUNTS, REF_CPU_S and the rate are measured again.

**Cores.** With the gate counting work, `make test` runs the sign-off on min(4, nproc) cores (the
Makefile's CORES; 2 on a 2-core machine, where nothing changes). The cost of more runs at once (each
simulation's CPU rises with its neighbours) falls on the reference timed during the run as on the
benches, so it shows in the raw figure, not in the work. Wall time: at -j 2 the spec check took 2836 s
and `make test` 2900 to 3200 s here, 5415 s on a slow machine. The sign-off's CPU is some 90 CPU-minutes
here, so at -j 4 it cannot take less than some 1,350 s, and the longest single bench (loop at typical,
some 1,340 CPU-s, more beside three others) bounds it too: an estimate of 1,800 to 2,400 s for
`make test` on this machine, not a measurement. A slow machine with 4 cores would come to about half its
5415 s; with 2 it stays as it was, under the CI's 120 minutes.

**Not run here.** `.ci/run` itself, bench loop and the whole sign-off (other work shares the cores): the
gate's figure for a whole CI run is the estimate above, not a measurement. A copy of `.ci/run` with
`make` standing in for two short runs of the reference ring through egal.spice.run (22:15 to 22:16 UTC,
empty HOME) went through: ledger, three reference runs, gate, exit 0. How OpenROAD's CPU moves against the
ngspice reference was not measured; its CPU (some 17% of a CI run) is scaled by the same ratio.

**Failure: an aborted transient's count.** The first clean-clone CI with the gate failed twice on one
cause: bench dco at slow, 0 C, stopped with "no work count in its log" (so its four rows were not measured
and the spec check failed), and the gate could not count the run. In that run's tuning sweep one
transient ends "timestep too small" (the sweep steps over it, as it always has), and ngspice 45 then
prints 3540 transient iterations against 1776 in all: the transient's 1770 counted twice. egal.work had
taken a transient count above the total as garbled. Fix: the total (which counts each iteration once)
is the work, as before. A transient count above the total is taken only from a segment whose own
output shows the aborted transient ("timestep too small" or "tran simulation(s) aborted"), and there
only up to twice the total; anywhere else it is refused as before. Tests hold that run's figures, the
same counts without the stop or with the stop in another segment (refused), and an aborted segment
over twice its total (refused). Every log of the clean-clone run of ceb0d51 (99 counted runs) parses
to the same counts under this rule. Bench dco at slow run again with the ledger set: its four runs counted, every row measured.

**Measured in a whole run.** The clean-clone `.ci/run` of 4ad9284 (2026-12-21, 03:34 to 04:11 UTC,
empty HOME, 8 cores here, the sign-off on 4; the corrector in bench loop, bench dcc out of the run):
SIGNOFF OPEN, exit 0. Work 140.6 reference CPU-minutes: 5,950.8 reference CPU-s of counted ngspice
work (99 runs, 6.47e8 device-iterations) and 2,173.1 CPU-s of other CPU at a speed ratio of 0.874
(the reference deck took 13.1 to 16.6 CPU-s in the run's ten timings, median 13.98 against the
committed 16.0: the machine ran faster than on the day the budget was set). Raw CPU 131.4 CPU-minutes.
The counted ngspice runs took 5,567.6 CPU-s against their 5,950.8 counted: bench loop's closed loops
1.01 CPU-s a counted second (Icarus runs inside them), every other kind of run 0.72 to 0.87.
`make test` took 2,172 s of wall time at 4 runs at once (the estimate above was 1,800 to 2,400 s).
The clean-clone run of ceb0d51 (04:13 to 04:50 UTC, the same benches and the same counts to the digit):
work 137.0 reference CPU-minutes, the reference deck's median 15.40 CPU-s (12.96 to 23.43: the machine
ran slower for part of the run, for a cause not recorded here), other CPU 2,187.0 s at a speed ratio of 0.963; raw CPU 131.2
CPU-minutes; make test 2,183 s. The two runs' work differ by 2.6 % where only the other CPU's scaling
moved.
The clean-clone run of 89abeae (05:06 to 05:50 UTC, the same counts): the machine ran slow, the
reference deck 13.06 to 20.81 CPU-s (median 16.71, ratio 1.045), raw CPU 151.9 CPU-minutes, over 150,
and work 138.2 reference CPU-minutes, within the gate; make test 2,557 s. The raw figure would have
failed the old gate on this run; the counted one did not move with the machine.
The clean-clone run of 009a1d2 (2026-12-21, 09:55 to 10:49 UTC, beside other simulations on the machine,
load 8 to 10 on 8 cores; the same ngspice counts to the digit): the reference deck 12.81 to 22.67 CPU-s
(median 18.05, ratio 1.128), raw CPU 143.5 CPU-minutes, work 129.4 reference CPU-minutes (the flow's
cheaper routing: its other CPU 2,045.1 s against 2,445.1), make test 3,131 s.

**The work by bench: the gate's file.** The gate printed its figures and the work of each kind of deck
only, so the work by bench was worked out by hand from a run's ledger and went stale in the README's
text. Now `python3 -m egal.work_cli gate ... --out FILE --run build/signoff/egal --checkout .` (as
`.ci/run` calls it) also writes its figures to build/ci-work/gate.json (egal.work.gate_record): the
work, its counted and its other part, the raw CPU, the reference timings, the counts, the work of each
kind of deck, and the counted work of each bench and each of its corner folders, with the checkout's
commit, whether its tracked files were unchanged, the time of the first and the last reference run and
the sha256 of the sign-off run's report.json. A bench is known from the deck's folder
(egal.work.bench_of): RUN/spec/BENCH/POINT/ of a sign-off run (`signoff sim` writes to RUN =
NAME.sim.BENCH), and RUN/faults/FAULT/run/spec/BENCH/POINT/ for a planted fault's run, which the copy
of the project writes into the project's own run folder (signoff's fault check runs
`signoff run --out build/signoff/NAME/faults/FAULT/run` in the copy). The ledger of
`EGAL_WORK_LEDGER=/tmp/doc-ledger.jsonl signoff sim signoff/egal.toml bias_start --corner typical`
(2026-12-21, 21:00 UTC) showed the form: two batch runs,
build/signoff/egal.sim.bias_start/spec/bias_start/typical/biasstart_op.sp and biasstart_tran.sp, 1.0
and 22.3 CPU-s, 0.28 reference CPU-minutes counted. A deck outside such a folder is summed apart. The
CPU that the counts do not cover (bench flow, bench logic, Python, pytest, signoff) is not split by
bench. The file changes nothing that the gate passes or fails: it is written whether the work is within
the budget or not, and a run that cannot be counted fails as before and leaves no file (an old one is
removed first). `make datasheet` reads it (WORK=, by default the run's build/ci-work/gate.json):
docs/datasheet.md's Work by bench (each bench, fault and corner) and the README's short table, and the
run's commit and start where no --commit or --run-note is given; a file whose report.json sha256 is
not the run's is refused. Tests: tests/test_work.py (the folders, a known answer in either order of
the ledger, the file, a garbled ledger), tests/test_datasheet.py (the tables, a file of another run or
garbled). Not run here: `.ci/run` itself, so no gate.json of a whole run exists yet.

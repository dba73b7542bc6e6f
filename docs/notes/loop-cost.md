# Bench loop: where its time went, what changed, and the step checked by halving

*The first two sections record the 8-bit DAC (its mid code 128) and the first logic, whose first decision came 13 reference cycles after reset; the 10-bit DAC's mid code is 512 and today's logic decides first at edge 5 (logic-start.md). The later sections say which design they measured.*

All CPU times here are ngspice's own (`rusage all`, or `/usr/bin/time -v` around one ngspice run, or
the bench's rusage of its children), one thread a run, on this 8-core machine while other runs shared
it (load 3 to 10): the same deck's CPU time moved by up to 40% with the load, so the time points and
Newton iterations, which do not move, are given beside it.

## Before: the bench as it was (typical corner)

Measured on the bench as committed before this change (`signoff sim signoff/egal.toml loop --corner
typical`, 06:43 to 06:51 UTC; the gain step and the placing run from the files' times, one thread):

| part | simulated | CPU |
|---|---|---|
| gain step: 16 bands at code 128, 4.5 ns each | 72 ns | 179 s |
| gain step: 5 codes of band 5 | 22.5 ns | 62 s |
| placing run (closed loop, logic held at its presets) | 22.4 ns | 135 s |
| closed loop, 110 cycles at 2 ps | 355 ns | about 2300 s: its first 15 ns took 97 s (below) |
| total | | about 2680 s, 45 minutes |

The closed loop's first 15 ns, as the bench wrote it (2 ps, Sparse 1.3, no `.save`, the first-cut
logic): 97.0 s, 7580 time points, 24280 Newton iterations (3.2 a point), 157 MB resident. Trials on
the same 15 ns (scratch copies of the deck):

| trial | CPU | time points | iterations (a point) | resident |
|---|---|---|---|---|
| as written: 2 ps, Sparse, every vector kept | 97.0 s | 7580 | 24280 (3.20) | 157 MB |
| 4 ps, `.save` of the read vectors, KLU | 54.8 s | 3828 | 14168 (3.70) | 24 MB |
| the same, vntol 1e-5 | 38.7 s | 3828 | 13934 (3.64) | 24 MB |
| the same, reltol 2e-3 | 43.2 s | 3827 | 13926 (3.64) | 24 MB |

Device evaluation (ngspice's "load time") was 80 to 83% of each run. Looser vntol or reltol left the
iterations where they were (the CPU differences of those rows are the machine's load), so the
tolerances stay as they were: the step sits at its maximum and the devices, not the tolerances, set
the Newton iterations. What was kept: a 4 ps maximum step (50 a 5 GHz period, checked below),
`.save` of the vectors that the bench reads, and KLU (the deck has no .noise).

## After

- The gain step and the placing run are gone. The presets come from an open-loop run of egal_analog
  with static levels on its band and code pins and its own loads, from the closed loop's start (the
  divider's stages high): a binary search over the bands at code 128 (4 runs of 3 ns at typical), one
  more code of the chosen band, and one placement run of about 25 ns that starts at the logic's register
  defaults (band 8, code 128), switches to the presets when the logic's outputs would, and gives the
  feedback's phase at the first decision; the reference is then delayed to place the step (the
  relation is exact while the ring holds its frequency in each stretch; benches/loop.py, place_step).
  One more 3 ns point (band 8 at code 96) gives the model the band that the logic shows before its presets.
- The loop's length comes from the model's run from the same presets and step (egal.cycle): the later
  of its entry into gear 2 and its settling, plus 64, plus 20.

Measured at typical (`signoff sim signoff/egal.toml loop --corner typical`, 07:04 to 07:49 UTC, the
logic of the register-programmed wrapper with its default gains; the bench's rusage of its children,
and `/usr/bin/time -v` around the whole command):

| part, typical | before | after |
|---|---|---|
| open-loop tuning and placement | 376 s (gain step 241 s, placing run 135 s) | 65.9 s (8 runs, 46 ns) |
| closed loop | about 2300 s (110 cycles, 355 ns, 2 ps) | 2363.7 s (161 cycles, 518 ns, 4 ps) |
| per simulated ns of the closed loop | 6.5 s | 4.56 s (131738 points, 3.69 iterations a point) |
| whole bench (user + system CPU of the command) | about 2680 s | 2438 s (40.6 minutes) |

So the bench is no cheaper: each simulated nanosecond costs 30% less, but the run is 46% longer and the
deck 33% larger. In the closed loop, device evaluation took 2111 s of 2614 s of analysis (81%), 4.34 ms
an iteration against 3.27 ms in the first-cut deck under a similar load: the ratio of their transistor
counts (about 363 against 273).

Slow (`signoff sim ... --corner slow` of a copy of this tree, 07:54 to 08:37 UTC, with the start-up
edge counted, docs/notes/loop-start-glitch.md): open loop 76.1 s, closed loop 2467.5 s (161 cycles,
4.78 s a simulated ns, 131310 points, 3.56 iterations a point), whole command 2554 s (42.6 minutes).
Fast: the bench stops in its open-loop runs at the 4 ps step (docs/notes/loop-fast-step.md); no fast figure.

| row (limit) | typical | slow |
|---|---|---|
| lock_typical / lock_corners: phase_pp_ps (at most 20) | 15.77 | 7.68 |
| lock_step: step_ps (at least 100) | 378.55 (placed 150 at the wrong edge, see the start-up note) | 187.91 |
| lock_hold: hold_cycles (at least 64) | 137 | 111 |
| lock_gear: gear_shifts (at least 1) | 2 | 3 |
| power: power_mw (at most 40, typical) | 0.2074 | (0.1749) |
| agree_settle: agree_settle_pct (at most 20) | 50.0, missed | 42.1, missed |
| agree_rms: agree_rms_pct (at most 20) | 5.85 | 7.28 |
| for the record: preset band, code (GHz); MHz/LSB; settle cycles transistors, model | 5, 118 (4.9958); 7.29; 12, 18 | 2, 104 (4.9911); 6.78; 38, 22 |

agree_settle is a count of whole cycles against a band edge: at typical the transistors' overshoot
after the -378.5 ps step peaks at +65 ps and the model's at +78 ps, against a band of +-75.7 ps (20% of
the step), so the model leaves the band once more and settles at 18 cycles against 12. The model's
plant takes the DAC's settling time as 0.3 ns (egal.cycle's default, not measured); with 0.1 ns it
settles at 12 cycles too (0%), at 0.5 ns at 18. Nothing in the bench was changed for it: the row is
missed as measured.

## Why the closed loop does not fit 12 CPU-minutes

- **Length.** With the logic's default gains the held peak-to-peak meets its 20 ps only in gear 2 or
  above: in the model (egal.cycle, typical tuning) gear 1's limit cycle spans 25 to 50 ps peak to peak
  and gear 2's 8 to 16 ps. Each gear shifts only at the end of a window of 16 decisions with balanced
  decisions, so gear 2 comes at cycle 61 to 109 of the model's runs (steps of +-150 and 120 ps, codes 117 to
  120), at cycle 108 in the transistor run above; the run must reach gear 2 and then hold 64 cycles.
  The bench takes its length from the model's run from the same presets and step (gear 2 or settling,
  whichever is later, plus 64, plus 20): 161 cycles at typical. Before the first decision the logic
  spends 13 reference cycles in reset, register writes and its idle wait (8 cycles after the last write).
- **Size.** Every logic output (23 bits) and input (3 bits) passes through a kit BUFx2_ASAP7_75t_R of 6
  transistors, the 11 outputs that go elsewhere drive a kit INVx1 each, and duty_hi comes from a TIELOx1:
  about 190 kit transistors beside egal_analog's 175. Device evaluation is 81% of the run.
- **What would fit.** At 4.56 s a simulated ns, 12 CPU-minutes less the open loop's minute hold some
  145 ns, 45 reference cycles: the 13 cycles before the first decision, the settling (12 cycles at
  typical) and 20 held cycles. The row asks 64 held cycles, so the target needs a cheaper deck or a
  logic that reaches its tracking regime within some 10 cycles of the step; neither is in this change.

## The step, checked by halving it once

The typical closed-loop deck of the run above (build/signoff/egal.sim.loop/spec/loop/typical/loop_run.sp,
161 cycles at 4 ps) was run again from a scratch copy with the step halved to 2 ps and the stop time cut
to 195 ns, 59 reference cycles (the whole 518 ns at 2 ps would have taken some 75 CPU-minutes, past the
time there was); nothing else changed. Both records were read with the bench's own functions
(egal.loopdeck.per_cycle and figures) over the same 59 cycles, with 20 cycles for the final mean and the
peak-to-peak (the 59 cycles end in gear 0, so these are not the rows' held figures).

| figure over cycles 0 to 58 | 4 ps (the bench) | 2 ps (halved) | difference |
|---|---|---|---|
| edge of the first decision (record index) | 11 | 11 | none |
| phase error at the first decision (step_ps, signed) | -378.55 ps | -409.10 ps | -30.6 ps (8%) |
| free-running drift before it, the ring against 5 GHz | | | 2.75 ps a cycle: the ring runs 0.086% slower at 4 ps |
| settle_cycles (20% of the step, final mean of the last 20) | 12 | 14 | +2 |
| peak-to-peak over the last 20 cycles (gear 0) | 72.55 ps | 73.11 ps | +0.6 ps |
| rms / mean over the last 20 cycles | 20.02 / 6.49 ps | 19.96 / 7.93 ps | -0.06 / +1.4 ps |
| DAC codes over the last 20 cycles | 113 to 115, 122, 123 | 113, 114, 121, 122 | one code |
| gear shifts | 0 | 0 | none |
| power_mw (last 20 cycles) | (0.2074, last 64 of 161) | 0.2070 | -0.2% |
| CPU | 2363.7 s for 518 ns (4.56 s/ns) | 1631 s for 195 ns (8.4 s/ns; 98217 points, 3.21 iterations a point) | |

**Reading.** The coarser step makes the ring run 0.086% slower (4.3 MHz, 0.6 of a DAC step), against a
size of 0.02% between 2 and 1 ps (docs/notes/loop-step-check.md): the error goes with the square of the step.
The loop takes it up in its integrator, and the presets and the model's plant come from open-loop runs
at the same 4 ps step, so they carry the same shift. It moves the phase error at the first decision by
31 ps (8% of the step) through the 11 free-running cycles, and from there the two runs take different
decision sequences (the codes part at cycle 26, by two cycles); their gear-0 limit cycles agree within
0.6 ps peak to peak. The step of 4 ps is kept, with this shift stated. **Not run:** the rows' held
figures (phase_pp_ps over the 64 held cycles, hold_cycles, gear_shifts, the held power) at 2 ps, which
need the whole 161 cycles; a halving at the slow or fast corner.

## At 10 DAC bits, with the ring at four times its current and the idac's filtered gate

**What failed first.** The first run of the bench on the new oscillator stopped in its first open-loop
point ("1 rising edge of clk_out between 1 and 3 ns"): with `uic`, every node without an `.ic` starts at
0 V, the supply node too, so the idac's 300 pF filter capacitor between its mirror gates (pg) and vdd
started charged to pg's voltage and lifted pg to vdd + 0.40 V when the supply came up; the mirror was off
and the ring starved (a scratch copy of the deck: pg 1.098 V, itune falling from 0.61 V to 0.13 V over
3 ns). **Fix:** every uic deck of the bench (and egal.oscfixture's uic fixture) sets `.ic` on pg and on the
diode node pbias at pg's operating point (egal.oscfixture.idac_gate_bias, one .op of the idac) and on the
analog supply node at vdd; the open-loop decks now power the interface's kit cells from their own source,
as the closed loop does, so that the start-up edge of the logic's clock input cell is the same in both.

**What changed for cost.** The kit cells stay on every logic output that reaches egal_analog (band and dac,
14 kit BUFx2) and on every logic input; the status bits, the gear and the trim (whose block is not built)
are observed at their bridge outputs with no kit cell and no INVx1 load (11 BUFx2 and 11 INVx1 fewer).
The run's length comes from the model's run from the same presets and step: the first cycle after the
model's settling from which 64 cycles stay within 15 ps peak to peak (a quarter below the row's 20 ps),
plus 64, plus 10. With the 10-bit DAC the logic's second gear already holds that in the model.

**Measured** (`signoff sim signoff/egal.toml loop --corner typical`, the commit before the tracking gear
was set from bench model, so with the first 10-bit gains and the old length rule of gear 2 plus 64 plus 20;
CPU from the bench's rusage of its children, the machine shared at load 3 to 9):

| part, typical | CPU |
|---|---|
| open-loop tuning and placement (8 runs) | 92.8 s |
| closed loop, 169 cycles, 541 ns at 4 ps | 1914.0 s: 3.52 s a simulated ns, 138422 points, 3.70 iterations a point |
| whole bench | 2006.7 s (33.4 minutes) |

Figures of that run (schematic): step_ps 176.86, phase_pp_ps 6.57, hold_cycles 146, gear_shifts 3,
power_mw 0.564; the transistors settled 11 cycles after the first decision. With the new length rule the
lengths at the three corners are 129 (typical), 115 (slow) and 143 (fast) cycles, some 24 CPU-minutes a
corner at 3.5 s a simulated ns: still twice the 12-minute target. What sets it is the model's settling
(28 to 30 cycles after the first decision, against the transistors' 11 at typical: the agreement row
agree_settle misses for the same reason, see signoff/pending) and the 64 held cycles themselves (205 ns,
some 12 CPU-minutes alone at this deck's cost).
**Not run:** the halving of the 4 ps step on the 10-bit design.

## The 4 ps step halved once on the 10-bit design (typical)

Bench loop at typical was run from a scratch copy of the tree with its maximum step halved to 2 ps
(every deck of the bench: the open-loop tuning, the placement and the staged closed loop; the code of
dbbf436, whose staged run stopped at the settling plus 68 cycles), beside the same bench at 4 ps
(12:10 to 12:50 UTC, the machine shared with five other runs). Both records were read with the bench's
own functions.

| figure | 4 ps | 2 ps | difference |
|---|---|---|---|
| presets (open-loop tuning at the bench's step) | band 4, code 452, 5.0064 GHz | band 4, code 447, 5.0066 GHz | 5 codes: the ring runs 0.1% slower at 4 ps, as measured before |
| step_ps | 176.86 | 175.80 | -0.6% |
| gear shifts (cycle) | 43, 91 | 35, 67 | the decision sequences part in gear 0 |
| settle_cycles | 29 | 26 | -3 |
| gear 1's swing, 32-cycle windows | 17.2 to 18.4 ps | 17.8 ps | within 1 ps |
| gear 2's swing, 32-cycle windows | 10.1 ps | 7.4 ps | |
| phase_pp_ps (last 64 cycles; the run stopped at the settling plus 68) | 18.43 | 23.24 (the window holds gear 1's entry overshoot of -46.6 ps) | |
| power_mw | 0.5642 | 0.5636 | -0.1% |
| closed-loop CPU | 863 s for 353.5 ns (2.4 s/ns) | 1327 s for 343.9 ns (3.9 s/ns) | |

**Reading.** The step moves the ring's frequency by 0.1% (taken up by the presets and the integrator)
and, from there, which decision the detector takes near a zero crossing; the two runs then shift
gears at different cycles (35 and 67 against 43 and 91). The swing each gear holds agrees within 1 ps in
gear 1, and gear 2's is smaller at 2 ps. phase_pp_ps as that run read it is not comparable: the halved
run stopped where its last 64 cycles still held gear 1's entry overshoot, which is why the staged run
now also goes on until its last 64 cycles lie within the rows' 20 ps (docs/notes/loop-staged-run.md).
The 4 ps step is kept. **Not run:** the halving at slow or fast, or of the 3 ps step at fast.

## What the interface's kit cells cost (typical, 15 ns)

The typical closed-loop deck of the 10-bit design (its first 15 ns, scratch copies, 11:49 UTC of the
session that made the staged run, the machine shared with three other runs): as the bench writes it,
295 BSIM-CMG devices (112 of them in the kit cells of the logic's interface and the link load), 1582
resistors and 1203 capacitors (nearly all from the kit cells' extracted netlists), 78.8 s, 3825 time
points, 13734 Newton iterations. The same deck with the 17 kit BUFx2 cells taken out (the bridges
driving the nets; an experiment only, not a bench: the specification puts a kit cell on every logic
signal) took 50.4 s for 3821 points and 13684 iterations. The kit cells are thus some 36% of the
closed loop's cost, in proportion to their share of the devices; they stay.

## 15 CPU-minutes a corner: where the time went in December 2026, what changed, what it cost

All runs: `signoff sim signoff/egal.toml loop --corner C` from this tree, one thread a run, on this
8-core machine; CPU is the bench's own rusage of its children (the figures it prints). Each run shared
the machine with one other bench loop run of this work and the other work on it (load 4 to 6 of 8, so
the CPU a run takes here is some 1.3 times what the same run takes on a quiet machine); the time
points and Newton iterations, which do not move with the load, are given beside it.

**Before** (the tree as the last CI run had it, typical, 02:11 to 02:38 UTC, load 3.1 rising to 5.5):

| part, typical | simulated | CPU | iterations |
|---|---|---|---|
| band search (5 points of 3 ns) and band 8 at code 256 | 18 ns | 35.5 s | 17421 |
| placement run with the model's holds | 42.6 ns | 92.5 s | 41718 |
| DAC steps (the oscillator fixture) | 33.2 ns | 41.5 s | |
| closed loop, 109 cycles: before the first decision (2.7 ns and 11 cycles) | 38 ns | about 154 s | |
| closed loop: settling (29 cycles) | 93 ns | about 377 s | |
| closed loop: held cycles (64 + 4) | 218 ns | about 884 s | |
| closed loop, all (3.69 iterations a point, 90043 points) | 353.5 ns | 1432.8 s | 332541 |
| whole bench | | 1602.5 s | |

(The closed loop's parts pro rata of its simulated time.) Of the closed loop's 1454 s of analysis,
device evaluation ("load") took 1213 s (83 %), the matrix's factoring 101 s (7 %), solving 30 s,
truncation 46 s, the rest (XSPICE events, bookkeeping) 64 s. The interface's kit cells, the first
10 ns of the closed loop (scratch copies, 02:40 UTC): as the bench writes it 44.5 s and 9106
iterations; with the logic and its bridges replaced by static sources on the kit cells' inputs 45.3 s
(9386): d_cosim and the bridges cost nothing measurable; with no kit cell on the interface either (an
experiment only: the specification puts one on every logic signal) 25.3 s (9910). So the 17 BUFx2,
the tie cell and their extracted networks are 44 % of the closed loop's CPU; they stay.

**What changed** (each with its note): the logic's faster start, merged from the logic's branch
(first decision acted on at edge 5, not 13: 8 cycles fewer before it); no margin past the 64 held
cycles and stages of at least 2 cycles; the stated 0.15 fF on every interface net
(docs/notes/loop-interface-loads.md), with which the fast corner's open-loop runs go through at 4 ps
(its closed loop does not: every fast run starts at 3 ps, docs/notes/loop-fast-step.md); the stop rule
that asks for what the comparison needs (docs/notes/loop-stop-comparison.md); the logic's output delay
(docs/notes/loop-logic-delay.md). The placement run is 36.5 ns (the faster start), not 42.6.

**After** (the commits of 04:00 UTC; the fast run started every run at 3 ps):

| corner | open loop | closed loop | cycles | iterations (a cycle) | whole bench | CI run of 65b0ee4, this machine (README) |
|---|---|---|---|---|---|---|
| typical (03:22 to 03:55) | 180.4 s | 1775.0 s (455 ns, 4 ps) | 141 | 426315 (3024) | 1955.3 s | 1640.8 s, 109 cycles |
| slow (03:56 to 04:21) | 166.6 s | 1297.8 s (330 ns, 4 ps) | 101 | 297652 (2947) | 1464.5 s | 1530.4 s, 106 cycles |
| fast (03:42 to 04:12) | 240.9 s | 1530.5 s (302 ns, 3 ps) | 94 | 361192 (3842) | 1771.5 s | 1957.0 s, 105 cycles |

The 15 minutes (900 s) are not met at any corner. What sets it:
- **Each cycle costs what it cost.** 3.0 thousand Newton iterations a cycle at 4 ps (3.8 at 3 ps) before
  and after; 12.6 s a cycle at typical at this load (7.9 s in the CI run of dff6d57). 900 s less the
  open loop's 170 to 240 s leaves 50 to 60 cycles at this load, fewer than the 64 held cycles alone;
  some 95 on a quiet machine.
- **The length is the loop's, and it turns on single decisions.** After the first decision the run
  needs the settling, 64 held cycles whose last 64 lie within 20 ps (the first gear's overshoots and
  the shift into the second gear must have left the window), and three settling times for the
  comparison. The model's runs from the typical presets (the held tuning and DAC delays of the 03:22
  run; steps of 100 to 200 ps every 4 ps, next_halt applied to each model record; scratch script,
  04:00 UTC) need 87 to 139 cycles after the first decision (median 98) as the step moves by a few ps.
  The 03:22 typical run drew a long one: after the shift into gear 1 at its cycle 27 the integrator's
  transfer left the phase at -46 ps for some 20 cycles (the model shows the same, cycle by cycle, and
  the logic from before its faster start gives the same model trajectory), so it settled in 46 cycles
  and the comparison needed 3 x 46 = 138 cycles from the first decision: 141 cycles, 32 more than the
  run before the change. Before this change that run would have stopped at 120 cycles and exited 1 in
  the comparison.
- **The fast corner at 3 ps**: a third more CPU a cycle than at 4 ps.

**Not done.** No way was found within the specification's interface (a kit cell on every logic
signal, 44 % of the cost) and the 4 ps step to cut the cost of a cycle; the logic's gear shifts and
its bumpless transfer, which set the length, are the logic's. Choosing the step by the model's run
length was not done: it would pick the stimulus for the bench's cost.

**In the clean-clone CI run of c5ac363** (2026-12-20, 08:47 UTC, this machine with little else on it,
the sign-off run on 2 cores): typical 1099.4 CPU-s (141 cycles, 1002.2 s of closed loop: 7.1 s a
cycle), slow 838.0 (100 cycles, 740.9 s: 7.4 s a cycle), fast 952.6 (94 cycles at 3 ps, 830.8 s: 8.8 s
a cycle); the open loop 97 to 122 s a corner. The cycle counts are those of the runs above within one (141,
100 against 101, 94; typical's settling again 46 cycles, from the same excursion after the first
shift), so the CPU differs mainly by the machine's load (the records were not compared cycle by cycle). So 15 CPU-minutes a corner is met at slow on a quiet machine (14.0 minutes),
not at fast (15.9) or typical (18.3), and not at any corner at the load of the runs above.

In the clean-clone CI run of fdf5abe (09:56 UTC, the same machine): typical 1062.4 CPU-s (141 cycles,
941.4 s of closed loop), slow 759.8 (100 cycles, 649.9 s), fast 922.2 (94 cycles, 806.2 s): slow 12.7
CPU-minutes, fast 15.4, typical 17.7, with the same cycle counts.

## Every corner at 4 ps, and kit tie cells on the outputs that the logic holds (2026-12-21)

Runs: `signoff sim signoff/egal.toml loop --corner C` from scratch copies of the tree named, two at a
time, the machine shared with other work (load 4 to 16), EGAL_WORK_LEDGER set. Counted work is the
ledger's (egal.work, reference CPU-minutes, docs/notes/ci-cpu-work-gate.md); "closed loop" is its
loop_run.sp line, "whole bench" the sum of its lines.

**What changed.** (1) The fast corner runs at 4 ps (docs/notes/loop-fast-step.md: the link INVx4's
output load). (2) The logic outputs to egal_analog that the logic holds at one level from its first
output on drive their ports through a kit TIEHIx1_ASAP7_75t_R or TIELOx1_ASAP7_75t_R (2 devices) in
place of a kit BUFx2_ASAP7_75t_R (6): the six trim bits (at the trim's reset value, 32; the run skips the
search) and each band bit that the register default (band 8) and the preset share
(egal.loopbench.tied_outputs). Not all ten band and trim bits: the band shows the default until the
wrapper writes the presets (edge 3) and then the preset, so a band bit in which the two differ switches
once in the run and keeps its BUFx2 (band 4 at typical: band3 and band2; band 9 at fast: band0). The
logic's tied bits are observed at their bridge outputs, read at every saved point and every reference
cycle from 0.425 ns (the logic's first output at the pins), and the bench fails if one leaves its level
(egal.loopdeck.check_tied; tests in tests/test_loopdeck.py and tests/test_loopbench.py). So the closed
loop holds 355 BSIM-CMG devices at typical (8 tie cells) and 351 at fast (9), against 387.

**The tie cells' start, found at fast.** In the first run with tie cells (22:18 to 22:50 UTC) the ports
started at 0 V (uic) and the placement run kept its ideal sources: the closed loop's step came out at
366.2 ps against the placed 450 (at 3 ps, with BUFx2 cells, 442). An open-loop run with the closed
loop's reference delay (scratch, 22:50 UTC) gave 833.3 ps at the first reference edge with sources and
756.7 ps with the three band tie cells, the closed loop 756.2: the tie cells move the ring's start from
uic (its one two-fin device against a source; band3 alone from a TIEHIx1 reached 0.36 V at 0.1 ns and
0.73 V at 0.5 ns), by 77 ps at that edge, not its running frequency (band 9, code 512, over 1 to 3 ns of a
static run: 5.03193 GHz with a source on band3, 5.03223 with a TIEHIx1, 5.03312 with a BUFx2). The
bench now starts each tied port at its level (.ic) and drives it through the same tie cells in the
placement run (egal.loopdeck.tie_lines), and the fast corner's step came out at 446.6 ps.

**The loop's rows with and without the tie cells (typical).** The same tree (the link load, 4 ps), one
run with the tie cells (a first form: tied ports from 0 V, sources in the placement run; 21:51 to 22:20
UTC), one with the tie cells taken out (22:21 to 22:53), and the final tree (22:54 to 23:33):

| figure | no tie cells | tie cells (first form) | tie cells (final) |
|---|---|---|---|
| phase_pp_ps | 15.049 | 15.050 | 15.064 |
| step_ps | 459.34 | 459.30 | 459.05 |
| hold_cycles, gear_shifts, cycles run | 86, 2, 107 | 86, 2, 107 | 86, 2, 107 |
| settle, transistors / model (cycles) | 17 / 16 | 17 / 16 | 17 / 16 |
| agree_settle_pct, agree_rms_pct | 5.882, 2.185 | 5.882, 2.185 | 5.882, 2.254 |
| power_mw (power_bbpd_uw) | 0.6237 (1.737) | 0.6237 (1.738) | 0.6237 (1.761) |
| every cycle's phase error against the run without | | within 0.049 ps (0.026 rms) | within 0.524 ps (0.264 rms) |
| DAC codes and gears, all 107 cycles | | the same | the same |
| closed loop: devices, Newton iterations, points | 387, 347028, 87295 | 355, 347000, 87295 | 355, 346981, 87295 |
| counted work: closed loop / whole bench | 20.59 / 23.63 | 18.89 / 21.93 | 18.89 / 22.01 |

The runs differ by the tie cells alone (the first form) and by the tie cells and the placement run's
tie cells (final, whose reference delay came out 0.1 ps earlier); the rest of each deck is the same. Every
row is met in each. The tie cells take 8% off the closed loop's counted work at typical (its iterations
and points unchanged: the work scales with the devices).

**Counted work by corner** (the review's figures: the clean-clone CI run of 384398a):

| corner | review (384398a) | before, this machine | after (final tree) | closed loop after |
|---|---|---|---|---|
| fast | 30.5 (3 ps) | 30.22 (3 ps; 1.13 of it two runs that stopped at 4 ps) | 23.12 (4 ps) | 19.79: 106 cycles, 351 devices, 367684 iterations |
| typical | 23.8 | 23.63 (the link load, no tie cells) | 22.01 | 18.89: 107 cycles, 355 devices, 346981 iterations |
| slow | 21.6 | not run | 19.99 | 17.05: 103 cycles, 355 devices, 313304 iterations |
| bench loop, three corners | 75.9 | | 65.12 | |

The "after" runs: fast and typical 22:54 to 23:33 UTC, slow 23:34 to 00:02 UTC (every loop row met at
each; slow: phase_pp_ps 12.286, step_ps 474.41, hold_cycles 82, gear_shifts 2, agree_settle_pct 0,
agree_rms_pct 2.744, power_mw 0.4987; 8 tie cells at its band 1). These are single runs on a shared
machine; the counts, not the CPU, are what compares with the review's CI run, and the CI run of this tree
is yet to be made.

"Before" at fast is a copy of 384398a with SMALL_STEP_CORNERS emptied (21:00 to 21:40 UTC): its placement
run and one band point stopped at 4 ps and ran again at 3 ps, and the rest ran at 3 ps, as the committed
bench runs them (101 cycles, 387 devices, 425750 iterations, 25.26 counted minutes of closed loop). At
fast the 4 ps step takes 18% off the closed loop's Newton iterations a cycle (4215 to 3469) and the tie
cells 9% off its devices (387 to 351): 25% less counted work a cycle, 0.250 to 0.187 reference
CPU-minutes. The cycle counts move with each run's trajectory (101 against 106 at fast), which the stop
rule follows, so the whole bench's figure moves by less.

## The auto-zeroed detector, and the detector as its loads where nothing reads it (2026-12-22)

duty_det's redesign (20 nm gates, a decision every reference period: the design note of duty_det, section
7) has 40 transistors against the first design's 25. Bench loop with it, every loop row met at each corner
(`signoff sim signoff/egal.toml loop --corner C -j 2`, one ledger a corner):

| corner | first detector (the "after" above) | whole new detector | new detector as its loads (closed loop) | closed loop: devices, Newton iterations |
|---|---|---|---|---|
| typical | 22.01 | 22.93 (03:19 to 03:52 UTC) | (the whole detector stays: the power row) | 370, as run |
| slow | 19.99 | 20.82 (03:53 to 04:20) | 18.90 (04:31 to 04:57) | 370 / 313268 against 330 / 313187 |
| fast | 23.12 | 24.14 (03:53 to 04:20) | 21.87 (04:31 to 05:00) | 366 / 368214 against 326 / 368047 |

(reference CPU-minutes of counted work, the whole bench at the corner.) The closed loop runs with
skip_trim: the logic never reads duty_hi, and its trim outputs are kit tie cells that the run fails on
if the logic moves one (loopdeck.check_tied). The detector reaches the loop only through its loads: on
clk_ref its clock inverter's and phase gate's gates (0.23 to 0.32 fF of charge a period over vdd by its
header, against 4.0 fF of wire and the other blocks' gates on the net), on clk_out R1 into its averager
(clk_out is not on the loop's path). So at slow and fast the closed loop holds the detector as its RC
network as drawn with those loads (egal.loopbench.DET_LOAD_CORNERS, through egal.dccbench.det_load_library,
the same reduction as bench dcc's decks with the trim on PWL sources), and the open-loop runs (the band
search, the code step and the placement) do at every corner (LoopBench.det_load_netlist). The power row
is the specification's at typical alone; there the closed loop keeps the whole detector, and the power
printed at slow and fast (0.4975 and 0.828 mW against 0.5225 and 0.8698 with the whole detector) is for
the record and says so in the bench's log.

With the whole detector and with its loads alone the loop's figures at slow: phase_pp_ps 13.252 and
13.252, step_ps 473.96 and 473.88, hold_cycles 82 and 82, the same settling and gear shifts; at fast:
phase_pp_ps 15.306 and 15.311, step_ps 446.61 and 446.61, hold_cycles 86 and 86, agree_rms_pct 0.455 and
0.453. The Newton iterations of the closed loop are the same to 0.05 %; the work falls with the 40
devices (11 % of the closed loop's).

The open-loop runs with the detector as its loads, at typical (`signoff sim signoff/egal.toml loop --corner
typical -j 2`, 05:04 to 05:30 UTC, the closed loop with the whole detector): the bench 22.59 reference
CPU-minutes against 22.93, its open-loop runs and the DAC step 2.91 against 3.25; every loop row met, with
step_ps 459.09 against 459.06, phase_pp_ps 15.064, hold_cycles 86, settle_cycles 17, agree_settle_pct
5.882, agree_rms_pct 2.257 and power_mw 0.6529 (power_det_uw 36.043) as with the whole detector in every
run. Slow and fast with the open-loop runs so were not run apart from the CI run.

# Bench loop: where its time went, what changed, and the step checked by halving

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

PENDING

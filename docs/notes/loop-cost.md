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

| part, typical | before | after |
|---|---|---|
| open-loop tuning and placement | 376 s | 66 to 88 s (7 runs, 43 ns) |
| closed loop | about 2300 s (355 ns, 2 ps) | PENDING |

## Why the closed loop does not fit 12 CPU-minutes

PENDING

## The step, checked by halving it once

PENDING

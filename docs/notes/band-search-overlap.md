# Band search: a false cal_fail at 10 % band overlap, and the retry in the adjacent band

**What failed.** The band search chose a band by its mid code: the slowest band that is fast enough at
the mid code, then a code search in that band. That is right only while each band's bottom lies below
the next slower band's mid frequency (about 50 % overlap). The measured tables overlap by some 35 %;
the specification promises at least 10 %. With less, a target between band b+1's mid frequency and
band b's bottom is reachable (band b+1, above its mid code), but the search takes band b, the code
search rails at code 0 and the logic reports cal_fail. On the measured slow table at 0 C 5.0 GHz sits
2 MHz from such a false cal_fail (band 1's mid 5.002 GHz, band 0's bottom 5.116 GHz). On synthetic
tables at 10 to 15 % overlap, two of the six new cases ended in cal_fail (below).

**Why, and the count's resolution.** A step counts n fb edges in W reference periods. n < W means
fewer than W fb periods fit into them: the band is slower than the target, a sound verdict. n >= W
can also come from a band up to 1/W slower (the count is whole): a band near the target can be counted
fast when it is slow (1/64 in the band steps), never slow when it is fast (to the edge jitter's 1e-5).
Both verdicts on band b+1 at its mid code can then lead to band b+1 or to band b.

**The fix (rtl/band_search.sv, egal/ctrl.py mirroring it).** When the code search ends at a rail, the
adjacent band is tried once with a new code search before cal_fail: after a rail at code 0 (code 1
fast enough) the slower band b+1, after a rail at the top code (too slow there) the faster band b-1.
cal_fail only when the retry rails too, or when there is no adjacent band (band 15 at code 0, band 0 at
the top code: every band too fast or too slow, as before, at the same time). The retry replaces the
last code step's result at that step's end, so the sequencer sees one search (seq.sv is unchanged).
Cost: one flop (retry; Yosys: band_search 5 flop bits, 4 before; 288 generic cells against 285;
egal_ctrl 283 flops against 282, 3546 generic cells against 3504). The logic's flow was not run.

**The retry's time, shortened by one step.** b+1 is exactly the band search's trial for band b's lowest
clear bit (b+1 with the bits below at 0), which was cleared because it counted slow at the mid code;
a slow verdict is sound, so b+1's 5 GHz code lies above the mid code. The retry in b+1 starts with the
top code bit at 1 (first trial 768) and takes 9 steps: 9 x 261 = 2349 cycles (7.5 us); the search
ends 5235 cycles (16.75 us) after its start, against 2886 (9.2 us). When all 9 trials are fast, the
result is the mid code (counted slow, the code above it fast), not a rail. Nothing sound is known of
b-1's mid code (b counted fast there may be wrong by 1/64), so that retry takes all 10 steps (2610
cycles; 5496 in all, 17.6 us); it needs a band fast at its mid code by the count and too slow at its
top, which no monotonic table with bands wider than 1/64 from mid to top gives, so it is tested only
by a stimulus. Cold-start lock with a retry, in bench logic: 19.44 us and 19.11 us, against the
specification's 20 us (11.4 to 11.9 us without a retry). The model's row lock_cold is judged on the
corner tables, where no retry happens; a table at the specification's least overlap can come within
0.6 us of the limit.

## Cases (bench logic; tables tests/cases/tuning_overlap_*.csv)

Made by benches/logic_tb/overlap_tables.py (synthetic, not measured; the files say so): 16 bands at
codes 0, 512, 1023, spans of 14 %, band steps of some 12 % as measured, adjacent bands overlapping by
10, 12.5 or 15 % (bench dco's overlap figure), scaled to place 5 GHz. Expected outcomes written in
cases.py before the runs. "Before": a scratch copy of d7aa028 with only the cases and tables added.

| case | 5 GHz placed | expected | before | after |
|---|---|---|---|---|
| band_above_mid | band 7, code 700: above its mid, below band 6's bottom (10 %) | lock, band 7 | FAIL: cal_fail, band 6 code 0 | pass, lock 19.44 us, code 700.11 |
| band_overlap | middle of bands 6/7's overlap (15 %) | lock, band 6 | pass | pass, 11.85 us, code 66.08 |
| band_mid_up_a | band 7, 24 codes (0.29 %) above mid | lock, band 7 | pass (counted fast) | pass, 11.39 us, 536.11 |
| band_mid_up_b | band 7, 96 codes (1.2 %) above mid | lock, band 7 | FAIL: cal_fail, band 6 code 0 | pass, 19.11 us, 608.11 |
| band_mid_down | band 7, 42 codes (0.5 %) below mid | lock, band 7 | pass | pass, 11.67 us, 470.11 |
| band_gap | gap between bands 6 and 7 (-6 %) | cal_fail | pass (cal_fail at 2.9k cycles) | pass (band 7 retried, code 1023, 5.2k) |

Lock: lock 1 over the last 256 cycles, band as stated, mean code within one code of the 5 GHz code,
lock by 20 us, tracking gear, phase within 20 ps pp, trim done.

## What was run

- Bench logic before, 6 new cases (LOGIC_CASES): failures 2, cal_fail_cases 1; 16.6 s user.
- `SIGNOFF_DIR=/tmp/egal/runs/band/logic python3 benches/logic.py`: failures 0, cases 20,
  cal_fail_cases 3, x_outputs 0, no edge differing from egal.ctrl; 30.9 s user, 0.3 s system
  (cold starts at 11.33 / 11.46 / 11.80 us). egal.cycle's cold starts on the three corner tables and
  the two cal_fail plants (the bench's seeds and noise) give the same outputs at every edge with the
  model of d7aa028 and with this one: no retry happens on them.
- The planted fault (band_search_sense), context line updated, `patch -p1 --dry-run` clean, bench
  logic on a patched copy: failures 12, cases 20, cal_fail_cases 0, x_outputs 0: caught.
- `python3 -m pytest -q tests`: passed. New tests replay each retry into the RTL in Icarus, edge by
  edge: the retry after a rail at code 0 and at the top code (their times, 5236 and 5497 edges), a
  retry that rails again (cal_fail), no neighbour (no retry); band_search's flop count; the tables.
  With the retry's known bit dropped in the RTL alone, and in both, the retry tests failed.
- Not run: signoff's loop and model benches, the logic's flow.

## Later: the split count

When the coarse search in band b ends within some 240 codes of b's bottom, a split count (b at code 0 and b + 1 at
the top code, 256 cycles in one count) takes the band whose code lies further from its rail; it finds band b + 1
where b cannot reach in the 261 cycles the rail count and the retry took (the note "Logic on a real die: long runs
before lock, the time limit in a ramp, the band further from a rail, and the DAC's steps in the cycle model",
section 3). band_overlap's middle of the overlap is a tie for it: that case now wants either band.

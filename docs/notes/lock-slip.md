# Logic: lock means lock (a slipping loop no longer reads locked)

**What failed.** Found on scratch copies of the logic, never committed:
- lock_det raised a loss of lock only once lock had been asserted (both lol_event lines were under
  `if (lock)`). In TRACK with lock still 0, nothing sent the loop back to acquisition: a slipping loop
  stayed in the tracking gear for ever.
- Its count test (1 count in 256, run_max 254) passed a loop that slips a cycle every 256 to 510
  reference cycles (0.2 to 0.4% off), and a loop slipping that way alternates its decisions over each
  slip, so the run test passed it too. With the tracking gear forced and presets 0.25 to 0.35% off,
  lock read 1 for 87% of the cycles while the loop slipped 10 to 14 times. A slow drift of the ring
  ended with lock = 1 and state DONE while a cycle slipped every 336 reference cycles.
- lol cleared itself at the next lock, so the SoC could miss a loss of lock that it had not yet read.

**Why.** fb_counter sampled the fb count on clk_ref's rising edge, where a locked loop's fb edges lie
(within a couple of hundred ps), so a locked window counted W or W +- 1 and the detector had to
tolerate 1 count; a slip had to be judged by windows, and only while locked.

**The fix.**
- fb_counter (rtl/band_search.sv): the synchroniser's first flop (gray_s1) takes clk_ref's falling
  edge, half a period from fb's edges in lock; gray_s2 and gray_s3 stay on the rising edge. Between
  two falling edges a locked loop has exactly one fb edge: fb_delta = 1 at every edge, and a slip gives
  0 or 2 with no ambiguity. fb_delta at rising edge k now counts the fb edges between the falling
  edges k-5/2 and k-3/2 (was: between rising edges k-3 and k-2); a band-search step counts from two
  and a half cycles after its trial (was two). gray_s1 has 1.6 ns to resolve instead of 3.2 ns. The
  SDC's crossing constraint is unchanged (comment only). In a scratch synthesis (Yosys, dfflibmap with
  the kit's slow RVT Liberty) the four flops map to DFFLQx4; the flow was not run.
- lock_det: an event is a slip (fb_delta != 1, judged at every enabled edge, the first too), a run
  over run_max, or a window whose count is off, whatever lock reads; lock drops at that edge and
  lol_event follows. The lock_n good-window rule is kept. ferr_tol's default goes from 1 to 0 (a
  window now counts W exactly; its count is off only after a CAL write that shortened it). Flops:
  run_bad became `bad` (an event in this window); 282 flops in all, as before.
- Bounded TRACK: every window that is not good raises lol_event, so TRACK either locks at the end of
  the lock_n-th window or leaves for ACQ: at most lock_n x W + 2 edges without lock (514 edges,
  1.64 us, at the defaults). The bounded-TRACK test (below) reached 513 and, with W = 64, 130 = 2 x 64
  + 2.
- seq: lol is sticky: it is set at a taken lol_event and cleared only by reset, a start, or a write of
  STATUS (0x10) with bit 3 set (regs.sv gives lol_clr; a set and a clear at one edge: set wins; a start
  at the edge of a lol_event clears it, as that event is not acted on).
- egal/ctrl.py mirrors all of it; n_fb now means the fb edges counted up to the falling edge before the
  rising edge. egal/cycle.py's Loop counts that way (the falling edge midway between the previous
  clocked reference edge and this one); Plant has drift_hz_per_s from drift_start_s. Bench logic passes
  the count taken at its "fall" action; tests/rtl/tb_replay.sv places each line's fb edges in the high
  phase before its falling edge; the reset test's fb is now at the reference rate (it drifted 0.6%
  and would now slip).

## Cases (benches/logic_tb/cases.py), before (d7aa028) and after

Before: a scratch copy of d7aa028 with the new cases.py, the ring drift ported alone into its
cycle.py, and its bench recording the falling-edge count for the record only (RTL and model fed as
on d7aa028). Both runs: `SIGNOFF_DIR=... python3 benches/logic.py`.

| case | expected | before | after |
|---|---|---|---|
| slip_forced_plus: preset +16 codes (+0.30%), gear 3 forced, no trim | every slip judged in TRACK/TRIM/DONE drops lock at the next edge, lol 1 and ACQ the edge after; lol sticky; lock never 1 | FAIL: 7 slips unseen, lol never rose, lock 1 on 1878 of 2400 edges | pass: 7 slips, 7 returns, lock 0 on every edge |
| slip_forced_minus: -13 codes (-0.25%) | the same | FAIL: 6 unseen, lock 1 on 1878 edges | pass: 6 slips, 6 returns |
| drift_slow: locked, then 0.25 x the slew limit (125 MHz/ms) from edge 1000 | no slip, lock held, lol 0; mean code within 0.5 of the drifted 5 GHz code | pass | pass: code 494.88 (drifted code 494.8) |
| drift_fast: 4 x (1994 MHz/ms) | each loss seen, ACQ in gear 0 after each (2 or more), lol sticky, code within 1.5 of the drifted code | FAIL: 1 return, then TRACK slipping unseen (edges 3278, 3929), code 486.19 against 476.46 | pass: 3 returns (each a run over run_max; no slip judged), code 476.56 |
| ref_stop (expectation changed): lol stays 1 until STATUS bit 3 is written at edge 2400, 0 after | | FAIL: lol fell at the relock (edge 1591) | pass |

drift_slow passes before too: it guards against a false loss of lock. In drift_fast the run test sees
each loss before a cycle slips. Every other case passes unchanged. After: failures 0, cases 18,
cal_fail_cases 2, x_outputs 0, 26 s wall, 0.45 CPU-minutes (14 cases took 16 s).

## The tracking gear's drift limit

Integral slew = ki (7/4096 code a decision) x DAC step at the 5 GHz code x 312.5 MHz:

| table | band, 5 GHz code | MHz/code | slew, MHz/ms |
|---|---|---|---|
| typical 0 C / 105 C | 4, 496 / 5, 668 | 0.934 / 0.754 | 499 / 403 |
| slow 0 C / 105 C | 1, 510 / 1, 222 | 0.928 / 0.870 | 496 / 464 |
| fast 0 C / 105 C | 9, 443 / 10, 488 | 0.937 / 0.838 | 500 / 447 |

run_max allows a decision bias of at most (254 - 1)/(254 + 1): 0.992 of the slew. Cycle model (scratch
scans, 6000 edges, ramp from edge 1000, both signs): noiseless, lock held at 0.95 x and lost (a run over
run_max) at 1.00 x at typical 0/105 C, slow 105 C and fast 0 C. With the bench's noise (0.5 ps a cycle,
0.285 ps on the reference; 2 seeds): held at 0.6 x at all four, lost at 0.7 x in 1 to 3 runs of 4. Slow
105 C with 0.9 ps: held at 0.4 x (186 MHz/ms), lost at 0.5 x in 2 of 4. tests/test_cycle.py checks 0.9 x
(held) and 1.1 x (lost) at typical, noiseless.

Against it, temperature (tables at one code, 0 vs 105 C): 2.24 (typical), 2.55 (slow), 1.97 (fast)
MHz/C; at a stated slew of 10 C/ms (the specification states none) that is 25.5 MHz/ms, 7 times under
the slow corner's 186 MHz/ms. Supply (0.57 / 0.76 / 0.48 MHz/mV above the DAC filter's corner): the
noisy limits are 0.52 / 0.24 (with 0.9 ps) / 0.62 mV/us; a stated regulator drift of 10 mV/ms gives
7.6 MHz/ms. A supply step is not a drift: in a scratch run (typical, the ring stepped while locked) a
0.75 MHz step (1.3 mV) raised lol by a run over run_max (0.5 MHz with noise), as
kp + 254 ki = 0.81 code predicts; no slip up to 5 MHz. That was so before this change too.

## What was run

`python3 -m pytest -q tests`: 417 passed. The new tests on d7aa028 (scratch copy, new tests and
tb_replay.sv copied in): 14 failed, the two updated latency tests among them, and the slips and sticky lol (lol 0 at R102), bounded TRACK
(1793 edges against 514, 513 against 130, 961 against 194), the falling-edge flop (Yosys) and the STATUS
clear. The band_search_sense patch applies (offset 23 lines) and bench logic catches it: failures 6.
Not run: bench flow, loop, model.

## Later: a long run before lock

A run longer than run_max before lock no longer ends TRACK: it marks its window (lock waits), and the sequencer
returns the filter to gear 2 once at a code; TRACK's bound is now (lock_n + 6) x W + 2 edges, 2050 at the defaults
(the note "Logic on a real die: long runs before lock, the time limit in a ramp, the band further from a rail, and
the DAC's steps in the cycle model", section 1). A slip still ends TRACK before lock as after it, and after lock a
long run is still a loss of lock: lock keeps its meaning.

# Logic on a real die: long runs before lock, the time limit in a ramp, the band further from a rail, and the DAC's steps in the cycle model

Three failures of the logic (rtl/, its twin egal/ctrl.py) in the cycle model (egal/cycle.py), each reproduced here
on a scratch copy of fb5eca7 (its rtl/ and egal/ctrl.py, this change's egal/cycle.py and egal/dice.py), and the
cycle model made ready for a die's measured DAC. Every figure below is of the cycle model and the logic (bench logic
adds Icarus on the RTL, compared edge by edge with egal/ctrl.py), none of the schematic.

## 1. A long run before lock ended the tracking state

**What failed.** With the binary DAC's legs drawn with the spread of the stated mismatch (section 4: 20 dice a
corner), presets at the table's 5 GHz code and a +100 ps step, 2500 cycles: 6 dice of 20 at typical and 11 at slow
never locked. Over those runs the tracking state (TRACK) was left 28 times at typical and 52 at slow, each 256 to
276 (typical) or 256 to 494 (slow) edges after it began, each on a run of 254 to 258 equal decisions, and no stay
held a cycle slip (scratch script on the copy of fb5eca7, 2026-12-22 09:38 UTC). Each exit went back to gear 0,
whose 32-code proportional step throws the phase around, and the gears came back to the same place.

**Why.** The run limit (run_max, 254) is a test of a locked loop: a drift beyond the tracking gear's slew is seen
before it slips (the note "Logic: lock means lock", section "The tracking gear's drift limit"). Before lock it also
ended TRACK, as every event did. The tracking gear's integral step is 7/4096 code a decision; gear 2 hands over
where its own limit cycle balances, and with its proportional step of 2 codes spanning a step of the die's DAC
(the stress's steps reach +41.9 and -46.1 LSB; some go down) that can lie codes from where the tracking gear balances
(slow die 4: gear 2 handed over at 231.1, the tracking gear's point 229.5; a scratch trace, 08:25 UTC). The tracking
gear then needs runs of up to 1308 decisions to get there (the longest run before lock in the dice that locked with
the long run left to run, a scratch variant of this change, 08:29 UTC).

**The fix (rtl/lock_det.sv, rtl/seq.sv, rtl/pi_filter.sv, egal/ctrl.py; the headers say the same).**
- What a long run does before lock: lock_det marks its window not good (lock waits for lock_n good windows after it)
  and raises no event; it reports the run as run_event (a pulse after each such edge). After lock a long run is a
  loss of lock as before. A slip is a loss of lock before lock as after it: a slipping loop never reads locked.
- The sequencer's answer to run_event in TRACK: the filter returns to gear 2 (ACQ, the integrator kept, lol not set:
  no lock was lost; gear_ret, like gear_rst to gear 0), unless it already came back to gear 2 that way since the
  filter's last load or return to gear 0 with its integrator within 2 codes (RET_M) of its code now (ret_seen,
  ret_code; the comparison taken into a flop, ret_near_q, and read an edge later): then TRACK goes on. The first
  long run may be a ramp of the ring that the tracking gear cannot follow (section 2: at some ten times its slew it
  slips some 560 to 610 decisions into the run); gear 2 follows it. A long run again
  at the same code after gear 2 settled there again is the tracking gear settling across the DAC's step, and TRACK
  waits for it. A ramp moves the integrator on, some 5 codes between two such runs at ten times the slew.
- TRACK's bound: lock_det counts the windows that end without lock (nwin), and the (lock_n + 6)-th is an event (a
  loss of lock, gear 0): TRACK lasts at most (lock_n + 6) W + 2 edges without lock, 2050 edges (6.56 us) at the
  defaults (lock_n 2, W 256); before, lock_n W + 2 = 514. tests/test_ctrl.py's test_track_bound_is_reached meets it
  exactly (2050 and, with lock_n 3, 2306 edges; the RTL agrees).
- A loss of lock before any lock since the filter's last load: the fourth (PRELOCK_LOSSES) starts the band search
  (section 2 says why).

## 2. The acquisition's time limit started the band search in a ramp, and a band that cannot reach did not

**What failed.** The ring ramped by 1 % over 10 us (5 MHz/us, some ten times the tracking gear's slew of some 500
MHz/ms), from presets at the 5 GHz code (the ramp from the filter's start, or from edge 1500, locked) and from a cold
start (from the filter's start after the search), both signs, each corner's table, bench logic's noise, seed 3, 9000
edges: every one of the 18 runs started the band search again in mid-ramp (ACQ_MAX, 2048 edges after ACQ's entry),
slipped 13 to 34 cycles with phase errors up to 2.72 ns, and one (fast, up, from edge 1500) ended in another band
(band 10 for 9) (scratch script on the copy of fb5eca7, 08:27 UTC).

**Why.** Gear 2 follows such a ramp (its integral step is 1/32 code, 18 times the tracking gear's) within some 0.6 ns
(below), and its window is not settled while the ramp lasts (its decisions lean one way), so it does not shift to
the tracking gear; the time limit took that for a band that cannot reach the target.

**The fix (rtl/seq.sv, egal/ctrl.py).** ACQ_MAX edges in ACQ now end it at a cycle slip only (acq_late holds that the
limit passed in this stay: the window timer wraps at 4096; the slip is taken into a flop, slip_q, and acted on at the
edge after the one that judges it, to keep the count's decode off the paths into the sequencer's next state): while
no fb edge crosses a falling edge of clk_ref
(fb_delta = 1 at every edge) the phase error stays within half a reference period, 1.6 ns, and ACQ goes on. A target
that the band truly cannot reach slips cycles: at the first slip after ACQ_MAX the search starts (tests/test_ctrl.py,
test_rail_in_gear_0_is_not_acted_on and test_acq_time_limit_acts_on_a_slip; the RTL agrees).

That was not enough for a band that cannot reach. Bench logic's new case acq_unreachable (presets in band 6 of the
typical table, which tops out at 4.73 GHz) showed that the slipping phase turns the detector's decisions into runs of
some half the beat period, which gear 0 can take for a period of its limit cycle: the gears shift, TRACK slips, ACQ
again in gear 0 restarts its count, and the search never came (the logic of fb5eca7 too: bench logic on its copy,
below). So the fourth loss of lock with no lock since the filter's last load starts the search (locked_once,
n_loss; not while the gear is forced): in acq_unreachable the search starts 405 edges after the filter's start, and
the loop locks in band 4 (lock at edge 1483, the cycle model).

**The ramp, before and after.** `python3 benches/ramp_sweep.py` (new: the sweep of this section in the cycle model,
presets at the 5 GHz code and +100 ps, no trim, every corner, both signs, seeds 1 .. 20, the ramp from edge 8 (the
filter's start), 130 (about the tracking gear's handover), 600 and 1500 (locked), 5000 edges after the start edge;
120 runs a start edge):

| start edge | fb5eca7 (09:53 to 10:04 UTC): slipped, searched again, ended in another band, phase error at most | this change (10:04 to 10:16 UTC) |
|---|---|---|
| 8 | 120 (2784 cycles), 120, 0, 2.73 ns | 0, 0, 0, 0.55 ns |
| 130 | 120 (2750), 120, 11, 2.76 ns | 0, 0, 0, 0.57 ns |
| 600 | 120 (2763), 120, 18, 2.75 ns | 0, 0, 0, 0.57 ns |
| 1500 | 119 (2755), 119, 19, 2.76 ns | 0, 0, 0, 0.60 ns |

Before, each run that slipped slipped 12 to 34 cycles. After, every run ends locked in its preset band; the tracking
gear was reached in the ramp in 28, 81, 120 and 120 runs of the four start edges (and returned to gear 2). Variants
tried on scratch copies of this change, not kept (08:30 to 09:05 UTC, a scratch script with the same plant and
noise, 5000 edges): the long run before lock left to run with no return to gear 2 (25 of the 120 runs from edge 8
and 42 of the 120 from edge 130 reached the tracking gear in the ramp, and each of those slipped a cycle: a run at
ten times the tracking gear's slew slips some 560 to 610 decisions after the handover); the long run given gear 2's
integral step alone (slips too: the tracking gear's proportional step does not damp it); the long run given gear 2's
both steps (no slip, the phase error up to 1.3 ns, and fewer dice locked: 17 / 16 / 13 of 20); the return to gear 2
at every long run (no slip, 0.59 ns, dice 13 / 14 / 15: gear 2 hands over at the same point again); the return once
after each load (dice 18 / 19 / 20, but 13 of the 120 runs from edge 8 slipped once: gear 2 settled again in mid-ramp,
as one window of 32 decisions can balance while it catches up, and the second long run was let run); gear 2 shifting
to the tracking gear on two settled windows in a row, with the long run left to run (1 of the 120 from edge 8 and 42
of the 120 from edge 130 slipped), and with the return once (3 of the 120 from edge 130). The return unless at the same
code is what was kept: it needs no change to the gear shifts.

## 3. Within an overlap the search took the band whose code lay nearer a rail

**What failed.** The band search takes the slowest band b that counts fast at the mid code and searches its code
there, so its code lies at or below the mid code (some e(32) above at most), and near b's bottom when the target lies
in the overlap with b + 1, which holds it near its top. On the corner tables respaced to exactly 10 % overlap
(`python3 benches/band_sweep.py --form overlap10`, 24 positions, noiseless and with noise, the script with this
change's figures of the distance from a rail on the copy of fb5eca7, 09:19 to 09:21 UTC) the final code lay 23, 23
and 22 codes from a rail at least (typical, slow, fast), and 2 runs a corner ended in a band whose code lay up to 54
to 56 codes nearer its rail than the other band's.

**The fix (rtl/band_search.sv, egal/ctrl.py).** When the coarse search in band b (not a retry, b < 15) ends in its
two lowest intervals (the coarse result 0 or 64: the target at most 128 + e(64), some 240 codes, above b's bottom),
a split count follows: one step of the rail window (256) counts b at code 0 for the first half and b + 1 at the top
code for the second (the trial switches at the edge where the step's timer reads 129), into one count. Its excess over
the window is (W/2)(r0 - 1) + (W/2)(r1 - 1): the sign of b + 1's margin below its top less b's margin above its bottom
(in frequency). Fast takes b + 1, searched from 768 (its mid code was counted slow: 3 coarse steps, as the retry);
slow keeps b (the coarse result 64 gives 126; 0 goes on to the rail count at code 0). The count is whole, so within
2 x 5 GHz / 256 = 39 MHz (some 40 to 55 codes) of a tie it may take b + 1 where b lay further. Where b cannot reach
and b + 1 can, the split always takes b + 1: in the same 261 cycles the retry after the rail count took. The retry
and the rail counts stay (a split within its resolution, a gap between bands). No flop: the step (4 bits) holds the
new step. The band search's time: 424 cycles with no split; a split adds 261, band b + 1 after it 207 (and its top
count 261), the longest search (a gap) 1690 cycles, 5.41 us.

**Figures.** The same sweep on this change (10:13 to 10:15 UTC): the least distance from a rail 60 / 31 / 61 codes
(typical / slow / fast); at slow 2 runs (one position, noiseless and noisy) ended in band 8 at 31 codes from its
top where band 7 had 60 from its bottom: margins of some 22 and 48 MHz, within the split's 39 MHz. Lock worst 12.48 /
12.64 / 12.42 us from the first edge, BIAS's 6.55 us included (12.00 / 12.22 / 11.92 before); median 10.65 / 10.43 /
10.79 (10.27 / 10.37 / 10.36); no cal_fail, every run locked. Bench logic's new cases overlap_rail_lo (5 GHz at band 6's
code 9 and band 7's 927, 10 % overlap: band 7 wanted) and overlap_rail_hi (band 7's 1014 and band 6's 80: band 6):
both pass; on fb5eca7 overlap_rail_lo ended in band 6 at code 9.

**An expectation that changed.** band_overlap (5 GHz in the middle of the overlap of bands 6 and 7, 15 %) wanted band
6; its two margins are equal (46.5 MHz each), a tie for the split, so it now wants the band the search ended in, 6 or
7, locked within one code of that band's 5 GHz code by 20 us (it ended in band 7 at code 943). It passes on fb5eca7
too (band 6).

## 4. The cycle model on a real die

- egal.cycle.Plant(dac_codes=...): the die's effective code at each of the 1024 codes; the ring then runs at
  f(band, c_eff(code)), the table read at the die's effective code, so that the loop meets the die's real steps.
  egal.dice.effective_codes maps a die's currents onto the table's code axis by its two end codes,
  c_eff = 1023 (I(c) - I(0)) / (I(1023) - I(0)): a die's offset and gain, which move every code alike, are left out.
- The file form (egal.dice.read_dac_csv): `seed,code,i_ua`, 1024 codes a seed; tests/cases/dac_<corner>.csv for the
  new DAC, tests/cases/dac_binary_<corner>.csv for the binary one. Until the DAC bench writes them, the binary files
  are generated (tests/cases/dac_binary_gen.py, egal.dice.binary_dice, the files' first line says so): each leg of 2^k
  unit fins lognormal with a relative sigma of 0.5 / sqrt(2^k) (the idac's header: 0.5 sqrt(2^k) LSB), the base leg
  likewise, seeds 1 .. 20, the same dice at every corner. Their steps reach +41.9 and -46.1 LSB (the carries into bits
  8 and 9).
- `python3 -m egal.dice [--set binary|new]` prints at every corner how many of the 20 dice lock and hold (lock
  asserted, and from its first assertion on neither a drop of lock nor a rise of lol) in a preset run (the table's 5 GHz
  code, +100 ps, 2500 cycles) and a cold start (7000 cycles), bench logic's noise; it exits 2 on a missing or garbled
  file, or one without 20 dice. Plant's drift now stops and holds (drift_stop_s): a ramp.

**Dice that lock and hold, binary stress** (`python3 -m egal.dice --jobs 2`; both runs / preset / cold):

| corner | fb5eca7 (09:35 to 09:36 UTC) | this change (10:09 to 10:10 UTC) |
|---|---|---|
| typical | 14 / 14 / 15 | 18 / 18 / 20 |
| slow | 8 / 9 / 9 | 19 / 19 / 19 |
| fast | 12 / 13 / 12 | 20 / 20 / 20 |

What stays: typical dice 13 and 14 do not lock within the preset run's 2500 cycles (they lock in the cold start);
slow die 20 locks and then loses lock on a run after lock: its DAC is flat between codes 231 and 232 (a step of
-0.35 LSB) at the 5 GHz code, where the tracking gear drifts with long runs while the phase stays within some 50 ps.
The binary DAC is a stress: the segmented DAC's files will tell.

## Cost

Flops (Yosys generic synthesis of egal_ctrl, `read_slang rtl/*.sv; synth -flatten -top egal_ctrl; stat`, 09:31 UTC
for fb5eca7, 09:59 UTC for this change): 344 against 321, 165 without a reset against 149: lock_det's nwin (5) and
run_event (1), seq's ret_code (10, no reset), acq_late, ret_seen, locked_once, n_loss (2), slip_q and ret_near_q (7,
with a reset); band_search none (6, tests/test_rtl.py). Cells 5471 against 5214 (+4.9 %). The logic's flow was not
run: its cells, area, slack and power are not known for this change. New paths: the integrator's difference from
ret_code (an 11-bit subtraction) into ret_near_q, and fb_delta's decode into slip_q, both ending at a flop; the
split count's trial switch (an equality on the timer) into the output registers' next values, beside the band
search's step end.

## What was run

- `signoff sim signoff/egal.toml logic --corner typical` (10:04 to 10:07 UTC): failures 0, cases 33, cal_fail_cases
  3, x_outputs 0, every row met; 2.15 CPU-minutes (the bench's own figure), no ngspice: the work ledger stayed empty,
  so its counted work is 0 reference CPU-minutes, as before. fb5eca7's own bench logic (26 cases, `python3
  benches/logic.py` on a clean copy, 10:07 to 10:09 UTC): failures 0, 1.45 CPU-minutes, on this loaded machine. New cases:
  overlap_rail_lo, overlap_rail_hi, ramp_typical, ramp_slow, ramp_fast (1 % over 10 us from the filter's start, no slip,
  phase within 0.8 ns, no new search, locked at the drifted code), die_long_run (slow die 1: a return to gear 2, then a
  run of 463 decisions in TRACK before lock, lock at 1662 edges in the cycle model), acq_unreachable. drift_fast's check of its exits
  reads the new returns: a loss (ACQ in gear 0, lol 1) or a long run's return before lock (ACQ in gear 2).
- Bench logic on the copy of fb5eca7 with the new cases (`python3 benches/logic.py`, 09:36 to 09:37 UTC): failures 6,
  the new cases but overlap_rail_hi (a guard); the 27 others pass.
- The planted fault band_search_sense (its hunk moved to the new lines, `git apply --check` clean): bench logic on a
  patched copy (10:15 to 10:17 UTC): failures 15 of 33, cal_fail_cases 0: caught.
- `python3 -m pytest -q tests -x` (10:19 to 10:21 UTC): 832 passed. New tests: tests/test_dice.py (the file form, the
  effective code, the stress's spread, the generated files, Plant's dac_codes, the command's failures),
  tests/test_ramp_sweep.py; in tests/test_ctrl.py, replayed into the RTL in Icarus: TRACK's bound reached exactly, a
  long run before lock that waits, the return to gear 2 once at a code and again when the code moved, the fourth
  loss before lock, the time limit at a slip, the split count both ways and the retry after it; in
  tests/test_cycle.py the ramp at every corner, both signs, and from edges 130 and 1500; in tests/test_logic_bench.py
  the new checks on records.
- Not run: bench flow, bench model, bench loop, bench dco, bench dcc, the whole CI and `signoff run`. The gear
  handover in bench loop's transistor runs is unchanged (no long run before lock in a phase step's settling at the
  5 GHz code), but that was not run.

## 5. The binary DAC's measured dice (bench dac)

Bench dac measured the binary DAC itself under the stated mismatch (docs/notes/dac-bench.md: 20 seeds a corner,
tests/cases/dac_binary_<corner>.csv, benches/dac_cases.py); the stress of section 4 moved to
tests/cases/dac_stress_<corner>.csv (tests/cases/dac_stress_gen.py), where bench logic's case die_long_run reads its
die. With this change's logic, `python3 -m egal.dice --set binary` (cycle model, 2026-12-22 10:25 to 10:26 UTC):

| corner | dice that lock and hold in both runs | preset run | cold start | the dice that miss (their steps, LSB) |
|---|---|---|---|---|
| typical | 18 of 20 | 18 | 20 | 8 (-0.5 .. +29.6), 14 (-10.5 .. +40.0): the preset run never locks |
| slow | 19 of 20 | 19 | 19 | 11 (-3.0 .. +15.0): never locks in either run |
| fast | 18 of 20 | 18 | 20 | 5 (-0.1 .. +15.7), 12 (-5.4 .. +9.2): the preset run never locks |

Each die that misses stays in the tracking gear without lock (TRACK for 1509 to 3580 edges), next to a carry whose
step is far from one LSB: the logic no longer throws it back to gear 0, but a bang-bang loop on such a step does not
settle to the lock test's alternating decisions. The DAC, not the logic, is what is left (the idac's redesign,
docs/notes/dac-bench.md, signoff/pending).

## 6. The coarse-fine DAC's measured dice

The coarse-fine idac_cf (docs/notes/dac-coarse-fine.md) was measured by bench dac over the same 20 seeds
(tests/cases/dac_cf_<corner>.csv). The logic's 10-bit code reaches it through the coarse-fine split of egal/dacsplit.py,
a model of logic that the RTL does not hold yet. `python3 -m egal.dice --set cf` (cycle model, 2026-12-22 14:06 UTC; the ramp 14:07):
20 of 20 dice lock and hold in both runs at typical, slow and fast, and none moves its coarse code after its first
lock. The 1 % ramp over 10 us on the same dice (`--ramp`) slips in 8 of 480 runs (dice 7 and 20 at typical, die 7 at
fast), after a coarse move (signoff/pending: idac_cf_ramp); on the table's straight line (`--ramp --ideal`, 14:10 UTC)
in none. From start edges 600 and 1 500 every run, on the straight line as on the dice, drops lock during the ramp
and takes it again: the lock detector's answer to a ramp of some 5 MHz/us, not a slip.

# Bench loop: the gear handover and the held window (cause on the records, what was tried)

**What is thin.** In the clean-clone CI runs of 1b17d09 and 57e98cc (the same figures to the digit)
bench loop held 14.84 / 19.68 / 19.92 ps peak to peak (typical / slow / fast, limit 20) for 92 / 74 /
66 cycles (limit 64), in closed-loop runs of 141 / 100 / 94 cycles (335 in all). The aim was at
least 4 ps and 8 cycles of margin at every corner (held swing at most 16 ps, at least 72 cycles
held), typical's run at most 110 cycles and no more than 335 cycles over the three corners, with no
limit or stop rule eased and the model's rows (bw_track, peaking, lock_cold) and the handover sweep's
count of cases locked kept. **It was not reached**: no change of the logic was found that meets it in
the cycle model across starts without lowering the handover sweep, so rtl/ is unchanged. This note
records the cause as the records show it, why the stop rule pins the held swing near its limit, what
was tried and what each cost.

## Runs of bench loop (schematic)

`signoff sim signoff/egal.toml loop --corner C --out build/base_<corner>` of 027374f (rtl/ as in
57e98cc), 20:53 to 21:23 (fast) and 21:26 UTC (typical), both at once, on a machine shared with other workers' runs
(load average near 10 on 8 cores); CPU from the bench's own report of its simulations:

| corner | cycles | phase_pp_ps | hold_cycles | settle (model / transistors) | gear shifts at | closed loop CPU | bench's simulations |
|---|---|---|---|---|---|---|---|
| typical (4 ps) | 141 | 14.843 | 92 | 49 / 46 | 27, 91, 123 | 1493.5 s | 1675.4 s |
| fast (3 ps) | 94 | 19.915 | 66 | 24 / 24 | 28, 92 | 1301.5 s | 1524.2 s |

Every figure equals the CI run's (agree_settle 6.522 / 0.000 %, agree_rms 3.459 / 3.809 %, step
157.913 / 138.874 ps). Slow was not run (its CI record was not kept; its plant below comes from the
figures of docs/notes/agree-settle.md). No bench loop run was made of any variant: none passed the
model (below). The stop rule replayed on these two records by egal.loopbench.replay_halts (below)
stops them at 141 and 94 cycles, as the runs did.

## The cause on the records

The logic's gains: gear 0 kp 32 codes, ki 7/4, windows of 8 decisions; gear 1 kp 8, ki 1/4, 16;
gear 2 kp 2, ki 1/32, 32. At the shift the integrator takes net * kp / W (rtl/pi_filter.sv, "bumpless
shift"). The 5 GHz code below is the one of the run's own holds after the presets (band 4: 452 at
5.00580 GHz and 404 at 4.96301 GHz: 445.5; band 9 at fast, 468 at 5.00399 GHz and 420 at 4.96125 GHz:
463.5).

- **Typical.** The first shift comes at cycle 27 (the 24th decision). Its edge still takes gear 0's
  step, code 487, 41 codes above 445.5, and the phase falls from -15.3 to -38.2 ps. Gear 1 then
  starts with its integrator near 455 (codes 447 with s = -1): 9.5 codes above the 5 GHz code, more
  than gear 1's proportional step of 8. With every decision late (s = -1) the ring still runs 1.5
  codes fast, so the phase goes on falling to -46.7 ps (cycle 33) and sits there; it comes back only
  as the integrator falls by 1/4 code a decision, and is within 20% of the step (31.6 ps) again at
  cycle 49. The transfer itself was small (455 before and after, within a gear-0 integral step): what
  carried over is gear 0's own integrator, still high from the slew. During the 158 ps slew it climbs
  1.75 codes a decision for 8 decisions (codes 485 to 498: 14 codes, on top of the presets' 6.5 codes
  above the 5 GHz code); after it the excess decays with kp / ki = 18 decisions, and at the shift, 16
  decisions after the slew, 9.5 codes were left.
- **Fast.** The first shift at cycle 28. After it the codes are 452 and 468 (integrator near 460, 3.5
  codes below 463.5): gear 1's limit cycle is lopsided (runs of 6 to 7 early decisions against 3
  late), -7.1 to +12.8 ps, and its integrator climbs back at 1/4 code a decision (codes 455 and 471 by
  cycle 91). The run stops at 94 with the held window (cycles 30 to 93) in gear 1 but for its last two cycles:
  19.9 ps, and
  66 cycles held (settled at cycle 28, the last gear-0 swing outside 27.8 ps).

The model (egal.cycle with the run's tuning holds and leg delays, as bench loop builds it) follows
both records: the first shift at the same decision (the 24th), -48.0 ps after it at typical, settling
48 cycles at typical and 21 at fast (the bench's own model: 49 and 24), held swing 13.9 / 18.3 ps (model records replayed through the
stop rule: 149 and 98 cycles).

## Why the stop rule pins the held swing near 20 ps and the hold near 64

Replaying the staged stop rule (egal/loopbench.py next_halt: settled, then 64 cycles, the last 64
within 20 ps, three settling times, the model settled) on cycle-model records makes the mechanism plain:

1. **The held window starts where the loud part ends.** The run stops at the first stage (2 cycles)
   whose last 64 cycles lie within 20 ps. Gear 0's swings are wider than that, so the window starts
   right after them, and its swing is what follows: the return from the shift and gear 1's limit
   cycle. A return slower than some 4 ps a cycle walks the window's swing down through 16 to 20 ps, and
   the stop takes the first value under 20 (as built, 1, 9 and 10 of the 75 runs of each corner below
   end within 16 ps).
2. **Gear 1's own limit cycle is most of 20 ps.** Gear 1 forced from the 5 GHz code plus e codes (cycle
   model, the bench's plants, worst of three ring frequencies, last 64 of 80 cycles, ps):

   | gear 1 kp | corner | e = -8 | -4 | 0 | +4 | +8 |
   |---|---|---|---|---|---|---|
   | 8 (as built) | typical / slow / fast | 21.6 / 18.9 / 19.7 | 22.0 / 20.4 / 20.7 | 18.8 / 17.5 / 18.3 | 19.6 / 18.8 / 20.8 | 21.6 / 20.8 / 20.8 |
   | 6 | typical / slow / fast | 25.1 / 23.5 / 26.3 | 15.0 / 15.4 / 15.3 | 13.9 / 13.3 / 14.1 | 15.5 / 16.2 / 15.4 | 22.6 / 16.4 / 14.3 |
   | 5 | typical / slow / fast | 31.1 / 27.8 / 32.8 | 14.3 / 13.1 / 13.0 | 12.4 / 11.6 / 11.3 | 14.4 / 12.8 / 13.3 | 26.5 / 21.2 / 20.6 |

   A smaller step narrows it, but an integrator left e codes off stalls the phase once e reaches the
   step (the typical record's -46 ps): the step must exceed the handover's error. (This table and the
   figures of point 3 were run on the plants of docs/notes/agree-settle.md's figures, before this run's
   logs were read: typical within 0.1 MHz of this run's holds, fast 3 MHz above them.)
3. **The handover's error.** At the first shift, against the code the run settles to (its last 64
   cycles), over 25 starts a corner (steps 100 to 200 ps, ring frequency x 0.999 to 1.001): the
   integrator as it stands +6.3 / +3.3 / +5.3 codes (sd 2.3 to 3.1, at most 13); with the transfer as
   built -1.1 / -4.1 / -1.5 (sd 3.3 to 3.6, at most 9.4); the mean code over the window +0.9 / -2.3 /
   +0.4 (sd 2.3 to 2.5, at most 6.4). Over 8 decisions of gear 0 the phase moves by up to its limit
   cycle (some 60 ps), which is 15 codes over 8 cycles: no estimate from one window is better than a few
   codes, and the transfer as built is quantised to 4 codes (kp / W). At the second shift the three
   lie 0.4 to 1.4 codes below the final code (sd 0.7 to 1.3).
4. **The hold is set by gear 0's limit cycle.** hold_cycles = 64 + (start of the held window - the
   settling point), the settling point being the cycle after the last one outside 20% of the step.
   Gear 0 forced at the 5 GHz code swings -30 to +40 ps at typical (runs of 4 decisions), -35 to +39 at
   slow, -23 to +29 at fast (runs of 3): beyond the 20% band of the bench's steps (31.6, 35.2, 27.8 ps).
   So the settling point falls on gear 0's last swings, a few cycles before the held window starts,
   and the hold is 64 to 68 unless something else lengthens the run (typical's 92 comes from the
   comparison's three settling times, 3 x 46 cycles, which also makes its run 141 cycles).
5. **A perfect transfer does not reach the aim.** With the integrator set at the first shift to the
   plant's exact 5 GHz code (a stand-in that no logic can build), the held swing's median stays at
   17.3 ps (gear 1 kp 8) or 15.6 ps (kp 6), and 22 to 27 of 75 runs hold 72 cycles (table below).

## What was tried (cycle model, stop rule replayed)

Scratch variants of egal/ctrl.py's filter (not kept) in egal.cycle, on the plant bench loop builds
(tuning from the holds after the presets, the DAC's measured leg delays): typical and fast from the
runs above (holds 500 / 404 / 452 at 5.04805 / 4.96301 / 5.00580 GHz, legs top bit first 133/318,
92/214, 73/160, 68/132, 60/127, 54/137 ps, logic 441.3 ps, lag 8.6 ps; fast 516 / 420 / 468 at
5.04764 / 4.96125 / 5.00399 GHz, 105/266, 76/173, 60/128, 60/103, 48/110, 42/93, 431.7 ps, 7.9 ps), slow
from docs/notes/agree-settle.md (280 / 184 / 232 at 5.04500 / 4.96144 / 5.00260 GHz, 182/433, 117/284,
91/209, 79/173, 76/157, 68/166, 454.9 ps, 5 ps). 75 runs a corner: steps 100, 125, 150, 175, 200 ps
(positive, as bench loop places them), the ring's frequency x 0.999, 0.9995, 1, 1.0005, 1.001, the legs'
delays beyond the logic's x 0.9, 1, 1.1; each record run to 230 cycles and replayed through next_halt
from the first halt (80 cycles). "Goal" counts runs with a held swing of at most 14 ps (the model read
the transistors' swing 0.9 to 1.6 ps low in the runs above), at least 75 cycles held and, at typical,
at most 105 cycles. The sweep is egal.cycle.sweep's noiseless handover sweep (200 cycles, 704 cases)
on tests/cases/tuning_typical_0c.csv: 621 as built (bench model's 631 is on its own measured tuning).

| variant (scratch, not kept) | held swing median, ps | runs within 16 ps | runs held >= 72 | run median, cycles | goal | sweep (typical) |
|---|---|---|---|---|---|---|
| as built | 18.2 / 18.5 / 18.4 | 1 / 9 / 10 | 26 / 34 / 36 | 98 / 100 / 97 | 0 / 3 / 1 | 621 |
| transfer: the mean code over the window | 17.5 / 18.0 / 18.2 | 16 / 10 / 10 | 27 / 34 / 29 | 98 / 99 / 96 | 6 / 6 / 4 | 621 |
| no transfer | 18.8 / 17.8 / 18.9 | 15 / 10 / 6 | 52 / 37 / 50 | 107 / 102 / 100 | 1 / 5 / 4 | 596 |
| gear 1 kp 6 (ki 1/4) | 17.0 / 16.2 / 17.4 | 25 / 32 / 18 | 31 / 30 / 35 | 100 / 99 / 98 | 10 / 13 / 6 | 623 |
| mean-code transfer, gear 1 kp 6, ki 5/16 | 16.5 / 15.6 / 16.7 | 30 / 40 / 29 | 27 / 32 / 26 | 99 / 99 / 97 | 9 / 17 / 11 | 625 |
| the exact 5 GHz code at the first shift (a stand-in) | 17.3 / 17.2 / 17.6 | 23 / 19 / 19 | 22 / 26 / 27 | 98 / 98 / 96 | 7 / 7 / 11 | (not buildable) |
| the same, gear 1 kp 6 | 15.6 / 15.6 / 16.0 | 44 / 41 / 39 | 22 / 26 / 25 | 98 / 99 / 97 | 13 / 17 / 14 | (not buildable) |
| the new gear's proportional step at the shift edge | 18.2 / 18.2 / 18.4 | 7 / 7 / 7 | 25 / 34 / 38 | 95 / 101 / 98 | 4 / 2 / 3 | 607 |
| gear 0 kp 20, no integration until its first sign change, the new step at the shift edge, the first shift at the third equal decision of a run, gear 1 kp 6 ki 3/32 | 16.4 / 14.8 / 15.0 | 35 / 46 / 48 | 60 / 64 / 69 | 96 / 96 / 97 | 31 / 35 / 42 | 351 |
| gear 1 kp 16 ki 1/2, gear 2 kp 4 ki 1/16 (a loud gear 1, the held window in gear 2) | 15.9 / 16.6 / 16.6 | 38 / 31 / 30 | 74 / 73 / 72 | 118 / 124 / 120 | 7 / 30 / 27 | 577 |

(typical / slow / fast, of 75 runs each; "goal": runs within 14 ps, held at least 75 cycles and, at
typical, at most 105 cycles. Separately, at typical: gear 0 kp 20 with gear 1 kp 6 ki 3/32 alone 472, the
integrator held until gear 0's first sign change alone 480, the first shift at the third equal decision
of a run alone 609.)

Each element helps the figures a little, and each that helps the hold costs the sweep: a smaller gear-0
step (20 codes) or an integrator held until the first sign change (no wind-up) puts gear 0's swings
inside the 20% band and settles 10 cycles sooner (60 to 69 of 75 runs hold 72 cycles), but the sweep
then loses 140 to 150 cases at typical (472, 480 of 704). Case by case against the sweep as built: with
the integrator held, 185 cases newly miss (44 come back), 165 of them presets 48 to 80 codes off, at
every step, 160 still slipping cycles in gear 0 at cycle 200; with gear 0 at kp 20 (and gear 1 kp 6
ki 3/32), 151 newly miss (2 come back), every one a preset 64 or 80 codes off or a step of 400 ps or
more, 140 ending in gear 1 or 2 without a slip, not yet held (a scratch comparison of egal.cycle.sweep's
miss lists, noiseless, tests/cases/tuning_typical_0c.csv). Shifting on
a predicted zero crossing (the third equal decision of a run) or taking the new gear's step at the
shift edge costs 12 to 14. The changes that keep the sweep, the mean code over the window as the
transfer (621) and gear 1 at kp 6 (623; 625 with the mean-code transfer), lower the median held swing
by 0.2 to 2.9 ps and leave the runs that hold 72 cycles where they were (26 to 35 of 75). A further
cut of gear 1's step below 6 stalls the phase on the handover's error (point 2). Settling sooner also
narrows agree_settle's margin: a run that settles in 11 cycles misses the row on a difference of 3.

**Not done.** No variant was run on transistors: none met the aim in the model, and bench loop costs
some 25 CPU-minutes a corner here. The ways that are left: a gear-0 step or anti-wind-up that keeps
its swings inside the band, paid for in the sweep's far cases (a longer sweep run, or acquisition
bounded otherwise, would have to show that those still lock); a shift timed on the phase rather than on
the window's end, so that the quiet gear starts near zero; or a transfer estimated over more than one
window of gear 0. Slow was not run on transistors in this work.

## A tool for it: egal.loopbench.replay_halts

`replay_halts(rec, preset_code)` replays next_halt on a complete per-cycle record (a run's
loop_cycles.csv, or the cycle model's trace as CycleRecord(t_s, err_s, code, gear)) from the first halt
(FIRST_HALT_CYCLES) by the stages each halt asks for, and returns where the staged run would have
stopped (and whether it reached N_MAX first). On the two records above it gives 141 and 94 cycles.
Tests (tests/test_loopbench.py): a record settled 8 cycles after its first decision stops at 86, one
with a 25 ps overshoot at 93 (91 still holds it), a +-15 ps limit cycle and a model that never settles
reach N_MAX, a record shorter than its stop and one with vectors of unequal length fail.

CPU of the model work: scratch Python runs of egal.cycle, 23 to 75 CPU-seconds a batch of 225 runs
(unloaded and loaded machine), some 40 batches, a screen of some 540 variants on 27 runs a corner and
about 25 handover sweeps of some 35 s: one to two hours of CPU in all, not timed run by run.

# Logic: bench logic, its cases, its cost, and what failed while building it

`python3 benches/logic.py` (the command bench "logic"): rtl/egal_ctrl.sv in Icarus 13 under cocotb 2.1,
its loops closed around egal.cycle's plant, edge by edge. egal.cycle.Loop runs the ring to the next
reference edge from the RTL's band, dac and trim, places the fb edges on the way, and gives the
detector's decision (read by the logic one edge later) and duty_hi; the cocotb module drives clk_ref
(rising at each reference edge, falling half a period later), fb (a 700 ps pulse at each edge the
model places, kept 2 ps or more from either clk_ref edge), early, duty_hi, rst_n and the register
writes (a quarter period after the rising edge before the one they belong to, so that they are stable
at the falling edge, where the capture flop of early and the fb count's first flop take them), reads
every output 1 ps after the rising edge, and steps egal.ctrl on the same inputs with the fb edges it
counted up to the falling edge. Every output bit and the register read data are compared
at every edge. Then the reset test (tests/rtl/tb_egal_ctrl_reset.sv) runs in Icarus and gives
x_outputs.

## Cases (benches/logic_tb/cases.py: the expected outcome of each is written there)

| case | start | expected |
|---|---|---|
| cold_typical, cold_slow, cold_fast | cold, each corner's tuning (4900 cycles) | band within one of the slowest band fast enough at the mid code; mean code within 1 of the 5 GHz code; lock by 20 us and held for the last 256 cycles; tracking gear; phase held within 20 ps pp; trim done |
| freq_offset_plus / _minus | preset +-80 codes (about +-1.5%) | tracking gear and held within 20 ps pp at the end (500 cycles) |
| phase_step_plus / _minus | preset, +-800 ps | the same (400 cycles) |
| ref_stop | preset, locked, no reference for 60 periods at cycle 1400; STATUS bit 3 written at 2400 | locked before the stop, lol after it and sticky until the write, 0 from it on; locked again and held at the end |
| cal_fail_slow / _fast | cold, frequencies x 0.45 / x 2.4 (every band too slow / too fast; 3300 cycles) | cal_fail = 1 and the sequencer in FAIL at the end; lock never asserted |
| duty_low / _high / _rail | preset, duty 0.5 -12 / +12 / +30.4 trim steps (0.6% a step) at the centre code 32, detector offset +0.37 / -0.41 / +0.13% (1000 cycles) | dcc_done; the trim shows the 6-bit search's trials from the centre in order and ends at the largest code whose duty is above the detector's threshold (closed form: 19 / 44 / 62), within one step above it and within 50 +- 2% |
| duty_retrim | preset, trimmed at 51.98% at the centre; the duty moves by 4.5 steps at edge 1040; DCC written with the re-trim bit at 1100 (1400 cycles; 900, 960 and 1260 before gear 0 shifted on its period, docs/notes/loop-gear-handover.md: lock then came at 715 in this case and the first trim ended after the move) | the first trim done and held to the write; dcc_done 0 from the edge after it for six waits, TRIM then DONE, lock held, lol 0; the trials at the moved duty, the code 34 to 39 (docs/notes/dcc-search-end.md) |
| gain_write | preset; GAIN3 written to kp 2 codes at cycle 1000, locked | before: code swing at most 2, held within 20 ps; after: code swing 4 or more (2 kp), held within 45 ps, lock held |
| reset_mid_run | preset; rst_n low for 6 edges at cycle 600, presets written again | register defaults on the outputs and lock 0 during the reset; relock and held at the end |
| band_above_mid, band_overlap, band_mid_up_a / _b, band_mid_down, band_gap | cold, synthetic tables at 10 to 15 % band overlap (the note "Band search: a false cal_fail at 10 % band overlap, and the retry in the adjacent band") | lock in the band stated, within a code of its 5 GHz code, by 20 us; band_gap: cal_fail |
| slip_forced_plus / _minus | preset +0.30% / -0.25% off the 5 GHz code, gear 3 forced | every slip judged in TRACK/TRIM/DONE drops lock at once, lol and ACQ after; lol sticky; lock never 1 |
| drift_slow / drift_fast | preset, locked; the ring drifts at 0.25 / 4 x the tracking gear's integral slew from cycle 1000 | slow: no slip, lock held, lol 0; fast: each loss seen, ACQ in gear 0 after each, lol sticky; both: the code follows the drifted 5 GHz code |

(The last four rows and ref_stop's clear: note "Logic: lock means lock".)

Noise in every case: 0.5 ps rms a cycle of random walk on the ring, 0.285 ps of white jitter on the
reference, fixed seeds. Tunings: egal.cycle.corner_tuning, bench dco's measured tables (10-bit DAC,
tests/cases/tuning_*.csv).

## Figures with the 278-flop logic (docs/notes/logic-flops.md) and the start bit (logic-start.md)

`signoff sim signoff/egal.toml logic --corner typical` on the RTL of commit 1f2c234: failures 0, cases
14, cal_fail_cases 2, x_outputs 0; no edge differed between the RTL and egal.ctrl. Cold starts lock at
11.62 us (typical), 11.44 us (slow), 11.37 us (fast), ending in band 4 / 1 / 9 at a mean code of 496.19
/ 221.83 / 442.81 and holding 3.6 / 4.0 / 3.6 ps peak to peak, the same as the RTL before it (the cold
path is bit-identical); the preset cases start 8 edges earlier (the duty cases lock at 2.13 us against
2.31 us, ref_stop relocks at 7.22 us against 8.02 us). Cost, run twice each back to back with the RTL
before it at a load of about 5 on 8 cores (/usr/bin/time of signoff sim): 32.1 and 32.0 s user, 0.4 and
0.5 s system, against 32.6 and 34.9 s user, 0.5 s system before. The planted fault, regenerated for the
new band_search.sv and applied to a copy of the tree: failures 5 (the same five cases), cases 14,
cal_fail_cases 0, x_outputs 0: caught.

## Figures at DAC_BITS = 10 (the 4x ring, the 10-bit idac, the gains of docs/notes/logic-gains.md)

`signoff sim signoff/egal.toml logic --corner typical`: logic_failures 0, logic_cases 14, logic_cal_fail
2, logic_reset_x 0; no edge differed between the RTL and egal.ctrl. Cold starts locked at 11.55 us
(typical), 11.52 us (slow), 11.52 us (fast), ending in band 4 / 1 / 10 at a mean code of 215.7 / 117.3 /
509.7 (the 5 GHz codes of those bands: 215.6, 117.2, 509.6) and holding 4.3 / 3.5 / 4.1 ps peak to peak.
The bench took 31 s of wall time, 0.52 CPU-minutes (its own report; /usr/bin/time of signoff sim: 32.6 s
user, 0.4 s system). The planted fault (below), applied to a git archive of the commit and run the same
way: failures = 5 (cold_typical, cold_slow, cold_fast, cal_fail_slow, cal_fail_fast), cases = 14,
cal_fail_cases = 0, x_outputs = 0: caught. The figures below this section are of the 8-bit design.

## Figures and cost (run here, 14 cases)

failures = 0, cases = 14, cal_fail_cases = 2, x_outputs = 0; no edge differed between the RTL and
egal.ctrl in any case. Cold starts locked at 9.80 us (typical), 10.11 us (slow), 9.83 us (fast), within
the specification's 20 us (these are the bench's cycle-model runs with the review tunings, not the model
bench's figure). The whole bench took 25 s of wall time and 0.43 CPU-minutes (user + system of the bench
and its children, from getrusage; 25.6 s user by /usr/bin/time), against an aim of 3 CPU-minutes. No halving check applies:
the bench has no time step (the cycle model moves by reference edges, Icarus by picoseconds).

## The planted fault (tests/faults/band_search_sense.patch)

The band search's decision turned round (a trial band bit kept when the band is too slow). Applied to
a copy of the tree (git archive of the branch, then `patch -p1`) and run: failures = 5 (the three cold
starts and both cal_fail cases: every one of them differs from egal.ctrl from edge 81, the end of the
first band-search step, and the cold starts end at band 15 or 0 with the code at a rail), cases = 14,
cal_fail_cases = 0, x_outputs = 0.

## What failed while building it

- **The duty cases failed on a rounding.** The first check asked for a duty within one trim step of 50%;
  the search ends at the largest code above 50% + the detector's offset, 51.5% here, and |0.515 - 0.5|
  came out a hair above 0.015 in floating point. The check now asks for the exact answer of the search
  (duty_trim_answer: the largest code whose duty is above the threshold) and for the specification's
  50 +- 2%.
- **The gain-write case could not see its write.** Written first as "the code swings wider after GAIN3
  goes from kp 5/64 to 1/2 code": with the integrator near 138.5 both gains dither the code between 138
  and 139 (swing 1 before and after), and the write at cycle 700 came before lock. The write is now to
  kp 2 codes at cycle 1000, after lock, and the case checks the swing (at most 2 before, 4 or more
  after), the phase and that lock holds.
- **A check that raised stopped the bench.** Under the planted fault the cold-start check asked the tuning
  for the 5 GHz code of band 15, which does not reach 5 GHz, and the exception ended the cocotb test:
  the bench reported that it could not run. A check that cannot read its outcome now fails its case
  with the reason, and the bench goes on.

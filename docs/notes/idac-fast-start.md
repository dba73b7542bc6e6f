# The idac's fast start: a switch across Rf, and Rf 35k / Cf 190 pF so that the start-up from the supply's rise fits

Schematic figures (blocks/idac.sp, the binary DAC, with the kit's BSIM-CMG cards, ngspice 45) unless a line says
model. Runs of 2026-12-21 between 14:38 and 15:40 UTC on this machine, one ngspice thread a run, at most two at once.

## What failed

The idac's reference filter (Rf 100k, Cf 300 pF on the mirror gates pg, docs/notes/idac-noise.md) starts empty at
power-up: pg starts with the supply, every mirror is off, and pg comes down through Rf with (Rf + 1.3k) Cf, 30 us at
typical (some 200 us to 1 %). The design held the logic's reset 400 us after the supply was up, and bench model's
lock_cold counted from the reset's release, not from a cold start.

A switch across Rf alone (bias_fast high in reset and in the logic's first state BIAS, 2048 reference cycles) on the
filter of 100k and 300 pF: `signoff sim signoff/egal.toml bias_start --corner C --out /tmp/fsmainrun/bs100_C`
(14:39 to 14:41 UTC, some 13 CPU-s a corner):

| corner | t_bias (1 LSB, from the supply's rise) | current at the switch's edge against final | after the edge |
|---|---|---|---|
| typical | 7.25 us | +0.83 LSB | 0.74 LSB |
| slow | **not within 160 us**: 1.83 LSB off at the run's end | -66 LSB (10.6 uA low at 7.5 us; the capacitor not charged) | 28 LSB off at 40 us |
| fast | **24.36 us** | +2.52 LSB (the gates' leakage drop across Rf) | 2.37 LSB, falling with (Rf + 1/gm) Cf |

So with the plain diode the tail after the switch opens settles with the filter's own (Rf + 1/gm) Cf (some 30 us),
not with a loop-reduced constant, and the switch-on phase is not done at slow within 2048 cycles: 100k with 300 pF
does not fit.

## What was built

- blocks/idac.sp: Nsf, a PMOS switch across Rf (pg to pbias), rvt, l = 20n, 32 fins, its gate from an inverter
  (2 + 2 fins) on a new port bias_fast (high: Rf shorted); **Rf 35k, Cf 190 pF** (the header gives the reasons, the
  capacitor's area: some 19 000 um^2 at about 10 fF/um^2, 138 um square, against 30 000 um^2 for 300 pF). Port
  lists: idac gains bias_fast after code0, egal_analog after trim0 (2.0 fF of wire as every logic-to-analog net);
  one port more than the page of blocks and ports lists for each, said in both files. Every deck that instantiates
  them ties it to 0 (the switch off): the oscillator fixture, the tuning sweep, the DAC's .noise, the DAC step deck,
  the loop bench's open-loop deck and closed-loop deck, bench dcc's deck.
- rtl/: egal_ctrl's output bias_fast, a flop's Q: 1 from the assertion of reset on and in the sequencer's first
  state BIAS (state 7, rtl/seq.sv), 32 << BIAS[2:0] reference cycles (register 0x02, rtl/regs.sv; default 6: 2048
  cycles, 6.55 us) counted from the core's release; then IDLE and the band search as before. A start ends BIAS at
  once. egal/ctrl.py mirrors it edge for edge; the cosim wrapper's output vector has it as its top bit (27 bits);
  the loop deck observes it at o_bias_fast and holds egal_analog's bias_fast at 0; the flow's SDC loads it as the
  other outputs to the analog half and gives it the whole period. Tests: test_ctrl, test_rtl, the reset test,
  tb_replay, bench logic's cases. Bench logic (`signoff sim signoff/egal.toml logic --out /tmp/fsmainrun/logic`,
  14:56 UTC, 1.57 CPU-minutes): 26 cases, 0 failures, 3 cal_fail cases, no unknown bit after reset. The flow was
  not run again (one flop and one port more).
- Bench bias_start (benches/bias_start.py, egal/biasstart.py, tests/test_biasstart.py; in signoff/egal.toml, which
  the sign-off run skips since no row takes its figures: bench model runs the same measurement for lock_cold; some 12 to 14 CPU-s a corner): the idac alone from a cold start (uic, every node at 0), the supply
  ramping to vdd in 1 us, the code bits at the corner's 5 GHz code, iout into a source at the ring's itune voltage,
  bias_fast through the kit's BUFx2 from the logic's timing (the reset released at the end of the ramp, an
  assumption: the power-on reset is not EGAL's; the core two edges later; BIAS's 2048 cycles; the switch opens at
  7.56 us). t_bias_us: from the start of the ramp to the current within one LSB of its final value for good.
- Bench model's lock_cold counts from the supply's rise (egal.biasstart.lock_from_power_up): the later of bench
  model's own t_bias and BIAS's end (the band search cannot start before bias_fast falls), plus the cycle model's
  lock counted from the end of BIAS. benches/band_sweep.py --bias-us does the same sum.

## The two phases

1. Switch on (Rf shorted): pg comes down through Rref until the diode takes over (Rref Cf = 3.0 us at typical with
   190 pF), then settles against Rref || 1/gm, some 1.3 kohm. Cf alone sets it. With 2048 cycles of BIAS at slow it
   is done only with Cf up to 200 to 210 pF (35k: -0.18 LSB at the switch's edge with 200 pF, -1.48 with 210 pF;
   250 pF: -14 LSB); with 1024 cycles (the switch opening at 4.28 us) even 200 pF is 228 LSB short at slow.
2. Switch open: pg - pbias builds the gates' leakage drop across Rf (0.01 to 0.03 mV with 35k; the current with Rf
   shorted is 1.27 / 0.69 / 0.87 LSB above the final one at typical / slow / fast, some 0.036 LSB a kohm at
   typical, 0.025 at fast), and the current falls by it with (Rf + 1/gm) Cf together with the residue of phase 1.
   Rf sets it: at typical with 200 pF the excess of 1.3 to 2.2 LSB takes 0.9 us (35k), 2.3 us (40k), 5.4 us (50k), 8.9
   us (60k) after the edge to reach 1 LSB. At slow the two phases' residues have opposite signs (phase 1 low, the
   leakage high) and partly cancel.

## The candidates

Scratch: `build/rf/study.py CORNER RF_K CF_P --noise --bias N ...` (not committed) writes a copy of the sign-off
run's idac netlist (from bench bias_start's run above) with Rf and Cf replaced and runs on it egal.biasstart's two
decks (the bench's deck functions and measurement, a stop time of 40 us where the bench takes 160: "over 40 us" is a
run whose last point is more than a quarter LSB off, refused by the measurement) and egal.dacnoise.dac_noise (bench
model's .noise of the output current at the corner's 5 GHz code, egal.biasstart.CODE, into the ring's itune
voltage, egal.biasstart.V_OUT; bias_fast at 0). 14:40 to 14:45 UTC, 121 runs, 257 CPU-s in all. t_bias (us from the
supply's rise; in brackets the current's deviation just before the switch opens, LSB) and S_i, the DAC's output
noise at 1 MHz:

| Rf, Cf | slow, 2048 | typical, 2048 | fast, 2048 | slow, 1024 | S_i at 1 MHz slow / typical / fast (1e-22 A^2/Hz) |
|---|---|---|---|---|---|
| 100k, 300 pF | over 40 | over 40 | over 40 | over 40 | 1.43 / 1.84 / 2.74 |
| 30k, 250 pF | over 40 | 6.53 (+0.80) | 4.18 (+0.74) | over 40 | 1.58 / 2.33 / 4.54 |
| 20k, 250 pF | 28.46 (-14.50) | 6.61 (+0.44) | 4.21 (+0.49) | over 40 | 1.66 / 2.62 / 5.59 |
| 10k, 250 pF | 18.68 (-14.07) | 6.68 (+0.10) | 4.22 (+0.24) | 31.78 (-644) | 1.88 / 3.39 / 8.41 |
| 30k, 220 pF | 20.64 (-3.60) | | | | 1.63 |
| 40k, 210 pF | 11.02 (-1.23) | 9.89 (+1.44) | 7.56 (+1.00) | | 1.59 |
| 35k, 210 pF | 12.56 (-1.48) | | | | |
| 60k, 200 pF | 8.69 (+1.15) | 16.45 (+2.20) | 9.54 (+1.50) | | 1.54 / 2.21 / 4.09 |
| 50k, 200 pF | 7.18 (+0.61) | 12.95 (+1.83) | 7.76 (+1.25) | | 1.57 / 2.31 / 4.44 |
| 40k, 200 pF | 7.28 (+0.08) | 9.81 (+1.45) | 7.56 (+1.00) | | 1.61 / 2.45 / 4.97 |
| 35k, 200 pF | 7.33 (-0.18) | 8.43 (+1.27) | 3.45 (+0.87) | | 1.64 / 2.56 / 5.34 |
| 20k, 200 pF | 7.64 (-0.92) | 5.41 (+0.71) | 3.48 (+0.49) | over 40 | 1.82 / 3.14 / 7.46 |
| 10k, 200 pF | 8.70 (-1.30) | 5.46 (+0.34) | 3.50 (+0.24) | 22.60 (-228) | 2.16 / 4.34 / 11.83 |
| 40k, 190 pF | 6.94 (+0.96) | 9.71 (+1.46) | 7.56 (+1.00) | | 1.64 |
| **35k, 190 pF** | **7.00 (+0.69)** | **8.39 (+1.27)** | **3.31 (+0.87)** | | **1.67 / 2.65 / 5.67** |
| 25k, 190 pF | 7.12 (+0.16) | | | | 1.78 |
| 50k, 180 pF | 16.53 (+2.05) | | | | 1.61 |
| 40k, 180 pF | 11.25 (+1.51) | | | | 1.67 |
| 35k, 180 pF | 8.77 (+1.24) | 8.31 (+1.28) | | | |
| 20k, 160 pF | 6.14 (+0.92) | | | 24.86 (-61) | 2.06 |

The budget: the lock after BIAS is at most 4.65 / 5.44 / 4.75 us on the measured tables and 5.35 / 5.76 / 6.32 us
at 10 % overlap (band_sweep, below), so t_bias may be some 10.2 us at slow and 10.6 us at typical. The noise is
least with the largest Rf Cf^2 that fits: Cf near 200 pF (what phase 1 allows at slow with 2048 cycles) and Rf as
large as typical's tail allows (50k and 60k do not fit at typical). 40k with 200 pF is 4 % less noise at slow than
35k with 190 pF, but it leaves 0.8 us at typical and 40k with 210 pF is 11.02 us at slow (over the budget): 35k with
190 pF keeps the budget at slow with Cf 5 % either way (8.77 us at 180 pF, 7.33 us at 200 pF) and at typical with
margin. With 1024 cycles of BIAS phase 1 needs a Cf well below 160 pF at slow (-61 LSB there), where the resistor's
noise (1 / (Rf Cf^2)) is several times larger: not taken. The BIAS default stays 2048 cycles (register 0x02 = 6).

## The choice: Rf 35k, Cf 190 pF, BIAS 2048 cycles

Bench bias_start on the built idac, `signoff sim signoff/egal.toml bias_start --corner C --out /tmp/fsmainrun/bs_C`
(14:45 to 14:46 UTC):

| corner | t_bias | switch opens | LSB | final current | before the edge | kick across the edge | 30 ns after | pg - pbias | CPU |
|---|---|---|---|---|---|---|---|---|---|
| typical | **8.386 us** | 7.56 us | 0.19913 uA | 677.23 uA | +1.27 LSB | -0.157 LSB | +1.12 LSB | 0.01 mV | 13.1 s |
| slow | **7.002 us** | 7.56 us | 0.17046 uA | 546.50 uA | +0.69 LSB | -0.098 LSB | +0.59 LSB | 0.03 mV | 11.7 s |
| fast | **3.311 us** | 7.56 us | 0.2617 uA | 895.05 uA | +0.87 LSB | -0.238 LSB | +0.63 LSB | 0.01 mV | 13.5 s |

The tail is under 2 LSB, too small for the time-constant fit (tail_tau_us none). The step (10 ns) halved
(scratch `build/rf/step.py slow` and `typical`, the bench's decks at 5 ns, 14:55 UTC, 16 and 15 CPU-s): 6.996 and
8.378 us against 7.002 and 8.386.

The DAC's output noise (the study's .noise runs above, A^2/Hz, new against Rf 100k with 300 pF):

| corner (code) | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|
| typical (399) | 9.22e-21 / 1.56e-21 | 2.65e-22 / 1.84e-22 (+44 %) | 1.69e-22 / 1.68e-22 |
| slow (195) | 2.92e-21 / 5.65e-22 | 1.67e-22 / 1.43e-22 (+17 %) | 1.38e-22 / 1.37e-22 |
| fast (419) | 3.06e-20 / 5.18e-21 | 5.67e-22 / 2.74e-22 (+107 %) | 2.27e-22 / 2.24e-22 |

Lock from the supply's rise (model): `python3 benches/band_sweep.py --bias-us typical=8.386,slow=7.002,fast=3.311`
(the cycle model with egal.ctrl, BIAS included, 24 target positions across three bands, noiseless and with bench
logic's noise, on the stored tables as measured and respaced to 10 % overlap; 14:47 to 14:50 UTC): the later of
t_bias and BIAS's end (7.56 us), plus the worst lock after BIAS:

| corner | measured: retries, lock after BIAS worst | from the supply's rise | 10 % overlap: retries, lock after BIAS worst | from the supply's rise |
|---|---|---|---|---|
| typical | 0 of 48, 4.65 us | 13.04 us | 14 of 48, 5.35 us | **13.73 us** |
| slow | 4, 5.44 us | 13.00 us | 14, 5.76 us | **13.32 us** |
| fast | 0, 4.75 us | 12.31 us | 14, 6.32 us | **13.88 us** |

Every run locked in a band that holds 5 GHz; none raised cal_fail. At most 16 us at every corner, retries included.

Bench model at slow, `signoff sim signoff/egal.toml model --corner slow -j 1 --out /tmp/fsmainrun/model_slow`
(14:46 to 14:52 UTC, 145 + 174 CPU-s for the stated and the doubled wire loads), against the sign-off run's
figures at slow (README):

| figure (model) | Rf 35k, 190 pF | wire 2x | sign-off run, Rf 100k, 300 pF (2x) |
|---|---|---|---|
| jitter_ps (at most 5, stretch 4) | **2.97** | **2.77** (jitter_2x) | 2.81 (2.61) |
| jitter_dac_ps | 1.48 | 1.43 | 1.41 |
| jitter_ring_ps | 2.57 | 2.36 | 2.42 |
| bw_track_mhz (1.5 to 9) | 2.91 | 2.87 | 3.18 (3.16) |
| peaking_db (at most 1) | 0.57 | 0.58 | 0.54 (0.54) |
| sigma_ps | 3.43 | 3.22 | |
| lock_us (lock_cold, from the supply's rise; at most 20) | **11.27** | 11.21 | 4.66 from the reset's release, held 400 us |
| t_bias_us; lock after BIAS (us) | 7.00; 3.71 | 6.98; 3.65 | |
| ring / DAC L at 1 MHz (ideal-ring bound), dBc/Hz | -82.3 / -86.4 (-85.8) | -83.0 / -86.8 (-86.1) | -82.5 / -87.1 (-85.8) |
| band, 5 GHz code; MHz a code | 1, 212.2; 0.886 | 1, 429.7; 0.820 | |
| sweep locked of 704 | 676 | 671 | |

Every model row at slow is met, the stretch too (2.97 ps against 4). The filter's noise cost at slow: the DAC's
L at 1 MHz 0.7 dB higher (its S_i +17 %), the DAC's share 1.48 against 1.41 ps; the bandwidth falls from 3.18 to 2.91 MHz
(the bang-bang detector's gain falls as the jitter that it sees grows: an inference, the sign-off run's sigma is
not in the README) and the ring's share rises from 2.42 to 2.57 ps (its L
moved by 0.2 dB): 2.97 ps in all against 2.81, a margin of 1.03 ps to the stretch (1.19 before) and 2.03 ps to the
limit. lock_cold at slow: BIAS's end (7.56 us; the DAC within one LSB at 7.00 us) plus 3.71 us.

Bench loop at typical, `signoff sim signoff/egal.toml loop --corner typical -j 1 --out /tmp/fsmainrun/loop_typical`
(14:45 to 15:22 UTC; its decks hold bias_fast at 0, the switch off; 1993 CPU-s of simulation, the closed loop 1823
s for 342.9 ns at 4 ps): every row met, against the sign-off run's typical column (README): lock_typical
phase_pp 15.06 ps (13.26; at most 20), lock_step 459.34 ps (459.29), lock_hold 86 cycles (90), lock_gear 2 shifts,
agree_settle 5.88 % (0.0; at most 20), agree_rms 2.17 % (3.3), power 0.624 mW (0.624), kdco 0.896 MHz/LSB at
the preset band 4 code 450 (4.999 GHz). The closed loop locks with the new port at 0; the held phase is 1.8 ps
wider and the model's settling agrees within 6 % where it agreed within the measurement's step before (not run apart
from the filter's change: its pole moved from some 5 kHz to 23 kHz).

## A DAC with a large mirror gate

On a DAC with some 4 700 um^2 of mirror gate (against this one's some 18 um^2) and Rf 200k, the same switch and
measurement (scratch runs of that design) left the current 89 to 252 LSB high when the switch opened (pg - pbias
10.5 to 33.6 mV of gate leakage across Rf, against 0.01 to 0.03 mV here), falling at some 20 MHz/us: 25.6 / 40.0 /
66.2 us to one LSB at fast / typical / slow. There the leakage drop, not the capacitor's charge, set the start-up,
and a switch alone was not enough; here the leakage drop is about one LSB and Cf's charge through Rref sets it.

## Not run, open

- Bench model at typical and fast was not run: lock_cold at those corners is the band_sweep sum above (model), not
  bench model's own run.
- The planted fault (tests/faults/idac_filter_to_pbias.patch, rewritten on the new lines, `git apply --check`
  passes): the DAC's .noise of the patched copy at slow (scratch `build/rf/fault.py`, 14:53 UTC, 2 CPU-s) is
  3.44e-21 A^2/Hz at 1 MHz and 3.38e-21 at 10 MHz, against 1.67e-22 and 1.38e-22 unpatched (the filter gone, 21 to
  25 times). Bench model at slow on a patched copy of the tree (`signoff sim signoff/egal.toml model --corner slow
  -j 1 --out /tmp/fsmainrun/model_fault2` in /tmp/fsmainrun/faultrepo, 15:02 to 15:07 UTC): with doubled wire
  loads **jitter_2x 15.46 ps** (at most 5: caught, the row the fault entry names), bw_track_2x 0.29 MHz, peaking_2x
  4.82 dB; with the stated loads the ISF transient stopped ("kicks are too close together"), as before. A first run
  (`--out /tmp/fsmainrun/model_fault`) stopped at doubled loads in the bias start-up ("the run's last current is
  6.25 LSB from the operating point": the patched filter does not settle in its run), before the jitter: bench
  model now leaves lock_cold without a figure when the start-up cannot be measured (that row then fails) and
  prints the other rows (benches/egal_bench.py, tests/test_egal_bench.py).
- Bench dco was not run on the new filter: with the smaller leakage drop the DAC's current at the 5 GHz code is
  0.07 % higher at typical (677.23 against 676.75 uA, 2.4 LSB) and 0.11 % at slow (546.50 against 545.88 uA), some
  0.04 to 0.07 % of the ring's frequency (its I^0.5 to I^0.62), well inside the range rows' margins.
- t_bias is measured with a 1 us supply ramp; a slower ramp moves the whole start-up by the ramp (not run on this
  design). The corners are judged at their own temperatures; Cf's window at slow (some 180 to 205 pF at 35k with
  2048 cycles) is the design's narrowest margin.

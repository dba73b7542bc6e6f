# Logic: the product's loop gains and the gear handover

The gains are register defaults (rtl/regs.sv, mirrored in egal/ctrl.py's DEFAULTS), the same at every
corner; egal.ctrl.gear_gains(g) and tracking_gains() give them in DAC codes a decision.

## At DAC_BITS = 10 (the ring at four times its current, docs/notes/ring-current-and-dac-step.md)

One code held for one reference cycle moves the feedback edge by N_DIV * df / f^2. On bench dco's
tables (tests/cases/tuning_<corner>_<temp>c.csv, commit d305be7; the cycle model reads them through
egal.cycle.corner_tuning, typical and fast at 0 C, slow at 105 C) the step a code at 5 GHz, in the band
that egal.cycle.preset_for picks, is 0.814 MHz at typical (band 5, code 652), 0.684 MHz at slow (band 2,
code 808) and 0.931 MHz at fast (band 10, code 510): 0.52, 0.44 and 0.60 ps a cycle, against 4.4 to 4.8
ps at 8 bits. (The step is the chord between the measured codes 0, 512 and 1023; the table has no finer
points.) Gears 0 to 2 keep the 8-bit design's phase a cycle, so their gains grew by three octaves
(gear 0 by a quarter octave more, below); the tracking gear was designed again for the new ring's noise.

| gear | kp 8-bit | ki 8-bit | kp 10-bit | ki 10-bit | kp's phase a cycle, typical (8-bit) | shift window |
|---|---|---|---|---|---|---|
| 0 | 7/2 | 3/16 | 32 | 7/4 | 16.7 ps (16.4) | 8 decisions |
| 1 | 1 | 1/32 | 8 | 1/4 | 4.2 ps (4.7) | 16 |
| 2 | 1/4 | 1/256 | 2 | 1/32 | 1.0 ps (1.2) | 32 |
| 3 | 5/64 | 3/8192 | 1/2 | 5/2048 | 0.26 ps (0.37) | (none) |

Fields {e.m}: gear 0 22.0 / 17.3, gear 1 20.0 / 15.0, gear 2 18.0 / 12.0, gear 3 16.0 / 8.1 (kp / ki).
The lock detector's run_max went from 192 to 254 (below). Other registers are unchanged.

*Later (2026-12-20): gear 1's kp is 5 codes (GAIN1 19.1 / 15.0), and gear 0 no longer shifts on a
window of 8 decisions but at the end of a whole period of its limit cycle, the integrator taking the
period's mean code; the handover sweep and the settling below are of the logic before that.
docs/notes/loop-gear-handover.md, "Second attempt".*

**Gear 0.** Three octaves up (kp 28, ki 3/2) is 14.6 ps a cycle at typical, a ninth less than the
8-bit gear's 16.4 ps, because the new step a code is 1/9 of the old one, not 1/8. kp 32, ki 7/4 (a
quarter octave more) puts it back at 16.7 ps. Handover sweep at 0.7 ps ring noise, 250 cycles (below
for the method): kp 28 / ki 3/2 held 664 (typical), 636 (slow), 654 (fast) of 704; kp 32 / ki 7/4 held
683, 662, 676. The noiseless 150 ps settle (16 runs a corner): median 21 / 10 / 15.5 cycles with kp
28, 12 / 10.5 / 21.5 with kp 32 (within 15 cycles: 7 / 11 / 8 of 16 and 9 / 10 / 4 of 16). kp 32 is
the default: more held everywhere and faster at typical; slower at fast, where the largest step
(0.60 ps) makes 32 codes 19 ps a cycle and the first slew overshoots.

**The tracking gear, and what failed.** The ring's random walk was assumed at 0.5, 0.7 and 0.9 ps rms a
reference cycle (the new ring's ideal-ring bound at 1 MHz, -88 dBc/Hz at typical, -85.8 at slow and
-89.8 at fast, is 0.45, 0.58 and 0.36 ps a cycle of white-FM random walk; 3 to 4 dB above it, as the
model estimated the old ring, is 0.63 to 0.71 ps at typical, 0.82 to 0.92 at slow and 0.51 to 0.57 at
fast). Scans (python3 -m egal.cycle transfer, or one seed and nine frequencies for the first pass):
- kp 5/8, ki 3/1024 (the 8-bit gear scaled by 8): 10.75 MHz at typical, 0.5 ps: over the
  specification's 9 MHz.
- kp 5/16 and 3/8 (ki in the same ratio): 1.8 to 5.4 MHz where they tracked, but at 0.9 ps the
  tracking gear lost lock (slow; 5/16 also at typical).
- kp 7/16, ki 1/512: typical 6.57 / 4.56 / 2.82 MHz at 0.5 / 0.7 / 0.9 ps, fast 7.76 MHz at 0.5 ps, slow
  5.09 MHz at 0.5 ps; at slow, 0.9 ps, it lost lock in 1 of 3 seeds.
- **Why the tracking gear lost lock.** Not a lost phase: a run of 255 equal decisions while the ring's
  walk (0.9 ps a cycle) held the error at +5 to +24 ps against a slew of only kp * 0.44 ps = 0.19 ps a
  cycle (slow, seed 4, cycle 16359 of 25000; 0010011...1 with 255 ones), which the lock detector reads as
  a loss of lock (run_max 192), and the gear starts again from gear 0. At 8 bits the same run_max held
  192 * 0.37 ps = 71 ps of slew; at 10 bits the tracking gear slews 0.2 to 0.3 ps a cycle. With
  run_max 254 (the largest that still checks: the run count saturates at 255, so 255 would switch the
  check off) kp 1/2 lost lock in none of 12 runs at slow, 0.9 ps (seeds 3, 4, 5; 0.5, 1, 1.5, 2 MHz),
  and 7/16 still in one of three seeds at 1.5 MHz; run_max 224 lost lock in 4 of 12 runs with kp 7/16.
- **The default: kp 1/2, ki 5/2048** (ki / kp as at 8 bits, 0.0049), run_max 254.

Bandwidth and peaking of the tracking gear with the defaults (python3 -m egal.cycle transfer CORNER OSC;
three seeds, 2 ps of reference phase modulation at 0.5 to 14 MHz, 25000 cycles a run, the last 22000
in the tracking gear; gear 0 was kp 28 / ki 3/2 in these runs, which does not touch the measured part;
the linearised loop (egal.linear, as benches/egal_bench.py calls it: Loop(kp, ki, kdac, latency 1) with
K = sqrt(2/pi) / sigma at the cycle model's rms error) as the cross-check). Cycle-model estimates with
an assumed noise, not the model bench's figures:

| corner | ring walk | rms error | -3 dB, cycle model | peaking | -3 dB, linear | peaking, linear |
|---|---|---|---|---|---|---|
| typical | 0.5 ps | 1.45 ps | 7.80 MHz | 0.21 dB | 9.75 MHz | 0.25 dB |
| typical | 0.7 ps | 2.07 ps | 5.83 MHz | 0.24 dB | 6.27 MHz | 0.34 dB |
| typical | 0.9 ps | 2.90 ps | 4.14 MHz | 0.34 dB | 4.30 MHz | 0.45 dB |
| slow | 0.5 ps | 1.58 ps | 6.26 MHz | 0.21 dB | 7.02 MHz | 0.31 dB |
| slow | 0.7 ps | 2.31 ps | 4.32 MHz | 0.31 dB | 4.56 MHz | 0.43 dB |
| slow | 0.9 ps | 3.30 ps | 2.68 MHz | 0.40 dB | 3.14 MHz | 0.58 dB |
| fast | 0.5 ps | 1.37 ps | **9.66 MHz** | 0.20 dB | **12.71 MHz** | 0.21 dB |
| fast | 0.7 ps | 1.93 ps | 6.97 MHz | 0.24 dB | 8.02 MHz | 0.28 dB |
| fast | 0.9 ps | 2.65 ps | 5.08 MHz | 0.29 dB | 5.51 MHz | 0.37 dB |

Peaking is at most 0.58 dB everywhere (limit 1 dB). The bandwidth is within the specification's 1.5 to
9 MHz in every run but fast at 0.5 ps (9.66 MHz; the linear loop says 12.7). At the pairing that the
bounds suggest (slow noisiest, fast quietest: slow 0.9, typical 0.7, fast 0.5 to 0.57) the bandwidth
runs 2.7 (slow) to about 9.7 MHz (fast), inside the aim of 3 to 6 MHz only at typical. No quarter-octave
kp meets every end of the assumed range: 7/16 keeps fast at 0.5 ps within 9 MHz (7.76) but loses lock
at slow, 0.9 ps; 1/2 tracks everywhere and is 0.66 MHz over at fast, 0.5 ps. A loss of lock was judged
the worse fault. GAIN3 is to be set again from the model bench's estimate of the ring's noise at each
corner; if the fast corner's ring is as quiet as 0.5 ps, a gain that follows the corner (or the step a
code that the loop measures) is the fix, not built.

The linear loop gives 5 to 30 % more bandwidth than the cycle model, the most at the lowest noise
(where the detector's error is least Gaussian: the limit cycle and the DAC dither, 0.44 to 0.60 ps a
code, are a larger share of the 1.4 ps rms error).

### The handover sweep and the settling at 10 bits (python3 -m egal.cycle sweep CORNER 0.7)

The sweep as at 8 bits (below), with the presets now -80 .. +80 codes in steps of 16 from the 5 GHz code
(about 1.5 % in frequency at the ends: 80 codes of 0.68 to 0.93 MHz is 1.1 to 1.5 %), the 5 GHz code's
fraction 0, 0.25, 0.5, 0.75, phase steps of 20, 50, 100, 150, 200, 400, 800 and 1590 ps of both signs;
ring noise 0.7 ps rms a cycle (the middle of the range above), reference 0.285 ps; 250 cycles; fixed
seeds; locked = the last 64 cycles within 20 ps peak to peak and no cycle slipped. The final defaults:

| corner | locked of run | misses from +-1590 ps | misses from +-800 ps | other misses | settle of the locked (median, 90th pct, max) |
|---|---|---|---|---|---|
| typical | 687 / 704 | 16 (6 slipped a cycle) | 1 | 0 | 56, 107, 169 |
| slow | 667 / 704 | 34 (15 slipped) | 3 | 0 | 53, 109, 169 |
| fast | 677 / 704 | 24 (14 slipped) | 2 | 1 (400 ps) | 53, 106, 159 |

Causes (the command lists each miss): the half-period step is a coin toss for the detector and the first
slew may go the long way round (a slip), after which gear 0 or 1 is still slewing or ringing at cycle
250 (held 40 ps and more, in gear 1 or 2); the rest end in gear 2 holding 20 to 40 ps, a few cycles
short of the window. None locks to a wrong place. (At 8 bits, 1 ps of noise: 644, 643 and 638 of 704.)
Not run at 10 bits: the 400-cycle sweep.

Settling from a 150 ps step at the two codes around the 5 GHz code (four fractions, noiseless, as a
transistor run is; 16 runs a corner): within 20 % of the step after a median of 12 cycles at typical
(9 of 16 within 15, at most 21), 10.5 at slow (10 of 16, at most 22), 21.5 at fast (4 of 16, at most 25).
Gear 1 (kp 8 codes: a limit cycle of about three steps, 12.5 ps peak to peak at typical, within the
20 ps that bench loop holds) was reached after 16 to 24 cycles in every run of the gear-0 comparison
above (the same gains, scratch script). The tracking gear is reached within 160 cycles in only 5 (typical), 11 (slow) and 4 (fast)
of the 16 noiseless runs (64 to 128 cycles where it is): without noise gear 2's limit cycle is regular
and its window's decision sum often exceeds 2. This was not changed; it matters only if bench loop
asks for the tracking gear (its row asks for at least one gear shift).

Cold start (bench logic's cases, cycle model on the measured tables, 0.5 ps ring noise): lock at
11.55 us (typical), 11.52 us (slow), 11.52 us (fast), against 9.8 to 10.1 us at 8 bits: the code search
takes 10 steps of 4 + 256 cycles instead of 8. The count of 256 fb cycles resolves 1/256 of 5 GHz,
about 21 codes, so the last four steps of the code search mostly resolve noise; the search ends some 11
codes below the 5 GHz code (band 4 code 205 against 215.6, typical) and the filter pulls in the rest.

## The 8-bit design (the reasons that still hold; its figures are of the 8-bit DAC)

At 8 bits one code held one cycle moved the feedback edge by 16 * 7.3 MHz / (5 GHz)^2 = 4.7 ps at typical
(6.8 to 7.5 MHz a code over the corners: 4.4 to 4.8 ps); the tunings were egal.cycle's former stand-in
(review_tuning, fitted to the 8-bit bench's figures), since replaced by the measured tables.

| gear | kp (codes) | ki (codes) | phase a cycle of kp | shift window | role |
|---|---|---|---|---|---|
| 0 | 7/2 | 3/16 | 16.4 ps | 8 decisions | slews a phase step, pulls in a frequency offset |
| 1 | 1 | 1/32 | 4.7 ps | 16 | |
| 2 | 1/4 | 1/256 | 1.2 ps | 32 | |
| 3 | 5/64 | 3/8192 | 0.37 ps | (none) | tracking gear |

Gain fields are {e, m}: (1 + m/4) * 2^(e-17) codes, so a default can sit a quarter octave between
powers of two (gear 0's 7/2 and 3/16 and the tracking gear's 5/64 and 3/8192 do).

### What failed: the two-gear handover

The first cut had two gears (acquisition kp 4, ki 1/4; tracking kp 1/2, ki 1/64; a shift after 4 sign
changes). The acquisition gear leaves its integrator a code or two off; the tracking gear's
proportional step (1/2 code) cannot hold that, and its integral needs some 100 cycles to walk it off.

A design review's account of the first cut: a transistor run at typical, preset 8 codes off, did not
lock in 110 cycles; a cycle model held 20 ps in 64 of 90 phase-step cases and 19 of 180 with a 1.2%
preset error.

While redesigning, each of these also fell short in the cycle model (typical, review tuning, 1 ps ring
noise, a 352-case sweep of 250 cycles): (1) four gears with a constant 16-decision window and the shift
on |net| <= 2, without the bumpless shift below: 269 of 352 held; (2) windows of 8 in every gear, again
without the bumpless shift: the window's decisions resolve the integrator's residual only to
kp * 2 / 8, a whole code at gear 0, the size of gear 1's proportional step, and in one run (fraction
0.75 of the 5 GHz code, +150 ps) the phase parked at -40 ps for 20 cycles after the shift.

### The fix: four gears, windows that double, and a bumpless shift

- Each gear's gains are a quarter (proportional) and an eighth to a tenth (integral) of the gear
  before: the loop bandwidth changed in stages, as in "Integration Techniques of Phase Locked Loops for
  SoCs in Fine Design-Rule Process", section 4.3.5.
- A gear shifts on its integrator's own settling: over a window of W decisions (8, 16, 32 for gears
  0, 1, 2) the sum of the decisions is at most 2 in size (the integrator moved by at most two of its
  steps) and the decisions changed sign at least twice (the phase sits at the detector's threshold
  rather than slewing or slipping).
- At the shift the integrator takes the mean of the proportional path over the window (the sum of
  the window's proportional steps divided by W, an arithmetic shift): the part of the frequency error
  that the faster gear's proportional path was holding moves into the integrator, so the mean code
  does not step when the proportional step shrinks (pi_filter.sv, "bumpless gear shift").
  *Later (2026-12-21): removed. With gear 0 shifting on a whole period of its limit cycle (the note "Bench
  loop: the gear handover and the held window"), the transfer moved the integrator by at most 0.625 code in
  gear 1 and 0.125 in gear 2 at the defaults, the handover sweep of bench model locked as many cases or more
  without it at every corner, and it took some 1,600 cells; the note "Flow: a run costs some 20
  CPU-minutes, and what it took", section "The logic's cells and the router's tiles".*

### Gear 0's step: settling against robustness

With gear 0 at kp 4, ki 1/4 the sweep below held 667 of 704 cases at typical, but a 150 ps step
settled (within 20% of the step for good, noiseless) in a median of 21.5 cycles and at most 39: gear
0's own limit cycle (three proportional steps peak to peak with one cycle of detector latency, +-28 ps)
sits at the edge of the 30 ps band, and the integrator winds up by ki a cycle while the step slews.
A grid of 18 settings (kp0 3, 3.5, 4; ki0 3/16, 1/4; kp1 3/4, 1, 5/4; a 144-case sweep with noise and
the 16 noiseless 150 ps settles each, at typical) gave:

| kp0, ki0, kp1 | held (of 144) | 150 ps settle: median, max, within 15 |
|---|---|---|
| 3, 3/16, 1 | 115 | 15, 25, 8 of 16 |
| 3, 1/4, 1 | 121 | 16, 25, 6 |
| 7/2, 3/16, 1 | 129 | 16, 29, 8 |
| 7/2, 1/4, 1 | 129 | 21.5, 31, 7 |
| 4, 3/16, 1 | 130 | 20.5, 77, 6 |
| 4, 1/4, 1 | 135 | 21.5, 39, 2 |
| (kp1 3/4 or 5/4 moved the held count by -8 to +4 and the settles by at most 5 cycles) | | |

The default is 7/2, 3/16, 1: within a few cases of the most robust and five cycles faster to settle.

### The sweep (python3 -m egal.cycle sweep CORNER [--cycles N], review tunings, seeded noise)

Preset mode, the band nearest 5 GHz, codes -10..+10 (step 2) from the 5 GHz code (about 1.5% in
frequency at the ends), the 5 GHz code's fraction set to 0, 0.25, 0.5, 0.75 (a small frequency scale),
phase steps of 20, 50, 100, 150, 200, 400, 800 and 1590 ps of both signs (1590 ps: half a reference
period less 10 ps); ring noise 1 ps rms a cycle, reference 0.285 ps; fixed seeds. A case is locked when
the last 64 cycles hold the phase within 20 ps peak to peak and slip no cycle.

| corner | locked in 250 cycles | in 400 cycles | settle of the locked, 250-cycle runs (median, 90th pct, max) |
|---|---|---|---|
| typical | 644 / 704 | 704 / 704 | 48, 105, 163 |
| slow | 643 / 704 | 704 / 704 | 48, 107, 161 |
| fast | 638 / 704 | 704 / 704 | 47, 103, 156 |

(The review's cycle model of the first cut, for comparison: 64 of 90 phase-step cases and 19 of 180
with a 1.2% preset error.) The cases not locked in 250 cycles are listed by the command with their
cause. 45 to 47 at each corner start from the half-period step: the detector's decision at a
half-period error is a coin toss, the first slew may go the long way round (a cycle slip: 23 to 26 of
the listed cases slipped), and with a 1 to 1.5% offset gear 0 then rings (one slow-corner run of the
first setting swung to -1250 ps and back over 170 cycles). The rest are 100 to 800 ps steps with 8 to
10 codes of offset that end in gear 2 holding 20 to 31 ps, a few cycles short. None is a lock to the
wrong place: given 400 cycles every case locks (see the table).

Settling from +-150 ps at the two codes around the 5 GHz code (four fractions, noiseless, as a
transistor run is): median 16 cycles at typical (8 of 16 within 15, at most 29), 12.5 at slow (11 of 16,
at most 22), 21 at fast (6 of 16, at most 41). The aim of 15 cycles is met in about half the cases.

### Bandwidth and peaking of the tracking gear (python3 -m egal.cycle transfer CORNER OSC_PS)

A reference phase modulation of 2 ps at 0.5 to 14 MHz, each run 25000 cycles from a preset with the
gears shifting as they do, correlated over the last 22000 (all in the tracking gear), three seeds;
|H| is the feedback edge's modulation over the reference's. The detector is linearised in the model at
the rms phase error the same run gives (K = sqrt(2/pi) / sigma). The noise is seeded: the ring's random
walk per reference cycle at 0.5, 1 and 2 ps rms (1 ps: the ideal-ring bound of a 0.12 mW ring, -82 dBc/Hz
at 1 MHz, is 0.9 ps; a real ring sits a few dB above it) and the reference's 0.285 ps. These are
estimates from the cycle model with an assumed noise, not the model bench's figures.

| corner | ring noise (rms a cycle) | rms phase error | K = sqrt(2/pi)/sigma | -3 dB bandwidth | peaking |
|---|---|---|---|---|---|
| typical | 0.5 ps | 1.83 ps | 0.437 /ps | 9.47 MHz | 0.26 dB |
| typical | 1.0 ps | 3.10 ps | 0.258 /ps | 5.29 MHz | 0.37 dB |
| slow | 0.5 ps | 1.83 ps | 0.436 /ps | 8.70 MHz | 0.20 dB |
| slow | 1.0 ps | 3.11 ps | 0.257 /ps | 5.06 MHz | 0.35 dB |
| fast | 0.5 ps | 2.42 ps | 0.330 /ps | 7.19 MHz | 0.25 dB |
| fast | 1.0 ps | 3.26 ps | 0.245 /ps | 5.02 MHz | 0.36 dB |
| typical | 1.25 ps | 4.13 ps | 0.193 /ps | 3.80 MHz | 0.44 dB |
| fast | 1.25 ps | 4.14 ps | 0.193 /ps | 4.03 MHz | 0.32 dB |
| typical, slow | 1.5 ps | - | - | the tracking gear lost lock in the run (a run of equal decisions beyond run_max) | - |
| every corner | 2.0 ps | - | - | the same | - |

The peaking figures sit within the measurement's scatter (some +-0.3 dB between seeds at the low
frequencies); none of the runs shows a peak above 0.4 dB.

A check by the linearised loop at typical, 1 ps: sigma 3.1 ps gives K = 0.258 /ps, a proportional
phase gain of 0.258 * 5/64 * 4.7 = 0.095 a cycle, a crossover near 0.095 / (2 pi 3.2 ns) = 4.7 MHz and a
damping of 0.095 / (2 sqrt(0.258 * 3/8192 * 4.7)) = 2.2 (peaking some 0.3 dB): as measured.

The bandwidth is set by the ring's noise: a bang-bang loop's gain is inversely proportional to the rms
phase error, which here is the ring's random walk tracked by the loop plus the delta-sigma dither of the
DAC code (a first-order dither at the reference rate wanders the phase by up to one code's 4.7 ps,
1.4 ps rms). The tracking gear meets the specification's 1.5 to 9 MHz and 1 dB for a ring noise from
about 0.55 to 1.25 ps a cycle (slow at 1.25 ps was not run); at 0.5 ps it gives 9.5 MHz at typical
(over the limit), and from 1.5 ps on the tracking gear cannot follow the ring (0.37 ps a cycle against
1.5 to 2 ps of random walk) and loses lock.
GAIN3's default is to be set again from the model bench's estimate of the ring's noise at each corner
(a quarter-octave step of kp moves the bandwidth by some 1.5 times); a finer DAC would lower the
dither's share.

## The tracking gear set from bench model's noise (GAIN3 kp 3/8, ki 7/4096)

**What failed.** With GAIN3 at kp 1/2, ki 5/2048, bench model (the ring's noise from its ISF and .noise,
the filtered idac's noise, the detector linearised at the rms error that the model predicts) gave a
tracking bandwidth of 13.76 MHz at the fast corner, over the specification's 9 MHz: the fast ring is the
quietest (a self-consistent rms error of 1.22 ps at the detector), so the bang-bang detector's gain
sqrt(2/pi)/sigma is the largest there. Typical gave 6.46 MHz and slow 5.58 MHz.

**What was run.** bench model (`signoff sim signoff/egal.toml model --corner C`, stated wire loads) with
the tracking gear's default changed in scratch copies of egal/ctrl.py (the model reads the defaults
from there), figures (model; jitter: estimate):

| GAIN3 kp, ki (codes a decision) | slow: bw MHz, peaking dB, jitter ps | fast: bw MHz, peaking dB, jitter ps |
|---|---|---|
| 1/2, 5/2048 (the default before) | 5.58, 0.37, 2.32 | 13.76, 0.20, 1.13 |
| 3/8, 7/4096 | 3.18, 0.53, 2.82 | 7.60, 0.28, 1.29 |
| 5/16, 3/2048 | 2.27, 0.73, 3.16 | 5.25, 0.37, 1.46 |
| 1/4, 5/4096 | 1.53, 1.06, 3.54 | not run |

The bandwidth falls much faster than kp: a smaller proportional step suppresses less of the ring's noise,
the rms error grows and the detector's gain falls with it. ki was kept near kp / 210 in every trial.

**The fix.** kp 3/8, ki 7/4096 (fields 15.2 and 7.3): the bandwidth sits 2.1 times above the lower limit
at slow and 15 % below the upper one at fast, with peaking at most 0.53 dB, and jitter at slow stays
within the stretch row (4 ps). A gain that follows the corner's measured noise or step (not built) would
centre the fast corner better; with one default the fast corner's 15 % is the margin that is left.

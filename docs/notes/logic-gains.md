# Logic: the product's loop gains and the gear handover

The gains are register defaults (rtl/regs.sv, mirrored in egal/ctrl.py's DEFAULTS), the same at every
corner; egal.ctrl.gear_gains(g) and tracking_gains() give them in DAC codes a decision. One code held
for one reference cycle moves the feedback edge by N_DIV * df / f^2 = 16 * 7.3 MHz / (5 GHz)^2 = 4.7 ps
at typical (6.8 to 7.5 MHz a code over the corners: 4.4 to 4.8 ps).

| gear | kp (codes) | ki (codes) | phase a cycle of kp | shift window | role |
|---|---|---|---|---|---|
| 0 | 7/2 | 3/16 | 16.4 ps | 8 decisions | slews a phase step, pulls in a frequency offset |
| 1 | 1 | 1/32 | 4.7 ps | 16 | |
| 2 | 1/4 | 1/256 | 1.2 ps | 32 | |
| 3 | 5/64 | 3/8192 | 0.37 ps | (none) | tracking gear |

Gain fields are {e, m}: (1 + m/4) * 2^(e-17) codes, so a default can sit a quarter octave between
powers of two (gear 0's 7/2 and 3/16 and the tracking gear's 5/64 and 3/8192 do).

## What failed: the two-gear handover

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

## The fix: four gears, windows that double, and a bumpless shift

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

## Gear 0's step: settling against robustness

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

## The sweep (python3 -m egal.cycle sweep CORNER [--cycles N], review tunings, seeded noise)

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

## Bandwidth and peaking of the tracking gear (python3 -m egal.cycle transfer CORNER OSC_PS)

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

# Logic: the product's loop gains and the gear handover

The gains are register defaults (rtl/regs.sv, mirrored in egal/ctrl.py's DEFAULTS), the same at every
corner; egal.ctrl.gear_gains(g) and tracking_gains() give them in DAC codes a decision. One code held
for one reference cycle moves the feedback edge by N_DIV * df / f^2 = 16 * 7.3 MHz / (5 GHz)^2 = 4.7 ps
at typical (6.8 to 7.5 MHz a code over the corners: 4.4 to 4.8 ps).

| gear | kp (codes) | ki (codes) | phase a cycle of kp | shift window | role |
|---|---|---|---|---|---|
| 0 | 4 | 1/4 | 18.8 ps | 8 decisions | slews a phase step, pulls in a frequency offset |
| 1 | 1 | 1/32 | 4.7 ps | 16 | |
| 2 | 1/4 | 1/256 | 1.2 ps | 32 | |
| 3 | 5/64 | 3/8192 | 0.37 ps | (none) | tracking gear |

Gain fields are {e, m}: (1 + m/4) * 2^(e-17) codes, so a default can sit a quarter octave between
powers of two (the tracking gear's 5/64 does).

## What failed: the two-gear handover

A design review of the first cut (acquisition kp 4, ki 1/4; tracking kp 1/2, ki 1/64; shift after 4 sign
changes) found that a transistor run 8 codes off did not lock in 110 cycles, and a cycle model held
20 ps in 64 of 90 phase-step cases and 19 of 180 with a 1.2% preset error. Cause: the acquisition gear
leaves its integrator a code or two off; the tracking gear's proportional step (1/2 code) cannot hold
that, and its integral needs some 100 cycles to walk it off.

While redesigning, each of these also failed in the cycle model (typical, review tuning, 1 ps ring
noise): (1) four gears with a constant 16-decision window and the shift on |net| <= 2: 269 of 352
sweep cases held; (2) windows of 8 with a 4:1 step between gears: the window's decisions resolve the
integrator's residual only to kp * 2 / 8, a whole code at gear 0, the size of gear 1's proportional
step, and the phase parked at -40 ps for 20 cycles after the shift (a run of the sweep at fraction
0.75 of the 5 GHz code); (3) the shift on sign changes alone, before the integrator settled.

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

## The sweep (python3 -m egal.cycle sweep CORNER, review tunings, seeded noise)

Preset mode, the band nearest 5 GHz, codes -10..+10 (step 2) from the 5 GHz code (about 1.5% in
frequency at the ends), the 5 GHz code's fraction set to 0, 0.25, 0.5, 0.75 (a small frequency scale),
phase steps of 20, 50, 100, 150, 200, 400, 800 and 1590 ps of both signs (1590 ps: half a reference
period less 10 ps); 250 cycles; ring noise 1 ps rms a cycle, reference 0.285 ps. A case is locked when
the last 64 cycles hold the phase within 20 ps peak to peak and slip no cycle.

SWEEP_TABLE

The cases that do not lock are listed by the command with their cause; in every one the run ended
still settling (gear 1 or 2, held 20 to 77 ps), nearly all with the half-period step (the detector's
decision at a half-period error is a coin toss, and with a 1.2 to 1.5% offset the first slew can slip
a cycle), a few at 800 ps with an offset of 6 to 10 codes. No case ended in the tracking gear unheld
at more than 33 ps.

Settling from +-150 ps at the two codes around the 5 GHz code (four fractions, noiseless, as a
transistor run is): SETTLE_LINE The aim of 15 cycles is not met: gear 0's own limit
cycle (three proportional steps peak to peak with one cycle of detector latency, +-28 ps) sits at the
edge of the 20% band (30 ps), so the settle time is set by the shift out of gear 0 (at the second or
third 8-decision window). A smaller gear-0 step (3 codes) settled in 15 cycles in 6 to 12 of 16 cases
but held only 220 to 310 of 352 sweep cases (the 10-code offsets). Not changed further.

## Bandwidth and peaking of the tracking gear (python3 -m egal.cycle transfer CORNER OSC_PS)

A reference phase modulation of 2 ps at 0.5 to 14 MHz, each run 25000 cycles from a preset with the
gears shifting as they do, correlated over the last 22000 (all in the tracking gear), three seeds;
|H| is the feedback edge's modulation over the reference's. The detector is linearised in the model at
the rms phase error the same run gives (K = sqrt(2/pi) / sigma). The noise is seeded: the ring's random
walk per reference cycle at 0.5, 1 and 2 ps rms (1 ps: the ideal-ring bound of a 0.12 mW ring, -82 dBc/Hz
at 1 MHz, is 0.9 ps; a real ring sits a few dB above it) and the reference's 0.285 ps. These are
estimates from the cycle model with an assumed noise, not the model bench's figures.

BW_TABLE

A check by the linearised loop at typical, 1 ps: sigma 3.1 ps gives K = 0.258 /ps, a proportional
phase gain of 0.258 * 5/64 * 4.7 = 0.095 a cycle, a crossover near 0.095 / (2 pi 3.2 ns) = 4.7 MHz and a
damping of 0.095 / (2 sqrt(0.258 * 3/8192 * 4.7)) = 2.2 (peaking some 0.3 dB): as measured.

The bandwidth is set by the ring's noise: a bang-bang loop's gain is inversely proportional to the rms
phase error, which here is the ring's random walk tracked by the loop plus the delta-sigma dither of the
DAC code (a first-order dither at the reference rate wanders the phase by up to one code's 4.7 ps,
1.4 ps rms). The tracking gear meets the specification's 1.5 to 9 MHz and 1 dB for a ring noise from
about 0.55 to 1.5 ps a cycle; at 0.5 ps it gives 9.5 MHz at typical (over the limit), and at 2 ps the
tracking gear cannot follow the ring (0.37 ps a cycle against 2 ps of random walk) and loses lock.
GAIN3's default is to be set again from the model bench's estimate of the ring's noise at each corner
(a quarter-octave step of kp moves the bandwidth by some 1.5 times); a finer DAC would lower the
dither's share.

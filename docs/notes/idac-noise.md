# The idac's noise: the reference branch, mirrored 27 times, set the DAC's phase noise; an RC filter on the mirror gates

**What failed.** With the 10-bit idac (reference 128 fins at 0.2 uA a fin, a 3000-unit base leg,
mirror ratio about 27 at code 399), the idac's output current noise put the oscillator's
free-running phase noise at -73.2 dBc/Hz at 1 MHz at typical and -73.6 at slow, 10 dB above the
ring's own -83.3 dBc/Hz at typical. (These are estimates from .noise and the oscillator's current
gain, as in bench model; no figure here comes from a noisy transient.)

**Why.** `.noise` of the idac's output current at code 399 into 0.39 V (typical, 25 C), by device
at 1 MHz: 4.48e-21 A^2/Hz in all, of which the reference diode Nmr 77 %, Rref 14 %, the reference
switch Nswr 6 %: 96 % from the reference branch, whose noise the mirror multiplies by its ratio
(the output's noise from the reference is about the ratio times the legs' own). At slow, 105 C
(code 195): 3.42e-21 A^2/Hz, Nmr 74 %, Rref 16 %, Nswr 6 %. Flicker was 1 % of it at 1 MHz.

**The fix** (blocks/idac.sp): Rf = 100k (times res_scale) from the diode's node pbias to a new
node pg that carries every mirror gate, and Cf = 300 pF (times cap_scale) from pg to vdd. Corner
5.2 kHz at typical: the reference's noise is 46 dB down at 1 MHz. The resistor's own noise reaches
the output as about gm^2 4kT / (Rf (2 pi f Cf)^2) above the corner, so Rf Cf^2 sets it; at
9e-15 it is 7 % of the output's noise at typical, 3 % at slow and 18 % at fast. Variants tried in
scratch: Rf 200k with Cf 200 pF (Rf Cf^2 8e-15, time constant 40 us): -87.2 dBc/Hz at typical,
the resistor 8 % of the output; 100k with 300 pF keeps that for a 30 us time constant.

## Figures before and after

Scratch scripts (/work/scratch/filter/meas.py, supply.py, powerup.py) call the block measurements
(egal.oscfixture and the modules on its fixture) and egal.tuning with a 10-bit oscillator fixture
and the corners' header values from the locked limits file (typical: TT, 0.70 V, 25 C; slow: SS,
0.665 V, 105 C, res_scale and cap_scale 1.2; fast: FF, 0.735 V, 0 C, 0.8). At each corner: the band
and code of 5 GHz from the ring note (typical band 0100 code 399, slow band 0001 code 195, fast band
1001 code 419); the tuning at code +-32 (the current gain from those two points and their DC
currents); the idac's .noise into the ring's itune voltage from the ISF run (fast: 0.40 V, not
measured); the ring's ISF and noise (ringisf.isf and ringnoise.ring_noise, 24 kicks, 12 bias
phases), folded as bench model does (six nodes, noise.ring_coefficients, noise.free_running).
L = K_i^2 S_i / (2 df^2).

| figure | typical before | typical after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| DAC S_i at 1 MHz (A^2/Hz) | 4.48e-21 | 1.84e-22 | 3.42e-21 | 1.43e-22 | | 2.74e-22 |
| DAC L at 1 MHz (dBc/Hz) | -73.2 | -87.2 | -73.6 | -87.1 | -74.1 | -87.8 |
| ring L at 1 MHz (dBc/Hz) | -83.3 | (ring unchanged) | -69.6 (see below) | | | |
| ideal-ring bound at 1 MHz | -88.0 | | -85.8 | | | |
| current gain K_i (GHz/mA) | 4.60 | 4.55 | 5.07 | 5.21 | | |
| current at the code (uA) | 677.7 | 677.0 | 547.0 | 546.0 | | |
| supply sensitivity (MHz/mV) | 7.11 | 7.35 | 6.33 | 6.64 | | |
| carry into code9 (LSB) | +0.074 | +0.072 | +0.074 | +0.073 | +0.065 | +0.058 |

The fast columns: the idac's .noise and DC only (tuning at band 1001 codes 387 and 451 for K_i).
Supply sensitivity: frequency at vdd -+ 10 mV at the code of 5 GHz, each point from the
operating point of tuning.sweep (no uic, see below); supplysens.supply_sensitivity (uic) gave 7.33
and 6.98 MHz/mV on the design before the filter. The ring's L was measured on the design before
the filter only (the ISF and ring_noise runs start with uic; the ring is the same block).

With the filter, the DAC's L at 1 MHz is 3.9 dB below the ring's at typical and 17.5 dB below the
ring's figure at slow. The aim, at least 10 dB below the ring at typical and slow, is not met at
typical. What is left is the output legs' own noise: at typical the base leg's mirror Nmob gives
1.40e-22 A^2/Hz (76 %), 0.73 times 2qI of its 600 uA (weak inversion, gm/Id 27 /V), its switch
6 %, the code legs that are on 10 %. That floor sits near the ideal-ring bound itself: with
K_i about 0.6 f0 / I, a source of noise alpha 2qI gives L_dac / L_bound = 0.36 alpha q vdd /
(7.33 kT), 1.3 alpha at typical, so the DAC can be 10 dB below a ring that is 4.7 dB above its
bound only with alpha near 0.2, a current source five times quieter than shot noise: a mirror in
strong inversion with some 0.3 V of overdrive, or 0.2 V or more of source degeneration. The
0.665 V supply of the slow corner leaves 0.23 to 0.28 V above the ring's vtop (0.39 to 0.43 V), so
neither fits this idac; no filter lowers that floor.

The slow ring figure is suspect: its ISF, in the scratch run at band 0001, code 195, is positive at
every one of the 12 bias phases and rises with the phase (0.39, 0.46 ... 1.0, then 0.19, 0.31 of
its peak), with an rms 4 times the typical run's; the white coefficient is 23 times typical's
and the result 16 dB above the ideal-ring bound. A ring's ISF changes sign over a cycle; a drift of
the frequency during the kicked transient would give such a ramp. This was not looked into
further here (egal/ringisf.py and the ring are not in this change).

## In the linearised loop (model, typical; scratch /work/scratch/filter/budget.py)

egal.linear and egal.noise with the ring's coefficients above (a_w 4661, a_fl 3.37e7), the DAC's
spectrum of each design from 1 kHz to 10 GHz, K_i 4.55 GHz/mA, 0.92 MHz a code, the reference
floor at -150 dBc/Hz and no limit cycle (so these are the noise's share only), detector linearised
at its self-consistent sigma. With the tracking gains of egal.ctrl as they stand (kp 0.078, ki
0.00037 codes a decision): jitter 1-100 MHz 10.12 ps before (DAC 9.64, ring 3.07), 3.63 ps after
(DAC 1.91, ring 3.08); sigma 99 ps before, 28 ps after. With kp doubled (ki in proportion): 10.17
and 3.63 ps; sigma 46.8 and 6.8 ps, bandwidth 0.22 and 0.77 MHz. The filter's larger noise below
its corner (the resistor's, below some 50 kHz) gives 1.2 ps of the 6.8 ps sigma in that case (the
DAC's spectrum below 100 kHz alone), 11 ps of 28 ps with the present gains, whose bandwidth of
0.2 MHz lets it through; the design before the filter gave 9.1 and 81 ps there. These are
estimates of the model for the record: the gains are being retuned, and bench model was not run.

## Range rows (bench dco, `signoff sim signoff/egal.toml dco --corner C`, schematic)

| corner, temperature | before f_low / f_high / overlap | after f_low / f_high / overlap | stalls |
|---|---|---|---|
| typical, 0 C | 2.5445 / 8.2022 / 37.35 | 2.4228 / 7.8451 / 42.47 | 0, 0 |
| typical, 105 C | 2.6477 / 8.0279 / 33.26 | 2.6070 / 7.9882 / 38.30 | 0, 0 |
| typical, 0 C, wire 2x | 2.4488 / 7.9489 / 37.32 | 2.3369 / 7.6101 / 42.25 | 0, 0 |
| typical, 105 C, wire 2x | 2.5536 / 7.7971 / 34.31 | 2.5161 / 7.7594 / 38.01 | 0, 0 |
| slow, 0 C | 1.7672 / 6.3989 / 27.60 | 1.6977 / 6.1207 / 35.54 | 0, 0 |
| slow, 105 C | 1.8734 / 6.3591 / 23.42 | 1.8496 / 6.3236 / 30.55 | 0, 0 |
| slow, 0 C, wire 2x | 1.6941 / 6.1557 / 28.03 | 1.6314 / 5.8961 / 35.57 | 0, 0 |
| slow, 105 C, wire 2x | 1.7999 / 6.1342 / 23.62 | 1.7782 / 6.1004 / 30.51 | 0, 0 |

(GHz, GHz, %.) Every range row is met after the change at typical and slow. The ring runs 2 to 5 %
slower at a given band and code: without the filter the ring's ripple on itune coupled into the
low-impedance pbias and pulled it 0.65 mV down on average while the ring ran (scratch transient,
typical: 0.3969 V against 0.3975 V at DC; about 1.8 % more current at gm/Id 27); with Cf on pg it
stays at its DC value (0.39757 V running and at DC, from 0.9 to 1.5 ns). The tightest row after the change is
the top at slow, 0 C, wire loads doubled: 5.896 GHz against the specification's 5.0 (6.156 before).
The fast corner's bench dco was not run; its rows (the bottom of the range is the tight one there)
move the same way, the frequencies down.

CPU (`/usr/bin/time -v` of `signoff sim`, user time of 4 runs): typical before 264 s (4 runs at
once), after 252 s (`-j 2`); slow before 255 s, after 273 s (`-j 1`): 63 to 68 CPU-s a run.

## Start-up

Superseded: the filter is now Rf 35k, Cf 190 pF with a fast-start switch across Rf
(docs/notes/idac-fast-start.md, which holds the noise of the new values). The paragraphs below are the
filter of 100k and 300 pF.

The time constant (Rf + 1.3k) Cf is 30 us at typical, 44 us at slow, 19 us at fast. A scratch
transient of the idac alone (vdd and the code bits ramped from 0 in 1 us, uic, iout into the
itune voltage, 50 ns step) brings the current within 1 % of its final value at 203 us (typical)
and 275 us (slow), within 0.1 % at 273 and 376 us: Cf starts empty, so pg starts at vdd with the
mirror off. Halved once (25 ns step, typical): 202.66 and 272.78 us against 202.66 and 272.81.
The band search begins some 13 reference cycles (42 ns) after reset, so the design states a
power-up wait: the logic's reset stays asserted for at least 400 us after the supply is up; the
model's cold start begins at the release of that reset. No fast-start switch: it would need a
start-up input (a port on the idac and a signal from the logic).

Decks that start a transient with uic and no .ic on pg start Cf empty too: pg at vdd and the ring
starved (scratch run of the oscillator fixture, typical: pg 0.700 V, itune 0.14 V from 0.9 to
1.5 ns, against 0.398 V and 0.39 V from an operating point). egal/ringisf.py (isf) and
egal/supplysens.py (supply_sensitivity; egal/bbpdoffset.py's detector_offset has no idac),
benches/loop.py and benches/closure.py start with uic; they need the operating point first (as
egal/tuning.py sweep does, .ic on the ring nodes without uic) or an .ic on the idac's pg at its
operating-point voltage. tuning.sweep, bench dco and the idac's .noise start from an operating point
and are not affected.

## What was not run

Bench model (`signoff sim ... model`): the oscillator fixture (egal.oscfixture) still writes 8 code
bits for the idac, so its decks do not match the 10-port subcircuit, and its ISF and supply runs
start with uic (above).
Bench loop: not run. Bench dco at the fast corner: not run. No mismatch run.

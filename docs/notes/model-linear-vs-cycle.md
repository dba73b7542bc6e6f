# Bench model: the linearised loop against the cycle model under the estimated noise

The rows bw_track and peaking are defined on the linearised loop (the detector's gain
K_bb = sqrt(2/pi)/sigma at the rms phase error sigma that the model predicts). This note compares
that linearisation with the cycle model (egal.cycle, the bit-exact logic) at typical, under the
noise that bench model estimates there. Scratch runs, 2026-12-19, not part of any bench.

Set-up: the cycle model's review tuning of typical (band 5, 5 GHz code 138.5; 6.96 MHz a code), the
register defaults (tracking gear kp 1/16, ki 1/4096), no duty trim, preset at the nearest code; the
ring's and the DAC's noise as a random walk of 2.695 ps a reference cycle (bench model's figure at
typical) and the reference's 0.285 ps white; seeds 2 and 3. The linearised model took the same random
walk (as a 1/f^2 ring coefficient) and the noiseless cycle model's limit cycle.

| | linearised (egal.linear, egal.noise) | cycle model |
|---|---|---|
| rms phase error at the detector | 16.8 ps (self-consistent sigma) | 18.1 ps (20000 cycles, the last 16000; no reference modulation) |
| share of cycles in the tracking gear | | 1.000; lock never asserted |
| jitter transfer at 0.45 MHz | 1.07 | 0.81 |
| at 0.6 MHz | 0.92 | 0.60 |
| at 0.9 MHz | 0.68 | 0.48 |
| at 1.35 MHz | 0.48 | 0.42 |
| at 2.7 MHz | 0.25 | 0.24 to 0.26 (4 and 8 ps modulation) |
| -3 dB bandwidth | 0.86 MHz | about 0.5 MHz (interpolated) |
| peaking | 1.44 dB | none seen at these points |

The cycle model's transfer is the fb edges' response to a sinusoidal reference phase modulation of
8 ps (80000 cycles, the first 4000 dropped), correlated at the modulation frequency, as
egal.cycle.jitter_transfer does; under a random walk of 2.7 ps a cycle that estimate is itself noisy
at low frequencies (4 and 8 ps gave 0.65 and 0.90 at 0.3 MHz in 40000-cycle runs).

Reading: the self-consistent sigma agrees within 8%; above the bandwidth the two transfers agree;
near and below it the bang-bang loop under this much noise follows the reference less than the
Gaussian linearisation says (its error is dominated by a slow random walk, not a Gaussian of fixed
rms), so the row's figure, 0.86 to 0.90 MHz at typical, is if anything above what the cycle model
shows. Both lie below the specification's 1.5 MHz. For the record, the same preset runs with less
noise: noiseless and at 0.3 ps a cycle the logic stayed locked in the tracking gear (1.21 and 1.37 ps
rms); at 1.0 ps a cycle it left the tracking gear now and then (11 loss-of-lock events in 16000
cycles, in the tracking gear 95.7% of the time, 4.1 ps rms); at 2.7 ps it stayed in the tracking gear
with lock never asserted.
Not run: this comparison at the slow and fast corners, or with the measured tuning tables.

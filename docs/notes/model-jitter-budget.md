# Bench model: the estimated jitter is twice the specification's limit, and the tracking bandwidth falls below its window

**What failed.** The first full runs of bench model's code (egal_bench.model at typical and slow,
2026-12-19, scratch runs with the corner's header and netlist; the tuning points came from a scratch
stand-in of egal.tuning.sweep, the same idac -> dco -> d2s -> link-load fixture, because the sweep
was not in the project yet) gave, with the register defaults of the logic (tracking gear kp 1/16,
ki 1/4096 codes a decision):

| figure (model; jitter: estimate) | typical | slow | limit |
|---|---|---|---|
| jitter_ps, 1-100 MHz | 10.59 | 11.31 | at most 5 (slow) |
| jitter_ring_ps | 5.54 | 6.54 | |
| jitter_dac_ps | 8.99 | 9.17 | |
| jitter_ref_ps | 0.016 | 0.013 | |
| jitter_limit_cycle_ps | 0.85 | 1.06 | |
| sigma_ps, rms phase error at the detector | 16.7 | 19.4 | |
| bw_track_mhz | 0.90 | 0.76 | 1.5 to 9 |
| peaking_db | 1.39 | 1.61 | at most 1 |
| lock_us (cold start with the estimated noise) | none in 25.6 us | none in 25.6 us | at most 20 |
| lock_noiseless_us (the same, no noise, for the record) | 9.78 | 9.93 | |
| free-running ring L at 1 MHz | -78.0 dBc/Hz | -76.7 dBc/Hz | |
| free-running DAC L at 1 MHz | -73.8 dBc/Hz | -73.7 dBc/Hz | |
| ideal-ring bound 7.33 kT/P (f0/df)^2 at 1 MHz | -82.0 dBc/Hz | -79.9 dBc/Hz | |

**Why.**
1. The idac's output current noise is the largest source: 2.6e-22 A^2/Hz into the ring at
   typical (16 pA/sqrt(Hz) on 172 uA), times the oscillator's current gain (17.8 GHz/mA) gives
   -73.8 dBc/Hz at 1 MHz, 4 dB above the ring's own noise. By .noise's device contributions at
   10 MHz (scratch run of the bench's idac deck with a summary), 63% comes from the reference
   diode Nmr, 15% from Rref, 8% from the reference switch Nswr: the reference branch's noise,
   mirrored with the current gain of (305 + code) / 64, about 6.6, is 86% of the output's. The
   output legs' own devices give the rest.
2. The ring sits 4 dB (typical) and 3 dB (slow) above the ideal-ring bound at its 0.12 mW.
3. Together they give a random walk of 2.7 ps (typical) to 2.8 ps (slow) rms a reference cycle. A
   bang-bang detector linearised at the resulting phase error (sigma 17 to 19 ps) has a small gain,
   K_bb = sqrt(2/pi) / sigma, so the tracking gear's proportional step of 1/16 code (0.29 ps a cycle)
   gives a loop of 0.8 to 0.9 MHz, which suppresses little of that noise: the self-consistent
   solution is a slow, noisy loop. The noiseless limit cycle (1.2 ps rms) is a small share.
4. With that phase error the lock detector of the cycle model does not assert within 25.6 us; the
   same cold start without noise locks in 9.8 to 9.9 us.

**What it points to** (egal.linear and egal.noise with the typical figures above, scratch scan; the
limit cycle there from linear.limit_cycle_rms, not the cycle model):
- the DAC's noise down tenfold (an RC filter between the reference's pbias and the mirror gates with
  its corner well below 1 MHz would remove the 86% of the reference branch) and kp 1/8: 3.5 ps at
  typical, bw 8.0 MHz, peaking 0.2 dB (ki = kp / 256);
- that, and the ring's noise down fourfold (four times its current, as the review expected): kp 1/16
  gives 2.7 ps, bw 4.6 MHz, peaking 0.3 dB;
- with the present blocks no gain meets both rows: kp 1/8 gives bw 3.3 MHz but 7.4 ps; kp 1/4 gives
  5.0 ps but bw 12.7 MHz.
The blocks' noise (ring current, DAC reference filter) and the tracking gear's gain must move
together; the figures above are the model's at these two corners only.

**Not fixed here.** The blocks and the gains belong to the oscillator's and the logic's design; this
note records the model's figures and the causes it found.

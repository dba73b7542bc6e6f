# Bench model: the estimated jitter is twice the specification's limit, and the tracking bandwidth falls below its window

**What failed.** Bench model, run as `signoff sim signoff/egal.toml model --corner C` at each corner
(2026-12-19, 07:28 to 07:40 UTC; each corner with wire_scale 1 and 2), with the register defaults of the
logic (tracking gear kp 1/16, ki 1/4096 codes a decision). Every figure is the model's, fed by block
simulations of the schematic at the same corner; the jitter figures are estimates from .noise and the
impulse sensitivity function.

| figure | typical | typical 2x | slow | slow 2x | fast | fast 2x | limit |
|---|---|---|---|---|---|---|---|
| jitter_ps, 1-100 MHz | 10.58 | 10.56 | 11.53 | 11.02 | 9.07 | 9.09 | at most 5 (slow, also 2x) |
| jitter_ring_ps | 5.46 | 5.60 | 6.52 | 6.18 | 4.54 | 4.56 | |
| jitter_dac_ps | 9.03 | 8.92 | 9.25 | 9.07 | 7.74 | 7.82 | |
| jitter_ref_ps | 0.016 | 0.017 | 0.013 | 0.012 | 0.021 | 0.020 | |
| jitter_limit_cycle_ps | 0.85 | 0.73 | 2.18 | 1.04 | 1.34 | 0.82 | |
| sigma_ps (detector) | 16.6 | 16.2 | 19.6 | 20.0 | 12.6 | 12.8 | |
| bw_track_mhz | 0.90 | 0.95 | 0.76 | 0.70 | 1.16 | 1.13 | 1.5 to 9 |
| peaking_db | 1.38 | 1.32 | 1.62 | 1.76 | 1.09 | 1.12 | at most 1 |
| lock_us (cold start, estimated noise) | none | none | none | none | none | none | at most 20 |
| lock_noiseless_us (record) | 9.68 | 9.73 | 9.63 | 9.73 | 9.68 | 9.63 | |
| ring L at 1 MHz, free running (dBc/Hz) | -78.1 | -77.8 | -76.7 | -77.2 | -79.4 | -79.4 | |
| DAC L at 1 MHz, free running (dBc/Hz) | -73.7 | -73.8 | -73.7 | -73.9 | -74.8 | -74.7 | |
| ideal-ring bound at 1 MHz (dBc/Hz) | -82.0 | -81.9 | -79.9 | -80.2 | -83.8 | -83.9 | |
| kdac_mhz_code | 7.28 | 7.53 | 6.96 | 6.32 | 7.48 | 7.39 | |
| band, 5 GHz code | 5, 118.5 | 3, 100.4 | 2, 105.0 | 1, 137.9 | 10, 113.1 | 8, 121.4 | |
| sweep_locked / sweep_cases (noiseless) | 559/704 | 550/704 | 554/704 | 581/704 | 559/704 | 559/704 | |

"none": the cycle model's lock detector did not assert within 8000 reference cycles (25.6 us); the
logic was in its tracking state and gear 3 at the end, with no cal_fail. The limit cycle's share
depends on the fraction of the 5 GHz code (its dither pattern): 2.18 ps at slow (code 104.99) against
0.73 to 1.34 ps elsewhere. (The tuning codes of these runs were the mid code +- 16 and +- 32; the bench
now takes +- 24 and +- 48. Rerun with those at typical, 07:41 UTC: jitter 10.68 ps (ring 5.52, DAC
9.10, reference 0.016, limit cycle 0.90), bw 0.90 MHz, peaking 1.39 dB, sigma 16.8 ps, 7.31 MHz a
code at code 118.5 of band 5; wire_scale 2: 10.65 ps, 0.96 MHz, 1.30 dB.)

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
   bang-bang detector linearised at the resulting phase error (sigma 13 to 20 ps) has a small gain,
   K_bb = sqrt(2/pi) / sigma, so the tracking gear's proportional step of 1/16 code (0.29 ps a cycle)
   gives a loop of 0.7 to 1.2 MHz, which suppresses little of that noise: the self-consistent
   solution is a slow, noisy loop. The noiseless limit cycle (1.2 to 1.4 ps rms at the detector) is a
   small share.
4. With that phase error the lock detector of the cycle model does not assert within 25.6 us; the
   same cold start without noise locks in 9.6 to 9.7 us.

**What it points to** (egal.linear and egal.noise with the typical figures above, scratch scan; the
limit cycle there from linear.limit_cycle_rms, not the cycle model):
- the DAC's noise down tenfold and kp 1/8: 3.5 ps at typical, bw 8.0 MHz, peaking 0.2 dB
  (ki = kp / 256). An RC filter between the reference's pbias and the mirror gates, its corner well
  below 1 MHz, would remove the reference branch's 86% (about sevenfold); the output legs' own share
  would then set the DAC's noise;
- that, and the ring's noise down fourfold (four times its current, as the review expected): kp 1/16
  gives 2.7 ps, bw 4.6 MHz, peaking 0.3 dB;
- with the present blocks no gain meets both rows: kp 1/8 gives bw 3.3 MHz but 7.4 ps; kp 1/4 gives
  5.0 ps but bw 12.7 MHz.
The blocks' noise (ring current, DAC reference filter) and the tracking gear's gain must move
together; the figures above are the model's at these two corners only.

**Not fixed here.** The blocks and the gains belong to the oscillator's and the logic's design; this
note records the model's figures and the causes it found.

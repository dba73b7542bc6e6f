# Ring current and DAC step, sized from the jitter budget

## Why
The first ring ran on 173 uA at 0.70 V (0.12 mW) at 5 GHz. The ideal-ring bound
L = 7.33 kT/P (f0/df)^2 gives -82 dBc/Hz at 1 MHz at that power, about 2.3 ps rms from 1 to
100 MHz outside a 3 MHz loop (2.6 ps at 105 C) from the bound alone, and the tracking gear's limit
cycle, set by a 7.3 MHz DAC step (4.7 ps of phase a reference cycle for one code), adds some
3 ps rms: together near the specification's 5 ps at the slow corner, with no margin. The aim was
2.5 ps or less at slow, so that the binding and stretch rows hold with doubled wire loads too.

## What was changed
- dco_cell: 64 : 32 fins (inverter : latch, ratio 2 as before), four times the first cell, run
  on four times the current, so the current density and vtop stay as they were.
- idac: 10 code bits (code9 .. code0; egal_analog's dac9 .. dac0 with 2.0 fF each), one PMOS
  mirror, unit 1 fin at l = 60n at 0.2 uA (reference 128 fins, Rref 15.6k), base leg 3000 units.
  One code is then 1 / (3000 + code) of the current: 0.89 to 0.93 MHz at 5 GHz (measured below).
- dco_band: Cu 3.0 fF and 8 switch fins a unit; dco: a fixed 6 fF on each ring node. The code's
  span within a band fell from about 1.45 : 1 to 1.16 .. 1.22 : 1 in frequency, so the top band step
  (one unit on the lightest node) had to stay near 12 % to keep overlap; the fixed 6 fF sets the
  node capacitance that the 0.7 mA current asks for at these frequencies.

## First cut, and why it failed
Scratch copy of bench dco, bands 0000, 0001, 1110, 1111 at codes 0, 512, 1023, with the 4x ring,
Cu 2.4 fF (4 x 0.6) and no fixed load: typical, 25 C ran 3.02 to 9.79 GHz, band overlap 32 %;
fast, 105 C ran 4.35 to 11.54 GHz: the bottom of the range above the specification's 4.0 GHz.
Slow, 0 C with doubled wire loads reached 7.76 GHz at the top. The range was some 20 % too
high for the current: the DAC's current spreads 2.1 : 1 from slow to fast (the resistor's
+-20 % and vdd - Vsg), and the ring's frequency follows it as about I^0.5, so the range must be
wide, and it must sit where both ends hold. A second cut with Cu 2.9 fF and 5 fF fixed gave
3.82 GHz at the bottom (fast, 105 C) and 6.29 GHz at the top (slow, 0 C, wire loads doubled);
the design, Cu 3.0 fF and 6 fF, gave 3.73 and 6.06 GHz in the same scratch decks.

## Range rows (bench dco, scratch copy with 10 code bits: every band at codes 0, 512, 1023)
Run with `signoff sim` of a scratch configuration whose bench dco is this project's deck and whose
post script reads codes 0, 512 and 1023, at each corner (both temperatures, wire loads single and
doubled: 4 runs a corner, 2 at once). Schematic figures.

| corner, temperature | f_low GHz | f_high GHz | overlap % | stalls | f_low 2x | f_high 2x | overlap 2x | stalls 2x |
|---|---|---|---|---|---|---|---|---|
| typical, 0 C | 2.464 | 8.077 | 40.14 | 0 | 2.374 | 7.828 | 40.10 | 0 |
| typical, 105 C | 2.625 | 8.019 | 35.34 | 0 | 2.532 | 7.789 | 35.88 | 0 |
| slow, 0 C | 1.720 | 6.297 | 32.28 | 0 | 1.651 | 6.058 | 32.59 | 0 |
| slow, 105 C | 1.860 | 6.351 | 26.79 | 0 | 1.788 | 6.127 | 26.97 | 0 |
| fast, 0 C | 3.536 | 10.238 | 50.10 | 0 | 3.426 | 9.998 | 49.76 | 0 |
| fast, 105 C | 3.727 | 10.051 | 43.19 | 0 | 3.625 | 9.832 | 42.82 | 0 |

Every range row is met at every corner and both temperatures, with single and doubled wire loads.
The tightest: the bottom of the range at fast, 105 C (3.727 GHz against the specification's
4.0), the top at slow, 0 C with doubled wire loads (6.06 GHz; 5.5 GHz was the aim there, as an
extraction is expected to slow the ring further), and the overlap at slow, 105 C (26.8 %, between
bands 0000 and 0001, the largest band step). The least swing of osc_p over all points was 0.37 V.
CPU time (`/usr/bin/time -v` of `signoff sim`, children included; 8 shared cores, 2 runs at
once): typical 1695 s of user time for its 4 runs (7.1 CPU-minutes a run), slow 2053 s (8.6 a
run), fast 1271 s (5.3 a run), about what the first ring's bench took (5 to 8 CPU-minutes a run).

## At 5 GHz (scratch step deck: the bench's circuit with a 0 V ammeter between iout and itune)
Each corner at its own temperature, in the band where 5 GHz falls, two codes 64 apart; the
frequency over 20 periods after 0.6 ns, 0.5 ps step (halved once at typical: the frequencies moved
by 0.0014 % and the step a code not at all, 0.921 MHz both times). The figures at 5 GHz are
interpolated between the two codes. P is vdd times the ring's current (the ring's share); ring +
DAC adds the reference branch. The bound is the ideal-ring L = 7.33 kT/P (f0/df)^2 at 1 MHz and
its jitter is integrated from 1 to 100 MHz outside a first-order 3 MHz high-pass (the loop), a
hand estimate and not a simulation: a real ring sits a few dB above the bound, and flicker and the
limit cycle come on top. No noise was simulated here.

| corner (band at 5 GHz) | code at 5 GHz | ring current uA | ring + DAC mW | step a code MHz (%) | bound at 1 MHz dBc/Hz | bound jitter ps rms |
|---|---|---|---|---|---|---|
| typical, 25 C (band 0100) | 399 | 680 | 0.494 | 0.921 (0.0184) | -88.0 | 1.14 |
| slow, 105 C (band 0001) | 195 | 548 | 0.379 | 0.885 (0.0177) | -85.8 | 1.47 |
| fast, 0 C (band 1001) | 419 | 897 | 0.684 | 0.934 (0.0187) | -89.8 | 0.93 |

Codes run: typical band 0100 codes 280 and 344 (4.8906 and 4.9496 GHz); slow band 0001 codes 130
and 194 (4.9428 and 4.9994 GHz); fast band 1001 codes 310 and 374 (4.8981 and 4.9578 GHz).
The first ring gave -82.1 dBc/Hz and 2.27 ps by the same formula at typical (0.121 mW).
At slow the bound alone is 1.47 ps. If the real ring sits 3 to 5 dB above it, that is 2.1 to
2.6 ps; a limit cycle scaled from the first design's 3.0 ps rms by the step (0.885 against 7.3 MHz)
would add some 0.4 ps rms in quadrature. Both are hand estimates for sizing; the figure that the
rows judge comes from the model with .noise and the impulse sensitivity function.

## DAC linearity
- Nominal (no mismatch): each leg's current measured alone (scratch DC deck, all legs on, a 0 V
  ammeter in each leg, itune held at 0.40 V): the DNL at every carry is within 0.004 LSB (typical 25 C, slow 0 and 105 C, fast 0 C),
  the largest at the carry into code9; the off-leg bleeds (the note on the code-0 operating point)
  add under 0.1 LSB at that carry. A DC sweep of all 1024 codes at the default tolerance
  showed +-0.8 LSB of solver noise (reltol 1e-3 of the total current is 3 LSB), and a tighter
  reltol did not converge, which is why the legs were measured one by one.
- Under the stated threshold mismatch (sigma = avt / sqrt(nfin 0.0705 um L) with avt 1.2 mV um:
  18 mV for the 1-fin unit at l = 60n) and gm/Id = 27 /V (typical, 25 C), a leg of 2^k units has a
  current sigma of about 0.5 sqrt(2^k) LSB, and the carry into code9 about 16 LSB (hand estimate).
  The binary DAC is monotonic by construction only without mismatch; the earlier 8-bit DAC had the
  same weakness (about 7 LSB at its top carry). A unary (thermometer) segment for the upper bits,
  whose every step adds one more unit and so cannot go backwards, is the known remedy; it is not
  built, and no bench checks the DNL under mismatch.

## Not run
- No noise analysis (.noise, impulse sensitivity) of the new ring; the bound figures are hand
  estimates. The closed loop (bench loop), the model and the logic were not run with 10 DAC bits.
- The planted wide-latch fault (tests/faults/dco_latch_wide.patch) names the old 16 : 8 fins and no
  longer applies to this cell; it was not run as a fault entry. A scratch copy of the cell with its
  latch made as wide as its inverters (64 fins), in the scratch range deck at slow with doubled wire
  loads, band 0000 only (the one-band deck failed to index its band list, so the band bits stayed
  at their default 0000), topped out at 4.48 GHz (105 C) and 4.47 GHz (0 C), against 6.13 and
  6.06 GHz for the clean cell: the slip still fails row dco_f_high_2x, and no point stalled.
- Bench dco was not run as the project's own deck with the project's post script: that script
  reads codes 0, 128, 255 and rejects 512 and 1023.

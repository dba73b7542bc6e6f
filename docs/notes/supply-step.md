# Supply step: the ring's frequency after a supply move, what it does to the locked loop, and what would hold it

Schematic figures (blocks/ as they are: the binary idac, its reference a plain diode on Rref, and since the
fast start (docs/notes/idac-fast-start.md) the filter Rf 35k, Cf 190 pF from pg to vdd) and model figures
(egal.cycle with the measured response). Sections 1 and 3 and the check of section 2 were run on that filter
(scratch runs in /tmp/supfigrun/, not committed, 2026-12-21 15:31 to 15:51 UTC); the rest of the note's runs had
the filter before it, Rf 100k, Cf 300 pF (scratch runs in build/sup/, 14:39 to 15:06 UTC), and each section says
which. One ngspice thread a run, at most two at once on the shared machine. The
work is egal/supply.py (tests: tests/test_supply.py) and egal.cycle.Plant's supply input (supply_steps,
supply_response). A second column of some tables gives the same measurement on a segmented idac of a design
study (Rf 200k, Cf 300 pF, its reference settling through a loop), which is not in the product: it shows how
much of each figure is the binary DAC's own.

## What failed

A design review's figures on scratch copies of the idac: a DC sweep of the supply gave 1.72 uA/mV of DAC
current, some 7.7 MHz/mV of ring frequency, against the 0.57 MHz/mV that README printed "above the filter's
corner" (bench model's two short ring transients from a uic start, pg moved with vdd). The figure that README
and the loop's drift limit used was the one above the filter's corner; the ring's response at DC, and how it
gets there in time, was not measured (item 1 gives 1.74 uA/mV and 7.83 MHz/mV at typical, 0 C; 7.84 with the
filter before the fast start). In the cycle model a ring-frequency step of 0.75 MHz already loses lock in the
tracking gear (docs/notes/lock-slip.md).

## Why: where the supply enters

- The reference: Iref = (vdd - Vsg) / Rref (blocks/idac.sp: Nmr's diode on Rref 15.6k), with Vsg nearly
  fixed, so Iref follows vdd by 1 / (Rref + 1 / gm), some 0.26 % of the DAC's current a millivolt (1.74 uA/mV of
  671 uA at typical, 0 C). Every mirror copies it: this is the DC part.
- The filter: Cf holds pg to vdd, so over a step the mirrors' Vsg holds and the DC part comes in as pbias's
  move reaches pg through Rf: tau = (Rf + 1 / gm || Rref) Cf, with Rf 35k, Cf 190 pF 6.91 us at typical, 0 C,
  9.97 us at slow, 0 C, 4.41 us at fast, 0 C (item 1; blocks/idac.sp's (Rf + 1.3k) Cf, 6.9 us at typical); with
  the filter before the fast start (Rf 100k, Cf 300 pF) it was 30.4 / 43.8 / 19.5 us. (In the segmented study the
  reference was a loop whose gain shortened tau to Rf Cf / (1 + gm Rref), 4.0 to 10.7 us.)
- Above the corner: the mirrors' output conductance (their Vsd moves with vdd, itune stays): k_i h_inf, 0.77 to
  1.01 MHz/mV; the ring at a held current slows as vdd rises, -0.20 to -0.34 MHz/mV (vdd reaches the ring only
  through the d2s that loads osc_p / osc_n, presumably the path; not separated here); together 0.42 to 0.77
  MHz/mV (item 1, on either filter).
- The capacitive feed from vdd to iout is 0.14 pF (the .ac fit's c_ff): the step records show no early kick
  (at typical, 0 C the first 0.5 to 2 ns are within 0.07 MHz of the composed response; 0.03 before the fast
  start). In the segmented study
  it was 1.2 to 1.7 pF and gave 6 to 24 MHz for a nanosecond or two.

## Method (egal/supply.py)

1. The idac alone at the 5 GHz code, iout held at the ring's itune voltage, `.ac` of its output current against
   vdd (1 Hz to 1 GHz, one run): H(f) = h_inf + (h0 - h_inf) / (1 + j 2 pi f tau) + j 2 pi f c_ff, fitted up to
   10 MHz (worst residual at most 1e-4 of h0 at every corner: one pole is the whole story up to there).
2. The ring's current gain k_i: the oscillator fixture at code -16, code, code +16 and the idac's DC currents at
   those codes into the same voltage.
3. The fixture at vdd -+ 10 mV, the idac at its operating point at each supply (the DC slope, directly).
4. Two transients from the operating point with vdd stepped by -10 and +10 mV at 4 ns, 40 ns after the step:
   the slope above the corner is the mean from 20 to 40 ns less the slow part's first rise (from 1), and the
   whole record is checked against the composed response.
5. Composed: s(t) = s_fast + k_i (h0 - h_inf) (1 - exp(-t / tau)) per volt of step; its DC value is checked
   against 3.

The fixture is egal.oscfixture's (idac -> dco -> d2s with bench dco's load), but started from an operating
point: the ring's nodes held at bench dco's balanced start and itune held at the ring's mean itune voltage while
the op is solved, released at t = 0, every idac node guessed from the idac's own op (egal.oscfixture's uic start
sets only pg and pbias; with the segmented study's idac that left pg some 5 mV high, 13 % of the current, for
microseconds). From this start the binary idac's ring ran within 0.07 % of the tables' 5 GHz at the tables'
codes at all six corner-temperatures with the filter before the fast start (4.99789 to 5.00328 GHz); with the fast
start's filter it runs 1.5 to 3.3 MHz faster there (5.00029 to 5.00653 GHz, item 1: the DAC's current 0.4 to 0.9 uA
higher, presumably the gate leakage's smaller drop over the smaller Rf; not separated), and bench model's own
tuning sweep and this start agree on the current gain within 1 % (4.527 against 4.486 GHz/mA at typical, 25 C;
the filter before the fast start).

`python3 -m egal.supply CORNER --band B --code C --temp T --out DIR` runs steps 1 to 5 (measure_corner; 87 to 107
CPU-s a corner on the binary idac, 94 to 105 with the fast start's filter). Every op starts from pg = vdd - Vsg
with Vsg 0.30, 0.26, 0.33 V in turn until
pg - pbias is a leakage drop (0 to 80 mV): an op without it found a false solution on the segmented study's
idac at fast, 0 C (which guess served on the binary idac was not recorded).

## 1. The ring's frequency after a supply step, every corner (schematic)

Runs on the fast start's filter (Rf 35k, Cf 190 pF): `nice -n 10 python3 -m egal.supply CORNER --band B --code C
--temp T --out /tmp/supfigrun/s1/CORNER_Tc` (the corner of signoff/egal.limits.toml with its temperature set),
2026-12-21 15:31 to 15:36 UTC, two at a time; the band and code of 5 GHz from the tables (tests/cases/tuning_*.csv:
the band whose code 512 is nearest 5 GHz, the code by Tuning.code_for), the same as the runs before. CPU: 94.5 to
104.6 s of ngspice a corner, 600 s for the six.

| corner, temp, vdd | band, code (f GHz) | I uA | k_i GHz/mA | DAC step MHz/code | h0 uA/mV | h_inf uA/mV | tau us | above the corner MHz/mV (-10 / +10 mV) | slow part MHz/mV | DC composed MHz/mV | DC direct MHz/mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical, 0 C, 0.700 V | 4, 496 (5.00053) | 671.9 | 4.672 | 0.898 | 1.739 | 0.196 | 6.91 | **0.62** (0.623 / 0.614) | 7.21 | **7.83** | 7.85 (0.9971) |
| typical, 105 C, 0.700 V | 5, 668 (5.00436) | 816.8 | 3.446 | 0.765 | 1.848 | 0.253 | 6.95 | **0.54** (0.667 / 0.416) | 5.49 | **6.04** | 6.04 (0.9997) |
| slow, 0 C, 0.665 V | 1, 510 (5.00029) | 509.8 | 6.144 | 0.893 | 1.434 | 0.165 | 9.97 | **0.77** (0.774 / 0.759) | 7.80 | **8.56** | 8.56 (1.0003) |
| slow, 105 C, 0.665 V | 1, 222 (5.00653) | 550.9 | 5.123 | 0.873 | 1.337 | 0.188 | 10.03 | **0.77** (0.956 / 0.580) | 5.89 | **6.65** | 6.66 (0.9994) |
| fast, 0 C, 0.735 V | 9, 443 (5.00193) | 901.1 | 3.471 | 0.908 | 2.169 | 0.245 | 4.41 | **0.52** (0.527 / 0.521) | 6.68 | **7.20** | 7.20 (1.0008) |
| fast, 105 C, 0.735 V | 10, 488 (5.00151) | 1047.5 | 2.679 | 0.802 | 2.211 | 0.286 | 4.44 | **0.42** (0.486 / 0.361) | 5.16 | **5.58** | 5.58 (0.9999) |

(In brackets in the last column: composed over direct.) The filter before the fast start (Rf 100k, Cf 300 pF; the
same command into build/sup/, 14:39 to 14:44 UTC, 568 CPU-s), in the table's order: tau 30.40 / 30.44 / 43.80 /
43.87 / 19.45 / 19.48 us; above the corner 0.61 / 0.54 / 0.76 / 0.76 / 0.51 / 0.42 MHz/mV; DC composed 7.84 / 6.03
/ 8.56 / 6.65 / 7.20 / 5.58 MHz/mV; the ring at the code 4.99854 / 5.00139 / 4.99789 / 5.00328 / 5.00042 / 4.99927
GHz; h0, h_inf, k_i and the DAC step within 1.3 % of the figures above. So the new filter changed the time
constant 4.4 times (4.4 to 10.0 us against 19 to 44 us) and no slope by more than 0.02 MHz/mV: the DC slope
(Rref and the diode) and the part at once (Cf holding pg to vdd, 0.14 pF of c_ff as before) stay. The ring at the
tables' codes runs 1.5 to 3.3 MHz (1.7 to 3.7 codes) faster than before (the DAC's current 0.4 to 0.9 uA more).

The DC slope is 9 to 14 times the slope above the corner, and temperature moves it by some 25 % (so both ends are
listed). The slope above the corner differs between the two signs by up to 1.65 : 1 at slow, 105 C, and 1.60 : 1
at typical, 105 C (the hot mirrors nearer the edge of saturation: a drop of 10 mV costs more than a rise gives).
The ring at a held current (above the corner less k_i h_inf): -0.30, -0.33, -0.25, -0.20, -0.33, -0.34 MHz/mV in
the order of the table.

The step record against the composed response, +10 mV, typical 0 C (MHz, ring / composed): 0.5 to 2 ns +6.18 /
+6.20; 2 to 4 ns +6.20 / +6.21; 4 to 8 ns +6.22 / +6.25; 8 to 20 ns +6.29 / +6.33; 20 to 30 ns +6.40 / +6.44;
30 to 40 ns +6.50 / +6.55 (the slow part's rise, now 0.35 MHz in 40 ns against 0.08 before, is seen); -10 mV:
-6.26 / -6.20 ... -6.59 / -6.55. Slow, 105 C, +10 mV: +7.28, +7.06, +6.74, +6.24, +5.98, +5.97 against +7.69 to
+7.88 composed from the pair's mean (the +10 mV alone gives 0.580 MHz/mV); -10 mV: -8.25, -8.41, -8.70, -9.28,
-9.67, -9.80: at the hot corners the part at once settles to its own sign's value over some 10 to 20 ns. So, per
volt of step:

    s(t) = s_fast + g (1 - exp(-t / tau)),   s_fast 0.42 .. 0.77 MHz/mV,  g 5.2 .. 7.8 MHz/mV,  tau 4.4 .. 10.0 us

the cycle model's supply_response ((s_fast, 0), (g, tau)) (egal.supply.SupplyResponse.plant_parts).

The segmented study's idac, the same runs (its own filter, Rf 200k, Cf 300 pF): above the corner 0.50 to 0.83
MHz/mV, DC 5.5 to 8.5 MHz/mV, tau 4.0 to 10.7 us, c_ff 1.2 to 1.7 pF. The two DACs move the ring alike above the
corner and at DC; with the filter before the fast start the binary DAC's reference settled 4 to 5 times more
slowly than the study's, and with the fast start's filter it settles about as fast (4.4 to 10.0 us).

The rest of this section was run with the filter before the fast start (Rf 100k, Cf 300 pF).
Bench model (benches/egal_bench.py) now prints supply_mhz_per_mv from egal.supply.bench_figures and for the
record supply_dc_mhz_per_mv, supply_tau_us and supply_dac_ua_per_mv. bench_figures takes the slope above the
corner without a step transient: the ring at vdd -+ 10 mV from the idac's operating point with pg held, while
the op is solved, at its nominal value moved by pg's own response above the corner from the .ac (Cf against the
mirrors' gate-drain capacitance to itune), and the ring's current gain from the same start at code -+ 16.
Checked against the step transients' figure (`build/sup/bf.py CORNER TEMP BAND CODE`, 2026-12-21 14:57 to 14:59 UTC):
typical, 0 C 0.6125 against 0.6109 MHz/mV, slow, 105 C 0.7662 against 0.7631, fast, 0 C 0.5198 against 0.5139 (DC
7.845 / 6.656 / 7.206 against 7.843 / 6.653 / 7.200 composed there); pg's response above the corner 0.99985 /
0.99988 / 0.99980 of the step. bench_figures costs 30 to 34 CPU-s a corner, against some 10 s for the two uic
transients it replaces.

Bench model through the sign-off command (`/usr/bin/time signoff sim signoff/egal.toml model --corner typical -j 1
--out build/simmodel`, 2026-12-21 14:44 to 14:51 UTC; its two runs, at the stated and the doubled wire loads):
supply_mhz_per_mv 0.5908 (0.5808 doubled), supply_dc_mhz_per_mv 7.354 (7.318), supply_tau_us 30.41 (30.41),
supply_dac_ua_per_mv 1.7045 (1.7988), the ring from the idac's operating point 4.9986 GHz at code 428 (the bench's
5 GHz code 427.51). Every other figure equals README's summary table at typical: bw_track 4.76 MHz, peaking 0.39
dB, lock_cold 3.60 us, jitter 2.00 ps, sigma 2.18 ps, ring / DAC L at 1 MHz -85.0 / -87.2 (-88.0) dBc/Hz, the
handover sweep 677 / 704. CPU: 324.8 s of user time for the two runs (the bench's own count 151.2 s and 170.3 s),
the supply 24.7 s and 33.4 s of them; bench model as it was before this work (the same command on an export of commit
7352ff7's tree in a /tmp run folder, 15:00 to 15:05 UTC, right after, on the same machine) took 324.2 s of user time,
its own count 167.3 s and 151.0 s, the supply (egal/supplysens.py's two uic transients) 12.2 s and 10.4 s, and
printed every figure above alike but supply_mhz_per_mv 0.5690. So the supply costs 58.1 against 22.6 CPU-s over
the two runs (some 35 s more, 2.6 times); the two totals are within the machine's load (the model's Python,
which did not change, took 34.8 and 44.6 s here against 38.0 and 42.8 there).

## 2. A slow supply move within 0.665 to 0.735 V: the code after lock (schematic)

Runs with the filter before the fast start (Rf 100k, Cf 300 pF): `build/sup/scan.py CORNER TEMP BAND VDD`
(egal.supply.ring_dc at codes 0, 256, 512, 768, 1023 of the band of 5 GHz at each temperature end, at 0.665, 0.700
and 0.735 V, the idac at its operating point at each supply), 2026-12-21 14:44 to 14:59 UTC, 18 runs of 5
points; `build/sup/codes.py` (the 5 GHz code by linear interpolation, beyond a rail by the end segment's slope; egal.supply.code_margin). The band is the one the
tables give: the band search at lock picks the band; a band nearer the middle of the range would move each row
by its band step but not shorten the swing.

| corner, temp (band) | 5 GHz code at 0.665 / 0.700 / 0.735 V | codes/mV over the range | codes/mV at DC from item 1 (DC / DAC step) | the corner's own supply | margin over 0.665 .. 0.735 V (codes) | the same, fast start's filter | segmented study's margin |
|---|---|---|---|---|---|---|---|
| typical, 0 C (4) | 830 / 498 / 215 | -8.8 | -8.71 | 0.700 | **+193** (0.665 V, top rail) | **+196** | +152 |
| typical, 105 C (5) | 964 / 667 / 409 | -7.9 | -7.90 | 0.700 | **+59** (0.665 V, top rail) | **+64** | -73 |
| slow, 0 C (1) | 512 / 204 / -62 | -8.2 | -9.61 | 0.665 | **-62** (0.735 V, bottom rail) | **-64** | +41 |
| slow, 105 C (1) | 219 / -30 / -256 | -6.8 | -7.63 | 0.665 | **-256** (0.735 V, bottom rail) | **-259** | -70 |
| fast, 0 C (9) | 1091 / 743 / 444 | -9.3 | -7.93 | 0.735 | **-68** (0.665 V, top rail) | **-66** | -51 |
| fast, 105 C (10) | 1048 / 750 / 489 | -8.0 | -6.96 | 0.735 | **-25** (0.665 V, top rail) | **-22** | -66 |

The margins depend on the DC slope, which the fast start's filter leaves as it was (item 1: 7.83 / 6.04 / 8.56 /
6.65 / 7.20 / 5.58 MHz/mV against 7.84 / 6.03 / 8.56 / 6.65 / 7.20 / 5.58; the codes a mV at DC, DC / DAC step, -8.71
/ -7.89 / -9.59 / -7.62 / -7.93 / -6.96 against the column above), and on where the 5 GHz code lies, which it moved
by 1.7 to 3.7 codes (the ring 1.5 to 3.3 MHz faster at the tables' codes, item 1). So the worst end of each row was
run again on the current blocks/idac.sp: `nice -n 10 python3 /tmp/supfigrun/scan/scan.py CORNER TEMP BAND VDD
CODE_A CODE_B` (scratch: egal.supply.ring_dc, f_est 5 GHz, at the two codes of the segment that the old row's
worst code lay in or beyond, 768 and 1023 at 0.665 V or 0 and 256 at 0.735 V, the idac at its operating point
there, the op run again when itune was over 5 mV off its guess of 0.39 V; the 5 GHz code by linear interpolation
through the two, beyond a rail by their slope), 2026-12-21 15:49 to 15:51 UTC, two at a time, 11.6 to 32.3 CPU-s
a row, 134 s for the six. The 5 GHz codes there: 827.1 / 959.1 / -63.8 / -258.6 / 1089.2 / 1044.6 against 830 /
964 / -62 / -256 / 1091 / 1048; the rings at typical, 0 C, 0.665 V 4.95173 / 5.16001 GHz at codes 768 / 1023
(against 4.9496 / 5.1577 below), at slow, 105 C, 0.735 V 5.24554 / 5.48862 GHz at codes 0 / 256 (against 5.2423 /
5.4849). The other columns, and the rest of this section, are the runs with the filter before the fast start;
the codes of the other ends would move alike by 2 to 4 codes (not run again).

A settled supply move of 1 mV moves the code by 7 to 9 codes; the whole 70 mV of the specification's range asks for
475 to 647 codes, half the DAC's range or more. In the band of the tables the code range holds the whole supply
range only at typical (196 codes left at 0 C, 64 at 105 C, with the fast start's filter; 193 and 59 before); at the
four others it runs 22 to 259 codes beyond a rail (25 to 256 before). From the corner's own supply: slow, 105 C
holds a rise of some 31 mV (to 0.696 V; its table's code, 222, lies low in band 1), slow, 0 C a rise of some 62 mV
(to 0.727 V), fast a drop of some 63 mV at 0 C and 67 mV at 105 C (to 0.672 and 0.668 V) (the filter before
the fast start; the new filter's shift of 2 to 4 codes moves these by under 0.5 mV). At a rail the tracking
gear loses lock and, with the code at a rail, the sequencer starts the band search again (egal/ctrl.py): lock is
lost for the band search and the gears, then held in the next band. The rings' frequencies at codes 0 / 256 / 512 /
768 / 1023 (GHz; 0.665 | 0.700 | 0.735 V): typical, 0 C 4.2765 4.5093 4.7334 4.9496 5.1577 | 4.5356 4.7790 5.0130
5.2382 5.4546 | 4.7869 5.0403 5.2835 5.5173 5.7415 (the table at 0.700 V: 4.5368 / 5.0149 / 5.4576 at codes 0 / 512
/ 1023; the operating-point start within 0.05 % of it); slow, 105 C 4.8055 5.0329 5.2500 5.4577 5.6561 | 5.0276
5.2629 5.4872 5.7017 5.9062 | 5.2423 5.4849 5.7161 5.9368 6.1471.

## 3. The model: a 10 mV step while locked (model)

egal.cycle.Plant takes supply_steps ((t, dv), ...) and supply_response ((hz_per_v, tau), ...): every frequency
moves by dv * hz_per_v * (1 - exp(-(t - t_step) / tau)) (at once for tau 0), added as its exact mean over each
reference interval (tests/test_supply.py: the phase moved over an interval, twice the step twice the phase,
a held small step and a lost large one).

Runs on the fast start's filter's response (item 1's table): `/tmp/supfigrun/cyc/cyc.py CORNER TEMP STEP_MV NOISE
SEED S_FAST G TAU_US N_AFTER`, driven two at a time by `/tmp/supfigrun/cyc/batch.py item3` (scratch, not committed:
egal.cycle.run in mode "preset" at preset_for's band and the rounded 5 GHz code of the corner-temperature's table,
tests/cases/tuning_*.csv, step_s 0; the register defaults; supply_steps ((1500 T_REF, dv),), supply_response
((s_fast of the step's own sign, 0), (g, tau)) from item 1; 61 500 edges, the step at edge 1500 with 60 000 edges
(192 us, 19 to 43 time constants) after it; egal.supply.step_figures(trace, 1500); noiseless (seed 1) and with the
bench's noise, osc_jitter_s 0.5 ps and ref_jitter_s 0.285 ps, seeds 1 and 2), 2026-12-21 15:36 to 15:43 UTC, 14
to 24 s of CPU a run, 736 s for the 36. Every run was locked in the tracking gear (gear 3) at edge 1499, lock
held from edge 595 to 744 on.

| corner, temp | step | first loss after, us | run of equal decisions then | phase error then, ps | losses | lock held from, us after the step | slips | code before -> after (band) | bands visited |
|---|---|---|---|---|---|---|---|---|---|
| typical, 0 C | +10 mV | 0.806 / 0.819 / 0.806 | 253 / 256 / 253 | 1549.5 / 1584.7 / 1561.4 | 1 | 21.9 to 22.6 | 46 to 48 | 496 -> 411..413 (band 4) | 4,5,6,8 (all three) |
| typical, 0 C | -10 mV | 0.819 / 0.800 / 0.819 | 255 / 251 / 256 | 1601.6 / 1556.0 / 1597.8 | 2 | 21.9 to 23.4 | 54 to 55 | 496 -> 584..586 (band 4) | 4,5,6,8 (all three) |
| typical, 105 C | +10 mV | 0.816 / 0.819 / 0.806 | 256 / 256 / 253 | 1112.2 / 1116.5 / 1103.5 | 1 to 2 | 22.2 to 23.7 | 15 to 16 | 669 -> 589..591 (band 5) | 4,5,6,8 (all three) |
| typical, 105 C | -10 mV | 0.819 / 0.800 / 0.819 | 256 / 251 / 256 | 1534.0 / 1488.1 / 1524.4 | 1 | 19.7 to 20.3 | 48 | 669 -> 297..299 (band 4) | 4,5,6,8 (all three) |
| slow, 0 C | +10 mV | 0.800 / 0.800 / 0.797 | 248 / 247 / 247 | 1595.2 / 1595.5 / 1594.9 | 2 to 3 | 27.9 to 30.1 | 83 to 164 | 510 -> 417..419 (band 1) | 1,2,4,8 (all three) |
| slow, 0 C | -10 mV | 0.790 / 0.790 / 0.794 | 246 / 246 / 246 | 1602.4 / 1601.1 / 1600.0 | 2 to 3 | 28.7 to 32.3 | 83 to 167 | 510 -> 609..610 (band 1) | 1,2,4,8 / 1,2,4,8 / 0,1,2,4,8 |
| slow, 105 C | +10 mV | 0.813 / 0.819 / 0.806 | 255 / 256 / 253 | 1234.8 / 1246.6 / 1232.4 | 2 to 3 | 26.4 to 28.1 | 85 | 222 -> 146..148 (band 1) | 1,2,4,8 (all three) |
| slow, 105 C | -10 mV | 0.726 / 0.726 / 0.726 | 224 / 225 / 225 | 1600.6 / 1601.8 / 1600.2 | 2 to 4 | 27.0 to 30.1 | 85 | 222 -> 299..301 (band 1) | 1,2,4,8 (all three) |
| fast, 0 C | +10 mV | 0.787 / 0.787 / 0.784 | 245 / 243 / 244 | 1594.9 / 1593.8 / 1593.8 | 1 to 2 | 17.0 to 17.4 | 15 | 443 -> 365..367 (band 9) | 8,9,10,12 (all three) |
| fast, 0 C | -10 mV | 0.784 / 0.784 / 0.787 | 243 / 244 / 244 | 1603.0 / 1603.5 / 1603.4 | 1 | 15.5 to 18.0 | 15 | 443 -> 519..521 (band 9) | 8,9,10,12 (all three) |
| fast, 105 C | +10 mV | 0.819 / 0.819 / 0.803 | 256 / 256 / 252 | 1243.0 / 1241.8 / 1216.2 | 1 to 2 | 15.8 to 17.7 | 11 / 0 / 11 | 488 -> 421..423 (band 10) | 8,10,11,12 / 10 / 8,10,11,12 |
| fast, 105 C | -10 mV | 0.806 / 0.800 / 0.819 | 253 / 251 / 256 | 1419.1 / 1402.2 / 1443.1 | 1 to 2 | 15.9 to 17.2 | 17 | 488 -> 558..560 (band 10) | 8,10,11,12 (all three) |

(Noiseless / seed 1 / seed 2 where three figures are given. The run is step_figures' run_tracking, counted from
the step's edge until lock falls, so a run over run_max that began a few decisions before the step shows as 251
to 253 (typical, 105 C, +10 mV, seed 2: 253 at a phase error of 1.10 ns, far from a slip); the phase error is its
peak_tracking_ps, the largest until lock first falls; slips its count of phase-error jumps over a quarter
period; the code after is the last 3000 edges' range; the bands visited, every band the run held from the step
on: more than one is a band search.) Every run loses lock 0.73 to 0.82 us after the step. At typical, 105 C,
slow, 105 C +10 mV and fast, 105 C (phase error 1.10 to 1.44 ns) it is a run over run_max (254), as before; at
slow, 0 C, slow, 105 C -10 mV and fast, 0 C the phase error reaches half a reference period (1.59 to 1.60 ns)
after runs of only 224 to 248, a cycle slip, and at typical, 0 C (1.55 to 1.60 ns, runs 251 to 256) the two come
together. The slow part now adds 4.5 to 11.1 MHz within the first 0.8 us (g dv (1 - exp(-0.8 us / tau)): 7.9 at
typical, 0 C, 4.5 at slow, 105 C, 11.1 at fast, 0 C; with the filter before the fast start 1.1 to 2.7), on top
of the part at once (3.6 to 9.6 MHz), where the tracking gear makes up 0.75 MHz within run_max. After the loss
35 of the 36 runs go through a band search (the exception: fast, 105 C, +10 mV, seed 1, which stays in band 10),
and every run ends locked in its band but typical, 105 C, -10 mV, which ends in band 4 at code 297 to 299 instead
of band 5 (all three runs). Lock holds for good 15.5 to 32.3 us after the step, after 1 to 4 losses: the slow
part has settled by then (2.7 to 4.1 time constants).

With the filter before the fast start (Rf 100k, Cf 300 pF; `build/sup/cyc.py TAG ...`, the same settings, 14:43 to
14:59 UTC): the first loss 0.80 to 0.82 us after the step, every one by a run over run_max (runs 251 to 256,
phase error 0.67 to 1.56 ns); 2 to 14 losses while the acquisition gears chased the slow part (up to 3.4 MHz/us
at first), lock held for good 37.5 to 78.2 us after the step; seven of the 36 runs went through a band search
(14 to 50 cycles slipped), the others stayed in their band and slipped no cycle; typical, 105 C, +10 mV noiseless
ended in band 4 at code 161 instead of band 5. The segmented study's idac, whose reference settled in 4 to 11 us
(as the binary DAC's does now), lost lock 0.69 to 0.82 us after the step too (a slip at most corners) and held it
again from 16 to 31 us, mostly after a band search: on the fast start's filter the binary DAC's figures come
near the study's, as its time constant does.

The largest step held, on the fast start's filter's response: `/tmp/supfigrun/cyc/batch.py held` (cyc.py as above,
steps of 0.2 to 2.0 mV by 0.2 mV of both signs, 16 000 edges after the step, noiseless and with the bench's noise,
seed 1; typical 0 C, slow 105 C, fast 0 C; a size is held when it and every smaller size are held at both signs),
2026-12-21 15:43 to 15:49 UTC, 4 to 7.5 s of CPU a run, 641 s for the 120: noiseless 0.4 / 0.4 / 0.4 mV at
typical / slow / fast; with the bench's noise 0.4 / 0.2 / 0.2 mV (beyond those: +0.6 mV is held at slow, 105 C
both noiseless and with noise, -0.4 mV at fast, 0 C with noise; every other step of 0.6 mV or more is lost).
Every loss at the first size lost is a run over run_max (255 to 256 decisions from the step when lock fell, 258 to
260 in all)
with a phase error of only 11 to 34 ps, 0.81 to 1.31 us after the step: the part at once and the slow part's
first microsecond of rise, together some 0.55 to 1.0 MHz (hand arithmetic from item 1's response: 0.6 mV at
typical, 0 C is 0.37 MHz at once and 0.47 MHz more by 0.8 us), keep the decisions of one sign past run_max.
With the filter before the fast start (`build/sup/held.py TAG ...`, the same settings, 14:50 to 14:54 UTC):
noiseless 0.6 / 0.4 / 0.8 mV, with noise 0.6 / 0.4 / 0.6 mV, the first losses at 28 to 41 ps. (The segmented
study: 0.2 to 0.4 mV, where its slow part's steeper slope met the tracking gear's slew.)

## 4. What it would take to hold a 10 mV step (estimates, not built)

Two conditions, both needed: (a) the part at once must stay within what the tracking gear makes up before
run_max or a slip, about 0.75 MHz noiseless and 0.5 MHz with noise; (b) the slow part's steepest slope,
g dv / tau, must stay under the tracking gear's slew with noise, some 0.3 MHz/us (0.19 at slow, 105 C with 0.9 ps
of ring noise). For 10 mV on the binary DAC with the fast start's filter (item 1): (a) 3.6 to 9.6 MHz (the
step's own sign; 4.2 to 7.7 from the pairs' means), 7 to 19 times over 0.5 MHz; (b) 5.9 to 15.1 MHz/us (slow,
105 C: 58.9 MHz / 10.03 us; typical, 0 C: 72.1 / 6.91 = 10.4; fast, 0 C: 66.8 / 4.41 = 15.1), 20 to 50 times over
0.3 MHz/us: (b) is now the larger of the two. With the filter before the fast start (b) was 1.3 to 3.4 MHz/us
(72.3 / 30.4 = 2.4 at typical, 0 C), 4.5 to 11 times over, and (a) the larger. (The segmented study: (a) 5.0 to
8.3 MHz, (b) 5.4 to 16 MHz/us, 18 to 53 times over, as the binary DAC is now.)

- Lower sensitivity (hand estimates, checked against item 1's figures):
  - The reference's Rref from vdd (the slow part, 0.26 %/mV of the current): a reference whose current does not
    follow vdd to first order (a constant-gm reference or a bandgap's voltage across a resistor, each with its
    start-up) leaves only its devices' output conductance; in this kit's 0.7 V at a long channel that is some
    0.01 to 0.03 %/mV (a hand figure, not simulated), 10 to 25 times less: g 0.2 to 0.8 MHz/mV, with the fast
    start's filter a slope of 0.23 to 1.5 MHz/us for 10 mV (0.42 to 1.04 at typical, 0 C; 0.61 to 1.51 at fast,
    0 C; 0.23 to 0.59 at slow, 105 C; hand arithmetic on item 1's g and tau): that meets (b) only at the better
    end at slow, 105 C. With the filter before the fast start it was 0.05 to 0.34 MHz/us and met (b) at most
    corners. It leaves (a) as it is.
  - A slower filter: (b) needs tau of some 240 us at typical (72.1 MHz / 0.3 MHz/us), (Rf + 1.3k) Cf some 35
    times the fast start's (8 times the filter before it); the power-up wait would then rest on the fast start's
    switch (docs/notes/idac-fast-start.md), which was not tried on such a filter. It leaves (a).
  - Cf to vss instead of vdd: worse. Above the corner pg would hold to ground and the whole step would reach the
    mirrors' Vsg: (gm/Id) I dv = 27 /V x 671 uA x 10 mV = 181 uA, some 850 MHz at once for 10 mV at typical, 0 C
    (a hand figure from gm/Id and k_i 4.685 GHz/mA). Cf to vdd is the right end.
  - The mirrors' output conductance (k_i h_inf, 0.77 to 1.01 MHz/mV) is more than the part at once; the ring at
    a held current takes 0.20 to 0.34 back. A cascoded output would cut h_inf some 10 times (a hand figure) but
    needs some 0.1 V more than vdd - itune leaves at slow (0.665 - 0.39 = 0.28 V); even with h_inf gone the ring
    at a held current (-0.20 to -0.34 MHz/mV, 2.0 to 3.4 MHz for 10 mV) is 3 to 7 times over (a).
  - So sensitivity alone needs some 14 to 26 dB of supply rejection on the part at once (3.6 to 9.6 MHz against
    0.5 to 0.75) and some 26 to 34 dB on the slow part (5.9 to 15.1 MHz/us against 0.3; 13 to 21 dB with the
    filter before the fast start): a regulator for the ring and the idac (some 0.1 V of drop
    that the 0.665 V corner does not have) or all of the changes above.
- A bounded boost on a long run of equal decisions (a change to the logic, rtl/ and egal/ctrl.py; not built).
  Tried in a scratch copy of the cycle model only (`build/sup/boost2.py R_B BI BI_MAX BP BP_MAX TAG ...`: a
  subclass of egal.ctrl.Ctrl that, after each edge in the tracking gear whose run of equal decisions exceeds
  R_B, adds BI codes to the integrator, at most BI_MAX codes a run, and offsets the code by BP codes for each
  decision past R_B, at most BP_MAX, the offset gone when the run breaks; the measured response of item 1; 60 000
  edges after the step; seed 1). The segmented study's trials (typical, 16 000 edges) chose the setting: R_B 32
  fired in plain tracking with noise and lost the step at every corner; R_B 100 lost it by runs over run_max; an
  integral share of 1/8 held it but left a limit cycle of 74 to 177 ps; R_B 64, BI 1/16 (64), BP 1/4 (16) held
  it at every corner with a phase error of 0.3 to 0.6 ns for 2 to 5 us. That setting on the binary DAC's
  response with the filter before the fast start (tau 19 to 44 us), 2026-12-21 14:50 to 14:59 UTC, model
  figures (not run again on the fast start's filter):

| corner, temp | 10 mV step held, both signs, noiseless and noise | peak phase error, ps | longest run | phase error over 20 ps for, us | the last 3000 edges' peak, ps |
|---|---|---|---|---|---|
| typical, 0 C | **yes**, no slip (4 runs) | 273 to 298 | 138 to 147 | 0.74 to 0.81 | 0.8 to 5.8 |
| typical, 105 C | **yes**, no slip (4 runs) | 188 to 337 | 134 to 172 | 0.61 to 0.93 | 0.6 to 6.5 |
| slow, 0 C | **yes**, no slip (4 runs) | 364 to 380 | 161 to 170 | 0.79 to 0.87 | 0.9 to 6.2 |
| slow, 105 C | **yes**, no slip (4 runs) | 265 to 496 | 142 to 198 | 0.68 to 0.97 | 0.9 to 5.6 |
| fast, 0 C | **yes**, no slip (4 runs) | 228 to 250 | 130 to 138 | 0.83 to 1.13 | 0.8 to 5.1 |
| fast, 105 C | **yes**, no slip (4 runs) | 165 to 216 | 125 to 133 | 0.58 to 0.81 | 0.7 to 6.2 |

With R_B 64 the boost does not fire in plain tracking with the bench's noise at five of the six (longest runs 42
to 52 over 16 000 edges, rms 1.12 to 1.17 ps, as without it: `build/sup/base.py`); at typical, 105 C plain
tracking has one run of 69 and the boost fires on it (rms 1.25 against 1.24 ps). A 10 mV step is then held at
every corner-temperature, with no slip and no loss of lock, runs of at most 198 against run_max 254 (slow,
105 C, -10 mV: some 56 decisions of margin), a phase error of at most 165 to 496 ps for 0.6 to 1.1 us: lock (by
the lock detector) holds, the rows' 20 ps band does not for that microsecond. The code then follows the slow
part for tens of microseconds in plain tracking. The binary DAC's reference, as slow as it was then, made the
boost's work shorter than in the segmented study (2 to 5 us over 20 ps there). With the fast start's filter the
binary DAC's time constant (4.4 to 10.0 us) is the study's (4.0 to 10.7 us), so the study's trial, which held
the step at every corner for 2 to 5 us over 20 ps, is the nearer guide until this one is run again (an
inference, not a run).

A 20 mV step (`STEP_MV=20 build/sup/boost2.py ...`, slow 105 C, typical 0 C, fast 0 C, 15:01 to 15:05 UTC, the
filter before the fast start): held
at fast, 0 C (peaks 557 to 600 ps, runs of up to 236, over 20 ps for 5 to 6 us); lost once in 5 of the 8 runs at
typical, 0 C and slow, 105 C (runs of 255 to 296; the two at -20 mV with noise slipped 84 and 105 cycles): the
boost's reach lies between 10 and 20 mV. Cost in the logic (a hand estimate): the run counter exists (lock_det's); a compare with R_B, a 7-bit proportional offset added to the
code's output and a step on the integrator's input, some tens of flops and an adder; bench logic's cases and the
model's rows (the handover sweep, the limit cycle) would need running again.

- Both: a supply-independent reference (the slow part 10 to 25 times less) leaves the boost the part at once
  (3.6 to 9.5 MHz): the boost then acts for some hundreds of cycles, and the margin to run_max stays the part at
  once's (hand estimate, not run).

## Fixes that follow (not made here)

- README: the drift limit in mV/us used the slope above the corner; a supply drift slower than tau (4.4 to 10.0
  us with the fast start's filter, 19 to 44 us before) meets the DC slope: the tracking gear's noisy limits (0.6 x
  499 / 186 / 0.6 x 500 MHz/ms at typical 0 C / slow 105 C with 0.9 ps / fast 0 C) over 7.83 / 6.65 / 7.20 MHz/mV
  (7.84 / 6.65 / 7.20 before) are some 38 / 28 / 42 mV/ms (now in docs/datasheet.md, Operating conditions,
  Supply while locked).
- The ISF and the ring's noise bias points in bench model start from egal.oscfixture's uic start (pg and pbias
  set); on the binary idac that start's error was not measured here (the operating-point start agreed with
  bench dco's tables within 0.07 % with the filter before the fast start and within 0.13 % with it, item 1, but
  the tables come from egal.tuning.sweep's own op start, not from the uic start; the segmented study's idac was
  13 % low in current from it).
- The tuning tables (tests/cases/tuning_*.csv, the presets and the codes of items 1 to 3) now lie 1.5 to 3.3 MHz
  (1.7 to 3.7 codes) below the ring at their 5 GHz codes from the operating-point start (item 1); with the filter
  before the fast start they agreed within 0.07 %. They were committed on 2026-12-19, before the fast start's
  filter (the shift is presumably the filter's, not separated). The offset moves the codes of item 2 by 2 to 4;
  in item 3 the table is the cycle model's ring, so its runs are consistent in themselves, and only their codes
  after lock stand 2 to 4 codes off the transistors'. The tables would need making again on the current blocks
  (not done here: test inputs).

## The documents: the supply under which lock holds

- What failed: when README became the IP's front page (commit 3d267f1) its paragraph on the supply (the drift
  limit, the largest step held, what a 10 mV step does, the settled move's rails) went out, and the datasheet had
  never carried it. README and the datasheet gave the supply as 0.665 to 0.735 V with no condition, and the
  datasheet's Supply sensitivity gave the MHz/mV "for the record" only: a reader could take the range to cover a
  supply that steps or moves after calibration, under which lock drops (sections 2 and 3).
- Why: the figures lived in README's history paragraph, not in the generated datasheet, so the front page's
  rewrite took them out with the history.
- The fix: the datasheet's generator (egal.datasheet.supply_held_lines, its figures typed in from this note and
  docs/notes/lock-slip.md in SUPPLY_HELD) writes Operating conditions, Supply while locked: each corner's largest
  step held, the drift followed, the settled move before a rail, what a larger one does, and each figure's source
  and run; Supply sensitivity points to it, and README's first paragraph states the condition in one clause. No
  new run: the figures are this note's.

## What was run, and its cost

CPU is ngspice's (the runs' rusage) unless said, on the shared machine, at most two runs at once.

With the fast start's filter (Rf 35k, Cf 190 pF; /tmp/supfigrun/, 2026-12-21 15:31 to 15:51 UTC, nice -n 10):
- measure_corner at six corner-temperatures (item 1): 600 s (94.5 to 104.6 s each; 604 s of user time with
  the Python).
- The worst end of each row of item 2 (six runs of two points): 134 s (11.6 to 32.3 s a run).
- The cycle model (item 3): 36 runs of the 10 mV step, 736 CPU-s of Python (14 to 24 s each), and 120 runs of
  the held steps, 641 CPU-s (4 to 7.5 s each); 1,562 s of user time for the two with the interpreters' start.
- In all 734 CPU-s of ngspice and some 26 CPU-minutes of Python.

With the filter before the fast start (Rf 100k, Cf 300 pF; build/sup/, 14:39 to 15:06 UTC):
- measure_corner at six corner-temperatures: 568 s (86.7 to 106.7 s each).
- The scan of item 2 (18 runs of 5 points, a point's op run twice when the itune guess was 5 mV off): 1048 s
  (42 to 78 s a run).
- bench_figures at typical 0 C, slow 105 C and fast 0 C: 96 s (30 to 34 s each).
- Bench model at typical through `signoff sim` (two runs): 324.8 s of user CPU; the same bench before this work,
  for the comparison: 324.2 s.
- The cycle model: 36 runs for item 3, 96 for the held steps, 54 for the boost and its baselines, some 30
  CPU-minutes of Python.
- In all 1,712 CPU-s of ngspice in the scratch runs, 649 CPU-s of user time in the two bench model commands
  (their Python included), and some 30 CPU-minutes of Python for the cycle model.

## Not run, and left open

- Bench loop was not run. Bench model ran at typical only, and with the filter before the fast start (section
  1's last part: its supply rows, 0.59 MHz/mV above the corner, 7.35 at DC, tau 30.41 us); on the fast start's
  filter its rows come from the next sign-off run (bench model prints all three at its corner).
- With the fast start's filter, not run again: bench_figures against the step transients (section 1's last
  part), the other ends of item 2's rows (0.700 V and the better rail; they would move by 2 to 4 codes, as the
  worst ends did), and the boost's trial of item 4 (with a time constant of 4.4 to 10.0 us its work is
  presumably longer, as in the segmented study's trial).
- The tuning tables lie 1.7 to 3.7 codes off the ring at their 5 GHz codes on the current blocks (Fixes that
  follow).
- The lock codes of item 2 are in the band of the tables; the band search's own choice may differ by a band,
  which moves each row by its band step.
- The mismatch and the leakage's spread move h0 and tau (not simulated).
- The slope above the corner's large-signal asymmetry at the hot corners (0.96 against 0.58 MHz/mV at slow,
  105 C) is taken by sign in the cycle model; a step of other sizes than 10 mV is not measured on transistors.
- The boost of item 4 was tried only in a scratch copy of the cycle model (one seed); the logic does not have it.

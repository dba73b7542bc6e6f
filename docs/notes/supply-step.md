# Supply step: the ring's frequency after a supply move, what it does to the locked loop, and what would hold it

Schematic figures (blocks/ as they are: the binary idac, its reference a plain diode on Rref, Rf 100k, Cf 300 pF
from pg to vdd) and model figures (egal.cycle with the measured response). Scratch runs in build/sup/ (not
committed), 2026-12-21 14:39 to 15:06 UTC, one ngspice thread a run, at most two at once on the shared machine. The
work is egal/supply.py (tests: tests/test_supply.py) and egal.cycle.Plant's supply input (supply_steps,
supply_response). A second column of some tables gives the same measurement on a segmented idac of a design
study (Rf 200k, Cf 300 pF, its reference settling through a loop), which is not in the product: it shows how
much of each figure is the binary DAC's own.

## What failed

A design review's figures on scratch copies of the idac: a DC sweep of the supply gave 1.72 uA/mV of DAC
current, some 7.7 MHz/mV of ring frequency, against the 0.57 MHz/mV that README printed "above the filter's
corner" (bench model's two short ring transients from a uic start, pg moved with vdd). The figure that README
and the loop's drift limit used was the one above the filter's corner; the ring's response at DC, and how it
gets there in time, was not measured (item 1 gives 1.74 uA/mV and 7.84 MHz/mV at typical, 0 C). In the cycle model a ring-frequency step of 0.75 MHz already loses lock
in the tracking gear (docs/notes/lock-slip.md).

## Why: where the supply enters

- The reference: Iref = (vdd - Vsg) / Rref (blocks/idac.sp: Nmr's diode on Rref 15.6k), with Vsg nearly
  fixed, so Iref follows vdd by 1 / (Rref + 1 / gm), some 0.26 % of the DAC's current a millivolt (1.74 uA/mV of
  671 uA at typical, 0 C). Every mirror copies it: this is the DC part.
- The filter: Cf holds pg to vdd, so over a step the mirrors' Vsg holds and the DC part comes in as pbias's
  move reaches pg through Rf: tau = (Rf + 1 / gm || Rref) Cf, 30.4 us at typical, 43.8 us at slow, 19.5 us at
  fast, the figures of blocks/idac.sp's start-up comment (30 / 44 / 19 us). (In the segmented study the
  reference was a loop whose gain shortened tau to Rf Cf / (1 + gm Rref), 4.0 to 10.7 us.)
- Above the corner: the mirrors' output conductance (their Vsd moves with vdd, itune stays): k_i h_inf, 0.76 to
  1.01 MHz/mV; the ring at a held current slows as vdd rises, -0.20 to -0.34 MHz/mV (vdd reaches the ring only
  through the d2s that loads osc_p / osc_n, presumably the path; not separated here); together 0.42 to 0.76
  MHz/mV.
- The capacitive feed from vdd to iout is 0.14 pF (the .ac fit's c_ff): the step records show no early kick
  (at typical, 0 C the first 0.5 to 2 ns are within 0.03 MHz of the composed response). In the segmented study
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
microseconds). From this start the binary idac's ring runs within 0.07 % of the tables' 5 GHz at the tables'
codes at all six corner-temperatures (4.99789 to 5.00328 GHz, item 1), and bench model's own tuning sweep and
this start agree on the current gain within 1 % (4.527 against 4.486 GHz/mA at typical, 25 C).

`python3 -m egal.supply CORNER --band B --code C --temp T --out DIR` runs steps 1 to 5 (measure_corner; 87 to 107
CPU-s a corner on the binary idac). Every op starts from pg = vdd - Vsg with Vsg 0.30, 0.26, 0.33 V in turn until
pg - pbias is a leakage drop (0 to 80 mV): an op without it found a false solution on the segmented study's
idac at fast, 0 C (which guess served on the binary idac was not recorded).

## 1. The ring's frequency after a supply step, every corner (schematic)

Runs: `python3 -m egal.supply CORNER --band B --code C --temp T --out build/sup/CORNER_TEMPc` (the corner of
signoff/egal.limits.toml with its temperature set), 2026-12-21 14:39 to 14:44 UTC, two at a time; the band and
code of 5 GHz from the tables (tests/cases/tuning_*.csv: the band whose code 512 is nearest 5 GHz, the code by
Tuning.code_for). CPU: 86.7 to 106.7 s of ngspice a corner, 568 s for the six.

| corner, temp, vdd | band, code (f GHz) | I uA | k_i GHz/mA | DAC step MHz/code | h0 uA/mV | h_inf uA/mV | tau us | above the corner MHz/mV (-10 / +10 mV) | slow part MHz/mV | DC composed MHz/mV | DC direct MHz/mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical, 0 C, 0.700 V | 4, 496 (4.99854) | 671.4 | 4.685 | 0.900 | 1.738 | 0.194 | 30.40 | **0.61** (0.615 / 0.607) | 7.23 | **7.84** | 7.84 (1.0009) |
| typical, 105 C, 0.700 V | 5, 668 (5.00139) | 816.0 | 3.446 | 0.763 | 1.845 | 0.251 | 30.44 | **0.54** (0.666 / 0.408) | 5.49 | **6.03** | 6.03 (0.9993) |
| slow, 0 C, 0.665 V | 1, 510 (4.99789) | 509.4 | 6.142 | 0.891 | 1.433 | 0.164 | 43.80 | **0.76** (0.770 / 0.752) | 7.80 | **8.56** | 8.56 (0.9994) |
| slow, 105 C, 0.665 V | 1, 222 (5.00328) | 550.3 | 5.130 | 0.872 | 1.335 | 0.187 | 43.87 | **0.76** (0.950 / 0.576) | 5.89 | **6.65** | 6.66 (0.9997) |
| fast, 0 C, 0.735 V | 9, 443 (5.00042) | 900.6 | 3.472 | 0.908 | 2.168 | 0.242 | 19.45 | **0.51** (0.517 / 0.511) | 6.69 | **7.20** | 7.20 (1.0005) |
| fast, 105 C, 0.735 V | 10, 488 (4.99927) | 1046.6 | 2.682 | 0.802 | 2.209 | 0.284 | 19.48 | **0.42** (0.478 / 0.356) | 5.16 | **5.58** | 5.58 (1.0002) |

(In brackets in the last column: composed over direct.) The DC slope is 9 to 14 times the slope above the
corner, and temperature moves it by some 25 % (so both ends are listed). The slope above the corner differs
between the two signs by up to 1.65 : 1 at slow, 105 C, and 1.63 : 1 at typical, 105 C (the hot mirrors nearer the edge of
saturation: a drop of 10 mV costs more than a rise gives). The ring at a held current (above the corner less
k_i h_inf): -0.30, -0.33, -0.25, -0.20, -0.33, -0.34 MHz/mV in the order of the table.

The step record against the composed response, +10 mV, typical 0 C (MHz, ring / composed): 0.5 to 2 ns +6.14 /
+6.11; 2 to 4 ns +6.08 / +6.12; 4 to 8 ns +6.10 / +6.12; 8 to 20 ns +6.11 / +6.14; 20 to 30 ns +6.13 / +6.17;
30 to 40 ns +6.15 / +6.19 (the slow part's rise, 0.08 MHz in 40 ns, is seen); -10 mV: -6.13 / -6.11 ... -6.24 /
-6.19. Slow, 105 C, +10 mV: +7.28, +7.01, +6.67, +6.15, +5.84, +5.77 against +7.63 to +7.68 composed from the
pair's mean (the +10 mV alone gives 0.576 MHz/mV); -10 mV: -8.20, -8.31, -8.62, -9.16, -9.50, -9.58: at the hot
corners the part at once settles to its own sign's value over some 10 to 20 ns. So, per volt of step:

    s(t) = s_fast + g (1 - exp(-t / tau)),   s_fast 0.42 .. 0.76 MHz/mV,  g 5.2 .. 7.8 MHz/mV,  tau 19 .. 44 us

the cycle model's supply_response ((s_fast, 0), (g, tau)) (egal.supply.SupplyResponse.plant_parts).

The segmented study's idac, the same runs: above the corner 0.50 to 0.83 MHz/mV, DC 5.5 to 8.5 MHz/mV, tau 4.0 to
10.7 us, c_ff 1.2 to 1.7 pF. The two DACs move the ring alike above the corner and at DC; the binary DAC's
reference settles 4 to 5 times more slowly, which is what the loop sees (item 3).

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

Runs: `build/sup/scan.py CORNER TEMP BAND VDD` (egal.supply.ring_dc at codes 0, 256, 512, 768, 1023 of the band
of 5 GHz at each temperature end, at 0.665, 0.700 and 0.735 V, the idac at its operating point at each supply),
2026-12-21 14:44 to 14:59 UTC, 18 runs of 5 points; `build/sup/codes.py` (the 5 GHz code by linear
interpolation, beyond a rail by the end segment's slope; egal.supply.code_margin). The band is the one the
tables give: the band search at lock picks the band; a band nearer the middle of the range would move each row
by its band step but not shorten the swing.

| corner, temp (band) | 5 GHz code at 0.665 / 0.700 / 0.735 V | codes/mV over the range | codes/mV at DC from item 1 (DC / DAC step) | the corner's own supply | margin over 0.665 .. 0.735 V (codes) | segmented study's margin |
|---|---|---|---|---|---|---|
| typical, 0 C (4) | 830 / 498 / 215 | -8.8 | -8.71 | 0.700 | **+193** (0.665 V, top rail) | +152 |
| typical, 105 C (5) | 964 / 667 / 409 | -7.9 | -7.90 | 0.700 | **+59** (0.665 V, top rail) | -73 |
| slow, 0 C (1) | 512 / 204 / -62 | -8.2 | -9.61 | 0.665 | **-62** (0.735 V, bottom rail) | +41 |
| slow, 105 C (1) | 219 / -30 / -256 | -6.8 | -7.63 | 0.665 | **-256** (0.735 V, bottom rail) | -70 |
| fast, 0 C (9) | 1091 / 743 / 444 | -9.3 | -7.93 | 0.735 | **-68** (0.665 V, top rail) | -51 |
| fast, 105 C (10) | 1048 / 750 / 489 | -8.0 | -6.96 | 0.735 | **-25** (0.665 V, top rail) | -66 |

A settled supply move of 1 mV moves the code by 7 to 9 codes; the whole 70 mV of the specification's range asks
for 475 to 647 codes, half the DAC's range or more. In the band of the tables the code range holds the whole
supply range only at typical (193 codes left at 0 C, 59 at 105 C); at the four others it runs 25 to 256 codes
beyond a rail. From the corner's own supply: slow, 105 C holds a rise of some 31 mV (to 0.696 V; its table's
code, 222, lies low in band 1), slow, 0 C a rise of some 62 mV (to 0.727 V), fast a drop of some 63 mV at 0 C and
67 mV at 105 C (to 0.672 and 0.668 V). At a rail the tracking gear loses lock and, with the code at a rail, the
sequencer starts the band search again (egal/ctrl.py): lock is lost for the band search and the gears, then held
in the next band. The rings' frequencies at codes 0 / 256 / 512 / 768 / 1023 (GHz; 0.665 | 0.700 | 0.735 V):
typical, 0 C 4.2765 4.5093 4.7334 4.9496 5.1577 | 4.5356 4.7790 5.0130 5.2382 5.4546 | 4.7869 5.0403 5.2835 5.5173
5.7415 (the table at 0.700 V: 4.5368 / 5.0149 / 5.4576 at codes 0 / 512 / 1023; the operating-point start within
0.05 % of it); slow, 105 C 4.8055 5.0329 5.2500 5.4577 5.6561 | 5.0276 5.2629 5.4872 5.7017 5.9062 | 5.2423 5.4849
5.7161 5.9368 6.1471.

## 3. The model: a 10 mV step while locked (model)

egal.cycle.Plant takes supply_steps ((t, dv), ...) and supply_response ((hz_per_v, tau), ...): every frequency
moves by dv * hz_per_v * (1 - exp(-(t - t_step) / tau)) (at once for tau 0), added as its exact mean over each
reference interval (tests/test_supply.py: the phase moved over an interval, twice the step twice the phase,
a held small step and a lost large one). Runs: `build/sup/cyc.py TAG ...` (preset at the 5 GHz code of the
corner-temperature's table, tests/cases/tuning_*.csv; the register defaults; locked in the tracking gear by
edge 1500; the step at edge 1500, 60 000 edges (192 us, 4 to 10 time constants) after it; the part at once of
the step's own sign from item 1 and the slow part; noiseless (seed 1) and with the bench's noise, 0.5 ps a cycle
of the ring and 0.285 ps of the reference, seeds 1 and 2), 2026-12-21 14:43 to 14:59 UTC, 13 to 22 s of CPU a run.

| corner, temp | step | first loss after, us | run of equal decisions then | phase error then, ps | losses | lock held from, us after the step | code before -> after (band) | bands visited |
|---|---|---|---|---|---|---|---|---|
| typical, 0 C | +10 mV | 0.806 / 0.819 / 0.806 | 253 / 256 / 253 | 1041.1 / 1060.8 / 1053.2 | 2 to 7 | 47.7 to 56.1 | 496 -> 412..413 (band 4) | 4,5,6,8 4 |
| typical, 0 C | -10 mV | 0.819 / 0.800 / 0.819 | 256 / 251 / 256 | 1079.3 / 1048.9 / 1067.0 | 5 to 7 | 50.5 to 62.4 | 496 -> 585..586 (band 4) | 4,5,6,8 4 |
| typical, 105 C | +10 mV | 0.816 / 0.819 / 0.806 | 256 / 256 / 253 | 711.6 / 712.9 / 712.0 | 2 to 7 | 40.1 to 54.8 | 669 -> 161..591 (band 4,5) | 4,5,6,8 5 |
| typical, 105 C | -10 mV | 0.819 / 0.800 / 0.819 | 256 / 251 / 256 | 1139.2 / 1111.1 / 1129.6 | 5 to 9 | 47.4 to 57.8 | 669 -> 749..750 (band 5) | 5 |
| slow, 0 C | +10 mV | 0.819 / 0.819 / 0.806 | 256 / 256 / 253 | 1258.9 / 1258.5 / 1248.9 | 6 to 9 | 56.2 to 71.9 | 510 -> 419..420 (band 1) | 1 |
| slow, 0 C | -10 mV | 0.816 / 0.803 / 0.819 | 256 / 252 / 256 | 1286.8 / 1265.1 / 1281.5 | 8 to 12 | 61.0 to 78.2 | 510 -> 609..609 (band 1) | 1 |
| slow, 105 C | +10 mV | 0.813 / 0.819 / 0.806 | 255 / 256 / 253 | 941.3 / 948.5 / 943.3 | 4 to 7 | 45.6 to 59.6 | 222 -> 148..149 (band 1) | 1 |
| slow, 105 C | -10 mV | 0.819 / 0.800 / 0.819 | 256 / 251 / 256 | 1564.9 / 1526.3 / 1555.5 | 8 to 14 | 48.5 to 62.4 | 222 -> 299..300 (band 1) | 1 |
| fast, 0 C | +10 mV | 0.816 / 0.819 / 0.806 | 256 / 256 / 253 | 970 / 974.3 / 966.4 | 3 to 5 | 40.0 to 42.5 | 443 -> 365..367 (band 9) | 8,9,10,12 9 |
| fast, 0 C | -10 mV | 0.819 / 0.800 / 0.819 | 256 / 251 / 256 | 984.4 / 956.1 / 974.9 | 4 to 5 | 39.8 to 48.5 | 443 -> 520..521 (band 9) | 8,9,10,12 9 |
| fast, 105 C | +10 mV | 0.819 / 0.819 / 0.803 | 256 / 256 / 252 | 678.2 / 676.9 / 672.4 | 2 to 4 | 37.5 to 42.3 | 488 -> 421..423 (band 10) | 10 8,10,11,12 |
| fast, 105 C | -10 mV | 0.806 / 0.800 / 0.819 | 253 / 251 / 256 | 861.9 / 853.5 / 869.0 | 4 to 5 | 37.6 to 43.3 | 488 -> 559..560 (band 10) | 10 8,10,11,12 |

(Noiseless / seed 1 / seed 2 where three figures are given; the bands visited list each run's own, a band
search where more than one.) Every run loses lock first by a run over run_max (254 equal decisions, 0.80 to 0.82
us after the step, the phase error 0.67 to 1.56 ns, under half a reference period): the part at once (3.6 to 9.5
MHz) is 5 to 13 times what the tracking gear makes up within run_max (kp + 254 ki = 0.81 code, 0.75 MHz), so
the decisions never change sign after the step. After the loss the acquisition gears chase the slow part, which
moves at up to 3.4 MHz/us at first, and the tracking gear loses it again each time: 2 to 14 losses, and lock
holds for good 37.5 to 78.2 us after the step, when the slow part's slope has fallen to some 0.3 to 0.5 MHz/us, the
tracking gear's slew (one to two time constants). Most runs stay in their band and slip no cycle; seven go through a band search (the
noiseless runs at typical, 0 C, both signs, typical, 105 C, +10 mV, fast, 0 C, +10 mV, and fast, 105 C, both signs,
and fast, 0 C, -10 mV with seed 1; 14 to 50 cycles slipped), and typical, 105 C, +10 mV noiseless ends in band 4
at code 161 instead of band 5. The segmented study's idac, whose
reference settled in 4 to 11 us, lost lock 0.69 to 0.82 us after the step too (a slip at most corners) and held
it again from 16 to 31 us, mostly after a band search.

The largest step held (`build/sup/held.py TAG ...`, steps of 0.2 to 2 mV of both signs, 16 000 edges after it,
seed 1; typical 0 C, slow 105 C, fast 0 C), 2026-12-21 14:50 to 14:54 UTC: noiseless 0.6 / 0.4 / 0.8 mV at
typical / slow / fast; with the bench's noise 0.6 / 0.4 / 0.6 mV (+0.8 mV is held with noise at all three and
noiseless at slow and fast; at slow -0.6 mV is lost already). Every loss at the first size lost is a run over run_max (258 to
260 decisions) with a phase error of only 28 to 41 ps: the part at once and the slow part's first
microsecond of rise, together some 0.5 to 0.75 MHz, keep the decisions of one sign past run_max. (The
segmented study: 0.2 to 0.4 mV, where its slow part's steeper slope met the tracking gear's slew.)

## 4. What it would take to hold a 10 mV step (estimates, not built)

Two conditions, both needed: (a) the part at once must stay within what the tracking gear makes up before
run_max or a slip, about 0.75 MHz noiseless and 0.5 MHz with noise; (b) the slow part's steepest slope,
g dv / tau, must stay under the tracking gear's slew with noise, some 0.3 MHz/us (0.19 at slow, 105 C with 0.9 ps
of ring noise). For 10 mV on the binary DAC: (a) 3.6 to 9.5 MHz (the step's own sign; 4.2 to 7.6 from the
pairs' means), 7 to 19 times over 0.5 MHz; (b) 1.3 to 3.4 MHz/us (slow, 105 C: 58.9 MHz / 43.9 us; typical, 0 C:
72.3 / 30.4 = 2.4; fast, 0 C: 66.9 / 19.45 = 3.4), 4.5 to 11 times over 0.3 MHz/us. (The segmented study: (a) 5.0
to 8.3 MHz, (b) 5.4 to 16 MHz/us, 18 to 53 times over: its faster reference made (b) the larger of the two; on
the binary DAC (a) is.)

- Lower sensitivity (hand estimates, checked against item 1's figures):
  - The reference's Rref from vdd (the slow part, 0.26 %/mV of the current): a reference whose current does not
    follow vdd to first order (a constant-gm reference or a bandgap's voltage across a resistor, each with its
    start-up) leaves only its devices' output conductance; in this kit's 0.7 V at a long channel that is some
    0.01 to 0.03 %/mV (a hand figure, not simulated), 10 to 25 times less: g 0.2 to 0.8 MHz/mV, a slope of 0.05
    to 0.34 MHz/us for 10 mV (0.10 to 0.24 at typical, 0 C; 0.14 to 0.34 at fast, 0 C): with the binary DAC's
    slow filter that meets (b) at most corners, where in the segmented study it did not. It leaves (a) as it is.
  - A slower filter: (b) needs tau of some 240 us at typical (72.3 MHz / 0.3 MHz/us), Rf Cf 8 times today's,
    and the stated power-up wait (400 us) grows with it unless the filter is started fast. It leaves (a).
  - Cf to vss instead of vdd: worse. Above the corner pg would hold to ground and the whole step would reach the
    mirrors' Vsg: (gm/Id) I dv = 27 /V x 671 uA x 10 mV = 181 uA, some 850 MHz at once for 10 mV at typical, 0 C
    (a hand figure from gm/Id and k_i 4.685 GHz/mA). Cf to vdd is the right end.
  - The mirrors' output conductance (k_i h_inf, 0.76 to 1.01 MHz/mV) is more than the part at once; the ring at
    a held current takes 0.20 to 0.34 back. A cascoded output would cut h_inf some 10 times (a hand figure) but
    needs some 0.1 V more than vdd - itune leaves at slow (0.665 - 0.39 = 0.28 V); even with h_inf gone the ring
    at a held current (-0.20 to -0.34 MHz/mV, 2.0 to 3.4 MHz for 10 mV) is 3 to 7 times over (a).
  - So sensitivity alone needs some 14 to 26 dB of supply rejection on the part at once (3.6 to 9.5 MHz against
    0.5 to 0.75) and some 13 to 21 dB on the slow part: a regulator for the ring and the idac (some 0.1 V of drop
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
  response, 2026-12-21 14:50 to 14:59 UTC, model figures:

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
part for tens of microseconds in plain tracking. The binary DAC's slower reference makes the boost's work
shorter than in the segmented study (2 to 5 us over 20 ps there).

A 20 mV step (`STEP_MV=20 build/sup/boost2.py ...`, slow 105 C, typical 0 C, fast 0 C, 15:01 to 15:05 UTC): held
at fast, 0 C (peaks 557 to 600 ps, runs of up to 236, over 20 ps for 5 to 6 us); lost once in 5 of the 8 runs at
typical, 0 C and slow, 105 C (runs of 255 to 296; the two at -20 mV with noise slipped 84 and 105 cycles): the
boost's reach lies between 10 and 20 mV. Cost in the logic (a hand estimate): the run counter exists (lock_det's); a compare with R_B, a 7-bit proportional offset added to the
code's output and a step on the integrator's input, some tens of flops and an adder; bench logic's cases and the
model's rows (the handover sweep, the limit cycle) would need running again.

- Both: a supply-independent reference (the slow part 10 to 25 times less) leaves the boost the part at once
  (3.6 to 9.5 MHz): the boost then acts for some hundreds of cycles, and the margin to run_max stays the part at
  once's (hand estimate, not run).

## Fixes that follow (not made here)

- README: the drift limit in mV/us used the slope above the corner; a supply drift slower than tau (19 to 44
  us) meets the DC slope: the tracking gear's noisy limits (0.6 x 499 / 186 / 0.6 x 500 MHz/ms at typical 0 C /
  slow 105 C with 0.9 ps / fast 0 C) over 7.84 / 6.65 / 7.20 MHz/mV are some 38 / 28 / 42 mV/ms (README
  corrected).
- The ISF and the ring's noise bias points in bench model start from egal.oscfixture's uic start (pg and pbias
  set); on the binary idac that start's error was not measured here (the operating-point start agrees with
  bench dco's tables within 0.07 %, item 1, but the tables come from egal.tuning.sweep's own op start, not from
  the uic start; the segmented study's idac was 13 % low in current from it).

## What was run, and its cost

CPU is ngspice's (the runs' rusage), on the shared machine, at most two runs at once.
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

- Bench loop was not run. Bench model ran at typical only (slow and fast: their supply rows stay the last
  sign-off run's until the next).
- The lock codes of item 2 are in the band of the tables; the band search's own choice may differ by a band,
  which moves each row by its band step.
- The mismatch and the leakage's spread move h0 and tau (not simulated).
- The slope above the corner's large-signal asymmetry at the hot corners (0.95 against 0.58 MHz/mV at slow,
  105 C) is taken by sign in the cycle model; a step of other sizes than 10 mV is not measured on transistors.
- The boost of item 4 was tried only in a scratch copy of the cycle model (one seed); the logic does not have it.

## The filter of the fast start (after these runs)

Every figure above was measured on the idac with Rf 100k and Cf 300 pF. The idac's fast start
(docs/notes/idac-fast-start.md) changed the filter to Rf 35k, Cf 190 pF: its time constant between the part at
once and the DC part is (Rf + 1.3k) Cf, 6.92 us at typical, 25 C, code 512 (tests/test_supply.py's .ac of the
idac, 2026-12-21 15:35 UTC), against 30.4 us. The DC slope (set by Rref and the diode) and the part at once (Cf
holding pg to vdd) are expected to stay; bench model prints all three at its corner in the sign-off run. Not run
again with the new filter: the six corner-temperatures of section 1, the 10 mV step and the largest held step of
section 3 (the slow part now rises some 4.4 times faster after a step, so the step held may be smaller) and the
boost's trial.

# dcc_trim: how the switched-load edge trim came to its form

blocks/dcc_trim.sp holds the result and its sizes; this note keeps what was tried on the way, what
failed and why. Figures are schematic (ASAP7 BSIM-CMG, ideal R and C) from two decks:
- the iteration deck (scratch, not kept): `in` fed from an ideal 0..vdd pulse with 30 ps edges
  through 300 ohm, the real loads on out, codes 0 1 31 32 62 63 stepped in one run, 5 GHz;
- the design deck benches/dcc_trim_check.sp with benches/dcc_trim_sweep.py (d2s driven as in
  benches/d2s_check.sp, codes 0..63 stepped, 5 GHz), run with `python3 benches/dcc_trim_sweep.py`
  (all seven corner points; `--corners typical,slow --seeds 1-10` for mismatch).

## The constraint that shaped it
At 5 GHz a half period is 100 ps. A switched capacitor moves an edge only through a slow ramp,
and a ramp that must move the edge by 20-35 ps has to rise over most of that half period. The
delay per unit of capacitance also spreads over corners: an RC ramp by res_scale * cap_scale
(1.44 at slow, 0.64 at fast), a transistor-current ramp by more (cap_scale over the device's
current: about 2.0 at slow 105 C, 0.55 at fast 0 C). With 63 steps, the step at slow and the range
at fast pull against each other.

## 1. Two skewed inverters with complementary banks (four stages) -- failed at slow
in -> A -> x -> B -> y -> C -> D -> out, A and B with weak pull-ups (PMOS 2-3 fins, L = 40n) and
strong pull-downs; a PMOS-switched bank on x (connected while the bit is 0, delays out's fall) and
an NMOS-switched bank on y (connected while the bit is 1, delays out's rise). The complementary
banks worked as meant: a larger code moves capacitance from x to y, the centre is symmetric,
and the step is monotonic by construction (the delay depends on the connected total).
What failed: sized for +-25 ps at typical (bank about 6 fF a node), the slow nodes did not finish
their swing; at slow 0 C the chain stopped toggling for codes 0-16 (x peaked at 0.40-0.47 V).
Sized down to work at slow, the range at slow was 2.6-3.4 times the one at typical, and the step
grew threefold towards the end of the range (slow: 0.9 ps at 0 -> 1, 3 ps at 62 -> 63 of high
time): a node that does not finish its rise starts its reset from lower down, so more
capacitance also advances the reset edge, more so the more loaded the node.

## 2. A feedback "snap" to finish the swing -- dropped
A pull-up pair gated by the stage's own input and the next stage's output, meant to finish a
ramp once it was sliced. With the pair off only while the input is high it fought the next
stage's reset like a keeper (the next stage's threshold rose to about 0.45 V); gated from both
sides (a PMOS stack on in and on the slicer's output) it did not turn on early enough at slow to
finish the node (x still peaked at 0.61 V at slow, code 0), added 10-20 ps of delay with its own
gate and drain load, and narrowed the fast-to-slow spread of the range only a little (3.0
against 3.2). Not kept.

## 3. A PMOS ramp for one edge and an NMOS ramp for the other -- centre moved with corner
Resistor ramps (a strong switch and a resistor) with slicers between the ramp stages:
in -> I -> A (P switch + R up) -> x -> S1 -> B (N switch + R down) -> y -> S2 -> D -> out.
What failed: the duty at the centre code was 49.6% at typical, 50.4% at fast and 44.7% at slow
105 C (iteration deck). The rising path used a PMOS reset and the slicers' NMOS on the slow
ramps, the falling path an NMOS reset and the slicers' PMOS; the p devices lose more at ss 105 C,
and the two paths drifted apart by 10 ps. Resizing (PMOS reset 9 fins against NMOS 6) halved it
(2.4%) but could not track temperature (slow 0 C and 105 C 2.1% apart).

## 4. The fix: two equal ramp stages and one more buffer
in -> A -> xf -> S1 -> xfb -> E -> xfbb -> B -> xr -> S2 -> xrb -> D -> out. A and B are the same
(PMOS switch + 12 kohm up, NMOS reset), S1 = S2, E = D. Each path from in to out then has one RC
ramp, one NMOS reset, one slicer on a slow ramp by its NMOS, one on a fast edge by its PMOS, and
one each of E and D: the same kinds of device in both, so corners move both edges alike. The
centre stays within 50.13-50.92% over the seven corner points (design deck; d2s at in
50.14-50.60%). The banks are as in 1: PMOS switches on xf, NMOS switches on xr, each bit on one
node of each path; the capacitors sized for a binary on/off difference with their bottom plates'
own 0.15 fF of wire (C^2/(C + Cp) = 2^k units).
Tried along the way and not kept: R = 6 kohm (the same fast-to-slow spread, 2.9, with twice the
capacitance and so more power) and 16 kohm (the unit capacitors neared their bottom plates' wire
and the step at the major carry 31 -> 32 was 0.84 ps against 2.0-2.2 ps at the ends, at slow); a
6-fin
reset (it took about 40% of the delay change back); E at 6/5 fins (S1 lightly loaded against
S2, the centre 0.7-0.9% lower at slow and fast).

## 5. Range against step: +-20 ps at typical, not +-25
The range spreads as slow : typical : fast = 1.7 : 1 : 0.6 (design deck). The high-time step was
held under 1.5 ps at every corner (slow 1.37 ps at most); +-25 ps at typical would have made it
1.6-1.8 ps at slow (edge step about 1.1 ps, still inside the 1.5 ps target for one edge, but a
coarser duty resolution where the d2s spreads most). Chosen: +-20 ps at typical, +-33 ps at slow,
+-12 ps at fast. Whether that covers the duty spread is in section 7.

## 6. Two deck traps
- The divider's first tspc_div2 as a load on in broke the operating point at slow 0 C (NaN on
  every node, gmin and source stepping failed); blocks/div16.sp's recipe (uic from set states)
  would start the d2s's self-bias from 0 V. The deck uses a 0.19 fF capacitor for the divider's
  clock input instead.
- Stepping codes with 3-4 periods a code mis-measured the centre at slow by 0.23% of duty
  (0.47 ps): after a code change the bottom plates of the switches just opened float and settle,
  to within 0.05% in about 1.5 ns and a further 0.04% over 7 ns (slow 105 C, 31 -> 32 -> 31, 40
  periods each). The sweep holds 8 periods a code and measures the last 2.

## 7. Mismatch
Run: `python3 benches/dcc_trim_sweep.py --corners typical,slow --seeds 1-10` (all 64 codes) and
`--corners fast --seeds 0-10 --codes 31-33`; delvtrand on every transistor of d2s and dcc_trim by
the stated rule (numpy default_rng(seed), d2s's draws first, so d2s gets the offsets of the d2s
mismatch note), 5.0 GHz.

| corner | d2s duty at in: sigma (span) | out at code 32: sigma (span) | trim's own (out - in) sigma | nominal range each side / sigma of out |
|---|---|---|---|---|
| typical 25 C | 1.06% = 2.1 ps (49.1-52.2%) | 1.58% = 3.2 ps (48.2-52.4%) | 1.35% | 20.3 ps = 6.4 sigma |
| slow 105 C | 1.47% = 2.9 ps (49.1-53.5%) | 2.31% = 4.6 ps (47.9-53.7%) | 1.94% | 33.3 ps = 7.2 sigma |
| fast 0 C | 0.88% = 1.8 ps (49.0-51.7%) | 1.15% = 2.3 ps (48.5-51.8%) | 0.89% | 12.0 ps = 5.2 sigma |

The d2s alone with benches/d2s_check.sp's 9.5 fF load gave 1.13% (typical), 1.66% (slow) and
0.92% (fast) at 5 GHz, seeds 1-10 (scratch runs of that deck); the table's d2s figures are with
its real load here (the corrector's input and the wire).

At typical and slow every seed reaches 50% within 0.16% at its nearest code (read from the
waveform, no detector), with 15.4 ps (typical) and 25.5 ps (slow) of reach to spare at the worst
seed. No step goes backwards (0 of 630 at each corner). Edge step 0.36-0.41 ps at typical,
0.71-1.21 ps at slow; high-time step 0.52-0.73 ps and 0.82-1.66 ps. The largest steps at slow
sit at code 0 -> 1 (duty 65-72%); within two codes of each seed's 50% point they are at most
0.63 ps (edge) and 1.21 ps (high time).

What is large: the trim's own offset, larger than the d2s's. A split at typical (nominal d2s,
mismatch on groups of dcc_trim's devices, static deck at code 32) puts it on the slicers S1 and
S2: their threshold offsets on the slow ramps alone give a sigma of 1.24% against 1.35% with
every device; the ramp stages, E and D and the banks add little (seed 10: -0.33%, -0.27%,
0.00% against -1.78% for the slicers). Doubling the slicers' fins halves their threshold
variance but adds their gate to the ramps they slice (about 1 fF more, by the INVx4 copy's
0.054 fF a fin: some a third of a ramp's fixed load, an estimate), so the gain is partial; not
tried. The fast corner's 5.2 sigma is the thinnest cover.

A further trap met here: with both d2s and dcc_trim mismatched, the DC operating point failed
(NaN on every node) for seeds 4 and 6 at typical, while each block mismatched alone converged:
with d2s at rest its output sits near 0.54 V and all six stages of the corrector sit near their
thresholds. The check deck now starts with uic, the ring sources' first levels and d2s's four
self-biased gate nodes set to vdd/2 (seed 1 at typical gave the same figures both ways within
0.01% of duty, the nominal static deck within 0.03%).

## Cost
CPU (one thread a run, at most two at once, this machine with other work on it): the nominal
sweep of the seven corner points 29 CPU-minutes (about 4 a point: 108 ns of transient at a
0.5 ps step); the mismatch sweeps at typical and slow 72 + 14 CPU-minutes (20 + 3 runs, two of
the first failed at their operating point); fast at codes 31-33 5 CPU-minutes. The iteration
deck, the first sweeps (3-4 periods a code), the d2s-alone sigma runs and the splits took roughly
as much again. The design deck alone (9 ns, one code) runs in about 25 CPU-seconds at typical.

# duty_det: design of the averaging duty detector (what was tried, what failed, the fix)

The block is blocks/duty_det.sp; its figures come from the design deck benches/duty_det_check.sp,
swept by benches/duty_det_sweep.py (schematic, ngspice 45, trap, 1 ps largest step, one thread, two
runs at once; commands and CPU below). Everything here is design work with those decks, not a sign-off
bench; written before the corrector's own bench existed. Bench dcc (docs/notes/dcc-bench.md) judges the
block in the corrector since, and found its settling (8.2 to 10.5 ns, section below) too slow for a
decision every reference period there. Sections 1 to 6 are the first design, whose gates were 40 to
500 nm long (the kit draws 20 nm only: the design rule manual of the kit, section 3.4, GATE.W.1);
section 7 is the redesign that blocks/duty_det.sp now holds: every gate 20 nm, a decision every
reference period.

## 1. The complement made by an inverter (not built: its mismatch alone is over budget)

The specification's page of blocks and ports (EGAL blocks and ports, analog blocks) describes the
detector as "RC averages of the clock and its complement compared on the clk edge". An inverter that makes the complement from in sets the threshold by its own switching point:
a shift dV of that point moves in's rising crossing later and its falling crossing earlier (or the
reverse), by dV over each edge's slew, so the complement's duty moves by dV * (1/slew_r + 1/slew_f)
/ T, and the comparison of the two averages by half of that. A scratch run (not kept: in as in the design deck at about 49 %, the inverter loaded by 0.3 fF and a 40 kohm
averaging resistor, delvtrand on both devices by the stated rule, numpy default_rng seeds 1-10)
gave:

| corner | inverter, n + p fins (L = 20 nm) | its offset without mismatch | sigma over seeds 1-10 | worst seed, from nominal |
|---|---|---|---|---|
| typical | 2 + 2 | -0.56 % | 0.35 % | -1.00 % |
| typical | 6 + 6 | -0.33 % | 0.19 % | -0.53 % |
| typical | 12 + 12 | -0.28 % | 0.14 % | -0.38 % |
| slow | 2 + 2 | -0.87 % | 0.55 % | -1.55 % |
| slow | 6 + 6 | -0.44 % | 0.31 % | -0.87 % |
| slow | 12 + 12 | -0.32 % | 0.23 % | -0.63 % |

(duty error of the comparison of the two means, half the complement's own error: the figure is
100 * ((mean(in) + mean(inb)) / vdd - 1) / 2, schematic, 0.5 ps step, 3.2 ns runs.)

The detector's whole budget is some 0.25 % (sigma) of duty; the inverter alone takes most of it at
slow even at 12 + 12 fins, which is a kit INVx4's input (2.3 fF) on clk_out, and it adds a systematic
offset of its own. The mean of an ideal complement is vdd minus
the mean of in, so "the average of the clock above the average of its complement" is "the average of
the clock above vdd/2": the block compares the clock's RC average with vdd/2 from two equal ideal
resistors, with half the signal (vdd per unit of duty instead of 2 vdd) and no transistor on in at
all. The comparator then has to resolve 6.7 mV (slow) per 1 % of duty.

## 2. A StrongARM straight on the RC nodes: kick-back of +-90 mV

First cut: a two-pole RC average (40 kohm, 25 fF, 40 kohm, 10 fF) into a StrongARM whose input pair
was 48 fins at L = 500 nm (sized for offset; 11 fF of gate at typical). Typical, 25 C, a 49.1 % clock:
v(a2) swung between 255 and 430 mV within each reference period (the gate charge of the pair changes
when the tail switches), and v(a2) - v(r2), which should have been a steady -6.4 mV, wandered between
-4 and -15 mV with the last decision: a memory of several tenths of a percent of duty.

Fix: a static resistor-loaded preamplifier (the same large pair, now always on) between the RC nodes
and the StrongARM. Its gate charge no longer switches; what is left of the kick-back comes through
its gate-drain capacitance, some 10-20 mV, common to the signal and the reference, whose networks
are identical (the reference divider's Thevenin resistance equals R1), so it cancels: the detector's
trip point with a DC level on in was within 12 uV (the bisection's resolution) of vdd/2 at typical,
slow and fast (scratch DC-input runs). The
preamplifier's gain (8.5 at typical by AC analysis; gm times RL 7.8 to 10.7 over the corners and
temperatures) also divides the StrongARM's own offset.

## 3. A three-pole ladder: 12.5-15.5 ns to settle

Second cut: a three-pole ladder (40 kohm 12.5 fF, 19 kohm 6.5 fF, 31 kohm 1 fF) sized by a linear
model for 0.4 mV of 5 GHz ripple at the preamplifier's gate. The design deck's settling after a 12 %
step of duty to within 0.1 % (0.13 to 0.25 of a trim step) was 12.5 ns up and 14.7 ns down at
typical, 13.9 and 15.5 ns at slow: too slow for a search that waits a few reference periods. The
last node carries the preamplifier's gate (13 fF at typical, more with its Miller part), and with R1
held at 40 kohm (the load on clk_out, below) that capacitance, not the number of poles, sets the
settling: a linear ladder model gave no gain from four or five poles.

Fix: the preamplifier's own output pole filters the ripple as well, after the gain; the ripple that
matters is the one at the StrongARM's input, referred back through the gain. An AC analysis of the
block (in to pp - pn, clk held high, typical) gave 0.80 mV of input-referred ripple for a two-pole
ladder (40 kohm 10 fF, 22 kohm 1 fF); a 2 fF capacitor between the preamplifier's outputs (Cd) takes
it to 0.33 mV and leaves the common mode, which carries the kick-back, as fast as before. The design
deck then gave 8.8 / 10.3 ns (up / down) at typical, 9.5 / 10.5 ns at slow and 8.2 / 10.1 ns at fast,
and the threshold moved by 0.064 % of duty over four phases of the 5 GHz clock against clk
(0, 50, 100, 150 ps; typical).

Why R1 stays at 40 kohm: R1 is the block's whole load on clk_out. It draws (vdd/2)/R1 from the driver
in each half period, which lowers the high level and lifts the low level in proportion to the
driver's p and n on-resistances; a scratch run of the design deck's driver with a resistor to vdd/2
moved the clock's mean against its crossing duty by 0.06 % at 40 kohm, 0.12 % at 20 kohm and 0.24 %
at 10 kohm (typical).

## 4. The operating point at fast, 0 C

The design deck's operating point failed at fast, 0 C (gmin and source stepping, then "timestep too
small" at the first time point): the NAND SR latch and hi's load are bistable there. Fix in the
deck: `.ic` presets the latch (la = 0, lb = vdd, so hi = 1); the first compare instant overrides it.
A deck that holds the block may need the same.

## 5. Open: the clock's mean is not its crossing duty

The detector holds the mean of in at 50 % (49.90 to 49.99 % over the seven corner and temperature
points, below). A clock whose rising and falling edges differ in shape has a mean that differs from
its duty at the vdd/2 crossing: with the design deck's driver (the kit INVx4's devices, equal p and
n fins: rise 16.2 ps, fall 13.4 ps at typical; 25.6 and 19.0 ps at slow) the crossing duty at which
hi flips is 50.12 to 50.76 %, about a quarter of (rise - fall) (20-80 %) over the period. With 4 p fins
a finger in the driver (equal edges: 13.5 / 13.4 ps at typical, 20.3 / 19.2 ps at slow) it is 50.004 %
at typical and 50.146 % at slow. This is a property of
clk_out's driver, not of the detector, and it is what the trim will leave if the corrector is judged
at the vdd/2 crossing: the corrector's output stage should have equal edges (as d2s's output stage
has, see d2s-duty-slow-pmos.md), or the bench that judges it should say which duty it holds.

## 6. Figures of the first design (long gates; superseded by the redesign of section 7)

Threshold: the crossing duty of in (vdd/2) at which hi flips, and the mean of in over vdd there:

| corner, temperature | threshold % | mean % | in rise / fall (20-80 %) ps | supply uA | cin fF | cclk fF | hi delay ps |
|---|---|---|---|---|---|---|---|
| typical 25 C | 50.358 | 49.971 | 16.2 / 13.4 | 12.6 | 1.05 | 0.22 | 225 |
| typical 0 C | 50.334 | 49.970 | 15.6 / 13.0 | 12.4 | 1.06 | 0.22 | 220 |
| typical 105 C | 50.419 | 49.971 | 18.0 / 14.4 | 13.4 | 1.04 | 0.22 | 249 |
| slow 105 C | 50.758 | 49.972 | 25.6 / 19.0 | 10.4 | 0.81 | 0.19 | 290 |
| slow 0 C | 50.594 | 49.991 | 22.1 / 17.2 | 9.5 | 0.84 | 0.19 | 290 |
| fast 0 C | 50.115 | 49.931 | 12.1 / 10.7 | 16.5 | 1.35 | 0.25 | 171 |
| fast 105 C | 50.126 | 49.899 | 13.7 / 11.7 | 17.8 | 1.32 | 0.26 | 173 |

(cin: charge into in per period over vdd; cclk: into clk per reference period; hi delay: the largest
from clk's falling 50 % crossing to hi's 50 % crossing over the bisection's runs.) At typical the 5 GHz
clock delayed by 0, 50, 100 and 150 ps against clk gave a mean of 49.971, 49.970, 50.034, 50.034 %;
a 0.5 ps step moved the threshold by 0.001 %.

Settling within 0.1 % of duty after a 12 % step, up / down: typical 8.8 / 10.3 ns, slow 9.5 / 10.5 ns,
fast 8.2 / 10.1 ns; every decision from 12.6 ns after the step on is right with the final duty 0.1 %
from the threshold (all three corners), and from 12.6 / 15.8 ns on at 0.03 % (typical). hi is decided
at clk's falling edge and read by the logic's synchroniser at the rising edge 1.6 ns later; with the
search's wait at dcc_wait = 1 (8 reference periods) the decision that is read was made some 17 ns
after the trim changed, which covers this settling; at dcc_wait = 0 (4 periods, some 4.8 ns) it does
not, and the default (dcc_wait = 3, 32 periods) has a wide margin.

Mismatch (delvtrand on all 25 devices by the stated rule, numpy default_rng seeds 1-12):

| corner | threshold (crossing) mean | sigma | range | mean of in at the threshold: sigma | range |
|---|---|---|---|---|---|
| typical 25 C | 50.344 % | 0.205 % (0.41 ps of high time) | 49.770-50.563 % | 0.198 % | 49.400-50.161 % |
| slow 105 C | 50.742 % | 0.220 % (0.44 ps) | 50.134-50.981 % | 0.224 % | 49.333-50.196 % |

Seed 3 is the low end at both corners: it draws 3.7 mV between the preamplifier's two devices (3.2
sigma of the pair); without it the sample sigma is 0.10 % (typical) and 0.11 % (slow). The
per-device sensitivities (scratch DC-input runs: the trip point's move for 10 mV on one device)
give 1.0 mV per mV for the preamplifier's devices, 0.11-0.15 for the StrongARM's input pair,
0.022-0.031 for its regenerative n pair, 0.001-0.004 for its p pair and below 0.002 for every other
device; with the stated sigmas that is 1.21 mV = 0.17 % of duty = 0.34 ps at typical, 1.26 mV = 0.19 %
= 0.38 ps at slow, 1.20 mV = 0.16 % = 0.33 ps at fast (no seeds were run at fast). The aim of 0.25 %
(0.5 ps) is met by both.

## Runs

All on this machine on 2026-12-20, from the project root, one thread a run, at most two ngspice runs
at once; CPU is the sum of the ngspice runs' user and system time as each command printed it.

| command (python3 benches/duty_det_sweep.py ...) | ngspice CPU |
|---|---|
| threshold --corner C [--temp T]: the seven points above | 115-141 s each, 917 s |
| threshold --corner typical --ph 50 / 100 / 150 | 119 / 134 / 127 s |
| threshold --corner typical / slow --driver pbal | 124 / 178 s |
| threshold --corner typical --step-ps 0.5 | 213 s |
| settle --corner typical / slow / fast | 216 / 237 / 228 s |
| settle --corner typical --near 0.03 | 205 s |
| mismatch --corner typical --seeds 1-12 | 1421 s |
| mismatch --corner slow --seeds 1-12 | 1542 s |

In all 94 CPU-minutes for the commands above. Before them, the same commands on earlier sizings took
23 CPU-minutes (printed), and scratch runs that are not kept (DC-input trip points and per-device
sensitivities by a bisection in ngspice's control loop, 12 steps of +-25 mV; the AC analysis and step
response of the preamplifier's output for the ladder and Cd candidates; the complement inverter of
section 1; the driver's droop of section 3; the first cuts of sections 2 and 3) took roughly 40 more
(estimated from their wall time, not timed run by run).

## 7. The redesign: every gate 20 nm, a decision every reference period

Aim: settle within 0.1 % of duty in at most 2.5 ns after a 12 % step of duty at every corner, so that a
trim change some 0.5 ns after one falling edge of clk_ref is decided right at the next (3.2 ns); every
device l = 20 nm; threshold sigma under the stated mismatch at or below some 0.2 to 0.25 % of duty.
The block's header has the topology, the reason for every size and the measured table; this section is
what failed on the way.

### 7.1 Matching by area at 20 nm: too much gate on the averager

What failed: the first design's matching came from long gates. At 20 nm the same area is fins, and a
fin's gate is fringe-dominated (some 22.6 aF a fin a device at the operating point, scratch AC runs at
typical): a preamplifier pair with a 1.2 mV sigma needs some 1400 fins a side, 32 fF of gate a side (43
fF with its Miller part), which behind R1 = 20 kohm is a 0.6 to 0.9 ns time constant on top of the
ladder's: no settling within 2.5 ns. Neutralising that much gate (cross-coupled capacitors from each
output to the other side's gate) rang. Why: the offset that matching must beat is a DC term, and area is
the costly way to beat it when the gate sits on the signal path. The fix: auto-zero. The preamplifier's
offset is stored on series capacitors (Caza, Cazr) after each decision, while its gates are shorted,
and cancels; the pair is sized for gain and range (150 fins a side as two stacked 75-fin devices), not
for matching, and the ladder is light (C1 5 fF, C2 3 fF). What is left of the mismatch is the
StrongARM's input pair divided by the gain before it, and the switches' charge.

### 7.2 The auto-zero ending on the StrongARM's precharge

What failed: a first cut took az = nand(oa, ob): auto-zero from the decision until the StrongARM's
precharge. The switches then opened in the middle of the precharge's kick into sn and sp, and their own
thresholds set how much of the kick stayed stored: 0.02 to 0.04 mV of trip point per mV of a switch's
threshold (scratch DC-input runs), the largest term of the mismatch after the StrongARM's. The fix: the
phase gate az = not(clk or (oa and ob)), an AOI21 whose clk input ends the auto-zero at clk's rising
edge, ahead of ck and so before the precharge starts; the precharge then couples into sn and sp while
they float and leaves them as they began on both sides. With it the switches' term is below 0.002 mV
per mV.

### 7.3 Switches between the averages and the gates: a slow tail

What failed: an earlier cut switched the stage-1 gates away from a2 and r2 during auto-zero. With C2 4
fF it settled in 2.21 / 2.40 ns (up / down) at slow, 105 C (design-deck runs, 2026-12-22 00:35 UTC),
inside the aim but with no margin, and the tail came from the gate branch, which had to recharge from
a2 and r2 after every auto-zero. The fix: the gates stay fed from a2 and r2 through the gate filter
(Rga, Rgr 80 kohm) in both phases and only their difference is reset, by one device between them (Nsz);
a2 and r2 are never switched. C2 went to 3 fF. C1 4 fF with C2 3 fF settled in 1.50 / 1.55 ns there
but left 75 mV of 5 GHz ripple at a2 at fast (scratch): C1 is 5 fF.

### 7.4 The operating point: the StrongARM balanced, and hi under mismatch

What failed: with the auto-zeroed detector both StrongARM inputs sit at vb at DC, so its evaluating
latch is balanced and the design deck's operating point failed at slow, 0 C until the StrongARM's
outputs were preset with the SR latch (.ic oa = 0, ob = vdd with la = 0, lb = vdd). Under mismatch two
seeds' operating points still failed (slow 105 C seed 1 and fast 0 C seed 5, 2026-12-22 03:30 UTC): the
Newton iterates ran hi away to -3e15 V. The fix: hi is preset with them (vdd, the output inverter's
level for la = 0); both seeds' failing runs then solved (03:40 UTC), and the mismatch runs at slow and
fast were run again from the start with the preset. The benches that hold the block in egal_analog
(dcc, loop) start from an all-zero state (uic) and need no operating point.

### 7.5 Figures of the redesign

From the design deck (schematic, 1 ps largest step, trap), 2026-12-22 01:18 to 01:55 UTC; the threshold
is the crossing duty of in at which hi flips, the mean is the mean of in over vdd there:

| corner, temperature | threshold % | mean % | in rise / fall ps | supply uA | cin fF | cclk fF | hi delay ps | settle up / down ns |
|---|---|---|---|---|---|---|---|---|
| typical 25 C | 50.530 | 50.049 | 16.7 / 13.7 | 50.2 | 1.92 | 0.27 | 167 | 0.87 / 0.90 |
| typical 0 C | 50.501 | 50.048 | 16.0 / 13.4 | 47.7 | 1.93 | 0.27 | 169 | 0.87 / 0.89 |
| typical 105 C | 50.609 | 50.050 | 18.6 / 14.8 | 58.5 | 1.88 | 0.27 | 160 | 0.87 / 0.90 |
| slow 105 C | 50.940 | 50.045 | 26.3 / 19.5 | 42.9 | 1.52 | 0.24 | 216 | 1.21 / 1.24 |
| slow 0 C | 50.758 | 50.058 | 22.7 / 17.7 | 34.2 | 1.58 | 0.23 | 248 | 1.20 / 1.22 |
| fast 0 C | 50.268 | 50.032 | 12.4 / 11.0 | 66.9 | 2.31 | 0.31 | 128 | 0.60 / 0.62 |
| fast 105 C | 50.322 | 50.031 | 14.1 / 12.1 | 80.3 | 2.27 | 0.32 | 124 | 0.60 / 0.63 |

Settling: within 0.1 % of duty after a 12 % step, from the step (0.57 ns after a falling edge of clk,
as the search's trim change comes); with the final duty 0.1 % from the threshold the first decision
after the step (2.63 ns after it) and every one after it were right at all seven points, and at 0.05 %
at typical 25 C and slow 105 C. Against the first design (8.2 to 10.5 ns) the settling is 7 to 14 times
faster; the supply current is 3 to 4.5 times the first design's (12.6 uA at typical), the load on clk
0.23 to 0.32 fF against 0.19 to 0.26 fF (the loop's offset and DAC-step decks take 0.3 fF for it: at
fast it is 0.31 to 0.32 fF, above that by 0.02 fF), the load on in 1.5 to 2.3 fF against 0.8 to 1.35
fF (R1 20 kohm instead of 40).

Mismatch (delvtrand on all 40 devices by the stated rule, numpy default_rng seeds 1-12):

| corner | threshold mean | sigma | worst | mean of in at the threshold: mean | sigma | runs unsettled |
|---|---|---|---|---|---|---|
| typical 25 C | 50.600 % | 0.175 % | 50.978 % | 50.124 % | 0.173 % | 0 |
| slow 105 C | 51.021 % | 0.206 % | 51.461 % | 50.120 % | 0.206 % | 2 |
| fast 0 C (uic start) | 50.331 % | 0.179 % | 50.729 % | 50.085 % | 0.178 % | 3 |

(runs unsettled: bisection runs in which the decision before the last differed from the last.) The
aim of 0.2 to 0.25 % is met at all three corners. Against the first design (0.205 % at typical, 0.220 %
at slow, by seeds; 0.16 % at fast by sensitivities) the sigma is about the same with 20 nm gates and a
decision every period. The fast corner's runs start from the presets alone (uic), because the design
deck's operating point of seed 5 failed there even with the presets of 7.4 and rshunt (NaN in the
Newton iterates, 04:00 UTC); seeds 1-4, 6 and 7 run both ways gave the same thresholds within one
bisection step (0.016 %).

### 7.6 Runs of the redesign

On this machine, 2026-12-22, from the worktree's root, one thread a run, at most two ngspice runs a
command; CPU is the ngspice runs' user and system time as each command printed it.

| command (python3 benches/duty_det_sweep.py ...) | ngspice CPU |
|---|---|
| threshold --corner C [--temp T]: the seven points above | 130-160 s each, 1,028 s |
| threshold --corner typical / fast --temp 0 --ph 50 / 100 / 150 | 127 / 125 / 124 s; 112 / 134 / 147 s |
| threshold --corner typical --step-ps 0.5 | 255 s |
| threshold --corner typical / slow --driver pbal | 136 / 143 s |
| settle --corner C [--temp T]: the seven points above | 194-232 s each, 1,478 s |
| settle --corner typical / slow --near 0.05 | 217 / 223 s |
| mismatch --corner typical --seeds 1-12 | 1,592 s |
| mismatch --corner slow --temp 105 --seeds 1-12 | 1,793 s |
| mismatch --corner fast --temp 0 --seeds 1-12 --start uic | 1,441 s |

Two runs of mismatch at fast 0 C from the operating point stopped on seed 5's failed operating point
(03:24 and 03:42 UTC, before and after hi's preset and rshunt; their CPU was not printed).

Before these, scratch runs of earlier cuts (AC analyses of the preamplifier, DC-input trip points and
per-device sensitivities, step responses; build/scratch of the worktree, not kept) were not timed run by
run.


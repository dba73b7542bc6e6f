# Bench dcc: what failed on the way to it, and where its time goes

Bench dcc (benches/dcc.py, its steps in egal/dccbench.py; in the sign-off configuration, signoff/egal.toml,
since the work of the section "Its counted work after the placement and the reduced deck") judges the duty-cycle corrector: EGAL's own ring
at the band and code of 5.0 GHz through d2s, dcc_trim and the link load, with duty_det on clk_out, the trim
searched by benches/dcc_stepper.sv in d_cosim (dcc_search's search, one decision a reference period with the
auto-zeroed detector, read from duty_hi: the section "One decision a period with the auto-zeroed detector";
every two periods from failure 5 to it, one a period before), ten fixed mismatch seeds, every transistor its own delvtrand (egal.mismatch). The runs below
are scratch runs of the bench's code at typical on this machine, 2026-12-20 and 21, with the first duty_det
(its averages settle within 0.1 % of duty in 8 to 10.5 ns) unless a line says otherwise; from the section on
one decision a period on, the auto-zeroed duty_det (2026-12-22).

## 1. The first decision taken before the detector had settled

**What failed.** Seed 1 ended at trim code 48 with clk_out at 44.3 % (the centre code gave 49.5 %): the
search had kept the MSB on a duty_hi of 1 at 8.4 ns, the detector's latch still in its power-up state.
**Why.** The stepper started its search a number of clk_ref rising edges after time 0, and clk_ref,
from refbuf with every node at 0 V (uic), has an edge before the reference's first: the count ran one
ahead. **Fix.** The stepper starts by time (+start_ps, 6.5 ns), after the d2s's AC coupling and the
detector's averages have settled from the start; its first trial is logged with its time.

## 2. The idac's bias solved with the whole netlist in the deck

**What failed.** With the detector left out of the bench's copy of egal_analog (below), the ring did
not start: itune sat at 10 mV and the d2s output toggled at some 560 MHz. **Why.** The deck that solves
the idac's filtered gate bias for the .ic (its operating point with the code bits low) included the
netlist file, which held the top-level instances too: their supply node was not driven in that deck,
and the operating point came out at pg = 0.615 V instead of 0.398 V (the idac nearly off). **Fix.** The
netlist is written as two files, the subcircuits (NAME_lib.sp, which the bias deck includes alone) and
the instances (NAME_net.sp); egal.mismatch.apply marks its top-level lines (split_top). The first
full runs, whose bias decks held egal_analog with its detector, solved 0.3976 V at typical nominal, as
egal.oscfixture.idac_gate_bias does; their seeds' frequencies are not used here.

## 3. A 5 ps step stopped on the refbuf's inner node

**What failed.** At a 5 ps maximum step (40 a period; the duty there was within 0.014 % of the 4 ps
run's) the trim sweep stopped at 22.6 ns: "timestep too small ... trouble with node xana.xrefbuf.n1",
the node on which bench loop's fast corner stops at 4 ps (docs/notes/loop-fast-step.md). **Fix.** 4 ps,
bench loop's step, and every run that stops with "timestep too small" is made again once at 3 ps.

## 4. Holds of 0.5 ns in the trim sweep

**What failed.** With each code held 0.5 ns and read after 0.15 ns, the sweep gave a step of 1.64 ps at
codes 32 to 33, and duties that went backwards by up to 0.7 % at 31 to 32. **Why.** clk_out settles
within about 1.5 ns of a code change (the switched capacitors' floating plates: blocks/dcc_trim.sp); a
window right after the code's change reads the code before it in part. **Fix.** Each code is held 1.0 ns
and read over its last 0.4 ns. What is left in the step is real: the rising edge of clk_out moves back
by 0.3 to 0.5 ps at the carries of bits 2 and up while the falling edge moves on (the high time, which is
what the search reads, falls at every step), and edges near the reference's edges move by some
+-0.3 ps more (with the reference held low, the pattern of the carries alone remained). Failure 7 below
found most of that pattern to be the 4 ps step's integration error, not the circuit's.

## 5. Decisions read before the detector had settled

**What failed.** With one decision a reference period, seed 8 (its duty 44.3 % at the centre code, 45.8 %
at typical) ended at trim code 15: 53.37 % at slow (duty_high missed) and 51.59 % at typical, where its
duty crosses the threshold near code 20 to 26; every other seed ended within 50.0 to 51.7 %.
**Why.** The stepper changes the code 0.5 ns after clk_ref's falling edge and reads the next decision at
the next falling edge: the detector had 2.7 ns to follow the code's change, against its settling within
0.1 % of duty in 8.2 to 10.5 ns after a 12 % step (blocks/duty_det.sp; some 2 ns a time constant). A trial
16 codes from the one before moves the duty by 3 % (fast) to 8.5 % (slow), so the first decisions were
read on up to a quarter of the step still to come: a seed far from 50 % lost a bit on the way. The logic
itself waits 32 reference periods a decision at its default (dcc_wait = 3), 8 at dcc_wait = 1. **Fix.**
The bench decides every two reference periods (dccbench.STEPPER_WAIT): 5.9 ns after each change, a
residual of some 5 % of the step. Slow again: seed 8 ends at code 20, 50.74 %; all ten within 50.11 to
50.88 %. The price: each seed's transient is 46.7 ns instead of 27 ns.

## 6. The judged frequency read on clk_out's last periods

**What failed.** With one decision a period, seed 2 at typical was judged at 4.9490 GHz, outside the
dcc_freq row (4.95 to 5.05), on a ring that ran at 4.9523 GHz from 2.6 ns to 45 ns (a scratch copy of its
deck run to 45 ns, the rising edges of the d2s output over each reference period: 4.9521 to 4.9525 GHz).
**Why.** The bench read the frequency from clk_out's rising edges over the FINAL_PERIODS after the search,
1.4 ns that start 0.3 ns after the last code change, while the trim is still settling (some 1 ps of edge
shift over that span reads 0.07 % of frequency). **Fix.** The clock at which a seed is judged is the
ring's: the rising edges of the d2s output (egal_analog's clk, ahead of the trim) over the search's last
reference period and the periods after it.

## 7. The trim step read at the seeds' 4 ps step

**What failed.** In the first run of this design after the idac's new port (failure 9; `signoff sim
signoff/dcc.toml dcc --corner typical`, 2026-12-21 21:00 to 21:28 UTC) the nominal sweep's largest step read
1.35 ps (codes 30 to 31) and the seeds' last two trials 0.28 to 0.65 ps; a later run read 0.94 ps on seed 4. A
scratch sweep of the same deck at a 1 ps step, each code held 1.2 ns and read from 0.4 ns on, read 0.31 to
0.41 ps at every step of the range, 0.407 ps the largest (codes 1 to 2, rising edge; schematic, typical,
2026-12-21 21:21 to 21:33 UTC). **Why.** At 4 ps the rising edge of clk_out (dcc_trim's RC ramp, sliced)
carries an integration error that moves with the edge's phase against the time grid: on a fixed code its delay
from the d2s output scattered by 0.38 ps rms from edge to edge, against 0.083 / 0.056 / 0.026 ps at a 3 / 2 /
1 ps step (the sweep deck's first 3.6 ns, code 0, scratch runs, 21:16 UTC); the falling edge's by 0.085 ps.
With one or two edges read a code, the sweep's steps were that scatter. In the seeds' transients it is worse:
in seed 4's search at typical (a scratch copy of its deck, 22:03 UTC) the rising edge's delay drifted by up to
0.15 ps a nanosecond within trials of constant code and jumped by 0.3 to 0.6 ps at the reference's edges, the
same with the stepper replaced by PWL drivers playing its codes (so not d_cosim's events); the same deck at 1
ps held each trial within 0.05 ps and gave the seed's last step (codes 38 to 37) as 0.35 ps on either edge,
where the 4 ps run's trial means gave 0.94. In the 1 ps sweep every edge of every code was within 0.05 ps of
its settled delay 0.3 ns after the code's change (the worst, at the carry into code 32, 0.375 ps off at 0.2
ns). At slow the carries settle longer: in a 1 ps sweep of codes 0 to 16 and 28 to 36 held 1.2 ns each (23:35
UTC), 0.3 ns after the change the carry into 32 was 0.225 ps off, into 16 0.108, into 4 0.056, and at 0.6 ns
the carry into 32 still 0.111 (its rising edge crept on to some 0.9 ns); code 0's rising delay crept by 0.11
ps from 2.6 to 3.4 ns after the start (23:27 UTC), so that the sweep's first step at slow read 0.837 ps where
the settled one is 0.79. **Fix.** The sweep runs at 1.5 ps (SWEEP_TSTEPS). With each code held 0.55 ns and
read from 0.3 ns after its change its largest step at typical was 0.421 ps on the full deck, each step within
0.08 ps of the 1 ps sweep's (scratch, 21:37 UTC; at 2 ps: 0.533, steps up to 0.18 ps off), and 0.440 ps on the
reduced deck (below). Each code is now read over 0.25 ns from 0.3 ns after its change, from 0.45 ns after a
carry into bit 2 or 3, 0.6 ns into bit 4 and 0.95 ns into bit 5 (sweep_skip), and the first change is at 4.0
ns: 4 ns longer, some 11 % more work. In the bench's runs of the section "Its counted work after the placement and the reduced deck" the largest step read 0.436 ps
at typical (codes 9 to 10) and 0.776 ps at slow (codes 0 to 1), and at slow each rising step of codes 1 to 16
and 28 to 36 lay within 0.065 ps of the 1 ps sweep's settled ones. trim_step is the nominal sweep's over the
whole range; the seeds' one-code steps are not read, since a seed's 4 ps run cannot give one. Reading them
right costs a run of each seed at the sweep's step: seed 4 at 1.5 ps with codes 38, 37, 38 held 1.5, 0.55 and
0.55 ns gave 0.38 / 0.36 ps and 0.33 / 0.34 ps (rising / falling; 22:14 UTC) for 9.95 reference CPU-s, some
100 a corner, which the bench's cost did not hold then (the section "Its counted work after the placement and the reduced deck"; the
bench has read them since, each seed's step run). The 4 ps step's error in what the bench
does judge: seed 4's duty after the trim read 50.58 % at 4 ps and 50.49 % at 1 ps, its duty at the centre code
51.99 and 52.24 %, its frequency 4.9990 and 5.0047 GHz (trap integration reads a ring low at a larger step),
the same decisions and code.

## 8. A seed placed by its idac's current, and its frequency read too early

**What failed.** In an outside run a seed with 7 % less idac current than nominal was judged at 4.9375 GHz at
slow, 0 C, outside the dcc_freq row; in this design's run of failure 7 the seeds were judged at 4.9562 to
4.9969 GHz. **Why.** A seed's first run started at the code at which the nominal idac gives the seed's
current, which holds the idac's share of its error only (not the ring's mismatch, nor the 20 to 25 MHz by
which this deck's loads slow the ring against bench dco's fixture, where the 5.0 GHz code is found); a run
went on anywhere within the row's window, and a second run was not checked at all. The frequency was read
over 1.0 to 2.6 ns, while the d2s's self-biased inputs settle from vdd/2, which pulls the ring: seed 1 at
typical ran 4.9868 GHz over 0.6 to 2.2 ns, 4.9768 over 3.8 to 5.4 ns and 4.9763 to 4.9779 GHz over every
1.6 ns from there to 45 ns (a scratch copy of its reduced deck, 21:48 UTC). **Fix.** Each seed is placed by
its measured frequency before its search (egal.dccbench.run_seed): every run halts at 5.2 ns, before the
search's first code change (the first decision, 5.7 ns at the earliest), and reads the ring's frequency over
3.6 to 5.2 ns; a run within 20 MHz of 5.0 GHz goes on to the search, any other ends there and the next
starts at the code that the measured gain gives (the nominal one from bench dco's fixture, then the seed's
own from its two runs), at most four runs, else the bench fails. The first run's code: the nominal 5.0 GHz
code moved by the idac's share, then by the median move that placed the seeds before it (for the first
seed, by the nominal sweep's own frequency). In the bench's runs of the section "Its counted work after the placement and the reduced deck" the seeds were placed
at 4.9804 to 5.0143 GHz at typical and judged -0.2 to +0.5 MHz from that (slow: 4.9827 to 5.0125, judged
+1.2 to +2.4 MHz from it; fast: 4.9849 to 5.0161, judged -0.3 to +0.3 MHz from it); one seed of ten needed a second run at each corner.

## 9. The idac's new port

**What failed.** `make dcc` failed at every corner: "Too few parameters for subcircuit type idac"
(instances xxbias, xxcur0, xxcur1). **Why.** The idac gained its port bias_fast (after code0) after bench
dcc's last run, and the bench's idac bias deck was not run again; the transient decks take egal_analog, whose
port bias_fast the bench ties to 0. **Fix.** The bias deck's instances tie bias_fast to 0 too, as every
running deck does (the fast-start switch off).

## The reduced deck

The bench's decks hold what bench dcc judges (the corrector's path and the frequency at which it is judged),
and where a part does something in the run that fewer devices do EQUIVALENTLY for that, the bench's own
copies of egal_analog and the dco (never the blocks) hold the fewer (egal/dccbench.py, "the reduced deck";
REDUCE). In every transient the DAC code, the band code and bias_fast are DC levels, so:

- The idac's eleven legs never switch. They become two: the legs that are on at the run's code as one switch
  and one mirror, the legs that are off as one switch (gate at vdd) and one mirror with their bleeds
  (merged_idac): the same fins, junctions and wire loads on iout and pg as the block's, at the current
  density of the legs they stand for. A first merge into one mirror of all 4,023 fins carried the current
  at 0.40 V but its output conductance was 6 % higher (the off legs' fins conducted): 0.08 % more current
  than the full idac at 0.34 and 0.46 V (a scratch fit, nominal, code 427, typical, 21:36 UTC); the two
  pairs agree within 0.0003 % over 0.34 to 0.46 V in every fit of the bench's runs at the three corners
  (the section "Its counted work after the placement and the reduced deck"; fitted offsets -0.72 to +0.42 mV). The on-mirror's threshold offset is fitted to the full
  idac's current at the run's code (fit_merged: two .op decks of a few hundred transistors, some 0.6
  reference CPU-s, their operating point started at the bias): the seed's draws on every leg are in that
  current, and every other transistor keeps its own draw (the draws are made on the full netlist, then the
  deck is reduced). The fast-start inverter goes (bias_fast at 0 holds fsn at vdd; Nsf's gate is on vdd). 47
  transistors become 7.
- The divider's second stage only loaded the first, which is the d2s output's real next stage and stays:
  the second stage and the wire loads only it joins go (11 transistors).
- On each ring node pair the dco_band units that are off at the run's band become one instance of their
  summed units (merge_off_bands), of the draws of the largest of them: dco_band is per unit exactly that
  (its own header), and an off unit loads the ring node with its switch's drain junction and overlap only;
  the draws of off switches move their nanoamperes of leakage into the bled internal node. At band 4: 12
  transistors fewer.

The kit cells were looked at too: in a seed's run every one of them switches (the trim bits at their trials,
duty_hi's cell at the decisions, clk_ref's and the link's every period), so none is left out or merged.

The bench fails where a condition of this does not hold: the merged idac fitted at another code than the
deck runs, the band loads merged for another band (both checked where the deck is written), the merged
current more than 0.02 % (MERGE_TOL, 0.7 LSB) from the full idac's anywhere over 0.34 to 0.46 V, itune
outside that span in a run (it ran 0.385 to 0.401 V at the three corners). A seed's deck: 242 transistors
full, 191 with the idac and the second stage reduced, 179 with the band loads too (band 4, typical; 185 at
fast's band 9).

**Against the full deck** (benches/dcc_reduce_check.py: one seed at one band and code on both decks, the
same search, no placement; schematic, typical):

| deck, step (seed 1, band 4) | code | decisions, trim | duty after trim | trials' duties (codes 32 48 40 36 34 35) | frequency placed / judged |
|---|---|---|---|---|---|
| full, 1.5 ps | 499 | 100010, 34 | 50.261 % | 50.978 45.675 48.295 49.629 50.264 49.919 % | 5.00569 / 5.00571 GHz |
| reduced, 1.5 ps | 499 | 100010, 34 | 50.272 % | 50.979 45.674 48.297 49.629 50.262 49.919 % | 5.00629 / 5.00622 GHz |
| full, 4 ps | 499 | 100010, 34 | 50.472 % | 51.081 45.924 48.275 49.443 49.947 49.742 % | 5.00048 / 5.00064 GHz |
| reduced, 4 ps | 499 | 100011, 35 | 50.105 % | 51.210 45.339 48.291 49.826 49.998 50.018 % | 5.00104 / 5.00113 GHz |
| full, 4 ps (no band merge then) | 477 | 100011, 35 | 49.934 % | | 4.98239 / 4.97610 GHz |
| reduced, 4 ps (no band merge then) | 477 | 100011, 35 | 49.882 % | | 4.98281 / 4.97664 GHz |

(benches/dcc_reduce_check.py, 2026-12-21: code 477 at 21:41 UTC, code 499 at 4 ps at 22:48 UTC, at 1.5 ps
(`--tstep-ps 1.5`) at 22:55 to 23:08 UTC; the placement window of code 477's runs was then 1.0 to 2.4 ns.) At
1.5 ps, where the integration's error is small (failure 7), the reduced deck takes the same decisions to the
same code, its duties lie within 0.011 % of the full deck's, and its ring runs 0.5 to 0.6 MHz faster (0.01 %,
0.6 of a DAC code, which the placement takes up). At the bench's 4 ps the two decks differ by the step's own
spread: the trials' duties by -0.58 to +0.38 %, and at code 499 the last trial, code 35, whose duty lies
within 0.1 % of 50 % (49.92 % at 1.5 ps), was decided the other way (final code 34 against 35); the full deck
itself reads its trials' duties at 4 ps 0.02 to 0.32 % off its 1.5 ps ones. The nominal trim sweep (1.5 ps,
the whole range) on both decks: each code's rising delay within -0.06 to +0.08 ps, falling within -0.03 to
+0.04 ps, duty within -0.06 to +0.02 %, each step within 0.12 ps, the largest 0.440 ps (reduced, codes 10 to
11) against 0.421 (full, codes 15 to 16), the ring 4.9804 against 4.9797 GHz (the bench's sweep of 22:42 UTC
against the scratch sweep of failure 7). The reduced deck's counted work: 77 against 105 reference CPU-s a
seed at 4 ps, 163 against 220 at 1.5 ps.

## Where its time goes

Measured with the work ledger ($EGAL_WORK_LEDGER, egal/work.py: ngspice's own counts, in reference
CPU-s) on `signoff sim signoff/dcc.toml dcc --corner slow` of this design (2026-12-21, 03:00 UTC, beside
four other benches; 1,014 CPU-s of ngspice and Icarus by the bench's own count):

| part | runs | transistors | time points | reference CPU-s |
|---|---|---|---|---|
| 5.0 GHz band and code (bench dco's fixture, two runs) | 2 | 116 | 8,589 | 32.8 |
| the idac's bias, one .op a netlist | 11 | 44 to 132 | 0 | 1.7 |
| trim sweep, 64 codes of 0.7 ns | 1 | 239 | 12,339 | 101.7 |
| ten seeds, 46.7 ns each at two periods a decision | 10 | 239 | 116,850 | 966.5 |
| the bench | 24 | | | 1,102.7 (18.4 minutes) |

With one decision a period (the failure above) a seed cost 47 to 62 ref-CPU-s (27 ns) and the corner
11.7 minutes. At fast every run at 4 ps stopped with "timestep too small" and ran again at 3 ps, so
fast starts at 3 ps (SMALL_STEP_CORNERS, as bench loop does). A seed is 239 transistors for some 44,000
Newton iterations: the ring, its idac and band switches (92), the corrector (49), the d2s (16), the
divider's first two stages (22), the reference buffer (4) and the kit cells (56: the trim's six BUFx2 from
the logic, the detector's and clk_ref's input cells, the link's INVx4). ngspice evaluates every device in
every iteration, so a static transistor costs what a switching one does.

The three corners (`signoff sim signoff/dcc.toml dcc --corner C` of copies of this design, 2026-12-21,
03:00 to 03:30 UTC): 18.4 / 19.8 / 25.2 reference CPU-minutes at slow / typical / fast, 63.4 in all (fast
at 3 ps; one of its seeds ran twice, its frequency outside the window at the first code).

**Against the aim.** The aim was a tenth of bench loop's work a corner for the ten seeds: bench loop costs
22.4 / 24.2 / 29.0 reference CPU-minutes at slow / typical / fast, so some 2.4 minutes; bench dcc costs
some 18 to 25, about ten times that. The floor is set by the detector: six decisions a search, each
some 6 ns after its code's change, on a 239-transistor deck. A detector that settles within 0.1 % in
some 2.5 ns (a time constant near 0.5 ns against some 2 ns now). Where the 2 ns lies (a scratch AC
analysis of duty_det alone at typical, in at vdd/2, clk high, 2026-12-21): from in, -3 dB at 161 MHz
at a1 and 132 MHz at a2 (R1 C1 alone would be 400 MHz: a1 also charges a2, which carries the
preamplifier's gate and its Miller part), and 82 MHz at the preamplifier's differential output (gain
8.5): its 100 kohm loads into Cd and the StrongARM's 24-fin, 200 nm input gates add the slowest pole
of the three. A faster detector has to move both: the ladder's resistors, and the preamplifier's
load against the gain that divides the StrongARM's offset. A first trial of one, not in the project
(R1 20 kohm and a lighter ladder, two gain stages with small capacitors cross-coupled from each
output to the other side's gate, its sizing reasons not yet written), settled within 0.1 % after a
12 % step in 2.4 / 3.0 ns (up / down) at typical in the design deck's settle sweep, against 8.8 /
10.3 ns, with its threshold at 50.44 % of crossing duty, and decided a 5 % step that ends 0.05 %
from its threshold right from a lead of 4.0 / 4.2 ns on (scratch runs of benches/duty_det_sweep.py,
2026-12-21, 05:00 UTC; its mismatch and its other corners not run) would allow a decision a period and a 27 ns seed; the deck's kit cells and the
idac's static legs are the rest. Even so the ten seeds at three corners (some 35 minutes) do not fit
beside the rest of the CI run (140.6 reference CPU-minutes without bench dcc in the clean-clone CI run of this design: bench loop 75.6, bench flow and its fault some 33 (their CPU scaled by the reference's speed), bench dco and its faults 14.1, bench model's and its fault's ngspice 9.5, the rest, the model's Python, Icarus and pytest, some 8) under the gate of 150:
so bench dcc is out of the sign-off run (signoff/dcc.toml, `make dcc`) and its rows are on
signoff/pending. (Since then bench dcc is in the sign-off configuration, signoff/egal.toml: the last
section.)

## Its cost against the CI gate: three attempts

The aim of a tenth of bench loop's work a corner was missed by some ten times with the first design
(above). What bench dcc would need to enter the sign-off run: its three corners beside the rest of the
run (138.2 reference CPU-minutes in the clean-clone CI run of 89abeae: bench loop 75.6, the flow and its
fault some 33, bench dco and its faults 14.1, bench model's ngspice 9.5, the rest some 8) within .ci/run's
gate of 150, so at most some 10 reference CPU-minutes for the three corners.

1. **The first design** (duty_det settling in 8 to 10.5 ns, a decision every two reference periods,
   46.7 ns a seed; 2026-12-21, 03:00 to 03:30 UTC): 18.4 / 19.8 / 25.2 reference CPU-minutes at slow /
   typical / fast, 63.4 in all.
2. **A faster detector and a decision every period.** A draft of a faster duty_det (two gain stages with
   neutralisation, R1 20 kohm: settling within 0.1 % after a 12 % step in some 2.4 to 3.0 ns at typical in
   its design deck; its header comment, its mismatch and its other corners were still being worked on, so
   it is not in the project) in copies of this tree, with the stepper's first trial at the first falling
   edge of the reference (2.5 ns; the centre code is in place from time 0) and one decision a period:
   23.5 ns a seed, 54 reference CPU-s (6,004 time points, 241 transistors), and 11.44 / 10.62 / 14.51
   reference CPU-minutes at typical / slow / fast, 36.6 in all (`signoff sim signoff/dcc.toml dcc --corner C`
   with $EGAL_WORK_LEDGER, 2026-12-21 06:45 to 07:30 UTC). Every row was met at slow and fast (duty 49.77
   to 51.31 % and 49.69 to 50.56 %, step 0.95 and 1.06 ps, judged at 4.9561 and 4.9529 GHz); at typical
   duty 49.64 to 50.48 % and step 1.45 ps, and seed 2 judged at 4.9490 GHz, the run that found failure 6
   (the ring ran at 4.9523 GHz). The bench as committed keeps two periods a decision and the start at
   2.8 ns, which the slower detector of the project needs (failure 5).
3. **A longer time step** (seed 1's deck at typical, 2026-12-21 06:50 UTC, scratch): at 6 ps the
   transient stopped at 8.48 ns ("timestep too small", node clk_ref), at 8 ps at 2.08 ns, with some 11
   Newton iterations a point against 4 at 4 ps; at 5 ps the trim sweep had stopped on the refbuf's inner
   node (failure 3). Every deck of the bench is bound by its maximum step (50 points a 5 GHz period, as
   bench loop), so the step was the one lever on the time points left.

**The floor.** A seed must hold six decisions of the detector, which decides once a reference period
(3.2 ns), after the ring and the d2s have started and the detector has settled on the centre code: some
22 ns, at 50 points a period on 241 transistors, about 54 reference CPU-s; with the nominal sweep of the
64 codes (some 110) and the 5 GHz band and code (some 34), 11 minutes a corner, 14.5 at fast (3 ps).
Some 36 minutes for the three corners against the 10 that fit: the rest of the run would have to give up
some 26 reference CPU-minutes, more than the flow's whole cost. So bench dcc stays out of the sign-off
run (signoff/dcc.toml, `make dcc`), its rows stay on signoff/pending with its own runs' figures, and
the bench is run by hand on every change of the corrector's path. The flow's cost fell by some 590 CPU-s
in the same day's work (the note "Flow: a run costs some 20 CPU-minutes, and what it took"): that is margin
under the gate for the run as it is, some 10 reference CPU-minutes, not room for bench dcc. (Bench dcc has
since entered the sign-off configuration with the cost of the section "Its counted work after the placement and the reduced deck".)

## Its counted work after the placement and the reduced deck

Bench dcc is in the sign-off configuration (signoff/egal.toml; `make dcc` runs it at typical) and its five
rows are off signoff/pending. Its counted work, from the work ledger ($EGAL_WORK_LEDGER, egal/work.py:
ngspice's own counts, in reference CPU-s) of `signoff sim ... dcc --corner C -j 1` on this machine beside
other benches. Before: the bench with only the idac's port mended (failure 9), `signoff sim signoff/dcc.toml
dcc --corner typical -j 1`, 2026-12-21 21:00 to 21:28 UTC. After: this design, `signoff sim signoff/egal.toml
dcc --corner C -j 1`, typical and slow 23:43 to 00:00 UTC, fast 00:00 to 00:28 UTC; one decision every
two reference periods (the detector as committed, failure 5).

| part | before, typical | after, typical | after, slow | after, fast |
|---|---|---|---|---|
| 5.0 GHz band and code (bench dco's fixture, two runs, 119 transistors) | 34.7 | 34.7 | 33.7 | 48.3 |
| the idac's bias, .op (11 runs) | 2.6 | 2.6 | 2.2 | 3.0 |
| the merged idac's fits, .op (24 runs) | - | 7.3 | 6.7 | 7.5 |
| trim sweep (4 ps, 242 transistors, 12,340 points; after: 1.5 ps, 179 and 28,308) | 110.6 | 149.0 | 143.5 | 158.6 |
| a seed (242 transistors, 11,686 points; after: 179 and 11,683) | 105.0 to 106.0 | 77.0 to 77.6 | 71.4 to 73.3 | 101.2 to 102.6 |
| a placement run that ended at 5.2 ns (one seed of ten, seed 5) | - | 8.8 | 8.2 | 11.6 |
| ten seeds | 1,052.0 | 782.3 | 732.2 | 1,031.0 |
| the bench | 1,202.0 (20.0 minutes) | 976.1 (16.3 minutes) | 918.1 (15.3 minutes) | 1,248.3 (20.8 minutes) |

(fast runs its seeds at 3 ps, SMALL_STEP_CORNERS, and its band 9 leaves 185 transistors a seed.) A seed
costs 27 % less (the reduced deck); the sweep costs 35 % more (1.5 ps for a right trim_step, failure 7). All
three corners with the present pace: 16.3 + 15.3 + 20.8 = 52.4 reference CPU-minutes, against 63.4
for the first design (the table of "Where its time goes").

**With one decision a period** (the pace STEPPER_MODES["one period"], ready for a detector that settles in some
2.5 ns): a scratch copy of this design with only the pace changed, run with the present detector, whose
decisions at that pace are not to be trusted (failure 5: here one seed ended at 48.8 %), so only its work is
a figure: 599.3 reference CPU-s at typical (10.0 minutes; 39.4 to 39.8 a seed of 5,999 points; the sweep,
band and code and the .op decks as above; 2026-12-22 00:00 to 00:14 UTC). Scaled by the two-period runs'
parts, slow some 9.4 and fast some 12.5 minutes: some 32 for the three corners (an estimate
from those counts, not run), against the aim of 25. What is left at typical: the seeds, some 68 % (ten transients of
some 23 ns at 50 points a period on 179 transistors), the sweep some 25 %, the band and code some 6 %.
Further cuts, not made: the 5.0 GHz band found by a search over a few bands instead of all sixteen (some 20
reference CPU-s a corner); the sweep at 2 ps (some 30; its steps then up to 0.18 ps off); reading the seeds'
own one-code steps right would add some 100 a corner (failure 7).

**Against the CI gate.** The clean-clone CI run of 6fa0ac4 counted 137.3 reference CPU-minutes of work
without bench dcc, against .ci/run's gate of 150. Bench dcc's three corners add 52.4 minutes at the
present pace and some 32 at one decision a period: the sign-off run with bench dcc in it is above the
gate by some 40 (19) minutes unless that much is saved elsewhere. The wall time of a corner here:
17.5 / 16.9 / 25.7 minutes at typical / slow / fast (the bench's own count), which the [[bench]]'s
minutes = 60 holds on a machine 1.7 times slower.

## One decision a period with the auto-zeroed detector

duty_det is now the auto-zeroed detector (blocks/duty_det.sp: 40 transistors, every gate 20 nm; its averages
settle within 0.1 % of duty 0.60 to 1.24 ns after a 12 % step of duty that comes 0.57 ns after clk's falling
edge, at every corner and both temperature ends). The bench decides once a reference period
(egal.dccbench.STEPPER_MODE "one period"): the stepper changes the code 0.5 ns after a falling edge of clk_ref
and reads the decision of the next one, 2.7 ns after the change. The first trial is the centre code, in place
from time 0; the detector's first decision after the start (2.0 ns) has no offset stored yet, its first
auto-zero follows, and its first compare phase ends on the falling edge at 5.2 ns: the first decision the
search reads. So a seed's transient is 23.5 ns (46.7 ns at two periods a decision). The runs below are
`signoff sim signoff/egal.toml dcc --corner C -j 1 --out build/signoff/NAME` with $EGAL_WORK_LEDGER set to a
fresh ledger per corner, on this machine beside other benches, 2026-12-22 (UTC); schematic.

**The start.** The new block started in the bench's deck as it was: the bench runs every transient from uic
(no operating point) with the detector's a1, a2, r1, r2 at vdd/2 (MID_NODES), the state from which the block's
own design deck found the first decision right. No seed's run stopped, and the stepper's first decision came
at 5.2 ns in each.

**Each decision read on a settled average.** Every seed's run checks every decision that the stepper read
(decision_checks): from the record, the falling edge of clk_ref (the detector's clk, on egal_analog's pin) on
which the detector decided must come at least 2.19 ns after the trial's code reached the trim pins (the code's
vdd/2 crossings on trim0..5): clk_out settles within 0.95 ns of a change (the carry into bit 5 at slow, failure
7) and the detector within 1.24 ns of a step of its input. The first trial's lead counts from the stepper's
first trial (2.5 ns). In the runs below the least lead was 2.632 ns at typical, 2.614 at slow and 2.644 at
fast (the code reaches the pins some 0.07 ns after the stepper sets it). The same seed searched at two periods
a decision (a lead of 5.83 ns) took the same decisions to the same code: seed 1 at typical (band 4, DAC code
496): 100010, code 34, duty after the trim 50.091 % against 50.089 %, the trials' duties within 0.18 % of the
one-period run's (scratch, 2026-12-22 03:46 to 03:47 UTC); seed 5 at slow (band 1, code 269, its centre code
at 55.5 %, the furthest from 50 % of the ten): 101010, code 42, 50.561 % against 50.577 %, the trials' duties
within 0.17 % at the centre code and 0.05 % at the others (04:01 to 04:02 UTC).

## 10. The detector's average at the decision as a settling check

**What failed.** A first cut of the check also read the detector's average v(a2) - v(r2), its mean over whole
periods of clk_out, over the 0.4 ns before each decision and over the 0.4 ns before that, and took their
difference as the average's drift at the decision: 0.14 to 0.27 % of duty at most a seed at typical, up to
0.36 % at slow, of either sign on trials of small steps (the bench's runs of commit 4d414c6,
typical and slow 03:27 to 03:44 UTC). **Why.** At the seeds' 4 ps step clk_out's rising edge carries some 0.38
ps rms of integration error (failure 7), 0.19 % of duty on a single period: over two periods the averager
follows it. Only the first, 16-code trial at slow drifted steadily with its step (-0.30 to +0.36 %, each with
the step's sign), and those decisions were taken with 5 to 7.6 % of duty to spare. **Fix.** The check is the
lead from the record, as above, and the two-period comparison shows the decisions the same; the bench records
the average at each decision (dcc_seeds.csv, det_level_pct: for the record), not its drift.

## 11. Its counted work against 25 reference CPU-minutes

**What failed.** The aim was at most 25 reference CPU-minutes for the three corners with every row met and
every check kept; the bench now takes 11.71 + 11.00 + 12.99 = 35.70 at typical / slow / fast, every
row met at each (below), so the aim is missed by some 10.7 reference CPU-minutes. Before this work: 52.4
for the three corners (16.3 + 15.3 + 20.8, the section "Its counted work after the placement and the reduced
deck": two periods a decision, the first detector, before the seeds' step runs and the band search).

Counted work (reference CPU-s) by part, from each run's work ledger (egal/work.py: Newton iterations times
BSIM-CMG transistors):

| part | one period, whole detector: typical | slow | now: typical | slow | fast |
|---|---|---|---|---|---|
| 5.0 GHz band search and code (bench dco's fixture, 3 runs, 119 transistors) | 9.2 | 12.7 | 9.2 | 12.7 | 21.3 |
| the idac's bias, .op (11 runs) and the merged idac's fits, .op (24 runs) | 9.9 | 8.9 | 9.9 | 8.9 | 10.5 |
| trim sweep (1.5 ps, 28,310 points; 194 transistors, now 154) | 160.8 | 153.5 | 127.6 | 121.9 | 136.6 |
| a seed's search (4 ps, 23.5 ns, some 6,000 points, 194 transistors) | 42.4 to 43.0 | 39.7 to 40.5 | 42.4 to 43.0 | 39.7 to 40.5 | 46.6 to 47.1 |
| a placement run that ended at 5.2 ns (seed 5 at each corner) | 9.5 | 8.8 | 9.5 | 8.8 | 10.4 |
| ten seeds' searches (11 runs) | 435.7 | 409.7 | 435.7 | 409.7 | 479.3 |
| a seed's step run (1.5 ps, 3.65 ns, 2,481 points; 194 transistors, now 154) | 14.0 to 21.5 | 13.4 to 13.5 | 11.1 to 17.1 | 10.7 | 11.9 to 18.3 |
| ten step runs | 151.4 | 134.4 | 120.1 | 106.7 | 131.6 |
| the bench | 767.0 (12.78 min) | 719.2 (11.99) | 702.5 (11.71) | 659.8 (11.00) | 779.4 (12.99) |

(One period, whole detector: commit 4d414c6, typical 03:27 to 03:44 UTC, slow 03:29 to 03:44. Now: commit
ffca626, typical and slow 03:48 to 04:01 UTC, fast 04:01 to 04:14 UTC (at fast's band 9 a search's deck holds 200 transistors, the sweep's and the step runs' 160). The seeds' searches and decisions are the same
in both commits; the step runs at slow 0.64 / 0.65 ps at most, the sweep's step 0.768 / 0.773 ps.)

The rows in those runs (commit ffca626; schematic):

| corner | band, code | duty after trim (duty_low, duty_high) | trim_step: sweep / seeds' own | dcc_freq (furthest) | final codes | least lead | wall |
|---|---|---|---|---|---|---|---|
| typical | 4, 427 | 49.683 to 50.546 % | 0.442 / 0.375 ps | 4.9810 GHz | 24 to 43 | 2.632 ns | 12.6 min |
| slow | 1, 214 | 49.687 to 50.819 % | 0.773 / 0.647 ps | 4.9852 GHz | 26 to 42 | 2.614 ns | 12.1 min |
| fast | 9, 439 | 49.850 to 50.381 % | 0.324 / 0.259 ps | 4.9820 GHz | 23 to 47 | 2.644 ns | 13.3 min |

dcc_samples 10 at each; one seed of ten (seed 5) needed a second placement run at each corner; no sweep, seed
or step run stopped with "timestep too small" (at fast bench dco's fixture, in the band search and the code's
two points, stopped so on the idac's node sr and ran again at its finer step, as egal.tuning does). Against the bench's runs of the section "Its counted work after the placement and
the reduced deck" (two periods a decision, the first detector): 16.3 / 15.3 / 20.8 reference CPU-minutes then
(52.4), 11.71 / 11.00 / 12.99 now (35.70, 32 % less), with each seed's own step read now (some 11 to 18
reference CPU-s a seed) and the band found by a search; at slow the duty after the trim lay within 50.11 to
50.88 % at two periods a decision with the first detector (failure 5's run) and within 49.69 to 50.82 % now.

**What was done.** (1) One decision a period: a seed's search 23.5 ns instead of 46.7, some 42.6 reference
CPU-s against 77 at typical. (2) The trim sweep and the seeds' step runs drive the trim from PWL sources, so
the detector decides nothing in them: their decks hold its RC network as drawn and none of its 40 transistors
(egal.dccbench.det_load_library; on clk_out the detector is R1 into the averager, no gate; the preamplifier's
gate behind Rga's 80 kohm as 6 fF, its clock load as 0.27 fF, hi held low). Against the whole detector in the
same sweep at typical (the bench's sweep of 4d414c6 against a scratch sweep, 03:44 to 03:46 UTC): every code's
delays within -0.010 to +0.011 ps, duty within 0.010 %, every step within 0.009 ps, the largest 0.4418 against
0.4426 ps at the same codes (9 to 10). That took 21 % off the sweep and the step runs, some 60 to 65 reference
CPU-s a corner.

**Why it is still over.** At typical the ten searches are 62 % of the bench, the sweep 18 %, the step runs 17 %.
A search is 23.5 ns at the 4 ps step on 194 transistors at some 4 Newton iterations a point: the six decisions
take six reference periods after the first decision's 5.2 ns, and the 1.8 ns after the search read the duty
after the trim over six periods. The ten searches alone at the three corners are some 22 reference
CPU-minutes, so 25 cannot be met by cutting the sweep and the step runs. What was tried and not taken:
- Newton tolerances: 12 ns of a seed's deck (the old detector, 4 ps, scratch, 03:25 to 03:26 UTC) took 12,156
  iterations at the bench's options, 11,955 with abstol 1e-9, 12,045 with vntol 1e-5, 11,608 with abstol 1e-9
  and vntol 1e-4: at most 4.5 % fewer, for a looser solution; not taken.
- A larger step for the searches: seed 1 at typical (band 4, DAC code 496, one period) at a 6 ps step ran
  through with 4,056 points and 4.53 Newton iterations a point, 32.8 reference CPU-s against 42.6 at 4 ps,
  and took the same decisions to the same code (100010, 34), but its duty after the trim read 50.246 % against
  50.089 % at 4 ps, its trials' duties 0.04 to 0.41 % off the 4 ps run's, and its judged frequency 4.9905 GHz
  against 4.9981 (trap integration reads a ring low at a larger step; scratch, 04:02 to 04:03 UTC): not
  equivalent, not taken.
- The start: the first decision the search may read is the detector's second (its first auto-zero follows its
  first decision); a reference that started with a falling edge would bring it to 3.6 ns, before the d2s's
  inputs have settled (3.6 ns, CHECK_S) and before the seed is placed: not equivalent, not taken.
What would meet it, not done here: a larger time step for the searches shown equivalent at every corner (the
step's own error on a decision near the threshold is what the table of the section "The reduced deck" shows
at 4 ps), or fewer transistors in the search's deck (its kit cells are 56 of the 194, the trim's six BUFx2 36 of
them, each switching only at its trials; they are the logic's drivers and stay).

## 12. Cheaper where it is equivalent: the divider's clock input, the input cells, and slow's steps

After section 11 the whole CI run was estimated at some 153 reference CPU-minutes against the gate of 150
(the last CI run's other work with this bench's 35.70 and bench loop's new detector), so more work had to
go where it was shown equivalent.

**What was done.** (1) The reduced deck holds the divider's clock input in place of its first stage
(reduce_library: FIRST_STAGE left out with SECOND_STAGE, DIV_CLK_F = 0.09 fF on clk for the four 1-fin
gates that clk drives in blocks/tspc_div2.sp): the divider is not on the corrector's path, and its clock
input is some 0.09 fF of the clk node's 1.0 fF of wire and dcc_trim's input; 11 transistors a deck. (2) The
decks with the trim on PWL sources (the sweep and the step runs) leave the logic's input cells out
(without_input_cells): no logic reads duty_hi or clk_ref there, the detector there is its RC network with hi
held, and clk_ref reaches clk_out through nothing (the supplies are ideal); 12 transistors a deck. (3) The
slow corner runs at its own steps (CORNER_TSTEPS): the seeds' searches at 5 ps (4 ps on "timestep too
small"), the sweep and the step runs at 2 ps (1.5 ps). At slow clk_out's edges are the slowest (26 / 20 ps
20-80 % against 17 / 14 ps at typical, blocks/duty_det.sp's header), so 5 ps there holds more steps an edge
than 4 ps at typical.

**What failed on the way (failure 12).** The same coarser steps at every corner (a scratch copy with TSTEP 5
ps and SWEEP_TSTEPS 2 / 1.5 ps, `signoff sim signoff/egal.toml dcc --corner C -j 2`, 04:31 to 04:45 UTC):
30.41 reference CPU-minutes for the three corners, but not equivalent at typical and fast. At typical the duty
after the trim read 49.906 to 50.734 % against 49.683 to 50.546 % and the sweep's largest step 0.508 ps
against 0.442; at fast 49.225 to 50.889 % against 49.850 to 50.381 %, the sweep's step 0.583 ps against 0.324
and the seeds' 0.499 against 0.259. At slow the same run read 49.777 to 50.839 % against 49.687 to 50.819 %,
0.761 against 0.773 ps and 0.642 against 0.647 ps, 4.9858 against 4.9852 GHz. Why: at the faster corners'
edges (12 to 17 ps) a 5 ps step leaves three or four points on an edge and the integration error moves the
edges by a fraction of a code; at slow's it does not. The fix: the coarser steps at slow alone.

**The runs** (commit 445f04e, `signoff sim signoff/egal.toml dcc --corner C -j 2`, one
ledger a corner, the three corners at once on a shared 8-core machine, 05:04 to 05:15 UTC; schematic):

| corner | duty after trim | trim_step: sweep / seeds' own | dcc_freq | counted work (section 11's) | searches / sweep / step runs / the rest |
|---|---|---|---|---|---|
| typical | 49.695 to 50.581 % (49.683 to 50.546) | 0.431 / 0.375 ps (0.442 / 0.375) | 4.9810 GHz (4.9810) | 10.56 (11.71) | 365.0 / 107.9 / 101.7 / 58.9 ref CPU-s |
| slow | 49.798 to 50.852 % (49.687 to 50.819) | 0.772 / 0.613 ps (0.773 / 0.647) | 4.9858 GHz (4.9852) | 8.45 (11.00) | 270.2 / 80.9 / 70.7 / 85.0 |
| fast | 49.828 to 50.381 % (49.850 to 50.381) | 0.329 / 0.259 ps (0.324 / 0.259) | 4.9820 GHz (4.9820) | 11.73 (12.99) | 401.4 / 115.7 / 111.5 / 75.2 |

Every corrector row met at each corner (duty_low, duty_high, trim_step, dcc_samples 10, dcc_freq). At
typical and fast, where only (1) and (2) changed the decks, the figures moved by at most 0.035 % of duty,
0.011 ps and 0 MHz: the divider's first stage and the input cells were loads and nothing more. The bench:
30.74 reference CPU-minutes for the three corners (35.70 in section 11, 52.4 before this work); the aim of
25 is still missed by some 5.7, and what section 11 says would meet it still holds.

# Bench loop stops at the fast corner at a 4 ps step: timestep too small

*A record of the 8-bit DAC (its mid code 128), written before the 10-bit DAC (mid code 512) was merged on 2026-12-19; the codes below are 8-bit codes.*

**What failed.** Bench loop at the fast corner (copies of this tree, 08:38 and 08:46 UTC) stopped in its
open-loop runs twice, each time with `Timestep too small ... timestep = 5e-24`:
1. the fourth point of the band search (band 10, code 128, reference held low by a source on the pin):
   at 0.926 ns, "trouble with node xana.xrefbuf.n1";
2. after the reference was fed through 100 ohm, the placement run (band 10, code 113): at 5.256 ns,
   "trouble with node fb" (with the Sparse solver in place of KLU: the same time, node xana.xrefbuf.n1).
Typical and slow had run through every deck at the same 4 ps step.

**What was tried (scratch copies of the failing decks).** Point 1 ran through with Sparse in place of
KLU, and with KLU once the reference came through 100 ohm, which the bench then took (it is the closed
loop's source impedance). Point 2 failed with either solver at 4 ps, and ran through at 3 ps (7911
points, 63.5 s) and at 2 ps (11814 points, 79.9 s). So the 4 ps step itself stops at this corner; the
trouble nodes (the refbuf's inner node and fb) are the smallest and fastest nodes of the loop.

**Fix.** Open. The bench keeps 4 ps, the step at which its typical and slow figures were taken, and
so fails at the fast corner today. Candidates: 3 ps for every deck (66 steps a 5 GHz period; about a
third more CPU than 4 ps; not run on the closed loop, and its own halving check would be needed), or
Gear integration, which the design conventions rule out. Not run: the fast corner's closed loop at
any step with this bench.

## With the 10-bit oscillator: the closed loop stops at 4 ps too; a run again at a smaller step

**What failed.** On the 10-bit design (ring at four times its current, idac with its filtered gate) the
fast corner's placement run stopped at 4 ps again (it ran through at 2 ps, the open-loop decks' retry),
and then the closed loop itself stopped: `doAnalyses: TRAN: Timestep too small; time = 5.69422e-09,
timestep = 5e-24: cause unrecorded` (`signoff sim signoff/egal.toml loop -j 3`, 09:36 UTC; typical and
slow ran through at 4 ps: held 17.17 and 17.11 ps peak to peak).

**Fix (a stand-in, not a cure).** A closed loop that stops with "timestep too small" is run again at
3 ps, then at 2 ps; the bench fails if that stops too, and prints the step it used (tstep_ps). The cost
at fast is one more run at three quarters of the step, about a third more CPU than at 4 ps. The cause
(the smallest, fastest nodes of the loop: the refbuf's inner node, fb, and the kit INVx4's 0.03 ohm
resistors that bench dco met, docs/notes/dco-bench-speed.md) is not found. **Not run:** a halving check
of 3 ps, or the fast corner's closed loop at 3 ps before the CI run that carries this change.

## Trials on the fast corner's decks (scratch copies, 12:00 UTC of the session that made the stages)

The fast corner's closed-loop deck (the bench's own, cut to 6.5 ns) stops at 4 ps at 5.694 ns, "cause
unrecorded", and its placement run (23.4 ns) at 1.17 ns, "trouble with node ref". Each trial changed one
thing in a scratch copy; none was taken into the bench:

| trial | closed loop, 6.5 ns | placement run, 23.4 ns |
|---|---|---|
| as the bench writes it | stops at 5.694 ns | stops at 1.17 ns (node ref) |
| itl4 = 40, vntol = 1e-5, abstol = 1e-9 or gmin = 1e-15 | stops at 5.694 ns, the same iterations | not run |
| rshunt = 1e10 (0.1 nS from every node to ground) | runs through | stops at 17.7 ns (node ref) |
| rshunt = 1e9 | stops at 3.06 ns (run to 60 ns) | runs through |
| xmu = 0.49, 0.45, 0.40 (trapezoidal damping) | 0.49: runs through | stops at 21.9, 17.5, 10.9 ns (nodes xbbpd.db, fb, ref) |
| the kit cells' parasitic resistors merged (all cells; INVx4 alone) | runs through (both) | not run |
| the same, BUFx2 alone or TIELOx1 alone | stops at 0.42 ns; at 2.87 ns (node xidac.pg) | not run |

**Reading.** No option and no one cell removes it: each change moves the stop to another time and node.
The kit cells' extracted netlists hold resistors of 1e-5 ohm (BUFx2) and 0.03 ohm (INVx4, BUFx2)
against capacitors of 0.002 to 0.1 fF, and the reference node is driven through 100 ohm into 1 fF and
the refbuf's gate (a time constant of about 0.1 ps against the 4 ps step), so the trapezoidal rule runs
at the edge of its stability there; which step fails depends on where the edges fall. The kit's
netlists are what the sign-off command simulates and are not edited.

**What the bench does now.** An open-loop run that stops at 4 ps is made again at 3 ps, then at 2 ps;
where one of them needed a smaller step than 4 ps (as the fast corner's placement run does), the closed
loop starts at 3 ps instead of trying 4 ps first (its retry at 2 ps stays); typical and slow, whose
open-loop runs go through at 4 ps, start at 4 ps.

## With the interface's wire loads: the open-loop runs go through at 4 ps, the closed loop does not

With the stated 0.15 fF on every interface net and on the link INVx4's output
(docs/notes/loop-interface-loads.md), every open-loop run of the fast corner went through at 4 ps
(bench loop at fast, 03:16 UTC of 2026-12-20), and the closed loop then started at 4 ps: it stopped at
251.30 ns, after 78 reference cycles, "timestep too small ... trouble with node fb", and its run at
3 ps began again from time 0 (that run was stopped by hand for the change below). So the closed loop
at fast stopped at 4 ps in both runs made at that step (the first at 5.69 ns, above).

**What the bench does now.** At the fast corner every run starts at 3 ps (egal.loopbench
SMALL_STEP_CORNERS, LoopBench.ladder: the open-loop runs, the DAC steps and the closed loop; the retry
at 2 ps stays): a 4 ps attempt of the closed loop that stops late throws away as much CPU as the run
at 3 ps costs, and the model's tuning then comes from the closed loop's step with no holds run again.
Typical and slow start at 4 ps as before. **Not run:** a step between 3 and 4 ps at fast; the cause of
the stop at node fb.

**Checked again on the committed design (2026-12-20, 09:00 to 09:18 UTC).** A scratch copy of commit
c5ac363 with SMALL_STEP_CORNERS emptied (every run at fast starting at 4 ps), `signoff sim
signoff/egal.toml loop --corner fast`: the placement run (band 9, code 471) stopped at 4 ps with
"timestep too small" and ran again at 3 ps, so the DAC steps and the closed loop ran at 3 ps as the
committed bench runs them. The closed loop then ran 93 cycles (298.7 ns, 886.8 CPU-s), every loop row
met (held 19.009 ps peak to peak, step 138.91 ps, 68 cycles held, 2 shifts, agree_settle 0%, agree_rms
4.769%); the bench's simulations took 1053.2 CPU-s (the open-loop tuning, the placement with its run thrown
away at 4 ps, and the DAC steps 166.4 of them). The committed rule (fast from 3 ps) stays: at fast a
4 ps start only adds that thrown-away run. This was one run on a machine with little beside it (load
about 2 to 3 on 8 cores); bench loop at fast on the branch of the loop's changes before their merge, beside other simulations,
took 1771 CPU-s.

## The cause: Newton's iterates on the link INVx4, not the nodes the message names (2026-12-21)

**What the message hid.** "trouble with node ref" (or fb, or xana.xrefbuf.n1) names the first node
ngspice finds not converged, and those are the first nodes of the decks' node lists. Scratch copies of
the fast corner's placement run (band 9, code 477, 36.64 ns at 4 ps, from `signoff sim
signoff/egal.toml loop --corner fast` of a copy of 384398a with SMALL_STEP_CORNERS emptied, 21:00 UTC,
where it stopped at 4 ps and ran again at 3 ps), run alone with `set ngdebug` (21:10 to 21:25 UTC):

| run of that deck at 4 ps | stops at | what ngdebug prints first |
|---|---|---|
| as the bench writes it (trap, KLU) | 18.9357 ns, "node ref" | "KLU Matrix is SINGULAR", then "non-convergence, node ref is nan" |
| the solver Sparse in place of KLU | 28.3117 ns, "node ref" | "node ref is nan", no singular matrix |
| method=gear (a diagnosis only) | 16.5717 ns, "node ref" | "KLU Matrix is SINGULAR", then "node ref is nan" |

So the solution itself turned NaN in every case: some device's evaluation overflowed, and from then on
every retry at a smaller step (down to 5e-24 s, 1414 iterations at the last time point) started from the
NaN and failed. The node named is only where the NaN was first seen, and no integration method or
solver cures it.

**Which device.** The kit's BSIM-CMG source (/opt/pdk/asap7/bsimcmg) was compiled again with OpenVAF
into a scratch model, first unchanged (the deck stopped at the same 18.9357 ns), then with a $strobe
wherever a terminal of a device lay beyond 1.5 V or one of its currents or charges was not finite or
above 1e20 (a checking build for diagnosis, never used by a bench). In the run to the stop at
18.94 ns it printed, device by device (iterates beyond 1.5 V, the largest terminal voltage):

| device | iterates beyond 1.5 V | largest |
|---|---|---|
| the link INVx4 (xlink), each of its 8 devices | 116 to 117 | 1.2e3 to 2.3e7 V |
| dcc_trim's output stage (xtrim nmpd, nmnd) | 86 | 193 V |
| dcc_trim's second stage (xtrim nmps2, nmns2; nmpb) | 13; 38 | 73 V; 1.8 V |
| the bbpd's x2 side (nmpx2, nmn2, nmi2), at the reference edges | 48 | 2.05 V |

At the stop, the link INVx4's drains went through 3.1, -10.4, -4.0 V and on in successive Newton
iterates while clk_out rose through mid-supply, and its gate-tunnelling current reached 3e21 A before the
NaN. The other events in the table ended converged. In the gear run's last accepted points (before its
stop at 16.57 ns) clk_out was crossing mid-supply too.

**Why there, and why at fast.** The INVx4 is the link's input cell on clk_out; the bench loaded its
output with 0.15 fF, a local net's wire. Its extracted netlist gives its drains no junction area, so
with that load its output swings on almost nothing: at ff 0 C (scratch deck, the INVx4 alone, a 0.5 ps
input edge, 0.005 ps step) its 20-80% fall takes 0.79 / 1.39 / 2.11 / 3.55 ps with 0.15 / 1.0 / 2.0 /
4.0 fF on it (times cap_scale 0.8), about 0.9 ps a fF from some 0.76 fF of its own. A high-gain stage
that swings on some 0.9 fF within a fraction of the 4 ps step leaves Newton a large jump to make, and
BSIM-CMG as compiled has no voltage limiting of its iterates (the kit's source holds no $limit), so an
overshoot grows until its exponentials overflow. The fastest corner (strongest devices, cap_scale 0.8)
is where that happens; typical and slow ran through.

**Fix (in the bench, where it arises).** The INVx4's output is the net from the link's input cell to
the link's next block; the specification states 1.0 fF for a net that joins two blocks, and the bench
now puts that there (egal.loopdeck.LINK_OUT_F, in the closed loop, the open-loop decks and the DAC-step
fixture of bench loop). The same deck, the checking model, the only change that capacitor (21:25 to
21:40 UTC):

| link INVx4 output | 36.64 ns at 4 ps | its iterates beyond 1.5 V |
|---|---|---|
| 0.15 fF | stops at 18.94 ns (NaN) | 117 a device, up to 2.3e7 V |
| 0.5 fF (a trial) | runs through (9348 points) | 39 a device, up to 10.9 V |
| 1.0 fF | runs through (9348 points, 40659 iterations) | none |

With 1.0 fF the remaining iterates beyond 1.5 V are the bbpd's x2 side at each reference edge (96, up
to 2.05 V) and dcc_trim's second stage (71, up to 1.82 V), each of which converged. The fast corner's
closed-loop deck (the baseline run's loop_run.sp with 1.0 fF, 120 ns at 4 ps, the checking model,
21:30 to 21:43 UTC) ran through: 30569 points, 130443 iterations, iterates beyond 1.5 V only in the
bbpd (88, up to 2.08 V) and dcc_trim's nmpb (500, up to 1.83 V), none in the link's cell.

**What the bench does now.** Every run of bench loop starts at 4 ps at every corner
(egal.loopbench.SMALL_STEP_CORNERS is empty); the retries at 3 and 2 ps on "timestep too small" stay.
The refbuf is unchanged: it was never the cause (its node n1 and the reference's node ref are only the
first nodes that the NaN reached), so its figures and benches/refbuf_check.sp were not run again.
**Not changed here:** bench dcc's decks (egal.dccbench) and the fixtures of bench dco and bench model
(egal.tuning, egal.oscfixture's default) still load the link INVx4's output with 0.15 fF. Bench dcc's
nominal trim sweep at fast, as egal.dccbench of this tree writes it (band 9, code 477, 47.1 ns at 4 ps,
the fast corner's header and cell netlist of the run above, the checking model; scratch, 23:35 to 23:40
UTC): with 0.15 fF it stopped at 6.458 ns, "trouble with node clk_ref", the link INVx4's iterates up to
3.6e7 V and dcc_trim's output stage's up to 696 V; with 1.0 fF it ran through (12341 points, 52257
iterations), its only iterates beyond 1.5 V dcc_trim's nmpb (72, up to 1.82 V). Its duty figures were
not run with the load.

**The bench at fast at 4 ps** (`signoff sim signoff/egal.toml loop --corner fast` from scratch copies of
this tree with the tie cells of the section "Every corner at 4 ps, and kit tie cells on the outputs
that the logic holds" of docs/notes/loop-cost.md, 2026-12-21): every open-loop
run, the DAC steps and the closed loop went through at 4 ps with no retry, in the run of 21:43 to 22:20
UTC (with a first form of the tie cells) and in the run of the final tree, 22:54 to 23:33 UTC: 106 cycles,
every loop row met (phase_pp_ps 15.239, step_ps 446.58, hold_cycles 86, gear_shifts 3, agree_settle_pct
0, agree_rms_pct 0.469, power_mw 0.8292). One run each; the 0.5 fF trial shows how little margin the
old load had, not how much the new one has beyond these runs.

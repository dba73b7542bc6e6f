# Bench loop: nets of the interface with no wire load, and the fast corner's 4 ps stops

**What failed.** The specification puts a stated wire load on every net, 0.15 fF on a local net.
Bench loop's decks left the nets of the logic's interface bare: the output of each kit input cell
(fb, early, clk_ref into the logic's bridges; duty_hi's tie cell), the logic's output into each kit
output cell (the bridge's node), and the output of the link's kit INVx4_ASAP7_75t_R, which drove
nothing at all (the open-loop decks and the DAC steps' fixture the same: their input cells' outputs and
their INVx4's output). At the fast corner every open-loop placement run and the closed loop stopped at
a 4 ps step with "timestep too small" (docs/notes/loop-fast-step.md), and the bench ran the fast
corner at 3 ps: a third more CPU in its placement, its DAC steps and its closed loop.

**Why the stop.** The fast corner's placement deck of this tree (egal_analog at band 9, code 471, the
reference from 1 ns, 4 ps; its first 3 ns, scratch copies, 02:35 to 02:50 UTC) stops at 1.17167 ns,
"trouble with node ref", at every try. With every node saved, its last accepted points show the link
INVx4's output and its drain nodes ringing point to point (0.736, 0.734, 0.736, 0.733, 0.742, 0.762,
0.754 V) and then falling by 0.51 V within one 4 ps step, where the stop comes: the INVx4 drives only
its own extracted drain nodes (resistors of 0.03 ohm, capacitors of some 0.1 fF), so its edge is far
shorter than the step and the trapezoidal rule rings on it. (Bench dco met the same cell at about 5 ps,
egal/tuning.py.) What the same 3 ns did with one change each:

| change to the failing deck (3 ns, 4 ps) | result |
|---|---|
| none | stops at 1.17167 ns |
| 0.15 fF on the INVx4's output | runs through (3156 iterations, 8.9 s) |
| 0.15 fF on it and on the two input cells' outputs | runs through (3155 iterations, 8.9 s) |
| the solver Sparse in place of KLU | runs through |
| itl4 = 40 | stops at 1.17167 ns |
| trtol = 1, trtol = 3, chgtol = 1e-16, xmu = 0.49 or 0.45, a step of 3.9 or 3.5 ps | run through |

So this alone does not show the cause (most changes move a marginal stop), which is why the whole
bench was run (below).

**Fix.** Every net of the interface carries the stated 0.15 fF of a local net
(egal.loopdeck.LOCAL_WIRE_F): in the closed loop each kit input cell's output (Cw_i_NAME), the logic's
output into each kit output cell (Cw_l_NAME) and the link INVx4's output (Cw_link); in the open-loop
decks the two input cells' outputs and the INVx4's output; in the DAC steps' fixture
(egal.dacstep.dac_step_response) its input cell's output and its INVx4's output. Tests:
tests/test_loopdeck.py and tests/test_loopbench.py read the lines of both decks.

**Measured.** Bench loop at fast with this change and the logic's faster start (03:16 UTC, the
machine shared with another bench loop run of this tree and the other work on it, load 4.7 to 5):
every open-loop run went through at 4 ps (the placement run 94.2 s of analysis, 37611 iterations,
against 138.0 s and 52271 at 3 ps before; the DAC steps 60.5 CPU-s against 69.3), and the closed loop
started at 4 ps; its figures are in docs/notes/loop-cost.md.

**What it moves.** The DAC steps at typical (band 4, code 452, 4 ps; scratch runs of
egal.dacstep.dac_step_response of the commits before and after the loads, 02:58 UTC): the logic's
interface 40.59 ps before, 41.27 ps after (its input cell drives 0.15 fF more: 15.10 to 15.78 ps; its
output cell 22.89 / 24.09 ps both times); every leg's on and off delay the same within 0.1 ps (bit 9
132.9 / 318.0 ps, bit 4 53.8 to 53.9 / 136.5 ps); the ring's lag 8.58 ps both times. At fast (band 9,
code 468, 3 ps) the interface 31.21 / 31.70 ps and at slow (band 1, code 232, 4 ps) 54.92 / 56.33 ps,
every leg the same within 0.1 ps. Bench loop at typical without the loads (the tree of 04:05 UTC with
the loads' commit taken back, 04:16 to 04:50 UTC) and with them (03:22 to 03:55):

| figure | without the loads | with them |
|---|---|---|
| step_ps | 157.995 | 157.980 |
| phase_pp_ps | 15.125 | 15.133 |
| hold_cycles, gear_shifts, cycles run | 92, 3, 141 | 92, 3, 141 |
| settle, model / transistors | 48 / 46 | 48 / 46 |
| agree_settle_pct, agree_rms_pct | 4.348, 3.104 | 4.348, 3.060 |
| power_mw | 0.5643 | 0.5643 |
| closed loop: time points, Newton iterations | 115736, 427330 | 115736, 426315 |

Every cycle's phase error of the two runs agrees within 0.052 ps (0.018 ps rms), with the same codes
and gears throughout: at typical the loads move nothing but the interface's delay, and cost nothing.

**Not run.** The stated loads on the INVx4 outputs of the fixtures that bench dco and bench model use
(egal/tuning.py, egal.oscfixture's oscillator fixture), which are not this bench's.

## The detector's output in the open-loop decks

**What failed.** The open-loop decks of bench loop (egal.loopbench's open_deck: the band search, the
placement run and the model's tuning holds) took fb and clk_ref each into a kit input cell
(BUFx2_ASAP7_75t_R) with the stated 0.15 fF on its output, as the closed loop does, but left the
detector's decision, early, with egal_analog's own 2.0 fF of wire alone: in the closed loop it also
drives the logic's input cell (xi_early) and that cell's 0.15 fF (Cw_i_early). The bbpd in those runs
drove a lighter load than in the loop it stands for: a block not loaded by its next stage.

**Fix.** open_deck adds xi_early (early into a kit BUFx2 on vddl) and Cw_iearly (0.15 fF on its output).
Test: tests/test_loopbench.py reads both decks: in each, every output of egal_analog into the logic (fb,
early, clk_ref) drives one kit BUFx2 whose output carries 0.15 fF.

**What it moves.** Not measured: bench loop was not run with this change. None of the open-loop runs
reads early (they read clk_out, fb, clk_ref and the clk_ref input cell's output); what the load can move
is the bbpd's coupling back into its clock input, the reference's net at the detector.

**Not changed.** The DAC steps' fixture (egal.dacstep.dac_step_response) has the same omission: its bbpd's
output qpd carries the 2.0 fF of wire and no kit input cell, nor that cell's 0.15 fF.

## Later: the link INVx4's output at 1.0 fF (2026-12-21)

The 0.15 fF on the link INVx4's output did not cure the fast corner's stops at 4 ps: that output, the
net from the link's input cell to the link's next block, was still so light that Newton's iterates on
the cell ran away to NaN (docs/notes/loop-fast-step.md, "The cause"). It now carries the specification's
1.0 fF for a net that joins two blocks (egal.loopdeck.LINK_OUT_F) in bench loop's decks and its DAC-step
fixture; the other interface nets keep their 0.15 fF.

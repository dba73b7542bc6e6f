# Bench loop stops at the fast corner at a 4 ps step: timestep too small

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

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

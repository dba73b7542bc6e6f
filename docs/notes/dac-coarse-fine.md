# The coarse-fine tuning DAC (idac_cf): monotonic under the stated mismatch, and what it took

Schematic figures (blocks/idac_cf.sp from egal/idacgen.py, the kit's BSIM-CMG cards, ngspice 45), runs of 2026-12-22
on this machine, one ngspice thread a run. The binary idac's failure under mismatch, and the two segmented drafts
that came before this design, are in dac-bench.md.

## What it is

A coarse code c (0..63: six binary legs of some 13 to 15 LSB a unit, the top three with a designed excess) and a
fine code f (0..63: 63 unary cells of one LSB) on one mirror gate, with the binary idac's reference filter and fast
start. Every cell steers its current to iout or to vss (a PMOS and an NMOS on one active-low line from the logic),
so no node floats and no bleed resistor is needed; every gate is 20 nm (stacks of 20 nm devices where a longer
channel was wanted). The loop is to track on the fine DAC, monotonic by construction (a code adds a cell), and the
logic is to move the coarse code only when f leaves its window 8..55. blocks/idac_cf.sp's header gives the sizes and
their reasons.

## Why coarse-fine and not a segmented single code

A segmented DAC (unary top, binary bottom) is monotonic only if every carry into a unary cell is right to well under
an LSB: with 4 binary bits under the unary cells that asks for a unit sigma of some 4 % of an LSB, some 700 fin-gates
an LSB (dac-bench.md). The mirrors' gate leakage through the filter resistor then lifts the mirrors' gate: this
array's some 42 000 fin-gates already lift it by 94 uV at typical (about 9 LSB of the whole current), 700 000 would
lift it by more than a millivolt. In the coarse-fine DAC the coarse carries only have to stay above 0 and below the
fine window's 47 LSB: a sigma of some 4 LSB at the top carry instead of some 0.2, which 36 fin-gates an LSB give.

## What failed on the way

1. **Coarse legs of 4-stacks of 64 fins an LSB-unit (16 fin-gates an LSB)**, fine cells of 2-stacks of 2 fins: the
   fine DAC had no step backwards, but the top coarse carry had a sigma of some 7 LSB, and one seed at typical and
   one at fast had a coarse step that went backwards (-0.25 and -1.17 LSB); the coarse steps spread from -1.2 to
   36 LSB. Fix: 6-stacks of 96 fins a 16-LSB unit (36 fin-gates an LSB: sigma 4.1 / 3.1 / 4.6 LSB at the top carry)
   and an excess of 2, 6 and 16 LSB on legs 3, 4 and 5, which moves the carries whose sigma is largest away from 0.
2. **Fine cells of 2-stacks of 2 fins**: a current sigma of 0.40 to 0.56 LSB and a lognormal tail (a cell up to
   3.7 LSB): worst DNL 2.74 LSB and INL 6.05 LSB at fast, both rows (stretch) missed. Fix: 5-stacks of 6 fins (30
   fin-gates, about one fin-equivalent of current): sigma 0.19 / 0.15 / 0.21 LSB, worst DNL 0.82 / 0.61 / 0.91 and
   INL 2.2 / 1.7 / 2.5 LSB.
3. **Operating points from ngspice's own start**: with series switches that leave an off cell's stack with no
   current (the first cell drawn), gmin and source stepping ended in singular matrices at internal stack nodes
   ("check node n.xd.nc3_1#di"); with steering cells the same happened for some seeds and corners, and worse, some
   operating points converged to a wrong solution (0.10 mA instead of 0.83 mA at typical, seed 2). A DC sweep
   through the states (the code lines as piecewise-linear sources of the sweep variable) ran 10 to 30 s a seed and
   still aborted at fast. Fix, in bench dac: the nominal netlist's all-on operating point from a start guess of
   every node (the reference's own operating point for the mirrors' gate, the cells' drains just above iout, the
   stacks' nodes 10 mV apart below vdd), then every deck of every seed from a .nodeset of that solution with each
   off cell's drain node at 1 mV. Every operating point then converges in a few iterations, and the composition
   check (below) tests the answers.
4. **Series switches** (the first cell drawn, no dump): an off cell's drain node rose to vdd, which changed its
   gates' leakage into pg and moved the whole current by 1.8 LSB between all-on and all-off (the composition missed
   the direct operating points by 0.75 LSB). With steering cells the move is 5e-5 of the whole current, and the
   bench's composition corrects it to within 0.005 LSB.

## Bench dac as built (egal/dacbench.py, the section on the coarse-fine DAC)

An ammeter (a 0 V source) between each steering PMOS and iout and at the base, six operating points a seed (all on,
all off, and the check codes (31, 40), (32, 24), (0, 63), (63, 0)), the current at every code composed from each
cell's reading in its state, with the gate-leakage move taken as linear in the on cells' share of the mirror gate
area, and checked against the check codes within 0.05 LSB or the run fails (measured: 0.005 LSB at most). Figures:
neg_steps (fine and coarse steps that do not go forward, over the 20 seeds), the fine DAC's DNL and INL, the coarse
steps, cover_min_lsb (the least overlap of neighbouring coarse codes' fine windows), jump_worst_lsb (the current's
change when the logic moves c by one and f by 16 at a window's edge), pg's lift. Cost: 0.23 reference CPU-minutes
of counted work for the three corners (the work ledger of runs at 13:47 UTC: 384 ngspice processes of 64 CPU-s, most
of it their starts, which the gate counts by device-iterations instead), against 1.55 for the binary DAC's bench in the CI run of
afe4f6a.

Results (bench dac, benches/dac_cases.py cf at 13:59 UTC, Rf 10k; tests/cases/dac_cf_*.csv):

| corner | steps not forward | worst DNL (LSB) | worst INL (LSB) | coarse steps (LSB) | least overlap (LSB) | worst jump (LSB) | LSB (uA) | pg lift (uV) |
|---|---|---|---|---|---|---|---|---|
| typical | 0 | 0.82 | 2.22 | 10.1 .. 32.8 | 14.5 | 17.6 | 0.204 | 27 |
| slow | 0 | 0.61 | 1.68 | 10.7 .. 29.5 | 17.8 | 14.0 | 0.194 | 46 |
| fast | 0 | 0.91 | 2.48 | 9.8 .. 34.5 | 12.9 | 19.3 | 0.251 | 19 |

The other temperature ends (scratch runs of the same measurement with the header's temperature changed: typical at
0 and 105 C, slow at 0 C, fast at 105 C; with Rf 35k, which moves only pg's lift): no step backwards, worst |DNL|
0.93, INL 2.46, least overlap 12.95 LSB, worst jump 19.25 LSB. These are not in the sign-off run, which keeps the
corners' own temperatures.

## The start and the filter's resistor (scratch runs, not in a bench)

With the binary idac's Rf of 35k, this array's gate leakage (94 / 160 uV across Rf at typical / slow) left the current
22.0 / 29.8 us after the supply's start to come within one LSB for good (bench bias_start's transient with idac_cf
in place of the idac: the supply's 1 us ramp, the fast-start switch opening at 7.56 us), against 8.4 / 7.0 us for the
binary idac; that would have put lock_cold past its 20 us. With 17.5k: 12.4 / 15.3 us; with 10k: 9.1 / 10.4 us.
Rf 10k was taken. Its price is the resistor's noise (next section): at 1 MHz the output's noise is 2.47 / 1.72 times
the binary idac's, at 10 MHz 1.06 / 1.04 times; below the loop's bandwidth (some 3 MHz) the loop suppresses the
DAC's noise, so what reaches the jitter is mostly the part above it, nearly unchanged. bench model has to confirm it
once the loop runs on idac_cf.

## Its noise against the binary idac's (scratch .noise, not in a bench)

The output current's noise density into the ring's itune voltage at the same current, the binary idac at its 5 GHz
code against idac_cf (with Rf 35k, as the binary idac has it) at the (c, f) of nearly the same current (typical: code 428, 683.0 uA against (18, 30), 683.9
uA; slow: code 195, 546.5 uA against (0, 14), 546.4 uA), A^2/Hz:

| corner | 100 kHz binary / cf | 1 MHz binary / cf | 10 MHz binary / cf |
|---|---|---|---|
| typical | 9.38e-21 / 1.37e-20 (1.46 x) | 2.68e-22 / 3.22e-22 (1.20 x) | 1.71e-22 / 1.77e-22 (1.04 x) |
| slow | 2.92e-21 / 4.27e-21 (1.47 x) | 1.67e-22 / 1.87e-22 (1.12 x) | 1.38e-22 / 1.42e-22 (1.03 x) |

With Rf 17.5k the ratios at 1 MHz are 1.72 / 1.37, with 10k 2.47 / 1.72 (typical / slow), at 10 MHz 1.04 to 1.06;
at 100 kHz 3.15 / 3.79 with 10k. With 35k the rise falls with frequency, as flicker noise does: the base and the reference diode are single 20 nm devices, a
third of the gate area of the binary idac's 60 nm ones. What this does to the jitter is for bench model to say once
the loop runs on idac_cf (the DAC's share of the jitter budget, at slow); a base of 3-stacks would take the base's
flicker noise back at the cost of 6 000 more fin-gates on pg (some 15 % more of pg's lift). At fast the operating
point of this scratch deck did not converge from its start guess, so fast is not in the table.

## What is not done, and the next attempt

- The loop does not run on idac_cf yet: the logic still gives a 10-bit binary code, egal_analog instantiates the
  binary idac, and the tuning tables, the model's DAC, bench loop and bench bias_start are the binary idac's
  (signoff/pending: idac_cf_in_loop). What the loop needs: the split in the logic (a coarse register and the fine
  thermometer, 6 + 63 lines, each the Q of a flop), egal_analog on idac_cf, bench dco's sweep over (c, f), the
  tables again, and the loop's deck with the cells whose line does not change merged (parallel cells of one
  geometry with the same terminals are one device of their summed fins).
- The recentring jump (up to 19 LSB, some 17 MHz) comes from the coarse steps' own spread (4 LSB sigma at the top
  carry) and from the excess at the top legs (a nominal 19.9 LSB step against 16 fine cells): a logic that moves f
  by the nominal step of the carry it crosses (a six-entry table) leaves only the spread.
- Bench bias_start and bench model measure the binary idac; this DAC's start and noise are the scratch runs above
  until the loop runs on it, and lock_cold and the jitter are judged on it only then.

# The coarse-fine tuning DAC (idac_cf): monotonic under the stated mismatch, and what it took

Schematic figures (blocks/idac_cf.sp from egal/idacgen.py, the kit's BSIM-CMG cards, ngspice 45), runs of 2026-12-22
on this machine, one ngspice thread a run. The binary idac's failure under mismatch, and the two segmented drafts
that came before this design, are in dac-bench.md.

## What it is

A coarse code c (0..63: six binary legs of 16 LSB a unit, the top three with an excess of 2, 4 and 8 LSB) and a fine
code f (0..63: 63 unary cells of one LSB) on one mirror gate, with a resistor reference, a low-pass filter and the
binary idac's fast start. Every cell steers its current to iout or to vss (a PMOS and an NMOS on one active-low line
from the logic), so no node floats and no bleed resistor is needed; every gate is 20 nm (stacks of 20 nm devices where
a longer channel was wanted). The loop is to track on the fine DAC, monotonic by construction (a code adds a cell),
and the logic is to move the coarse code only when f leaves its window 8..55 (egal/dacsplit.py models that rule).
blocks/idac_cf.sp's header gives the sizes and their reasons.

## Why coarse-fine and not a segmented single code

A segmented DAC (unary top, binary bottom) is monotonic only if every carry into a unary cell is right to well under
an LSB: with 4 binary bits under the unary cells that asks for a unit sigma of some 4 % of an LSB, some 700 fin-gates
an LSB (dac-bench.md). The mirrors' gate leakage through the filter resistor then lifts the mirrors' gate and slows the
start: this array's some 49 000 fin-gates already lift it by 32 uV at typical with Rf 10k, 700 000 would lift it by
some half a millivolt, some 50 LSB of the whole current. In the coarse-fine DAC the coarse carries only have to stay
above 0 and below the fine window's 47 LSB: a sigma of some 4 to 5 LSB at the top carry instead of some 0.2, which
44 fin-gates an LSB give.

## What failed on the way

1. **Coarse legs of 4-stacks, 16 fin-gates an LSB**, fine cells of 2-stacks of 2 fins: the fine DAC had no step
   backwards, but the top coarse carry had a sigma of some 7 LSB, and one seed at typical and one at fast had a coarse
   step that went backwards (-0.25 and -1.17 LSB); the coarse steps spread from -1.2 to 36 LSB. Fix: 6-stacks (36,
   then 44 fin-gates an LSB) and an excess on the top legs.
2. **Fine cells of 2-stacks of 2 fins**: a current sigma of 0.40 to 0.56 LSB and a lognormal tail (a cell up to
   3.7 LSB): worst DNL 2.74 LSB and INL 6.05 LSB at fast, both rows (stretch) missed. Fix: 5-stacks of 6 fins (30
   fin-gates): sigma 0.19 / 0.15 / 0.21 LSB at typical / slow / fast.
3. **A coarse unit that is not 16 fine LSB**: with the 5-stack fine cells a 6-stack of 96 fins was 13.3 fine LSB, so
   every move of the coarse code against 16 fine codes stepped the current by -2.7 LSB, and the excess (2, 6, 16 LSB
   then) made the carry into leg 5 a +7 to +23 LSB jump on the dice. The cycle model on an earlier draft showed what
   that does to a ramp (below). Fix: 116 fins (16.0 fine LSB at every corner) and an excess of 2, 4, 8 LSB (every top
   carry 18 LSB nominally).
4. **The filter's resistor of the binary idac, 35k**: this array's gate leakage (94 / 160 uV across 35k at typical /
   slow, with 42 000 fin-gates) left the current 22.0 / 29.8 us after the supply's start to come within one LSB for
   good (scratch runs), against 8.4 / 7.0 us for the binary idac, which would put lock_cold past its 20 us. Fix:
   10k (below).
5. **Operating points from ngspice's own start**: with series switches that leave an off cell's stack with no
   current (the first cell drawn), gmin and source stepping ended in singular matrices at internal stack nodes
   ("check node n.xd.nc3_1#di"); with steering cells the same happened for some seeds and corners, and worse, some
   operating points converged to a wrong solution (0.10 mA instead of 0.83 mA at typical, seed 2). A DC sweep through
   the states (the code lines as piecewise-linear sources of the sweep variable) ran 10 to 30 s a seed and still
   aborted at fast. Fix, in bench dac: the nominal netlist's all-on operating point from a start guess of every node
   (the reference's own operating point for the mirrors' gate, the cells' drains just above iout, the stacks' nodes
   10 mV apart below vdd), then every deck of every seed from a .nodeset of that solution with each off cell's drain
   node at 1 mV. Every operating point then converges in a few iterations, and the composition check tests them.
6. **Series switches** (the first cell drawn, no dump): an off cell's drain node rose to vdd, which changed its gates'
   leakage into pg and moved the whole current by 1.8 LSB between all-on and all-off (the composition missed the
   direct operating points by 0.75 LSB). With steering cells the move is 5e-5 of the whole current, and the bench's
   composition corrects it to within 0.005 LSB.

## Bench dac as built (egal/dacbench.py, the section on the coarse-fine DAC)

An ammeter (a 0 V source) between each steering PMOS and iout and at the base, six operating points a seed (all on,
all off, and the check codes (31, 40), (32, 24), (0, 63), (63, 0)), the current at every code composed from each
cell's reading in its state, with the gate-leakage move taken as linear in the on cells' share of the mirror gate
area, and checked against the check codes within 0.05 LSB or the run fails (measured: 0.003 LSB at most). Figures:
neg_steps (fine and coarse steps that do not go forward, over the 20 seeds), the fine DAC's DNL and INL, the coarse
steps, cover_min_lsb (the least overlap of neighbouring coarse codes' fine windows), jump_worst_lsb (the current's
change when the logic moves c by one and f by 16 at a window's edge), pg's lift. Cost: 0.23 reference CPU-minutes of
counted work for the three corners (the work ledger of runs at 13:47 UTC with the fine cells of 5-stacks: 384 ngspice
processes of 64 CPU-s, most of it their starts, which the gate counts by device-iterations instead), against 1.55 for
the binary DAC's bench in the CI run of afe4f6a.

Results (bench dac, benches/dac_cases.py cf at 14:04 UTC; tests/cases/dac_cf_*.csv):

| corner | steps not forward | worst DNL (LSB) | worst INL (LSB) | coarse steps (LSB) | least overlap (LSB) | worst jump (LSB) | LSB (uA) | pg lift (uV) |
|---|---|---|---|---|---|---|---|---|
| typical | 0 | 0.82 | 2.22 | 9.4 .. 31.7 | 15.6 | 16.5 | 0.204 | 32 |
| slow | 0 | 0.61 | 1.68 | 11.4 .. 28.1 | 19.1 | 12.7 | 0.194 | 54 |
| fast | 0 | 0.91 | 2.48 | 8.5 .. 33.4 | 13.9 | 18.3 | 0.251 | 22 |

The other temperature ends (scratch runs of the same measurement with the header's temperature changed: typical at
0 and 105 C, slow at 0 C, fast at 105 C): no step backwards, worst |DNL| 0.93, INL 2.46, coarse steps 8.6 LSB at
least, overlap 14.0 LSB at least, worst jump 18.2 LSB. They are not in the sign-off run, which keeps the corners'
own temperatures.

## The start and the filter's resistor (bench bias_start_cf; scratch runs for the drafts)

Bench bias_start_cf (`signoff sim signoff/egal.toml bias_start_cf --corner C`, 14:50 UTC; not in the sign-off run, no
row takes it): bench bias_start's transient with idac_cf (the supply's 1 us ramp, BIAS of 2048 cycles, the
fast-start switch opening at 7.56 us) at the code of the binary idac's 5 GHz current ((22, 25), (7, 30), (21, 38)):
the current stays within one LSB for good 9.48 / 10.83 / 8.41 us after the supply's start at typical / slow /
fast, against 8.4 / 7.0 / 3.3 us for the binary idac; 2.8 / 3.3 / 2.2 LSB off just before the switch opens. Scratch
runs of the same transient on the draft of 42 000 fin-gates (typical / slow): 22.0 / 29.8 us with Rf 35k, 12.4 /
15.3 with 17.5k, 9.1 / 10.4 with 10k; with 35k it would have put lock_cold past its 20 us, so 10k was taken.

## Its noise against the binary idac's (bench dac_noise)

Bench dac_noise (`signoff sim signoff/egal.toml dac_noise --corner C`, 14:50 UTC; not in the sign-off run): .noise of
the output current into the ring's itune voltage, the binary idac at its 5 GHz code (399 / 195 / 419) against idac_cf
at the code of the same current (within 0.1 uA), A^2/Hz:

| corner | 100 kHz binary / cf | 1 MHz binary / cf | 10 MHz binary / cf |
|---|---|---|---|
| typical | 9.22e-21 / 2.89e-20 (3.13 x) | 2.65e-22 / 6.47e-22 (2.44 x) | 1.69e-22 / 1.78e-22 (1.05 x) |
| slow | 2.92e-21 / 1.10e-20 (3.77 x) | 1.67e-22 / 2.86e-22 (1.71 x) | 1.38e-22 / 1.43e-22 (1.03 x) |
| fast | 3.06e-20 / 6.57e-20 (2.15 x) | 5.67e-22 / 1.91e-21 (3.36 x) | 2.27e-22 / 2.50e-22 (1.10 x) |

Most of the rise is the filter resistor's noise, 4kT / Rf through the low-pass (in scratch runs with 35k the ratios
at 1 MHz were 1.20 / 1.12 at typical / slow, at 100 kHz 1.46 / 1.47: the base and the reference diode are single
20 nm devices, a third of the gate area of the binary idac's 60 nm ones, so their flicker noise is higher). The
loop's bandwidth (some 3 MHz) suppresses the DAC's noise below it, and above it the density is within 10 % of the
binary idac's: the jitter should move little, but bench model judges it only once the loop runs on idac_cf.

## The cycle model on its dice (egal/dacsplit.py, python3 -m egal.dice --set cf)

The logic's 10-bit code K through the split (c, f) (window 8..55, 16 fine codes against one coarse code, the first K
after a reset centring f), each die's measured cells mapped onto the tuning table's code axis by its end points;
bench logic's noise, seeded by the die. On tests/cases/dac_cf_*.csv of 14:04 UTC (the dice run at 14:06 UTC, the ramp at 14:07):

- Presets at the 5 GHz code with a +100 ps step (2 500 cycles) and a cold start through the band search (7 000
  cycles): 20 of 20 dice lock and hold at typical, 20 of 20 at slow, 20 of 20 at fast (both runs every die); no die
  moved its coarse code after its first lock. On the binary idac's measured steps: 18 / 19 / 18 of 20.
- The 1 % ring ramp over 10 us (benches/ramp_sweep.py's, on every die, both signs, from edges 8, 130, 600 and 1 500:
  160 runs a corner): 8 of 480 runs slip, 6 at typical (dice 7 and 20 on down ramps: 22 to 28 slips each and a new
  band search; die 7 from each start edge), 0 at slow, 2 at fast (die 7, one slip each way from edge 600). On an
  earlier draft (the 96-fin coarse unit): 37 of 480; on the binary idac's steps: 90 of 480; on the table's straight
  line: 0. Runs from edges 600 and 1 500 lose lock during the ramp on the straight line as on the dice.

## The merged netlist of a loop deck (egal.idacgen.merged_netlist, bench dac_merge)

Bench loop has no mismatch, so the cells whose line holds one level through its run can be one cell of their summed
fins: cells of one geometry whose gates, sources and drains meet the same nodes carry the same voltages at every
node of their stacks (BSIM-CMG's currents and charges are per fin times nfin), and their wire loads add.
merged_netlist(f_lo, f_hi, held coarse legs) keeps idac_cf's ports, makes the fine cells below f_lo one cell on line
fn0 and those from f_hi one on fn62, and the held coarse legs one leg on and one off, each on the line of its
lowest leg. Bench dac_merge (`signoff sim signoff/egal.toml dac_merge --corner C`, 14:46 UTC; not in the sign-off
run, no row takes it) compares it with the block at (14, 20), (14, 30), (14, 43), (14, 44) for the window 20 .. 44
with c = 14 held: within 0.0014 / 0.0015 / 0.0022 LSB at typical / slow / fast (the bench fails above 0.01).

Its size says what the loop's deck will cost: the block has 495 devices, the merged netlist of that window 204 (24
fine cells of 7 devices, three coarse legs of 8, two groups of each, base, reference, fast start), against the binary
idac's 47 in today's loop deck of some 384 transistors. A window of 16 fine cells and two moving coarse legs would be
some 150 devices, some 100 more than today, and bench loop's work grows about with its deck's transistors (its
62.7 reference CPU-minutes of the last CI run by some a quarter): the room has to come from elsewhere in the gate, or
the fine cell has to be cheaper (a 3-stack of 4 fins is 5 devices and some 0.25 LSB of sigma, by the scaling of the
runs above), or the run's window narrower.

## What is not done, and the next attempt

- The loop does not run on idac_cf yet: the logic still gives a 10-bit binary code, egal_analog instantiates the
  binary idac, and the tuning tables, the model's DAC, bench loop, lock_cold's start (bench bias_start) and the
  DAC's noise in bench model are the binary idac's (signoff/pending: idac_cf_in_loop). What the loop needs: the split in the logic (a
  coarse register and the fine thermometer, 6 + 63 lines, each the Q of a flop; egal/dacsplit.py is its model),
  egal_analog on idac_cf, bench dco's sweep over (c, f), the tables again, and the loop's deck on the merged netlist
  (above), with the bench failing when the run's code leaves the window that the merge assumes.
- The ramp's slips on dice 7 and 20 (signoff/pending: idac_cf_ramp): they follow a coarse move whose jump, the coarse
  step's own spread (4.5 LSB sigma at the top carry), the loop in its tracking gear does not follow within the ramp.
  The logic's answer to a coarse move (a gear back for a few edges, or the move held while the phase error is large)
  comes with the split in the RTL.

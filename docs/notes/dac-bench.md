# The tuning DAC under the stated mismatch: bench dac, and why the binary DAC fails it

Schematic figures (blocks/idac.sp, the kit's BSIM-CMG cards, ngspice 45) unless a line says otherwise. Runs of
2026-12-22 on this machine, one ngspice thread a run.

## What failed

blocks/idac.sp is binary: leg k is 2^k unit fins (l = 60n) on one mirror gate, beside a base of 3000 units. Its
header said that it is monotonic only without mismatch; nothing measured it with mismatch. Bench dac does, with the
specification's threshold mismatch (delvtrand of each transistor N(0, sigma), sigma = avt_mv_um / sqrt(nfin 0.0705 um
L), avt_mv_um 1.2 at every corner), 20 fixed seeds, the output held at the ring's itune voltage at the corner's 5 GHz
code (0.392 / 0.387 / 0.394 V at typical / slow / fast), bias_fast low.

`signoff sim signoff/egal.toml dac --corner C` (09:18 to 09:19 UTC, the three corners at once, 1.55 reference
CPU-minutes of counted work for the three):

| corner | steps that go backwards (20 seeds) | seeds with one or more | DNL min / max (LSB) | worst INL (LSB) | LSB (uA) | nominal worst DNL |
|---|---|---|---|---|---|---|
| typical | 2192 | 20 | -21.3 / +39.0 | 22.5 | 0.2005 | 0.060 |
| slow | 1207 | 19 | -16.7 / +31.3 | 18.0 | 0.1713 | 0.058 |
| fast | 2200 | 20 | -22.9 / +41.8 | 24.1 | 0.2637 | 0.052 |

Some 60 to 110 steps a die go backwards: every carry into a leg of 32 units or more has a step whose sigma is some
0.5 sqrt(2^(k+1) - 1) LSB, 4 LSB and more, against the 1 LSB that it should be (the unit, one fin of 60 nm at 0.2 uA
in weak inversion, carries some 0.5 LSB of current sigma). A bang-bang loop that locks next to such a step hunts
across a dead zone. The row dac_monotonic (no step that goes backwards) is unmet and on signoff/pending.

## Bench dac as built (egal/dacbench.py, benches/dac.py)

- One deck a seed: the idac (egal.mismatch.apply on the sign-off command's cells netlist; seed 0 the nominal
  netlist), an operating point at code 0 and at each single-bit code (11), and direct ones at 511, 512 and 1023.
- The transfer at all 1024 codes is composed by superposition of the legs, I(c) = I(0) + sum of (I(2^k) - I(0))
  over the set bits, and checked on every seed: the step 511/512 direct against composed within 0.05 LSB and the
  full code within 0.2 LSB, or the run fails. Measured: at most 0.038 LSB in the step and 0.14 LSB at code 1023
  (slow). The difference is real circuit: the mirrors' gate leakage through Rf moves pg by a code-dependent few
  microvolts (one microvolt is some 0.1 LSB over 800 uA at gm/Id 27), so the composition holds to a few hundredths
  of an LSB in a step, which decides a step's sign only for steps within that of zero.
- Tried first and dropped:
  1. one deck with the 21 idacs side by side, an operating point a code (`alter`, `op`): every operating point
     went through dynamic gmin stepping (singular matrices at the off legs' switch nodes), 5 minutes of CPU for 18
     codes at typical, and one seed's print was missing once (17 of 18);
  2. one DC sweep over the 1024 codes (the bits behavioural sources of the sweep variable at code + 0.5): one seed
     took 62 s for its first 114 codes and then stopped with "timestep too small" at a carry (the sweep's
     continuation does not survive the jumps of ten bits).
  A seed's own deck with 14 operating points takes some 1 to 2 CPU-s.
- benches/dac_cases.py copies the transfers to tests/cases/dac_binary_<corner>.csv (seed,code,i_ua; seed 0 the
  nominal) for the cycle model's dice.

## The redesign: what the scratch runs of 08:30 to 09:15 UTC showed

Scratch decks in /tmp (not committed): a 640-fin diode and Rref 15.6k, 40 strings of a k-deep stack of l = 20n
devices with nf fins each, each device its own draw; the sigma of the string currents over the 40 (a 40-sample
figure, some +-11 %).

| stack k x fins | corner, temp | Vsg (V) | current (uA) | sigma / mean |
|---|---|---|---|---|
| 1 x 60 | typical 25 C | 0.224 | 2.85 | 11.3 % |
| 4 x 60 | typical 25 C | 0.224 | 0.63 | 5.4 % |
| 12 x 60 | typical 25 C | 0.224 | 0.207 | 3.8 % |
| 16 x 60 | typical 25 C | 0.224 | 0.155 | 3.3 % |
| 12 x 60 | fast 0 C / slow 105 C | 0.244 / 0.163 | 0.249 / 0.204 | 4.1 % / 3.0 % |
| 3 x 64 | typical 25 / 0 C | 0.224 / 0.242 | 0.91 / 0.84 | 7.2 / 8.0 % |
| 3 x 64 | slow 105 / fast 0 C | 0.163 / 0.244 | 0.88 / 1.12 | 5.6 / 8.0 % |

What this says for a segmented DAC (b binary bits under 2^(10-b) - 1 unary cells; a carry into a unary cell has a
step of sigma sqrt(2^(b+1) - 1) sigma_unit, and 20 seeds at three corners with no step backwards need that sigma
under some 0.2 to 0.25 LSB):
1. With 6 unary bits over 4 binary the unit must hold some 4 % of an LSB: a 12- to 16-deep stack of 60 fins a LSB
   (some 700 to 1000 fin-gates a LSB). A draft on that line (127 cells of 8 LSB, 12-deep stacks, current-steering
   cells, a decoder of 20 nm gates inside the idac; 2650 transistors) took over 5 minutes for one operating point
   (gmin and source stepping failed; singular thermal nodes of the devices with 10^5 fins) and cannot be bench
   dac's or the loop's.
2. Gate leakage: some 43 fA a fin-gate at Vsg 0.22 V, typical 25 C (30 nA for 700 000 fin-gates; 75 nA at 105 C).
   Through Rf (35k) every 30 nA is 1 mV on the mirrors' gate, some 4 % of every leg's current at gm/Id 30. A
   matched base of 3000 LSB in the unit's geometry would be 2 million fin-gates: the whole DAC's current would
   fall by tens of percent, more at 105 C. The area that matching asks for is bounded by Rf's drop, not by silicon.
3. So area alone does not make the carries safe. The next design: 6 unary bits over 4 binary, 3-deep stacks of
   64 fins a LSB (sigma some 8 % at 0 C; 200 fin-gates a LSB), each weight above the sum of the weights below it by
   a designed margin (the carry into bit 2 by 0.25 LSB, into bit 3 by 1 LSB, into a unary cell by some 2.6 LSB, each
   five of its sigmas), current-steering cells with the switch on the drain side (no source node floats, so the
   bleeds go), the base a short stack (its ratio to the units moves with temperature by some 5 to 7 % in the runs
   above: the tables hold it), and a merged netlist for every deck without mismatch (the cells whose input does
   not change in the run as one device of their summed fins). The alternative that the loop would prefer, a coarse
   DAC set by acquisition and a unary tracking DAC that the tracking gear moves alone, needs the logic's filter
   split in two.

## A second draft, and what it says about the cost (09:24 to 09:29 UTC)

A draft of that next design (scratch, /tmp, not committed): 63 current-steering unary cells of 18.75 LSB (AOI21 and
inverter of 2-fin 20 nm gates, two switches, a 3-deep stack of 1200 fins), binary legs of 1, 2, 4.25 and 9 LSB,
a 20 nm base of 70 000 fins, a 2900-fin reference diode, the row and column thermometer decoders of 20 nm gates
inside the idac: 945 transistors. Its operating point at typical, 25 C: 12 s of CPU with a nodeset on the mirrors'
gate (dynamic gmin stepping), 15 to 22 s with direct Newton iterations (itl1 400 to 1000), none within 300 s
without gmin stepping. Bench dac composes a transfer from one operating point a leg (68 for this structure, or 2
with an ammeter in each cell), so a seed would cost 24 s to 15 minutes, against some 1 to 2 s for the binary DAC
today; and 945 transistors in the loop's deck would be 2.5 times the whole deck. Of them 592 are the decoder and
the cells' gates.

So the DAC that can be both measured under mismatch and simulated in the loop has few cells: the decoder in the
logic (thermometer lines out of egal_ctrl, each through the logic's output cell, those that do not change in a
loop run tied and their cells merged), or a coarse DAC that acquisition sets and a short unary tracking DAC (16
to 32 cells of one LSB, monotonic whatever the mismatch, since each step adds one cell) that the tracking gear
moves alone, with the logic recentring it through the coarse DAC when it nears an end. The second keeps the
loop's codes on unary cells by construction and is the next attempt.

## What came of it (afternoon of 2026-12-22)

The coarse-fine DAC was built as blocks/idac_cf.sp (a coarse DAC of six binary legs and a 63-cell unary fine DAC,
the fine window held by the logic), and bench dac now measures it: no step backwards at any corner over the 20
seeds (dac-coarse-fine.md). The binary idac, which the loop still runs on, is measured by bench dac_binary, and row
dac_binary_monotonic holds it to the same bar (unmet, on signoff/pending). Its operating points now start from the
nominal netlist's solution (a .nodeset a code and seed), which gives the figures above again (2192 / 1207 / 2200 steps
backwards, DNL to +41.77 LSB) at 0.12 reference CPU-minutes of counted work for the three corners against 1.55.

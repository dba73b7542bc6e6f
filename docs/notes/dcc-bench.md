# Bench dcc: what failed on the way to it, and where its time goes

Bench dcc (benches/dcc.py, its steps in egal/dccbench.py) judges the duty-cycle corrector: EGAL's own ring
at the band and code of 5.0 GHz through d2s, dcc_trim and the link load, with duty_det on clk_out, the trim
searched by benches/dcc_stepper.sv in d_cosim (dcc_search's search, one decision a reference period, read
from duty_hi), ten fixed mismatch seeds, every transistor its own delvtrand (egal.mismatch). The runs below
are scratch runs of the bench's code at typical on this machine, 2026-12-20 and 21, with the first draft
of duty_det (its RC average settles in 8 to 10 ns) unless a line says otherwise.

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
egal.blocks.idac_gate_bias does; their seeds' frequencies are not used here.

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
+-0.3 ps more (with the reference held low, the pattern of the carries alone remained).

## Where its time goes

(filled in from the sign-off run)

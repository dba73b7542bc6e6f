# Bench loop placed its step one reference edge late: the logic's clock input cell glitched at the start

**What failed.** In the first closed-loop run on the register-programmed wrapper (typical, bench loop
of 07:04 UTC, 161 cycles), the step was placed at +150 ps for the reference edge whose decision the
logic was expected to act on first (edge 13, from the wrapper's comments: presets shown from R4 and R5,
first decision at R14 on the detector's decision of R13). The logic acted on the decision of edge 12,
and the code showed its preset one edge earlier than placed: the phase error at the first decision was
-378.5 ps instead of +150 ps. The ring had run one reference period less at the register defaults
(4.145 GHz) and one more at the presets (4.996 GHz), 3.2 ns x (1 - 4.145 / 4.996) = 545 ps of phase, the
difference seen. The rows still held (|step| 378.5 ps against at least 100), but the step was not the
one placed.

**Cause.** Every node starts at 0 V in the closed loop's transient (uic, from the balanced state the ring
needs). The kit BUFx2_ASAP7_75t_R that takes clk_ref to the logic has its input low, but its first
stage's output starts at 0 V too, so the second stage drives its output high until the first stage comes
up: a scratch run of the cell alone (typical) showed the output at 0.535 V at 2.6 ps, above the
adc_bridge's vdd/2 threshold. The logic counts that as a rising edge of clk_ref, so its reset is
released, and its registers are written, one reference edge earlier than the detector's count.

**Fix.** The bench no longer assumes the count. The open-loop runs of the band search hold the reference
low and carry the same input cell on clk_ref; the bench counts its output's rising edges there (one at
each corner so far) and takes the logic's edges (presets shown, first decision) that many edges earlier
(benches/loop.py, logic_edges). The placement run switches band and code at those edges, and the bench
reports the edge of the first decision from the record (first_cycle), with a note on standard error when
it differs from the one placed. Not run yet with the fix: typical and fast (the slow run of 07:54 UTC is
the first).

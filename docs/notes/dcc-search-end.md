# Duty-trim search: where it ends, its error budget, the 6-bit trim and the re-trim

The corrector's circuits (dcc_trim, duty_det) are designed to this interface: a 6-bit trim (TRIM_BITS = 6,
ports trim5..trim0, MSB first), code 32 the neutral centre, a larger code lowers the duty, about 0.8 to
1.5 ps of one edge a code at 5 GHz (0.4 to 0.75% of duty a code), monotonic; duty_det an averaging
detector whose `hi` (1 = duty above 50%) is compared on clk_ref's edge, settles in a few ns, with an
offset sigma of 0.25% of duty or less as its target. rtl/dcc_search.sv searches the code from `hi`.

## Where the search ends: one-sided, kept

The binary search (6 trials from the centre, each read after a wait of 32 reference cycles) ends at the
largest code whose duty the detector reads as above its threshold. With a monotonic trim and a settled
sign, the duty at the end lies in (thr, thr + s_c], thr the detector's threshold (50% plus its offset),
s_c the code step where the duty crosses it: anywhere from the threshold to one step above it.

An end within half a step would need to know which of the two codes around the threshold is nearer.
A sign-only detector does not say: at a settled input it reads 1 at one code and 0 at the next, whatever
the distance. What it would take:

- **Counting noisy reads** (read `hi` N times at each of the two codes; the one whose count is nearer N/2
  is nearer): works only when the detector's noise is of the order of a step. An averaging detector's is
  a small fraction of a step (its RC averages filter the comparator's noise), so the counts tie nearly
  always and the end is the one-sided one: no budget can count on it, and it costs two counters and 2N
  more cycles.
- **Dithering the code** between the two at the reference rate, so that the detector sees their mean:
  needs a detector that averages over many reference periods. duty_det settles in a few ns, about one
  reference period: it follows each code, and its reads at the two phases differ by most of a step.
- **Sound, from the analog side**: a half-weight code bit in dcc_trim (TRIM_BITS = 7 here, one more wait
  of 0.1 us; it is the same as a step half as large, and the one-sided end then lies within half of the
  6-bit step), or a threshold in duty_det that the logic can shift by half a step (a port, and a shift
  that must track the step over corners, with its own mismatch added to the offset).

So the logic keeps the one-sided end, and the budget below says what it asks of the corrector.

## Error budget at 5 GHz (% of duty; 1 ps of edge = 0.5%; the specification's row: 50 +- 2% after trim, under mismatch)

| term | step 0.8 ps | step 1.2 ps | step 1.5 ps |
|---|---|---|---|
| code step s | 0.40 | 0.60 | 0.75 |
| half step s/2 | 0.20 | 0.30 | 0.375 |
| detector error at 5 sigma (sigma 0.25: offset and noise at the decision together) | 1.25 | 1.25 | 1.25 |
| nonlinearity at the crossing, DNL 0.25 of a step (assumed; the interface gives monotonic only) | 0.10 | 0.15 | 0.19 |
| one-sided end, worst: 5 sigma + s (1 + DNL) | 1.75 | 2.00 | 2.19 |
| one-sided end, no DNL: 5 sigma + s | 1.65 | 1.85 | 2.00 |
| nearer-side end, if it were sound: 5 sigma + s (1 + DNL) / 2 | 1.50 | 1.63 | 1.72 |

How the terms add: the detector's error moves the threshold (either sign); the one-sided end adds up to
one local step above the threshold, and noise at a decision near a tie can end the search one code on
either side, within the detector's error again (a wrong decision keeps the duty within the noise of the
threshold on the wrong side, or within a step plus it above), so the noise belongs in the detector's
sigma. The sum is linear: the 5-sigma detector error and the worst step together.

What it says: the one-sided end holds 50 +- 2% with a margin of 0.2% when 5 sigma + s_c <= 1.8%, so with
the detector at 0.25% the largest code step at the crossing, nonlinearity included, must be 0.55% (1.1 ps)
or less; at 1.2 ps (the cycle model's figure) it has 0.15% of margin without DNL and none with 0.25; at
1.5 ps none. The detector could instead be held to 0.17% sigma with a 1.5 ps step and 0.25 DNL. The
nearer-side end would buy half a step (0.2 to 0.47%) but is not available from a sign, and a step half
as large buys the same. The requirement therefore goes to dcc_trim: its largest single step, the one at
the crossing, at most 1.1 ps at 5 GHz. A binary-weighted switched load has its largest DNL at the major
carry, 31 to 32, which is exactly where a die with no duty error crosses: a segmented (thermometer) top
or a check of that step on the corrector's bench. The range is not at stake: 64 codes of 0.8 ps are
51 ps, +-12.8% of duty, against the buffer's +-5% under mismatch at slow (docs/notes/d2s-mismatch-duty.md).

Not included, and not the search's: a duty change between the detector's node and the link's clock pins,
and the temperature's move after trim (the re-trim below answers it).

## The re-trim (register DCC, bit 5)

A write of DCC (0x0A) with bit 5 set (write one; it reads 0, and the same write sets the wait and the
sense) is a one-cycle pulse at the next edge (rtl/regs.sv). In TRACK, TRIM and DONE it starts dcc_search
again from the centre (rtl/seq.sv): DONE -> TRIM -> DONE, dcc_done 0 from the edge after the start until
the sixth decision, the filter and the lock detector running on; in TRACK the search runs and lock leads
to TRIM; skip_trim does not stop it. It is dropped in IDLE, CAL, ACQ and FAIL. From the centre and not
from the present code: the first search's end whatever the duty moved by, at a cost of at most five waits
(0.5 us) over a shorter search that would hold only for the move it assumes. Its duty meanwhile visits
the trials: a re-trim is for a link that idles. Two rules changed with it, both in the trim states: at
lock, TRACK goes to DONE only when no search is running (before, skip_trim = 1 with a search under way
went to DONE with dcc_done 0), and a re-trim at the edge where TRIM would end holds TRIM.

## Checks, and how each was shown to fail before the change

- tests/test_ctrl.py: test_trim_search_six_bits (the trials 32, 48, 40, 44, 46, 45 by hand, 32 edges each,
  dcc_done and DONE at their edges), test_retrim_in_done_restarts_from_the_centre (a duty move, then the
  write: trim 32, TRIM and dcc_done 0 at the next edge, six decisions of the wait written with it, the new
  end; the same write without the bit moves nothing), test_retrim_in_trim_and_dropped_in_acq,
  test_retrim_in_track_and_with_skip_trim; each replayed into the RTL in Icarus with STATUS read at every
  edge, so the sequencer's state is compared too. Each rule was broken in turn in a scratch copy (the
  model's TRIM end and TRACK rules, its re-trim start; the RTL's TRIM end and TRACK rules; regs' pulse on
  bit 4): every one made one to three of these tests fail. The state was compared through STATUS after
  the first try: without it the two RTL mutations of the sequencer passed (the state reaches no output).
- bench logic (benches/logic_tb/cases.py): duty_low and duty_high (duty 0.5 -+ 12 steps at the centre,
  detector offsets +0.37% and -0.41%), duty_rail (30.4 steps high: the end 62, one below the top code),
  each checking that the trim shows the search's trials from the centre in order, ends at the closed-form
  answer, lies within one step above the threshold and within 50 +- 2%; duty_retrim (trimmed at 51.98% at
  the centre, the duty moved by 4.5 steps at edge 900 to 53.48% at the first code, outside 50 +- 2%, the
  re-trim written at 960): dcc_done 0 from the edge after the write for at least six waits, TRIM then DONE,
  lock held and lol 0, the search's trials at the moved duty, the code following it (34 to 39). The four
  cases run 1000, 1000, 1000 and 1260 cycles (the earlier duty cases ran 1700: the search ends at edge 860).
- Before the change: the new bench and model on the RTL of 027374f (git archive into /tmp,
  LOGIC_CASES=duty_low,duty_high,duty_rail,duty_retrim,cold_typical): every case differs from egal.ctrl from
  edge 0 (trim 16, not 32), and the expectations fail too: duty_low's trials [16, 24, 20, 18, 19], duty_high
  and duty_rail end at 31 (57.80%, 68.84%), duty_retrim's first trim at 31, and no re-trim. The same old RTL
  with TRIM_BITS = 6 only: cold_typical, duty_low, duty_high and duty_rail pass with no edge different
  (the search was generic in its width), duty_retrim fails: dcc_done never drops, the code stays at 34
  (53.48%), 299 edges differ from edge 961 on.

## Figures

`signoff sim signoff/egal.toml logic --corner typical` (this logic, 26 cases, 2026-12-20 20:59 UTC):
failures 0, cases 26, cal_fail_cases 3, x_outputs 0; no edge differed between the RTL and egal.ctrl.
duty_low, duty_high, duty_rail end at 19, 44, 62; duty_retrim at 34 then 39 (logic, the cycle model's
plant). Cost, run back to back at 21:01 to 21:04 UTC at a load of about 11 on 8 cores (`/usr/bin/time
python3 benches/logic.py`, one copy of the tree each): 78.97 s user for the 26 cases against 75.04 s for
the 24 of the tree before (1.05 times).

`signoff sim signoff/egal.toml flow --corner typical` (this logic, once, 2026-12-20 21:05 to 21:29 UTC at a load of
10 to 13 on 8 cores): 286 flops at synthesis (165 DFFASRHQNx1, 116 DFFHQx4, 5 DFFLQx4: the trim's sixth
bit and the re-trim pulse, both with a reset; 121 without, as before), 5,904 cells and 632 um^2 after
routing (5,776 and 620 in the README's last CI run of the 284-flop logic), worst setup slack 83.7 ps at
slow and 76.3 ps at fast, hold 52.4 / 22.4 ps, 0 violations after detailed routing, no unconstrained
endpoint; band and dac at their ports 229.4 to 296.3 ps after the clk_ref edge at slow (bound 400 ps),
115.5 to 143.3 ps at fast; vectorless power at typical 3.63 mW. Bench flow's own figure: 1438 CPU-s
(1,381 s user and 62 s system by /usr/bin/time), taken on a loaded machine and not comparable with the
CI's 919 s.

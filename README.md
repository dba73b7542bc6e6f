# EGAL: a 5.0 GHz bang-bang digital PLL for a die-to-die forwarded clock (ASAP7, 0.7 V)

EGAL multiplies a 312.5 MHz reference by 16 to a 5.0 GHz clock, the forwarded clock of a
die-to-die chiplet link, on ASAP7 at 0.7 V (0.665 to 0.735 V) over 0 to 105 C. It is a bang-bang
digital PLL: a sense-amplifier flip-flop decides early or late at each reference edge, and a
proportional-integral filter in SystemVerilog, running at the reference rate, steers a
current-controlled ring. The ring is built from latch-coupled feed-forward differential delay
cells (the Type-A cell of "Integration Techniques of Phase Locked Loops for SoCs in Fine
Design-Rule Process", section 3.2.3), its range set by switched capacitor bands and tuned within a
band by a 10-bit PMOS-mirror current DAC whose resistor reference is low-pass filtered. The
logic starts the loop itself: a binary band search by counting the divided clock against the
reference, then a proportional-integral filter whose gains shift through four gears, each on its
integrator's own settling, from acquisition to tracking, with lock and loss-of-lock detection and a
register port. A duty-cycle corrector will follow the loop (its search is in the logic; its
circuits are not built yet).

```
 ref --> refbuf --+--> bbpd (sense-amp flop) --early--+
                  |        ^ fb                       v
                  |        |            +--------- egal_ctrl (SystemVerilog, 312.5 MHz)
                  |      div16 (TSPC)   |  band --> dco (latch-coupled feed-forward ring, capacitor bands)
                  |        ^            |  dac  --> idac (PMOS mirror, resistor reference) --itune--> dco
                  |        |            |                                                   | osc_p/osc_n
                  |        +--- clk <---+------------- d2s (differential to CMOS) <----------+
                  +--> clk_ref (logic)       clk = clk_out (the corrector is not built yet)
```

## Results

Every row of the specification at every corner, from `signoff run signoff/egal.toml` as `make test`
runs it in CI: `.ci/run` in a clean clone of commit 10baccb with an empty HOME, started
2026-12-19 02:23 UTC (its build/signoff/egal; the commits after it change only docs and comments).
It ended SIGNOFF OPEN, exit 0: every failing item is on signoff/pending. Every figure here
comes from the schematic: transistor netlists of blocks/ with junction areas and the stated wire
loads, simulated in ngspice 45 with the ASAP7 BSIM-CMG cards; nothing is drawn or extracted.
Corners: typical (tt, 0.70 V), slow (ss, 0.665 V, resistors and capacitors +20%), fast (ff,
0.735 V, -20%).

**Oscillator tuning, bench dco** (every band 0..15 at codes 0, 128, 255 from a balanced start;
idac, dco, d2s and the link load as transistors). Limits: f_low at most 4.0 GHz, f_high at least
5.0 GHz, overlap at least 10%, stalls 0. "2x": every wire load doubled (the rows *_2x).

| corner, temperature | f_low GHz | f_high GHz | overlap % | stalls | f_low 2x | f_high 2x | overlap 2x | stalls 2x |
|---|---|---|---|---|---|---|---|---|
| typical, 0 C   | 2.262 | 9.209 | 72.96 | 0 | 1.956 | 8.130 | 72.84 | 0 |
| typical, 105 C | 2.443 | 9.172 | 70.68 | 0 | 2.117 | 8.142 | 70.43 | 0 |
| slow, 0 C      | 1.587 | 7.345 | 69.27 | 0 | 1.352 | 6.287 | 69.85 | 0 |
| slow, 105 C    | 1.735 | 7.408 | 66.53 | 0 | 1.480 | 6.381 | 66.94 | 0 |
| fast, 0 C      | 3.258 | 11.474 | 76.48 | 0 | 2.874 | 10.449 | 76.00 | 0 |
| fast, 105 C    | 3.465 | 11.255 | 74.73 | 0 | 3.064 | 10.298 | 74.10 | 0 |

Every dco row is met at every corner and both temperatures (rows dco_f_low, dco_f_high,
dco_overlap, dco_stalls and their _2x rows). The tightest margin is the top of the range at slow
with doubled wire loads, 6.29 GHz against 5.0.

**Closed loop on transistors, bench loop** (egal_analog as transistors, egal_ctrl in Icarus through
d_cosim, a phase step at the detector, 110 reference cycles, 2 ps step; docs/notes/loop-step-check.md).
The bench measures the oscillator's gain first and picks the preset band, code and loop gains from it.

| row | limit | typical | slow | fast |
|---|---|---|---|---|
| lock_typical (typical), lock_corners (every corner): phase_pp_ps, held peak-to-peak | at most 20 ps | 12.59 | 9.81 | 12.10 |
| lock_step: step_ps, the step the run starts from | at least 100 ps | 147.77 | 141.16 | 151.87 |
| lock_hold: hold_cycles, cycles held after settling | at least 64 | 89 | 87 | 87 |
| lock_gear: gear_shifts | at least 1 | 1 | 1 | 1 |
| power: power_mw of the loop (the corrector is not built) | at most 40 mW, typical | 0.207 | (0.175) | (0.263) |
| for the record: preset band, code; gain MHz/LSB; settle cycles | | 5, 118; 7.31; 21 | 2, 104; 6.83; 23 | 10, 113; 7.53; 23 |

Power is judged at typical only; the other corners' figures are printed for the record. The
logic's own power (synthesised egal_ctrl) is not in the figure: the logic is simulated in Icarus.

**Not measured yet**: the rows of the phase-domain model (bw_track, peaking, lock_cold, jitter,
jitter_2x, the stretch row jitter_stretch), the model's agreement with the transistors
(agree_settle, agree_rms), the corrector (duty_low, duty_high, trim_step, dcc_samples, dcc_freq),
the logic bench (logic_*) and the logic's flow (flow_*): their benches are not built, and each is
on signoff/pending. No jitter figure is given: a noiseless transient has none, and the estimate
from .noise and the impulse sensitivity function comes with the model.

![oscillator tuning](docs/plots/dco_tuning.png)
![lock transient](docs/plots/lock_typical.png)

The plots: docs/plots/dco_tuning.png (bench dco at typical, 0 C) and docs/plots/lock_typical.png
(bench loop at typical) from that CI run's dco_tuning.csv and loop_cycles.csv, copied to
build/signoff/egal.ci/ and drawn with `python3 -m egal.plots DCO_CSV LOOP_CSV`. `make plots` draws them again from the last runs.

## Commands

    make            compile the logic for d_cosim and run bench loop at typical
    make test       pytest and Icarus tests, then `signoff run signoff/egal.toml` whole, then signoff/pending

`make test` is the test command; `.ci/run` installs what it needs and calls it. While designing:
`make dco` and `make loop` run one bench at typical, `make closure` runs the behavioural closure
deck in its four variants (a design aid, never a sign-off bench), `make plots` draws
docs/plots/*.png from the last runs' data.

## Sign-off

The project needs the sign-off command `signoff` (installed on the machine; `signoff help`). It is
the project's sign-off: `signoff run signoff/egal.toml` runs the benches at every corner and holds
each figure to the specification's limits (signoff/egal.limits.toml, an equal copy of the locked
file). Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on signoff/pending.

## Pending

signoff/pending lists, each with its reason, everything that fails in the sign-off run and
every part of the specification not built yet; `make test` prints it after the run. In short:

- **Rows whose bench is not built yet**: bench model (bw_track, peaking, lock_cold, jitter,
  jitter_2x; the stretch row jitter_stretch is printed as not measured and gates nothing), the
  model's agreement with bench loop (agree_settle, agree_rms), bench dcc (duty_low, duty_high,
  trim_step, dcc_samples, dcc_freq), bench logic (logic_failures, logic_cases, logic_cal_fail,
  logic_reset_x) and bench flow (flow_*).
- **Cells not built yet**: dcc_trim and duty_det (until then clk_out is the d2s output, loaded as
  stated), and the logic modules seq, band_search, lock_det, dcc_search and regs; egal_ctrl has
  only the ports that the filter needs.
- **Faults**: the planted wide latch (tests/faults/dco_latch_wide.patch) is a listed miss against
  dco_stalls: the three-stage ring with a latch as wide as its inverters slows down but does not
  stall at any corner measured (docs/notes/dco-latch-fault-no-stall.md); the same patch is caught
  through dco_f_high_2x by a second entry. Not written yet: a circuit fault that moves a row of the
  model, a fault in the logic and one in the flow.

Durations on this machine (8 cores, one ngspice thread a run), measured in the CI run above:
bench loop took 51 min 24 s at typical, 48 min 38 s at slow and 52 min 41 s at fast (run side by
side, each one core: the gain step, the placing run and the 110-cycle closed loop, most of it the
last at some 6.6 s of CPU a simulated nanosecond); the whole `.ci/run` took 83 min 18 s (4998 s, of which `make test` 4995 s), within the
two-hour limit and over the 30-minute aim. The sign-off run's spec check took 63 min (3796 s), its
faults check 20 min (1188 s). The run ended SIGNOFF OPEN: everything that failed
is on signoff/pending; fault dco_latch_wide_speed was caught, and dco_latch_wide (the same patch against
dco_stalls) is a listed miss.

## Layout of the project

    blocks/   SPICE subcircuits, one block a file      rtl/     SystemVerilog logic
    benches/  ngspice decks and bench scripts           egal/    Python: measurements, plots
    signoff/  egal.toml, the locked limits, pending     tests/   pytest, Icarus benches, cases, faults
    docs/     design conventions, plots/, notes/ (one note per design failure: what, why, the fix)

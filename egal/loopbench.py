"""Bench loop's steps: the open-loop tuning and placement, the closed loop on transistors (staged:
its length from the transistors' own settling), and the model's response to the same step.

benches/egal_bench.py (mode loop) sequences them; this module holds the work, each step a method of
LoopBench, which carries the corner (its folder, header, cell netlist, supply) and what earlier steps
measured. Every deck is built from the sign-off command's header and cell netlist and the parent
netlists blocks/dco.sp, blocks/div16.sp and blocks/egal_analog.sp.

1. Open-loop tuning (presets): egal_analog with static band and code levels, clk_out loaded by the
   link, fb, early and clk_ref by the logic's input cells, from the closed loop's own start (divider
   stages high). A binary search over the bands at the mid code finds the band nearest 5.0 GHz; one
   more code of that band gives the code for 5.0 GHz (interpolated) and the local gain.
2. Placing the step (place_step): one open-loop run with the closed loop's reference, whose band and
   code start at the logic's register defaults and switch to the presets when the logic's outputs
   would, gives the phase error at the edge whose decision the logic first acts on; the reference source
   is then delayed so that there the feedback lags the reference by the step
   (egal.loopdeck.place_delay). The same run then holds the presets' code plus and less HIST_SPAN and
   the code again: their frequencies are the model's tuning of the preset band
   (egal.loopdeck.model_points). One more point (the defaults' band at a second code) completes the
   tuning that the model needs, and one transient of the oscillator with DAC code steps at the presets
   (egal.dacstep.dac_step_response, dac_response) gives the model's DAC: each leg's delay when it turns
   on and when it turns off, the ring's lag and the logic's delay (egal.cycle.Plant, dac_bit_delays).
3. The closed loop (closed_loop): egal.loopdeck's deck, run in stages (egal.spice.run_staged): it
   halts first FIRST_ACT + MIN_SETTLE + HOLD + MARGIN reference cycles after the reference starts and
   then goes on, stage by stage, until the record holds all that the figures and the comparison need
   (next_halt): after the transistors' own settling, HOLD + MARGIN cycles (cycles_needed), with its last
   HOLD cycles within PP_STOP_S peak to peak (16 ps: the rows allow 20 and ask 64 cycles held; the bench
   asks 72 and 16 of itself, so that a run that stops holds both with margin by construction); three
   transistor settling times from the first
   decision (comparison_cycles); and the model's response over the same cycles settled (model_error).
   The logic outputs to egal_analog that the logic holds at one level from its first output on (the trim
   at its reset value, the band bits that the default and the preset give alike: tied_outputs) drive their
   ports through kit tie cells, not kit BUFx2 cells, and the run fails if the logic moves any of them
   (egal.loopdeck.check_tied). At most N_MAX cycles, the transient's stop time, which the halts reach within their count
   (MAX_STAGES): a run whose record never meets the stop rule ends there, its figures come from the
   whole run and miss their rows on their values, and where the comparison cannot be made on it the
   agreement's figures are left out (agreement_or_miss). Otherwise the figures are read from the record
   of the last halt, so hold_cycles meets HOLD + MARGIN on it exactly.
4. The model (model_agreement): the phase-domain model's response to the same step from the same
   presets against the transistors' (egal.measure.step_agreement). When the closed loop runs at another
   step than the placement run, the holds are run again at the closed loop's step before that attempt
   (the ring's frequency moves with the step), so that the staged run's stop rule and the comparison use
   the same model. Every open-loop run that stops with "timestep too small"
   is run again at 3 ps, then at 2 ps, as the closed loop is (docs/notes/agree-settle.md).

Units: seconds, hertz, volts unless a name says otherwise.
"""

import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# every module the bench uses is imported here, when the bench starts: a run then uses one version of
# the code from start to end, even when the tree changes while it runs
from . import cycle, dacstep, design, loopdeck, measure, oscfixture, spice, tuning
from .corner import Corner

__all__ = ["LoopBench", "cycles_needed", "comparison_cycles", "next_halt", "replay_halts", "reached_n_max", "run_stats",
           "level_source", "levels_source", "bits", "tied_outputs"]

T_REF = design.T_REF
F_TARGET = design.F_TARGET
STEP_PS = 450.0           # ps, the phase step placed at the detector (the row asks >= 100). Settling is
                          # counted to the last cycle outside 20% of the step from the final mean; gear 0's
                          # swings after the slew (the overshoot 35 to 75 ps, the limit cycle after it 15 to
                          # 45 ps) lay on that band's edge for steps of 150 to 300 ps, so that the settle
                          # jumped by a swing (4 to 8 cycles) between plants a few MHz apart and the model
                          # and the transistors could fall on either side (agree_settle). From some 420 ps
                          # the band holds every swing after the slew's first entry, with the unwind of
                          # gear 0's first sign change (rtl/pi_filter.sv): the settle is that entry
                          # (docs/notes/loop-gear-handover.md, "Third attempt")
HOLD = 64                 # reference cycles held after settling (the row asks >= 64)
MARGIN = 8                # reference cycles held after settling beyond the row's HOLD that the run asks of
                          # itself before it stops (72 in all): the margin on lock_hold by construction
                          # (docs/notes/loop-gear-handover.md). The figures are read from the very record
                          # on which next_halt found them held (the last halt's), and when the final mean
                          # moves the settling edge as the run grows, next_halt sees it at that halt and
                          # goes on
MIN_SETTLE = 10           # cycles from the first decision that the first halt allows for the settling
                          # (the least measured on transistors at any corner: 11)
STAGE_MIN = 2             # least cycles a stage adds (a halt costs a write and a read of the record)
PP_STOP_S = 16e-12        # s, the held peak-to-peak (the last HOLD cycles) that ends the run: 4 ps inside
                          # the specification's 20 ps of the rows lock_typical and lock_corners, a
                          # stricter stop than the rows' own limit (which stopped runs at 19.7 and
                          # 19.9 ps). The run goes on while the last HOLD cycles swing wider (a first
                          # gear's overshoot, a shift), up to N_MAX: the question is whether the loop
                          # comes to hold it for HOLD cycles
N_MAX = 220               # the longest closed-loop run (reference cycles): a bound, not a target
MAX_STAGES = math.ceil(N_MAX / STAGE_MIN) + 2   # halts the staged run may make (egal.spice.run_staged's
                          # count): enough for stages of STAGE_MIN cycles from time 0 to reach N_MAX. The run's
                          # first halt comes at some 80 cycles, and 50 halts (run_staged's default) of 2 cycles
                          # ended at some 180: a run that never met the stop rule then failed on its count
                          # before N_MAX and lost every figure (docs/notes/loop-stop-comparison.md)
TSTEP = 4e-12             # s, maximum time step (trap): 50 steps a 5 GHz period; checked by halving
                          # it once (docs/notes/loop-cost.md)
OPEN_NS = 3.0             # ns, length of each open-loop point of the band search and code step
OPEN_SKIP_NS = 1.0        # ns, the ring's start, left out of the frequency
CODE_MID = 1 << (design.DAC_BITS - 1)   # the band search's mid code (512)
CODE_SPAN = 256           # codes between the two open-loop points of the preset band (a quarter of the
                          # 10-bit range: a chord of the tuning whose bend is far below one code at 5 GHz)
PLACE_REF_S = 1.0e-9      # s, start of the reference source in the open-loop run of the placement
PLACE_AFTER = 3           # reference periods that the placement run goes on at the presets; the feedback
                          # is carried on from there to the first decision at its measured period
HIST_SPAN = 48            # codes: the placement run then holds the presets' code plus and less this and
                          # the code again, for the model's tuning of the preset band (loopdeck.model_points):
                          # gear 0's codes lay within some 48 of the presets' in the loop's records (415 to
                          # 498 about 452 at typical; docs/notes/agree-settle.md)
HIST_HOLD = 2             # reference periods each of those codes is held
HIST_SKIP = 0.5           # reference periods after each switch left out of its frequency
STEP_LADDER = (TSTEP, 0.75 * TSTEP, 0.5 * TSTEP)   # the steps tried in turn on "timestep too small"
# The corners at which the closed loop holds duty_det as its RC network and its loads alone (the detector's
# transistors left out: egal.dccbench.det_load_library, as bench dcc's decks with the trim on PWL sources).
# Equivalent for what bench loop judges there: the closed loop runs with skip_trim (the logic never reads
# duty_hi; its trim outputs are tied, and the run fails if the logic moves one, check_tied), and the
# detector reaches the loop only through its load on clk_ref (its clock inverter's and phase gate's
# gates, 0.23 to 0.32 fF of charge a period over vdd by its header, held as 0.27 fF, against 4.0 fF of
# wire and the other blocks' gates on that net) and on clk_out (R1 into its averager, kept as drawn; clk_out
# is not on the loop's path). The power row is judged at typical alone (the specification's power limit is
# given at typical), and there the closed loop holds the whole detector; at these corners the printed
# power_mw and power_det_uw are of the RC network, for the record only. The same closed loop at slow and at
# fast with the whole detector: the notes on the loop's cost.
DET_LOAD_CORNERS = ("slow", "fast")
DET_TRANSISTORS = 40      # duty_det's transistors (blocks/duty_det.sp): the load library must leave out all
SMALL_STEP_CORNERS = ()            # corners whose every run starts at 0.75 * TSTEP: none. The fast corner was
                                   # one while its runs stopped at 4 ps with "timestep too small"; the cause was
                                   # the link INVx4's nearly unloaded output, which now carries the wire of the
                                   # net to the link's next block (egal.loopdeck.LINK_OUT_F), and every run of
                                   # bench loop at fast goes through at 4 ps (docs/notes/loop-fast-step.md)
PARENTS = ["blocks/dco.sp", "blocks/div16.sp", "blocks/egal_analog.sp"]
# The logic's start in preset mode (benches/egal_cosim.sv): rst_n is released at the falling edge after
# the first reference edge (rst_edges 1); the rising edges after the release are R1, R2, ... (R1 = edge 1,
# counting the first edge as 0). The wrapper writes PRESET (band and code in one register) at R3 and
# CTRL with its start bit at R4: through edge 3 the outputs show the register defaults (band 8, code
# 512), after edge 3 the presets; the filter takes the presets at edge 5 and its first decision, taken
# at edge 6, acts on the detector's decision of edge 5. (Before the logic's start bit: presets after
# edges 4 and 5, first decision acted on at edge 13.) The gains are the logic's register defaults.
RST_EDGES = 1
DEFAULT_BAND, DEFAULT_CODE = 8, 1 << (design.DAC_BITS - 1)
TRIM_RESET = 1 << (design.TRIM_BITS - 1)   # the trim code's reset value (its centre, rtl/dcc_search.sv), which
                                   # the logic holds through the run with skip_trim
EDGE_BAND, EDGE_CODE = 3, 3        # reference edges (0 = first) after which band and code show the presets
FIRST_ACT = 5                      # the edge whose decision the logic first acts on
LOGIC_IFACE_S = 40e-12             # the logic's interface cells from a reference edge at the detector: its
                                   # input cell on clk_ref, the bridges and its output cell (egal.dacstep.
                                   # dac_step_response measures 31 to 55 ps over the corners)
LOGIC_DELAY_S = LOGIC_IFACE_S + design.LOGIC_OUT_DELAY_S   # from a reference edge at the detector to a logic
                                   # output at the analog pins (the interface and the logic's own output
                                   # delay, which d_cosim gives the closed loop): the open-loop runs switch then
LOGIC_SHOW_S = design.LOGIC_OUT_DELAY_S + 25e-12   # when the logic's reset values (the register defaults)
                                   # reach the analog pins in the closed loop: d_cosim delays its first
                                   # outputs at time 0 too, and every bit is low until then; then the bridge's
                                   # ramp and the output cell (1 + 23 ps at typical). The open-loop run of the
                                   # placement starts so, or the ring's phase at the first decision would
                                   # differ by tens of ps (docs/notes/loop-logic-delay.md)


def run_stats(log_text):
    """(accepted time points, transient Newton iterations) from a log with `rusage all`."""
    import re
    pts = re.findall(r"Accepted timepoints\s*=\s*(\d+)", log_text)
    its = re.findall(r"Transient iterations\s*=\s*(\d+)", log_text)
    if not (pts and its):
        raise RuntimeError("the log holds no rusage figures (accepted time points, iterations)")
    return int(pts[-1]), int(its[-1])


def bits(value, width):
    """The bits of value, most significant first."""
    return [(value >> k) & 1 for k in reversed(range(width))]


def tied_outputs(preset_band, default_band=DEFAULT_BAND, trim=TRIM_RESET):
    """The logic outputs to egal_analog that the closed loop's logic holds at one level from its first
    output on, {name: level}: every trim bit at the trim's reset value (the run skips the trim search), and
    each band bit that the register default and the preset give alike (the band shows the default until
    the presets are written, then the preset). Their ports take a kit tie cell (egal.loopdeck.closed_loop_deck's
    tied); the band bits that change at the presets keep their kit BUFx2. Raises on a band or trim out of range."""
    nb, nt = design.BAND_BITS, design.TRIM_BITS
    for name, v, n in (("preset band", preset_band, nb), ("default band", default_band, nb), ("trim", trim, nt)):
        if isinstance(v, bool) or not isinstance(v, (int, np.integer)) or not 0 <= v < (1 << n):
            raise ValueError(f"tied_outputs: {name} {v!r} is not a {n}-bit code")
    out = {f"band{k}": (int(preset_band) >> k) & 1 for k in reversed(range(nb))
           if ((int(preset_band) ^ int(default_band)) >> k) & 1 == 0}
    out.update({f"trim{k}": (int(trim) >> k) & 1 for k in reversed(range(nt))})
    return out


def level_source(name, node, before, after, t_switch, vdd):
    """A source of a static logic level on node: `before` (0 or 1) until t_switch, then `after`, with a
    20 ps edge (the logic's output edge); t_switch None: `after` from time 0."""
    if t_switch is None or before == after:
        return f"{name} {node} 0 {after * vdd:.4f}"
    return (f"{name} {node} 0 pwl(0 {before * vdd:.4f} {t_switch:.6e} {before * vdd:.4f} "
            f"{t_switch + 20e-12:.6e} {after * vdd:.4f})")


def levels_source(name, node, first, changes, vdd):
    """A source of logic levels on node: `first` (0 or 1) from time 0, then each (t_switch, level) of
    changes in turn, with 20 ps edges (the logic's output edge)."""
    pts, prev = [f"0 {first * vdd:.4f}"], first
    for t, b in changes:
        if b != prev:
            pts += [f"{t:.6e} {prev * vdd:.4f}", f"{t + 20e-12:.6e} {b * vdd:.4f}"]
        prev = b
    if len(pts) == 1:
        return f"{name} {node} 0 {first * vdd:.4f}"
    return f"{name} {node} 0 pwl({' '.join(pts)})"


def cycles_needed(fig, hold=HOLD, margin=MARGIN):
    """Reference cycles the record must hold for the figures: through the transistors' settling (the
    cycle after the last one outside 20% of the step from the final mean, egal.loopdeck.figures), then
    hold + margin."""
    return int(fig.first + fig.settle_cycles + hold + margin)


def comparison_cycles(rec, fig, hold=HOLD):
    """Reference cycles the record must hold for the comparison with the model
    (egal.measure.step_agreement over the record from the first decision, cycle fig.first):
    fig.first + egal.measure.agreement_cycles, three transistor settling times. None while the
    transistors have not settled within the record (their last cycle outside the band: figures'
    hold_cycles 0) or the record holds fewer than `hold` cycles from the first decision, where the
    settling cannot be counted yet. Raises when the record is settled from the first decision on."""
    if fig.hold_cycles == 0 or rec.err.size - fig.first < hold:
        return None
    err = np.asarray(rec.err[fig.first:], dtype=float)
    return int(fig.first + measure.agreement_cycles(err, err[0], hold))


def reached_n_max(data, ref_delay, n_max=N_MAX, t_ref=T_REF):
    """True when the closed loop's data reach its stop time, ref_delay + n_max reference periods (the
    staged run ended there, not by the stop rule)."""
    return bool(float(data["time"][-1]) >= (float(ref_delay) + n_max * t_ref) * (1 - 1e-9))


def next_halt(rec, preset_code, *, hold=HOLD, margin=MARGIN, stage_min=STAGE_MIN, pp_max_s=PP_STOP_S,
              t_ref=T_REF, model=None):
    """Where the staged closed loop halts next (s), or None when its record holds all that the figures
    and the comparison with the model need.

    rec: the per-cycle record so far (egal.loopdeck.per_cycle). The record is long enough when
      - it holds cycles_needed(figures) cycles (the transistors' settling, then hold + margin), and its
        last `hold` cycles lie within pp_max_s peak to peak (PP_STOP_S, 4 ps inside the rows' limit: the
        run goes on while the loop swings wider, up to N_MAX, which the staged run reaches within
        MAX_STAGES halts);
      - it holds comparison_cycles (three transistor settling times from the first decision, which
        egal.measure.step_agreement compares): more than cycles_needed once the transistors take more
        than (hold + margin) / 2 cycles to settle;
      - model (optional): a function of (rec, fig) that returns the model's per-cycle error over the
        same cycles from the first decision (LoopBench.model_error); its last cycle must lie within 20%
        of the step from its own final mean (egal.measure.settled), as step_agreement needs. This
        condition has not yet made a run longer: in the clean-clone CI run of c5ac363 every halt at the
        three corners follows from the other two alone (the same halts come from their per-cycle
        records, loop_cycles.csv, with no model): slow went on from 90 to 100 cycles for the held
        swing (42.6, 29.3, 29.3, 26.6, 23.8 and 19.7 ps peak to peak over the last `hold` cycles at
        90, 92, 94, 96, 98 and 100 cycles), typical to 141 for the comparison's 3 x 46 cycles from
        the first decision, fast from 92 to 94 for the swing.
    While the record is shorter than the figures need (hold + 2 cycles) or the logic has not yet moved
    the code from its preset, the run goes on by stage_min cycles; short of the cycles needed, it goes
    on to that many (at least stage_min more); with those but a wider swing or an unsettled model, by
    stage_min cycles. The halt is placed 0.6 of a period after the last wanted cycle's reference edge
    (its feedback edge and the half-period read of the code lie before it), counted from the record's
    last cycle. A record that
    egal.loopdeck.figures rejects for another reason (vectors of unequal length, no step, a code that
    never shows the preset) raises ValueError, as does one settled from the first decision on."""
    n = int(rec.t.size)
    code = np.asarray(rec.code)
    shown = np.flatnonzero(code == int(preset_code))
    acted = shown.size > 0 and np.any((code != int(preset_code)) & (np.arange(code.size) > shown[0]))

    def at(cycles):
        # counted on from the record's last cycle: a reference edge of the start with no feedback edge
        # within half a period has no row in the record (egal.loopdeck.per_cycle)
        return float(rec.t[-1] + (cycles - n + 0.6) * t_ref)

    if n < hold + 2 or (shown.size > 0 and not acted):
        return at(n + stage_min)
    fig = loopdeck.figures(rec, preset_code, hold)
    need = cycles_needed(fig, hold, margin)
    cmp_need = comparison_cycles(rec, fig, hold)
    if cmp_need is not None:
        need = max(need, cmp_need)
    if n < need:
        return at(max(need, n + stage_min))
    if fig.phase_pp_ps > pp_max_s * 1e12:
        return at(n + stage_min)
    if model is not None:
        err = np.asarray(rec.err[fig.first:], dtype=float)
        m = np.asarray(model(rec, fig), dtype=float)
        if m.size != err.size:
            raise ValueError(f"the model's record holds {m.size} cycles from the first decision, "
                             f"the transistors' {err.size}")
        if not measure.settled(m, err[0], hold):
            return at(n + stage_min)
    return None


FIRST_HALT_CYCLES = FIRST_ACT + MIN_SETTLE + HOLD + MARGIN + 1   # rows of the record at the staged run's
                                   # first halt (LoopBench.closed_loop halts 0.6 of a period after reference
                                   # edge FIRST_ACT + MIN_SETTLE + HOLD + MARGIN, the first edge being 0; a
                                   # transistor run's record may hold one row fewer there: a reference edge
                                   # of the start with no feedback edge nearby has none)


def replay_halts(rec, preset_code, *, first=FIRST_HALT_CYCLES, n_max=N_MAX, t_ref=T_REF, model=None, **kw):
    """The record's length at which the staged closed loop would have stopped, replayed on a complete
    per-cycle record (a transistor run's loop_cycles.csv, or the cycle model's trace as
    CycleRecord(t_s, err_s, code, gear)): next_halt on the first `first` cycles, then on as many cycles as
    each halt asks for, as LoopBench.closed_loop's staged run does. Returns (cycles, done): done False
    when the halts reach n_max first (the run would have ended at its stop time, as reached_n_max says;
    cycles is then n_max). model: as next_halt's (None: the record's own error, the model taken as equal
    to it). Raises when the stop falls beyond the record, or on a record next_halt rejects. Further
    keyword arguments go to next_halt (hold, margin, stage_min, pp_max_s)."""
    n_rec = int(np.asarray(rec.err).size)
    if not (np.asarray(rec.t).size == n_rec == np.asarray(rec.code).size == np.asarray(rec.gear).size):
        raise ValueError("replay_halts: record vectors differ in length")
    if model is None:
        model = lambda r, f: np.asarray(r.err[f.first:], dtype=float)   # noqa: E731
    n = int(first)
    while True:
        if n > n_rec:
            raise ValueError(f"replay_halts: the run goes on to {n} cycles, the record holds {n_rec}")
        part = loopdeck.CycleRecord(rec.t[:n], rec.err[:n], rec.code[:n], rec.gear[:n])
        nxt = next_halt(part, preset_code, model=model, t_ref=t_ref, **kw)
        if nxt is None:
            return n, True
        n_next = n + int(round((nxt - float(part.t[-1])) / t_ref - 0.6))
        if n_next >= n_max:
            return int(n_max), False
        n = n_next


@dataclass
class LoopBench:
    """The loop bench at one corner: folder (the run's), header and netlist (the sign-off command's),
    vdd (V), corner (its name), root (the project), note (a function taking a message for the log)."""

    folder: Path
    header: Path
    netlist: Path
    vdd: float
    corner: str
    root: Path
    note: object = print
    start_edges: list = field(default_factory=list)
    small_step: bool = False          # an open-loop run of this bench needed half the step
    _pg: list = field(default_factory=list)
    _start_noted: bool = False

    # ---------------------------------------------------------------- 1. open-loop tuning
    def pg_bias(self):
        """The idac's filtered gate bias at this corner (egal.oscfixture.idac_gate_bias, solved once)."""
        if not self._pg:
            self._pg.append(oscfixture.idac_gate_bias(Corner(self.folder, self.header, self.netlist, self.vdd)))
            self.note(f"idac gate bias pg = {self._pg[0]:.4f} V")
        return self._pg[0]

    def open_deck(self, band, code, tstop_ns, record, ref_delay=None, tstep=TSTEP, later=()):
        """egal_analog with static band and code levels, from the closed loop's start (divider stages
        high), its outputs fb, early and clk_ref each into a kit input cell and 0.15 fF of local wire
        and clk_out into the link, as in the closed loop. ref_delay None: the reference input is held
        low and band and code hold from time 0. A
        delay (s): the closed loop's reference from that time, and the band and code bits start low,
        show the logic's register defaults from LOGIC_SHOW_S and switch to `band` and `code` when the
        logic's outputs would (EDGE_BAND, EDGE_CODE), as in the closed loop; later: (time, code)
        switches of the code after that (the model's tuning holds)."""
        vdd = self.vdd
        # the placement run (a reference from ref_delay) drives the closed loop's tied outputs as the closed
        # loop does, through kit tie cells that start at their levels (egal.loopdeck.tie_lines), so that the
        # ring's start is the closed loop's: ideal sources there had put the fast corner's first feedback
        # edge 77 ps from the closed loop's (scratch run of 2026-12-21, docs/notes/loop-cost.md)
        tied = {} if ref_delay is None else tied_outputs(band)
        extra = self.tie_cell_netlists(tied) if tied else []
        parents = "\n".join(f".include {Path(p).resolve()}" for p in [self.root / q for q in PARENTS] + extra)
        ic = " ".join(f"v(xana.xdiv.q{k})={vdd:.4f}" for k in range(1, 5))
        t_band = t_code = None
        if ref_delay is None:
            # held low through the closed loop's 100 ohm, its source impedance (docs/notes/loop-fast-step.md)
            ref = "* the reference input is held low (no edge), through 100 ohm\nVref refsrc 0 0\nRref refsrc ref 100"
        else:
            tr = loopdeck.REF_RISE_S
            ref = ("* the reference: a pulse through 100 ohm with 25 ps 20-80% edges, as in the closed loop\n"
                   f"Vref refsrc 0 pulse(0 {{vdd}} {ref_delay:.6e} {tr:.4e} {tr:.4e} {T_REF / 2 - tr:.6e} {T_REF:.6e})\n"
                   "Rref refsrc ref 100")
            edge_band, edge_code, _ = self.logic_edges()
            t_band = ref_delay + edge_band * T_REF + LOGIC_DELAY_S
            t_code = ref_delay + edge_code * T_REF + LOGIC_DELAY_S
        nb, nd = design.BAND_BITS, design.DAC_BITS
        if later and ref_delay is None:
            raise ValueError("open_deck: later code switches need the reference's run (ref_delay)")
        if ref_delay is None:
            src = [level_source(f"Vb{k}", f"band{k}", x, x, None, vdd)
                   for k, x in zip(reversed(range(nb)), bits(band, nb))]
            src += [level_source(f"Vc{k}", f"dac{k}", x, x, None, vdd)
                    for k, x in zip(reversed(range(nd)), bits(code, nd))]
        else:
            # as in the closed loop: every bit low until the logic's reset values (the register defaults)
            # reach the pins, d_cosim's output delay and the bridge and output cell after time 0
            # (LOGIC_SHOW_S); the presets when the logic shows them; then the later codes. A band bit that
            # the default and the preset give alike is a kit tie cell in the closed loop (tied_outputs), and
            # here too (below)
            src = [levels_source(f"Vb{k}", f"band{k}", 0, [(LOGIC_SHOW_S, (DEFAULT_BAND >> k) & 1),
                                                          (t_band, (band >> k) & 1)], vdd)
                   for k in reversed(range(nb)) if f"band{k}" not in tied]
            src += [levels_source(f"Vc{k}", f"dac{k}", 0, [(LOGIC_SHOW_S, (DEFAULT_CODE >> k) & 1),
                                                           (t_code, (code >> k) & 1)]
                                  + [(t, (c >> k) & 1) for t, c in later], vdd)
                    for k in reversed(range(nd))]
        # the trim code at the logic's reset value (its centre code, rtl/dcc_search.sv), which the closed loop
        # holds (skip_trim), here from time 0: the trim moves clk_out's edges after the divider's tap, not
        # the ring or the feedback (in the placement run from tie cells, as in the closed loop)
        nt = design.TRIM_BITS
        src += [level_source(f"Vt{k}", f"trim{k}", x, x, None, vdd)
                for k, x in zip(reversed(range(nt)), bits(TRIM_RESET, nt)) if f"trim{k}" not in tied]
        if tied:
            src += ["* the outputs that the closed loop's logic holds at one level: kit tie cells, as there"]
            src += loopdeck.tie_lines(tied, vdd)
        src = "\n".join(src)
        pins = " ".join([f"band{k}" for k in reversed(range(nb))] + [f"dac{k}" for k in reversed(range(nd))]
                        + [f"trim{k}" for k in reversed(range(nt))] + ["0"])   # bias_fast at 0: the idac's switch off
        pg = self.pg_bias()
        return f"""* loop bench: open-loop tuning, band {band} code {code} ({self.corner})
.include {self.header}
* the cell netlist with duty_det as its RC network and loads alone (LoopBench.det_load_netlist)
.include {self.det_load_netlist()}
{parents}
.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-6 xtrtol=7 klu
* The band, code and trim bits are levels from sources (they stand for static logic levels), or in the
* placement run kit tie cells where the closed loop has them.
* duty_hi, fb, early and clk_ref are loaded by kit BUFx2 cells, the logic's input cells. As in the closed loop,
* the analog half has its own supply (vdd) and the kit cells another (vddl) at the same voltage.
Vdd vdd 0 {{vdd}}
Vddl vddl 0 {{vdd}}
{ref}
{src}
xana ref clk_out {pins} early fb clk_ref duty_hi vdd 0 egal_analog
xi_duty_hi 0 vddl duty_hi i_duty_hi BUFx2_ASAP7_75t_R
xi_fb 0 vddl fb i_fb BUFx2_ASAP7_75t_R
xi_early 0 vddl early i_early BUFx2_ASAP7_75t_R
xi_clk 0 vddl clk_ref i_clk BUFx2_ASAP7_75t_R
Clink clk_out 0 {{5f*wire_scale*cap_scale}}
xlink 0 vddl clk_out clk_link INVx4_ASAP7_75t_R
* the stated 0.15 fF of a local net on the input cells' outputs (egal.loopdeck.LOCAL_WIRE_F) and the 1.0 fF
* of the net from the link INVx4 to the link's next block (egal.loopdeck.LINK_OUT_F), as in the closed loop
Cw_iduty i_duty_hi 0 {{{loopdeck.LOCAL_WIRE_F:.3g}*wire_scale*cap_scale}}
Cw_ifb i_fb 0 {{{loopdeck.LOCAL_WIRE_F:.3g}*wire_scale*cap_scale}}
Cw_iearly i_early 0 {{{loopdeck.LOCAL_WIRE_F:.3g}*wire_scale*cap_scale}}
Cw_iclk i_clk 0 {{{loopdeck.LOCAL_WIRE_F:.3g}*wire_scale*cap_scale}}
Cw_link clk_link 0 {{{loopdeck.LINK_OUT_F:.3g}*wire_scale*cap_scale}}
.ic {ic}
* the idac's filtered mirror gate at its operating point and the analog supply node at vdd (uic takes
* every other node at 0 V: the filter capacitor between them then starts with its operating charge)
.ic v(xana.xidac.pg)={pg:.6f} v(xana.xidac.pbias)={pg:.6f} v(vdd)={vdd:.6f}
.save v(clk_out) v(fb) v(clk_ref) v(i_clk)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {tstep:.4e} {tstop_ns:.4f}n uic
rusage all
wrdata {record} v(clk_out) v(fb) v(clk_ref) v(i_clk)
.endc
.end
"""

    def ladder(self):
        """The steps tried in turn on "timestep too small": STEP_LADDER, from 0.75 * TSTEP at a corner of
        SMALL_STEP_CORNERS."""
        return STEP_LADDER[1:] if self.corner in SMALL_STEP_CORNERS else STEP_LADDER

    def open_run(self, band, code, tstop_ns, ref_delay=None, later=(), steps=None, tag=""):
        """Run open_deck; returns the rising edges (s) of clk_out, fb, clk_ref and i_clk (the output of
        the logic's input cell on clk_ref), and the step (s) the run was made at."""
        name = f"open_b{band}_c{code}" + ("" if ref_delay is None else "_place") + tag
        deck = self.folder / f"{name}.sp"
        # at the fast corner a 4 ps step has stopped an open-loop run with "timestep too small"
        # (docs/notes/loop-fast-step.md): such a run is made again at 3 ps, then at 2 ps (the closed
        # loop's own steps, so that the model's tuning and the closed loop come from the same step where
        # both stop at 4 ps), and fails then
        steps = self.ladder() if steps is None else tuple(steps)
        for tstep in steps:
            deck.write_text(self.open_deck(band, code, tstop_ns, f"{name}.txt", ref_delay, tstep, later))
            try:
                spice.run(deck, self.folder, f"{name}.log")
                break
            except RuntimeError as exc:
                if "timestep too small" not in str(exc).lower() or tstep == steps[-1]:
                    raise
                self.small_step = True
                self.note(f"{name}: timestep too small at {tstep * 1e12:g} ps; run again at a smaller step")
        data = spice.drop_repeated_times(spice.read_wrdata(
            self.folder / f"{name}.txt", ["time", "v(clk_out)", "v(fb)", "v(clk_ref)", "v(i_clk)"]))
        (self.folder / f"{name}.txt").unlink()
        return [measure.edge_times(data["time"], data[v], self.vdd / 2, "rise")
                for v in ("v(clk_out)", "v(fb)", "v(clk_ref)", "v(i_clk)")] + [tstep]

    @staticmethod
    def freq_between(edges, t_from, t_to, what):
        e = edges[(edges > t_from) & (edges < t_to)]
        if e.size < 3:
            raise RuntimeError(f"{what}: {e.size} rising edges of clk_out between {t_from * 1e9:.2f} and "
                               f"{t_to * 1e9:.2f} ns, fewer than the 3 that its frequency needs "
                               "(bench dco counts stalls)")
        return measure.frequency(e)

    def open_point(self, band, code):
        """Frequency (Hz) of clk_out between OPEN_SKIP_NS and OPEN_NS at a static band and code. The
        logic's input cell on clk_ref is watched too: from the all-zero start (uic) its output rises above
        vdd/2 for a few ps while its first stage comes up, and the logic counts that as a reference
        edge; the number of such edges (the reference is held low in these runs) goes to start_edges."""
        clk, _, _, i_clk, _ = self.open_run(band, code, OPEN_NS)
        self.start_edges.append(int(i_clk.size))
        f = self.freq_between(clk, OPEN_SKIP_NS * 1e-9, OPEN_NS * 1e-9, f"band {band} code {code}")
        self.note(f"open loop: band {band} code {code}: {f / 1e9:.4f} GHz")
        return f

    def find_band(self):
        """Binary search (the frequency falls as the band rises) for the band whose mid-code frequency
        is nearest F_TARGET: the bracket lo, hi with f(lo) >= F_TARGET > f(hi) is narrowed to adjacent
        bands, and the nearer of the two is taken. The ends 0 and the last band are measured only when
        the search reaches them. Returns (band, {band: frequency})."""
        seen = {}

        def f_at(b):
            if b not in seen:
                seen[b] = self.open_point(b, CODE_MID)
            return seen[b]

        lo, hi = 0, (1 << design.BAND_BITS) - 1
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if f_at(mid) >= F_TARGET:
                lo = mid
            else:
                hi = mid
        band = lo if abs(f_at(lo) - F_TARGET) <= abs(f_at(hi) - F_TARGET) else hi
        return band, seen

    def presets(self):
        """Preset band and code for 5.0 GHz and the local gain (Hz per LSB), with the measured points."""
        band, seen = self.find_band()
        f_mid = seen[band]
        other = CODE_MID - CODE_SPAN if f_mid > F_TARGET else CODE_MID + CODE_SPAN
        f_other = self.open_point(band, other)
        kdco = (f_mid - f_other) / (CODE_MID - other)
        if not kdco > 0:
            raise RuntimeError(f"band {band}: frequency does not rise with the code ({f_other / 1e9:.4f} GHz "
                               f"at {other}, {f_mid / 1e9:.4f} GHz at {CODE_MID})")
        code = int(round(CODE_MID + (F_TARGET - f_mid) / kdco))
        if not 0 <= code < (1 << design.DAC_BITS):
            raise RuntimeError(f"band {band}: 5.0 GHz lies outside the codes (code {code})")
        return band, code, kdco, [(band, CODE_MID, f_mid), (band, other, f_other)]

    def logic_edges(self):
        """(EDGE_BAND, EDGE_CODE, FIRST_ACT) counted in reference edges at the detector: the logic's
        count less the start-up edges of its input cell (start_edges, the same in every open-loop run)."""
        if not self.start_edges or len(set(self.start_edges)) != 1:
            raise RuntimeError(f"the logic's clk_ref input cell gave {self.start_edges} start-up edges "
                               "in the open-loop runs")
        g = self.start_edges[0]
        if g > 1:
            raise RuntimeError(f"the logic's clk_ref input cell rose {g} times at the start")
        if g and not self._start_noted:
            self._start_noted = True
            self.note("the logic's clk_ref input cell rises above vdd/2 at the start (uic): the logic counts "
                      "one reference edge more than the detector sees")
        return EDGE_BAND - g, EDGE_CODE - g, FIRST_ACT - g

    # ---------------------------------------------------------------- 2. the step
    def placement_run(self, band, code, steps=None, tag=""):
        """The open-loop run of the placement and of the model's tuning holds (see place_step). Returns
        a dict: the edges (clk, fb, ref: the reference's at the detector), the switch times t_band,
        t_code, the end of the placement's stretch t_stop, the holds (starts, codes) and the step the
        run was made at."""
        edge_band, edge_code, first_act = self.logic_edges()
        t_band = PLACE_REF_S + edge_band * T_REF
        t_code = PLACE_REF_S + edge_code * T_REF
        t_stop = t_code + PLACE_AFTER * T_REF
        hist = loopdeck.history_codes(code, HIST_SPAN)
        starts = [t_stop + LOGIC_DELAY_S + j * HIST_HOLD * T_REF for j in range(len(hist))]
        t_end = starts[-1] + HIST_HOLD * T_REF
        clk, fb, ref, _, step = self.open_run(band, code, t_end * 1e9, ref_delay=PLACE_REF_S,
                                              later=list(zip(starts, hist)), steps=steps, tag=tag)
        return dict(clk=clk, fb=fb, ref=ref[ref > PLACE_REF_S], t_band=t_band, t_code=t_code, t_stop=t_stop,
                    first_act=first_act, starts=starts, hist=hist, step=step)

    def held_points(self, run, band):
        """The model's tuning of the preset band from a placement_run: [(code, Hz)] of its holds."""
        held = loopdeck.history_frequencies(run["clk"], run["starts"], run["hist"], HIST_HOLD * T_REF,
                                            HIST_SKIP * T_REF)
        for c, f in held:
            self.note(f"open loop, after the presets ({run['step'] * 1e12:g} ps): band {band} code {c}: "
                      f"{f / 1e9:.5f} GHz")
        return held

    def place_step(self, band, code):
        """Delay of the reference source so that the feedback lags the reference edge FIRST_ACT by
        STEP_PS at the detector, the ring's frequencies at the presets and at the defaults, and the
        model's tuning of the preset band.

        One open-loop run with the reference from PLACE_REF_S and the band and code switched from the
        register defaults to the presets when the logic's outputs would (open_deck), PLACE_AFTER
        reference periods past the code's switch, gives the error e0 at edge FIRST_ACT (the feedback's
        last edges carried on at their measured period). Delaying the reference by d moves the switches
        by d as well: the ring runs d longer at the defaults' frequency f0 and the rest of its history
        moves by d, so the error becomes e0 - d * f0 / fp (fp: the frequency at the presets), modulo a
        feedback period. d is chosen to give STEP_PS, the smallest that keeps the source's start at
        0.3 ns or later.

        The same run then goes on, from the reference edge that ends the placement, through the codes
        of loopdeck.history_codes (the presets' code plus and less HIST_SPAN, and the code again), each
        held HIST_HOLD reference periods and switched when the logic's outputs would; the frequency of
        each, over its hold less the first HIST_SKIP periods, is the model's tuning of the preset band
        (loopdeck.model_points): the idac's legs then hold the states the closed loop gives them.
        Nothing of the placement is read past the end of its stretch, so the holds leave it as it was.
        Returns (delay, fp, f0, [(code, Hz)] of the holds, the step of the run)."""
        run = self.placement_run(band, code)
        clk, fb, ref = run["clk"], run["fb"], run["ref"]
        t_band, t_code, t_stop, first_act = run["t_band"], run["t_code"], run["t_stop"], run["first_act"]
        f0 = self.freq_between(clk, OPEN_SKIP_NS * 1e-9, t_band, f"band {DEFAULT_BAND} code {DEFAULT_CODE}")
        fp = self.freq_between(clk, t_code + 0.5 * T_REF, t_stop, f"band {band} code {code}")
        self.note(f"open loop, placement: {f0 / 1e9:.4f} GHz at the defaults, {fp / 1e9:.4f} GHz at the presets")
        fb = fb[(fb > t_code + 0.5 * T_REF) & (fb < t_stop)]
        if ref.size < 1 or fb.size < 1:
            raise RuntimeError(f"placement run: {ref.size} reference and {fb.size} settled feedback edges")
        t_div = design.N_DIV / fp
        t_ref = ref[0] + first_act * T_REF
        n = math.floor((t_ref - fb[-1]) / t_div + 0.5)
        e0 = fb[-1] + n * t_div - t_ref
        delay = loopdeck.place_delay(e0, f0, fp, STEP_PS * 1e-12, PLACE_REF_S, 0.3e-9)
        self.note(f"placement: phase {e0 * 1e12:.1f} ps (feedback less reference) at edge {first_act} "
                  f"for a reference at {PLACE_REF_S * 1e9:.2f} ns; reference delay {delay * 1e9:.4f} ns")
        return delay, fp, f0, self.held_points(run, band), run["step"]

    def dac_response(self, band, code, tstep):
        """The DAC-to-ring settling at the presets (egal.dacstep.dac_step_response, from the step tstep at
        which the placement run went through, so that a corner whose runs stop at 4 ps does not pay for
        a stopped run again): every leg's delay both ways, the ring's lag and the logic's delay, as the
        model's plant takes them (Plant.dac_bit_delays)."""
        r = dacstep.dac_step_response(Corner(self.folder, self.header, self.netlist, self.vdd), band, code,
                                      self.pg_bias(), tstep=tstep)
        self.note(f"DAC steps at band {band} code {code} ({r.tstep_s * 1e12:g} ps, {r.cpu_s:.1f} CPU-s): logic delay "
                  f"{r.logic_delay_s * 1e12:.1f} ps, ring lag {r.ring_lag_s * 1e12:.1f} ps (fit {r.ring_fit_ps:.3f} ps "
                  "rms); legs on/off (ps), top bit first: "
                  + ", ".join(f"{r.bit_on_s[k] * 1e12:.0f}/{r.bit_off_s[k] * 1e12:.0f}"
                              for k in sorted(r.measured_bits, reverse=True)))
        for st in r.steps:
            self.note(f"DAC step {st.from_code} -> {st.to_code}: {st.f0_hz / 1e9:.5f} -> {st.f1_hz / 1e9:.5f} GHz, "
                      "fraction of the new frequency after "
                      + ", ".join(f"{t * 1e9:g} ns {v:.2f}" for t, v in st.fractions.items()))
        return r.plant_delays()

    # ---------------------------------------------------------------- 3. the closed loop
    def closed_loop_netlist(self):
        """The cell netlist of the closed loop: the sign-off command's, or at DET_LOAD_CORNERS the copy of
        det_load_netlist."""
        return self.det_load_netlist() if self.corner in DET_LOAD_CORNERS else self.netlist

    def det_load_netlist(self):
        """A copy of the sign-off command's cell netlist in the run's folder with duty_det made its RC network
        and loads alone (egal.dccbench.det_load_library): the open-loop runs' netlist at every corner (they
        measure the ring's and the divider's edges, which the detector reaches only through its loads), and
        the closed loop's at DET_LOAD_CORNERS. Raises RuntimeError where the copy would not leave out exactly
        DET_TRANSISTORS transistors."""
        from . import dccbench
        try:
            text, dropped = dccbench.det_load_library(Path(self.netlist).read_text(), "duty_det")
        except ValueError as exc:
            raise RuntimeError(f"det_load_netlist: {exc}") from None
        if dropped != DET_TRANSISTORS:
            raise RuntimeError(f"det_load_netlist: the detector's load library left out {dropped} transistors, "
                               f"not duty_det's {DET_TRANSISTORS}")
        out = self.folder / "cells_det_load.spice"
        if not out.exists():
            out.write_text(f"* generated by egal/loopbench.py (LoopBench.det_load_netlist) from {self.netlist}: "
                           f"duty_det as its RC network and loads alone at {self.corner}\n" + text)
            self.note(f"duty_det as its RC network and loads alone in {out.name} ({dropped} transistors left out)")
        return out

    def tie_cell_netlists(self, tied):
        """The netlist files that define the kit tie cells the closed loop's tied outputs need (tied_outputs):
        none where the sign-off command's cell netlist already defines them, else one file in the run's
        folder with each missing cell as the kit's netlist holds it, its devices written as the sign-off
        command writes the kit's cells (egal.supply.kit_cell). Returns a list of paths."""
        from .supply import kit_cell
        text = Path(self.netlist).read_text().lower()
        need = sorted({loopdeck.TIE_CELLS[int(v)][0] for v in tied.values()})
        missing = [c for c in need if f".subckt {c.lower()} " not in text]
        if not missing:
            return []
        path = self.folder / "tie_cells.spice"
        path.write_text("* kit tie cells of the closed loop's tied outputs (egal.loopbench.tied_outputs), "
                        "from the kit's netlist (egal.supply.kit_cell)\n" + "".join(kit_cell(c) for c in missing))
        return [path]

    def compile_logic(self):
        """The simulation wrapper and the logic compiled for d_cosim (Icarus); returns the .vvp path."""
        vvp = self.folder / "egal_cosim.vvp"
        sources = [str(self.root / "benches/egal_cosim.sv")] + sorted(str(p) for p in (self.root / "rtl").glob("*.sv"))
        done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + sources, capture_output=True, text=True)
        if done.returncode != 0:
            raise RuntimeError(f"iverilog failed:\n{done.stdout}{done.stderr}")
        return vvp

    def closed_loop(self, band, code, ref_delay, vvp, model_at=None):
        """The closed loop, run in stages (module docstring, step 3); model_at: a function of the step
        (s) of an attempt that returns next_halt's model for it (the model's error over the record, a
        function of (rec, fig), with the model's tuning measured at that step), or None. Returns (log
        text, the run's data, the step used). A run that stops with "timestep too small" is made again at three quarters of
        the step, then at half (docs/notes/loop-fast-step.md); where an open-loop run of this bench
        already needed half the step, the closed loop starts at three quarters. The logic outputs that it
        holds at one level from its first output on (tied_outputs) drive their ports through kit tie cells;
        the run fails (RuntimeError, egal.loopdeck.check_tied) if the logic moves any of them."""
        plusargs = ["mode_preset", f"preset_band={band}", f"preset_dac={code}", "skip_trim=1",
                    f"rst_edges={RST_EDGES}"]
        self.note(f"plusargs {plusargs}")
        tstop = ref_delay + N_MAX * T_REF
        first = ref_delay + (FIRST_ACT + MIN_SETTLE + HOLD + MARGIN + 0.6) * T_REF
        split = self.root / "blocks" / "egal_analog.sp"
        tied = tied_outputs(band)
        self.note("closed loop: kit tie cells on the logic outputs that it holds at one level from its first "
                  "output on: " + ", ".join(f"{n}={v}" for n, v in tied.items()))
        parents = [self.root / p for p in PARENTS] + self.tie_cell_netlists(tied)
        vectors = loopdeck.record_vectors(tied=tied)[1:] + loopdeck.supply_vectors(split)
        deck = self.folder / "loop_run.sp"
        netlist = self.closed_loop_netlist()
        halts, cpu, model = [], [], [None]

        def halt_after(data):
            rec = loopdeck.per_cycle(data, self.vdd)
            nxt = next_halt(rec, code, model=model[0])
            halts.append(int(rec.t.size))
            used = f", ngspice CPU {cpu[-1][1]:.1f} s so far" if cpu and cpu[-1][1] is not None else ""
            self.note(f"closed loop: halted at {data['time'][-1] * 1e9:.2f} ns with {rec.t.size} cycles{used}; "
                      + ("done" if nxt is None else f"on to {nxt * 1e9:.2f} ns"))
            return nxt

        steps = STEP_LADDER[1:] if self.small_step else self.ladder()
        for tstep in steps:
            model[0] = model_at(tstep) if model_at is not None else None
            deck.write_text(loopdeck.closed_loop_deck(
                title=f"loop bench: closed loop ({self.corner})", header=self.header, netlist=netlist,
                parents=parents, vvp=loopdeck.wrapper_arg(vvp, self.folder),
                plusargs=plusargs, vdd=self.vdd,
                ref_delay_s=ref_delay, tstop_s=tstop, tstep_s=tstep, record="loop_run.txt",
                pg_v=self.pg_bias(), control=False, split_parent=split, tied=tied))
            try:
                log, data = spice.run_staged(deck, self.folder, "loop_run.log", tstep=tstep, tstop=tstop,
                                             first_stop=first, record="loop_run.txt", vectors=vectors,
                                             next_stop=halt_after, max_stages=MAX_STAGES, halt_cpu=cpu)
                break
            except RuntimeError as exc:
                if "timestep too small" not in str(exc).lower() or tstep <= 0.5 * TSTEP:
                    raise
                self.note(f"closed loop: timestep too small at {tstep * 1e12:g} ps; run again at a smaller step")
                halts.clear()
                cpu.clear()
        loopdeck.check_cosim_log(log)
        # the tied outputs: the logic must hold each at its tie cell's level from its first output on
        levels = loopdeck.check_tied(data, self.vdd, tied, LOGIC_SHOW_S)
        self.note(f"closed loop: the logic held its {len(tied)} tied outputs at their levels in every saved point "
                  f"from {LOGIC_SHOW_S * 1e9:.3f} ns and in each of {min(v.size for v in levels.values())} "
                  "reference cycles")
        if reached_n_max(data, ref_delay):
            self.note(f"closed loop: ran to its stop time at {N_MAX} cycles ({data['time'][-1] * 1e9:.2f} ns) "
                      f"after {len(halts)} halts, its record never meeting the stop rule: its figures come from "
                      "the whole run")
        return log, data, tstep

    # ---------------------------------------------------------------- 4. the model
    @staticmethod
    def model_trace(points, band, code, step_s, n_cycles, dac_delays):
        """The phase-domain model (egal.cycle: the logic's bit-exact model around a plant made from this
        corner's measured tuning and its DAC's measured leg delays, dac_response) from the same presets
        and step, placed at the filter's start."""
        plant = cycle.Plant(tuning=tuning.Tuning(points), dac_bit_delays=dac_delays)
        model = cycle.run(plant, n_cycles=n_cycles, seed=1, mode="preset", preset_band=band,
                          preset_code=code, step_s=step_s, rst_edges=RST_EDGES)
        if model.start_index < 0:
            raise RuntimeError("the model's filter never started")
        return model

    def model_error(self, points, band, code, rec, fig, dac_delays):
        """The model's phase error (s) a reference cycle over the transistors' record from the edge whose
        decision the logic first acts on (rec.err[fig.first:]): model_trace from the same presets and the
        same signed step, taken from the filter's start, as many cycles."""
        step_s = float(rec.err[fig.first])
        n_tr = rec.err.size - fig.first
        model = self.model_trace(points, band, code, step_s, FIRST_ACT + n_tr + 4, dac_delays)
        m = model.err_s[model.start_index:][:n_tr]
        if m.size < n_tr:
            raise RuntimeError(f"the model's record holds {m.size} cycles after its start, {n_tr} needed")
        return m

    def agreement_or_miss(self, points, band, code, rec, fig, dac_delays, at_n_max):
        """(model_agreement's dict, None), or (None, the reason) where the run reached N_MAX (at_n_max,
        reached_n_max) and the comparison cannot be made on its record (step_agreement's ValueError: the
        model or the transistors not settled within it, or fewer cycles than three transistor settling
        times): the loop's own figures then stand and the agreement's rows fail for want of a value.
        Elsewhere that ValueError is raised: the stop rule found all that the comparison needs."""
        try:
            return self.model_agreement(points, band, code, rec, fig, dac_delays), None
        except ValueError as exc:
            if not at_n_max:
                raise
            return None, str(exc)

    def model_agreement(self, points, band, code, rec, fig, dac_delays):
        """The model's response to the same step from the same presets (model_error), against the
        transistors' (egal.measure.step_agreement). points: the model's tuning (loopdeck.model_points:
        the preset band from the holds after the presets, and the register defaults' band, which the
        model's ring runs at before the presets). Both records are taken from the edge whose decision
        the logic first acts on; the model places the same signed step there."""
        m = self.model_error(points, band, code, rec, fig, dac_delays)
        return measure.step_agreement(m, rec.err[fig.first:], float(rec.err[fig.first]), HOLD)

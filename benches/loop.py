#!/usr/bin/env python3
"""Bench loop: the EGAL loop closed on transistors, the logic acting through d_cosim.

A command bench of the sign-off command (one run a corner). It works in $SIGNOFF_DIR and builds
its decks from $SIGNOFF_HEADER (models, temperature, corner parameters), $SIGNOFF_NETLIST (every
leaf block and the kit cells) and the parent netlists blocks/dco.sp, blocks/div16.sp and
blocks/egal_analog.sp. Steps, all at this corner:

1. Open-loop tuning (the presets). egal_analog with static band and code levels, its clk_out loaded
   by the link, fb and clk_ref by the logic's input cells, from the closed loop's own start (divider
   stages high). A binary search over the bands at the mid code finds the band nearest 5.0 GHz; one more
   code of that band gives the code for 5.0 GHz (interpolated) and the local gain.
2. Placing the step: one open-loop run with the closed loop's reference, whose band and code start at
   the logic's register defaults and switch to the presets when the logic's outputs would, gives the
   phase error at the edge whose decision the logic first acts on; the reference source is then
   delayed so that there the feedback lags the reference by STEP_PS (egal.loopdeck.place_delay).
   The same run then holds the presets' code plus and less HIST_SPAN and the code again: their
   frequencies are the model's tuning of the preset band (egal.loopdeck.model_points). One more point
   (the defaults' band at a second code) completes the tuning that the model needs, and one transient
   of the oscillator with DAC code steps at the presets (egal.blocks.dac_step_response) gives the
   model's DAC: each leg's delay when it turns on and when it turns off, the ring's lag and the
   logic's delay (egal.cycle.Plant, dac_bit_delays).
3. The closed loop (egal.loopdeck): egal_analog as transistors, the logic through d_cosim (Icarus),
   every logic output to egal_analog through a kit BUFx2_ASAP7_75t_R and every logic input taken from one, the link
   load on clk_out, the reference from 100 ohm with 25 ps 20-80% edges. Its length in reference cycles
   comes from the phase-domain model's run from the same presets and step (run_length): the first
   cycle after its settling from which HOLD cycles stay within PP_AIM_S peak to peak, plus HOLD,
   plus N_MARGIN.
4. The model's response to the same step from the same presets against the transistors'
   (agree_settle_pct, agree_rms_pct; egal.measure.step_agreement). When the closed loop ran at another
   step than the placement run (a retry at 3 or 2 ps), the holds are run again at the closed loop's
   step for this comparison. Every open-loop run that stops with "timestep too small" is run again at
   3 ps, then at 2 ps, as the closed loop is.

Figures (standard output, `name = number`; egal.loopdeck.figures):
  step_ps      |phase error| at the detector's pins at the edge whose decision the logic first acts on
  phase_pp_ps  peak-to-peak phase error over the last HOLD reference cycles of the run
  hold_cycles  reference cycles from settling to the end of the run; settled = the phase error stays
               within 20% of the step from its mean over the last HOLD cycles
  gear_shifts  gear changes the logic made in the run
  power_mw     mean power of egal_analog (loop and buffer; the corrector is not built yet) over the
               last HOLD cycles, from its own supply source
  agree_settle_pct, agree_rms_pct   the model against the transistors, as the limits file defines them
and, for the record: kdco_mhz_lsb, preset_band, preset_code, preset_f_ghz, settle_cycles (from the
first decision), first_cycle, model_settle_cycles.
The per-cycle data (phase error, DAC code, gear) goes to $SIGNOFF_DIR/loop_cycles.csv. The CPU time
of each part goes to standard error. A simulation that fails, aborts or measures nothing makes the
bench exit non-zero.
"""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from egal import design, loopdeck, measure, spice  # noqa: E402

T_REF = design.T_REF
F_TARGET = design.F_TARGET
STEP_PS = 150.0           # ps, the phase step placed at the detector (the row asks >= 100)
N_MARGIN = 10             # reference cycles added to the model's length
PP_AIM_S = 15e-12         # s, the model's held peak-to-peak that places the hold (the row's limit is 20 ps)
N_MAX = 220               # the longest closed-loop run (reference cycles): a bound, not a target
HOLD = 64                 # reference cycles held after settling (the row asks >= 64)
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
PARENTS = ["blocks/dco.sp", "blocks/div16.sp", "blocks/egal_analog.sp"]
# The logic's start in preset mode (benches/egal_cosim.sv): rst_n is released at the falling edge after
# the first reference edge (rst_edges 0 or 1); the rising edges after the release are R1, R2, ...
# (R1 = edge 1, counting the first edge as 0). Until R4 the outputs show the register defaults
# (band 8, code 512); the written PRESET_BAND shows from R4, PRESET_CODE from R5; the sequencer leaves
# its idle state at R13 and the filter's first decision is taken at R14, on the detector's decision of
# R13. The gains are the logic's register defaults.
RST_EDGES = 1
DEFAULT_BAND, DEFAULT_CODE = 8, 1 << (design.DAC_BITS - 1)
EDGE_BAND, EDGE_CODE = 4, 5        # reference edges (0 = first) after which band and code show the presets
FIRST_ACT = 13                     # the edge whose decision the logic first acts on
LOGIC_DELAY_S = 40e-12             # from a reference edge at the detector to a logic output at the analog
                                   # pins (buffer, bridges, kit BUFx2): the open-loop run switches then


def die(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def note(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def env(name):
    value = os.environ.get(name)
    if not value:
        die(f"${name} is not set: run this bench through the sign-off command")
    return value


DIR = Path(env("SIGNOFF_DIR"))
HEADER = Path(env("SIGNOFF_HEADER"))
NETLIST = Path(env("SIGNOFF_NETLIST"))
VDD = float(env("SIGNOFF_VDD"))
CORNER = env("SIGNOFF_CORNER")


def run_stats(log_text):
    """(accepted time points, transient Newton iterations) from a log with `rusage all`."""
    import re
    pts = re.search(r"Accepted timepoints\s*=\s*(\d+)", log_text)
    its = re.search(r"Transient iterations\s*=\s*(\d+)", log_text)
    if not (pts and its):
        raise RuntimeError("the log holds no rusage figures (accepted time points, iterations)")
    return int(pts.group(1)), int(its.group(1))


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


# --------------------------------------------------------------------------------------------
# 1. Open-loop tuning
# --------------------------------------------------------------------------------------------
def level_source(name, node, before, after, t_switch):
    """A source of a static logic level on node: `before` (0 or 1) until t_switch, then `after`, with a
    20 ps edge (the logic's output edge); t_switch None: `after` from time 0."""
    if t_switch is None or before == after:
        return f"{name} {node} 0 {after * VDD:.4f}"
    return (f"{name} {node} 0 pwl(0 {before * VDD:.4f} {t_switch:.6e} {before * VDD:.4f} "
            f"{t_switch + 20e-12:.6e} {after * VDD:.4f})")


def levels_source(name, node, first, changes):
    """A source of logic levels on node: `first` (0 or 1) from time 0, then each (t_switch, level) of
    changes in turn, with 20 ps edges (the logic's output edge)."""
    pts, prev = [f"0 {first * VDD:.4f}"], first
    for t, b in changes:
        if b != prev:
            pts += [f"{t:.6e} {prev * VDD:.4f}", f"{t + 20e-12:.6e} {b * VDD:.4f}"]
        prev = b
    if len(pts) == 1:
        return f"{name} {node} 0 {first * VDD:.4f}"
    return f"{name} {node} 0 pwl({' '.join(pts)})"


PG = []


def pg_bias():
    """The idac's filtered gate bias at this corner (egal.blocks.idac_gate_bias, solved once)."""
    if not PG:
        from egal import blocks
        PG.append(blocks.idac_gate_bias(blocks.Corner(DIR, HEADER, NETLIST, VDD)))
        note(f"idac gate bias pg = {PG[0]:.4f} V")
    return PG[0]


def open_deck(band, code, tstop_ns, record, ref_delay=None, tstep=TSTEP, later=()):
    """egal_analog with static band and code levels, from the closed loop's start (divider stages high).
    ref_delay None: the reference input is held low and band and code hold from time 0. A delay (s):
    the closed loop's reference from that time, and the band and code start at the logic's register
    defaults and switch to `band` and `code` when the logic's outputs would (EDGE_BAND, EDGE_CODE);
    later: (time, code) switches of the code after that (the model's tuning holds)."""
    parents = "\n".join(f".include {(ROOT / p).resolve()}" for p in PARENTS)
    ic = " ".join(f"v(xana.xdiv.q{k})={VDD:.4f}" for k in range(1, 5))
    t_band = t_code = None
    if ref_delay is None:
        # held low through the closed loop's 100 ohm, its source impedance (docs/notes/loop-fast-step.md)
        ref = "* the reference input is held low (no edge), through 100 ohm\nVref refsrc 0 0\nRref refsrc ref 100"
    else:
        tr = loopdeck.REF_RISE_S
        ref = ("* the reference: a pulse through 100 ohm with 25 ps 20-80% edges, as in the closed loop\n"
               f"Vref refsrc 0 pulse(0 {{vdd}} {ref_delay:.6e} {tr:.4e} {tr:.4e} {T_REF / 2 - tr:.6e} {T_REF:.6e})\n"
               "Rref refsrc ref 100")
        edge_band, edge_code, _ = logic_edges()
        t_band = ref_delay + edge_band * T_REF + LOGIC_DELAY_S
        t_code = ref_delay + edge_code * T_REF + LOGIC_DELAY_S
    b0, c0 = (DEFAULT_BAND, DEFAULT_CODE) if ref_delay is not None else (band, code)
    nb, nd = design.BAND_BITS, design.DAC_BITS
    src = [level_source(f"Vb{k}", f"band{k}", x, y, t_band)
           for k, x, y in zip(reversed(range(nb)), bits(b0, nb), bits(band, nb))]
    if later and ref_delay is None:
        raise ValueError("open_deck: later code switches need the reference's run (ref_delay)")
    if later:
        src += [levels_source(f"Vc{k}", f"dac{k}", (c0 >> k) & 1,
                              [(t_code, (code >> k) & 1)] + [(t, (c >> k) & 1) for t, c in later])
                for k in reversed(range(nd))]
    else:
        src += [level_source(f"Vc{k}", f"dac{k}", x, y, t_code)
                for k, x, y in zip(reversed(range(nd)), bits(c0, nd), bits(code, nd))]
    src = "\n".join(src)
    pins = " ".join([f"band{k}" for k in reversed(range(nb))] + [f"dac{k}" for k in reversed(range(nd))])
    return f"""* loop bench: open-loop tuning, band {band} code {code} ({CORNER})
.include {HEADER}
.include {NETLIST}
{parents}
.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-6 xtrtol=7 klu
* The band and code bits are levels from sources: they stand for static logic levels.
* fb and clk_ref are loaded by kit BUFx2 cells, the logic's input cells. As in the closed loop, the
* analog half has its own supply (vdd) and the kit cells another (vddl) at the same voltage.
Vdd vdd 0 {{vdd}}
Vddl vddl 0 {{vdd}}
{ref}
{src}
xana ref clk_out {pins} early fb clk_ref vdd 0 egal_analog
xi_fb 0 vddl fb i_fb BUFx2_ASAP7_75t_R
xi_clk 0 vddl clk_ref i_clk BUFx2_ASAP7_75t_R
Clink clk_out 0 {{5f*wire_scale*cap_scale}}
xlink 0 vddl clk_out clk_link INVx4_ASAP7_75t_R
.ic {ic}
* the idac's filtered mirror gate at its operating point and the analog supply node at vdd (uic takes
* every other node at 0 V: the filter capacitor between them then starts with its operating charge)
.ic v(xana.xidac.pg)={pg_bias():.6f} v(xana.xidac.pbias)={pg_bias():.6f} v(vdd)={VDD:.6f}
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


STEP_LADDER = (TSTEP, 0.75 * TSTEP, 0.5 * TSTEP)   # the steps tried in turn on "timestep too small"


def open_run(band, code, tstop_ns, ref_delay=None, later=(), steps=STEP_LADDER, tag=""):
    """Run open_deck; returns the rising edges (s) of clk_out, fb, clk_ref and i_clk (the output of the
    logic's input cell on clk_ref), and the step (s) the run was made at."""
    name = f"open_b{band}_c{code}" + ("" if ref_delay is None else "_place") + tag
    deck = DIR / f"{name}.sp"
    # at the fast corner a 4 ps step has stopped an open-loop run with "timestep too small"
    # (docs/notes/loop-fast-step.md): such a run is made again at 3 ps, then at 2 ps (the closed loop's
    # own steps, so that the model's tuning and the closed loop come from the same step where both stop
    # at 4 ps), and fails then
    for tstep in steps:
        deck.write_text(open_deck(band, code, tstop_ns, f"{name}.txt", ref_delay, tstep, later))
        try:
            spice.run(deck, DIR, f"{name}.log")
            break
        except RuntimeError as exc:
            if "timestep too small" not in str(exc).lower() or tstep == steps[-1]:
                raise
            note(f"{name}: timestep too small at {tstep * 1e12:g} ps; run again at a smaller step")
    data = spice.drop_repeated_times(
        spice.read_wrdata(DIR / f"{name}.txt", ["time", "v(clk_out)", "v(fb)", "v(clk_ref)", "v(i_clk)"]))
    (DIR / f"{name}.txt").unlink()
    return [measure.edge_times(data["time"], data[v], VDD / 2, "rise")
            for v in ("v(clk_out)", "v(fb)", "v(clk_ref)", "v(i_clk)")] + [tstep]


def freq_between(edges, t_from, t_to, what):
    e = edges[(edges > t_from) & (edges < t_to)]
    if e.size < 3:
        die(f"{what}: {e.size} rising edges of clk_out between {t_from * 1e9:.2f} and {t_to * 1e9:.2f} ns, "
            "fewer than the 3 that its frequency needs (bench dco counts stalls)")
    return measure.frequency(e)


START_EDGES = []                  # rising edges of the logic's clk_ref input cell with the reference low
START_NOTED = []


def open_point(band, code):
    """Frequency (Hz) of clk_out between OPEN_SKIP_NS and OPEN_NS at a static band and code. The logic's
    input cell on clk_ref is watched too: from the all-zero start (uic) its output rises above vdd/2 for
    a few ps while its first stage comes up, and the logic counts that as a reference edge; the number
    of such edges (the reference is held low in these runs) goes to START_EDGES."""
    clk, _, _, i_clk, _ = open_run(band, code, OPEN_NS)
    START_EDGES.append(int(i_clk.size))
    f = freq_between(clk, OPEN_SKIP_NS * 1e-9, OPEN_NS * 1e-9, f"band {band} code {code}")
    note(f"open loop: band {band} code {code}: {f / 1e9:.4f} GHz")
    return f


def find_band():
    """Binary search (the frequency falls as the band rises) for the band whose mid-code frequency is
    nearest F_TARGET: the bracket lo, hi with f(lo) >= F_TARGET > f(hi) is narrowed to adjacent bands,
    and the nearer of the two is taken. The ends 0 and the last band are measured only when the search
    reaches them (then every band is faster, or slower, than the target, and the end is the nearest).
    Returns (band, {band: frequency})."""
    seen = {}

    def f_at(b):
        if b not in seen:
            seen[b] = open_point(b, CODE_MID)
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


def presets():
    """Preset band and code for 5.0 GHz and the local gain (Hz per LSB), with the measured points."""
    band, seen = find_band()
    f_mid = seen[band]
    other = CODE_MID - CODE_SPAN if f_mid > F_TARGET else CODE_MID + CODE_SPAN
    f_other = open_point(band, other)
    kdco = (f_mid - f_other) / (CODE_MID - other)
    if not kdco > 0:
        die(f"band {band}: frequency does not rise with the code ({f_other / 1e9:.4f} GHz at {other}, "
            f"{f_mid / 1e9:.4f} GHz at {CODE_MID})")
    code = int(round(CODE_MID + (F_TARGET - f_mid) / kdco))
    if not 0 <= code < (1 << design.DAC_BITS):
        die(f"band {band}: 5.0 GHz lies outside the codes (code {code})")
    points = [(band, CODE_MID, f_mid), (band, other, f_other)]
    return band, code, kdco, points


def logic_edges():
    """(EDGE_BAND, EDGE_CODE, FIRST_ACT) counted in reference edges at the detector: the logic's count
    less the start-up edges of its input cell (START_EDGES, the same in every open-loop run)."""
    if not START_EDGES or len(set(START_EDGES)) != 1:
        raise RuntimeError(f"the logic's clk_ref input cell gave {START_EDGES} start-up edges in the open-loop runs")
    g = START_EDGES[0]
    if g > 1:
        raise RuntimeError(f"the logic's clk_ref input cell rose {g} times at the start")
    if g and not START_NOTED:
        START_NOTED.append(True)
        note("the logic's clk_ref input cell rises above vdd/2 at the start (uic): the logic counts one "
             "reference edge more than the detector sees")
    return EDGE_BAND - g, EDGE_CODE - g, FIRST_ACT - g


def placement_run(band, code, steps=STEP_LADDER, tag=""):
    """The open-loop run of the placement and of the model's tuning holds (see place_step). Returns a dict:
    the edges (clk, fb, ref: the reference's at the detector), the switch times t_band, t_code, the end
    of the placement's stretch t_stop, the holds (starts, codes) and the step the run was made at."""
    edge_band, edge_code, first_act = logic_edges()
    t_band = PLACE_REF_S + edge_band * T_REF
    t_code = PLACE_REF_S + edge_code * T_REF
    t_stop = t_code + PLACE_AFTER * T_REF
    hist = loopdeck.history_codes(code, HIST_SPAN)
    starts = [t_stop + LOGIC_DELAY_S + j * HIST_HOLD * T_REF for j in range(len(hist))]
    t_end = starts[-1] + HIST_HOLD * T_REF
    clk, fb, ref, _, step = open_run(band, code, t_end * 1e9, ref_delay=PLACE_REF_S,
                                     later=list(zip(starts, hist)), steps=steps, tag=tag)
    return dict(clk=clk, fb=fb, ref=ref[ref > PLACE_REF_S], t_band=t_band, t_code=t_code, t_stop=t_stop,
                first_act=first_act, starts=starts, hist=hist, step=step)


def held_points(run, band):
    """The model's tuning of the preset band from a placement_run: [(code, Hz)] of its holds."""
    held = loopdeck.history_frequencies(run["clk"], run["starts"], run["hist"], HIST_HOLD * T_REF, HIST_SKIP * T_REF)
    for c, f in held:
        note(f"open loop, after the presets ({run['step'] * 1e12:g} ps): band {band} code {c}: {f / 1e9:.5f} GHz")
    return held


def place_step(band, code):
    """Delay of the reference source so that the feedback lags the reference edge FIRST_ACT by STEP_PS
    at the detector, the ring's frequency at the presets and at the defaults, and the model's tuning of
    the preset band.

    One open-loop run with the reference from PLACE_REF_S and the band and code switched from the
    register defaults to the presets when the logic's outputs would (open_deck), PLACE_AFTER reference
    periods past the code's switch, gives the error e0 at edge FIRST_ACT (the feedback's last edges
    carried on at their measured period). Delaying the reference by d moves the switches by d as well: the ring runs d longer
    at the defaults' frequency f0 and the rest of its history moves by d, so the error becomes
    e0 - d * f0 / fp (fp: the frequency at the presets), modulo a feedback period. d is chosen to give
    STEP_PS, the smallest that keeps the source's start at 0.3 ns or later.

    The same run then goes on, from the reference edge that ends the placement, through the codes of
    loopdeck.history_codes (the presets' code plus and less HIST_SPAN, and the code again), each held
    HIST_HOLD reference periods and switched when the logic's outputs would; the frequency of each,
    over its hold less the first HIST_SKIP periods, is the model's tuning of the preset band
    (loopdeck.model_points): the idac's legs then hold the states the closed loop gives them. Nothing
    of the placement is read past the end of its stretch, so the holds leave it as it was.
    Returns (delay, fp, f0, [(code, Hz)] of the holds, the step of the run).
    """
    run = placement_run(band, code)
    clk, fb, ref = run["clk"], run["fb"], run["ref"]
    t_band, t_code, t_stop, first_act = run["t_band"], run["t_code"], run["t_stop"], run["first_act"]
    f0 = freq_between(clk, OPEN_SKIP_NS * 1e-9, t_band, f"band {DEFAULT_BAND} code {DEFAULT_CODE}")
    fp = freq_between(clk, t_code + 0.5 * T_REF, t_stop, f"band {band} code {code}")
    note(f"open loop, placement: {f0 / 1e9:.4f} GHz at the defaults, {fp / 1e9:.4f} GHz at the presets")
    fb = fb[(fb > t_code + 0.5 * T_REF) & (fb < t_stop)]
    if ref.size < 1 or fb.size < 1:
        die(f"placement run: {ref.size} reference and {fb.size} settled feedback edges")
    # the reference edge of the first decision, and the feedback train carried on at its period there
    t_div = design.N_DIV / fp
    t_ref = ref[0] + first_act * T_REF
    n = math.floor((t_ref - fb[-1]) / t_div + 0.5)
    e0 = fb[-1] + n * t_div - t_ref
    delay = loopdeck.place_delay(e0, f0, fp, STEP_PS * 1e-12, PLACE_REF_S, 0.3e-9)
    note(f"placement: error {e0 * 1e12:.1f} ps at edge {first_act} for a reference at {PLACE_REF_S * 1e9:.2f} ns; "
         f"reference delay {delay * 1e9:.4f} ns")
    return delay, fp, f0, held_points(run, band), run["step"]


def dac_response(band, code, tstep):
    """The DAC-to-ring settling at the presets (egal.blocks.dac_step_response, from the step tstep at
    which the placement run went through, so that a corner whose runs stop at 4 ps does not pay for a
    stopped run again): every leg's delay both ways, the ring's lag and the logic's delay, as the
    model's plant takes them (Plant.dac_bit_delays)."""
    from egal import blocks
    r = blocks.dac_step_response(blocks.Corner(DIR, HEADER, NETLIST, VDD), band, code, pg_bias(), tstep=tstep)
    note(f"DAC steps at band {band} code {code} ({r.tstep_s * 1e12:g} ps, {r.cpu_s:.1f} CPU-s): logic delay "
         f"{r.logic_delay_s * 1e12:.1f} ps, ring lag {r.ring_lag_s * 1e12:.1f} ps (fit {r.ring_fit_ps:.3f} ps rms); "
         "legs on/off (ps), top bit first: " + ", ".join(f"{r.bit_on_s[k] * 1e12:.0f}/{r.bit_off_s[k] * 1e12:.0f}"
                                                         for k in sorted(r.measured_bits, reverse=True)))
    for st in r.steps:
        note(f"DAC step {st.from_code} -> {st.to_code}: {st.f0_hz / 1e9:.5f} -> {st.f1_hz / 1e9:.5f} GHz, "
             "fraction of the new frequency after " + ", ".join(f"{t * 1e9:g} ns {v:.2f}" for t, v in st.fractions.items()))
    return r.plant_delays()


def model_trace(points, band, code, step_s, n_cycles, dac_delays):
    """The phase-domain model (egal.cycle: the logic's bit-exact model around a plant made from this
    corner's measured tuning and its DAC's measured leg delays, dac_response) from the same presets and
    step, placed at the filter's start."""
    from egal import cycle, tuning
    plant = cycle.Plant(tuning=tuning.Tuning(points), dac_bit_delays=dac_delays)
    model = cycle.run(plant, n_cycles=n_cycles, seed=1, mode="preset", preset_band=band,
                      preset_code=code, step_s=step_s, rst_edges=RST_EDGES)
    if model.start_index < 0:
        raise RuntimeError("the model's filter never started")
    return model


def run_length(points, band, code, dac_delays):
    """Reference cycles of the closed-loop run, from the model's run from the same presets and step: the
    first cycle n0 after the model has settled from which HOLD cycles of its phase error stay within
    PP_AIM peak to peak (a quarter below the row's 20 ps, for the model's own error against the
    transistors), plus HOLD, plus N_MARGIN. Which gear holds it is the logic's: with the 10-bit DAC the
    second gear's limit cycle already spans less than PP_AIM in the model. Raises when that exceeds N_MAX."""
    model = model_trace(points, band, code, STEP_PS * 1e-12, N_MAX, dac_delays)
    settled = model.start_index + max(model.settle_cycles, 0)
    err = np.asarray(model.err_s)
    n0 = None
    for k in range(settled, err.size - HOLD + 1):
        if np.ptp(err[k:k + HOLD]) <= PP_AIM_S:
            n0 = k
            break
    if n0 is None:
        raise RuntimeError(f"the model does not hold {PP_AIM_S * 1e12:.0f} ps peak to peak over {HOLD} cycles "
                           f"within {N_MAX} cycles")
    n = n0 + HOLD + N_MARGIN
    note(f"model: filter starts at edge {model.start_index}, settled at {settled}, gear {int(model.gear[n0])} at "
         f"the hold's start {n0} ({np.ptp(err[n0:n0 + HOLD]) * 1e12:.1f} ps peak to peak over {HOLD}): "
         f"closed loop of {n} cycles")
    if n > N_MAX:
        raise RuntimeError(f"the closed loop would need {n} reference cycles, more than N_MAX = {N_MAX}")
    return n


def model_agreement(points, band, code, rec, fig, dac_delays):
    """The phase-domain model's response to the same step from the same presets (egal.cycle, the logic's
    bit-exact model around a plant made from this corner's measured tuning), against the transistors'
    (egal.measure.step_agreement). points: the model's tuning (loopdeck.model_points: the preset band
    from the holds after the presets, and the register defaults' band, which the model's ring runs at
    before the presets). Both records are taken
    from the edge whose decision the logic first acts on; the model places the same signed step there."""
    step_s = float(rec.err[fig.first])
    n_tr = rec.err.size - fig.first
    model = model_trace(points, band, code, step_s, FIRST_ACT + n_tr + 4, dac_delays)
    m = model.err_s[model.start_index:][:n_tr]
    if m.size < n_tr:
        raise RuntimeError(f"the model's record holds {m.size} cycles after its start, {n_tr} needed")
    return measure.step_agreement(m, rec.err[fig.first:], step_s, HOLD)


# --------------------------------------------------------------------------------------------
# 2. The closed loop
# --------------------------------------------------------------------------------------------
def compile_logic():
    vvp = DIR / "egal_cosim.vvp"
    sources = [str(ROOT / "benches/egal_cosim.sv")] + sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + sources, capture_output=True, text=True)
    if done.returncode != 0:
        die(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return vvp


def main():
    for tool in ("ngspice", "iverilog"):
        if subprocess.run(["which", tool], capture_output=True).returncode != 0:
            die(f"{tool} is not on PATH")
    spice.write_spiceinit(DIR)
    cpu0 = cpu_children()

    band, code, kdco, points = presets()
    ref_delay, f_preset, f_default, held, place_tstep = place_step(band, code)
    if code not in [c for b, c, f in points]:
        points.append((band, code, f_preset))
    # the model's ring runs at the register defaults before the presets: a second code of that band
    if DEFAULT_BAND != band:
        points += [(DEFAULT_BAND, DEFAULT_CODE, f_default),
                   (DEFAULT_BAND, DEFAULT_CODE - CODE_SPAN, open_point(DEFAULT_BAND, DEFAULT_CODE - CODE_SPAN))]
    static = list(points)
    # the model's tuning: the preset band from the holds after the presets (loopdeck.model_points); its
    # DAC: every leg's measured delay (dac_response)
    points = loopdeck.model_points(static, held, band)
    dac_delays = dac_response(band, code, place_tstep)
    cpu1 = cpu_children()
    note(f"CPU of the open-loop tuning, the placement and the DAC steps: {cpu1 - cpu0:.1f} s")
    plusargs = ["mode_preset", f"preset_band={band}", f"preset_dac={code}", "skip_trim=1", f"rst_edges={RST_EDGES}"]
    note(f"presets band {band}, code {code} ({f_preset / 1e9:.4f} GHz), {kdco / 1e6:.3f} MHz/LSB; "
         f"reference delay {ref_delay * 1e9:.4f} ns; plusargs {plusargs}")
    vvp = compile_logic()

    n_cycles = run_length(points, band, code, dac_delays)
    tstop = ref_delay + n_cycles * T_REF
    deck = DIR / "loop_run.sp"
    # At the fast corner the closed loop has stopped at a 4 ps step with "timestep too small" a few
    # nanoseconds into the run (docs/notes/loop-fast-step.md): such a run is made again at 3 ps, then
    # at 2 ps, and the bench fails if that stops too. The step used is printed for the record.
    for tstep in (TSTEP, 0.75 * TSTEP, 0.5 * TSTEP):
        deck.write_text(loopdeck.closed_loop_deck(
            title=f"loop bench: closed loop ({CORNER})", header=HEADER, netlist=NETLIST,
            parents=[ROOT / p for p in PARENTS], vvp=vvp, plusargs=plusargs, vdd=VDD,
            ref_delay_s=ref_delay, tstop_s=tstop, tstep_s=tstep, record="loop_run.txt", pg_v=pg_bias()))
        try:
            log = spice.run(deck, DIR, "loop_run.log")
            break
        except RuntimeError as exc:
            if "timestep too small" not in str(exc).lower() or tstep <= 0.5 * TSTEP:
                raise
            note(f"closed loop: timestep too small at {tstep * 1e12:g} ps; run again at a smaller step")
            cpu1 = cpu_children()
    loopdeck.check_cosim_log(log)
    cpu2 = cpu_children()
    pts, its = run_stats(log)
    note(f"CPU of the closed loop: {cpu2 - cpu1:.1f} s ({(cpu2 - cpu1) / (tstop * 1e9):.2f} s a simulated ns; "
         f"{pts} time points, {its / pts:.2f} Newton iterations a point)")
    data = loopdeck.read_record(DIR / "loop_run.txt")
    rec = loopdeck.per_cycle(data, VDD)
    if rec.t.size < HOLD + 10:
        die(f"only {rec.t.size} reference cycles have a feedback edge nearby")
    fig = loopdeck.figures(rec, code, HOLD)
    ref_all = measure.edge_times(data["time"], data["v(clk_ref)"], VDD / 2, "rise")
    ref_all = ref_all[ref_all > ref_delay]
    k_first = int(round((rec.t[fig.first] - ref_all[0]) / T_REF))
    if k_first != logic_edges()[2]:
        note(f"the logic first acted on the decision of edge {k_first}, not {logic_edges()[2]} as placed")
    power = measure.mean_power(data["time"], data["i(vdda)"], VDD, rec.t[-HOLD], rec.t[-1]) * 1e3
    loopdeck.write_cycles_csv(DIR / "loop_cycles.csv", rec,
                              f"bench loop, corner {CORNER}: per reference cycle at the detector's pins")
    (DIR / "loop_run.txt").unlink()
    note(f"CPU of the bench's simulations: {cpu2 - cpu0:.1f} s")

    print(f"step_ps = {fig.step_ps:.3f}")
    print(f"phase_pp_ps = {fig.phase_pp_ps:.3f}")
    print(f"hold_cycles = {fig.hold_cycles}")
    print(f"gear_shifts = {fig.gear_shifts}")
    print(f"power_mw = {power:.4f}")
    print(f"kdco_mhz_lsb = {kdco / 1e6:.4f}")
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"preset_f_ghz = {f_preset / 1e9:.5f}")
    print(f"settle_cycles = {fig.settle_cycles}")
    print(f"first_cycle = {k_first}")
    print(f"tstep_ps = {tstep * 1e12:g}")
    if abs(tstep - place_tstep) > 1e-15:
        # the ring's frequency moves with the step (docs/notes/loop-cost.md): the model's tuning for the
        # comparison is measured again at the closed loop's step
        note(f"the closed loop ran at {tstep * 1e12:g} ps and the placement run at {place_tstep * 1e12:g} ps: "
             "its holds are run again at the closed loop's step for the model")
        points = loopdeck.model_points(static, held_points(placement_run(band, code, (tstep,), "_model"), band), band)
    agree = model_agreement(points, band, code, rec, fig, dac_delays)
    note(f"model against transistors: settle {agree['settle_model']} and {agree['settle_tr']} cycles")
    print(f"agree_settle_pct = {agree['agree_settle_pct']:.3f}")
    print(f"agree_rms_pct = {agree['agree_rms_pct']:.3f}")
    print(f"model_settle_cycles = {agree['settle_model']}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        die(str(error))

"""Bench dcc's steps: the duty-cycle corrector at 5.0 GHz, its trim searched under threshold mismatch.

benches/dcc.py sequences them at one corner; this module holds the work. Every deck is built from the
sign-off command's header and cell netlist and the parent netlists blocks/dco.sp, blocks/div16.sp and
blocks/egal_analog.sp, and instantiates egal_analog itself, the block that the IP ships:

  the reference: a pulse through 100 ohm with 25 ps 20-80% edges into egal_analog's ref;
  band and code: static levels from DC sources at 0 or vdd on egal_analog's band and dac pins (the levels
    that the logic's kit-cell drivers hold while the loop is locked; egal_analog carries their 2.0 fF);
  trim: each bit from the bench's driver through a kit BUFx2_ASAP7_75t_R (real edges) into egal_analog's
    trim pins, the driver's net carrying the stated 0.15 fF of a local net;
  duty_hi, clk_ref, fb and early: each into a kit BUFx2_ASAP7_75t_R, the logic's input cell, whose output
    carries 0.15 fF; duty_hi and clk_ref go on through an adc_bridge to the driver;
  clk_out: the link, 5 fF of wire and a kit INVx4_ASAP7_75t_R whose output carries 0.15 fF.
The analog half has its own supply source (Vdda), the kit cells theirs (Vddl), at the corner's vdd.

1. The band and code of 5.0 GHz (find_code), on the nominal circuit: bench dco's tuning fixture
   (egal.tuning.sweep, the same ring, idac and d2s) at codes 0 and the top code of every band, the band
   whose codes reach 5.0 GHz furthest from either end, then two codes about the linear estimate in it,
   interpolated: the code of 5.0 GHz and the local gain (Hz a code).
2. The trim sweep (sweep_trim), on the nominal circuit: one transient at that band and code with the
   trim driven by PWL sources (through the kit cells) through every code 0..63, each held HOLD_S; the
   delay from each rising and each falling edge of the d2s output (egal_analog's clk) to the same edge of
   clk_out, per code, from the edges at least SKIP_S after the code's change (egal.measure.edge_times).
   The duty at each code is the d2s output's duty plus the difference of the two delays over the period;
   the step of a code is the larger of the two delays' changes to the next code.
3. The mismatch seeds (run_seed): the same netlist with every transistor its own delvtrand
   (egal.mismatch, seeds SEEDS), the idac's filtered mirror gate started at that seed's own operating
   point (an .op of the seed's idac copy), and the trim searched in the transient by benches/dcc_stepper.sv
   in d_cosim: dcc_search's search, one decision every STEPPER_WAIT reference periods read from duty_hi (the detector's
   decision, never the waveform) at clk_ref's falling edge. After the search: the duty of clk_out over
   FINAL_PERIODS periods (egal.measure.duty_cycle) and the ring's frequency, the rising edges of the d2s
   output over the search's last reference period and the periods after it. A seed whose frequency
   (over CHECK_S, early in its run) leaves the corrector rows' window (F_LOW_HZ .. F_HIGH_HZ) is run again once at the code that
   the local gain gives for 5.0 GHz from its measured frequency.
Units: seconds, hertz, volts unless a name says otherwise.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import design, loopdeck, measure, mismatch, spice, tuning
from .corner import _bits

__all__ = ["SEEDS", "TrimSweep", "SeedResult", "DccBench", "sweep_figures", "read_stepper_log",
           "edge_delays"]

SEEDS = tuple(range(1, 11))        # fixed seeds of the mismatch draws (dcc_samples: at least 10)
F_TARGET_HZ = 5.0e9
F_LOW_HZ, F_HIGH_HZ = 4.95e9, 5.05e9   # the window of the specification's dcc_freq row
TSTEP = 4e-12                     # 50 steps a period, as bench loop (duty within 0.03 % of a 2 ps run: a scratch
                                  # check; at 5 ps a sweep stopped on the refbuf's inner node, "timestep too small")
TSTEP_AGAIN = 3e-12               # a run that stops with "timestep too small" is made again once at this step
SMALL_STEP_CORNERS = ("fast",)    # corners whose every run starts at TSTEP_AGAIN: at fast the sweep and every
                                  # seed stopped at 4 ps ("timestep too small") and ran again at 3 ps (scratch
                                  # run of 2026-12-21), as bench loop's fast corner does (loopbench)
REF_DELAY_S = 0.4e-9              # the reference's first edge
HOLD_S = 0.7e-9                   # each code of the trim sweep
SKIP_S = 0.4e-9                   # edges this soon after a code change are not read (clk_out settles: blocks/dcc_trim.sp)
SWEEP_START_S = 3.0e-9            # the sweep's first code change: the d2s's AC coupling has settled
FINAL_PERIODS = 6
STEPPER_WAIT = 2                  # reference periods a decision (benches/dcc_stepper.sv): the detector reads a
                                  # code 5.9 ns after the code's change (its settling within 0.1 % of duty
                                  # after a 12 % step is 8.2 to 10.5 ns, blocks/duty_det.sp; a 16-code trial
                                  # moves the duty by 3 to 8.5 %); at 1 period (2.7 ns) seed 8 ended at code 15,
                                  # 53.37 % at slow, on decisions read before the detector had settled
                                  # (docs/notes/dcc-bench.md); the logic waits 32 periods at its default
STEPPER_START_S = 2.8e-9          # the stepper's first trial: the first sampling edge of clk_ref after this
STEPPER_SAMPLE_FALL = 1           # duty_det decides on clk_ref's falling edge (blocks/duty_det.sp) ...
STEPPER_SAMPLE_S = 0.5e-9         # ... and the stepper reads its hi this long after that edge, past hi's delay
CHECK_S = (1.0e-9, 2.6e-9)        # a seed's frequency is read over this span first (the ring has settled)
# nodes started at vdd/2: the d2s's AC-coupled, self-biased input nodes (blocks/d2s.sp: each at its
# inverter's threshold, within 12 mV of vdd/2 at every corner) and the duty detector's RC averages
# (blocks/duty_det.sp: at the clock's mean and at vdd/2)
MID_NODES = ("xd2s.gp", "xd2s.gn", "xd2s.ap", "xd2s.an", "xdet.a1", "xdet.a2", "xdet.r1", "xdet.r2")
CURRENT_SPAN = 32                 # codes between the two nominal currents that give the idac's step
TRIAL_READ_S = 1.2e-9             # each trial's duty and edges are read over the last part of its period
LOCAL_WIRE_F = loopdeck.LOCAL_WIRE_F
LINK_WIRE_F = 5e-15
REF_SOURCE_OHM = 100.0
REF_RISE_S = loopdeck.REF_RISE_S
PARENTS = ("blocks/dco.sp", "blocks/div16.sp", "blocks/egal_analog.sp")
DUT = "egal_analog_dcc"           # egal_analog without its bang-bang detector (corrector_top)
DROPPED = ("xbbpd",)              # the instance that the bench's copy leaves out
DIVIDER = [                       # the divider's first two stages, as blocks/div16.sp joins them
    "* the divider's first two stages in place of div16 (egal.dccbench.corrector_top)",
    "xdiv1 clk dq1 dc2 vdd vss tspc_div2",
    "xdiv2 dc2 dq2 dc4 vdd vss tspc_div2",
    "Cw_dc2 dc2 vss {1.0f*wire_scale*cap_scale}",
    "Cw_dc4 dc4 vss {1.0f*wire_scale*cap_scale}",
    "Cw_dq1 dq1 vss {0.15f*wire_scale*cap_scale}",
    "Cw_dq2 dq2 vss {0.15f*wire_scale*cap_scale}",
]
TB = design.TRIM_BITS
INPUT_CELLS = ("duty_hi", "clk_ref")   # the logic's input cells on the analog half's outputs that the
                                       # bench keeps (early's and fb's drivers are left out, corrector_top)


def corrector_top(text):
    """The text of egal_analog_dcc: egal_analog (from text, the parent's netlist) with the same ports and
    the corrector's path as it is, but without its bang-bang detector (DROPPED) and with the divider's
    first two stages in place of div16 (DIVIDER). Neither is on the corrector's path: the detector takes
    clk_ref and fb and gives early, and the divider's later stages run from the second stage's output;
    each of their transistors would cost bench dcc a device evaluation in every Newton iteration of every
    seed's transient. The d2s output keeps its real load (the first stage, loaded by the second, and the
    1.0 fF of wire); clk_ref keeps its 4.0 fF, refbuf and the duty detector (the bang-bang detector's
    clock input, about 0.2 fF, is left out with it); fb, early and earlyb keep their wire loads, undriven."""
    out, inside, found = [], False, set()
    lines = text.splitlines()
    for i, line in enumerate(lines):
        low = line.strip().lower()
        if low.startswith(".subckt egal_analog "):
            inside = True
            out.append(line.replace(".subckt egal_analog ", f".subckt {DUT} ", 1))
            continue
        if inside:
            if low.startswith(".ends"):
                out.append(f".ends {DUT}")
                inside = False
                continue
            name = line.split()[0].lower() if line.split() else ""
            if name in DROPPED:
                found.add(name)
                continue
            if name == "xdiv":
                if line.split()[1:] != ["clk", "fb", "vdd", "vss", "div16"]:
                    raise ValueError(f"corrector_top: the divider's line is not the one expected: {line!r}")
                found.add(name)
                out += DIVIDER
                continue
            out.append(line)
    if not out or found != set(DROPPED) | {"xdiv"}:
        raise ValueError(f"corrector_top: no egal_analog with {', '.join(DROPPED)} and xdiv in the text")
    return "\n".join(out) + "\n"


def edge_delays(ref, out, max_delay):
    """For each edge of out, its delay after the latest edge of ref before it, where that delay is below
    max_delay (s): returns (times of those out edges, delays). ref, out: increasing edge times (s)."""
    ref = np.asarray(ref, float)
    out = np.asarray(out, float)
    if ref.ndim != 1 or out.ndim != 1 or np.any(np.diff(ref) <= 0) or np.any(np.diff(out) <= 0):
        raise ValueError("edge_delays: ref and out must be increasing 1-D edge times")
    if not max_delay > 0:
        raise ValueError(f"edge_delays: max_delay must be > 0, got {max_delay!r}")
    j = np.searchsorted(ref, out) - 1
    ok = j >= 0
    d = np.full(out.shape, np.inf)
    d[ok] = out[ok] - ref[j[ok]]
    keep = d < max_delay
    return out[keep], d[keep]


@dataclass
class TrimSweep:
    """The trim sweep at one corner: per code 0..63 the rising and falling edges' delays (s) from the
    d2s output to clk_out, the duty of clk_out (fraction), and the d2s output's own duty and period."""
    codes: np.ndarray
    delay_rise_s: np.ndarray
    delay_fall_s: np.ndarray
    duty: np.ndarray
    duty_in: float
    period_s: float


def sweep_figures(sw):
    """(step_max_s, the code step where it lies, range_low_s, range_high_s): the step is the larger of
    the two edges' delay changes from code k to k + 1, its maximum over the range; the range each side
    is the shift of the high time (fall delay less rise delay) from the centre code to code 0 and to
    the top code (positive: longer high time)."""
    dr, df = np.diff(sw.delay_rise_s), np.diff(sw.delay_fall_s)
    step = np.maximum(np.abs(dr), np.abs(df))
    k = int(np.argmax(step))
    high = sw.delay_fall_s - sw.delay_rise_s
    mid = len(sw.codes) // 2
    return float(step[k]), (int(sw.codes[k]), int(sw.codes[k + 1])), float(high[0] - high[mid]), \
        float(high[-1] - high[mid])


def read_stepper_log(text):
    """The stepper's decisions and result from an ngspice log: ([(bit, duty_hi)], final code). Raises
    when the start line, a decision or the result is missing, or the decisions are not TB bits MSB first."""
    if text is None:
        raise ValueError("read_stepper_log: log text missing")
    if not re.search(r"^dcc_stepper: wait=\d+ start_ps=\d+ sample_fall=[01] sample_ps=\d+ trim_bits=\d+", text, re.M):
        raise RuntimeError("the stepper did not start in d_cosim (no 'dcc_stepper: wait=' line)")
    dec = [(int(b), int(h)) for b, h in re.findall(r"^dcc_stepper: bit (\d+) duty_hi=([01])\s*$", text, re.M)]
    done = re.findall(r"^dcc_stepper: done trim=(\d+) at \d+ ps\s*$", text, re.M)
    if [b for b, _ in dec] != list(range(TB - 1, -1, -1)):
        raise RuntimeError(f"the stepper's decisions are {dec}, not one for each of bits {TB - 1}..0")
    if len(done) != 1:
        raise RuntimeError(f"the stepper printed {len(done)} results, not one")
    code = int(done[0])
    want = sum(h << b for b, h in dec)
    if code != want:
        raise RuntimeError(f"the stepper's result {code} differs from its decisions' code {want}")
    return dec, code


def trial_codes(decisions):
    """The trial codes of a search from its decisions [(bit, duty_hi)], MSB first: trial j is the result
    of the decisions before it with bit TB - 1 - j set (the centre code first)."""
    code, out = 0, []
    for bit, hi in decisions:
        out.append(code | (1 << bit))
        code |= (hi << bit)
    return out


def window_delays(t, clk, out, level, lo, hi, max_delay):
    """Mean delays (s) of clk_out's rising and falling edges after the d2s output's in [lo, hi)."""
    ri, fi = measure.edge_times(t, clk, level, "rise"), measure.edge_times(t, clk, level, "fall")
    ro, fo = measure.edge_times(t, out, level, "rise"), measure.edge_times(t, out, level, "fall")
    tr, dr = edge_delays(ri, ro, max_delay)
    tf, df = edge_delays(fi, fo, max_delay)
    a, b = dr[(tr >= lo) & (tr < hi)], df[(tf >= lo) & (tf < hi)]
    if a.size == 0 or b.size == 0:
        raise RuntimeError(f"no rising or falling edge of clk_out in [{lo:.4e}, {hi:.4e}) s")
    return float(a.mean()), float(b.mean())


@dataclass
class SeedResult:
    """One mismatch seed: the band and code it ran at, the stepper's decisions and final trim code, the
    duty of clk_out after the search (fraction) and at the centre code before it, the frequency (Hz)."""
    seed: int
    band: int
    code: int
    decisions: list
    trim: int
    duty: float
    duty_centre: float
    freq_hz: float
    runs: int = 1
    notes: list = field(default_factory=list)
    trials: list = field(default_factory=list)        # (code, duty) of each trial, its window's last part
    step_s: float = float("nan")                      # the last two trials' single-code edge shift (s)


class DccBench:
    """Bench dcc at one corner: folder (the run folder), header and netlist (the sign-off command's
    files), vdd (V), corner's name, root (the project), note (a function taking a progress line)."""

    def __init__(self, *, folder, header, netlist, vdd, corner, root, note=print):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.vdd, self.corner, self.root, self.note = float(vdd), str(corner), Path(root), note
        for p in (self.header, self.netlist):
            if not p.is_file():
                raise ValueError(f"missing file {p}")
        if not self.folder.is_dir():
            raise ValueError(f"folder {self.folder} is not an existing directory")
        texts = [self.netlist.read_text()]
        for p in PARENTS:
            path = self.root / p
            if not path.is_file():
                raise ValueError(f"missing parent netlist {path}")
            texts.append(path.read_text())
        self.library = "\n".join(texts + [corrector_top((self.root / "blocks" / "egal_analog.sp").read_text())])
        self.nominal_current = None   # (i at the 5 GHz code, i at that code + CURRENT_SPAN, CURRENT_SPAN), nominal
        spice.write_spiceinit(self.folder)

    # ---------------------------------------------------------------- 1. the 5.0 GHz band and code
    def find_code(self):
        """(band, code, gain Hz a code) of 5.0 GHz on the nominal circuit (module docstring, step 1)."""
        top = (1 << design.DAC_BITS) - 1
        pts = [(b, c) for b in range(1 << design.BAND_BITS) for c in (0, top)]
        res = tuning.sweep(pts, self.folder, self.header, self.netlist, self.vdd, name="dcc_bands", n_periods=2)
        f = {(p.band, p.code): p.freq_hz for p in res}
        best = None
        for b in range(1 << design.BAND_BITS):
            lo, hi = f[(b, 0)], f[(b, top)]
            if lo <= 0 or hi <= 0 or not lo < F_TARGET_HZ < hi:
                continue
            c = (F_TARGET_HZ - lo) / (hi - lo) * top
            margin = min(c, top - c)
            if best is None or margin > best[0]:
                best = (margin, b, c)
        if best is None:
            raise RuntimeError("no band reaches 5.0 GHz between its codes 0 and the top (the dco rows)")
        _, band, c0 = best
        ca, cb = max(0, int(round(c0)) - 32), min(top, int(round(c0)) + 32)
        res = tuning.sweep([(band, ca), (band, cb)], self.folder, self.header, self.netlist, self.vdd,
                           name="dcc_codes", n_periods=4)
        fa, fb = res[0].freq_hz, res[1].freq_hz
        if not (fa > 0 and fb > fa):
            raise RuntimeError(f"band {band}: codes {ca} and {cb} give {fa} and {fb} Hz, not rising")
        gain = (fb - fa) / (cb - ca)
        code = int(round(ca + (F_TARGET_HZ - fa) / gain))
        if not 0 <= code <= top:
            raise RuntimeError(f"band {band}: the 5.0 GHz code {code} lies outside the DAC's range")
        self.note(f"5.0 GHz: band {band}, code {code} (codes {ca}, {cb}: {fa / 1e9:.5f}, {fb / 1e9:.5f} GHz; "
                  f"{gain / 1e6:.3f} MHz a code)")
        return band, code, gain

    # ---------------------------------------------------------------- the deck
    def _instances(self):
        """The top-level instances (each drawn its own mismatch): egal_analog and the kit cells."""
        b = " ".join(f"b{k}" for k in reversed(range(design.BAND_BITS)))
        c = " ".join(f"c{k}" for k in reversed(range(design.DAC_BITS)))
        t = " ".join(f"trim{k}" for k in reversed(range(TB)))
        # bias_fast at 0: the idac's fast-start switch off, the logic's state after its start-up
        lines = [f"xana ref clk_out {b} {c} {t} 0 early fb clk_ref duty_hi vdda 0 {DUT}",
                 "xlink 0 vddl clk_out clk_link INVx4_ASAP7_75t_R"]
        lines += [f"xi_{n} 0 vddl {n} i_{n} BUFx2_ASAP7_75t_R" for n in INPUT_CELLS]
        lines += [f"xo_trim{k} 0 vddl l_trim{k} trim{k} BUFx2_ASAP7_75t_R" for k in reversed(range(TB))]
        return "\n".join(lines) + "\n"

    def netlist_text(self, seed):
        """The library and the top-level instances, with every transistor its own delvtrand when seed is
        a whole number (egal.mismatch.apply), as they are for seed None. Returns (library text, instances
        text, draws): the library holds every subcircuit (a seed's copies too), the instances text the
        top-level lines that instantiate them."""
        if seed is None:
            return self.library + "\n", self._instances(), []
        text, draws = mismatch.apply(self.library, int(seed), top_text=self._instances())
        lib, top = mismatch.split_top(text)
        return lib, top, draws

    def idac_bias(self, net_file, seed_text, codes=()):
        """The operating point of this netlist's own idac (the copy that egal_analog's xidac names): the
        filtered mirror gate pg (V) with the code bits low and iout into 0.40 V (egal.oscfixture.idac_gate_bias),
        and, for each code of codes, the output current (A) of another instance at that code into 0.40 V
        (with its own pg at its operating point). Every idac's bias_fast is at 0, as in every running deck
        (the fast-start switch off). Returns (pg, [currents])."""
        sub = mismatch.subckt_of(seed_text, "xana.xidac") if "__mm" in seed_text else "idac"
        nb = design.DAC_BITS
        bits = " ".join(f"c{k}" for k in reversed(range(nb)))
        name = net_file.stem + "_bias"
        # the subcircuits alone (NAME_lib.sp, beside the instances file): the bias deck holds the idac only
        lib_file = net_file.with_name(net_file.name.replace("_net.sp", "_lib.sp"))
        lines = [f"* bench dcc: the idac's filtered gate bias and output current ({net_file.stem})",
                 f".include {self.header.resolve()}", f".include {lib_file.resolve()}",
                 "Vdd vdd 0 {vdd}"] + [f"vc{k} c{k} 0 dc 0" for k in reversed(range(nb))] + \
                [f"xbias {bits} 0 iout vdd 0 {sub}", "vho iout 0 dc 0.40"]
        for j, c in enumerate(codes):
            lv = _bits(int(c), nb, "code")
            lines += [f"vq{j}_{k} q{j}_{k} 0 dc {self.vdd if x else 0:g}" for k, x in zip(reversed(range(nb)), lv)]
            lines += [f"xcur{j} " + " ".join(f"q{j}_{k}" for k in reversed(range(nb))) + f" 0 io{j} vdd 0 {sub}",
                      f"vio{j} io{j} 0 dc 0.40"]
        lines += [".control", "op", "print v(xbias.pg)"] + [f"print i(vio{j})" for j in range(len(codes))] + \
                 [".endc", ".end"]
        (self.folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
        log = spice.run(f"{name}.sp", self.folder, f"{name}.log")
        vals = re.findall(r"^\s*v\(xbias\.pg\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if len(vals) != 1:
            raise RuntimeError(f"{name}: {len(vals)} printed values of v(xbias.pg), expected 1")
        pg = float(vals[0])
        if not 0.05 < pg < self.vdd:
            raise RuntimeError(f"{name}: pg = {pg!r} V is not a mirror gate bias at vdd {self.vdd}")
        cur = []
        for j in range(len(codes)):
            v = re.findall(rf"^\s*i\(vio{j}\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
            if len(v) != 1:
                raise RuntimeError(f"{name}: {len(v)} printed values of i(vio{j}), expected 1")
            cur.append(float(v[0]))
        return pg, cur

    def deck(self, *, title, net_file, band, code, pg_v, tstop, record, trim=None, sim_args=None, control=True,
             tstep=TSTEP):
        """The transient deck and the vectors it saves: trim is a list of (time s, code) for PWL drivers
        (the sweep), or None with sim_args for the stepper in d_cosim; control: end with the .control
        section that runs the transient and writes the record (False: for egal.spice.run_staged)."""
        vdd = self.vdd
        t_ref = design.T_REF
        tr = REF_RISE_S / 0.6
        pw = t_ref / 2 - tr
        lines = [f"* {title}", f".include {self.header.resolve()}", f".include {net_file.resolve()}",
                 f".options {loopdeck.DECK_OPTIONS} klu",
                 "* the reference: a pulse through 100 ohm with 25 ps 20-80% edges",
                 f"Vref refsrc 0 pulse(0 {{vdd}} {REF_DELAY_S:.4e} {tr:.4e} {tr:.4e} {pw:.6e} {t_ref:.6e})",
                 f"Rref refsrc ref {REF_SOURCE_OHM:g}",
                 "Vdda vdda 0 {vdd}", "Vddl vddl 0 {vdd}",
                 "* static band and code levels (the logic's drivers hold them while locked)"]
        lines += [f"vb{k} b{k} 0 {vdd if x else 0:g}" for k, x in zip(reversed(range(design.BAND_BITS)),
                                                                       _bits(band, design.BAND_BITS, "band"))]
        lines += [f"vc{k} c{k} 0 {vdd if x else 0:g}" for k, x in zip(reversed(range(design.DAC_BITS)),
                                                                       _bits(code, design.DAC_BITS, "code"))]
        lines += [f"Clink clk_out 0 {{{LINK_WIRE_F:.3g}*wire_scale*cap_scale}}",
                  f"Cw_link clk_link 0 {{{LOCAL_WIRE_F:.3g}*wire_scale*cap_scale}}"]
        lines += [f"Cw_i_{n} i_{n} 0 {{{LOCAL_WIRE_F:.3g}*wire_scale*cap_scale}}" for n in INPUT_CELLS]
        lines += [f"Cw_l_trim{k} l_trim{k} 0 {{{LOCAL_WIRE_F:.3g}*wire_scale*cap_scale}}" for k in reversed(range(TB))]
        if trim is not None:
            lines.append("* the trim bits from PWL drivers (0 or vdd, 20 ps edges) into the kit cells")
            for k in reversed(range(TB)):
                pts, last = [], None
                for t, c in trim:
                    v = vdd if (int(c) >> k) & 1 else 0.0
                    if last is None:
                        pts.append((0.0, v))
                    elif v != last:
                        pts += [(t, last), (t + 20e-12, v)]
                    last = v
                lines.append(f"vt{k} l_trim{k} 0 pwl(" + " ".join(f"{a:.6e} {b:.4f}" for a, b in pts) + ")")
        else:
            if sim_args is None:
                raise ValueError("deck: the stepper needs sim_args")
            half = 0.5 * vdd
            dout = " ".join(["q_done"] + [f"q_trim{k}" for k in reversed(range(TB))])
            lout = " ".join(["o_done"] + [f"l_trim{k}" for k in reversed(range(TB))])
            lines += ["* the trim stepper (benches/dcc_stepper.sv) in d_cosim, fed through the logic's input cells",
                      "aadc [i_duty_hi i_clk_ref] [d_duty_hi d_clk_ref] adc_in",
                      f".model adc_in adc_bridge in_low={half:.4f} in_high={half:.4f} rise_delay=1e-12 fall_delay=1e-12",
                      f"astep [d_duty_hi d_clk_ref] [{dout}] null stepper",
                      f'.model stepper d_cosim simulation="ivlng" delay=1e-11 sim_args=[{sim_args}]',
                      f"adac [{dout}] [{lout}] dac_out",
                      f".model dac_out dac_bridge out_low=0 out_high={vdd:.4f} out_undef={half:.4f} "
                      "input_load=1e-15 t_rise=20e-12 t_fall=20e-12",
                      "Cw_o_done o_done 0 1e-15"]
        lines += ["* the instances (egal_analog and the kit cells) are in the netlist file, with their draws",
                  f".ic v(xana.dq1)={vdd:.4f} v(xana.dq2)={vdd:.4f}",
                  ".ic v(xana.osc_p)=0.21 v(xana.osc_n)=0.20 v(xana.xdco.a1p)=0.20 v(xana.xdco.a1n)=0.20 "
                  "v(xana.xdco.a2p)=0.20 v(xana.xdco.a2n)=0.20",
                  f".ic v(xana.xidac.pg)={pg_v:.6f} v(xana.xidac.pbias)={pg_v:.6f} v(vdda)={vdd:.6f} v(vddl)={vdd:.6f}",
                  "* the d2s's self-biased inputs and the duty detector's averages start at mid-supply, where they",
                  "* settle (their time constants, 1.8 ns and more, would otherwise hold the search's start back)",
                  ".ic " + " ".join(f"v(xana.{n})={vdd / 2:.4f}" for n in MID_NODES)]
        vecs = ["v(clk_out)", "v(xana.clk)", "v(clk_ref)", "v(duty_hi)"] + [f"v(trim{k})" for k in reversed(range(TB))] \
            + ["i(vdda)"]
        lines.append(f".save {' '.join(vecs)}")
        if control:
            lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                      f"tran {tstep:.3e} {tstop:.6e} uic", f"wrdata {record} {' '.join(vecs)}", "rusage all", ".endc"]
        lines.append(".end")
        return "\n".join(lines) + "\n", ["time"] + vecs

    def write_netlist(self, seed):
        """Write the netlist (library and instances; mismatched for a seed) into the run folder as two
        files, NAME_lib.sp (the subcircuits) and NAME_net.sp (the library's .include and the instances);
        returns (the instances file's path, the whole text, draws)."""
        lib, top, draws = self.netlist_text(seed)
        name = "dcc_nominal" if seed is None else f"dcc_seed{int(seed)}"
        lib_path = self.folder / f"{name}_lib.sp"
        lib_path.write_text(lib)
        path = self.folder / f"{name}_net.sp"
        path.write_text(f".include {lib_path.resolve()}\n" + top)
        return path, lib + top, draws

    # ---------------------------------------------------------------- 2. the trim sweep
    def sweep_trim(self, band, code, pg_v):
        """The trim sweep on the nominal circuit (module docstring, step 2): a TrimSweep."""
        net, text, _ = self.write_netlist(None)
        n = 1 << TB
        # code k from times[k]; code 0 from the start, read from SWEEP_START_S - HOLD_S
        times = [SWEEP_START_S + (k - 1) * HOLD_S for k in range(n)]
        trim = [(0.0, 0)] + [(t, k) for k, t in enumerate(times)][1:]
        tstop = times[-1] + HOLD_S
        for tstep in self.tsteps():
            deck, vecs = self.deck(title=f"bench dcc: trim sweep ({self.corner})", net_file=net, band=band,
                                   code=code, pg_v=pg_v, tstop=tstop, record="dcc_sweep.txt", trim=trim, tstep=tstep)
            (self.folder / "dcc_sweep.sp").write_text(deck)
            try:
                spice.run("dcc_sweep.sp", self.folder, "dcc_sweep.log")
                break
            except RuntimeError as exc:
                if "timestep too small" not in str(exc).lower() or tstep == TSTEP_AGAIN:
                    raise
                self.note(f"trim sweep: timestep too small at {tstep * 1e12:g} ps, again at {TSTEP_AGAIN * 1e12:g} ps")
        data = spice.drop_repeated_times(spice.read_wrdata(self.folder / "dcc_sweep.txt", vecs))
        (self.folder / "dcc_sweep.txt").unlink()
        return self.trim_sweep_from(data, times)

    def trim_sweep_from(self, data, times):
        """The TrimSweep of a sweep record (data: read_wrdata's dict; times: each code's change, code k
        from times[k], code 0 from the start)."""
        t, h = data["time"], self.vdd / 2
        n = len(times)
        ri, fi = (measure.edge_times(t, data["v(xana.clk)"], h, e) for e in ("rise", "fall"))
        ro, fo = (measure.edge_times(t, data["v(clk_out)"], h, e) for e in ("rise", "fall"))
        period = 1.0 / measure.frequency(ri[(ri > SWEEP_START_S - 2e-9) & (ri < SWEEP_START_S)])
        tr, dr = edge_delays(ri, ro, 0.8 * period)
        tf, df = edge_delays(fi, fo, 0.8 * period)
        duty_in, _ = measure.duty_cycle(t, data["v(xana.clk)"], h, SWEEP_START_S - 2e-9, SWEEP_START_S)
        rise, fall = np.empty(n), np.empty(n)
        for k in range(n):
            # code 0 holds from the start (read after the d2s has settled), code k from times[k]
            lo = times[0] if k == 0 else times[k] + SKIP_S
            hi = times[k + 1] if k < n - 1 else times[k] + HOLD_S
            a, b = dr[(tr >= lo) & (tr < hi)], df[(tf >= lo) & (tf < hi)]
            if a.size == 0 or b.size == 0:
                raise RuntimeError(f"trim sweep: code {k} has {a.size} rising and {b.size} falling edges of clk_out "
                                   "in its window")
            rise[k], fall[k] = a.mean(), b.mean()
        duty = duty_in + (fall - rise) / period
        return TrimSweep(np.arange(n), rise, fall, duty, float(duty_in), float(period))

    # ---------------------------------------------------------------- 3. a mismatch seed
    def stepper_vvp(self):
        """The trim stepper compiled for d_cosim in the run folder; returns its path."""
        import subprocess
        vvp = self.folder / "dcc_stepper.vvp"
        src = self.root / "benches" / "dcc_stepper.sv"
        done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(src)], capture_output=True, text=True)
        if done.returncode != 0:
            raise RuntimeError(f"iverilog failed on {src}:\n{done.stdout}{done.stderr}")
        return vvp

    def tsteps(self):
        """The largest time steps that a run tries in turn: TSTEP then TSTEP_AGAIN, or TSTEP_AGAIN alone at
        SMALL_STEP_CORNERS."""
        return (TSTEP_AGAIN,) if self.corner in SMALL_STEP_CORNERS else (TSTEP, TSTEP_AGAIN)

    def seed_times(self):
        """(the first trial, the search's end, the run's stop) of a seed's transient (s): the first trial
        STEPPER_SAMPLE_S after the first sampling edge of the reference after STEPPER_START_S, a decision
        every STEPPER_WAIT periods, then FINAL_PERIODS periods of the ring and a margin."""
        t_ref = design.T_REF
        edge0 = REF_DELAY_S + (t_ref / 2 if STEPPER_SAMPLE_FALL else 0.0)
        k = math.ceil((STEPPER_START_S - edge0) / t_ref)
        first = edge0 + k * t_ref + STEPPER_SAMPLE_S
        end = first + TB * STEPPER_WAIT * t_ref
        stop = end + 0.3e-9 + (FINAL_PERIODS + 1.5) / F_TARGET_HZ
        return first, end, stop

    def run_seed(self, seed, band, code, gain, vvp):
        """One mismatch seed (module docstring, step 3): a SeedResult. The transient halts first at the end
        of CHECK_S: where the ring's frequency there lies outside the corrector rows' window, the run stops
        and is made again at the code that the local gain gives for 5.0 GHz from it (once)."""
        net, text, draws = self.write_netlist(seed)
        pg, (i_seed,) = self.idac_bias(net, text, codes=(code,))
        if self.nominal_current is not None:
            # the code at which the nominal idac gives this seed's current (the idac's share of the seed's
            # frequency error): the first run starts there, so that fewer seeds need a second one
            i0, i1, dc = self.nominal_current
            shift = int(round((i_seed - i0) / ((i1 - i0) / dc)))
            if shift:
                self.note(f"seed {seed}: its idac gives {i_seed * 1e6:.3f} uA at code {code} against "
                          f"{i0 * 1e6:.3f} uA nominal: it starts at code {code - shift}")
                code -= shift
        first, end, stop = self.seed_times()
        args = loopdeck.cosim_sim_args(loopdeck.wrapper_arg(vvp, self.folder),
                                       [f"wait={STEPPER_WAIT}", f"start_ps={int(round(STEPPER_START_S * 1e12))}",
                                        f"sample_fall={STEPPER_SAMPLE_FALL}",
                                        f"sample_ps={int(round(STEPPER_SAMPLE_S * 1e12))}"])
        notes = []
        tstep = self.tsteps()[0]
        attempt = 0
        while attempt < 2:
            attempt += 1
            name = f"dcc_seed{seed}" + ("" if attempt == 1 else "_again")
            deck, vecs = self.deck(title=f"bench dcc: seed {seed} ({self.corner})", net_file=net, band=band,
                                   code=code, pg_v=pg, tstop=stop, record=f"{name}.txt", sim_args=args, control=False,
                                   tstep=tstep)
            (self.folder / f"{name}.sp").write_text(deck)
            seen = {}

            def check(data):
                t = data["time"]
                e = measure.edge_times(t, data["v(xana.clk)"], self.vdd / 2, "rise")
                f = measure.frequency(e[(e >= CHECK_S[0]) & (e <= CHECK_S[1])])
                seen["f"] = f
                if not F_LOW_HZ <= f <= F_HIGH_HZ and attempt == 1:
                    raise _OffWindow(f)
                return stop

            try:
                log, data = spice.run_staged(f"{name}.sp", self.folder, f"{name}.log", tstep=tstep, tstop=stop,
                                             first_stop=CHECK_S[1], record=f"{name}.txt", vectors=vecs[1:],
                                             next_stop=check, max_stages=2)
            except RuntimeError as exc:
                if "timestep too small" not in str(exc).lower() or tstep == TSTEP_AGAIN:
                    raise
                notes.append(f"timestep too small at {tstep * 1e12:g} ps: again at {TSTEP_AGAIN * 1e12:g} ps")
                self.note(f"seed {seed}: timestep too small at {tstep * 1e12:g} ps, again at {TSTEP_AGAIN * 1e12:g} ps")
                tstep = TSTEP_AGAIN
                attempt -= 1
                continue
            except _OffWindow as off:
                new = int(round(code + (F_TARGET_HZ - off.f) / gain))
                notes.append(f"{off.f / 1e9:.4f} GHz at code {code} over {CHECK_S[0] * 1e9:g}-{CHECK_S[1] * 1e9:g} ns: "
                             f"run again at code {new}")
                self.note(f"seed {seed}: {off.f / 1e9:.4f} GHz at code {code}, outside the window: again at code {new}")
                code = new
                continue
            loopdeck.check_cosim_log(log, start="dcc_stepper: wait=")
            dec, trim = read_stepper_log(log)
            (self.folder / f"{name}.txt").unlink()
            t, h = data["time"], self.vdd / 2
            levels = [int(data[f"v(trim{k})"][-1] > h) for k in reversed(range(TB))]
            pins = int("".join(map(str, levels)), 2)
            if pins != trim:
                raise RuntimeError(f"seed {seed}: the trim pins hold {pins} at the end, the stepper {trim}")
            t0 = end + 0.3e-9
            duty, n = measure.duty_cycle(t, data["v(clk_out)"], h, t0, t[-1])
            if n < FINAL_PERIODS:
                raise RuntimeError(f"seed {seed}: {n} periods of clk_out after the search, fewer than {FINAL_PERIODS}")
            # the clock at which the seed was judged: the ring's, on the d2s output (egal_analog's clk, ahead of
            # the trim) over the last reference period of the search and the periods after it. clk_out's own
            # edges over the last periods alone move with the last code change as the trim settles (some
            # 1 ps over 1.4 ns read 4.949 GHz on a ring at 4.9523: docs/notes/dcc-bench.md, failure 6)
            rc = measure.edge_times(t, data["v(xana.clk)"], h, "rise")
            f = measure.frequency(rc[rc >= end - design.T_REF])
            # each trial's duty and edge delays over the last TRIAL_READ_S of its period (clk_out settles
            # within some 1.5 ns of a code change: blocks/dcc_trim.sp); the last two trials differ by one code
            t_ref = design.T_REF * STEPPER_WAIT
            trials, delays = [], []
            for j, c in enumerate(trial_codes(dec)):
                lo, hi_t = first + (j + 1) * t_ref - TRIAL_READ_S, first + (j + 1) * t_ref
                d, _ = measure.duty_cycle(t, data["v(clk_out)"], h, lo, hi_t)
                trials.append((c, d))
                delays.append(window_delays(t, data["v(xana.clk)"], data["v(clk_out)"], h, lo, hi_t, 0.8 / f))
            dc = trials[0][1]               # the centre code, read before the first decision
            (c1, _), (c0, _) = trials[-2], trials[-1]
            if abs(c1 - c0) != 1:
                raise RuntimeError(f"seed {seed}: the last two trials are codes {c1} and {c0}, not one code apart")
            step = max(abs(delays[-1][0] - delays[-2][0]), abs(delays[-1][1] - delays[-2][1]))
            return SeedResult(seed, band, code, dec, trim, duty, dc, f, attempt, notes, trials, step)
        raise RuntimeError(f"seed {seed}: no run in the window")


class _OffWindow(Exception):
    """A seed's ring runs outside the corrector rows' window at the code tried (its frequency f, Hz)."""

    def __init__(self, f):
        super().__init__(f"{f / 1e9:.4f} GHz")
        self.f = f

"""The oscillator's measured tuning: frequency against band and DAC code.

A Tuning holds measured points (band, code, frequency) of the idac -> dco -> d2s chain at one corner and
answers the frequency at any code of a measured band by linear interpolation in the code between the two
nearest measured codes (the DAC is binary weighted from one mirror, so its current is linear in the code and
the frequency is smooth and monotonic in it). Outside the measured codes of a band it extrapolates from the
two outermost points. A stalled point (frequency 0) is kept out of the interpolation and listed in `stalled`.

CSV form (what bench dco writes as dco_tuning.csv and what tests/cases holds): a header line
`band,code,freq_ghz,stalled`, then one row a point; lines starting with '#' are comments (the run and
commit that made the table).

sweep() writes and runs the tuning fixture (bench dco's circuit) for a list of (band, code) points in one
ngspice run and returns a Point for each; see its docstring.
"""

import csv
import io
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design, measure, spice, work

__all__ = ["Tuning", "Point", "sweep", "sweep_deck", "parse_sweep_log", "check_sweep_log", "guess_period",
           "T_SETTLE", "STEPS_PER_PERIOD", "T_MAX_CAP", "MAX_TRIES", "MIN_SWING_V", "ABORT_FIRST_FACTOR",
           "HALT_MARGIN", "HALT_SEARCH", "MAX_HALTS"]


class Tuning:
    """Measured frequency (Hz) of each (band, code); see the module's docstring."""

    def __init__(self, points):
        """points: iterable of (band, code, freq_hz); freq_hz = 0 marks a stalled point."""
        if points is None:
            raise ValueError("tuning: no points (None)")
        table = {}
        self.stalled = []
        n_bands = 1 << design.BAND_BITS
        n_codes = 1 << design.DAC_BITS
        for item in points:
            try:
                band, code, freq = item
            except (TypeError, ValueError):
                raise ValueError(f"tuning: a point is not (band, code, freq_hz): {item!r}") from None
            if isinstance(band, bool) or isinstance(code, bool):
                raise ValueError(f"tuning: band and code must be whole numbers: {item!r}")
            if int(band) != band or int(code) != code:
                raise ValueError(f"tuning: band and code must be whole numbers: {item!r}")
            band, code, freq = int(band), int(code), float(freq)
            if not 0 <= band < n_bands:
                raise ValueError(f"tuning: band {band} outside 0..{n_bands - 1}")
            if not 0 <= code < n_codes:
                raise ValueError(f"tuning: code {code} outside 0..{n_codes - 1}")
            if not np.isfinite(freq) or freq < 0:
                raise ValueError(f"tuning: bad frequency {freq!r} at band {band} code {code}")
            if (band, code) in table or (band, code) in self.stalled:
                raise ValueError(f"tuning: point band {band} code {code} given twice")
            if freq == 0:
                self.stalled.append((band, code))
            else:
                table[(band, code)] = freq
        self._bands = {}
        for (band, code), freq in table.items():
            self._bands.setdefault(band, []).append((code, freq))
        for band in list(self._bands):
            pts = sorted(self._bands[band])
            if len(pts) < 2:
                raise ValueError(f"tuning: band {band} has fewer than two oscillating points")
            codes = np.array([p[0] for p in pts], dtype=float)
            freqs = np.array([p[1] for p in pts], dtype=float)
            self._bands[band] = (codes, freqs)
        if not self._bands:
            raise ValueError("tuning: no band has two oscillating points")

    def bands(self):
        """The measured bands, in increasing band number."""
        return sorted(self._bands)

    def codes(self, band):
        """The measured (oscillating) codes of a band, increasing."""
        return self._table(band)[0].astype(int).tolist()

    def _table(self, band):
        if band not in self._bands:
            raise ValueError(f"tuning: band {band} was not measured")
        return self._bands[band]

    def freq(self, band, code):
        """Frequency (Hz) of band at a code (a float code is allowed: the dithered mean)."""
        codes, freqs = self._table(int(band))
        code = float(code)
        if not np.isfinite(code):
            raise ValueError(f"tuning: code {code!r} is not finite")
        k = int(np.clip(np.searchsorted(codes, code), 1, codes.size - 1))
        c0, c1, f0, f1 = codes[k - 1], codes[k], freqs[k - 1], freqs[k]
        return float(f0 + (f1 - f0) * (code - c0) / (c1 - c0))

    def gain(self, band, code):
        """Local gain (Hz per code step) of band at a code, from the two measured points around it."""
        codes, freqs = self._table(int(band))
        k = int(np.clip(np.searchsorted(codes, float(code)), 1, codes.size - 1))
        return float((freqs[k] - freqs[k - 1]) / (codes[k] - codes[k - 1]))

    def range(self, band):
        """(lowest, highest) measured frequency (Hz) of a band."""
        freqs = self._table(int(band))[1]
        return float(freqs.min()), float(freqs.max())

    def code_for(self, band, f_hz):
        """The (float) code at which band runs at f_hz, by inverse interpolation; raises when the
        band's measured range does not hold f_hz or the band is not monotonic."""
        codes, freqs = self._table(int(band))
        if not np.all(np.diff(freqs) > 0):
            raise ValueError(f"tuning: band {band} is not monotonic in the code")
        if not freqs[0] <= f_hz <= freqs[-1]:
            raise ValueError(f"tuning: band {band} spans {freqs[0] / 1e9:.4f}..{freqs[-1] / 1e9:.4f} GHz, "
                             f"not {f_hz / 1e9:.4f} GHz")
        return float(np.interp(f_hz, freqs, codes))

    # ---- CSV --------------------------------------------------------------------------------
    @classmethod
    def from_csv(cls, path):
        """Read a table written by to_csv or by bench dco (band,code,freq_ghz,stalled)."""
        text = Path(path).read_text()
        return cls.from_csv_text(text)

    @classmethod
    def from_csv_text(cls, text):
        lines = [ln for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("#")]
        if not lines:
            raise ValueError("tuning csv: empty")
        rows = list(csv.reader(io.StringIO("\n".join(lines))))
        if [h.strip() for h in rows[0]] != ["band", "code", "freq_ghz", "stalled"]:
            raise ValueError(f"tuning csv: header is {rows[0]!r}, not band,code,freq_ghz,stalled")
        points = []
        for n, row in enumerate(rows[1:], 2):
            if len(row) != 4:
                raise ValueError(f"tuning csv: line {n} has {len(row)} fields, not 4: {row!r}")
            try:
                band, code, f_ghz, stalled = int(row[0]), int(row[1]), float(row[2]), int(row[3])
            except ValueError:
                raise ValueError(f"tuning csv: line {n} is garbled: {row!r}") from None
            if stalled not in (0, 1):
                raise ValueError(f"tuning csv: line {n}: stalled must be 0 or 1: {row!r}")
            if stalled and f_ghz != 0:
                raise ValueError(f"tuning csv: line {n}: a stalled point with a frequency: {row!r}")
            points.append((band, code, f_ghz * 1e9))
        return cls(points)

    def to_csv(self, path, comment=""):
        """Write the table; comment lines (the run and commit that made it) go first, each after '# '."""
        out = [f"# {c}" for c in comment.splitlines() if c.strip()]
        out.append("band,code,freq_ghz,stalled")
        rows = []
        for band, (codes, freqs) in self._bands.items():
            rows += [(band, int(c), f) for c, f in zip(codes, freqs)]
        rows += [(b, c, 0.0) for b, c in self.stalled]
        for band, code, f in sorted(rows):
            out.append(f"{band},{code},{f / 1e9:.6f},{1 if f == 0 else 0}")
        Path(path).write_text("\n".join(out) + "\n")


# ---- The sweep: one ngspice run of the tuning fixture over a list of points ------------------------
#
# Sizing of each point's transient (checked by halving in docs/notes/dco-bench-speed.md, and again for
# the step of 56 a period and the halted runs in the note "Bench dco at a third less CPU"):
T_SETTLE = 0.4e-9          # s: counting starts at the first rising crossing after this time. From the
                           # balanced start the ring has full swing within its first period; its period
                           # then settles with a time constant of about 0.1 ns (the idac and itune), so
                           # by 0.4 ns it is within about 0.02 % of its value a few ns later.
STEPS_PER_PERIOD = 56      # maximum time step = expected period / 56 (trap integration); a point is rerun
                           # when its measured period holds fewer than 0.8 * 56 = 45 of its steps. Trap
                           # reads the period short by some 0.08 to 0.12 % at this step (halving it raised
                           # the frequencies by 0.05 to 0.07 % at 64 a period, which this step left 0.01 to
                           # 0.03 % higher), nearly alike on every point
T_MAX_CAP = 10e-12         # s: the maximum step never exceeds 10 ps
SPICE_OPTIONS = "method=trap"
# At maximum steps of about 4 ps and more, a run at 0 C now and then aborted ("timestep too small",
# trouble reported at xidac.sr) at an edge of the kit INVx4 on clk, whose output clk_b had no load and
# switched within one step (docs/notes/dco-bench-speed.md; the cause in the note "Bench dco at a third
# less CPU");
# clk_b now carries the stated 0.15 fF of a local net (1.0 fF when the fix was measured: none of the
# runs that had aborted did), as in bench loop's decks and bench model's fixtures. A run that still aborts
# is run again at a finer step (MAX_TRIES, ABORT_FIRST_FACTOR, check_sweep_log).
MAX_TRIES = 4              # runs of one point at most: the first from the guessed period, the others from
                           # the period measured in the run before (or twice the guess when none was seen);
                           # a run that aborts ("timestep too small") is run again at a finer step
ABORT_FIRST_FACTOR = 0.95  # the step of the run after a point's first aborted run, as a share of the
                           # point's step; after each further abort it halves. The abort depends on the
                           # trajectory in detail, not on the step alone (the same point at the same step
                           # ran through from a start that differed by 1e-6 V), and 0.95 moves the
                           # frequency by some 0.01 % where half the step moved it by 0.05 %
                           # (the note "Bench dco at a third less CPU")
MIN_SWING_V = 0.1          # V: a point whose osc_p swings less over its last two periods is stalled
MARGIN_PERIODS = 1.3       # periods run beyond the first crossing after T_SETTLE plus the counted ones
FB_EDGES = 4               # rising fb edges that a run with the divider must hold
# Halts (not with the divider): each run is halted (`stop after N`, N accepted time points, which sets
# no breakpoint and leaves the integration as it was) once it has passed T_SETTLE + one expected period,
# and then as soon as it holds the counted periods, instead of running on to its stop time
# (the note "Bench dco at a third less CPU"). The stop time stays the run's longest length.
HALT_MARGIN = 1.03         # the last halt comes this many expected periods (times n_periods) after ta
HALT_SEARCH = 0.25         # expected periods between halts while the first crossing after T_SETTLE is missing
MAX_HALTS = 12             # halts of one run at most; after them the run goes on to its stop time
# Periods for the first guess (sizing: a guess that is long costs a rerun, and the step of a point
# follows its guess, within the check of STEPS_PER_PERIOD): the band adds capacitance linearly (about
# 12 % of band 0's node capacitance a band step at typical) and the frequency goes about as the DAC
# current to the power 0.65, the current being (3300 + code) units of the 10-bit DAC (fitted to bench
# dco's 48 points at every corner, both temperatures and both wire scales: 2970 to 3650 units, the
# model within 1.5 % of every period; the note "Bench dco at a third less CPU").
_T0_GUESS = 155e-12
_BAND_SLOPE = 0.12
_BASE_UNITS = 3300
_CODE_EXPONENT = 0.65


@dataclass(frozen=True)
class Point:
    """One swept point: band, code, frequency (Hz; 0.0 when stalled), the peak-to-peak swing of osc_p
    (V) over the run's last two expected periods, whether the ring stalled, and the rising-edge times
    (s, from t = 0) of fb at vdd/2 (empty unless the sweep ran with the divider)."""
    band: int
    code: int
    freq_hz: float
    swing_v: float
    stalled: bool
    fb_edges_s: tuple = ()


def guess_period(band, code, code_units=_BASE_UNITS):
    """Rough period (s) of (band, code), used only to size a point's run (see the constants above);
    code_units: the DAC's current at code 0 in code steps (the model's code term)."""
    return _T0_GUESS * (1 + _BAND_SLOPE * band) * (code_units / (code_units + code)) ** _CODE_EXPONENT


def _check_numerics(steps_per_period, code_units):
    if (isinstance(steps_per_period, bool) or not isinstance(steps_per_period, (int, np.integer))
            or not 16 <= steps_per_period <= 512):
        raise ValueError(f"sweep: steps_per_period must be a whole number 16..512, got {steps_per_period!r}")
    try:
        u = float(code_units)
    except (TypeError, ValueError):
        raise ValueError(f"sweep: code_units must be a number, got {code_units!r}") from None
    if isinstance(code_units, bool) or not (math.isfinite(u) and 1 <= u <= 1e6):
        raise ValueError(f"sweep: code_units must be 1..1e6, got {code_units!r}")
    return int(steps_per_period), u


def _check_points(points):
    if points is None or isinstance(points, (str, bytes)):
        raise ValueError("sweep: points must be a list of (band, code)")
    points = list(points)
    if not points:
        raise ValueError("sweep: no points")
    n_bands = 1 << design.BAND_BITS
    n_codes = 1 << design.DAC_BITS
    out = []
    for item in points:
        try:
            band, code = item
        except (TypeError, ValueError):
            raise ValueError(f"sweep: a point is not (band, code): {item!r}") from None
        for v in (band, code):
            if isinstance(v, bool) or not isinstance(v, (int, np.integer)):
                raise ValueError(f"sweep: band and code must be whole numbers: {item!r}")
        band, code = int(band), int(code)
        if not 0 <= band < n_bands:
            raise ValueError(f"sweep: band {band} outside 0..{n_bands - 1}")
        if not 0 <= code < n_codes:
            raise ValueError(f"sweep: code {code} outside 0..{n_codes - 1}")
        out.append((band, code))
    return out


def _check_name(name):
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise ValueError(f"sweep: name must be a plain identifier, got {name!r}")
    return name


def _check_vdd(vdd):
    try:
        v = float(vdd)
    except (TypeError, ValueError):
        raise ValueError(f"sweep: vdd must be a number, got {vdd!r}") from None
    if not (math.isfinite(v) and 0.3 <= v <= 1.2):
        raise ValueError(f"sweep: vdd {vdd!r} V is not a supply of this kit")
    return v


def _bits(value, width):
    """Bits of value, most significant first."""
    return [(value >> k) & 1 for k in reversed(range(width))]


# Starting guesses for each point's operating point (.nodeset, through parameters that the control
# section sets before each point's reset; the note "Bench dco at a third less CPU"). Three kinds of node:
# - learned: the idac's analog nodes, the d2s's and clk; each point takes the values at t = 0 of the last
#   earlier point at the same code (its operating point), the first point at a code the rule below;
# - the idac's switch gates g0..: vdd for a code bit at 0, 0 for a bit at 1 (the bit's inverter);
# - the band loads' inner nodes: at the ring node's .ic value when the band bit is 1 (the switch is on),
#   0 when it is 0 (the 10 Mohm to ground).
_RING_IC = {"a1p": 0.20, "a1n": 0.20, "a2p": 0.20, "a2n": 0.20, "osc_p": 0.21, "osc_n": 0.20}
_STAGE_OUT = {1: ("a1p", "a1n"), 2: ("a2p", "a2n"), 3: ("osc_p", "osc_n")}


def _learned_nodes():
    nodes = ["itune", "xidac.pbias", "xidac.pg", "xidac.sr", "xidac.sb"]
    nodes += [f"xidac.s{k}" for k in range(design.DAC_BITS)]
    nodes += [f"xd2s.{n}" for n in ("gp", "gn", "ap", "an", "bp", "bn", "nd")] + ["clk", "clk_b"]
    return nodes


def _band_nodes():
    """(node, stage, band bit, .ic value of the ring node that the band switch joins it to)."""
    out = []
    for s in (1, 2, 3):
        for k in range(design.BAND_BITS):
            for side, ring in zip("pn", _STAGE_OUT[s]):
                out.append((f"xdco.xb{s}_{k}.x{side}", s, k, _RING_IC[ring]))
    return out


def _param(node):
    return "ns_" + re.sub(r"[^A-Za-z0-9]", "_", node)


def _rule_guess(node, code, vdd):
    """The first guess of a learned node at a code (before any point at that code has run)."""
    if node == "itune":
        return 0.63 * vdd
    if node in ("xidac.pbias", "xidac.pg"):
        return 0.51 * vdd
    if node in ("xidac.sr", "xidac.sb"):
        return vdd
    m = re.fullmatch(r"xidac\.s(\d+)", node)
    if m:
        # on: at the source switch's vdd side; off: it floats down towards the mirror (0.46 to 0.57 V
        # at typical, 0 C)
        return vdd if (code >> int(m.group(1))) & 1 else 0.7 * vdd
    if node == "clk":
        return 0.75 * vdd
    if node == "clk_b":
        return 0.0
    return vdd / 2


def _learned_sources(points, i, vdd):
    """[(node, value)] of the learned guesses of point i: the shell variables that the last earlier point
    at the same code set (its operating point), else those of the point just before it, with each idac
    switch source s_k whose bit differs from that point's taken at that point's sb when the bit is now 1
    and by the rule when it is now 0; the rule alone for the first point."""
    band, code = points[i]
    if any(c == code for _b, c in points[:i]):
        return [(n, f"${_param(n)}_{code}") for n in _learned_nodes()]
    if i == 0:
        return [(n, f"{_rule_guess(n, code, vdd):.6g}") for n in _learned_nodes()]
    prev = points[i - 1][1]
    out = []
    for n in _learned_nodes():
        m = re.fullmatch(r"xidac\.s(\d+)", n)
        k = int(m.group(1)) if m else None
        if k is None or (code >> k) & 1 == (prev >> k) & 1:
            out.append((n, f"${_param(n)}_last"))
        elif (code >> k) & 1:
            out.append((n, f"${_param('xidac.sb')}_last"))
        else:
            out.append((n, f"{_rule_guess(n, code, vdd):.6g}"))
    return out


def _point_guesses(band, code, vdd):
    """{param: value} of the per-point rules (switch gates and band-load nodes)."""
    out = {_param(f"xidac.g{k}"): (0.0 if (code >> k) & 1 else vdd) for k in range(design.DAC_BITS)}
    for node, _s, k, ic in _band_nodes():
        out[_param(node)] = ic if (band >> k) & 1 else 0.0
    return out


def _nodeset_lines(vdd):
    nodes = (_learned_nodes() + [f"xidac.g{k}" for k in range(design.DAC_BITS)]
             + [n for n, *_ in _band_nodes()])
    lines = [f".param {_param(n)}={_rule_guess(n, 0, vdd):.6g}" for n in nodes]
    lines.append(".nodeset " + " ".join(f"v({n})={{{_param(n)}}}" for n in nodes))
    return lines


def sweep_deck(points, header, netlist, vdd, *, name="tuning", with_divider=False, n_periods=5,
               root=None, steps_per_period=STEPS_PER_PERIOD, code_units=_BASE_UNITS):
    """The text of the sweep deck (see sweep()); writes nothing, runs nothing."""
    points = _check_points(points)
    steps, code_units = _check_numerics(steps_per_period, code_units)
    name = _check_name(name)
    vdd = _check_vdd(vdd)
    if isinstance(n_periods, bool) or not isinstance(n_periods, (int, np.integer)) or not 1 <= n_periods <= 50:
        raise ValueError(f"sweep: n_periods must be a whole number 1..50, got {n_periods!r}")
    n_periods = int(n_periods)
    for label, path in (("header", header), ("netlist", netlist)):
        if path is None or str(path) == "":
            raise ValueError(f"sweep: {label} path missing")
    root = Path(root) if root is not None else Path(__file__).resolve().parents[1]
    parents = [root / "blocks" / "dco.sp"] + ([root / "blocks" / "div16.sp"] if with_divider else [])
    nb, nc = design.BAND_BITS, design.DAC_BITS
    lines = [
        f"* tuning fixture of EGAL ({name}): idac -> dco -> d2s -> link load"
        + (" -> div16" if with_divider else "") + ", written by egal/tuning.py sweep()",
        f".include {header}",
        f".include {netlist}",
    ] + [f".include {p}" for p in parents] + [
        "* trap; the maximum step of each point is its expected period / "
        f"{steps} (at most {T_MAX_CAP * 1e12:g} ps)",
        f".options {SPICE_OPTIONS}",
        "vdd vdd 0 {vdd}",
        "* static band and code levels from DC sources (0 or vdd): they stand for the static levels",
        "* that the logic's kit-cell drivers hold during a band or a code; altered for each point",
    ]
    lines += [f"vb{k} b{k} 0 0" for k in reversed(range(nb))]
    lines += [f"vc{k} c{k} 0 0" for k in reversed(range(nc))]
    lines.append("* the code bits' 2.0 fF of wire from the logic (the dco writes its band bits' own)")
    lines += [f"Cw_c{k} c{k} 0 {{2.0f*wire_scale*cap_scale}}" for k in reversed(range(nc))]
    code_ports = " ".join(f"c{k}" for k in reversed(range(nc)))
    band_ports = " ".join(f"b{k}" for k in reversed(range(nb)))
    lines += [
        f"xidac {code_ports} 0 itune vdd 0 idac",
        f"xdco osc_p osc_n {band_ports} itune 0 dco",
        "xd2s osc_p osc_n clk vdd 0 d2s",
        "* clk: 1.0 fF joining d2s to the next block, the link's 5 fF and a kit INVx4 input. In egal_analog d2s",
        "* drives the divider and dcc_trim, which drives the link: this fixture keeps the link on the d2s output, a",
        "* heavier load than those two inputs (the ring's frequency, which the sweep reads, hardly sees it: bench",
        "* loop's open-loop runs put 5.0 GHz at band 4, code 452 before the corrector and 446 with it, 0.1 % of",
        "* frequency; bench dcc and bench loop carry the real chain)",
        "Cw_clk clk 0 {1.0f*wire_scale*cap_scale}",
        "Cl_link clk 0 {5f*wire_scale*cap_scale}",
        "xl 0 vdd clk clk_b INVx4_ASAP7_75t_R",
        "* clk_b: the INVx4's output, the stated 0.15 fF of a local net to the link's next stage (as in",
        "* bench loop's decks). Left unloaded, its edge came within one step and the run then aborted now",
        "* and then at 0 C (\"timestep too small\"); the note 'Bench dco at a third less CPU' gives the runs",
        "Cw_clk_b clk_b 0 {0.15f*wire_scale*cap_scale}",
    ]
    if with_divider:
        ic = " ".join([f"v(xdiv.q{k})={vdd:.6g}" for k in range(1, 5)]
                      + [f"v(xdiv.x{k}.n1)=0 v(xdiv.x{k}.n2)={vdd:.6g}" for k in range(1, 5)])
        rest = " ".join([f"v(xdiv.x{k}.{n})=0" for k in range(1, 5) for n in ("na", "nb", "nc")]
                        + ["v(xdiv.c2)=0 v(xdiv.c4)=0 v(xdiv.c8)=0 v(fb)=0"])
        lines += ["xdiv clk fb vdd 0 div16",
                  "* fb: 3.0 fF as in egal_analog (1.0 fF to the detector, 2.0 fF on to the logic)",
                  "Cw_fb fb 0 {3.0f*wire_scale*cap_scale}",
                  "* the divider's stated known start (blocks/div16.sp: q at vdd, n1 at 0, n2 at vdd, every",
                  "* other divider net at 0), every net of it held for the operating point. With only q, n1",
                  "* and n2 held, the operating point failed at most points at 0 C (scratch: 16 bands x codes",
                  "* 64, 128, 192 at every corner); with every net held all 288 converged",
                  "* (docs/notes/div-operating-point.md)",
                  f".ic {ic}",
                  f".ic {rest}"]
    lines += [
        "* balanced start: the operating point is solved with every ring node held at 0.20 V and osc_p",
        "* at 0.21 V (a stated 10 mV imbalance on one stage), released at t = 0",
        ".ic v(osc_p)=0.21 v(osc_n)=0.20 v(xdco.a1p)=0.20 v(xdco.a1n)=0.20 v(xdco.a2p)=0.20 v(xdco.a2n)=0.20",
        "* starting guesses for the operating point, not forced, through parameters that the control",
        "* section sets for each point: the idac's analog nodes, the d2s's and clk from the operating point",
        "* of the last earlier point at the same code (a rule for the first), the idac's switch gates and",
        "* the band loads' inner nodes from the point's bits. With them the operating point took 5 to 15",
        "* Newton iterations instead of 64 to 300 of gmin stepping (note 'Bench dco at a third less CPU').",
    ]
    lines += _nodeset_lines(vdd)
    learned = _learned_nodes()
    lines += [
        ".save v(osc_p) v(osc_n)" + (" v(fb)" if with_divider else "") + " "
        + " ".join(f"v({n})" for n in learned),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
    ]
    td = f"{T_SETTLE:.6g}"
    for i, (band, code) in enumerate(points):
        # the period guess: the measured period of the last earlier point at the same code (else the
        # last earlier point), scaled by the rough model; the model alone for the first point
        earlier = [j for j in range(i) if points[j][1] == code] or list(range(i))
        g_i = guess_period(band, code, code_units)
        lines.append(f"* point {i}: band {band} code {code}")
        if earlier:
            j = earlier[-1]
            r = g_i / guess_period(*points[j], code_units)
            lines += [f"if per{j} > 0", f"  let tg = per{j}*{r:.6g}", "else", f"  let tg = {g_i:.6g}", "end"]
        else:
            lines.append(f"let tg = {g_i:.6g}")
        lines += ["let tries = 0", "let fr = 0", "let sw = 0", "let per = 0", "let tm = 0", "let sf = 1"]
        lines += ["while tries < %d" % MAX_TRIES]
        lines += [f"  alterparam {_param(n)} = {v}" for n, v in _learned_sources(points, i, vdd)]
        lines += [f"  alterparam {p} = {v:.6g}" for p, v in _point_guesses(band, code, vdd).items()]
        lines += ["  reset"]
        lines += [f"  alter vb{k} dc={bit * vdd:.6g}" for k, bit in zip(reversed(range(nb)), _bits(band, nb))]
        lines += [f"  alter vc{k} dc={bit * vdd:.6g}" for k, bit in zip(reversed(range(nc)), _bits(code, nc))]
        lines += [
            f"  let tm = tg/{steps}",
            f"  if tm > {T_MAX_CAP:.6g}",
            f"    let tm = {T_MAX_CAP:.6g}",
            "  end",
            "  * sf: 0.95 after this point's first aborted run, then half after each further one",
            "  let tm = 1e-15*floor(sf*tm/1e-15)",
        ]
        length = f"{td} + {n_periods + MARGIN_PERIODS:g}*tg"
        if with_divider:
            # from its stated start the divider's first fb edge comes within the first period (0.13 ns
            # at typical, 5.07 GHz); FB_EDGES edges then need 16 * (FB_EDGES - 1) periods more
            length = f"{T_SETTLE:.6g} + {16 * (FB_EDGES - 1) + 4}*tg"
        lines += [
            "  * the stop time on a whole picosecond (docs/notes/dco-bench-stop-time.md)",
            f"  let ts = 1e-12*ceil(({length})/1e-12)",
            '  set tmv = "$&tm"',
            '  set tsv = "$&ts"',
            f"  echo sweep_try {i} $&tries $tmv $tsv",
        ]
        if with_divider:
            lines += [
                "  tran $tmv $tsv 0 $tmv",
                "  * an aborted run ends before its stop time",
                "  let tl = time[length(time) - 1]",
                "  let ab = 0",
                "  if tl < ts - 0.5*tm",
                "    let ab = 1",
                "  end",
            ]
        else:
            lines += [
                "  * the first halt: after T_SETTLE + one expected period and two steps (the start takes",
                "  * about six points); the first rising crossing after T_SETTLE lies before it. A halt is",
                "  * set only some steps before the stop time: a halt condition met at a run's last point",
                "  * would halt the next run at its start",
                f"  let nstop = ceil(({td} + tg)/tm) + 8",
                "  if nstop < ts/tm - 3",
                '    set nsv = "$&nstop"',
                "    stop after $nsv",
                "  else",
                "    let nstop = 1e9",
                "  end",
                "  tran $tmv $tsv 0 $tmv",
                "  let ab = 0",
                "  let nh = 0",
                "  let going = 1",
                "  while going > 0",
                "    let going = 0",
                "    let np = length(time)",
                "    let tl = time[np - 1]",
                "    if tl < ts - 0.5*tm",
                "      if np < nstop",
                "        * neither halted nor at its stop time: the run aborted",
                "        let ab = 1",
                "      else",
                f"        echo sweep_halt {i} $&np",
                "        let ta = -1",
                "        let tb = -1",
                f"        meas tran ta when v(osc_p)=v(osc_n) rise=1 td={td}",
                f"        meas tran tb when v(osc_p)=v(osc_n) rise={1 + n_periods} td={td}",
                "        if tb > ta and ta > 0",
                "          * the counted periods are in: the run ends here",
                "          let going = 0",
                "        else",
                "          if ta > 0",
                f"            let tx = ta + {n_periods * HALT_MARGIN:g}*tg + 2*tm",
                "          else",
                f"            let tx = tl + {HALT_SEARCH:g}*tg",
                "          end",
                "          let nstop = np + ceil((tx - tl)/tm) + 1",
                "          let nh = nh + 1",
                "          delete all",
                f"          if nh < {MAX_HALTS} and tx < ts - 3*tm",
                '            set nsv = "$&nstop"',
                "            stop after $nsv",
                "          else",
                "            let nstop = 1e9",
                "          end",
                "          resume",
                "          let going = 1",
                "        end",
                "      end",
                "    end",
                "  end",
                "  delete all",
            ]
        lines += [
            '  set abv = "$&ab"',
            "  let tw = tl - 2*tg",
            '  set twv = "$&tw"',
            '  set tlv = "$&tl"',
            "  let ta = -1",
            "  let tb = -1",
            "  let t2 = -1",
            "  let t3 = -1",
            "  let sp = 0",
            f"  meas tran ta when v(osc_p)=v(osc_n) rise=1 td={td}",
            f"  meas tran tb when v(osc_p)=v(osc_n) rise={1 + n_periods} td={td}",
            "  meas tran t2 when v(osc_p)=v(osc_n) rise=2",
            "  meas tran t3 when v(osc_p)=v(osc_n) rise=3",
            "  meas tran sp pp v(osc_p) from=$twv to=$tlv",
        ]
        for n in learned:
            # this point's operating point, for the later points' guesses (six digits are enough)
            lines += [f"  let nsx = v({n})[0]", f'  set {_param(n)}_{code} = "$&nsx"',
                      f'  set {_param(n)}_last = "$&nsx"']
        if with_divider:
            lines += ["  let f4 = -1",
                      f"  meas tran f4 when v(fb)={vdd / 2:.6g} rise={FB_EDGES}",
                      f"  wrdata {name}_fb_{i}.txt v(fb)",
                      '  set f4v = "$&f4"']
        lines += [
            "  * ta and tb pass through shell variables (six digits each) as whole picoseconds and the",
            "  * fraction of a picosecond, so that they keep attosecond precision",
            "  let tai = floor(ta*1e12)",
            "  let taf = ta*1e12 - tai",
            "  let tbi = floor(tb*1e12)",
            "  let tbf = tb*1e12 - tbi",
            '  set taiv = "$&tai"',
            '  set tafv = "$&taf"',
            '  set tbiv = "$&tbi"',
            '  set tbfv = "$&tbf"',
            '  set t2v = "$&t2"',
            '  set t3v = "$&t3"',
            '  set spv = "$&sp"',
            "  destroy all",
            "  let ta = 1e-12*($taiv + $tafv)",
            "  let tb = 1e-12*($tbiv + $tbfv)",
            "  let t2 = $t2v",
            "  let t3 = $t3v",
            "  let sw = $spv",
            "  let ab = $abv",
            "  let tries = tries + 1",
            "  if ab > 0",
            f"    echo sweep_abort {i} $&tries",
            f"    if sf > {0.5 * (1 + ABORT_FIRST_FACTOR):g}",
            f"      let sf = {ABORT_FIRST_FACTOR:g}",
            "    else",
            "      let sf = sf/2",
            "    end",
            "    let fr = 0",
            "    let per = 0",
            f"  else",
            f"  if ta > 0 and tb > ta and sw > {MIN_SWING_V:g}",
            f"    let per = (tb - ta)/{n_periods}",
            "    let fr = 1/per",
            f"    if tm > per/{0.8 * steps:g}",
            "      let tg = per",
            "    else",
            f"      let tries = {MAX_TRIES}",
            "    end",
            "  else",
            "    let fr = 0",
            "    let per = 0",
            "    if t3 > t2 and t2 > 0",
            "      let tg = t3 - t2",
            "    else",
            "      let tg = 2*tg",
            "    end",
            "  end",
            "  end",
            "end",
            f"let ab{i} = ab",
            f"let per{i} = per",
            # print (numdgt digits) rather than echo (six): "ptI_f = value" and so on, read by
            # parse_sweep_log
            f"let pt{i}_f = fr",
            f"let pt{i}_sw = sw",
            f"let pt{i}_tm = tm",
            f"let pt{i}_per = per",
            f"let pt{i}_ab = ab",
        ] + ([f"let pt{i}_fb4 = $f4v"] if with_divider else []) + [
            f"echo sweep_pt {i} {band} {code}",
            f"print pt{i}_f pt{i}_sw pt{i}_tm pt{i}_per pt{i}_ab" + (f" pt{i}_fb4" if with_divider else ""),
        ]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


_PT = re.compile(r"^sweep_pt\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
_VAL = re.compile(r"^pt(\d+)_(f|sw|tm|per|ab|fb4)\s*=\s*(\S+)\s*$")


def parse_sweep_log(text, points, with_divider=False, steps_per_period=STEPS_PER_PERIOD):
    """[(freq_hz, swing_v, tmax_s, period_s, fb4_s)] for each point from the deck's log, in order.

    The deck prints "sweep_pt I BAND CODE", then "ptI_f = ...", "ptI_sw = ...", "ptI_tm = ...",
    "ptI_per = ..." (and "ptI_fb4 = ..." with the divider). Raises RuntimeError when a point or a value
    is missing, repeated or garbled, names another point than the sweep's, or shows a step coarser than
    the sweep allows (its measured period / (0.8 * steps_per_period))."""
    points = _check_points(points)
    steps, _u = _check_numerics(steps_per_period, _BASE_UNITS)
    if text is None:
        raise RuntimeError("sweep: no log text")
    keys = ["f", "sw", "tm", "per", "ab"] + (["fb4"] if with_divider else [])
    heads, vals = set(), {}
    for line in text.splitlines():
        line = line.strip()
        m = _PT.match(line)
        if m:
            try:
                i, band, code = (int(x) for x in m.groups())
            except ValueError:
                raise RuntimeError(f"sweep: garbled point line {line!r}") from None
            if not 0 <= i < len(points) or points[i] != (band, code):
                raise RuntimeError(f"sweep: point line {line!r} is not point {i} of the sweep")
            if i in heads:
                raise RuntimeError(f"sweep: point {i} reported twice")
            heads.add(i)
            continue
        if line.startswith("sweep_pt"):
            raise RuntimeError(f"sweep: garbled point line {line!r}")
        m = _VAL.match(line)
        if m:
            i, key = int(m.group(1)), m.group(2)
            try:
                v = float(m.group(3))
            except ValueError:
                raise RuntimeError(f"sweep: garbled value line {line!r}") from None
            if not math.isfinite(v):
                raise RuntimeError(f"sweep: non-finite value in {line!r}")
            if (i, key) in vals:
                raise RuntimeError(f"sweep: value {key} of point {i} printed twice")
            vals[(i, key)] = v
    rows = []
    for i, (band, code) in enumerate(points):
        if i not in heads or any((i, k) not in vals for k in keys):
            raise RuntimeError(f"sweep: point {i} (band {band} code {code}) is missing from the log")
        freq, swing, tmax, per = (vals[(i, k)] for k in ("f", "sw", "tm", "per"))
        fb4 = vals[(i, "fb4")] if with_divider else 0.0
        if vals[(i, "ab")] != 0:
            raise RuntimeError(f"sweep: point {i} (band {band} code {code}): its last run aborted "
                               f"(timestep too small) after {MAX_TRIES} runs")
        if freq < 0 or swing < 0 or tmax <= 0 or per < 0:
            raise RuntimeError(f"sweep: point {i}: impossible values f={freq} sw={swing} tm={tmax} per={per}")
        if freq > 0:
            if abs(freq * per - 1) > 1e-6:
                raise RuntimeError(f"sweep: point {i}: frequency {freq} and period {per} disagree")
            if tmax > per / (0.8 * steps) * (1 + 1e-9):
                raise RuntimeError(f"sweep: point {i} ran at a step of {tmax:.4g} s, coarser than its "
                                   f"period {per:.4g} s / {0.8 * steps:g}")
        elif per != 0:
            raise RuntimeError(f"sweep: point {i}: stalled with a period {per}")
        rows.append((freq, swing, tmax, per, fb4))
    return rows


# an abort prints "tran simulation(s) aborted", or "simulation aborted" when it comes after a halt
_ABORT_LINES = (re.compile(r"^\s*doAnalyses: TRAN:\s+Timestep too small;"),
                re.compile(r"^\s*(tran simulation\(s\)|simulation) aborted\s*$"))
# What a halted run prints (`stop after N`): "K : condition met: stop after N", then one doAnalyses line.
# That line reads "pause requested", or "Too many iterations without convergence" when the run's
# operating point first failed its plain Newton iterations and went on by gmin stepping (seen only
# then, at the first halt of such a run; the halted run itself is intact: its time points were the
# same as those of the run without halts; the note "Bench dco at a third less CPU").
_HALT_LINES = (re.compile(r"^\s*\d+\s*:\s*condition met:\s*stop\s+after\s+\d+\s*$"),
               re.compile(r"^\s*doAnalyses:\s*(pause requested|Too many iterations without convergence)\s*$"))


def check_sweep_log(text, may_fail=()):
    """Problems in a sweep's log (empty when clean), as egal.spice.check_log finds them, except the lines
    that each aborted run prints ("doAnalyses: TRAN: Timestep too small; ..." and "tran simulation(s)
    aborted") and those that each halt prints ("K : condition met: stop after N" and "doAnalyses: pause
    requested", or "doAnalyses: Too many iterations without convergence", see _HALT_LINES): those are
    allowed only as many times as the deck reported an aborted run ("sweep_abort I K", after which the
    point is run again at a finer step) or a halt ("sweep_halt I N")."""
    if text is None:
        raise ValueError("log text: missing")
    lines = text.splitlines()
    aborts = sum(1 for ln in lines if ln.strip().startswith("sweep_abort "))
    halts = sum(1 for ln in lines if ln.strip().startswith("sweep_halt "))
    seen = [0, 0]
    seen_halt = [0, 0]
    kept = []
    for ln in lines:
        hit = [k for k, pat in enumerate(_ABORT_LINES) if pat.search(ln)]
        halt = [k for k, pat in enumerate(_HALT_LINES) if pat.search(ln)]
        if hit:
            seen[hit[0]] += 1
        elif halt:
            seen_halt[halt[0]] += 1
        else:
            kept.append(ln)
    problems = spice.check_log("\n".join(kept), (), may_fail)
    if seen[0] != aborts or seen[1] != aborts:
        problems.insert(0, f"{seen[0]} 'timestep too small' and {seen[1]} 'aborted' lines, but {aborts} "
                           "aborted runs reported by the deck")
    if seen_halt[0] != halts or seen_halt[1] != halts:
        problems.insert(0, f"{seen_halt[0]} 'condition met' and {seen_halt[1]} halt lines of doAnalyses, but "
                           f"{halts} halts reported by the deck")
    return problems


def _run(deck, folder, log_name, may_fail):
    """Run ngspice on deck in folder; the log text, or RuntimeError (see check_sweep_log)."""
    log_path = Path(folder) / log_name
    meter = work.start(deck, log_path, "sweep")   # the work ledger's line ($EGAL_WORK_LEDGER)
    try:
        proc = subprocess.run(["ngspice", "-b", str(work.counted_deck(deck).resolve())], cwd=folder,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except OSError as exc:
        raise RuntimeError(f"could not start ngspice: {exc}") from None
    text = proc.stdout.decode("utf-8", errors="replace")
    log_path.write_text(text)
    problems = check_sweep_log(text, may_fail)
    if proc.returncode != 0:
        problems.insert(0, f"ngspice exited with code {proc.returncode}")
    meter.finish(failed=bool(problems))
    if problems:
        quoted = "\n  ".join(problems[:10])
        raise RuntimeError(f"sweep: ngspice run of {deck} failed (log {log_path}):\n  {quoted}")
    return text


def sweep(points, folder, header, netlist, vdd, *, name="tuning", with_divider=False, n_periods=5,
          steps_per_period=STEPS_PER_PERIOD, code_units=_BASE_UNITS):
    """Run the tuning fixture at every (band, code) of points in one ngspice run; a Point each, in order.

    The fixture is bench dco's: idac -> dco -> d2s, the d2s output clk loaded with 1.0 fF of wire, the
    link's 5 fF and a kit INVx4_ASAP7_75t_R, whose output carries the stated 0.15 fF of a local net
    (its next stage's wire); the code bits carry
    2.0 fF of wire each; with_divider adds the div16 on clk, its fb loaded with 3.0 fF as in
    egal_analog. The deck includes header and netlist
    (the files that the sign-off command names in $SIGNOFF_HEADER and $SIGNOFF_NETLIST), then
    blocks/dco.sp, and with the divider blocks/div16.sp. vdd: the corner's supply (V).

    Each point starts from the balanced state (operating point with every ring node at 0.20 V and
    osc_p at 0.21 V, released at t = 0). Its frequency is n_periods over the time between the first
    rising zero crossing of v(osc_p) - v(osc_n) after T_SETTLE and the one n_periods later; its
    maximum step is the expected period / steps_per_period (at most T_MAX_CAP), and a point is run
    again (at most MAX_TRIES runs) when its crossings are missing or its step came out coarser than
    its measured period / (0.8 * steps_per_period); a run that aborts is run again at a finer step
    (ABORT_FIRST_FACTOR, then half). A point is stalled (freq_hz 0.0) when its last run still misses
    the crossings or osc_p swings less than MIN_SWING_V over the run's last two expected periods.
    Without the divider a run is halted as soon as it holds the counted periods (HALT_MARGIN,
    HALT_SEARCH, MAX_HALTS; `stop after N` accepted time points, which leaves its time points as they
    were), and runs on to its stop time (T_SETTLE + n_periods + 1.3 expected periods) only when it
    does not. The operating point of each point starts from guesses (.nodeset through parameters):
    the idac's analog nodes, the d2s's and clk from the operating point of the last earlier point at
    the same code (else of the point before, the idac's switch sources by their bits), the idac's
    switch gates and the band loads' inner nodes from the point's bits. With the divider, which starts
    from its stated known state (.ic on every divider net: q1..q4 and each stage's n2 at vdd, all
    others at 0; blocks/div16.sp), the run is not halted and lasts T_SETTLE + 52 expected periods,
    holds at least FB_EDGES rising fb edges (else RuntimeError), and fb_edges_s gives every rising fb
    edge at vdd/2 from t = 0.

    steps_per_period (STEPS_PER_PERIOD, bench dco's) and code_units (the period guess's code term,
    guess_period) set the numerics of the step: bench model passes its own (see benches/egal_bench.py).

    folder: an existing run folder (the deck NAME.sp, its log NAME.log, a .spiceinit and, with the
    divider, NAME_fb_I.txt go there). Raises ValueError on bad input and RuntimeError when ngspice
    fails, aborts, or leaves a point unreported.
    """
    points = _check_points(points)
    if folder is None or str(folder) == "" or not Path(folder).is_dir():
        raise ValueError(f"sweep: folder {folder!r} is not an existing directory")
    folder = Path(folder)
    for label, path in (("header", header), ("netlist", netlist)):
        if path is None or str(path) == "" or not Path(path).is_file():
            raise ValueError(f"sweep: {label} file {path!r} does not exist")
    text = sweep_deck(points, Path(header).resolve(), Path(netlist).resolve(), vdd, name=name,
                      with_divider=with_divider, n_periods=n_periods, steps_per_period=steps_per_period,
                      code_units=code_units)
    vdd = float(vdd)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    spice.write_spiceinit(folder)
    may_fail = ["ta", "tb", "t2", "t3", "sp"] + (["f4"] if with_divider else [])
    log = _run(deck, folder, f"{name}.log", may_fail)
    rows = parse_sweep_log(log, points, with_divider, steps_per_period)
    out = []
    for i, ((band, code), (freq, swing, _tmax, _per, fb4)) in enumerate(zip(points, rows)):
        edges = ()
        if with_divider:
            data = spice.drop_repeated_times(spice.read_wrdata(folder / f"{name}_fb_{i}.txt", ["time", "v(fb)"]))
            edges = tuple(float(t) for t in measure.edge_times(data["time"], data["v(fb)"], vdd / 2, "rise"))
            if freq > 0 and len(edges) < FB_EDGES:
                raise RuntimeError(f"sweep: point {i} (band {band} code {code}) has {len(edges)} rising fb "
                                   f"edges, fewer than {FB_EDGES}: the divider does not divide")
        out.append(Point(band, code, float(freq), float(swing), freq <= 0, edges))
    return out

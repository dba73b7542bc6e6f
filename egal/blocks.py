"""Block measurements of EGAL at one corner, for the phase-domain model (bench model).

Each function writes its own ngspice deck in a run folder, built from the corner's header
($SIGNOFF_HEADER: models, temperature, corner parameters) and netlist ($SIGNOFF_NETLIST: the leaf
blocks and the kit cells) and the parent netlists of blocks/, runs it through egal.spice.run (which
fails on any error in the log) and returns numbers. A failed run, a missing vector, an unparsed
line or a result outside its physical range raises (RuntimeError or ValueError): nothing returns
0 or a guess in place of a figure. The oscillator's tuning sweep is egal.tuning.sweep, not here.

Fixture of the oscillator (isf, supply_sensitivity): the loop's idac -> dco -> d2s, the d2s output
loaded with 1.0 fF of wire, the link's 5 fF and a kit INVx4_ASAP7_75t_R (as bench dco), the band and
code bits tied to the rails (static logic levels), started from bench dco's balanced state (every
ring node at 0.20 V, osc_p at 0.21 V) with `uic`. The idac's filtered mirror gate (node pg, whose
low-pass holds it for tens of microseconds, blocks/idac.sp) starts at its operating point, which
idac_gate_bias solves first: a uic start would leave its capacitor empty and the mirror off. Trap integration at a 1 ps maximum step; the ISF was
checked against a halved step once (docs/notes/model-isf-step.md).

Measurements:
  isf                 the ring's impulse sensitivity function: charge kicks into osc_p at different
                      phases of successive cycles in ONE transient, each phase shift taken from the
                      zero crossings of osc_p - osc_n before and after the kick
  ring_noise          .noise at bias points of the cycle: the six ring nodes and itune held (DC
                      sources) at the voltages of the unkicked cycle at several phases; the noise
                      current into osc_p through its holding source, white and each device's flicker
  dac_noise           .noise of the idac's output current into a source at the ring's itune voltage,
                      and its DC current at given codes
  supply_sensitivity  the oscillator's frequency at vdd - 10 mV and vdd + 10 mV (MHz per mV)
  detector_offset     the bbpd's trip point (feedback edge minus reference edge at its pins at which
                      the decision flips), bisected from both previous decisions
  dac_step_response   the idac's output current and the ring's period after DAC code steps, in one
                      transient: each code bit turned on and off alone (the delay of each leg, both
                      ways) and steps of the size the loop makes (a gear-0 flip and a few codes)
Every deck runs one ngspice thread (egal.spice.write_spiceinit) and is limited by count (stop time,
step, points), never by wall time.
"""

import math
import os
import resource
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import design, measure, spice

__all__ = [
    "Corner",
    "IsfResult",
    "isf",
    "isf_from_waveform",
    "RingNoise",
    "ring_noise",
    "read_noise_table",
    "DacNoise",
    "dac_noise",
    "supply_sensitivity",
    "idac_gate_bias",
    "detector_offset",
    "step_delay",
    "phase_step",
    "DacStep",
    "DacResponse",
    "dac_step_response",
    "cpu_children_s",
]

ROOT = Path(__file__).resolve().parents[1]
RING_NODES = ("osc_p", "osc_n", "xdco.a1p", "xdco.a1n", "xdco.a2p", "xdco.a2n")
TSTEP = "1p"
BALANCED_IC = (".ic v(osc_p)=0.21 v(osc_n)=0.20 v(xdco.a1p)=0.20 v(xdco.a1n)=0.20 "
               "v(xdco.a2p)=0.20 v(xdco.a2n)=0.20")


def cpu_children_s():
    """CPU seconds (user + system) used so far by this process's finished children (ngspice runs)."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


@dataclass(frozen=True)
class Corner:
    """Where and how to run: folder (existing run folder), header and netlist (the sign-off
    command's files), vdd (V), and the project's root (for blocks/*.sp)."""

    folder: Path
    header: Path
    netlist: Path
    vdd: float
    root: Path = ROOT

    def __post_init__(self):
        for name in ("folder", "header", "netlist"):
            if getattr(self, name) is None or str(getattr(self, name)) == "":
                raise ValueError(f"{name}: missing")
        if not Path(self.folder).is_dir():
            raise ValueError(f"folder {self.folder} is not an existing directory")
        for name in ("header", "netlist"):
            if not Path(getattr(self, name)).is_file():
                raise ValueError(f"{name} {getattr(self, name)} does not exist")
        v = float(self.vdd)
        if not (0.3 < v < 1.2):
            raise ValueError(f"vdd {self.vdd!r} V is not a plausible supply")

    def top(self, title, parents=("blocks/dco.sp",)):
        lines = [f"* {title}", f".include {Path(self.header).resolve()}",
                 f".include {Path(self.netlist).resolve()}"]
        for p in parents:
            path = Path(self.root) / p
            if not path.is_file():
                raise ValueError(f"missing parent netlist {path}")
            lines.append(f".include {path}")
        return "\n".join(lines) + "\n"


def _bits(value, width, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    if not 0 <= value < (1 << width):
        raise ValueError(f"{name} {value} outside 0..{(1 << width) - 1}")
    return [(int(value) >> k) & 1 for k in reversed(range(width))]


def _osc_fixture(band, code, pg_v, vdd_v, vdd_node="vdd"):
    """idac -> dco -> d2s -> link load, band and code bits tied to vdd_node or 0; the idac's
    filtered mirror gate starts at pg_v (V, from idac_gate_bias) and the supply node at vdd_v (V): a
    uic start takes every node without an .ic at 0 V, so the filter capacitor between pg and vdd would
    start charged to pg_v and lift pg to vdd_v + pg_v when the supply comes up."""
    b = ["vdd" if x else "0" for x in _bits(band, design.BAND_BITS, "band")]
    c = ["vdd" if x else "0" for x in _bits(code, design.DAC_BITS, "code")]
    pg_v, vdd_v = float(pg_v), float(vdd_v)
    if not 0.3 < vdd_v < 1.2:
        raise ValueError(f"vdd_v {vdd_v!r} V is not a supply of this kit")
    if not 0.05 < pg_v < vdd_v:
        raise ValueError(f"pg_v {pg_v!r} V is not a mirror gate bias")
    return f"""* oscillator fixture: idac -> dco -> d2s -> 1 fF + 5 fF + INVx4 (bench dco's load)
xidac {' '.join(c)} itune vdd 0 idac
xdco osc_p osc_n {' '.join(b)} itune 0 dco
xd2s osc_p osc_n clk vdd 0 d2s
Cw_clk clk 0 {{1.0f*wire_scale*cap_scale}}
Cl_link clk 0 {{5f*wire_scale*cap_scale}}
xl 0 vdd clk clk_b INVx4_ASAP7_75t_R
* the stated 0.15 fF of a local net on the INVx4's output (the link's next stage), as in bench dco and
* the loop bench's decks (egal.loopdeck.LOCAL_WIRE_F)
Cw_clkb clk_b 0 {{0.15f*wire_scale*cap_scale}}
{BALANCED_IC}
* the idac's filtered mirror gate and the diode node that feeds it at their operating point (the
* filter holds pg for tens of us; the two differ by the gates' leakage through Rf, some 40 uV), and the
* supply node at the supply, so that the filter capacitor starts with its operating-point charge
.ic v(xidac.pg)={pg_v:.6f} v(xidac.pbias)={pg_v:.6f} v({vdd_node})={vdd_v:.6f}
"""


def idac_gate_bias(corner, *, name="idacbias"):
    """Operating point (V) of the idac's filtered mirror gate pg at this corner: the idac alone, its
    code bits low, iout into a DC source at 0.40 V (pg is set by the reference branch alone: the
    legs' gates draw no DC current but leakage). One .op, a fraction of a CPU-second."""
    nb = design.DAC_BITS
    codes = " ".join(f"c{k}" for k in reversed(range(nb)))
    deck = corner.top("model bench: the idac's filtered gate bias", parents=()) + f"""
Vdd vdd 0 {{vdd}}
""" + "\n".join(f"vc{k} c{k} 0 dc 0" for k in reversed(range(nb))) + f"""
xidac {codes} iout vdd 0 idac
vho iout 0 dc 0.40
.control
op
print v(xidac.pg)
.endc
.end
"""
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = spice.run(f"{name}.sp", folder, f"{name}.log")
    import re
    vals = re.findall(r"^\s*v\(xidac\.pg\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(vals) != 1:
        raise RuntimeError(f"{name}: found {len(vals)} printed values of v(xidac.pg), expected 1")
    pg = float(vals[0])
    if not 0.05 < pg < float(corner.vdd):
        raise RuntimeError(f"{name}: pg = {pg!r} V is not a mirror gate bias at vdd {corner.vdd}")
    return pg


def _ceil_ps(t):
    return math.ceil(t * 1e12) * 1e-12


# ------------------------------------------------------------------------------------------------
# ISF
# ------------------------------------------------------------------------------------------------
@dataclass
class IsfResult:
    """phase: kick phases in [0, 1) (from the rising zero crossing of osc_p - osc_n); h_per_c:
    phase shift per charge (rad/C, positive = the ring advanced); q_kick (C); period_s (s, the
    unkicked cycle); t_ref_cycle: (t0, period) of the unkicked cycle used for the bias points;
    nodes: dict node -> voltages at `bias_phase` (the unkicked cycle, for ring_noise); itune_v: the
    mean itune voltage over the unkicked stretch."""

    phase: np.ndarray
    h_per_c: np.ndarray
    q_kick: float
    period_s: float
    bias_phase: np.ndarray
    nodes: dict
    itune_v: float
    cpu_s: float = 0.0

    def on_grid(self, m):
        """h(x) interpolated (periodic, linear) at m equally spaced phases x = k / m."""
        x = np.arange(m) / m
        order = np.argsort(self.phase)
        xp, fp = self.phase[order], self.h_per_c[order]
        return np.interp(x, np.concatenate((xp - 1, xp, xp + 1)), np.tile(fp, 3))

    def gamma(self, q_max):
        """Gamma(x) = h(x) * q_max at the kick phases (dimensionless)."""
        return self.h_per_c * float(q_max)


def _kick_times(t_first, period, n_kicks, spacing):
    # kick j lands at phase (j + 0.5) / n_kicks of cycle j * spacing after t_first
    return np.array([t_first + (j * spacing + (j + 0.5) / n_kicks) * period for j in range(n_kicks)])


def isf_from_waveform(t, vd, kick_t, q_kick, settle_cycles=1.0):
    """Phase shift of each kick from the zero crossings of the differential vd(t).

    kick_t: kick times (s), increasing, at least two cycles apart; q_kick: charge of each (C).
    For each kick the rising and the falling zero crossings of the stretch before it (after the
    previous kick has settled for settle_cycles) and of the stretch after it (from settle_cycles
    after it to the next kick) are each fitted with a line (time against crossing count); the
    jump of the two lines at the kick time, averaged over rising and falling, is the time shift
    dt, and the phase shift is -2 pi dt / T. Returns (phase in [0, 1) of each kick from the last
    rising crossing before it, h = dphi / q_kick in rad/C, period T).
    """
    t = np.asarray(t, dtype=float)
    vd = np.asarray(vd, dtype=float)
    kick_t = np.asarray(kick_t, dtype=float)
    if kick_t.ndim != 1 or kick_t.size < 1 or np.any(np.diff(kick_t) <= 0):
        raise ValueError("kick_t: needs increasing kick times")
    q_kick = float(q_kick)
    if not math.isfinite(q_kick) or q_kick == 0:
        raise ValueError("q_kick must be a non-zero charge")
    rise = measure.edge_times(t, vd, 0.0, "rise")
    fall = measure.edge_times(t, vd, 0.0, "fall")
    before_first = rise[rise < kick_t[0]]
    if before_first.size < 4:
        raise ValueError("fewer than 4 rising crossings before the first kick: no unkicked stretch")
    period = float(np.median(np.diff(before_first[-4:])))
    if not period > 0:
        raise ValueError("no period before the first kick")
    bounds = np.concatenate(([before_first[-4] - 0.25 * period], kick_t, [t[-1]]))
    if np.any(np.diff(kick_t) < (2 * settle_cycles + 1.5) * period):
        raise ValueError("kicks are too close together for the settling and the fits")
    phases, hs = [], []
    for j, tk in enumerate(kick_t):
        lo_b = bounds[j] + (settle_cycles * period if j > 0 else 0.0)
        hi_b = tk
        lo_a = tk + settle_cycles * period
        hi_a = bounds[j + 2]
        jumps = []
        for cross in (rise, fall):
            idx = np.arange(cross.size)
            b = (cross > lo_b) & (cross < hi_b)
            a = (cross > lo_a) & (cross < hi_a)
            if np.count_nonzero(b) < 2 or np.count_nonzero(a) < 2:
                continue
            pb = np.polyfit(idx[b], cross[b], 1)
            pa = np.polyfit(idx[a], cross[a], 1)
            # the crossing count at the kick from the fit before it
            i_k = (tk - pb[1]) / pb[0]
            jumps.append(np.polyval(pa, i_k) - np.polyval(pb, i_k))
        if not jumps:
            raise ValueError(f"kick {j} at {tk:.4e} s: too few crossings around it to fit")
        dt = float(np.mean(jumps))
        last_rise = rise[rise <= tk]
        if last_rise.size == 0:
            raise ValueError(f"kick {j}: no rising crossing before it")
        phases.append(((tk - last_rise[-1]) / period) % 1.0)
        hs.append(-2.0 * math.pi * dt / period / q_kick)
    return np.array(phases), np.array(hs), period


def isf(corner, band, code, f_est_hz, pg_v, *, n_kicks=24, q_kick=0.1e-15, spacing=4, settle_ns=2.0,
        n_bias=12, kick_width_s=2e-12, tstep=TSTEP, name="isf"):
    """The ring's ISF at (band, code) from n_kicks charge kicks of q_kick (C) into osc_p in one
    transient (see the module's docstring); pg_v: the idac's gate bias (idac_gate_bias). f_est_hz places the kicks (any error there only moves
    their phases, which are measured). Returns an IsfResult; n_bias phases of the unkicked cycle
    give the bias points of ring_noise."""
    f_est_hz = float(f_est_hz)
    if not 1e9 < f_est_hz < 2e10:
        raise ValueError(f"f_est_hz {f_est_hz!r} is not a ring frequency")
    if not 4 <= n_kicks <= 100:
        raise ValueError(f"n_kicks {n_kicks} outside 4..100")
    q_kick = float(q_kick)
    if not 0 < q_kick < 1e-14:
        raise ValueError(f"q_kick {q_kick!r} C is not a small kick")
    period = 1.0 / f_est_hz
    t_first = settle_ns * 1e-9 + 4 * period
    kicks = _kick_times(t_first, period, n_kicks, spacing)
    tstop = _ceil_ps(kicks[-1] + spacing * period)
    i_pk = 2.0 * q_kick / kick_width_s          # triangle of base kick_width_s
    pwl = ["0 0"]
    for tk in kicks:
        a = tk - kick_width_s / 2
        pwl += [f"{a:.6e} 0", f"{tk:.6e} {i_pk:.6e}", f"{a + kick_width_s:.6e} 0"]
    record = f"{name}.txt"
    vecs = ["v(osc_p)", "v(osc_n)"] + [f"v({n})" for n in RING_NODES[2:]] + ["v(itune)"]
    deck = corner.top(f"model bench: impulse sensitivity of the ring, band {band}, code {code}") + f"""
.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-6
Vdd vdd 0 {{vdd}}
{_osc_fixture(band, code, pg_v, corner.vdd)}
* the kicks: a bench current source into osc_p, a triangle of {kick_width_s * 1e12:g} ps base and
* {q_kick * 1e15:g} fC each, at a different phase of every {spacing}th cycle
Ikick 0 osc_p pwl({' '.join(pwl)})
.save {' '.join(vecs)}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {tstep} {tstop:.6e} uic
wrdata {record} {' '.join(vecs)}
.endc
.end
"""
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    cpu0 = cpu_children_s()
    spice.run(f"{name}.sp", folder, f"{name}.log")
    cpu = cpu_children_s() - cpu0
    data = spice.drop_repeated_times(spice.read_wrdata(folder / record, ["time"] + vecs))
    (folder / record).unlink()
    t = data["time"]
    vd = data["v(osc_p)"] - data["v(osc_n)"]
    if np.ptp(vd[t > settle_ns * 1e-9]) < 0.1:
        raise RuntimeError(f"{name}: the ring does not oscillate (swing {np.ptp(vd):.3f} V)")
    phase, h, per = isf_from_waveform(t, vd, kicks, q_kick)
    # the unkicked cycle: the last full rising-to-rising cycle before the first kick
    rise = measure.edge_times(t, vd, 0.0, "rise")
    r = rise[rise < kicks[0] - 0.1 * per]
    if r.size < 2:
        raise RuntimeError(f"{name}: no full unkicked cycle before the first kick")
    t0, t1 = r[-2], r[-1]
    bias_phase = np.arange(n_bias) / n_bias
    tb = t0 + bias_phase * (t1 - t0)
    nodes = {n: np.interp(tb, t, data[f"v({n})"]) for n in RING_NODES}
    stretch = (t > settle_ns * 1e-9) & (t < kicks[0])
    itune_v = float(np.mean(data["v(itune)"][stretch]))
    nodes["itune"] = np.full(n_bias, itune_v)
    return IsfResult(phase=phase, h_per_c=h, q_kick=q_kick, period_s=per, bias_phase=bias_phase,
                     nodes=nodes, itune_v=itune_v, cpu_s=cpu)


# ------------------------------------------------------------------------------------------------
# .noise tables
# ------------------------------------------------------------------------------------------------
def read_noise_table(path, flicker_suffix="_1overf"):
    """Read a `wrdata ... all` file of a noise1 plot: returns (f, total, flicker) with f (Hz), the
    total output noise density (V/sqrt(Hz), here A/sqrt(Hz) through the unit-gain sense), and a
    dict device -> flicker density of each device's `*_1overf` vector. Names that repeat in the
    header are allowed only where not read. Raises on a missing file, a ragged or non-numeric row,
    or a missing frequency or total column."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"noise table {path} does not exist")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data rows")
    header = lines[0].split()
    rows = []
    for n, ln in enumerate(lines[1:], 2):
        fields = ln.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {n} has {len(fields)} values, header has {len(header)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise ValueError(f"{path}: line {n} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")

    def col(name):
        hits = [k for k, h in enumerate(header) if h.lower() == name.lower()]
        if not hits:
            raise ValueError(f"{path}: no column {name}")
        if len(hits) > 1 and name.lower() != "frequency":
            raise ValueError(f"{path}: column {name} repeats")
        return data[:, hits[0]]

    f = col("frequency")
    total = col("onoise_spectrum")
    flick = {}
    for k, h in enumerate(header):
        if h.lower().startswith("onoise_") and h.lower().endswith(flicker_suffix):
            dev = h[len("onoise_"):-len(flicker_suffix)]
            if dev in flick:
                raise ValueError(f"{path}: flicker column of {dev} repeats")
            flick[dev] = data[:, k]
    if np.any(np.diff(f) <= 0):
        raise ValueError(f"{path}: frequencies not increasing")
    return f, total, flick


@dataclass
class RingNoise:
    """Noise current into osc_p at each bias phase: s_white (A^2/Hz), flicker_k (devices x phases,
    A^2: S_fl = K / f, read at f_flicker), flicker_kt (the same devices' flicker current into the
    held itune), devices (names), f (Hz) and total (A^2/Hz into osc_p, phases x f)."""

    bias_phase: np.ndarray
    s_white: np.ndarray
    flicker_k: np.ndarray
    flicker_kt: np.ndarray
    devices: list
    f: np.ndarray
    total: np.ndarray
    f_white: float
    f_flicker: float
    cpu_s: float = 0.0


def ring_noise(corner, band, nodes, bias_phase, *, f_white=1e9, f_flicker=1e6, name="ringnoise"):
    """.noise of the current into osc_p with every ring node and itune held at the voltages of
    each bias phase (nodes: dict from IsfResult.nodes), and of the current into itune. The white
    density is the total into osc_p at f_white less every device's flicker there; each device's
    flicker coefficient is its flicker density at f_flicker times f_flicker, into osc_p and into
    itune (a device between itune and osc_p, a ring PMOS, shows in both). Returns a RingNoise."""
    bias_phase = np.asarray(bias_phase, dtype=float)
    m = bias_phase.size
    need = list(RING_NODES) + ["itune"]
    for n in need:
        if n not in nodes or np.asarray(nodes[n]).size != m:
            raise ValueError(f"nodes: missing or short voltages of {n}")
        if not np.all(np.isfinite(nodes[n])):
            raise ValueError(f"nodes: non-finite voltage of {n}")
    b = ["vdd" if x else "0" for x in _bits(band, 4, "band")]
    src_names = {"osc_p": "vhp", "osc_n": "vhn", "xdco.a1p": "vh1p", "xdco.a1n": "vh1n",
                 "xdco.a2p": "vh2p", "xdco.a2n": "vh2n", "itune": "vht"}
    hold = []
    for n, s in src_names.items():
        v0 = float(nodes[n][0])
        if n == "osc_p":
            # osc_p is held through a 0 V sense source, whose current is the output (Hs, gain 1 V/A)
            hold.append(f"{s} hp 0 dc {v0:.6f} ac 1")
            hold.append("vsense hp osc_p 0")
        elif n == "itune":
            # itune likewise, for the devices that take their noise current from itune (Ht)
            hold.append(f"{s} ht 0 dc {v0:.6f}")
            hold.append("vtsense ht itune 0")
        else:
            hold.append(f"{s} {n} 0 dc {v0:.6f}")
    ctl = ["set wr_singlescale", "set wr_vecnames", "set numdgt=8"]
    for k in range(m):
        for n, s in src_names.items():
            ctl.append(f"alter {s} dc = {float(nodes[n][k]):.6f}")
        for out, tag in (("nout", ""), ("tout", "t")):
            ctl.append(f"noise v({out}) vhp dec 5 1e5 1e10 1")
            ctl.append("setplot noise1")
            ctl.append(f"wrdata {name}{tag}_{k}.txt all")
            ctl.append("destroy all")
    deck = corner.top(f"model bench: noise currents of the ring at bias points of the cycle, band {band}") + f"""
* the ring (dco, band bits tied to the rails) with d2s and its load; every ring node and itune held
* at one bias point of the cycle by DC sources (ideal: this is a measurement fixture, not the loop)
Vdd vdd 0 {{vdd}}
xdco osc_p osc_n {' '.join(b)} itune 0 dco
xd2s osc_p osc_n clk vdd 0 d2s
Cw_clk clk 0 {{1.0f*wire_scale*cap_scale}}
Cl_link clk 0 {{5f*wire_scale*cap_scale}}
xl 0 vdd clk clk_b INVx4_ASAP7_75t_R
Cw_clkb clk_b 0 {{0.15f*wire_scale*cap_scale}}
{chr(10).join(hold)}
Hs nout 0 vsense 1
Ht tout 0 vtsense 1
.control
{chr(10).join(ctl)}
.endc
.end
"""
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    cpu0 = cpu_children_s()
    spice.run(f"{name}.sp", folder, f"{name}.log")
    cpu = cpu_children_s() - cpu0
    s_white, k_rows, kt_rows, totals, devices, f_ref = [], [], [], [], None, None

    def at(freq, lf, r):
        return float(np.exp(np.interp(math.log(freq), lf, np.log(np.maximum(r, 1e-300)))))

    for k in range(m):
        f, total, flick = read_noise_table(folder / f"{name}_{k}.txt")
        ft, _, flick_t = read_noise_table(folder / f"{name}t_{k}.txt")
        (folder / f"{name}_{k}.txt").unlink()
        (folder / f"{name}t_{k}.txt").unlink()
        if not flick:
            raise RuntimeError(f"{name}: no device flicker noise in the table (the `_1overf` vectors)")
        if devices is None:
            devices = sorted(flick)
            f_ref = f
        elif sorted(flick) != devices or f.size != f_ref.size:
            raise RuntimeError(f"{name}: bias point {k} lists other devices or frequencies")
        if sorted(flick_t) != devices or ft.size != f.size or np.any(ft != f):
            raise RuntimeError(f"{name}: bias point {k}: the itune table lists other devices or frequencies")
        if not (f[0] <= f_flicker <= f[-1] and f[0] <= f_white <= f[-1]):
            raise ValueError("f_white and f_flicker must lie inside the noise sweep")
        s_tot = total ** 2
        lf = np.log(f)
        fl_w = sum(at(f_white, lf, flick[d] ** 2) for d in devices)
        w = at(f_white, lf, s_tot) - fl_w
        if not w > 0:
            raise RuntimeError(f"{name}: bias point {k}: no white noise left at {f_white:g} Hz")
        s_white.append(w)
        k_rows.append([at(f_flicker, lf, flick[d] ** 2) * f_flicker for d in devices])
        kt_rows.append([at(f_flicker, lf, flick_t[d] ** 2) * f_flicker for d in devices])
        totals.append(s_tot)
    return RingNoise(bias_phase=bias_phase, s_white=np.array(s_white), flicker_k=np.array(k_rows).T,
                     flicker_kt=np.array(kt_rows).T, devices=devices, f=f_ref, total=np.array(totals),
                     f_white=f_white, f_flicker=f_flicker, cpu_s=cpu)


@dataclass
class DacNoise:
    """The idac's output current noise density s_i (A^2/Hz) at f (Hz), at `code`, into v_out (V);
    current_a: dict code -> DC output current (A) into the same voltage."""

    code: int
    v_out: float
    f: np.ndarray
    s_i: np.ndarray
    current_a: dict
    cpu_s: float = 0.0


def dac_noise(corner, code, v_out, codes=(), *, name="dacnoise"):
    """.noise of the idac's output current at `code` into a DC source at v_out (the ring's itune
    voltage), and the DC output current at `code` and at each of `codes`. Returns a DacNoise."""
    v_out = float(v_out)
    if not 0.05 < v_out < float(corner.vdd):
        raise ValueError(f"v_out {v_out!r} V outside the idac's range")
    all_codes = [int(code)] + [int(c) for c in codes if int(c) != int(code)]
    nb = design.DAC_BITS
    for c in all_codes:
        _bits(c, nb, "code")
    sources = "\n".join(f"vc{k} c{k} 0 dc 0" for k in reversed(range(nb)))
    ctl = ["set wr_singlescale", "set wr_vecnames", "set numdgt=10"]

    def set_code(c):
        return [f"alter vc{k} dc = {bit * float(corner.vdd):.4f}"
                for k, bit in zip(reversed(range(nb)), _bits(c, nb, "code"))]

    # the noise first (its spectrum is then plot noise1), then the currents
    ctl += set_code(int(code))
    ctl += ["noise v(nout) vho dec 5 1e5 1e10", "setplot noise1", f"wrdata {name}.txt all", "destroy all"]
    for c in all_codes:
        ctl += set_code(c) + ["op", "print i(vsense)"]
    deck = corner.top(f"model bench: idac output current and its noise, code {code}", parents=()) + f"""
* the idac with its code bits from DC levels (static logic levels) and 2.0 fF of wire each; iout
* held at the ring's itune voltage through a 0 V sense source (ideal: a measurement fixture)
Vdd vdd 0 {{vdd}}
{sources}
""" + "\n".join(f"Cw_c{k} c{k} 0 {{2.0f*wire_scale*cap_scale}}" for k in range(nb)) + f"""
xidac {' '.join(f"c{k}" for k in reversed(range(nb)))} iout vdd 0 idac
vsense iout ho 0
vho ho 0 dc {v_out:.6f} ac 1
Hs nout 0 vsense 1
.control
{chr(10).join(ctl)}
.endc
.end
"""
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    cpu0 = cpu_children_s()
    log = spice.run(f"{name}.sp", folder, f"{name}.log")
    cpu = cpu_children_s() - cpu0
    import re
    vals = re.findall(r"^\s*i\(vsense\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(vals) != len(all_codes):
        raise RuntimeError(f"{name}: found {len(vals)} printed currents, expected {len(all_codes)}")
    # the current flows from the idac through vsense into vho: positive i(vsense)
    current = {c: float(v) for c, v in zip(all_codes, vals)}
    for c, i in current.items():
        if not 1e-6 < i < 5e-3:
            raise RuntimeError(f"{name}: code {c} gives {i!r} A, not a DAC current")
    f, total, _ = read_noise_table(folder / f"{name}.txt")
    (folder / f"{name}.txt").unlink()
    s = total ** 2
    if not np.all(s > 0):
        raise RuntimeError(f"{name}: zero noise density")
    return DacNoise(code=int(code), v_out=v_out, f=f, s_i=s, current_a=current, cpu_s=cpu)


# ------------------------------------------------------------------------------------------------
# Supply sensitivity
# ------------------------------------------------------------------------------------------------
def supply_sensitivity(corner, band, code, f_est_hz, pg_v, *, dv=0.010, settle_ns=2.0, periods=10,
                       tstep=TSTEP, name="supply"):
    """Frequency (Hz) at vdd - dv and vdd + dv and the slope (MHz per mV) at (band, code): two
    transients of the oscillator fixture from the balanced start, the frequency counted over
    `periods` rising zero crossings of osc_p - osc_n after settle_ns. Returns (f_lo, f_hi, slope).
    pg_v: the idac's gate bias at the nominal vdd (idac_gate_bias). The idac's filter capacitor
    holds pg to vdd, so over the transient's few nanoseconds pg moves with the supply: each run starts
    pg at pg_v + (its vdd - the nominal vdd). The slope is therefore the sensitivity to supply noise
    above the filter's corner (some 5 kHz), the band where the link's supply noise becomes jitter.
    tstep: the transients' maximum step (trap), 1 ps unless given (bench model gives the expected period
    / 56: the slope moved by +2.1 % from 1 ps at slow, note "Bench model at a fifth less CPU")."""
    f_est_hz = float(f_est_hz)
    if not 1e9 < f_est_hz < 2e10:
        raise ValueError(f"f_est_hz {f_est_hz!r} is not a ring frequency")
    vdd = float(corner.vdd)
    tstop = _ceil_ps(settle_ns * 1e-9 + (periods + 2) / f_est_hz)
    pg_v = float(pg_v)
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    for k, v in enumerate((vdd - dv, vdd + dv)):
        # one deck a supply: the .ic of the filtered gate differs between the two
        ctl = ["set wr_singlescale", "set wr_vecnames", "set numdgt=12",
               f"tran {tstep} {tstop:.6e} uic", f"wrdata {name}_{k}.txt v(osc_p) v(osc_n)"]
        deck = corner.top(f"model bench: supply sensitivity of the oscillator, band {band}, code {code}, "
                          f"vdd {v:.4f} V") + f"""
.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-6
Vdd vdd 0 {v:.6f}
{_osc_fixture(band, code, pg_v + v - vdd, v)}
.save v(osc_p) v(osc_n)
.control
{chr(10).join(ctl)}
.endc
.end
"""
        (folder / f"{name}_{k}.sp").write_text(deck)
        spice.run(f"{name}_{k}.sp", folder, f"{name}_{k}.log")
    freqs = []
    for k in range(2):
        d = spice.drop_repeated_times(spice.read_wrdata(folder / f"{name}_{k}.txt", ["time", "v(osc_p)", "v(osc_n)"]))
        (folder / f"{name}_{k}.txt").unlink()
        e = measure.edge_times(d["time"], d["v(osc_p)"] - d["v(osc_n)"], 0.0, "rise")
        e = e[e > settle_ns * 1e-9]
        if e.size < periods + 1:
            raise RuntimeError(f"{name}: {e.size} rising crossings after {settle_ns} ns, "
                               f"fewer than the {periods + 1} counted")
        freqs.append(measure.frequency(e[:periods + 1]))
    slope = (freqs[1] - freqs[0]) / (2 * dv * 1e3) / 1e6
    return freqs[0], freqs[1], slope


# ------------------------------------------------------------------------------------------------
# Detector offset
# ------------------------------------------------------------------------------------------------
def detector_offset(corner, *, span_ps=4.0, steps=7, tstep="0.5p", name="bbpd_offset"):
    """The bbpd's decision offset (s): the feedback-minus-reference edge time at its pins at which
    the decision flips, bisected over +-span_ps in `steps` counted steps from each previous
    decision (100 ps early and 100 ps late in the cycle before), and the mean of the two trip
    points. The reference comes through refbuf from a 100 ohm source with 25 ps 20-80% edges, as
    in the loop; the feedback from a 100 ohm source with the same edges; q and qb each load a kit
    BUFx2_ASAP7_75t_R and 2.0 fF. Edge times are the sources' 50% points for the feedback and the
    refbuf output's rising vdd/2 crossing for the reference (measured in each run).
    Returns (offset_s, trip_after_late_s, trip_after_early_s)."""
    per = 3.2e-9
    tr = 25e-12 / 0.6
    deck = corner.top("model bench: bbpd decision offset", parents=()) + f"""
.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-6
.param dly=0 prev=100p tc1=0.4n
Vdd vdd 0 {{vdd}}
Vddb vddb 0 {{vdd}}
Vref refs 0 pulse(0 {{vdd}} {{tc1-{tr / 2:.6e}}} {tr:.6e} {tr:.6e} {per / 2 - tr:.6e} {per:.6e})
Rref refs ref 100
xrb ref ckr vddb 0 refbuf
* clk_ref as egal_analog has it: 4.0 fF of wire (refbuf to bbpd and to duty_det, on to the logic) and
* the duty detector's clock input, 0.3 fF (its charge, 0.19 to 0.26 fF, blocks/duty_det.sp, rounded up)
Cw_ckr ckr 0 {{4.0f*wire_scale*cap_scale}}
Cdet_ckr ckr 0 {{0.3f*cap_scale}}
xbl 0 vdd ckr ckl BUFx2_ASAP7_75t_R
Vd ds 0 pwl(0 0 {{tc1+prev+rd-{tr / 2:.6e}}} 0 {{tc1+prev+rd+{tr / 2:.6e}}} {{vdd}} {{tc1+prev+rd+{per / 2 - tr / 2:.6e}}} {{vdd}}
+ {{tc1+prev+rd+{per / 2 + tr / 2:.6e}}} 0 {{tc1+{per:.6e}+rd+dly-{tr / 2:.6e}}} 0 {{tc1+{per:.6e}+rd+dly+{tr / 2:.6e}}} {{vdd}})
.param rd=0
Rd ds d 100
Cw_d d 0 {{3.0f*wire_scale*cap_scale}}
xpd ckr d q qb vddb 0 bbpd
xlq 0 vdd q yq BUFx2_ASAP7_75t_R
xlqb 0 vdd qb yqb BUFx2_ASAP7_75t_R
Cwq q 0 {{2f*wire_scale*cap_scale}}
Cwqb qb 0 {{2f*wire_scale*cap_scale}}
.control
set wr_singlescale
"""
    # the reference edge at the detector lags the source by the refbuf's delay: a first run
    # measures it (rd), then each bisection run places d relative to the detector's clock pin
    lines = [
        "setplot const", "alterparam prev = 100p", "alterparam dly = 0", "reset",
        f"tran {tstep} {0.4e-9 + per + 0.5e-9:.6e} 0 {tstep} uic",
        "let vh = v(vdd)[0]/2",
        "meas tran tck when v(ckr)=$&vh rise=2",
        "meas tran tsrc when v(refs)=$&vh rise=2",
        "let rdl = tck - tsrc",
        'set rds = "$&rdl"',
        "setplot const", "destroy all",
        "echo rd_s = $rds",
        "alterparam rd = $rds",
    ]
    # vectors live in the const plot; each run's result passes through a shell variable because
    # destroy all removes the run's plot (as in benches/bbpd_check.sp)
    for tag, pv in (("late", "100p"), ("early", "-100p")):
        lines += [f"alterparam prev = {pv}", f"let lo = {-span_ps * 1e-12:.6e}", f"let hi = {span_ps * 1e-12:.6e}",
                  "let n = 0", f"while n < {steps}", "  let mid = (lo + hi)/2", "  alterparam dly = $&mid",
                  "  reset", f"  tran {tstep} {0.4e-9 + 1.6 * per:.6e} 0 {tstep} uic",
                  "  let vh = v(vdd)[0]/2",
                  f"  meas tran qs find v(q) at={0.4e-9 + 1.5 * per:.6e}",
                  "  let qhi = qs gt vh", '  set qh = "$&qhi"', "  setplot const", "  destroy all",
                  # q = 1: the feedback lagged, so the trip point lies below mid
                  "  if $qh = 1", "    let hi = mid", "  else", "    let lo = mid", "  end",
                  "  let n = n + 1", "end", "let trip = (lo + hi)/2", f"echo trip_{tag}_s = $&trip"]
    deck += "\n".join(lines) + "\n.endc\n.end\n"
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = spice.run(f"{name}.sp", folder, f"{name}.log")
    import re
    found = {}
    for key in ("rd_s", "trip_late_s", "trip_early_s"):
        m = re.findall(rf"^\s*{key}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if len(m) != 1:
            raise RuntimeError(f"{name}: {key} printed {len(m)} times, expected once")
        found[key] = float(m[0])
    if not 0 < found["rd_s"] < 100e-12:
        raise RuntimeError(f"{name}: refbuf delay {found['rd_s']!r} s is not plausible")
    for key in ("trip_late_s", "trip_early_s"):
        if abs(found[key]) > 0.99 * span_ps * 1e-12:
            raise RuntimeError(f"{name}: {key} = {found[key]!r} s at the end of the bisection span: "
                               "the trip point lies outside it")
    off = 0.5 * (found["trip_late_s"] + found["trip_early_s"])
    return off, found["trip_late_s"], found["trip_early_s"]


# ------------------------------------------------------------------------------------------------
# DAC step response
# ------------------------------------------------------------------------------------------------
def step_delay(t, x, t_step, hold, level_window, pre=0.0):
    """Integral delay (s) of a step of x at t_step: D = integral over [t_step, t_step + hold] of
    (1 - g) less the integral of g over [t_step - pre, t_step], g = (x - x0) / (x1 - x0), where x0 is
    the mean of x over the level_window that ends at t_step - pre and x1 its mean over the last
    level_window of the hold. pre > 0 is for a signal smoothed by a symmetric average of width 2 pre,
    which starts to move pre before the step and keeps the integral delay of the signal before it.
    For a response that starts after a pure delay t0 and then settles as one time constant tau,
    D = t0 + tau (less tau exp(-(hold - t0) / tau), the part cut off by the hold). t: sample times (s),
    increasing; x: samples (any unit). Raises when the windows hold no samples or the step is zero."""
    t, x = measure._wave(t, x, "x")
    t_step, hold, w, pre = float(t_step), float(hold), float(level_window), float(pre)
    if not (hold > 0 and 0 < w < hold and 0 <= pre < hold):
        raise ValueError(f"step_delay: need hold > level_window > 0 and 0 <= pre < hold, got {hold!r}, {w!r}, {pre!r}")
    a = (t >= t_step - pre - w) & (t <= t_step - pre)
    b = (t >= t_step + hold - w) & (t <= t_step + hold)
    if np.count_nonzero(a) < 2 or np.count_nonzero(b) < 2:
        raise ValueError(f"step_delay: the level windows around {t_step!r} s hold too few samples")
    x0, x1 = float(np.mean(x[a])), float(np.mean(x[b]))
    if x1 == x0:
        raise ValueError(f"step_delay: no step at {t_step!r} s")
    lo, hi = t_step - pre, t_step + hold
    s = (t > lo) & (t < hi)
    ts = np.concatenate(([lo], t[s], [hi]))
    if pre > 0 and not np.any(ts == t_step):
        ts = np.sort(np.concatenate((ts, [t_step])))
    g = (np.interp(ts, t, x) - x0) / (x1 - x0)
    y = np.where(ts >= t_step, 1.0 - g, -g)
    # the integrand jumps by 1 at t_step: integrate the two sides apart
    k = int(np.searchsorted(ts, t_step))
    left = float(np.trapezoid(-g[:k + 1], ts[:k + 1])) if k > 0 else 0.0
    right = float(np.trapezoid(y[k:], ts[k:]))
    return left + right


def phase_step(cross, t_step, hold, fit_window, at=(0.1e-9, 0.3e-9, 1e-9, 3e-9)):
    """A frequency step of a clock read edge by edge. cross: the times (s) of its zero crossings, both
    ways (half a cycle apart); the frequency before the step (f0) and after it (f1) are line fits of
    the phase (half a cycle a crossing) over fit_window before t_step and over the last fit_window of
    the hold. Returns (f0, f1, delay, fractions): delay (s) = the phase the clock lags a clock that
    stepped to f1 at t_step, over f1 - f0 (the same integral delay as step_delay); fractions: for each
    time in `at` after t_step, (f - f0) / (f1 - f0) of the period (crossing n to n + 2) whose middle
    is nearest that time (a period averages the response over itself: some 0.2 ns here)."""
    c = np.asarray(cross, dtype=float)
    if c.ndim != 1 or c.size < 8 or np.any(np.diff(c) <= 0):
        raise ValueError("phase_step: needs increasing crossing times")
    t_step, hold, w = float(t_step), float(hold), float(fit_window)
    ph = 0.5 * np.arange(c.size)
    a = (c > t_step - w) & (c < t_step)
    b = (c > t_step + hold - w) & (c < t_step + hold)
    if np.count_nonzero(a) < 4 or np.count_nonzero(b) < 4:
        raise ValueError(f"phase_step: too few crossings in the fit windows around {t_step!r} s")
    pa = np.polyfit(c[a] - t_step, ph[a], 1)
    pb = np.polyfit(c[b] - t_step, ph[b], 1)
    f0, f1 = float(pa[0]), float(pb[0])
    if f1 == f0:
        raise ValueError(f"phase_step: no frequency step at {t_step!r} s")
    delay = float((pa[1] - pb[1]) / (f1 - f0))
    mid = 0.5 * (c[:-2] + c[2:])
    fp = 1.0 / (c[2:] - c[:-2])
    fr = {}
    for tq in at:
        k = int(np.argmin(np.abs(mid - (t_step + tq))))
        fr[float(tq)] = float((fp[k] - f0) / (f1 - f0))
    return f0, f1, delay, fr


def ring_lag(t, current, cross, taus=(0.0, 5e-12, 10e-12, 20e-12, 40e-12, 80e-12, 160e-12)):
    """The ring's lag (s) behind its supply current: for each tau in taus the current (on the uniform
    grid t, already averaged over a ring period) goes through a first-order low-pass of time constant
    tau, and the phase at the zero crossings (half a cycle each) is fitted, by linear least squares, as
    phi0 + a t + b * integral of the filtered current + c * integral of its square (a frequency
    quadratic in the current); the tau of
    the least rms phase residual is returned with that residual (in cycles), refined by a parabola
    through its neighbours. Returns (tau_s, rms_cycles)."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(current, dtype=float)
    c = np.asarray(cross, dtype=float)
    if t.ndim != 1 or t.size != i.size or t.size < 10 or c.size < 10:
        raise ValueError("ring_lag: needs a current on a grid and crossing times")
    dt = float(np.median(np.diff(t)))
    c = c[(c > t[0]) & (c < t[-1])]
    ph = 0.5 * np.arange(c.size)
    rms = []
    for tau in taus:
        if tau > 0:
            a = math.exp(-dt / tau)
            y = np.empty_like(i)
            acc = i[0]
            for k in range(i.size):            # first-order low-pass, one pole
                acc = a * acc + (1.0 - a) * i[k]
                y[k] = acc
        else:
            y = i
        y = y - np.mean(y)
        cols = [np.ones(c.size), c - c[0]]
        for q in (y, y * y):
            j = np.concatenate(([0.0], np.cumsum(0.5 * (q[1:] + q[:-1]) * dt)))
            cols.append(np.interp(c, t, j) - np.interp(c[0], t, j))
        m = np.column_stack(cols)
        m = m / np.maximum(np.abs(m).max(axis=0), 1e-300)      # columns of one scale (seconds against amperes)
        coef, *_ = np.linalg.lstsq(m, ph, rcond=None)
        rms.append(float(np.sqrt(np.mean((m @ coef - ph) ** 2))))
    k = int(np.argmin(rms))
    tau = float(taus[k])
    if 0 < k < len(taus) - 1:
        x0, x1, x2 = taus[k - 1], taus[k], taus[k + 1]
        y0, y1, y2 = rms[k - 1], rms[k], rms[k + 1]
        den = (x0 - x1) * (x0 - x2) * (x1 - x2)
        aa = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / den
        bb = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / den
        if aa > 0:
            tau = float(min(max(-bb / (2 * aa), x0), x2))
    return tau, rms[k]


@dataclass
class DacStep:
    """One code step of dac_step_response: from_code, to_code; t_s (the code pins' ramp start); the
    ring's f0_hz, f1_hz and its integral delay ring_delay_s (phase_step) and the fractions of the new
    frequency after 0.1, 0.3, 1 and 3 ns; the idac's output current step current_step_a and its
    integral delay current_delay_s (step_delay of the current averaged over one ring period)."""

    from_code: int
    to_code: int
    t_s: float
    f0_hz: float
    f1_hz: float
    ring_delay_s: float
    fractions: dict
    current_step_a: float
    current_delay_s: float


@dataclass
class DacResponse:
    """dac_step_response's result. bit_on_s[k], bit_off_s[k]: the integral delay (s) of the idac's
    output current when code bit k alone turns on or off, from the code pin's ramp start (step_delay
    over bit_hold_s); bit_step_a[k]: that leg's current (mean of the two ways); measured_bits: the bits
    measured one by one (the others take the values of the lowest of them, see dac_step_response);
    steps: the loop-size steps (DacStep); ring_lag_s: the ring's first-order lag behind its current and
    ring_fit_ps the rms phase residual of that fit over the loop-size steps (ring_lag); logic_delay_s:
    from a reference edge at the detector to the start of a code pin's ramp in this fixture = the logic's
    input cell (logic_in_s, clk_ref to its output, vdd/2 to vdd/2) + the logic's own output delay
    (logic_port_s: design.LOGIC_OUT_DELAY_S, from its clk_ref pin to its output ports, as its flow
    constrains it; not simulated here) + 2 ps (the two bridges of the closed loop, 1 ps each) + its
    output cell (logic_out_s: rising, falling; from the bridge ramp's middle to the pin's vdd/2), the
    bridge's ramp taken to start at the event, as this fixture's code ramps do; cpu_s: the run's CPU time."""

    band: int
    code: int
    bit_on_s: np.ndarray
    bit_off_s: np.ndarray
    bit_step_a: np.ndarray
    measured_bits: tuple
    steps: list
    ring_lag_s: float
    ring_fit_ps: float
    logic_delay_s: float
    logic_in_s: float
    logic_out_s: tuple
    logic_port_s: float
    bit_hold_s: float
    step_hold_s: float
    tstep_s: float
    cpu_s: float = 0.0

    def plant_delays(self, logic_delay_s=None):
        """((on, off) of bit 0, ..., of the top bit) in seconds from the reference edge at the detector,
        as egal.cycle.Plant's dac_bit_delays takes them: the logic's delay (logic_delay_s; None: the one
        measured here) + the leg's delay + the ring's lag."""
        logic = self.logic_delay_s if logic_delay_s is None else float(logic_delay_s)
        extra = logic + max(self.ring_lag_s, 0.0)
        return tuple((extra + float(on), extra + float(off)) for on, off in zip(self.bit_on_s, self.bit_off_s))


BRIDGES_S = 2e-12           # s: the closed loop's two bridges between its kit cells and d_cosim, 1 ps each


def logic_delay(d_in_s, d_out_s, port_s=None):
    """The logic's delay (s) from a reference edge at the detector to a code pin's ramp: its input cell on
    clk_ref (d_in_s), its own output delay (port_s; None: design.LOGIC_OUT_DELAY_S, the flow's bound from
    the edge at its clk_ref pin to its output ports: the closed loop's d_cosim switches its outputs that
    late), the two bridges (BRIDGES_S) and its output cell (d_out_s: its rising and falling delays, their
    mean). Raises on a negative or non-finite delay, or no output delay."""
    port = design.LOGIC_OUT_DELAY_S if port_s is None else port_s
    outs = np.asarray(d_out_s, dtype=float).ravel()
    vals = [float(d_in_s), float(port)] + outs.tolist()
    if outs.size == 0 or not all(np.isfinite(v) and v >= 0 for v in vals):
        raise ValueError(f"logic_delay: bad delays in {d_in_s!r}, {d_out_s!r}, {port!r}")
    return float(d_in_s) + float(port) + BRIDGES_S + float(np.mean(outs))


LEVEL_WINDOW_S = 0.5e-9     # s: the window of each level (the current's mean, the ring's phase fit)
DAC_LOOP_STEPS = (66, 4)       # codes: gear 0's flip (2 kp + ki of the default gains) and gear 2's (2 kp)


def dac_step_response(corner, band, code, pg_v, *, loop_steps=DAC_LOOP_STEPS, measured_bits=(9, 8, 7, 6, 5, 4),
                      bit_hold_ns=1.6, step_hold_ns=3.2, start_ns=1.2, tstep=4e-12, edge_s=20e-12,
                      name="dacstep"):
    """The DAC-to-ring settling at (band, code), in one transient of the oscillator fixture with a 0 V
    sense source between the idac's iout and the ring's itune (a measurement fixture: it reads the
    current and changes nothing). The code bits come from sources with edge_s ramps, the logic's output
    edge as the loop bench's open-loop decks give it, onto 2.0 fF of wire each (egal_analog's load on
    them); band bits tied to the rails. From start_ns (the ring's start from the balanced state):
      1. the loop-size steps: code -> code + s -> code for each s in loop_steps, each held step_hold_ns;
         the ring's zero crossings give f0, f1, its integral delay and the fractions of the new
         frequency after 0.1, 0.3, 1 and 3 ns (phase_step); the sense current its own delay (step_delay).
      2. each bit in measured_bits turned over alone (code ^ 2^k) and back, each held bit_hold_ns: the
         integral delay of the current both ways (on and off). Bits below the lowest measured one take
         its values: their legs (1 to 8 unit fins against some 3500 on) step the current by 0.2 to 1.6
         uA, within the run's own spread on a 700 uA current, and their share of any code step the
         loop makes is small.
    3. the ring's lag behind its current over the loop-size steps (ring_lag).
    4. the logic's delay from a reference edge at the detector to a code pin (DacResponse.logic_delay_s):
       its interface cells from a copy of the closed loop's reference path and kit cells beside the ring,
       and its own output delay (design.LOGIC_OUT_DELAY_S, from its flow's constraint) between them.
    The current is averaged over one ring period (its ripple) before step_delay; each level (the current's
    mean, the ring's phase fit) is taken over LEVEL_WINDOW_S, the new one at the end of the hold.
    Trap integration at tstep (the loop's 4 ps; again at three quarters of it, then at half of it, when
    a run stops with "timestep too small"; tstep_s says which step made the figures). One ngspice run,
    some 15 to 30 CPU-s at typical and slow. Returns a DacResponse."""
    nb = design.DAC_BITS
    _bits(code, nb, "code")
    bits = tuple(int(k) for k in measured_bits)
    if not bits or any(not 0 <= k < nb for k in bits) or len(set(bits)) != len(bits):
        raise ValueError(f"measured_bits must be distinct bits 0..{nb - 1}, got {measured_bits!r}")
    for s_ in loop_steps:
        _bits(int(code) + int(s_), nb, "code + loop step")
    t = float(start_ns) * 1e-9
    h_s, h_b = float(step_hold_ns) * 1e-9, float(bit_hold_ns) * 1e-9
    sched = []                                           # (t, code) of each change
    loops, bit_t = [], []
    for s_ in loop_steps:
        loops.append((t, int(code), int(code) + int(s_)))
        sched.append((t, int(code) + int(s_)))
        loops.append((t + h_s, int(code) + int(s_), int(code)))
        sched.append((t + h_s, int(code)))
        t += 2 * h_s
    for k in bits:
        bit_t.append((k, t, t + h_b))
        sched += [(t, int(code) ^ (1 << k)), (t + h_b, int(code))]
        t += 2 * h_b
    tstop = _ceil_ps(t + 0.4e-9)           # a margin past the last hold for the current's average
    vdd = float(corner.vdd)
    src = []
    for k in reversed(range(nb)):
        pts = [f"0 {((int(code) >> k) & 1) * vdd:.4f}"]
        prev = int(code)
        for ts, c in sched:
            a, b = (prev >> k) & 1, (c >> k) & 1
            if a != b:
                pts += [f"{ts:.6e} {a * vdd:.4f}", f"{ts + edge_s:.6e} {b * vdd:.4f}"]
            prev = c
        src.append(f"Vc{k} c{k} 0 pwl({' '.join(pts)})")
        src.append(f"Cw_c{k} c{k} 0 {{2.0f*wire_scale*cap_scale}}")
    fix = _osc_fixture(band, 0, pg_v, vdd)
    # the same fixture with its code bits on the sources and the sense source in iout
    fix = fix.replace("xidac " + " ".join(["0"] * nb) + " itune vdd 0 idac",
                      "xidac " + " ".join(f"c{k}" for k in reversed(range(nb))) + " iout vdd 0 idac\n"
                      "* the idac's output current, read through a 0 V source (a measurement fixture)\n"
                      "vsense iout itune 0")
    if "vsense iout itune 0" not in fix:
        raise RuntimeError("dac_step_response: the oscillator fixture's idac line was not found")
    record = f"{name}.txt"
    vecs = ["i(vsense)", "v(osc_p)", "v(osc_n)", "v(ckr)", "v(i_ckr)", "v(lo)", "v(pin)"]
    tr = 25e-12 / 0.6                                  # 0-100 % of a 25 ps 20-80 % edge
    t_lo = 0.6e-9
    deck = corner.top(f"model bench: DAC code steps at band {band}, code {code}") + f"""
.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-6 klu
Vdd vdd 0 {{vdd}}
* the code bits: sources with {edge_s * 1e12:g} ps ramps (static logic levels between the steps)
{chr(10).join(src)}
{fix}
* the logic's path, apart from the ring: the reference through 100 ohm, the refbuf and the clk_ref net as
* egal_analog has them (below: the wire, the bbpd's and the duty detector's clock inputs), the logic's input cell (a kit BUFx2) on it; and a
* logic output: a {edge_s * 1e12:g} ps ramp (the bridge's edge) through the kit BUFx2 into a code pin's load (2 fF
* of wire and a copy of the idac's code inverter, 2 + 2 fins)
Vref refs 0 pulse(0 {{vdd}} 0.3n {tr:.4e} {tr:.4e} {1.6e-9 - tr:.6e} 3.2n)
Rref refs ref 100
xrb ref ckr vdd 0 refbuf
* clk_ref as egal_analog has it: 4.0 fF of wire (refbuf to bbpd and to duty_det, on to the logic) and
* the duty detector's clock input, 0.3 fF (its charge, 0.19 to 0.26 fF, blocks/duty_det.sp, rounded up)
Cw_ckr ckr 0 {{4.0f*wire_scale*cap_scale}}
Cdet_ckr ckr 0 {{0.3f*cap_scale}}
Vd_pd dpd 0 0
xpd ckr dpd qpd qbpd vdd 0 bbpd
Cw_q qpd 0 {{2.0f*wire_scale*cap_scale}}
Cw_qb qbpd 0 {{0.15f*wire_scale*cap_scale}}
xi_ckr 0 vdd ckr i_ckr BUFx2_ASAP7_75t_R
* the detector's decision (early) into its next stage, the logic's input cell (a kit BUFx2), as in the
* loop bench's decks
xi_q 0 vdd qpd i_q BUFx2_ASAP7_75t_R
* the stated 0.15 fF of a local net on the input cells' outputs (as in the loop bench's decks,
* egal.loopdeck.LOCAL_WIRE_F; the fixture above loads the link INVx4's output the same)
Cw_ickr i_ckr 0 {{0.15f*wire_scale*cap_scale}}
Cw_iq i_q 0 {{0.15f*wire_scale*cap_scale}}
Vlo lo 0 pwl(0 0 {t_lo:.6e} 0 {t_lo + edge_s:.6e} {vdd:.4f} {t_lo + 1e-9:.6e} {vdd:.4f} {t_lo + 1e-9 + edge_s:.6e} 0)
xo_pin 0 vdd lo pin BUFx2_ASAP7_75t_R
Cw_pin pin 0 {{2.0f*wire_scale*cap_scale}}
Nrp_inv pinv pin vdd vdd pmos_rvt l=20n nfin=2 asej={{2*0.73e-15}} adej={{2*0.73e-15}} psej={{2*54e-9}} pdej={{2*54e-9}}
Nrn_inv pinv pin 0 0 nmos_rvt l=20n nfin=2 asej={{2*0.73e-15}} adej={{2*0.73e-15}} psej={{2*54e-9}} pdej={{2*54e-9}}
Cw_pinv pinv 0 {{0.15f*wire_scale*cap_scale}}
.save {' '.join(vecs)}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {tstep:.4e} {tstop:.6e} uic
wrdata {record} {' '.join(vecs)}
.endc
.end
"""
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    cpu0 = cpu_children_s()
    # at the fast corner a 4 ps step has stopped such runs with "timestep too small" (trouble at the
    # idac's reference node; docs/notes/loop-fast-step.md): the run is made again at three quarters of
    # the step, then at half of it, as bench loop does
    ladder = (float(tstep), 0.75 * float(tstep), 0.5 * float(tstep))
    for step in ladder:
        (folder / f"{name}.sp").write_text(deck.replace(f"tran {float(tstep):.4e} ", f"tran {step:.4e} "))
        try:
            spice.run(f"{name}.sp", folder, f"{name}.log")
            break
        except RuntimeError as exc:
            if "timestep too small" not in str(exc).lower() or step == ladder[-1]:
                raise
    cpu = cpu_children_s() - cpu0
    data = spice.drop_repeated_times(spice.read_wrdata(folder / record, ["time"] + vecs))
    (folder / record).unlink()
    tt = data["time"]
    vd = data["v(osc_p)"] - data["v(osc_n)"]
    cross = np.sort(np.concatenate([measure.edge_times(tt, vd, 0.0, "rise"), measure.edge_times(tt, vd, 0.0, "fall")]))
    if cross.size < 20 or np.ptp(vd[tt > start_ns * 1e-9]) < 0.1:
        raise RuntimeError(f"{name}: the ring does not oscillate")
    period = 2.0 * float(np.median(np.diff(cross)))
    # the current on a uniform grid, averaged over one ring period
    dt = 0.5e-12
    grid = np.arange(tt[0], tt[-1], dt)
    i_g = np.interp(grid, tt, data["i(vsense)"])
    n = max(int(round(period / dt)), 1)
    i_m = np.convolve(i_g, np.ones(n) / n, mode="same")
    lw = LEVEL_WINDOW_S
    pre = 0.5 * n * dt
    steps = []
    for t_s, c_from, c_to in loops:
        f0, f1, d_ring, fr = phase_step(cross, t_s, h_s, lw)
        d_cur = step_delay(grid, i_m, t_s, h_s, lw, pre)
        a = (grid >= t_s - pre - lw) & (grid <= t_s - pre)
        b = (grid >= t_s + h_s - lw) & (grid <= t_s + h_s)
        steps.append(DacStep(from_code=c_from, to_code=c_to, t_s=t_s, f0_hz=f0, f1_hz=f1, ring_delay_s=d_ring,
                             fractions=fr, current_step_a=float(i_m[b].mean() - i_m[a].mean()),
                             current_delay_s=d_cur))
    on, off, amp = np.full(nb, np.nan), np.full(nb, np.nan), np.full(nb, np.nan)
    for k, t1, t2 in bit_t:
        d1 = step_delay(grid, i_m, t1, h_b, lw, pre)
        d2 = step_delay(grid, i_m, t2, h_b, lw, pre)
        a = (grid >= t1 - pre - lw) & (grid <= t1 - pre)
        b = (grid >= t1 + h_b - lw) & (grid <= t1 + h_b)
        turned_on = not (int(code) >> k) & 1
        on[k], off[k] = (d1, d2) if turned_on else (d2, d1)
        amp[k] = abs(float(i_m[b].mean() - i_m[a].mean()))
    low = min(bits)
    for k in range(nb):
        if k not in bits:
            on[k], off[k] = on[low], off[low]
    for k in bits:
        for what, v in (("on", on[k]), ("off", off[k])):
            if not 0 <= v < h_b:
                raise RuntimeError(f"{name}: bit {k} turning {what}: integral delay {v!r} s outside 0..{h_b!r}")
    # the logic's delay: its input cell on clk_ref, the bridges' 1 ps each, and its output cell into a pin
    half = 0.5 * vdd
    # (from the all-zero start the input cell's output rises for a few ps while it comes up: the edges
    # counted are those after the reference source's first edge at 0.3 ns)
    ck = measure.edge_times(tt, data["v(ckr)"], half, "rise")
    ck = ck[ck > 0.3e-9]
    ic = measure.edge_times(tt, data["v(i_ckr)"], half, "rise")
    ic = ic[ic > ck[0]] if ck.size else ic[:0]
    if ck.size < 1 or ic.size < 1:
        raise RuntimeError(f"{name}: the logic's input path shows no rising edge")
    d_in = float(ic[0] - ck[0])
    d_out = []
    for kind, t_half in (("rise", t_lo + 0.5 * edge_s), ("fall", t_lo + 1e-9 + 0.5 * edge_s)):
        e = measure.edge_times(tt, data["v(pin)"], half, kind)
        e = e[e > t_half - 0.1e-9]
        if e.size < 1:
            raise RuntimeError(f"{name}: the logic's output cell shows no {kind} edge")
        d_out.append(float(e[0] - t_half))
    logic = logic_delay(d_in, d_out)
    if not (0 < d_in < 100e-12 and all(0 < x < 100e-12 for x in d_out)):
        raise RuntimeError(f"{name}: kit cell delays {d_in!r}, {d_out!r} s are not plausible")
    # the ring behind its current, over the loop-size steps (every 4th grid point: 2 ps); the single-bit
    # steps of the top bits move the current by up to 15 %, too far for a frequency linear in it
    t_loop_end = loops[-1][0] + h_s if loops else bit_t[0][1]
    keep = (grid > start_ns * 1e-9) & (grid < t_loop_end)
    lag, res = ring_lag(grid[keep][::4], i_m[keep][::4], cross)
    return DacResponse(band=int(band), code=int(code), bit_on_s=on, bit_off_s=off, bit_step_a=amp,
                       measured_bits=bits, steps=steps, ring_lag_s=lag, ring_fit_ps=res * period * 1e12,
                       logic_delay_s=logic, logic_in_s=d_in, logic_out_s=tuple(d_out),
                       logic_port_s=design.LOGIC_OUT_DELAY_S,
                       bit_hold_s=h_b, step_hold_s=h_s, tstep_s=step, cpu_s=cpu)

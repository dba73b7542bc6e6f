"""The ring's frequency after a supply step, on transistors: the idac's current against vdd and the ring's own.

A 5 GHz ring cannot be simulated for the tens of microseconds in which the idac's reference filter settles, so
the response is measured in two parts and checked against the ring itself:

  dac_supply_ac    the idac alone (code bits tied to vdd or vss, as the oscillator fixture ties them), iout held
                   at the ring's itune voltage through a 0 V sense source, Vdd carrying `ac 1`: the small-signal
                   output current against the supply, H(f) = dI/dVdd (A/V), 1 Hz to 1 GHz in one run;
  fit_one_pole     H(f) = h_inf + (h0 - h_inf) / (1 + j 2 pi f tau) + j 2 pi f c_ff, fitted to H up to
                   f_max: h0 the DC sensitivity (the reference current follows vdd through Rref), h_inf what
                   is left above the filter's corner (Cf holds the mirrors' Vsg, so only their output
                   conductance is left), tau the reference loop's time constant, c_ff a capacitive feed
                   (the mirror drains' capacitance to vdd). The fit fails when its worst residual exceeds
                   FIT_TOL of |h0|: the response is then not one pole, and no figure is made from it;
  ring_dc          the oscillator fixture (egal.oscfixture's idac -> dco -> d2s with its load) at a supply with the
                   idac at its operating point there: no uic; the operating point is solved with the ring's
                   nodes at bench dco's balanced start and itune held at the ring's mean itune voltage, released
                   at t = 0 (idac_state's docstring says why not egal.oscfixture's uic start). A pair at vdd -+ dv
                   gives the DC slope directly;
  ring_step        one transient of the fixture from that operating point with vdd stepped by dv in the run: the
                   cycle-by-cycle frequency to tens of nanoseconds after the step; fast_slope takes the response
                   above the filter's corner over 20 to 40 ns after it, less the slow part (the filter's capacitor holds pg to vdd:
                   the mirrors' Vsg holds, their output conductance and the ring's own sensitivity act);
  compose          the response of the ring's frequency to a supply step, in Hz a volt:
                       s(t) = s_fast + k_i (h0 - h_inf) (1 - exp(-t / tau))      for t >= 0
                   with s_fast from ring_step (which holds k_i h_inf and the ring's own sensitivity at a held
                   current) and k_i the ring's current gain (Hz/A) at the code. The DC slope it predicts,
                   s_fast + k_i (h0 - h_inf), is checked against ring_dc's pair, and s(t) against the step's
                   record (measure_corner, report).

The figures for the loop: codes_per_mv (the code that a settled supply move asks of the loop, from the DAC's
step in Hz a code), code_margin (the worst distance to a rail of the codes a supply range asks for, both rails
and every case), and step_figures (what a supply step does to a run of the cycle model, egal.cycle.Plant's
supply input: phase-error peak, longest run of equal decisions, loss of lock, re-lock time).

python3 -m egal.supply CORNER --band B --code C [--temp T] [--out DIR] runs measure_corner at one corner
outside the sign-off command (the header from signoff/egal.limits.toml, the leaf blocks from blocks/, the kit's
INVx4 from the kit's netlist) and prints the figures. Every deck runs one ngspice thread and is limited by
count (stop time, step); a failed run, a missing vector or a figure outside its physical range raises.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design, measure, spice
from .corner import Corner, _bits, _ceil_ps, cpu_children_s
from .oscfixture import _osc_fixture

__all__ = ["FIT_TOL", "DacSupplyFit", "read_ac", "fit_one_pole", "dac_supply_ac", "gate_bias_at",
           "idac_state", "ring_dc", "ring_step", "fast_slope", "SupplyResponse", "compose", "codes_per_mv",
           "code_margin", "longest_run", "step_figures", "fixture_netlist", "corner_files", "Measured",
           "measure_corner", "bench_figures", "report"]

FIT_TOL = 0.03             # the fit's worst residual up to f_max, as a fraction of |h0|
F_MAX_FIT = 10e6           # Hz: the fit's band (the filter's corner lies at 3.6 to 8.2 kHz; the capacitive feed
                           # grows above some MHz and the fixed itune voltage stands in for the ring less well)
ROOT = Path(__file__).resolve().parents[1]


# ------------------------------------------------------------------------------------------------
# The idac's current against the supply (.ac)
# ------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class DacSupplyFit:
    """h0_a_per_v (DC), hinf_a_per_v (above the corner), tau_s, cff_f (capacitive feed, F), worst_rel (the
    fit's worst residual over |h0|), f_max (Hz, the fit's band)."""

    h0_a_per_v: float
    hinf_a_per_v: float
    tau_s: float
    cff_f: float
    worst_rel: float
    f_max: float

    @property
    def corner_hz(self):
        return 1.0 / (2 * math.pi * self.tau_s)

    def h(self, f):
        """The fitted H at frequencies f (Hz), complex A/V."""
        w = 2j * math.pi * np.asarray(f, dtype=float)
        return self.hinf_a_per_v + (self.h0_a_per_v - self.hinf_a_per_v) / (1 + w * self.tau_s) + w * self.cff_f


def read_ac(path, name="i(vsense)"):
    """(f, H) from a wrdata file of an .ac run holding frequency, real(NAME) and imag(NAME): f in Hz
    (increasing, > 0), H complex. Raises on a missing, ragged, non-numeric or short file."""
    data = spice.read_wrdata(path, ["frequency", f"real({name})", f"imag({name})"])
    f = data["frequency"]
    if f.size < 8:
        raise ValueError(f"{path}: {f.size} frequencies, too few for a response")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError(f"{path}: frequencies not positive and increasing")
    return f, data[f"real({name})"] + 1j * data[f"imag({name})"]


def _lsq(f, h, tau):
    """Least squares of h_inf, dh, c_ff for a given tau; returns (coef, residual vector)."""
    w = 2 * math.pi * f
    a = np.column_stack([np.ones_like(w) + 0j, 1.0 / (1 + 1j * w * tau), 1j * w])
    # real coefficients: stack real and imaginary parts
    ar = np.vstack([a.real, a.imag])
    br = np.concatenate([h.real, h.imag])
    coef, *_ = np.linalg.lstsq(ar, br, rcond=None)
    return coef, a @ coef - h


def fit_one_pole(f, h, f_max=F_MAX_FIT, tol=FIT_TOL):
    """Fit H(f) (see the module's docstring) over f <= f_max; returns a DacSupplyFit. Raises ValueError on
    garbled input (non-finite, too few points, a band with no corner in it) and when the worst residual
    exceeds tol of |h0|."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape:
        raise ValueError("fit_one_pole: f and h must be 1-D arrays of one length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h.real)) and np.all(np.isfinite(h.imag))):
        raise ValueError("fit_one_pole: non-finite input")
    keep = f <= f_max
    f, h = f[keep], h[keep]
    if f.size < 8 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("fit_one_pole: needs at least 8 increasing positive frequencies up to f_max")
    # tau on a log grid over the swept band, then refined by golden section on log tau
    lo, hi = math.log(1 / (2 * math.pi * f[-1])), math.log(1 / (2 * math.pi * f[0]))

    def cost(lt):
        return float(np.sum(np.abs(_lsq(f, h, math.exp(lt))[1]) ** 2))

    grid = np.linspace(lo, hi, 121)
    costs = [cost(x) for x in grid]
    k = int(np.argmin(costs))
    if k == 0 or k == grid.size - 1:
        raise ValueError("fit_one_pole: the best time constant lies at the band's edge: no corner within it")
    a, b = grid[k - 1], grid[k + 1]
    g = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        c, d = b - g * (b - a), a + g * (b - a)
        if cost(c) < cost(d):
            b = d
        else:
            a = c
    tau = math.exp((a + b) / 2)
    coef, res = _lsq(f, h, tau)
    h_inf, dh, cff = (float(x) for x in coef)
    h0 = h_inf + dh
    if not h0 != 0:
        raise ValueError("fit_one_pole: zero DC response")
    worst = float(np.max(np.abs(res)) / abs(h0))
    if worst > tol:
        raise ValueError(f"fit_one_pole: worst residual {worst:.3f} of |h0| (tolerance {tol}): not one pole")
    return DacSupplyFit(h0_a_per_v=h0, hinf_a_per_v=h_inf, tau_s=tau, cff_f=cff, worst_rel=worst,
                        f_max=float(f[-1]))


def _code_nodes(code, vdd_node="vdd"):
    return " ".join(vdd_node if x else "0" for x in _bits(code, design.DAC_BITS, "code"))


def dac_supply_ac(corner, code, v_out, *, vdd_v=None, name="dacsupply"):
    """.ac of the idac's output current into a DC source at v_out (V) against its supply (module docstring),
    at `code`; vdd_v: the supply (V, default the corner's). Returns (f, H, i_dc, H_pg): H in A/V, i_dc the DC
    output current (A) at the operating point, H_pg the filtered gate's response dpg/dvdd (V/V: near 1 above the
    filter's corner, where Cf holds pg to vdd, some 0.1 % less for the mirrors' gate-drain capacitance to
    itune; below it less by the DC part's change of Vsg)."""
    vdd = float(corner.vdd if vdd_v is None else vdd_v)
    v_out = float(v_out)
    if not 0.3 < vdd < 1.2:
        raise ValueError(f"vdd {vdd!r} V is not a supply of this kit")
    if not 0.05 < v_out < vdd:
        raise ValueError(f"v_out {v_out!r} V outside the idac's range")
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    why = []
    for vsg in VSG_GUESSES:
        pg0 = vdd - vsg
        deck = corner.top(f"idac output current against the supply, code {code}", parents=()) + f"""
.options reltol=1e-4
* the supply with a unit small signal; the code bits tied to vdd or vss as in the oscillator fixture (a bit
* that is high follows the supply); iout held at the ring's itune voltage through a 0 V sense source; the
* op from a guess of pg and pbias (idac_state says why)
Vdd vdd 0 dc {vdd:.6f} ac 1
xidac {_code_nodes(code)} 0 iout vdd 0 idac
vsense iout ho 0
vho ho 0 dc {v_out:.6f}
.nodeset v(xidac.pg)={pg0:.4f} v(xidac.pbias)={pg0 - 0.012:.4f}
.control
op
print i(vsense) v(xidac.pg) v(xidac.pbias)
ac dec 10 1 1e9
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata {name}.txt real(i(vsense)) imag(i(vsense))
wrdata {name}_pg.txt real(v(xidac.pg)) imag(v(xidac.pg))
.endc
.end
"""
        (folder / f"{name}.sp").write_text(deck)
        try:
            log = spice.run(f"{name}.sp", folder, f"{name}.log")
        except RuntimeError as exc:
            why.append(f"Vsg guess {vsg}: {str(exc).splitlines()[0]}")
            continue
        vals = re.findall(r"^\s*i\(vsense\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        pgs = re.findall(r"^\s*v\(xidac\.(pg|pbias)\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if len(vals) != 1 or len(pgs) != 2:
            raise RuntimeError(f"{name}: found {len(vals)} printed currents and {len(pgs)} gate values, expected 1 and 2")
        pg, pb = float(pgs[0][1]), float(pgs[1][1])
        if not (0.05 < pg < vdd and 0.0 <= pg - pb < 0.08):
            why.append(f"Vsg guess {vsg}: pg {pg:.4f} V, pbias {pb:.4f} V is no mirror bias")
            continue
        break
    else:
        raise RuntimeError(f"{name}: no operating point of the idac: " + "; ".join(why))
    i_dc = float(vals[0])
    if not 1e-6 < i_dc < 5e-3:
        raise RuntimeError(f"{name}: code {code} gives {i_dc!r} A, not a DAC current")
    f, h = read_ac(folder / f"{name}.txt")
    f_pg, h_pg = read_ac(folder / f"{name}_pg.txt", name="v(xidac.pg)")
    if f_pg.shape != f.shape or np.any(f_pg != f):
        raise RuntimeError(f"{name}: the two responses have other frequencies")
    (folder / f"{name}.txt").unlink()
    (folder / f"{name}_pg.txt").unlink()
    return f, h, i_dc, h_pg


def gate_bias_at(corner, vdd_v, *, name="pgbias"):
    """The idac's filtered gate pg (V) at its operating point at supply vdd_v (egal.oscfixture.idac_gate_bias at
    another supply: code bits low, iout into 0.40 V)."""
    vdd_v = float(vdd_v)
    if not 0.3 < vdd_v < 1.2:
        raise ValueError(f"vdd_v {vdd_v!r} V is not a supply of this kit")
    nb = design.DAC_BITS
    codes = " ".join(f"c{k}" for k in reversed(range(nb)))
    deck = corner.top(f"the idac's filtered gate bias at vdd {vdd_v:.4f} V", parents=()) + f"""
Vdd vdd 0 {vdd_v:.6f}
""" + "\n".join(f"vc{k} c{k} 0 dc 0" for k in reversed(range(nb))) + f"""
xidac {codes} 0 iout vdd 0 idac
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
    vals = re.findall(r"^\s*v\(xidac\.pg\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(vals) != 1:
        raise RuntimeError(f"{name}: found {len(vals)} printed values of v(xidac.pg), expected 1")
    pg = float(vals[0])
    if not 0.05 < pg < vdd_v:
        raise RuntimeError(f"{name}: pg = {pg!r} V is not a mirror gate bias at vdd {vdd_v}")
    return pg


# ------------------------------------------------------------------------------------------------
# The ring
# ------------------------------------------------------------------------------------------------
VSG_GUESSES = (0.30, 0.26, 0.33)   # V: starting guesses of the mirrors' Vsg (pg = vdd - Vsg) for idac_state


def idac_state(corner, code, v_out, vdd_v, *, name="idacstate"):
    """Every node of the idac (its subcircuit's nodes, xidac.NAME, V) at its operating point at `code`, supply
    vdd_v, iout held at v_out: the starting guesses of the oscillator fixture's operating point (ring_dc).

    The op starts from a guess of pg at vdd - Vsg and pbias 12 mV below it, Vsg from VSG_GUESSES in turn until
    one gives a mirror bias (pg within the rails, pg - pbias, the gates' leakage across Rf, within 0 .. 80 mV):
    without a guess an op at fast, 0 C found a false solution (pg 0.544 V, pbias 0.042 V at vdd 0.7 V, scratch
    run on a segmented idac of a design study that is not in the product); the guesses cost nothing where the
    op converges without them.

    Why every node, and no uic: a uic start that sets only pg and pbias (egal.oscfixture's fixture) leaves the code
    legs' drains at 0 V; as they charge in the first nanosecond they can pull pg through the mirrors' gate
    capacitance, and Cf holds that error for microseconds (some 5 mV, 13 % of the current, on the segmented
    idac of that study; docs/notes/supply-step.md). An .ic of every idac node with uic does not help: the
    devices' internal nodes (#di) cannot be set and start at 0 V."""
    vdd_v, v_out = float(vdd_v), float(v_out)
    if not 0.3 < vdd_v < 1.2:
        raise ValueError(f"vdd_v {vdd_v!r} V is not a supply of this kit")
    if not 0.05 < v_out < vdd_v:
        raise ValueError(f"v_out {v_out!r} V outside the idac's range")
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    why = []
    for vsg in VSG_GUESSES:
        pg0 = vdd_v - vsg
        deck = corner.top(f"the idac's operating point, code {code}, vdd {vdd_v:.4f} V", parents=()) + f"""
.options reltol=1e-4
Vdd vdd 0 {vdd_v:.6f}
xidac {_code_nodes(code)} 0 iout vdd 0 idac
vho iout 0 dc {v_out:.6f}
.nodeset v(xidac.pg)={pg0:.4f} v(xidac.pbias)={pg0 - 0.012:.4f}
.control
op
print all
.endc
.end
"""
        (folder / f"{name}.sp").write_text(deck)
        try:
            log = spice.run(f"{name}.sp", folder, f"{name}.log")
        except RuntimeError as exc:
            why.append(f"Vsg guess {vsg}: {str(exc).splitlines()[0]}")
            continue
        nodes = {}
        for m in re.finditer(r"^\s*(xidac\.[a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE | re.IGNORECASE):
            nodes[m.group(1).lower()] = float(m.group(2))
        if "xidac.pg" not in nodes or "xidac.pbias" not in nodes:
            raise RuntimeError(f"{name}: no operating-point value of pg or pbias in the log")
        pg, pb = nodes["xidac.pg"], nodes["xidac.pbias"]
        if not (0.05 < pg < vdd_v and 0.0 <= pg - pb < 0.08):
            why.append(f"Vsg guess {vsg}: pg {pg:.4f} V, pbias {pb:.4f} V is no mirror bias")
            continue
        if any(not -0.05 < v < vdd_v + 0.05 for v in nodes.values()):
            raise RuntimeError(f"{name}: an idac node outside the rails: {nodes}")
        return nodes
    raise RuntimeError(f"{name}: no operating point of the idac: " + "; ".join(why))


def _ring_deck(corner, band, code, state, vdd_src, vdd_ic, itune_ic, tstep, tstop, record, title, pg_hold=None):
    fixture = _osc_fixture(band, code, state["xidac.pg"], vdd_ic)
    # no uic: the operating point is solved with the ring's nodes held at bench dco's balanced start (the
    # fixture's first .ic) and itune held at the ring's mean itune voltage while it runs, released at t = 0, so
    # that the idac's drains, and the charge they hold on pg, start where they stay while the ring runs; the
    # fixture's .ic of pg, pbias and vdd (for a uic start) gives way to guesses of every node of the idac
    lines = [ln for ln in fixture.splitlines() if not ln.startswith(".ic v(xidac.pg)")]
    lines.append(f".ic v(itune)={itune_ic:.6f}" + ("" if pg_hold is None else f" v(xidac.pg)={pg_hold:.6f}"))
    ns = [f"v({n})={v:.6f}" for n, v in sorted(state.items())]
    lines.append("* starting guesses: every node of the idac at its operating point alone (supply.idac_state)")
    lines += [".nodeset " + " ".join(ns[k:k + 6]) for k in range(0, len(ns), 6)]
    return corner.top(title) + f"""
.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-6
Vdd vdd 0 {vdd_src}
""" + "\n".join(lines) + f"""
.save v(osc_p) v(osc_n) v(itune)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {tstep:.6e} {tstop:.6e}
wrdata {record} v(osc_p) v(osc_n) v(itune)
.endc
.end
"""


def _run_ring(corner, name, deck):
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    spice.run(f"{name}.sp", folder, f"{name}.log")
    d = spice.drop_repeated_times(spice.read_wrdata(folder / f"{name}.txt",
                                                    ["time", "v(osc_p)", "v(osc_n)", "v(itune)"]))
    (folder / f"{name}.txt").unlink()
    if np.ptp(d["v(osc_p)"] - d["v(osc_n)"]) < 0.1:
        raise RuntimeError(f"{name}: the ring does not oscillate")
    return d


def _rising(d):
    return measure.edge_times(d["time"], d["v(osc_p)"] - d["v(osc_n)"], 0.0, "rise")


def _check_f(f_est_hz):
    f = float(f_est_hz)
    if not 1e9 < f < 2e10:
        raise ValueError(f"f_est_hz {f_est_hz!r} is not a ring frequency")
    return f


def ring_dc(corner, band, code, f_est_hz, vdd_v, v_itune, *, settle_ns=2.0, periods=10, steps=56, name="ringdc",
            pg_hold=None):
    """The ring's frequency (Hz) at (band, code) at supply vdd_v with the idac at its operating point there
    (idac_state into v_itune: the reference filter settled), and the mean itune voltage after settle_ns (V).
    pg_hold (V): pg held there too while the operating point is solved (and then held by Cf, which moves it by
    microvolts over the run): the state just after a supply step above the filter's corner, when pg is the
    nominal supply's pg moved by the step.
    The maximum step is the expected period / steps: give neighbouring points one f_est_hz, so that they share
    one step (the trap's error in frequency moves with the step). Returns (f, itune_v)."""
    f_est_hz = _check_f(f_est_hz)
    vdd_v = float(vdd_v)
    state = idac_state(corner, code, v_itune, vdd_v, name=f"{name}_op")
    # the stop time allows the ring to run up to a quarter slower than f_est_hz (a point away from the code of
    # f_est_hz, which gives neighbouring points one step)
    tstop = _ceil_ps(settle_ns * 1e-9 + (periods + 2) / (0.75 * f_est_hz))
    d = _run_ring(corner, name, _ring_deck(corner, band, code, state, f"{vdd_v:.6f}", vdd_v, v_itune,
                                           1 / (f_est_hz * steps), tstop, f"{name}.txt",
                                           f"ring at vdd {vdd_v:.4f} V, the idac at its operating point"
                                           + ("" if pg_hold is None else f" with pg held at {pg_hold:.6f} V")
                                           + f", band {band}, code {code}", pg_hold=pg_hold))
    e = _rising(d)
    e = e[e > settle_ns * 1e-9]
    if e.size < periods + 1:
        raise RuntimeError(f"{name}: {e.size} rising crossings after {settle_ns} ns, fewer than {periods + 1}")
    stretch = d["time"] > settle_ns * 1e-9
    return measure.frequency(e[:periods + 1]), float(np.mean(d["v(itune)"][stretch]))


def ring_step(corner, band, code, f_est_hz, v_itune, *, dv=0.010, t_step_ns=4.0, t_stop_ns=40.0, rise_ps=50.0,
              steps=56, name="ringstep"):
    """One transient of the oscillator fixture, the idac at its operating point at the corner's supply into
    v_itune (idac_state), vdd stepped by dv at t_step_ns (a ramp of rise_ps). Returns (t_mid, f, f_before,
    itune_before): the cycle-by-cycle frequency f (Hz) at each period's middle t_mid (s, from the step), the
    mean frequency over the periods from 1.5 ns to the step (Hz) and the mean itune voltage there (V)."""
    vdd = float(corner.vdd)
    f_est_hz = _check_f(f_est_hz)
    if not 0 < abs(dv) < 0.1:
        raise ValueError(f"dv {dv!r} V is not a small supply step")
    if not 1.5 + 10 / f_est_hz * 1e9 < t_step_ns < t_stop_ns - 10 / f_est_hz * 1e9:
        raise ValueError("ring_step: the step needs ten periods after 1.5 ns before it and ten after it")
    state = idac_state(corner, code, v_itune, vdd, name=f"{name}_op")
    t0, tr = t_step_ns * 1e-9, rise_ps * 1e-12
    src = f"pwl(0 {vdd:.6f} {t0:.6e} {vdd:.6f} {t0 + tr:.6e} {vdd + dv:.6f})"
    d = _run_ring(corner, name, _ring_deck(corner, band, code, state, src, vdd, v_itune, 1 / (f_est_hz * steps),
                                           _ceil_ps(t_stop_ns * 1e-9), f"{name}.txt",
                                           f"ring with vdd stepped by {dv * 1e3:g} mV at {t_step_ns:g} ns, band "
                                           f"{band}, code {code}"))
    e = _rising(d)
    before = e[(e > 1.5e-9) & (e < t0)]
    if before.size < 6:
        raise RuntimeError(f"{name}: {before.size} rising crossings before the step")
    f_before = measure.frequency(before)
    m = (d["time"] > 1.5e-9) & (d["time"] < t0)
    after = e[e > t0 + tr]
    if after.size < 10:
        raise RuntimeError(f"{name}: {after.size} rising crossings after the step")
    per = np.diff(after)
    return (after[:-1] + per / 2 - t0), 1 / per, f_before, float(np.mean(d["v(itune)"][m]))


FAST_WINDOW_NS = (20.0, 40.0)   # ns after the step: the window of fast_slope


def fast_slope(t_mid, f, f_before, dv, window_ns=FAST_WINDOW_NS, slow=None):
    """The response above the filter's corner (Hz/V) from ring_step's record: the mean over window_ns after the
    step of the cycle frequency less f_before and less slow(t) (Hz at t s after the step: the slow part's first
    rise, from the idac's .ac; None: 0), over dv. The window starts after the step's first tens of nanoseconds,
    where a part settles over some 10 to 20 ns at the hot corners (docs/notes/supply-step.md, +10 mV on the
    binary idac: typical, 0 C +6.14 MHz 0.5 to 2 ns after the step and 6.08 to 6.15 over 2 to 40 ns, rising as
    the slow part predicts; slow, 105 C +7.28, +7.01, +6.67 over 0.5 to 8 ns, then 6.15, 5.84, 5.77 over 8 to 20,
    20 to 30 and 30 to 40 ns), and a capacitive feed from vdd to iout (the .ac fit's c_ff: 0.14 pF on the binary
    idac, 1.2 to 1.7 pF on a segmented idac of a design study) may charge itune in the first nanoseconds. Their
    phase, some tens of femtoseconds, the loop does not see. Raises when the window holds fewer than 10
    periods."""
    t_mid, f = np.asarray(t_mid, dtype=float), np.asarray(f, dtype=float)
    if t_mid.shape != f.shape or t_mid.ndim != 1:
        raise ValueError("fast_slope: t_mid and f must be 1-D arrays of one length")
    if not (np.all(np.isfinite(t_mid)) and np.all(np.isfinite(f)) and math.isfinite(f_before) and dv != 0):
        raise ValueError("fast_slope: non-finite input or a zero step")
    m = (t_mid > window_ns[0] * 1e-9) & (t_mid < window_ns[1] * 1e-9)
    if np.count_nonzero(m) < 10:
        raise ValueError(f"fast_slope: {np.count_nonzero(m)} periods in the window {window_ns} ns")
    extra = np.zeros(np.count_nonzero(m)) if slow is None else np.asarray(slow(t_mid[m]), dtype=float)
    return float(np.mean(f[m] - f_before - extra) / dv)


# ------------------------------------------------------------------------------------------------
# The composed response and the loop's figures
# ------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class SupplyResponse:
    """The ring's frequency after a supply step of 1 V (small signal): fast_hz_per_v at once, and each of parts
    ((hz_per_v, tau_s), ...) rising as 1 - exp(-t / tau). plant_parts() is the form egal.cycle.Plant's
    supply_response takes."""

    fast_hz_per_v: float
    parts: tuple

    def __post_init__(self):
        if not math.isfinite(self.fast_hz_per_v):
            raise ValueError("SupplyResponse: fast_hz_per_v must be finite")
        for g, tau in self.parts:
            if not (math.isfinite(g) and math.isfinite(tau) and tau > 0):
                raise ValueError(f"SupplyResponse: part ({g!r}, {tau!r}) needs a finite gain and tau > 0")

    @property
    def dc_hz_per_v(self):
        return self.fast_hz_per_v + sum(g for g, _ in self.parts)

    def at(self, t_s, dv=1.0):
        """The frequency offset (Hz) t_s seconds after a step of dv volts (0 before the step)."""
        t = np.asarray(t_s, dtype=float)
        out = np.where(t >= 0, self.fast_hz_per_v, 0.0)
        for g, tau in self.parts:
            out = out + np.where(t >= 0, g * (1 - np.exp(-np.maximum(t, 0) / tau)), 0.0)
        return dv * out

    def plant_parts(self):
        return ((float(self.fast_hz_per_v), 0.0),) + tuple((float(g), float(tau)) for g, tau in self.parts)


def compose(fast_hz_per_v, ki_hz_per_a, fit):
    """The SupplyResponse from the ring's slope with pg moved (Hz/V), the ring's current gain (Hz/A) and the
    idac's fit (DacSupplyFit): one part of gain ki (h0 - h_inf) with the fit's tau."""
    ki = float(ki_hz_per_a)
    if not (math.isfinite(ki) and ki > 0):
        raise ValueError(f"compose: the current gain {ki_hz_per_a!r} Hz/A must be positive")
    if not isinstance(fit, DacSupplyFit):
        raise ValueError("compose: fit must be a DacSupplyFit")
    return SupplyResponse(float(fast_hz_per_v), ((ki * (fit.h0_a_per_v - fit.hinf_a_per_v), fit.tau_s),))


def codes_per_mv(dc_hz_per_v, kdac_hz_per_code):
    """Codes a millivolt that a settled supply move asks of the loop (the code falls when the supply rises and
    the ring speeds up: the sign is kept, codes per mV = -(Hz/V) / 1000 / (Hz a code))."""
    k = float(kdac_hz_per_code)
    if not (math.isfinite(k) and k > 0):
        raise ValueError(f"codes_per_mv: the DAC step {kdac_hz_per_code!r} Hz a code must be positive")
    s = float(dc_hz_per_v)
    if not math.isfinite(s):
        raise ValueError("codes_per_mv: the sensitivity must be finite")
    return -s / 1e3 / k


def code_margin(cases, top=(1 << design.DAC_BITS) - 1):
    """The worst margin of codes to the rails: cases is a list of (label, code) (codes, floats allowed,
    outside 0..top too); returns (margin, label, rail) with margin = min over cases of min(code, top - code)
    (negative: beyond a rail), the case's label and the rail ("low" or "high") it comes nearest."""
    cases = list(cases)
    if not cases:
        raise ValueError("code_margin: no cases")
    best = None
    for item in cases:
        if not isinstance(item, tuple) or len(item) != 2:
            raise ValueError(f"code_margin: {item!r} is not a (label, code) pair")
        label, code = item
        c = float(code)
        if not math.isfinite(c):
            raise ValueError(f"code_margin: code of {label!r} is not finite")
        for m, rail in ((c, "low"), (top - c, "high")):
            if best is None or m < best[0]:
                best = (m, label, rail)
    return best


def longest_run(bits):
    """The longest run of equal values in a sequence of decisions (0/1) and the index where it starts."""
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0:
        raise ValueError("longest_run: needs a non-empty 1-D sequence")
    if not np.all((b == 0) | (b == 1)):
        raise ValueError("longest_run: decisions must be 0 or 1")
    best, start, run, s = 1, 0, 1, 0
    for k in range(1, b.size):
        if b[k] == b[k - 1]:
            run += 1
        else:
            run, s = 1, k
        if run > best:
            best, start = run, s
    return best, start


def step_figures(trace, k_step, t_ref=design.T_REF):
    """What a supply step at reference edge k_step did to a cycle-model run (egal.cycle.Trace, or any object
    with err_s, early, lock, t_s arrays): a dict with peak_ps (the largest |phase error| from k_step on),
    peak_sign (+1: the feedback lagged), run (the longest run of equal decisions from k_step on), lost
    (lock fell after k_step), losses (times lock fell), relock_us (from k_step to the edge from which lock
    holds to the end; nan when it does not end locked), slips (phase-error jumps over a quarter period),
    locked_before (lock at k_step - 1), and over the edges from k_step until lock first falls (the tracking
    gear's own response; after it acquisition and any band search make theirs): peak_tracking_ps,
    run_tracking and first_loss_us (from k_step to the edge where lock falls; nan when it never does)."""
    err = np.asarray(trace.err_s, dtype=float)
    early = np.asarray(trace.early)
    lock = np.asarray(trace.lock)
    t = np.asarray(trace.t_s, dtype=float)
    n = err.size
    if not (early.size == lock.size == t.size == n) or n == 0:
        raise ValueError("step_figures: err_s, early, lock and t_s must have one length")
    if not np.all(np.isfinite(err)) or not np.all(np.isfinite(t)):
        raise ValueError("step_figures: non-finite phase error or time")
    if isinstance(k_step, bool) or not isinstance(k_step, (int, np.integer)) or not 1 <= k_step < n - 1:
        raise ValueError(f"step_figures: k_step {k_step!r} must be an edge inside the run")
    e = err[k_step:]
    i = int(np.argmax(np.abs(e)))
    run, _ = longest_run(early[k_step:])
    lk = lock[k_step - 1:]
    falls = int(np.sum((lk[:-1] == 1) & (lk[1:] == 0)))
    relock = float("nan")
    if lock[-1] == 1:
        off = np.nonzero(lock[k_step:] == 0)[0]
        first = k_step if off.size == 0 else k_step + off[-1] + 1
        relock = float(t[first] - t[k_step]) * 1e6 if off.size else 0.0
    slips = int(np.sum(np.abs(np.diff(err[k_step - 1:])) > t_ref / 4))
    # until lock first falls: the tracking gear's own phase error and run (after it, acquisition and any band
    # search make their own)
    fall = np.nonzero((lk[:-1] == 1) & (lk[1:] == 0))[0]
    k_end = k_step + int(fall[0]) + 1 if fall.size else n
    e1 = err[k_step:k_end]
    j = int(np.argmax(np.abs(e1))) if e1.size else 0
    run1, _ = longest_run(early[k_step:k_end]) if k_end > k_step else (0, 0)
    first_loss = float(t[k_end - 1] - t[k_step]) * 1e6 if fall.size else float("nan")
    return {"peak_ps": float(abs(e[i])) * 1e12, "peak_sign": int(np.sign(e[i])) or 1, "run": int(run),
            "lost": falls > 0, "losses": falls, "relock_us": relock, "slips": slips,
            "locked_before": bool(lock[k_step - 1] == 1),
            "peak_tracking_ps": float(abs(e1[j])) * 1e12 if e1.size else 0.0, "run_tracking": int(run1),
            "first_loss_us": first_loss}


# ------------------------------------------------------------------------------------------------
# Outside the sign-off command
# ------------------------------------------------------------------------------------------------
LEAF_BLOCKS = ("idac", "dco_cell", "dco_band", "d2s")
KIT_CELLS = ("INVx4_ASAP7_75t_R",)


def kit_cell(name, pdk_root="/opt/pdk"):
    """The kit's SPICE of one standard cell and its parasitic subcircuits, its devices written as the sign-off
    command writes them for the OSDI models (an N before each M name, no W)."""
    kit = Path(pdk_root) / "asap7/netlist/asap7sc7p5t_28_R.sp"
    if not kit.is_file():
        raise ValueError(f"no kit netlist {kit}")
    out, keep = [], False
    for line in kit.read_text().splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            sub = line.split()[1]
            keep = sub == name or sub.startswith(f"PM_{name}%")
        if keep:
            if line[:1] in ("M", "m"):
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
            out.append(line)
        if low.startswith(".ends"):
            keep = False
    if not any(ln.split()[1] == name for ln in out if ln.lower().startswith(".subckt")):
        raise ValueError(f"kit cell {name} not found in {kit}")
    return "\n".join(out) + "\n"


def fixture_netlist(path, root=ROOT, pdk_root="/opt/pdk"):
    """Write the oscillator fixture's leaf blocks (blocks/idac.sp, dco_cell, dco_band, d2s) and the kit's
    INVx4 to path, as $SIGNOFF_NETLIST holds them; returns the path."""
    text = "".join((Path(root) / "blocks" / f"{c}.sp").read_text() for c in LEAF_BLOCKS)
    text += "".join(kit_cell(c, pdk_root) for c in KIT_CELLS)
    Path(path).write_text(text)
    return Path(path)


_PROCESS_MODEL = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def corner_header(name, limits, pdk_root="/opt/pdk"):
    """The text of a header like the sign-off command's for corner `name` of the limits file `limits`
    (models, .temp, .param vdd and the corner's parameters), for a run outside the sign-off command.
    Returns (text, vdd)."""
    import tomllib
    data = tomllib.loads(Path(limits).read_text())
    corners = {c["name"]: c for c in data.get("corner", [])}
    if name not in corners:
        raise ValueError(f"corner {name!r} is not in {limits} (corners: {', '.join(corners) or 'none'})")
    c = corners[name]
    model = _PROCESS_MODEL.get(str(c.get("process", "")).lower())
    if model is None:
        raise ValueError(f"corner {name}: process {c.get('process')!r} has no model file here")
    lines = [f"* {name} (egal.supply.corner_header, from {Path(limits).name})",
             f".include {Path(pdk_root) / 'asap7' / 'models' / 'ngspice' / model}",
             f".temp {float(c['temp']):g}", f".param vdd={float(c['vdd']):g}"]
    lines += [f".param {k}={float(v):g}" for k, v in c.get("params", {}).items()]
    return "\n".join(lines) + "\n", float(c["vdd"])


def corner_files(corner, folder, *, temp=None, vdd=None, limits=ROOT / "signoff" / "egal.limits.toml",
                 pdk_root="/opt/pdk"):
    """An egal.corner.Corner for `corner` of the limits file in folder (created), with its header (the corner's
    .temp and .param vdd replaced by temp and vdd when given) and the fixture's netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, v = corner_header(corner, limits, pdk_root)
    if temp is not None:
        text = re.sub(r"^\.temp .*$", f".temp {float(temp):g}", text, flags=re.M)
    if vdd is not None:
        v = float(vdd)
        text = re.sub(r"^\.param vdd=.*$", f".param vdd={v:g}", text, flags=re.M)
    (folder / "header.spice").write_text(text)
    fixture_netlist(folder / "cells.spice", pdk_root=pdk_root)
    return Corner(folder, folder / "header.spice", folder / "cells.spice", v)


@dataclass(frozen=True)
class Measured:
    """One corner's measurement (measure()): the 5 GHz point, the idac's fit, the ring's slopes and the step."""

    band: int
    code: int
    f_hz: float
    itune_v: float
    kdac_hz: float
    ki_hz_per_a: float
    i_dc_a: float
    fit: DacSupplyFit
    fast_hz_per_v: float
    fast_pair: tuple
    dc_direct_hz_per_v: float
    dc_pair: tuple
    response: SupplyResponse
    step: tuple
    cpu_s: float


def measure_corner(corner, band, code, *, dv=0.010, span=16, step_ns=40.0, f_est_hz=design.F_TARGET, note=print):
    """The supply response at (band, code) of a corner (egal.corner.Corner): the ring at code -+ span and code at the
    supply (the DAC's step and, with the idac's DC currents there, the current gain k_i), the idac's .ac, the
    ring at vdd -+ dv with the idac at its operating point there (the DC slope, direct), and two steps of -+ dv
    from the operating point, step_ns long (the slope above the corner, fast_slope, and the check over tens of
    nanoseconds). Every transient shares one maximum step,
    the period at f_est_hz / 56. Returns a Measured."""
    cpu0 = cpu_children_s()
    vdd = float(corner.vdd)
    lo, hi = code - span, code + span
    f0, vit = ring_dc(corner, band, code, f_est_hz, vdd, 0.39, name="dc_code")
    if abs(vit - 0.39) > 0.005:
        f0, vit = ring_dc(corner, band, code, f_est_hz, vdd, vit, name="dc_code")
    f_lo, _ = ring_dc(corner, band, lo, f_est_hz, vdd, vit, name="dc_lo")
    f_hi, _ = ring_dc(corner, band, hi, f_est_hz, vdd, vit, name="dc_hi")
    i_lo = dac_supply_ac(corner, lo, vit, name="ac_lo")[2]
    i_hi = dac_supply_ac(corner, hi, vit, name="ac_hi")[2]
    f, h, i_dc, _ = dac_supply_ac(corner, code, vit, name="ac")
    if not (f_hi > f0 > f_lo and i_hi > i_dc > i_lo):
        raise RuntimeError(f"the ring or the idac is not monotonic about code {code}: {f_lo, f0, f_hi}, {i_lo, i_dc, i_hi}")
    kdac = (f_hi - f_lo) / (2 * span)
    ki = (f_hi - f_lo) / (i_hi - i_lo)
    fit = fit_one_pole(f, h)
    note(f"band {band} code {code}: {f0 / 1e9:.5f} GHz, itune {vit:.4f} V; {kdac / 1e6:.4f} MHz a code, "
         f"k_i {ki / 1e12:.4f} GHz/mA; idac h0 {fit.h0_a_per_v * 1e3:.4f} uA/mV, h_inf "
         f"{fit.hinf_a_per_v * 1e3:.4f} uA/mV, tau {fit.tau_s * 1e6:.3f} us")
    f_dm, _ = ring_dc(corner, band, code, f_est_hz, vdd - dv, vit, name="dc_vlo")
    f_dp, _ = ring_dc(corner, band, code, f_est_hz, vdd + dv, vit, name="dc_vhi")
    dc_direct = (f_dp - f_dm) / (2 * dv)
    tm_p, fr_p, fb_p, _ = ring_step(corner, band, code, f_est_hz, vit, dv=dv, t_stop_ns=4.0 + step_ns,
                                    name="step_up")
    tm_m, fr_m, fb_m, _ = ring_step(corner, band, code, f_est_hz, vit, dv=-dv, t_stop_ns=4.0 + step_ns,
                                    name="step_dn")
    slow_part = SupplyResponse(0.0, ((ki * (fit.h0_a_per_v - fit.hinf_a_per_v), fit.tau_s),))
    s_up = fast_slope(tm_p, fr_p, fb_p, dv, slow=lambda t: slow_part.at(t, dv))
    s_dn = fast_slope(tm_m, fr_m, fb_m, -dv, slow=lambda t: slow_part.at(t, -dv))
    fast = (s_up + s_dn) / 2
    resp = compose(fast, ki, fit)
    return Measured(band=band, code=code, f_hz=f0, itune_v=vit, kdac_hz=kdac, ki_hz_per_a=ki, i_dc_a=i_dc, fit=fit,
                    fast_hz_per_v=fast, fast_pair=(s_dn, s_up), dc_direct_hz_per_v=dc_direct, dc_pair=(f_dm, f_dp),
                    response=resp, step=(tm_p, fr_p, fb_p, tm_m, fr_m, fb_m), cpu_s=cpu_children_s() - cpu0)


def bench_figures(corner, band, code, f_est_hz, *, dv=0.010, span=16, name="supply"):
    """Bench model's supply figures at its 5 GHz point (some 25 to 35 CPU-s at typical): one ring_dc at the code for
    the ring's itune voltage and two at code -+ span with the idac's DC currents there (the current gain k_i, its
    own, from the same start as the pair below; bench model's tuning sweep gave 4.527 against its 4.486 GHz/mA at
    typical, 25 C), the .ac of the idac and its gate, and two ring_dc at vdd -+ dv with pg held at its nominal
    value moved by the .ac's pg response above the corner, the state just after a step above the filter's corner
    (docs/notes/supply-step.md: 0.6125 / 0.7662 / 0.5198 MHz/mV at typical 0 C / slow 105 C / fast 0 C against
    0.6109 / 0.7631 / 0.5139 from the two 40 ns step transients of measure_corner). Returns a dict: f_lo_hz and f_hi_hz (the ring above the corner at vdd - dv and
    + dv), fast_mhz_per_mv, dc_mhz_per_mv, tau_us, dac_ua_per_mv (h0), dac_hf_ua_per_mv (h_inf), pg_hf (pg's
    response above the corner), ki_ghz_per_ma, kdac_mhz_code, itune_v, f_hz (at the supply, the idac at its
    operating point), cpu_s."""
    cpu0 = cpu_children_s()
    vdd = float(corner.vdd)
    f0, vit = ring_dc(corner, band, code, f_est_hz, vdd, 0.39, name=f"{name}_dc")
    f_lo, _ = ring_dc(corner, band, code - span, f_est_hz, vdd, vit, name=f"{name}_lo")
    f_hi, _ = ring_dc(corner, band, code + span, f_est_hz, vdd, vit, name=f"{name}_hi")
    i_lo = dac_supply_ac(corner, code - span, vit, name=f"{name}_aclo")[2]
    i_hi = dac_supply_ac(corner, code + span, vit, name=f"{name}_achi")[2]
    f, h, i_dc, h_pg = dac_supply_ac(corner, code, vit, name=f"{name}_ac")
    if not (f_hi > f0 > f_lo and i_hi > i_dc > i_lo):
        raise RuntimeError(f"{name}: the ring or the idac is not monotonic about code {code}: "
                           f"{(f_lo, f0, f_hi)} Hz, {(i_lo, i_dc, i_hi)} A")
    ki = (f_hi - f_lo) / (i_hi - i_lo)
    fit = fit_one_pole(f, h)
    fit_pg = fit_one_pole(f, h_pg)
    if not 0.98 < fit_pg.hinf_a_per_v < 1.001:
        raise RuntimeError(f"{name}: pg follows vdd by {fit_pg.hinf_a_per_v!r} above the corner: Cf does not hold it")
    pg0 = idac_state(corner, code, vit, vdd, name=f"{name}_st")["xidac.pg"]
    pair = [ring_dc(corner, band, code, f_est_hz, vdd + d, vit, name=f"{name}_hf{k}",
                    pg_hold=pg0 + fit_pg.hinf_a_per_v * d)[0] for k, d in enumerate((-dv, dv))]
    fast = (pair[1] - pair[0]) / (2 * dv)
    r = compose(fast, ki, fit)
    return {"f_lo_hz": pair[0], "f_hi_hz": pair[1], "fast_mhz_per_mv": fast / 1e9, "dc_mhz_per_mv": r.dc_hz_per_v / 1e9,
            "tau_us": fit.tau_s * 1e6, "dac_ua_per_mv": fit.h0_a_per_v * 1e3, "dac_hf_ua_per_mv": fit.hinf_a_per_v * 1e3,
            "pg_hf": fit_pg.hinf_a_per_v, "ki_ghz_per_ma": ki / 1e12, "kdac_mhz_code": (f_hi - f_lo) / (2 * span) / 1e6,
            "itune_v": vit, "f_hz": f0, "cpu_s": cpu_children_s() - cpu0}


def report(m, dv=0.010):
    """The lines that _main prints for a Measured."""
    fit, r = m.fit, m.response
    out = [f"band {m.band} code {m.code}: {m.f_hz / 1e9:.5f} GHz, itune {m.itune_v:.4f} V, I {m.i_dc_a * 1e6:.2f} uA; "
           f"DAC step {m.kdac_hz / 1e6:.4f} MHz a code; k_i {m.ki_hz_per_a / 1e12:.4f} GHz/mA",
           f"idac against vdd (.ac): h0 {fit.h0_a_per_v * 1e3:.4f} uA/mV, h_inf {fit.hinf_a_per_v * 1e3:.4f} uA/mV, "
           f"tau {fit.tau_s * 1e6:.3f} us (corner {fit.corner_hz / 1e3:.2f} kHz), c_ff {fit.cff_f * 1e12:.3f} pF, "
           f"worst residual {fit.worst_rel:.4f} of h0",
           f"ring, steps of -/+ {dv * 1e3:g} mV, {FAST_WINDOW_NS[0]:g} to {FAST_WINDOW_NS[1]:g} ns after, less the slow part: {m.fast_pair[0] / 1e9:.4f} / "
           f"{m.fast_pair[1] / 1e9:.4f} MHz/mV, above the corner {m.fast_hz_per_v / 1e9:.4f} MHz/mV "
           f"(k_i h_inf {m.ki_hz_per_a * fit.hinf_a_per_v / 1e9:.4f}, so the ring at a held current "
           f"{(m.fast_hz_per_v - m.ki_hz_per_a * fit.hinf_a_per_v) / 1e9:+.4f})",
           f"composed: {r.fast_hz_per_v / 1e9:.4f} MHz/mV at once + {r.parts[0][0] / 1e9:.4f} MHz/mV with tau "
           f"{r.parts[0][1] * 1e6:.3f} us = DC {r.dc_hz_per_v / 1e9:.4f} MHz/mV",
           f"ring at vdd -/+ {dv * 1e3:g} mV, the idac at its operating point: {m.dc_pair[0] / 1e9:.6f} / "
           f"{m.dc_pair[1] / 1e9:.6f} GHz, DC {m.dc_direct_hz_per_v / 1e9:.4f} MHz/mV (composed / direct "
           f"{r.dc_hz_per_v / m.dc_direct_hz_per_v:.4f})"]
    for (tm, fr, fb), d in ((m.step[:3], dv), (m.step[3:], -dv)):
        pred = fb + r.at(tm, d)
        for lo_ns, hi_ns in ((0.5, 2), (2, 4), (4, 8), (8, 20), (20, 30), (30, 40)):
            k = (tm > lo_ns * 1e-9) & (tm < hi_ns * 1e-9)
            if np.count_nonzero(k) >= 5:
                out.append(f"step {d * 1e3:+g} mV, {lo_ns:g} to {hi_ns:g} ns after: {(fr[k].mean() - fb) / 1e6:+.3f} MHz "
                           f"(composed {(pred[k].mean() - fb) / 1e6:+.3f})")
    out.append(f"CPU (ngspice): {m.cpu_s:.1f} s")
    return out


def _main(argv=None):
    """python3 -m egal.supply CORNER --band B --code C [--temp T] [--out DIR]: the supply response at one corner
    (measure_corner) and its figures."""
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m egal.supply", description=_main.__doc__)
    ap.add_argument("corner", choices=("typical", "slow", "fast"))
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--code", type=int, required=True, help="the code nearest 5 GHz in that band")
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    tag = a.corner + ("" if a.temp is None else f"_{a.temp:g}c")
    c = corner_files(a.corner, a.out or ROOT / "build" / "supply" / tag, temp=a.temp)
    m = measure_corner(c, a.band, a.code, note=lambda s: None)
    print(f"{tag} (vdd {c.vdd:g} V):")
    for ln in report(m):
        print("  " + ln)


if __name__ == "__main__":
    _main()

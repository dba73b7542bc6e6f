"""The idac's start-up from power-up with its fast-start switch (bench bias_start, and bench model's lock_cold).

One transient of the idac alone (blocks/idac.sp, the schematic) from a cold start: the supply ramps from 0 to vdd in
RAMP_S (1 us; a slower ramp by argument), every node starts at 0 (uic: Cf empty, so pg starts with the supply and
every mirror is off), the code bits at the 5 GHz code of the corner tied to the ramping supply or to 0 (the logic's
output cells hold their levels from the assertion of reset on), iout into a source that ramps with the supply to
the ring's itune voltage at 5 GHz (V_OUT). bias_fast comes from the logic through the kit's BUFx2 onto
the 2.0 fF of wire of a logic-to-idac net: high (at the ramping supply) from the start, falling with a 20 ps edge at
t_off, the edge after which the logic leaves its first sequencer state (BIAS): the logic's reset released by the
supply's power-on reset at the end of the ramp (an assumption: the reset's release is not part of EGAL), the core's
release two reference edges after it (rtl/egal_ctrl.sv), then the first state BIAS for BIAS_CYCLES reference cycles
(BIAS_CYCLES, the register BIAS's default: 2048, 6.55 us). A second run gives the operating points with bias_fast low at the full supply: the final
current at the code, and at codes 0 and 1023 for the run's LSB, (I(1023) - I(0)) / 1023.

Figures (BiasStart): t_bias_s, the time from the start of the supply's ramp after which the output current stays
within one LSB of its final value (settle_time); the current just before the switch opens and 30 ns after it
(kick_lsb: the change across the switch's edge, which holds the turn-off kick and 30 ns of the tail); the tail that
the gates' leakage across Rf leaves (tail_lsb, its deviation 30 ns after the edge; tail_tau_s, its time constant
fitted between half that deviation and 2 LSB: tail_tau); pg - pbias at the end (mV). The tail's rate in MHz/us at a
time after the switch opens is its deviation there over tail_tau times the DAC's step at 5 GHz (MHZ_PER_LSB, the
note on the idac's mismatch: bench dac's LSB against the ring note's steps; for the record).

A failed run, a missing or garbled vector, a run too short to show the settling (its last point outside a quarter of
an LSB of the operating point) raises: no figure is made up.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ctrl, design, spice
from .corner import cpu_children_s

__all__ = ["CF_CODE", "deck_tran_cf", "bias_start_cf", "RAMP_S", "CODE", "MHZ_PER_LSB", "V_OUT", "BIAS_CYCLES", "BiasStart", "off_time", "settle_time", "tail_tau",
           "deck_tran", "deck_op", "read_tran", "read_ops", "measure", "bias_start", "bias_end_s", "lock_from_power_up"]

RAMP_S = 1e-6                          # the supply's ramp, 0 to vdd
EDGE_S = 20e-12                        # the logic's output edge (the loop bench's bridges)
TSTEP_S = 10e-9                        # the transient's step; halving it moved t_bias by under 0.01 us (the note)
TSTOP_S = 160e-6                       # the stop time: the design settles within 10 us; the rest shows that it holds
KICK_AFTER_S = 30e-9                   # the current after the switch's edge is read this long after it
# the fast start's on-time, reference cycles from the core's release: the sequencer's first state BIAS at the register
# default (rtl/seq.sv, rtl/regs.sv; egal.ctrl mirrors both)
BIAS_CYCLES = ctrl.bias_cycles(ctrl.DEFAULTS["BIAS"])
# the 5 GHz codes of the corners (docs/notes/idac-noise.md, the idac's .noise in bench model)
CODE = {"typical": 399, "slow": 195, "fast": 419}
# the DAC's step at 5 GHz, MHz a code: 0.85 to 0.91 MHz a code (bench loop's kdco_mhz_lsb at its presets, as the README
# stated it up to 384398a: docs/notes/run-history.md, Oscillator tuning; docs/datasheet.md's closed loop gives each run's),
# taken as 0.9 at every corner; it only scales the tail's rate printed for the record
MHZ_PER_LSB = {"typical": 0.9, "slow": 0.9, "fast": 0.9}
# the ring's itune voltage at the 5 GHz code of each corner (V): operating points of the oscillator fixture with the
# binary idac at the band and code of 5 GHz at the corner's own temperature (the idac's output into a source there)
V_OUT = {"typical": 0.392, "slow": 0.387, "fast": 0.394}


def off_time(ramp_s, bias_cycles, t_ref=design.T_REF):
    """The time (s) of bias_fast's fall: the reset released at the end of the ramp, the core two reference edges
    later, then bias_cycles edges in BIAS (the first reference edge at the release)."""
    if not (ramp_s > 0 and math.isfinite(ramp_s)):
        raise ValueError(f"ramp {ramp_s!r} s must be a positive time")
    if isinstance(bias_cycles, bool) or int(bias_cycles) != bias_cycles or bias_cycles < 1:
        raise ValueError(f"bias_cycles {bias_cycles!r} must be a whole number of at least 1")
    return float(ramp_s) + (2 + int(bias_cycles)) * float(t_ref)


def _check_wave(t, y, name):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 10:
        raise ValueError(f"{name}: time and values must be two equal vectors of at least 10 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError(f"{name}: non-finite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{name}: the time does not increase")
    return t, y


def settle_time(t, y, final, tol, t_from=None):
    """The time after which y stays within tol of final (the first sample from which on |y - final| <= tol), from
    t_from on when given (samples before it are not judged). Raises when the last sample is outside tol (the run
    does not show the settling) or tol is not a positive number."""
    t, y = _check_wave(t, y, "settle_time")
    if not (tol > 0 and math.isfinite(tol) and math.isfinite(final)):
        raise ValueError(f"settle_time: tol {tol!r} must be positive and final {final!r} finite")
    keep = np.ones_like(t, dtype=bool) if t_from is None else t >= t_from
    if not keep.any():
        raise ValueError("settle_time: no sample after t_from")
    tt, yy = t[keep], y[keep]
    out = np.abs(yy - final) > tol
    if out[-1]:
        raise ValueError(f"settle_time: the last sample ({tt[-1]:.3e} s) is {abs(yy[-1] - final):.3e} from the "
                         f"final value, outside {tol:.3e}: the run is too short")
    if not out.any():
        return float(tt[0])
    return float(tt[np.flatnonzero(out)[-1] + 1])


def tail_tau(t, y, final, t_from, lo):
    """The time constant (s) of an exponential approach of y to final after t_from: a straight-line fit of
    log|y - final| against t over the samples after t_from where |y - final| lies between lo and half its value at
    t_from. Raises when the deviation changes sign there, fewer than 5 samples fit, or the fit does not decay."""
    t, y = _check_wave(t, y, "tail_tau")
    k0 = int(np.searchsorted(t, t_from))
    if k0 >= t.size - 5:
        raise ValueError("tail_tau: t_from leaves fewer than 5 samples")
    d0 = y[k0] - final
    if not (abs(d0) > 2 * lo > 0):
        raise ValueError(f"tail_tau: the deviation at t_from ({d0:.3e}) is not above twice lo ({lo:.3e})")
    d = y[k0:] - final
    sel = (np.abs(d) <= abs(d0) / 2) & (np.abs(d) >= lo)
    first = np.flatnonzero(sel)
    if first.size < 5:
        raise ValueError("tail_tau: fewer than 5 samples between half the deviation and lo")
    span = slice(first[0], first[-1] + 1)
    ds, ts = d[span], t[k0:][span]
    if np.any(np.sign(ds) != np.sign(d0)):
        raise ValueError("tail_tau: the deviation changes sign in the fitted span")
    keep = np.abs(ds) >= lo
    slope, _ = np.polyfit(ts[keep], np.log(np.abs(ds[keep])), 1)
    if not slope < 0:
        raise ValueError("tail_tau: the deviation does not decay")
    return float(-1.0 / slope)


@dataclass
class BiasStart:
    """One corner's start-up: times in s, currents in A, lsb_a the run's LSB (A)."""

    code: int
    ramp_s: float
    t_off_s: float
    t_bias_s: float
    final_a: float
    lsb_a: float
    before_off_lsb: float        # (I - final) / LSB just before the switch's edge
    kick_lsb: float              # the change across the edge (I(t_off + 30 ns) - I(t_off - 1 ns)) / LSB
    tail_lsb: float              # (I - final) / LSB 30 ns after the edge
    tail_tau_s: float
    pg_pbias_mv: float
    cpu_s: float = 0.0
    cf: tuple = None             # the coarse-fine DAC's (c, f) (bias_start_cf); code is then 64 c + f

    def tail_rate_lsb_us(self, after_off_s):
        """The tail's rate (LSB/us) at after_off_s after the switch's edge (the exponential fitted)."""
        return abs(self.tail_lsb) / (self.tail_tau_s * 1e6) * math.exp(-after_off_s / self.tail_tau_s)


def _bits(code):
    nb = design.DAC_BITS
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < (1 << nb):
        raise ValueError(f"code {code!r} is not a DAC code")
    return [(int(code) >> k) & 1 for k in reversed(range(nb))]


def _tran_deck(top, vdd, v_out, ramp_s, t_off_s, tstop_s, tstep_s, record, title, lines_note, lines, instance):
    """The cold-start transient's text around a DAC: title (the deck's first comment), lines_note and lines (the code
    lines' comment and elements), instance (the DAC's instance line); the rest is the same for every DAC."""
    vdd, v_out = float(vdd), float(v_out)
    if not 0.3 < vdd < 1.2 or not 0.05 < v_out < vdd:
        raise ValueError(f"vdd {vdd!r} V or v_out {v_out!r} V is not a bias of the idac")
    if not (0 < ramp_s < t_off_s < tstop_s) or not 0 < tstep_s < ramp_s / 10:
        raise ValueError("the times must be 0 < ramp < t_off < tstop, the step under a tenth of the ramp")
    return top + f"""* {title}
.options method=trap reltol=1e-4
Vdd vdd 0 pwl(0 0 {ramp_s:.6e} {vdd:.4f})
* {lines_note}
{chr(10).join(lines)}
* bias_fast: the logic's output cell (a kit BUFx2) on the ramping supply, its input high until t_off
Vfs fsi 0 pwl(0 0 {ramp_s:.6e} {vdd:.4f} {t_off_s:.6e} {vdd:.4f} {t_off_s + EDGE_S:.6e} 0)
xo_fs 0 vdd fsi bias_fast BUFx2_ASAP7_75t_R
Cw_fs bias_fast 0 {{2.0f*wire_scale*cap_scale}}
{instance}
* iout into the ring's itune voltage, ramping with the supply, through a 0 V sense source
vsense iout ho 0
vho ho 0 pwl(0 0 {ramp_s:.6e} {v_out:.4f})
.save i(vsense) v(xidac.pg) v(xidac.pbias) v(bias_fast)
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran {tstep_s:.4e} {tstop_s:.6e} uic
wrdata {record} i(vsense) v(xidac.pg) v(xidac.pbias) v(bias_fast)
.endc
.end
"""


def deck_tran(top, vdd, code, v_out, ramp_s, t_off_s, tstop_s=TSTOP_S, tstep_s=TSTEP_S, record="biasstart.txt"):
    """The transient deck's text; top: the lines that include the header and netlist (Corner.top)."""
    bits = _bits(code)
    nb = design.DAC_BITS
    lines = ([f"Cw_c{k} c{k} 0 {{2.0f*wire_scale*cap_scale}}" for k in range(nb)] +
             [f"Rc{k} c{k} {'vdd' if b else '0'} 1" for k, b in zip(reversed(range(nb)), bits)])
    return _tran_deck(top, vdd, v_out, ramp_s, t_off_s, tstop_s, tstep_s, record,
                      f"bench bias_start: the idac from a cold start, code {code} (egal/biasstart.py)",
                      "the code bits at the logic's levels: the supply (bit 1) or 0 through 1 ohm, 2.0 fF of wire each",
                      lines, f"xidac {' '.join(f'c{k}' for k in reversed(range(nb)))} bias_fast iout vdd 0 idac")


def deck_op(top, vdd, code, v_out):
    """The operating points' deck: bias_fast low at the full supply, ops at code, 0 and 1023."""
    vdd, v_out = float(vdd), float(v_out)
    nb = design.DAC_BITS
    ctl = []
    for c in (code, 0, (1 << nb) - 1):
        ctl += [f"alter vc{k} dc = {b * vdd:.4f}" for k, b in zip(reversed(range(nb)), _bits(c))]
        ctl += ["op", f"print i(vsense) v(xidac.pg) v(xidac.pbias)"]
    return top + f"""* bench bias_start: the idac's operating points, bias_fast low (egal/biasstart.py)
.options reltol=1e-4
Vdd vdd 0 {vdd:.4f}
{chr(10).join(f"vc{k} c{k} 0 dc 0" for k in reversed(range(nb)))}
Vfs fsi 0 0
xo_fs 0 vdd fsi bias_fast BUFx2_ASAP7_75t_R
Cw_fs bias_fast 0 {{2.0f*wire_scale*cap_scale}}
xidac {' '.join(f"c{k}" for k in reversed(range(nb)))} bias_fast iout vdd 0 idac
vsense iout ho 0
vho ho 0 dc {v_out:.4f}
.nodeset v(xidac.pg)={0.58 * vdd:.4f} v(xidac.pbias)={0.56 * vdd:.4f}
.control
{chr(10).join(ctl)}
.endc
.end
"""


def read_ops(log):
    """[(i(vsense), v(pg), v(pbias))] of the op deck's three ops, in order; raises unless there are three."""
    import re
    num = r"([-+0-9.eE]+)"
    i = re.findall(rf"^\s*i\(vsense\)\s*=\s*{num}\s*$", log, re.MULTILINE)
    pg = re.findall(rf"^\s*v\(xidac\.pg\)\s*=\s*{num}\s*$", log, re.MULTILINE)
    pb = re.findall(rf"^\s*v\(xidac\.pbias\)\s*=\s*{num}\s*$", log, re.MULTILINE)
    if not (len(i) == len(pg) == len(pb) == 3):
        raise RuntimeError(f"bias_start: {len(i)}, {len(pg)}, {len(pb)} printed currents and gates, expected 3 each")
    out = [(float(a), float(b), float(c)) for a, b, c in zip(i, pg, pb)]
    if not all(math.isfinite(x) for row in out for x in row):
        raise RuntimeError("bias_start: a non-finite operating point")
    return out


def read_tran(path):
    """(t, i, pg, pbias, bias_fast) arrays of the transient's record (wrdata with vector names)."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"bias_start: no record {path}")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as exc:
        raise RuntimeError(f"bias_start: the record {path} is garbled: {exc}") from None
    if data.ndim != 2 or data.shape[1] != 5 or data.shape[0] < 100:
        raise RuntimeError(f"bias_start: the record {path} holds {data.shape}, expected rows of 5 columns")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"bias_start: the record {path} holds non-finite values")
    return tuple(data[:, k] for k in range(5))


def measure(t, i_out, pg, pbias, final, lsb, t_off_s, code, ramp_s):
    """The figures of one run (BiasStart) from its waveforms: i_out the output current (A, its sign as read:
    the sense source's current), final and lsb from the operating points (the same sign convention)."""
    t, i_out = _check_wave(t, i_out, "the output current")
    if not (lsb != 0 and math.isfinite(lsb)):
        raise ValueError(f"the LSB {lsb!r} must be a non-zero number")
    tol = abs(lsb)
    if abs(i_out[-1] - final) > tol / 4:
        raise ValueError(f"the run's last current is {abs(i_out[-1] - final) / tol:.2f} LSB from the operating "
                         "point: too short, or a different circuit")
    if not t[0] < t_off_s < t[-1]:
        raise ValueError("the switch's edge lies outside the run")
    t_bias = settle_time(t, i_out, final, tol)
    sgn = 1.0 if lsb > 0 else -1.0

    def dev_at(tt):
        return sgn * (float(np.interp(tt, t, i_out)) - final) / tol

    before = dev_at(t_off_s - 1e-9)
    after = dev_at(t_off_s + KICK_AFTER_S)
    tau = tail_tau(t, i_out, final, t_off_s + KICK_AFTER_S, 2 * tol) if abs(after) > 4 else float("nan")
    return BiasStart(code=int(code), ramp_s=float(ramp_s), t_off_s=float(t_off_s), t_bias_s=t_bias, final_a=float(final),
                     lsb_a=float(lsb), before_off_lsb=before, kick_lsb=after - before, tail_lsb=after,
                     tail_tau_s=tau, pg_pbias_mv=1e3 * float(pg[-1] - pbias[-1]))


def bias_start(corner, corner_name, bias_cycles, v_out, ramp_s=RAMP_S, code=None, name="biasstart"):
    """Run the two decks at this corner (egal.corner.Corner) and return its BiasStart."""
    code = CODE[corner_name] if code is None else int(code)
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    cpu0 = cpu_children_s()
    top = corner.top(f"bench bias_start: the idac's start-up at {corner_name}", parents=())
    (folder / f"{name}_op.sp").write_text(deck_op(top, corner.vdd, code, v_out))
    log = spice.run(f"{name}_op.sp", folder, f"{name}_op.log")
    ops = read_ops(log)
    final, i0, i1023 = ops[0][0], ops[1][0], ops[2][0]
    lsb = (i1023 - i0) / ((1 << design.DAC_BITS) - 1)
    t_off = off_time(ramp_s, bias_cycles)
    tstop = max(TSTOP_S, t_off + 150e-6)
    (folder / f"{name}_tran.sp").write_text(deck_tran(top, corner.vdd, code, v_out, ramp_s, t_off, tstop,
                                                      record=f"{name}.txt"))
    spice.run(f"{name}_tran.sp", folder, f"{name}_tran.log")
    t, i_out, pg, pb, _ = read_tran(folder / f"{name}.txt")
    res = measure(t, i_out, pg, pb, final, lsb, t_off, code, ramp_s)
    res.cpu_s = cpu_children_s() - cpu0
    return res


def bias_end_s(state, t_s):
    """The time (s, from the first edge t_s[0], as egal.cycle's lock_time_s counts) of the first edge after which the
    sequencer is out of BIAS (egal.ctrl.S_BIAS), from a run's per-edge state and edge times. Raises when the run
    never leaves BIAS or the arrays do not match."""
    state, t_s = np.asarray(state), np.asarray(t_s, dtype=float)
    if state.shape != t_s.shape or state.ndim != 1 or state.size == 0:
        raise ValueError("bias_end_s: state and t_s must be two equal vectors")
    k = np.flatnonzero(state != ctrl.S_BIAS)
    if k.size == 0:
        raise ValueError("bias_end_s: the run never leaves BIAS")
    return float(t_s[int(k[0])] - t_s[0])


def lock_from_power_up(t_bias_s, t_off_s, lock_s, bias_end):
    """lock_cold counted from the supply's rise (s): the bias start-up, then the loop's own lock counted from the end
    of BIAS (lock_s less bias_end, both from the cycle model's first edge). The band search starts when BIAS ends
    (t_off_s, bias_fast's fall, counted from the supply's rise) and not before: the start-up is the later of t_off_s
    and t_bias_s (from the supply's rise to the idac within one LSB, bench bias_start's figure). When t_bias_s is the
    later, the sum takes the band search as starting on a DAC at its final current; the logic starts it when BIAS
    ends, on the tail (the cycle model has no such tail). Raises on a non-finite or negative input or a lock before
    the end of BIAS."""
    vals = (t_bias_s, t_off_s, lock_s, bias_end)
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v >= 0 for v in vals):
        raise ValueError(f"lock_from_power_up: the times must be finite and non-negative, not {vals!r}")
    if lock_s < bias_end:
        raise ValueError(f"lock_from_power_up: lock at {lock_s!r} s before the end of BIAS at {bias_end!r} s")
    return float(max(t_bias_s, t_off_s) + (lock_s - bias_end))


# ---- the coarse-fine DAC (blocks/idac_cf.sp), bench bias_start_cf ------------------------------------------------
#
# The same transient with idac_cf in place of the idac: its 69 code lines (active low) tied through 1 ohm to the
# ramping supply or to 0 with 2.0 fF of wire each, at the (c, f) of CF_CODE, the code whose current is nearest the
# binary idac's at its 5 GHz code (CODE) with f near the window's middle (bench dac's nominal netlists,
# tests/cases/dac_cf_*.csv of 2026-12-22 14:04 UTC: 677.2 / 546.5 / 895.1 uA within half an LSB). The operating points
# (the final current at (c, f), and (0, 0) and (0, 63) for the fine LSB) are one deck each, from egal.dacbench's
# start guess (an operating point of this array from ngspice's own start may fail or land on a wrong solution:
# docs/notes/dac-coarse-fine.md).

CF_CODE = {"typical": (22, 25), "slow": (7, 30), "fast": (21, 38)}


def _cf_tie_lines(cf, vdd_node):
    from . import dacbench
    lv = dacbench.cf_line_levels(*cf, 1.0)
    return [f"Rl_{n} {n} {'0' if v == 0 else vdd_node} 1\nCw_{n} {n} 0 {{2.0f*wire_scale*cap_scale}}" for n, v in lv.items()]


def _cf_instance():
    from . import dacbench
    return "xidac " + " ".join([f"cl{j}" for j in reversed(range(dacbench.CF_NC))] +
                               [f"fl{k}" for k in reversed(range(dacbench.CF_NF))]) + " bias_fast iout vdd 0 idac_cf"


def deck_tran_cf(top, vdd, cf, v_out, ramp_s, t_off_s, tstop_s=TSTOP_S, tstep_s=TSTEP_S, record="biasstart_cf.txt"):
    """The transient deck of idac_cf from a cold start at (c, f) = cf (deck_tran's, the DAC and its lines apart)."""
    return _tran_deck(top, vdd, v_out, ramp_s, t_off_s, tstop_s, tstep_s, record,
                      f"bench bias_start_cf: idac_cf from a cold start, code {tuple(cf)} (egal/biasstart.py)",
                      "the code lines at the logic's levels (active low): the supply or 0 through 1 ohm, 2.0 fF of "
                      "wire each", _cf_tie_lines(cf, "vdd"), _cf_instance())


def _deck_op_cf(top, vdd, cf, v_out, nodeset):
    from . import dacbench
    lv = dacbench.cf_line_levels(*cf, vdd)
    return top + f"""* bench bias_start_cf: idac_cf's operating point at {tuple(cf)}, bias_fast low (egal/biasstart.py)
.options reltol=1e-5 itl1=500 itl2=500
Vdd vdd 0 {float(vdd):.4f}
{chr(10).join(f"v{n} {n} 0 dc {v:.4f}" for n, v in lv.items())}
* bias_fast low: the static level that the logic's output cell holds after BIAS
Vbf bias_fast 0 0
{_cf_instance()}
vsense iout ho 0
vho ho 0 dc {float(v_out):.4f}
{nodeset}
.control
op
print i(vsense) v(xidac.pg) v(xidac.pbias)
.endc
.end
"""


def bias_start_cf(corner, corner_name, bias_cycles, v_out, ramp_s=RAMP_S, cf=None, name="biasstart_cf"):
    """bias_start on idac_cf at (c, f) = cf (CF_CODE's by default); returns a BiasStart whose lsb_a is the fine LSB,
    (I(0, 63) - I(0, 0)) / 63."""
    from . import dacbench
    cf = tuple(CF_CODE[corner_name] if cf is None else cf)
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    cpu0 = cpu_children_s()
    cells = Path(corner.netlist).read_text()
    if ".subckt idac_cf " not in cells.lower():
        raise ValueError("the cells netlist holds no idac_cf subcircuit")
    top = corner.top(f"bench bias_start_cf: idac_cf's start-up at {corner_name}", parents=())
    vpb = dacbench.reference_voltage(corner, cells, folder, name)
    nodes = dacbench.internal_nodes(cells, "idac_cf")
    ops = []
    for i, st in enumerate((cf, (0, 0), (0, dacbench.CF_TOP_F))):
        ns = dacbench.state_guess(nodes, corner.vdd, vpb, v_out, *st).replace("v(xd.", "v(xidac.")
        (folder / f"{name}_op{i}.sp").write_text(_deck_op_cf(top, corner.vdd, st, v_out, ns))
        ops.append(read_ops_one(spice.run(f"{name}_op{i}.sp", folder, f"{name}_op{i}.log")))
    final, i0, i63 = ops[0][0], ops[1][0], ops[2][0]
    lsb = (i63 - i0) / dacbench.CF_TOP_F
    t_off = off_time(ramp_s, bias_cycles)
    tstop = max(TSTOP_S, t_off + 150e-6)
    (folder / f"{name}_tran.sp").write_text(deck_tran_cf(top, corner.vdd, cf, v_out, ramp_s, t_off, tstop,
                                                         record=f"{name}.txt"))
    spice.run(f"{name}_tran.sp", folder, f"{name}_tran.log")
    t, i_out, pg, pb, _ = read_tran(folder / f"{name}.txt")
    res = measure(t, i_out, pg, pb, final, lsb, t_off, 64 * cf[0] + cf[1], ramp_s)
    res.cf = cf
    res.cpu_s = cpu_children_s() - cpu0
    return res


def read_ops_one(log):
    """(i(vsense), v(pg), v(pbias)) of a deck with one operating point; raises unless it printed each once."""
    import re
    num = r"([-+0-9.eE]+)"
    vals = [re.findall(rf"^\s*{re.escape(v)}\s*=\s*{num}\s*$", log, re.MULTILINE)
            for v in ("i(vsense)", "v(xidac.pg)", "v(xidac.pbias)")]
    if any(len(v) != 1 for v in vals):
        raise RuntimeError(f"bias_start_cf: {[len(v) for v in vals]} printed current and gates, expected one each")
    out = tuple(float(v[0]) for v in vals)
    if not all(math.isfinite(x) for x in out):
        raise RuntimeError("bias_start_cf: a non-finite operating point")
    return out

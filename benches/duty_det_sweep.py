#!/usr/bin/env python3
"""Design sweeps of blocks/duty_det.sp through benches/duty_det_check.sp (a scratch design aid, not a
sign-off bench).

Each run is one ngspice transient of the design deck with its corner, input, driver, block and .tran
lines replaced; the deck prints, per compare instant k (falling clk edge),
`cmp_k tfall_ps = T hi_v = V d_mv = D` (hi 1.55 ns after that edge, and v(a2) - v(r2) averaged over
the 200 ps before it), hi_delay_ps where hi changed, `dser tk_ps = T d_mv = D` every 50 ps from the
series' start on when one is asked for (v(a2) - v(r2) averaged over the 200 ps before T), and the
figures duty_pct (crossing duty of in at vdd/2 over the 19 periods before the last compare instant),
area_pct (the mean of v(in) over vdd over those periods), rise_ps / fall_ps (20-80 % of in), idd_ua
(the block's supply current over whole reference periods), cin_ff (charge into in per period over vdd)
and cclk_ff (the same into clk per reference period).

Commands (figures on standard output as `name = number`, progress and the CPU of the ngspice runs on
standard error):
    threshold --corner C [--temp T] [--ph PS] [--cxl FF] [--driver kit|pbal] [--step-ps PS] [--seed N]
        the crossing duty of in at which hi flips (threshold_pct) and the mean of in there
        (area_at_threshold_pct), by bisection of the source's high time (--steps, 6 by default, after
        a bracket of +-1 ps, widened threefold up to twice); the decision is hi at the last compare
        instant of a RUN_NS (10 ns) run (3 compare instants), each run starting from the RC nodes set to
        the mean of in measured at the nearest earlier points (.ic); the compare before it must agree (a
        run where they differ is counted in unsettled_runs)
    settle --corner C [--temp T] [--near PCT]
        a step of the source's high time at TSW_NS (5.79 ns, 0.57 ns after the second compare instant,
        where the search's stepper changes the trim) from threshold - STEP_PCT to threshold + NEAR_PCT of
        duty, and the reverse; the settling time is where |d - d_held| last exceeds TOL_PCT of duty
        (vdd * TOL_PCT / 100 in volts), d every 50 ps from the step on and d_held from a run held at the
        final duty at the same instants, by log-linear interpolation; also whether the first decision
        after the step (the next falling edge, 2.63 ns after it) is right, and from when every decision is
    mismatch --corner C [--temp T] --seeds 1-12 [--start op|uic]
        the threshold of each seed, delvtrand on every transistor of the block drawn from
        N(0, avt_mv_um / sqrt(nfin * 0.0705 um * L)), numpy default_rng(seed), in file order; with
        --start uic every run begins from the deck's .ic nodes alone (the operating point of fast 0 C
        seed 5 fails in the design deck: NaN in the Newton iterates)
The run folders are build/duty_det/<command>_<corner>_<temp>c.../ under the project root; at most two
ngspice runs at once, one thread each.
"""
import argparse
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from egal import spice  # noqa: E402

DECK = ROOT / "benches" / "duty_det_check.sp"
BLOCK = ROOT / "blocks" / "duty_det.sp"
MODELS = "/opt/pdk/asap7/models/ngspice"
TPER_PS = 200.0          # period of in (5.0 GHz)
FIN_WIDTH_UM = 0.0705    # effective width of one fin in the stated mismatch rule
STEP_PCT = 12.0          # settling: the duty step (16 trim codes at 0.75 % a code)
NEAR_PCT = 0.1           # settling: the final duty's distance from the threshold
TOL_PCT = 0.1            # settling: the band, in % of duty
TSW_NS = 5.79            # settling: the duty step, 0.57 ns after the second compare instant (5.221 ns), where the
                         # search's stepper changes the trim (some 0.5 ns after a falling edge of clk_ref); both
                         # pulse sources are high there (190 ps into a period of in), so the switch is clean
RUN_NS = 10.0            # threshold: one run, three compare instants (2.02, 5.22, 8.42 ns)
SETTLE_RUN_NS = 13.2     # settling: the step's run and the held run, compare instants 8.42 and 11.62 ns after it

CORNERS = {
    "typical": {"model": "7nm_TT.pm", "vdd": 0.70, "scale": 1.0, "temp": 25},
    "slow": {"model": "7nm_SS.pm", "vdd": 0.665, "scale": 1.2, "temp": 105},
    "fast": {"model": "7nm_FF.pm", "vdd": 0.735, "scale": 0.8, "temp": 0},
}


DRIVERS = {"kit": "INVx4_kit_standin", "pbal": "INVx4_pbal_standin"}


class SweepError(Exception):
    pass


def corner(name, temp=None):
    """The corner's settings, with its temperature replaced by temp (C) when given."""
    if name not in CORNERS:
        raise SweepError(f"unknown corner {name!r} (one of {', '.join(CORNERS)})")
    c = dict(CORNERS[name])
    if temp is not None:
        c["temp"] = float(temp)
    return c


def set_line(text, prefix, new):
    """Replace the one line of text that starts with prefix by new; SweepError unless exactly one does."""
    lines = text.split("\n")
    hits = [i for i, ln in enumerate(lines) if ln.startswith(prefix)]
    if len(hits) != 1:
        raise SweepError(f"deck: {len(hits)} lines start with {prefix!r}, expected one")
    lines[hits[0]] = new
    return "\n".join(lines)


def make_deck(template, c, block_path, params, tstop_ns, step_ps=1.0, driver="kit", start="op"):
    """The deck text for corner settings c, the block file block_path, the input parameters params
    (thi_ps, thi2_ps, tsw_ns, ph_ps, v0, cxl_ff, and tser_ns: where the series of the averages' difference
    starts, beyond the run's end for none), a transient to tstop_ns at step_ps, and the driver of in
    (DRIVERS: the kit INVx4's devices, or the same with 4 p fins a finger for equal edges). start "op"
    begins the transient at its operating point with the deck's .ic as presets; "uic" begins it from
    the .ic nodes alone, every other node at 0 V, as the benches that hold egal_analog start."""
    d = set_line(template, ".include /opt/pdk/asap7/models/ngspice/", f".include {MODELS}/{c['model']}")
    d = set_line(d, ".include ../blocks/duty_det.sp", f".include {Path(block_path).resolve()}")
    d = set_line(d, ".temp ", f".temp {c['temp']:g}")
    d = set_line(d, ".param vdd=", f".param vdd={c['vdd']:g} res_scale={c['scale']:g} cap_scale={c['scale']:g} "
                                   f"wire_scale=1 avt_mv_um=1.2")
    p = {"thi_ps": 100.0, "thi2_ps": None, "tsw_ns": 100.0, "ph_ps": 0.0, "v0": c["vdd"] / 2, "cxl_ff": 0.0,
         "tser_ns": 100.0}
    unknown = set(params) - set(p)
    if unknown:
        raise SweepError(f"unknown deck parameters {sorted(unknown)}")
    p.update(params)
    if p["thi2_ps"] is None:
        p["thi2_ps"] = p["thi_ps"]
    for k in ("thi_ps", "thi2_ps"):
        if not 45.0 < p[k] < 150.0:
            raise SweepError(f"{k} = {p[k]} ps is outside the pulse's room (45..150 ps)")
    d = set_line(d, ".param thi=", f".param thi={p['thi_ps']:.6f}p thi2={p['thi2_ps']:.6f}p tsw={p['tsw_ns']:.6f}n "
                                   f"ph={p['ph_ps']:.3f}p v0={p['v0']:.6f} cxl={p['cxl_ff']:.3f}f")
    if start not in ("op", "uic"):
        raise SweepError(f"unknown start {start!r} (op or uic)")
    d = set_line(d, ".tran ", f".tran {step_ps:g}p {tstop_ns:.4f}n 0 {step_ps:g}p" + (" uic" if start == "uic" else ""))
    d = set_line(d, "let tser0 = ", f"let tser0 = {p['tser_ns']:.6f}e-9")
    if driver not in DRIVERS:
        raise SweepError(f"unknown driver {driver!r} (one of {', '.join(DRIVERS)})")
    d = set_line(d, "Xdrv ", f"Xdrv vss vddl s1 in {DRIVERS[driver]}")
    return d


def _fins_and_length(line):
    nf = re.search(r"\bnfin=(\d+)\b", line, re.IGNORECASE)
    ln = re.search(r"\bl=([0-9.]+)([nu])\b", line, re.IGNORECASE)
    if not nf or not ln:
        raise SweepError(f"block: no nfin or l in {line.strip()!r}")
    length_um = float(ln.group(1)) * (1e-3 if ln.group(2).lower() == "n" else 1.0)
    return int(nf.group(1)), length_um


def sigma_mv(nfin, length_um, avt_mv_um=1.2):
    """Threshold sigma of one device by the stated rule, mV."""
    if nfin < 1 or length_um <= 0:
        raise SweepError(f"bad device size nfin={nfin} l={length_um} um")
    return avt_mv_um / math.sqrt(nfin * FIN_WIDTH_UM * length_um)


def mismatch_block(text, seed, avt_mv_um=1.2):
    """The block text with delvtrand (V) on every N instance, drawn in file order from
    numpy default_rng(seed); returns (text, [(name, nfin, l_um, sigma_mv, delta_mv)])."""
    rng = np.random.default_rng(seed)
    out, drawn = [], []
    for line in text.split("\n"):
        if line[:1] in ("N", "n"):
            if "delvtrand" in line.lower():
                raise SweepError(f"block already sets delvtrand: {line.strip()!r}")
            nf, l_um = _fins_and_length(line)
            s = sigma_mv(nf, l_um, avt_mv_um)
            dv = float(rng.normal(0.0, s))
            drawn.append((line.split()[0], nf, l_um, s, dv))
            line = f"{line} delvtrand={dv * 1e-3:.6e}"
        out.append(line)
    if not drawn:
        raise SweepError("block: no transistor found")
    return "\n".join(out), drawn


_CMP = re.compile(r"^cmp_(\d+) tfall_ps = (\S+) hi_v = (\S+) d_mv = (\S+)\s*$", re.MULTILINE)
_SER = re.compile(r"^dser tk_ps = (\S+) d_mv = (\S+)\s*$", re.MULTILINE)
FIGURES = ("duty_pct", "area_pct", "rise_ps", "fall_ps", "idd_ua", "cin_ff", "cclk_ff", "period_ps")


def parse_run(text, vdd):
    """{figure: value, 'cmp': [(tfall_ps, hi (bool), d_mv)], 'hi_delay_ps': [ps], 'dser': [(t_ps, d_mv)]}
    from a run's log; SweepError when a figure or a compare line is missing or not a number, when hi is
    not within 10 % of a rail, or when the dser series is garbled or its times do not increase."""
    if not text:
        raise SweepError("empty log")
    res = {}
    for name in FIGURES:
        m = re.search(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if not m:
            raise SweepError(f"log: no {name}")
        try:
            res[name] = float(m.group(1))
        except ValueError:
            raise SweepError(f"log: {name} is not a number ({m.group(1)!r})") from None
    cmps = []
    for m in _CMP.finditer(text):
        try:
            k, tf, hv, dmv = int(m.group(1)), float(m.group(2)), float(m.group(3)), float(m.group(4))
        except ValueError:
            raise SweepError(f"log: garbled compare line {m.group(0)!r}") from None
        if k != len(cmps) + 1:
            raise SweepError(f"log: compare {k} out of order")
        if 0.1 * vdd < hv < 0.9 * vdd:
            raise SweepError(f"log: hi = {hv} V at compare {k}, not at a rail")
        cmps.append((tf, hv > vdd / 2, dmv))
    if not cmps:
        raise SweepError("log: no compare line")
    res["cmp"] = cmps
    try:
        res["hi_delay_ps"] = [float(v) for v in re.findall(r"^hi_delay_ps = (\S+)\s*$", text, re.MULTILINE)]
    except ValueError:
        raise SweepError("log: garbled hi_delay_ps") from None
    try:
        res["dser"] = [(float(a), float(b)) for a, b in _SER.findall(text)]
    except ValueError:
        raise SweepError("log: garbled dser line") from None
    if any(b[0] <= a[0] for a, b in zip(res["dser"], res["dser"][1:])):
        raise SweepError("log: dser times do not increase")
    if not (0.0 < res["duty_pct"] < 100.0 and abs(res["period_ps"] - TPER_PS) < 1.0):
        raise SweepError(f"log: duty {res['duty_pct']} % at period {res['period_ps']} ps is not a 5 GHz clock")
    if not (res["idd_ua"] > 0 and res["cin_ff"] > 0 and res["cclk_ff"] > 0):
        raise SweepError(f"log: supply current {res['idd_ua']} uA or input load {res['cin_ff']} fF not positive")
    return res


def bisect_threshold(run, x_lo, x_hi, steps):
    """Bisection of x (the source's high time, ps) for the flip of hi. run(x) returns (hi, duty_pct,
    area_pct) for that x; hi must be 0 at x_lo and 1 at x_hi (SweepError otherwise). Returns
    (threshold duty %: the mean of the crossing duties at the last bracket, bracket width in duty %,
    the points [(x, hi, duty, area)])."""
    if not x_hi > x_lo or steps < 1:
        raise SweepError(f"bad bracket {x_lo}..{x_hi} or steps {steps}")
    pts = []
    lo, hi_ = run(x_lo), run(x_hi)
    pts += [(x_lo,) + tuple(lo), (x_hi,) + tuple(hi_)]
    if lo[0] or not hi_[0]:
        raise SweepError(f"not bracketed: hi = {int(lo[0])} at {x_lo} ps, {int(hi_[0])} at {x_hi} ps")
    a, b = (x_lo, lo), (x_hi, hi_)
    for _ in range(steps):
        xm = (a[0] + b[0]) / 2
        r = run(xm)
        pts.append((xm,) + tuple(r))
        if r[0]:
            b = (xm, r)
        else:
            a = (xm, r)
    return (a[1][1] + b[1][1]) / 2, b[1][1] - a[1][1], pts


def settle_time(t_ns, err, tol):
    """Time (ns) after which |err| stays below tol: log-linear interpolation between the last sample
    above tol and the one after it. SweepError when the samples are garbled, when the last one is not
    below tol, or when the first one already is (nothing to time)."""
    t = np.asarray(t_ns, float)
    e = np.abs(np.asarray(err, float))
    if t.size < 2 or t.size != e.size or not np.all(np.isfinite(t)) or not np.all(np.isfinite(e)):
        raise SweepError("settle: need two or more finite samples of equal count")
    if np.any(np.diff(t) <= 0) or not tol > 0:
        raise SweepError("settle: times must increase and tol be positive")
    if e[-1] >= tol:
        raise SweepError(f"settle: not settled at the last sample ({e[-1]:.4g} >= {tol:.4g})")
    above = np.nonzero(e >= tol)[0]
    if above.size == 0:
        raise SweepError("settle: already within tol at the first sample")
    i = above[-1]
    e0, e1 = e[i], max(e[i + 1], 1e-30)
    frac = math.log(e0 / tol) / math.log(e0 / e1)
    return float(t[i] + frac * (t[i + 1] - t[i]))


def spread(values):
    """(mean, sample sigma, the value farthest from 50 %) of per-seed thresholds."""
    v = np.asarray(values, float)
    if v.size < 2 or not np.all(np.isfinite(v)):
        raise SweepError("spread: need two or more finite values")
    worst = v[np.argmax(np.abs(v - 50.0))]
    return float(v.mean()), float(v.std(ddof=1)), float(worst)


# ---- running ---------------------------------------------------------------------------------------

class Runner:
    """Runs the design deck in one folder; each call writes run_N.sp and its log."""

    def __init__(self, folder, c, block_path, driver="kit", step_ps=1.0, start="op"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(self.folder)
        self.c, self.block, self.driver, self.step_ps, self.start = c, Path(block_path), driver, step_ps, start
        self.template = DECK.read_text()
        self.count = 0

    def __call__(self, params, tstop_ns=RUN_NS):
        self.count += 1
        name = f"run_{self.count:03d}"
        deck = self.folder / f"{name}.sp"
        deck.write_text(make_deck(self.template, self.c, self.block, params, tstop_ns, self.step_ps, self.driver,
                                  self.start)
                        + "\n")
        text = spice.run(deck.name, self.folder, f"{name}.log")
        return parse_run(text, self.c["vdd"])


def threshold(runner, ph_ps=0.0, cxl_ff=0.0, steps=6, half_ps=1.0):
    """Threshold (crossing duty %) for one runner. A first run at 100 ps gives the mean of in; the
    bracket is centred where that mean would be 50 % and widened threefold (twice at most) until it
    brackets the flip."""
    vdd = runner.c["vdd"]
    seen = []

    def v0_for(x):
        if len(seen) == 1:
            x0, a0 = seen[0]
            return vdd * (a0 + (x - x0) / TPER_PS * 100) / 100
        xs = np.array([s[0] for s in seen])
        near = np.argsort(np.abs(xs - x))[:2]
        (x1, a1), (x2, a2) = seen[near[0]], seen[near[1]]
        a = a1 + (a2 - a1) * (x - x1) / (x2 - x1) if x2 != x1 else a1
        return vdd * a / 100

    unsettled = [0]
    delays = []

    def run(x):
        v0 = v0_for(x) if seen else vdd / 2
        r = runner({"thi_ps": x, "ph_ps": ph_ps, "cxl_ff": cxl_ff, "v0": v0})
        seen.append((x, r["area_pct"]))
        delays.extend(r["hi_delay_ps"])
        cm = r["cmp"]
        if len(cm) < 2:
            raise SweepError("threshold: fewer than two compare instants")
        if cm[-1][1] != cm[-2][1]:
            unsettled[0] += 1
        return cm[-1][1], r["duty_pct"], r["area_pct"]

    first = runner({"thi_ps": 100.0, "ph_ps": ph_ps, "cxl_ff": cxl_ff, "v0": vdd / 2})
    seen.append((100.0, first["area_pct"]))
    delays.extend(first["hi_delay_ps"])
    x_c = 100.0 + (50.0 - first["area_pct"]) / 100 * TPER_PS
    for widen in range(3):
        try:
            th, width, pts = bisect_threshold(run, x_c - half_ps, x_c + half_ps, steps)
            break
        except SweepError as exc:
            if not str(exc).startswith("not bracketed") or widen == 2:
                raise
            half_ps *= 3
    last = pts[-1]
    return {"threshold_pct": th, "bracket_pct": width, "unsettled_runs": unsettled[0],
            "area_at_threshold_pct": last[3], "idd_ua": first["idd_ua"], "cin_ff": first["cin_ff"],
            "rise_ps": first["rise_ps"], "fall_ps": first["fall_ps"], "cclk_ff": first["cclk_ff"],
            "hi_delay_max_ps": max(delays) if delays else float("nan"), "points": pts}


def settle(runner, x_th, area_th, near_pct=NEAR_PCT):
    """Settling after steps of STEP_PCT of duty up to the threshold + near_pct and down to the threshold
    - near_pct, made at TSW_NS (where the search's stepper changes the trim, some 0.5 ns after a falling
    edge of clk). x_th, area_th: the source high time (ps) and mean of in (%) at the threshold.
    The averages' difference d = v(a2) - v(r2), as its mean over the period of in before each point, every
    50 ps from the step on, is compared with a run held at the final duty at the same instants; the
    settling time is where |d - d_held| last exceeds TOL_PCT of duty (vdd * TOL_PCT / 100), by log-linear
    interpolation. Also: whether the first decision after the step (the next falling edge, some 2.6 ns
    later) is right, and from when every decision is."""
    vdd = runner.c["vdd"]
    dx_step = STEP_PCT / 100 * TPER_PS
    dx_near = near_pct / 100 * TPER_PS
    out = {}
    for label, sign in (("up", +1), ("down", -1)):
        x_end = x_th + sign * dx_near
        x_start = x_end - sign * dx_step
        area_end = area_th + sign * near_pct
        area_start = area_end - sign * STEP_PCT
        step = runner({"thi_ps": x_start, "thi2_ps": x_end, "tsw_ns": TSW_NS, "v0": vdd * area_start / 100,
                       "tser_ns": TSW_NS}, tstop_ns=SETTLE_RUN_NS)
        held = runner({"thi_ps": x_end, "v0": vdd * area_end / 100, "tser_ns": TSW_NS}, tstop_ns=SETTLE_RUN_NS)
        s_step, s_held = step["dser"], held["dser"]
        if len(s_step) < 20 or len(s_step) != len(s_held) or \
                any(abs(a[0] - b[0]) > 0.5 for a, b in zip(s_step, s_held)):
            raise SweepError(f"settle {label}: the two runs' series differ ({len(s_step)} and {len(s_held)} points)")
        t = [a[0] / 1000 - TSW_NS for a in s_step]
        err_pct = [(a[1] - b[1]) / (vdd * 10) for a, b in zip(s_step, s_held)]   # mV -> % of duty
        ts = settle_time(t, err_pct, TOL_PCT)
        after = [(tf / 1000 - TSW_NS, hi) for tf, hi, _ in step["cmp"] if tf / 1000 > TSW_NS]
        if not after:
            raise SweepError(f"settle {label}: no compare instant after the step")
        want = sign > 0
        first_right = None
        for i in range(len(after) - 1, -1, -1):     # the earliest compare from which every decision is right
            if after[i][1] != want:
                break
            first_right = after[i][0]
        out[label] = {"settle_ns": ts, "first_decision_ns": after[0][0], "first_decision_right": after[0][1] == want,
                      "first_right_decision_ns": first_right, "err_pct": err_pct, "t_ns": t,
                      "decisions": [a[1] for a in after], "held_right": held["cmp"][-1][1] == want}
    return out


def seeds_arg(s):
    m = re.fullmatch(r"(\d+)-(\d+)", s)
    if m:
        a, b = int(m.group(1)), int(m.group(2))
        if b < a:
            raise argparse.ArgumentTypeError(f"bad seed range {s!r}")
        return list(range(a, b + 1))
    try:
        return [int(x) for x in s.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"bad seeds {s!r}") from None


def folder_for(cmd, c, cname, extra=""):
    return ROOT / "build" / "duty_det" / f"{cmd}_{cname}_{int(c['temp'])}c{extra}"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("command", choices=("threshold", "settle", "mismatch"))
    ap.add_argument("--corner", required=True, choices=tuple(CORNERS))
    ap.add_argument("--temp", type=float)
    ap.add_argument("--ph", type=float, default=0.0, help="delay of the 5 GHz source, ps")
    ap.add_argument("--cxl", type=float, default=0.0, help="extra load on in, fF")
    ap.add_argument("--driver", default="kit", choices=tuple(DRIVERS))
    ap.add_argument("--seed", type=int)
    ap.add_argument("--seeds", type=seeds_arg)
    ap.add_argument("--steps", type=int, default=6)
    ap.add_argument("--step-ps", type=float, default=1.0, help="largest time step of each run, ps")
    ap.add_argument("--start", default="op", choices=("op", "uic"),
                    help="mismatch: begin each run at its operating point (op) or from the presets alone (uic)")
    ap.add_argument("--near", type=float, default=NEAR_PCT, help="settle: final distance from the threshold, %% of duty")
    a = ap.parse_args(argv)
    c = corner(a.corner, a.temp)
    tag = f"{a.corner} {c['temp']:g} C"
    try:
        if a.command == "threshold":
            extra = (f"_ph{a.ph:g}_cx{a.cxl:g}_{a.driver}_st{a.step_ps:g}"
                     + (f"_s{a.seed}" if a.seed is not None else ""))
            folder = folder_for("threshold", c, a.corner, extra)
            block = BLOCK
            if a.seed is not None:
                folder.mkdir(parents=True, exist_ok=True)
                block = folder / "duty_det_mm.sp"
                block.write_text(mismatch_block(BLOCK.read_text(), a.seed)[0])
            r = threshold(Runner(folder, c, block, a.driver, a.step_ps), a.ph, a.cxl, a.steps)
            print(f"{tag}: {len(r['points'])} points", file=sys.stderr)
            for k in ("threshold_pct", "bracket_pct", "area_at_threshold_pct", "unsettled_runs", "idd_ua",
                      "cin_ff", "cclk_ff", "rise_ps", "fall_ps", "hi_delay_max_ps"):
                print(f"{k} = {r[k]:.4f}")
        elif a.command == "settle":
            runner = Runner(folder_for("settle", c, a.corner, f"_n{a.near:g}"), c, BLOCK)
            r = threshold(runner, a.ph, a.cxl, a.steps)
            x_one = min(p[0] for p in r["points"] if p[1])     # the final bracket of the source's high time
            x_zero = max(p[0] for p in r["points"] if not p[1] and p[0] < x_one)
            x_th = (x_one + x_zero) / 2
            s = settle(runner, x_th, r["area_at_threshold_pct"], a.near)
            print(f"threshold_pct = {r['threshold_pct']:.4f}")
            print(f"area_at_threshold_pct = {r['area_at_threshold_pct']:.4f}")
            for label, v in s.items():
                print(f"{tag} {label}: t_ns {np.round(v['t_ns'][::4], 2).tolist()} err_pct "
                      f"{np.round(v['err_pct'][::4], 4).tolist()} decisions {[int(d) for d in v['decisions']]}",
                      file=sys.stderr)
                print(f"settle_{label}_ns = {v['settle_ns']:.3f}")
                print(f"first_decision_{label}_ns = {v['first_decision_ns']:.3f}")
                print(f"first_decision_right_{label} = {int(v['first_decision_right'] and v['held_right'])}")
                fr = v["first_right_decision_ns"]
                print(f"first_right_{label}_ns = {fr if fr is not None else float('nan'):.3f}")
        else:
            if not a.seeds:
                raise SweepError("mismatch needs --seeds")

            def one(seed):
                folder = folder_for("mismatch", c, a.corner, f"_s{seed}" + ("_uic" if a.start == "uic" else ""))
                folder.mkdir(parents=True, exist_ok=True)
                block = folder / "duty_det_mm.sp"
                block.write_text(mismatch_block(BLOCK.read_text(), seed)[0])
                r = threshold(Runner(folder, c, block, start=a.start), a.ph, a.cxl, a.steps)
                print(f"{tag} seed {seed}: threshold {r['threshold_pct']:.4f} %", file=sys.stderr)
                return seed, r

            with ThreadPoolExecutor(max_workers=2) as ex:
                res = list(ex.map(one, a.seeds))
            for seed, r in res:
                print(f"threshold_seed{seed}_pct = {r['threshold_pct']:.4f}")
                print(f"area_seed{seed}_pct = {r['area_at_threshold_pct']:.4f}")
            for what, key in (("threshold", "threshold_pct"), ("area", "area_at_threshold_pct")):
                mean, sig, worst = spread([r[key] for _, r in res])
                print(f"{what}_mean_pct = {mean:.4f}")
                print(f"{what}_sigma_pct = {sig:.4f}")
                print(f"{what}_worst_pct = {worst:.4f}")
            print(f"unsettled_runs = {sum(r['unsettled_runs'] for _, r in res)}")
    except (SweepError, RuntimeError) as exc:
        print(f"duty_det_sweep error: {exc}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU: {cpu.ru_utime + cpu.ru_stime:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

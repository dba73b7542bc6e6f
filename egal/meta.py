"""Metastability of a regenerating latch or flop: the fit of its clock-to-q against its input's distance from
the trip point, and the failure rates that follow.

A latch that samples an input dt away from its trip point resolves at

    t_cq(dt) = t0 + tau ln(T0 / dt)          (dt > 0; T0 = 1 ps here, so t0 is the clock-to-q at 1 ps)

tau is its regeneration time constant. fit(dt, tcq) is the least-squares line of t_cq against ln(T0 / dt).
The decks benches/bbpd_meta.sp (the detector) and benches/dff_meta.sp (the kit's falling-edge flop) print
"meta_*" lines that read_log() reads: each history's trip point, its points (dt, t_cq) from 1 ps down to the
smallest dt that still resolves by the deck's deadline, and the first that did not.

window(fits, t) is the width of input times (seconds) that leave the latch unresolved t after its clock, summed
over the fits given (one for each side of the trip point: a side's width is T0 exp(-(t - t0) / tau)).
crossing_density(fits, t) is the rate, per second of output time and per second of input, at which the output's
crossing time passes t: the derivative of the window, sum of (T0 / tau) exp(-(t - t0) / tau).

Failure rates, for an input whose phase error has density p0 (per second of error) at the trip point, sampled
f_ref times a second:
    rate_direct(f_ref, p0, fits, t_avail): the detector read directly by logic that needs it settled t_avail after
        its clock (today's early: t_avail = the detector's budget and the logic's slack on early's paths):
        f_ref p0 window(fits, t_avail)
    rate_captured(f_ref, p0, det_fits, t_sample, ff_fits, t_ff): the detector's output taken by a flop t_sample
        after the detector's clock, the flop needing to resolve within t_ff of its own clock: the detector's
        output crosses within the flop's own window, f_ref p0 crossing_density(det_fits, t_sample)
        window(ff_fits, t_ff). A detector that resolves after the flop samples is no failure: the flop takes
        the previous level cleanly, a stale decision, as at any tie.
Units: seconds and hertz. Every function raises ValueError on a missing, empty, non-finite, garbled or
out-of-range input; none returns 0 or NaN in place of an answer.
"""

import math
import re
from dataclasses import dataclass

import numpy as np

from .measure import _scalar

__all__ = ["Fit", "fit", "read_log", "window", "crossing_density", "rate_direct", "rate_captured", "T0_S",
           "MetaLog", "density_at_zero", "tie_density"]

T0_S = 1e-12      # the fit's reference distance from the trip point (s)

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINES = {
    "meta_trip": re.compile(rf"^meta_trip hist=(\d) trip_ps=({_NUM})\s*$"),
    "meta_point": re.compile(rf"^meta_point hist=(\d) side=([a-z]+) dt_ps=({_NUM}) tcq_ps=({_NUM}) final=([01])\s*$"),
    "meta_unresolved": re.compile(rf"^meta_unresolved hist=(\d) side=([a-z]+) dt_ps=({_NUM})\s*$"),
    "meta_done": re.compile(r"^meta_done\s*$"),
}


@dataclass(frozen=True)
class Fit:
    """t_cq = t0 + tau ln(T0 / dt): t0_s (the clock-to-q at T0), tau_s, the rms residual, the points used and
    the range of dt that they span (s)."""
    t0_s: float
    tau_s: float
    rms_s: float
    n: int
    dt_min_s: float
    dt_max_s: float

    def tcq(self, dt_s):
        """The fitted clock-to-q at dt (s)."""
        dt = _positive("dt_s", dt_s)
        return self.t0_s + self.tau_s * math.log(T0_S / dt)

    def dt_at(self, t_s):
        """The distance from the trip point that resolves at t (s) after the clock, on this side."""
        t = _finite("t_s", t_s)
        return T0_S * math.exp(-(t - self.t0_s) / self.tau_s)


def _finite(name, x):
    """x as a finite float (egal.measure's check: a missing, non-numeric, boolean or infinite value raises)."""
    return _scalar(name, x)


def _positive(name, x):
    v = _finite(name, x)
    if v <= 0:
        raise ValueError(f"{name}: must be > 0, not {x!r}")
    return v


def fit(dt_s, tcq_s, min_points=3):
    """Least-squares fit of t_cq = t0 + tau ln(T0 / dt) to points (dt_s, tcq_s), seconds. Needs min_points
    points or more at distinct dt > 0, finite clock-to-q > 0; a curve that does not grow as dt shrinks (tau <= 0)
    is no regeneration and fails."""
    if dt_s is None or tcq_s is None:
        raise ValueError("fit: dt_s or tcq_s missing (None)")
    try:
        dt = np.asarray(dt_s, dtype=float).ravel()
        tq = np.asarray(tcq_s, dtype=float).ravel()
    except (TypeError, ValueError):
        raise ValueError("fit: dt_s and tcq_s must be numbers") from None
    if dt.size != tq.size:
        raise ValueError(f"fit: {dt.size} distances but {tq.size} clock-to-q values")
    if dt.size < min_points:
        raise ValueError(f"fit: {dt.size} points, at least {min_points} needed")
    if not (np.all(np.isfinite(dt)) and np.all(np.isfinite(tq))):
        raise ValueError("fit: a distance or a clock-to-q is not finite")
    if np.any(dt <= 0) or np.any(tq <= 0):
        raise ValueError("fit: every distance and every clock-to-q must be > 0")
    if np.unique(dt).size != dt.size:
        raise ValueError("fit: two points at the same distance")
    x = np.log(T0_S / dt)
    a = np.vstack([np.ones_like(x), x]).T
    (t0, tau), *_ = np.linalg.lstsq(a, tq, rcond=None)
    if not tau > 0:
        raise ValueError(f"fit: the clock-to-q does not grow as dt shrinks (tau = {tau:.3g} s): no regeneration")
    res = tq - (t0 + tau * x)
    return Fit(float(t0), float(tau), float(np.sqrt(np.mean(res ** 2))), int(dt.size), float(dt.min()),
               float(dt.max()))


@dataclass
class MetaLog:
    """What a meta deck printed: trips {hist: s}; points {(hist, side): [(dt_s, tcq_s, final)]}, tcq_s 0 where the
    output never left its level; unresolved {(hist, side): dt_s}, the first distance that did not resolve."""
    trips: dict
    points: dict
    unresolved: dict

    def moved(self, key):
        """The points of a side at which the output moved: [(dt_s, tcq_s)]."""
        if key not in self.points:
            raise ValueError(f"no points for {key}")
        return [(d, t) for d, t, _ in self.points[key] if t > 0]

    def latest(self, key):
        """The latest settling of the output on a side over its points (s; 0 if it never moved)."""
        return max([t for _, t in self.moved(key)], default=0.0)

    def fit(self, key, dt_max_s=None, min_points=3):
        """The fit of a side's moved points, those at dt <= dt_max_s if given."""
        p = [(d, t) for d, t in self.moved(key) if dt_max_s is None or d <= dt_max_s * (1 + 1e-9)]
        return fit([a for a, _ in p], [b for _, b in p], min_points=min_points)


def read_log(text):
    """Read a meta deck's log (str). Every line that starts with "meta_" must parse; the log must end with
    meta_done, hold a trip point and points for each history it names, and each side's distances must shrink
    from point to point, with no point after that side's unresolved one."""
    if text is None:
        raise ValueError("read_log: missing log (None)")
    if not isinstance(text, str):
        raise ValueError("read_log: the log must be text")
    trips, points, unresolved = {}, {}, {}
    done = False
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s.startswith("meta_"):
            continue
        kind = s.split()[0]
        rx = _LINES.get(kind)
        m = rx.match(s) if rx else None
        if not m:
            raise ValueError(f"read_log: line {n} does not parse: {s!r}")
        if done:
            raise ValueError(f"read_log: line {n} after meta_done: {s!r}")
        if kind == "meta_done":
            done = True
            continue
        h = int(m.group(1))
        if kind == "meta_trip":
            v = float(m.group(2)) * 1e-12
            if h in trips:
                raise ValueError(f"read_log: line {n}: a second trip point for history {h}")
            trips[h] = v
            continue
        key = (h, m.group(2))
        v = float(m.group(3)) * 1e-12
        if not (math.isfinite(v) and v > 0):
            raise ValueError(f"read_log: line {n}: dt must be > 0: {s!r}")
        if key in unresolved:
            raise ValueError(f"read_log: line {n}: a line after {key}'s sweep ended")
        if kind == "meta_point":
            tq = float(m.group(4)) * 1e-12
            if not (math.isfinite(tq) and tq >= 0):
                raise ValueError(f"read_log: line {n}: a clock-to-q must be >= 0: {s!r}")
            points.setdefault(key, []).append((v, tq, int(m.group(5))))
        else:
            unresolved[key] = v
    if not done:
        raise ValueError("read_log: no meta_done line: the deck did not finish")
    if not trips:
        raise ValueError("read_log: no trip point")
    hists = {h for h, _ in points} | {h for h, _ in unresolved}
    for h in hists:
        if h not in trips:
            raise ValueError(f"read_log: history {h} has points but no trip point")
    for h in trips:
        if h not in hists:
            raise ValueError(f"read_log: history {h} has a trip point but no point")
    for key, p in points.items():
        dts = [a for a, _, _ in p]
        if any(b >= a for a, b in zip(dts, dts[1:])):
            raise ValueError(f"read_log: {key}'s distances do not shrink from point to point")
    return MetaLog(trips, points, unresolved)


def _fits(fits, weights=None):
    if fits is None:
        raise ValueError("fits: missing (None)")
    fits = list(fits) if not isinstance(fits, Fit) else [fits]
    if not fits or not all(isinstance(f, Fit) for f in fits):
        raise ValueError("fits: one Fit or more needed")
    if weights is None:
        weights = [1.0] * len(fits)
    weights = [_positive("weight", w) for w in weights]
    if len(weights) != len(fits):
        raise ValueError(f"fits: {len(fits)} fits but {len(weights)} weights")
    return list(zip(fits, weights))


def window(fits, t_s, weights=None):
    """The width of input times (s) left unresolved t_s after the clock, summed over the fits (sides), each
    times its weight (the share of samples to which that side applies; 1 by default)."""
    t = _finite("t_s", t_s)
    return float(sum(w * f.dt_at(t) for f, w in _fits(fits, weights)))


def crossing_density(fits, t_s, weights=None):
    """The output's crossing-time density at t_s after the clock, per second of input: sum of w (T0 / tau)
    exp(-(t - t0) / tau) over the fits (dimensionless)."""
    t = _finite("t_s", t_s)
    return float(sum(w * f.dt_at(t) / f.tau_s for f, w in _fits(fits, weights)))


def rate_direct(f_ref_hz, p0_per_s, fits, t_avail_s, weights=None):
    """Failures a second of a decision read directly by logic that needs it t_avail_s after the clock."""
    f = _positive("f_ref_hz", f_ref_hz)
    p0 = _positive("p0_per_s", p0_per_s)
    return f * p0 * window(fits, t_avail_s, weights)


def rate_captured(f_ref_hz, p0_per_s, det_fits, t_sample_s, ff_fits, t_ff_s, det_weights=None, ff_weights=None):
    """Failures a second with a flop that samples the detector t_sample_s after the detector's clock and must
    itself resolve within t_ff_s of its own clock."""
    f = _positive("f_ref_hz", f_ref_hz)
    p0 = _positive("p0_per_s", p0_per_s)
    return f * p0 * crossing_density(det_fits, t_sample_s, det_weights) * window(ff_fits, t_ff_s, ff_weights)


def density_at_zero(err_s, half_width_s):
    """The density (per second) of samples err_s at 0: the fraction within +-half_width_s, over 2 half_width_s.
    Needs 100 samples or more and at least 10 inside the band (fewer read as no estimate, not as 0)."""
    w = _positive("half_width_s", half_width_s)
    if err_s is None:
        raise ValueError("density_at_zero: err_s missing (None)")
    try:
        e = np.asarray(err_s, dtype=float).ravel()
    except (TypeError, ValueError):
        raise ValueError("density_at_zero: err_s must be numbers") from None
    if e.size < 100:
        raise ValueError(f"density_at_zero: {e.size} samples, at least 100 needed")
    if not np.all(np.isfinite(e)):
        raise ValueError("density_at_zero: a sample is not finite")
    inside = int(np.sum(np.abs(e) < w))
    if inside < 10:
        raise ValueError(f"density_at_zero: only {inside} samples within +-{w:.3g} s: no estimate")
    return inside / (e.size * 2 * w)


def tie_density(corner="slow", osc_jitter_s=0.9e-12, ref_jitter_s=0.285e-12, seeds=(3, 4, 5), n_cycles=20000,
                skip=1000, half_width_s=0.5e-12):
    """The density at the detector's tie (per second of phase error) of the cycle model's held phase error
    (egal.cycle) at a corner's measured tuning table, in lock: preset mode at the code nearest 5 GHz, from
    skip cycles after the tracking gear is reached, each seed's run in lock at its end (else it fails), the
    samples of every seed pooled. err + the plant's detector offset is what the detector compares with its trip
    point; the plant's offset is 0 here. Returns (density, samples, rms of err)."""
    from . import cycle
    tun = cycle.corner_tuning(corner)
    band, code = cycle.preset_for(tun)
    plant = cycle.Plant(tun, osc_jitter_s=osc_jitter_s, ref_jitter_s=ref_jitter_s)
    errs = []
    for seed in seeds:
        tr = cycle.run(plant, n_cycles=n_cycles, seed=seed, mode="preset", preset_band=band,
                       preset_code=int(np.floor(code)), step_s=0.0)
        g3 = np.nonzero(tr.gear == 3)[0]
        if g3.size == 0 or tr.lock.size == 0 or tr.lock[-1] != 1:
            raise ValueError(f"tie_density: seed {seed} did not end in lock in the tracking gear")
        k0 = int(g3[0]) + skip
        if k0 >= tr.err_s.size - 100:
            raise ValueError(f"tie_density: seed {seed} reached the tracking gear too late to sample")
        errs.append(tr.err_s[k0:] + plant.det_offset_s)
    e = np.concatenate(errs)
    return density_at_zero(e, half_width_s), int(e.size), float(np.std(e))


def resolution_floor(points):
    """The smallest distance at which a side's sweep still told its points apart: the first of the last run of
    points whose settling times are equal (the simulation no longer resolves smaller distances there), else the
    last point's distance. points: [(dt_s, tcq_s, final)] in shrinking dt."""
    if not points:
        raise ValueError("resolution_floor: no point")
    k = len(points) - 1
    while k > 0 and points[k - 1][1] == points[k][1] and points[k - 1][2] == points[k][2]:
        k -= 1
    return points[k][0]


def settled_bound(m, t_s):
    """For a log whose every point on every side settled before t_s (s): the sum over the sides of each side's
    resolution floor (resolution_floor), a bound on the width of input times still moving at t_s (the distances
    below a side's floor are not resolved by the simulation; each side counted whole). A side whose latest
    settling is t_s or later, or that ended unresolved, has no such bound: ValueError."""
    t = _finite("t_s", t_s)
    total = 0.0
    for key, pts in m.points.items():
        if key in m.unresolved:
            raise ValueError(f"{key} ended unresolved: no bound from its sweep")
        if m.latest(key) >= t:
            raise ValueError(f"{key} settled at {m.latest(key):.4g} s, not before {t:.4g} s")
        total += resolution_floor(pts)
    if total <= 0:
        raise ValueError("no point in the log")
    return total


def _print_sides(m, name, ranges):
    fits = {}
    for key in sorted(m.points):
        h, side = key
        print(f"{name} history {h} (trip {m.trips[h] * 1e12:+.6f} ps), side {side}:")
        for dt, tq, fin in m.points[key]:
            print(f"    dt {dt * 1e12:g} ps: " + (f"settled {tq * 1e12:.1f} ps" if tq > 0 else "never moved")
                  + f", decision {fin}")
        if key in m.unresolved:
            print(f"    unresolved from dt {m.unresolved[key] * 1e12:g} ps")
        else:
            print(f"    resolved at every dt down to {m.points[key][-1][0] * 1e12:g} ps, the latest at "
                  f"{m.latest(key) * 1e12:.1f} ps; the simulation told points apart down to "
                  f"{resolution_floor(m.points[key]) * 1e12:g} ps")
        lo_hi = ranges.get(f"{h}:{side}")
        if lo_hi is not None:
            pts = [(d, t) for d, t in m.moved(key) if lo_hi[1] * (1 - 1e-9) <= d <= lo_hi[0] * (1 + 1e-9)]
            f = fit([d for d, _ in pts], [t for _, t in pts])
            fits[key] = f
            print(f"    fit over dt {lo_hi[0] * 1e12:g} to {lo_hi[1] * 1e12:g} ps: tau {f.tau_s * 1e12:.1f} ps, t0 "
                  f"{f.t0_s * 1e12:.1f} ps at {T0_S * 1e12:g} ps ({f.n} points, rms residual {f.rms_s * 1e12:.2f} ps)")
    return fits


def _main(argv=None):
    """python3 -m egal.meta BBPD_LOG DFF_LOG --direct-ps T --sample-ps T --ff-ps T --fit H:SIDE=DTMAX:DTMIN ...:
    the two decks' points (benches/bbpd_meta.sp, benches/dff_meta.sp), the fits asked for (--fit, distances in
    ps; each of the flop's sides is always fitted over its every moved point), and the failure rates at the
    cycle model's density at the tie (the slow table; each ring walk of --osc-ps):
      without the capture flop: the logic needs the detector's output settled --direct-ps after the detector's
        clock; every point settled before that, so the window is bounded by the distances that the sweep did not
        reach (settled_bound), each history's sides weighted 1/2 (a previous decision of each kind half the time
        at a tie): a rate bound, f p0 W;
      with it: the flop samples --sample-ps after the detector's clock, where the detector's output moves only
        inside that same bound (sampled later than the latest settling seen), and the flop must itself resolve
        within --ff-ps of its own clock: a failure needs both, bounded by f p0 W (w_ff / T0), w_ff the flop's
        window (its two sides' fits) and T0 = 1 ps the scale of its input's distance from its trip point (an
        output still moving at the sampling instant taken as within T0 of the flop's trip point)."""
    import argparse
    from . import design
    ap = argparse.ArgumentParser(prog="python3 -m egal.meta", description=_main.__doc__)
    ap.add_argument("bbpd_log")
    ap.add_argument("dff_log")
    ap.add_argument("--direct-ps", type=float, required=True)
    ap.add_argument("--sample-ps", type=float, required=True)
    ap.add_argument("--ff-ps", type=float, required=True)
    ap.add_argument("--fit", nargs="*", default=[])
    ap.add_argument("--osc-ps", type=float, nargs="+", default=[0.9, 0.5])
    ap.add_argument("--corner", default="slow")
    a = ap.parse_args(argv)
    ranges = {}
    for item in a.fit:
        try:
            k, v = item.split("=")
            hi, lo = (float(x) * 1e-12 for x in v.split(":"))
        except ValueError:
            raise SystemExit(f"--fit {item!r}: H:SIDE=DTMAX:DTMIN") from None
        ranges[k] = (hi, lo)
    with open(a.bbpd_log) as fh:
        det = read_log(fh.read())
    with open(a.dff_log) as fh:
        ff = read_log(fh.read())
    _print_sides(det, "detector", ranges)
    franges = {}
    for h, sd in ff.points:
        pts = ff.points[(h, sd)]
        moved = [d for d, t in ff.moved((h, sd))]
        floor = resolution_floor(pts)
        if floor != pts[-1][0] and any(d > floor for d, _, _ in pts):
            # the floor's own point opens the run of equal times: it may already be the simulation's limit
            floor = min(d for d, _, _ in pts if d > floor)
        if moved:
            franges[f"{h}:{sd}"] = (max(moved), max(floor, min(moved)))
    ffits = list(_print_sides(ff, "flop", franges).values())
    if not ffits:
        raise SystemExit("the flop's log has no side that moved: no window")
    if len(ffits) == 1:
        ffits = ffits * 2     # one side measured: the other taken as its mirror
    t_dir, t_s, t_ff = a.direct_ps * 1e-12, a.sample_ps * 1e-12, a.ff_ps * 1e-12
    w_det = 0.5 * settled_bound(det, min(t_dir, t_s))
    w_ff = window(ffits, t_ff)
    print(f"detector: every point settled by {max(det.latest(k) for k in det.points) * 1e12:.1f} ps; the width still "
          f"moving at {a.direct_ps:g} ps and at {a.sample_ps:g} ps is below {w_det:.3g} s (weighted by history)")
    print(f"flop: window at {a.ff_ps:g} ps {w_ff:.3g} s (its two sides), {w_ff / T0_S:.3g} of T0")
    for osc in a.osc_ps:
        p0, n, rms = tie_density(a.corner, osc_jitter_s=osc * 1e-12)
        r0 = design.F_REF * p0 * w_det
        r1 = r0 * w_ff / T0_S
        print(f"ring walk {osc:g} ps: p0 {p0 * 1e-12:.4f} /ps ({n} samples, rms err {rms * 1e12:.2f} ps); "
              f"without the flop below {r0:.3g} failures/s (MTBF above {1 / r0:.3g} s); with it below {r1:.3g} "
              f"failures/s (MTBF above {1 / r1:.3g} s, {1 / r1 / 3.156e7:.3g} years)")


if __name__ == "__main__":
    _main()

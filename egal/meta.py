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

__all__ = ["Fit", "fit", "read_log", "window", "crossing_density", "rate_direct", "rate_captured", "T0_S",
           "MetaLog", "density_at_zero", "tie_density"]

T0_S = 1e-12      # the fit's reference distance from the trip point (s)

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINES = {
    "meta_trip": re.compile(rf"^meta_trip hist=(\d) trip_ps=({_NUM})\s*$"),
    "meta_point": re.compile(rf"^meta_point hist=(\d) dt_ps=({_NUM}) tcq_ps=({_NUM})\s*$"),
    "meta_unresolved": re.compile(rf"^meta_unresolved hist=(\d) dt_ps=({_NUM})\s*$"),
    "meta_wrong": re.compile(rf"^meta_wrong hist=(\d) dt_ps=({_NUM})\s*$"),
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
    if x is None:
        raise ValueError(f"{name}: missing (None)")
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number: {x!r}") from None
    if not math.isfinite(v):
        raise ValueError(f"{name}: not finite: {x!r}")
    return v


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
    """What a meta deck printed: trips {hist: s}, points {hist: [(dt_s, tcq_s)]}, unresolved {hist: dt_s},
    wrong {hist: dt_s}."""
    trips: dict
    points: dict
    unresolved: dict
    wrong: dict

    def fit(self, hist, min_points=3):
        if hist not in self.points:
            raise ValueError(f"no points for history {hist}")
        p = self.points[hist]
        return fit([a for a, _ in p], [b for _, b in p], min_points=min_points)


def read_log(text):
    """Read a meta deck's log (str). Every line that starts with "meta_" must parse; the log must end its sweep
    with meta_done, hold a trip point and points for each history it names, and no wrong decision."""
    if text is None:
        raise ValueError("read_log: missing log (None)")
    if not isinstance(text, str):
        raise ValueError("read_log: the log must be text")
    trips, points, unresolved, wrong = {}, {}, {}, {}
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
        v = float(m.group(2)) * 1e-12
        if not math.isfinite(v):
            raise ValueError(f"read_log: line {n}: not finite: {s!r}")
        if kind == "meta_trip":
            if h in trips:
                raise ValueError(f"read_log: line {n}: a second trip point for history {h}")
            trips[h] = v
        elif kind == "meta_point":
            if h in unresolved:
                raise ValueError(f"read_log: line {n}: a point after history {h}'s sweep ended")
            tq = float(m.group(3)) * 1e-12
            if not (math.isfinite(tq) and tq > 0 and v > 0):
                raise ValueError(f"read_log: line {n}: a point needs dt > 0 and a clock-to-q > 0: {s!r}")
            points.setdefault(h, []).append((v, tq))
        elif kind == "meta_unresolved":
            if h in unresolved:
                raise ValueError(f"read_log: line {n}: history {h} ended twice")
            unresolved[h] = v
        else:
            wrong[h] = v
    if not done:
        raise ValueError("read_log: no meta_done line: the deck did not finish")
    if not trips:
        raise ValueError("read_log: no trip point")
    if wrong:
        raise ValueError(f"read_log: a wrong decision (history: dt s) {wrong}")
    for h in trips:
        if h not in points:
            raise ValueError(f"read_log: history {h} has a trip point but no point")
    for h in points:
        if h not in trips:
            raise ValueError(f"read_log: history {h} has points but no trip point")
        dts = [a for a, _ in points[h]]
        if any(b >= a for a, b in zip(dts, dts[1:])):
            raise ValueError(f"read_log: history {h}'s distances do not shrink from point to point")
    return MetaLog(trips, points, unresolved, wrong)


def _fits(fits):
    if fits is None:
        raise ValueError("fits: missing (None)")
    fits = list(fits) if not isinstance(fits, Fit) else [fits]
    if not fits or not all(isinstance(f, Fit) for f in fits):
        raise ValueError("fits: one Fit or more needed")
    return fits


def window(fits, t_s):
    """The width of input times (s) left unresolved t_s after the clock, summed over the fits (sides)."""
    t = _finite("t_s", t_s)
    return float(sum(f.dt_at(t) for f in _fits(fits)))


def crossing_density(fits, t_s):
    """The output's crossing-time density at t_s after the clock, per second of input: sum of (T0 / tau)
    exp(-(t - t0) / tau) over the fits (dimensionless)."""
    t = _finite("t_s", t_s)
    return float(sum(f.dt_at(t) / f.tau_s for f in _fits(fits)))


def rate_direct(f_ref_hz, p0_per_s, fits, t_avail_s):
    """Failures a second of a decision read directly by logic that needs it t_avail_s after the clock."""
    f = _positive("f_ref_hz", f_ref_hz)
    p0 = _positive("p0_per_s", p0_per_s)
    return f * p0 * window(fits, t_avail_s)


def rate_captured(f_ref_hz, p0_per_s, det_fits, t_sample_s, ff_fits, t_ff_s):
    """Failures a second with a flop that samples the detector t_sample_s after the detector's clock and must
    itself resolve within t_ff_s of its own clock."""
    f = _positive("f_ref_hz", f_ref_hz)
    p0 = _positive("p0_per_s", p0_per_s)
    return f * p0 * crossing_density(det_fits, t_sample_s) * window(ff_fits, t_ff_s)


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


def _main(argv=None):
    """python3 -m egal.meta BBPD_LOG DFF_LOG --direct-ps T --sample-ps T --ff-ps T [--osc-ps J ...]: the fits of
    the two decks' logs (benches/bbpd_meta.sp, benches/dff_meta.sp) and the failure rates, without the capture
    flop (the detector read directly, needed settled --direct-ps after its clock) and with it (sampled
    --sample-ps after the detector's clock; the flop needing to resolve within --ff-ps of its own clock), at the
    cycle model's density at the tie at the slow table for each ring walk given (--osc-ps). The detector's
    window counts both sides of its trip point, one from each history's fit (after q = 0 the side where q
    rises, after q = 1 the side where it falls); the flop's, its one fitted side twice."""
    import argparse
    from . import design
    ap = argparse.ArgumentParser(prog="python3 -m egal.meta", description=_main.__doc__)
    ap.add_argument("bbpd_log")
    ap.add_argument("dff_log")
    ap.add_argument("--direct-ps", type=float, required=True)
    ap.add_argument("--sample-ps", type=float, required=True)
    ap.add_argument("--ff-ps", type=float, required=True)
    ap.add_argument("--osc-ps", type=float, nargs="+", default=[0.9, 0.5])
    ap.add_argument("--corner", default="slow")
    a = ap.parse_args(argv)
    with open(a.bbpd_log) as fh:
        det = read_log(fh.read())
    with open(a.dff_log) as fh:
        ff = read_log(fh.read())
    det_fits = [det.fit(h) for h in sorted(det.points)]
    if len(det_fits) != 2:
        raise SystemExit("the detector's log must hold both histories")
    ff_fit = ff.fit(0)
    for name, m, fits in (("detector", det, det_fits), ("flop", ff, [ff_fit])):
        for h, f in zip(sorted(m.points), fits):
            un = m.unresolved.get(h)
            un_txt = f"{un * 1e12:g} ps" if un is not None else "none down to the sweep's end"
            print(f"{name} history {h}: trip {m.trips[h] * 1e12:+.6f} ps; tau {f.tau_s * 1e12:.2f} ps, "
                  f"t0 {f.t0_s * 1e12:.1f} ps at {T0_S * 1e12:g} ps (fit of {f.n} points, {f.dt_max_s * 1e12:g} to "
                  f"{f.dt_min_s * 1e12:g} ps, rms residual {f.rms_s * 1e12:.2f} ps); first unresolved: {un_txt}")
            for dt, tq in m.points[h]:
                print(f"    dt {dt * 1e12:g} ps: t_cq {tq * 1e12:.1f} ps (fit {f.tcq(dt) * 1e12:.1f})")
    t_dir, t_s, t_ff = a.direct_ps * 1e-12, a.sample_ps * 1e-12, a.ff_ps * 1e-12
    w_dir = window(det_fits, t_dir)
    g = crossing_density(det_fits, t_s)
    w_ff = window([ff_fit, ff_fit], t_ff)
    print(f"detector's window at {a.direct_ps:g} ps: {w_dir:.3g} s; its crossing density at {a.sample_ps:g} ps: "
          f"{g:.3g}; flop's window at {a.ff_ps:g} ps: {w_ff:.3g} s")
    for osc in a.osc_ps:
        p0, n, rms = tie_density(a.corner, osc_jitter_s=osc * 1e-12)
        r0 = rate_direct(design.F_REF, p0, det_fits, t_dir)
        r1 = rate_captured(design.F_REF, p0, det_fits, t_s, [ff_fit, ff_fit], t_ff)
        def mtbf(r):
            return "never (rate 0)" if r == 0 else f"{1 / r:.3g} s ({1 / r / 3.156e7:.3g} years)"
        print(f"ring walk {osc:g} ps: p0 {p0 * 1e-12:.4f} /ps ({n} samples, rms err {rms * 1e12:.2f} ps); "
              f"without the flop {r0:.3g} failures/s, MTBF {mtbf(r0)}; with it {r1:.3g} failures/s, MTBF {mtbf(r1)}")


if __name__ == "__main__":
    _main()

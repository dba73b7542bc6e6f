"""Waveform measurements for the EGAL benches.

Units: times in seconds, frequencies in hertz, voltages in volts, currents in
amperes, power in watts. Every function raises ValueError with a clear
message on a missing, empty, non-finite, mismatched or garbled input; none
returns 0 or NaN in place of an answer.
"""

import math

import numpy as np

__all__ = [
    "edge_times",
    "frequency",
    "duty_cycle",
    "phase_error",
    "peak_to_peak",
    "mean_power",
    "band_overlap_pct",
    "settle_time",
    "settle_cycles",
    "settled",
    "agreement_cycles",
    "step_agreement",
    "AGREE_SPAN",
]

AGREE_SPAN = 3   # step_agreement compares the records over this many transistor settling times

# Relative tolerance on window limits: wrdata prints 9 significant digits,
# so a window end given as the stop time may differ from the last sample by
# a few parts in 1e9 of the time value.
_WINDOW_RTOL = 1e-8


def _vector(name, x, min_len=1):
    """Return x as a finite 1-D float array of at least min_len samples."""
    if x is None:
        raise ValueError(f"{name}: missing (None)")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not numeric ({exc})") from None
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size == 0:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(a)):
        bad = int(np.flatnonzero(~np.isfinite(a))[0])
        raise ValueError(f"{name}: non-finite value at index {bad}")
    if a.size < min_len:
        raise ValueError(f"{name}: needs at least {min_len} values, got {a.size}")
    return a


def _scalar(name, x):
    """Return x as a finite float."""
    if x is None:
        raise ValueError(f"{name}: missing (None)")
    if isinstance(x, (bool, np.bool_)):
        raise ValueError(f"{name}: expected a number, got a bool")
    try:
        f = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({x!r})") from None
    if not math.isfinite(f):
        raise ValueError(f"{name}: not finite ({f})")
    return f


def _increasing(name, a):
    """Raise unless a is strictly increasing."""
    if a.size > 1 and not np.all(np.diff(a) > 0):
        bad = int(np.flatnonzero(np.diff(a) <= 0)[0])
        raise ValueError(
            f"{name}: not strictly increasing at index {bad + 1} "
            f"({a[bad]!r} then {a[bad + 1]!r})"
        )


def _wave(t, x, xname):
    """Validate a waveform: t strictly increasing, same length as x, >= 2 samples."""
    t = _vector("t", t, min_len=2)
    x = _vector(xname, x, min_len=2)
    if t.size != x.size:
        raise ValueError(f"t and {xname} differ in length ({t.size} and {x.size})")
    _increasing("t", t)
    return t, x


def _window(t, t_from, t_to):
    """Validate a window [t_from, t_to] lying inside the data t[0]..t[-1]."""
    t_from = _scalar("t_from", t_from)
    t_to = _scalar("t_to", t_to)
    if not t_to > t_from:
        raise ValueError(f"window is empty or reversed: t_from={t_from!r}, t_to={t_to!r}")
    tol = _WINDOW_RTOL * max(abs(t[0]), abs(t[-1]))
    if t_from < t[0] - tol or t_to > t[-1] + tol:
        raise ValueError(
            f"window [{t_from!r}, {t_to!r}] s lies outside the data [{t[0]!r}, {t[-1]!r}] s"
        )
    return max(t_from, t[0]), min(t_to, t[-1])


def edge_times(t, v, level, edge="rise"):
    """Times at which v crosses level in one direction, linearly interpolated.

    t: sample times (s), strictly increasing; v: samples (any unit, e.g. V),
    same length; level: threshold in the unit of v; edge: "rise" (v goes from
    below level to level or above) or "fall" (from above level to level or
    below). Returns a 1-D array of crossing times (s), possibly empty when v
    never crosses level that way.
    """
    t, v = _wave(t, v, "v")
    level = _scalar("level", level)
    if edge == "rise":
        k = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif edge == "fall":
        k = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise ValueError(f'edge must be "rise" or "fall", got {edge!r}')
    frac = (level - v[k]) / (v[k + 1] - v[k])
    return t[k] + frac * (t[k + 1] - t[k])


def frequency(edges, skip=0):
    """Mean frequency (Hz) of a train of same-direction edge times (s).

    The first `skip` edges are dropped (start-up); at least 2 edges must
    remain. The result is (n - 1) / (last - first), the inverse of the mean
    period.
    """
    e = _vector("edges", edges)
    _increasing("edges", e)
    if isinstance(skip, (bool, np.bool_)) or not isinstance(skip, (int, np.integer)):
        raise ValueError(f"skip must be a whole number, got {skip!r}")
    if skip < 0:
        raise ValueError(f"skip must be >= 0, got {skip}")
    e = e[skip:]
    if e.size < 2:
        raise ValueError(
            f"frequency needs >= 2 edges after skipping {skip}, got {e.size}"
        )
    return (e.size - 1) / (e[-1] - e[0])


def duty_cycle(t, v, level, t_from, t_to):
    """Duty cycle of a clock over the complete periods inside [t_from, t_to] (s).

    t: sample times (s), strictly increasing; v: samples; level: the threshold (unit of v, e.g. vdd/2).
    A period runs from a rising crossing of level to the next, both inside the window, and must hold
    exactly one falling crossing; its high time is that falling crossing less the rising one. Returns
    (duty, n): duty = the sum of the high times over the sum of the periods (a fraction, 0.5 for a
    symmetric clock), n = the periods counted. Raises when the window holds fewer than 2 complete
    periods, a period holds no falling crossing or more than one, or a period lies more than 25% from
    the median period (a glitch or a missing edge).
    """
    t, v = _wave(t, v, "v")
    lo, hi = _window(t, t_from, t_to)
    rise = edge_times(t, v, level, "rise")
    fall = edge_times(t, v, level, "fall")
    rise = rise[(rise >= lo) & (rise <= hi)]
    if rise.size < 3:
        raise ValueError(f"duty_cycle: {max(rise.size - 1, 0)} complete period(s) in [{lo!r}, {hi!r}] s, needs >= 2")
    high = np.empty(rise.size - 1)
    for k in range(rise.size - 1):
        f = fall[(fall > rise[k]) & (fall < rise[k + 1])]
        if f.size != 1:
            raise ValueError(f"duty_cycle: the period from {rise[k]!r} s holds {f.size} falling crossings, not one")
        high[k] = f[0] - rise[k]
    periods = np.diff(rise)
    med = float(np.median(periods))
    odd = np.flatnonzero(np.abs(periods - med) > 0.25 * med)
    if odd.size:
        k = int(odd[0])
        raise ValueError(f"duty_cycle: the period from {rise[k]!r} s is {periods[k]!r} s against a median of {med!r} s")
    return float(high.sum() / periods.sum()), int(periods.size)


def phase_error(ref_edges, fb_edges):
    """Phase error of a feedback edge train against a reference train.

    ref_edges, fb_edges: edge times (s), each strictly increasing, the same
    direction. The reference period T is the mean period of ref_edges (needs
    >= 2 edges). For each reference edge the nearest feedback edge is taken
    when it lies strictly within T/2 of it (either side); error = fb - ref (s),
    positive when the feedback lags. Returns (ref_times, errors), two 1-D
    arrays of the same length; raises when no reference edge has a feedback
    edge within T/2.
    """
    ref = _vector("ref_edges", ref_edges, min_len=2)
    fb = _vector("fb_edges", fb_edges)
    _increasing("ref_edges", ref)
    _increasing("fb_edges", fb)
    half = 0.5 * (ref[-1] - ref[0]) / (ref.size - 1)
    j = np.searchsorted(fb, ref)  # fb[j-1] < ref <= fb[j]
    after = fb[np.minimum(j, fb.size - 1)] - ref
    before = fb[np.maximum(j - 1, 0)] - ref
    after = np.where(j < fb.size, after, np.inf)
    before = np.where(j > 0, before, -np.inf)
    err = np.where(after <= -before, after, before)  # nearest; tie -> the later edge
    keep = np.abs(err) < half
    if not np.any(keep):
        raise ValueError(
            f"no feedback edge lies within half a reference period ({half!r} s) "
            "of any reference edge"
        )
    return ref[keep], err[keep]


def peak_to_peak(t, x, t_from, t_to):
    """Peak-to-peak value max(x) - min(x) over the samples with t_from <= t <= t_to.

    t: sample times (s), strictly increasing; x: samples (unit of x). The
    window must lie inside the data and hold at least 2 samples. Returns the
    value in the unit of x.
    """
    t, x = _wave(t, x, "x")
    lo, hi = _window(t, t_from, t_to)
    inside = (t >= lo) & (t <= hi)
    n = int(np.count_nonzero(inside))
    if n < 2:
        raise ValueError(f"window [{t_from!r}, {t_to!r}] s holds {n} sample(s), needs >= 2")
    xs = x[inside]
    return float(xs.max() - xs.min())


def mean_power(t, i, vdd, t_from, t_to):
    """Mean power (W) drawn from a supply over the window [t_from, t_to] (s).

    i: the ngspice branch current of the supply source (A), negative while
    the source delivers power; vdd: the supply voltage (V, > 0). The current
    is averaged in time by the trapezoidal rule, with the window ends
    interpolated linearly, and power = -vdd * mean(i). The window must lie
    inside the data.
    """
    t, i = _wave(t, i, "i")
    vdd = _scalar("vdd", vdd)
    if not vdd > 0:
        raise ValueError(f"vdd must be > 0 V, got {vdd!r}")
    lo, hi = _window(t, t_from, t_to)
    inner = (t > lo) & (t < hi)
    tw = np.concatenate(([lo], t[inner], [hi]))
    iw = np.concatenate(([np.interp(lo, t, i)], i[inner], [np.interp(hi, t, i)]))
    area = float(np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)))
    return -vdd * area / (hi - lo)


def band_overlap_pct(bands):
    """Smallest overlap (%) between adjacent frequency bands.

    bands: a sequence of (f_min, f_max) pairs (Hz), one per band, in any
    order, each with f_max > f_min; at least 2 bands. The bands are sorted by
    f_min; for each adjacent pair (lower, upper) the overlap is
    (lower.f_max - upper.f_min) / (lower.f_max - lower.f_min) * 100.
    Returns the smallest over all pairs, negative when there is a gap.
    """
    if bands is None:
        raise ValueError("bands: missing (None)")
    try:
        b = np.asarray(bands, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"bands: not a list of (f_min, f_max) number pairs ({exc})") from None
    if b.ndim != 2 or b.shape[1] != 2:
        raise ValueError(f"bands: expected a list of (f_min, f_max) pairs, got shape {b.shape}")
    if b.shape[0] < 2:
        raise ValueError(f"bands: needs >= 2 bands, got {b.shape[0]}")
    if not np.all(np.isfinite(b)):
        bad = int(np.flatnonzero(~np.all(np.isfinite(b), axis=1))[0])
        raise ValueError(f"bands: non-finite value in band {bad}")
    if not np.all(b[:, 1] > b[:, 0]):
        bad = int(np.flatnonzero(b[:, 1] <= b[:, 0])[0])
        raise ValueError(f"bands: band {bad} has f_max <= f_min ({b[bad, 0]!r}, {b[bad, 1]!r})")
    b = b[np.argsort(b[:, 0], kind="stable")]
    lower, upper = b[:-1], b[1:]
    pct = (lower[:, 1] - upper[:, 0]) / (lower[:, 1] - lower[:, 0]) * 100.0
    return float(pct.min())


def settle_time(t, e, step, final_mean, frac=0.2):
    """First time (s) after which |e - final_mean| stays within frac * |step|.

    t: sample times (s), strictly increasing; e: the settling quantity (any
    unit); step: the size of the step that was applied (unit of e, non-zero);
    final_mean: the settled value (unit of e); frac: the band as a fraction of
    |step| (> 0). The time is interpolated linearly where e enters the band
    for the last time; t[0] when e is inside the band from the start. Raises
    when the last sample is outside the band (not settled within the data).
    """
    t, e = _wave(t, e, "e")
    step = _scalar("step", step)
    final_mean = _scalar("final_mean", final_mean)
    frac = _scalar("frac", frac)
    if step == 0:
        raise ValueError("step must be non-zero")
    if not frac > 0:
        raise ValueError(f"frac must be > 0, got {frac!r}")
    tol = frac * abs(step)
    dev = e - final_mean
    out = np.flatnonzero(np.abs(dev) > tol)
    if out.size == 0:
        return float(t[0])
    k = int(out[-1])
    if k == t.size - 1:
        raise ValueError(
            f"not settled: the last sample (t={t[-1]!r} s) is outside "
            f"final_mean +/- {tol!r}"
        )
    bound = math.copysign(tol, dev[k])
    f = (dev[k] - bound) / (dev[k] - dev[k + 1])
    return float(t[k] + f * (t[k + 1] - t[k]))


def _settle_inputs(err, step, n_final, frac):
    e = _vector("err", err)
    step = _scalar("step", step)
    frac = _scalar("frac", frac)
    if step == 0:
        raise ValueError("step must be non-zero")
    if not frac > 0:
        raise ValueError(f"frac must be > 0, got {frac!r}")
    if isinstance(n_final, (bool, np.bool_)) or not isinstance(n_final, (int, np.integer)):
        raise ValueError(f"n_final must be a whole number, got {n_final!r}")
    if not 1 <= n_final <= e.size:
        raise ValueError(f"n_final must lie in 1..{e.size}, got {n_final}")
    final = float(np.mean(e[-n_final:]))
    return np.flatnonzero(np.abs(e - final) > frac * abs(step)), e.size


def settled(err, step, n_final, frac=0.2):
    """True when the last value of a per-cycle phase error lies within frac * |step| of its final mean
    (the mean of the last n_final values): settle_cycles can then count its settling. False when it
    lies outside (not settled within the data). Raises on a bad input, as settle_cycles does."""
    out, n = _settle_inputs(err, step, n_final, frac)
    return not (out.size and out[-1] == n - 1)


def settle_cycles(err, step, n_final, frac=0.2):
    """Reference cycles until a per-cycle phase error stays within frac * |step| of its final mean.

    err: the phase error at each reference cycle (any unit; cycle 0 is the first cycle of the
    response); step: the step that was applied (unit of err, non-zero); n_final: the final mean is
    the mean of the last n_final values (>= 1, at most len(err)); frac: the band as a fraction of
    |step| (> 0; the specification's settling uses 0.2). Returns the index of the first cycle from
    which every later value lies inside the band (0 when all do). Raises when the last value lies
    outside the band (not settled within the data).
    """
    out, n = _settle_inputs(err, step, n_final, frac)
    if out.size == 0:
        return 0
    if out[-1] == n - 1:
        raise ValueError("not settled: the last cycle lies outside the final mean +/- frac * |step|")
    return int(out[-1]) + 1


def agreement_cycles(err_tr, step, n_final, frac=0.2):
    """Cycles of record, from the cycle of the step, that step_agreement needs of each of its two
    records: AGREE_SPAN times the transistors' settling (settle_cycles of err_tr). A staged run asks
    for this many before it stops (egal.loopbench.next_halt). Raises as settle_cycles does (not
    settled within the data, a bad input) and when err_tr is settled from cycle 0 (no response)."""
    s_t = settle_cycles(err_tr, step, n_final, frac)
    if s_t == 0:
        raise ValueError("the transistors' record is settled from cycle 0: no step response to compare")
    return AGREE_SPAN * s_t


def step_agreement(err_model, err_tr, step, n_final, frac=0.2):
    """The model's phase-step response against the transistors' (the specification's agree_* figures).

    err_model, err_tr: phase error a reference cycle (same unit), cycle 0 of each being the cycle of
    the step (the first decision the logic acts on), from the same preset; step: the transistor run's
    step (unit of the errors, non-zero); n_final: cycles at the end of each record whose mean is its
    final value (settle_cycles). settle = cycles until the error stays within frac * |step| of its
    final mean, each record against its own final mean. Returns a dict:
      settle_model, settle_tr     cycles
      agree_settle_pct            |settle_model - settle_tr| / settle_tr * 100
      agree_rms_pct               rms of (err_model - err_tr) over the first AGREE_SPAN * settle_tr
                                  cycles (agreement_cycles), over |step|, * 100
    Raises when the transistors' record settles at cycle 0 (no response to compare), when either
    record is shorter than agreement_cycles, when either is not settled within its data, or on any
    bad input.
    """
    m = _vector("err_model", err_model)
    t = _vector("err_tr", err_tr)
    step = _scalar("step", step)
    s_m = settle_cycles(m, step, n_final, frac)
    s_t = settle_cycles(t, step, n_final, frac)
    n = agreement_cycles(t, step, n_final, frac)
    if m.size < n or t.size < n:
        raise ValueError(f"records of {m.size} (model) and {t.size} (transistors) cycles; "
                         f"{AGREE_SPAN} transistor settling times need {n}")
    d = m[:n] - t[:n]
    return {
        "settle_model": s_m,
        "settle_tr": s_t,
        "agree_settle_pct": abs(s_m - s_t) / s_t * 100.0,
        "agree_rms_pct": float(np.sqrt(np.mean(d * d))) / abs(step) * 100.0,
    }

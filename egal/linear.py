"""The linearised bang-bang loop of EGAL in the z-domain at the reference rate.

Variables are times (s): x is the excess time of a feedback edge, r that of a reference edge, and
the phase error at the detector's pins is e = x - r (positive: the feedback lags). Everything is
sampled once a reference cycle, T = 1 / F_REF, and the transfers are evaluated on the unit circle,
z = exp(j 2 pi f T), 0 < f < F_REF / 2 (the hold of the DAC code within a cycle and the aliasing of
the oscillator's noise above F_REF / 2 are left out of the transfers; see egal.noise for how the
sampled error is summed).

Detector. A bang-bang detector gives d = sign(e + n). For a Gaussian total phase error of rms
sigma its mean output is linear near e = 0 with the gain

    K_bb = sqrt(2 / pi) / sigma                                    (decisions per second of error)

Filter (rtl/pi_filter.sv, gains kp and ki in DAC codes a decision; the integrator adds the decision
of the same edge):

    D(z) = kp + ki / (1 - z^-1)                                    (codes per decision)

Oscillator and divider. One DAC code held for one reference cycle moves the feedback edge by

    g = K_dac * T / f0        f0 = N * F_REF                       (seconds per code per cycle)

(K_dac in Hz a code); a larger code gives a higher frequency and an earlier feedback edge, so
x[n+1] = x[n] - g * c[n]. The code of edge n is applied `latency` reference cycles after the
decision that sets it (latency = 1: the logic registers the detector's output at the next edge):

    P(z) = g * z^-(1 + latency) / (1 - z^-1)                       (seconds per code)

Loop gain, jitter transfer (reference to feedback and output time) and error/noise transfer:

    L(z) = K_bb * D(z) * P(z)
    H(z) = L / (1 + L)                 low-pass, H(1) = 1
    E(z) = 1 / (1 + L)                 high-pass: the oscillator's own noise at the output,
                                       and the phase error for a reference or oscillator input

The figures of the specification: bandwidth_hz is the -3 dB frequency of |H|, peaking_db the
maximum of 20 log10 |H|, both with K_bb at the rms phase error that the model predicts
(solve_sigma: noise -> sigma -> K_bb -> transfers -> noise, to a fixed point).

Limit cycle (noiseless; closed form for the record and for tests, see limit_cycle_rms): a
proportional step s = kp * g with `latency` cycles of latency gives a triangle of
2 * (2 * latency + 1) cycles and (2 * latency + 1) * s peak to peak, whose rms about its mean is
s * sqrt(((2 latency + 1)^2 + 2) / 12); the first-order delta-sigma dither of the code's fraction
adds a white phase error of rms g / sqrt(12) (the dither's error e_q, uniform over one code, is
shaped by (1 - z^-1) and integrated by the oscillator back to g * e_q).
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from . import design

__all__ = [
    "Loop",
    "kbb_gaussian",
    "open_loop",
    "jitter_transfer",
    "noise_transfer",
    "bandwidth_hz",
    "peaking_db",
    "limit_cycle_rms",
    "solve_sigma",
    "simulate",
]


def _positive(name, x):
    if x is None or isinstance(x, (bool, np.bool_)):
        raise ValueError(f"{name}: missing or not a number ({x!r})")
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({x!r})") from None
    if not math.isfinite(v) or v <= 0:
        raise ValueError(f"{name}: must be a finite number > 0, got {x!r}")
    return v


def _nonneg(name, x):
    if x is None or isinstance(x, (bool, np.bool_)):
        raise ValueError(f"{name}: missing or not a number ({x!r})")
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({x!r})") from None
    if not math.isfinite(v) or v < 0:
        raise ValueError(f"{name}: must be a finite number >= 0, got {x!r}")
    return v


@dataclass(frozen=True)
class Loop:
    """One gear of the loop: kp, ki in DAC codes a decision, kdac_hz in Hz a code.

    f_ref (Hz) and n_div default to egal.design; latency is the number of reference cycles
    between the decision and the code that it sets (1 for EGAL's logic).
    """

    kp: float
    ki: float
    kdac_hz: float
    latency: int = 1
    f_ref: float = design.F_REF
    n_div: int = design.N_DIV

    def __post_init__(self):
        _nonneg("kp", self.kp)
        _nonneg("ki", self.ki)
        if float(self.kp) == 0 and float(self.ki) == 0:
            raise ValueError("kp and ki are both 0: the loop is open")
        _positive("kdac_hz", self.kdac_hz)
        _positive("f_ref", self.f_ref)
        if isinstance(self.latency, bool) or not isinstance(self.latency, (int, np.integer)) or self.latency < 0:
            raise ValueError(f"latency must be a whole number >= 0, got {self.latency!r}")
        if isinstance(self.n_div, bool) or not isinstance(self.n_div, (int, np.integer)) or self.n_div < 1:
            raise ValueError(f"n_div must be a whole number >= 1, got {self.n_div!r}")

    @property
    def t_ref(self):
        """Reference period T (s)."""
        return 1.0 / self.f_ref

    @property
    def f0(self):
        """Output frequency N * F_REF (Hz)."""
        return self.n_div * self.f_ref

    @property
    def g_s(self):
        """Feedback-edge move (s) of one DAC code held one reference cycle: K_dac * T / f0."""
        return self.kdac_hz * self.t_ref / self.f0


def kbb_gaussian(sigma_s):
    """Gain of a bang-bang detector (decisions per second) for a Gaussian error of rms sigma_s (s):
    K_bb = sqrt(2 / pi) / sigma."""
    return math.sqrt(2.0 / math.pi) / _positive("sigma_s", sigma_s)


def _freqs(loop, f):
    f = np.asarray(f, dtype=float)
    if f.size == 0:
        raise ValueError("f: empty")
    if not np.all(np.isfinite(f)):
        raise ValueError("f: non-finite frequency")
    if np.any(f <= 0) or np.any(f >= loop.f_ref / 2):
        raise ValueError(f"f must lie in (0, F_REF/2) = (0, {loop.f_ref / 2:.6g}) Hz")
    return f


def open_loop(loop, kbb, f):
    """L(exp(j 2 pi f T)) = K_bb * D * P at the frequencies f (Hz), complex."""
    f = _freqs(loop, f)
    kbb = _positive("kbb", kbb)
    zi = np.exp(-2j * np.pi * f * loop.t_ref)          # z^-1
    d = loop.kp + loop.ki / (1.0 - zi)
    p = loop.g_s * zi ** (1 + loop.latency) / (1.0 - zi)
    return kbb * d * p


def jitter_transfer(loop, kbb, f):
    """H = L / (1 + L): reference time to feedback (and output) time, complex."""
    lg = open_loop(loop, kbb, f)
    return lg / (1.0 + lg)


def noise_transfer(loop, kbb, f):
    """E = 1 / (1 + L): the oscillator's own phase to the output, and any input to the phase error."""
    return 1.0 / (1.0 + open_loop(loop, kbb, f))


def _grid(loop, n=4000):
    # log grid from 1e-6 F_REF to just below Nyquist
    return np.geomspace(loop.f_ref * 1e-6, loop.f_ref * 0.4999, n)


def bandwidth_hz(loop, kbb):
    """The -3 dB frequency (Hz) of |H|: the lowest f at which |H| falls to 1/sqrt(2) after its
    last rise above it. Raises when |H| never falls below 1/sqrt(2) below F_REF / 2."""
    f = _grid(loop)
    mag = np.abs(jitter_transfer(loop, kbb, f))
    level = 1.0 / math.sqrt(2.0)
    below = np.flatnonzero((mag[:-1] >= level) & (mag[1:] < level))
    if below.size == 0:
        raise ValueError("|H| does not fall below -3 dB below F_REF/2: no bandwidth")
    k = int(below[0])

    def gap(x):
        return abs(jitter_transfer(loop, kbb, np.array([x]))[0]) - level

    return float(optimize.brentq(gap, f[k], f[k + 1], xtol=1e-6 * f[k]))


def peaking_db(loop, kbb):
    """The largest 20 log10 |H| (dB) over (0, F_REF / 2); 0 dB for a loop with no peak above 1."""
    f = _grid(loop)
    mag = np.abs(jitter_transfer(loop, kbb, f))
    k = int(np.argmax(mag))
    if 0 < k < f.size - 1:
        res = optimize.minimize_scalar(
            lambda lf: -abs(jitter_transfer(loop, kbb, np.array([math.exp(lf)]))[0]),
            bounds=(math.log(f[k - 1]), math.log(f[k + 1])), method="bounded",
            options={"xatol": 1e-9})
        peak = max(mag[k], -res.fun)
    else:
        peak = mag[k]
    return float(max(20.0 * math.log10(peak), 0.0))


def limit_cycle_rms(loop, dither=True):
    """Closed form of the noiseless limit cycle's rms phase error (s) about its mean.

    Proportional part: s * sqrt(((2 * latency + 1)^2 + 2) / 12), s = kp * g; with dither, the
    delta-sigma's white g / sqrt(12) is added in power (see the module's docstring).
    """
    s = loop.kp * loop.g_s
    m = 2 * loop.latency + 1
    var = s * s * (m * m + 2) / 12.0
    if dither:
        var += loop.g_s ** 2 / 12.0
    return math.sqrt(var)


def solve_sigma(loop, error_variance, sigma_lc_s, lo_s=1e-15, hi_s=1e-9):
    """The self-consistent rms phase error sigma (s) at the detector.

    error_variance(kbb) -> variance (s^2) of the phase error from the random sources with the
    detector linearised at kbb; sigma_lc_s: the limit cycle's rms (s), added in power. Solves
    sigma = sqrt(error_variance(K_bb(sigma)) + sigma_lc^2) by bracketing in log(sigma) between
    lo_s and hi_s. Returns (sigma_s, kbb). Raises when no fixed point lies in the bracket or the
    variance is not a finite number >= 0.
    """
    sigma_lc_s = _nonneg("sigma_lc_s", sigma_lc_s)
    if not callable(error_variance):
        raise ValueError("error_variance must be a function of kbb")

    def total(sigma):
        var = error_variance(kbb_gaussian(sigma))
        var = float(var)
        if not math.isfinite(var) or var < 0:
            raise ValueError(f"error_variance returned {var!r}")
        return math.sqrt(var + sigma_lc_s ** 2)

    def gap(ls):
        s = math.exp(ls)
        return math.log(total(s)) - ls

    a, b = math.log(lo_s), math.log(hi_s)
    ga, gb = gap(a), gap(b)
    if not (ga > 0 > gb):
        raise ValueError(f"no fixed point of sigma between {lo_s:g} and {hi_s:g} s "
                         f"(gap {ga:.3g} at the low end, {gb:.3g} at the high end)")
    ls = optimize.brentq(gap, a, b, xtol=1e-10)
    sigma = math.exp(ls)
    return sigma, kbb_gaussian(sigma)


def simulate(loop, e0_s, n_cycles, kbb=None):
    """Time-domain run of the loop from an initial phase error e0_s (s), reference still.

    With kbb=None the detector is the bang-bang sign (d = +1 when e > 0, that is when the feedback
    lags, else -1); with a kbb it is linear (d = kbb * e). Returns (err_s, code): the phase error
    at each edge and the code offset (codes) that the filter holds after each edge. The code goes
    up when the feedback lags, and a higher code moves the next feedback edges earlier.
    """
    e0_s = float(e0_s)
    if not math.isfinite(e0_s):
        raise ValueError("e0_s: not finite")
    if isinstance(n_cycles, bool) or not isinstance(n_cycles, (int, np.integer)) or n_cycles < 1:
        raise ValueError(f"n_cycles must be a whole number >= 1, got {n_cycles!r}")
    err = np.zeros(n_cycles)
    code = np.zeros(n_cycles)
    integ = 0.0
    pending = [0.0] * loop.latency           # codes set but not acting yet, oldest first
    e = e0_s
    for n in range(n_cycles):
        err[n] = e
        d = (1.0 if e > 0 else -1.0) if kbb is None else _positive("kbb", kbb) * e
        integ += loop.ki * d
        c = integ + loop.kp * d
        code[n] = c
        pending.append(c)
        acting = pending.pop(0)
        e = e - loop.g_s * acting
    return err, code

"""Tests of egal.linear against closed forms."""

import math

import numpy as np
import pytest

from egal import linear

F_REF = 312.5e6
T = 1.0 / F_REF


def test_kbb_of_a_gaussian_closed_form_and_monte_carlo():
    assert linear.kbb_gaussian(1e-12) == pytest.approx(math.sqrt(2 / math.pi) * 1e12, rel=1e-12)
    assert linear.kbb_gaussian(2e-12) == pytest.approx(0.5 * linear.kbb_gaussian(1e-12), rel=1e-12)
    # the mean of sign(e + n), n ~ N(0, sigma), near e = 0 has the slope sqrt(2/pi)/sigma
    rng = np.random.default_rng(7)
    sigma, e = 3e-12, 0.2e-12
    n = rng.normal(0.0, sigma, 2_000_000)
    slope = (np.mean(np.sign(e + n)) - np.mean(np.sign(-e + n))) / (2 * e)
    assert slope == pytest.approx(linear.kbb_gaussian(sigma), rel=0.03)


def _loop_with_a(a, kp=1.0, ki=0.0, latency=0):
    """A loop whose K_bb * kp * g equals a at K_bb = 1 / g (so kbb = 1 / g_s)."""
    return linear.Loop(kp=kp * a, ki=ki, kdac_hz=7.3e6, latency=latency)


def test_proportional_loop_first_order_bandwidth():
    # latency 0, ki = 0: H = a z^-1 / (1 - (1 - a) z^-1); |H|^2 = 1/2 at
    # cos(wT) = (1 + b^2 - 2 a^2) / (2 b), b = 1 - a; about a / (2 pi T) for small a
    for a in (0.05, 0.02):
        lp = _loop_with_a(a)
        kbb = 1.0 / lp.g_s
        b = 1 - a
        exact = math.acos((1 + b * b - 2 * a * a) / (2 * b)) / (2 * math.pi * T)
        bw = linear.bandwidth_hz(lp, kbb)
        assert bw == pytest.approx(exact, rel=1e-4)
        assert bw == pytest.approx(a / (2 * math.pi * T), rel=0.03)
        assert linear.peaking_db(lp, kbb) == pytest.approx(0.0, abs=1e-6)
    # 2.5517 MHz at a = 0.05 (the exact form above, typed in): a factor of 2 in the gain would
    # give about twice that
    assert linear.bandwidth_hz(_loop_with_a(0.05), 1 / _loop_with_a(0.05).g_s) == pytest.approx(2.5517e6, rel=2e-3)


@pytest.mark.parametrize("zeta, x3db, peak_db", [
    # type-II loop H(s) = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2):
    # w3dB / wn = sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)); peak at
    # x^2 = (sqrt(1 + 8 zeta^2) - 1) / (4 zeta^2), |H|^2 = (1 + 4 zeta^2 x^2) / ((1 - x^2)^2 + 4 zeta^2 x^2)
    (1 / math.sqrt(2), 2.0582, 2.0899),
    (1.0, 2.4823, 1.2494),
    (2.0, 4.2416, 0.3999),
])
def test_second_order_type_ii_bandwidth_and_peaking(zeta, x3db, peak_db):
    # continuous equivalent of the z-domain loop for wn T << 1 (latency 0):
    #   wn^2 = a ki / T^2, 2 zeta wn = a kp / T with a = K_bb g = 1 here
    fn = 0.1e6
    wnt = 2 * math.pi * fn * T
    ki = wnt ** 2
    kp = 2 * zeta * wnt
    lp = linear.Loop(kp=kp, ki=ki, kdac_hz=7.3e6, latency=0)
    kbb = 1.0 / lp.g_s
    assert linear.bandwidth_hz(lp, kbb) == pytest.approx(x3db * fn, rel=0.01)
    assert linear.peaking_db(lp, kbb) == pytest.approx(peak_db, abs=0.02)


def test_latency_adds_peaking():
    lp0 = linear.Loop(kp=0.1, ki=0.0, kdac_hz=7.3e6, latency=0)
    lp1 = linear.Loop(kp=0.1, ki=0.0, kdac_hz=7.3e6, latency=1)
    kbb = 6.0 / lp0.g_s   # a = 0.6 a cycle
    assert linear.peaking_db(lp0, kbb) == pytest.approx(0.0, abs=1e-6)
    assert linear.peaking_db(lp1, kbb) > 1.0


def test_sign_a_lagging_feedback_speeds_the_oscillator_up():
    lp = linear.Loop(kp=0.5, ki=1 / 64, kdac_hz=7.3e6)
    err, code = linear.simulate(lp, +100e-12, 60)
    assert code[0] > 0                       # the first decision raises the code
    assert err[5] < err[0]                   # and the lag shrinks
    assert abs(err[-1]) < 20e-12
    err, code = linear.simulate(lp, -100e-12, 60)
    assert code[0] < 0
    assert err[5] > err[0]
    # the linear loop follows the reference at low frequency and rejects the oscillator's noise there
    f = np.array([1e3])
    assert abs(linear.jitter_transfer(lp, 1e11, f)[0] - 1) < 1e-3
    assert abs(linear.noise_transfer(lp, 1e11, f)[0]) < 1e-3


def test_g_is_the_phase_move_of_one_code():
    lp = linear.Loop(kp=1, ki=0, kdac_hz=7.31e6)
    # 7.31 MHz at 5 GHz for 3.2 ns: 4.678 ps
    assert lp.g_s == pytest.approx(4.6784e-12, rel=1e-4)


@pytest.mark.parametrize("latency, factor", [(0, 0.5), (1, math.sqrt(11 / 12)), (2, 1.5)])
def test_limit_cycle_closed_form_against_the_sign_loop(latency, factor):
    lp = linear.Loop(kp=0.5, ki=0.0, kdac_hz=7.3e6, latency=latency)
    s = 0.5 * lp.g_s
    assert linear.limit_cycle_rms(lp, dither=False) == pytest.approx(factor * s, rel=1e-9)
    err, _ = linear.simulate(lp, 0.3 * s, 400)
    assert np.std(err[200:]) == pytest.approx(factor * s, rel=0.02)
    assert np.ptp(err[200:]) == pytest.approx((2 * latency + 1) * s, rel=1e-6)
    with_dither = linear.limit_cycle_rms(lp)
    assert with_dither ** 2 == pytest.approx((factor * s) ** 2 + lp.g_s ** 2 / 12, rel=1e-9)


def test_solve_sigma_quadratic_fixed_point():
    # error_variance = c / kbb = c sigma / sqrt(2/pi): sigma^2 = b sigma + lc^2, b = c / sqrt(2/pi)
    c, lc = 2e-12 * math.sqrt(2 / math.pi) * 1e-12, 1.5e-12     # b = 2 ps (c in s^3), limit cycle 1.5 ps
    b = c / math.sqrt(2 / math.pi)
    sigma, kbb = linear.solve_sigma(linear.Loop(kp=1, ki=0, kdac_hz=1e6), lambda k: c / k, lc)
    expect = (b + math.sqrt(b * b + 4 * lc * lc)) / 2
    assert sigma == pytest.approx(expect, rel=1e-6)
    assert kbb == pytest.approx(math.sqrt(2 / math.pi) / expect, rel=1e-6)


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        linear.Loop(kp=-1, ki=0, kdac_hz=1e6)
    with pytest.raises(ValueError):
        linear.Loop(kp=0, ki=0, kdac_hz=1e6)
    with pytest.raises(ValueError):
        linear.Loop(kp=1, ki=0, kdac_hz=0)
    with pytest.raises(ValueError):
        linear.Loop(kp=float("nan"), ki=0, kdac_hz=1e6)
    with pytest.raises(ValueError):
        linear.Loop(kp=1, ki=0, kdac_hz=1e6, latency=-1)
    with pytest.raises(ValueError):
        linear.kbb_gaussian(0)
    with pytest.raises(ValueError):
        linear.kbb_gaussian(None)
    lp = linear.Loop(kp=1, ki=0, kdac_hz=1e6)
    with pytest.raises(ValueError):
        linear.jitter_transfer(lp, 1e11, [F_REF])          # beyond Nyquist
    with pytest.raises(ValueError):
        linear.jitter_transfer(lp, 1e11, [])
    with pytest.raises(ValueError):
        linear.solve_sigma(lp, lambda k: float("nan"), 1e-12)
    with pytest.raises(ValueError):
        linear.solve_sigma(lp, "not a function", 1e-12)

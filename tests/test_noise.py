"""Tests of egal.noise: integrated jitter against closed forms, the ring's coefficients, the loop's
shaping of each source, the limit cycle's spectrum, and bad inputs."""

import math

import numpy as np
import pytest

from egal import linear, noise

F0 = 5.0e9


def test_jitter_of_a_1_over_f2_profile_closed_form():
    # L = L1 (1 MHz / f)^2, L1 = 1e-8 (-80 dBc/Hz at 1 MHz); integral 1..100 MHz = L1 * 1e12 * (1e-6 - 1e-8)
    f = np.geomspace(1e5, 1e9, 37)          # coarse on purpose: the power law is integrated exactly
    l1 = 1e-8
    lin = l1 * (1e6 / f) ** 2
    expect = math.sqrt(2 * l1 * 1e12 * (1e-6 - 1e-8)) / (2 * math.pi * F0)
    assert expect == pytest.approx(4.4787e-12, rel=1e-4)
    assert noise.jitter_s(f, lin, F0) == pytest.approx(expect, rel=1e-9)
    # a factor of two in L is sqrt(2) in jitter; twice f0 halves it
    assert noise.jitter_s(f, 2 * lin, F0) == pytest.approx(math.sqrt(2) * expect, rel=1e-9)
    assert noise.jitter_s(f, lin, 2 * F0) == pytest.approx(expect / 2, rel=1e-9)


def test_jitter_of_a_white_floor():
    f = np.geomspace(1e6, 1e8, 11)
    lw = 1e-13
    expect = math.sqrt(2 * lw * 99e6) / (2 * math.pi * F0)
    assert expect == pytest.approx(0.14164e-12, rel=1e-4)
    assert noise.jitter_s(f, np.full(f.size, lw), F0) == pytest.approx(expect, rel=1e-9)
    # the band's ends matter: 10 to 100 MHz holds 90/99 of the power
    assert noise.jitter_s(f, np.full(f.size, lw), F0, f_lo=1e7) == pytest.approx(
        expect * math.sqrt(90 / 99), rel=1e-9)


def test_db_conversions():
    assert noise.db_to_lin(-150.0) == pytest.approx(1e-15)
    assert noise.lin_to_db(1e-8) == pytest.approx(-80.0)
    with pytest.raises(ValueError):
        noise.lin_to_db(0.0)


def test_ring_coefficients_closed_forms():
    m = 16
    x = np.arange(m) / m
    h0, s0, n = 2e15, 4e-24, 6
    # constant ISF and white noise: a_w = n h0^2 S / (2 (2 pi)^2)
    a_w, a_fl = noise.ring_coefficients(np.full(m, h0), np.full(m, s0), np.full((1, m), 1e-13), n)
    assert a_w == pytest.approx(n * h0 ** 2 * s0 / (8 * math.pi ** 2), rel=1e-12)
    assert a_fl == pytest.approx(n * h0 ** 2 * 1e-13 / (8 * math.pi ** 2), rel=1e-12)
    # a sine ISF with no mean: white noise sees its rms (half of h0^2), flicker sees nothing
    h = h0 * np.sin(2 * math.pi * x)
    a_w, a_fl = noise.ring_coefficients(h, np.full(m, s0), np.full((2, m), 1e-13), n)
    assert a_w == pytest.approx(0.5 * n * h0 ** 2 * s0 / (8 * math.pi ** 2), rel=1e-9)
    assert a_fl < 1e-12 * n * h0 ** 2 * 1e-13 / (8 * math.pi ** 2)
    # flicker only in the positive half (a device on only while h > 0): mean(h sqrt K) = h0 sqrt(K) / pi
    k = np.where(h > 0, 1e-13, 0.0)[None, :]
    _, a_fl = noise.ring_coefficients(h, np.full(m, s0), k, n)
    mean = np.mean(h * np.sqrt(k[0]))
    assert a_fl == pytest.approx(n * mean ** 2 / (8 * math.pi ** 2), rel=1e-12)
    assert mean == pytest.approx(h0 * math.sqrt(1e-13) / math.pi, rel=0.02)


def _sources(**kw):
    base = dict(f0=F0, ring_aw=1e4, ring_afl=0.0, dac_f=[1e3, 1e9], dac_s=[1e-26, 1e-26],
                ki_hz_per_a=4e13, ref_floor_dbc=-150.0,
                lc_err_s=np.zeros(512))
    base.update(kw)
    return noise.Sources(**base)


def test_closed_loop_shapes_each_source():
    lp = linear.Loop(kp=0.05, ki=1 / 2048, kdac_hz=7.3e6)
    kbb = linear.kbb_gaussian(2e-12)
    src = _sources()
    f = np.array([1e4, 1.5e8])
    free = noise.free_running(src, f)
    out = noise.closed_loop(src, lp, kbb, f)
    # the reference at the output is N^2 = 256 times its floor, passed at low offsets
    assert free["ref"][0] == pytest.approx(1e-15 * 256, rel=1e-12)
    assert out["ref"][0] == pytest.approx(free["ref"][0], rel=0.01)
    assert out["ref"][1] < 0.2 * free["ref"][1]
    # the ring and the DAC are suppressed at low offsets and pass far outside the loop
    assert out["ring"][0] < 1e-3 * free["ring"][0]
    assert out["ring"][1] == pytest.approx(free["ring"][1], rel=0.5)
    assert out["dac"][0] < 1e-3 * free["dac"][0]
    # the DAC: L = K_i^2 S_i / (2 f^2)
    assert free["dac"][1] == pytest.approx(4e13 ** 2 * 1e-26 / (2 * 1.5e8 ** 2), rel=1e-9)
    assert np.all(out["total"] >= out["ring"])


def test_error_variance_is_linear_in_each_source():
    lp = linear.Loop(kp=0.05, ki=1 / 2048, kdac_hz=7.3e6)
    kbb = linear.kbb_gaussian(2e-12)
    v1 = noise.error_variance(_sources(ring_aw=1e4), lp, kbb)
    v2 = noise.error_variance(_sources(ring_aw=2e4), lp, kbb)
    v0 = noise.error_variance(_sources(ring_aw=0.0), lp, kbb)
    assert v2 - v0 == pytest.approx(2 * (v1 - v0), rel=1e-9)
    assert v1 > v0 > 0


def test_ring_error_variance_of_a_random_walk_outside_the_loop_bandwidth():
    # a very slow loop: the detector sees the free ring's random walk over many cycles, so the
    # error variance is large; a faster loop sees less
    kbb = linear.kbb_gaussian(2e-12)
    slow = linear.Loop(kp=0.005, ki=1e-6, kdac_hz=7.3e6)
    fast = linear.Loop(kp=0.05, ki=1e-4, kdac_hz=7.3e6)
    src = _sources(ring_aw=1e4, ref_floor_dbc=-300.0, dac_s=[1e-40, 1e-40])
    assert noise.error_variance(src, slow, kbb) > 5 * noise.error_variance(src, fast, kbb)


def test_limit_cycle_spectrum_holds_its_power():
    n = 4096
    t = np.arange(n)
    a = 3e-12
    err = a * np.sin(2 * math.pi * t / 6.0) + 1e-12      # a six-cycle limit cycle plus a mean
    f, p = noise.limit_cycle_psd(err)
    power = np.trapezoid(p, f)
    assert power == pytest.approx(a * a / 2, rel=0.05)
    k = int(np.argmax(p))
    assert f[k] == pytest.approx(312.5e6 / 6, rel=0.02)
    src = _sources(lc_err_s=err)
    assert src.lc_rms_s == pytest.approx(a / math.sqrt(2), rel=1e-3)
    # at 52 MHz the tone lies in 1..100 MHz: its jitter at the output is its rms
    lp = linear.Loop(kp=0.05, ki=1 / 2048, kdac_hz=7.3e6)
    jit, _, _ = noise.budget(src, lp, linear.kbb_gaussian(3e-12), n=6000)
    assert jit["limit_cycle"] == pytest.approx(a / math.sqrt(2), rel=0.05)


def test_budget_adds_in_power():
    lp = linear.Loop(kp=0.05, ki=1 / 2048, kdac_hz=7.3e6)
    jit, _, _ = noise.budget(_sources(), lp, linear.kbb_gaussian(2e-12))
    parts = sum(jit[k] ** 2 for k in ("ring", "dac", "ref", "limit_cycle"))
    assert jit["total"] ** 2 == pytest.approx(parts, rel=1e-6)


def test_bad_inputs_raise():
    f = np.geomspace(1e6, 1e8, 11)
    with pytest.raises(ValueError):
        noise.jitter_s(f, np.full(f.size, np.nan), F0)
    with pytest.raises(ValueError):
        noise.jitter_s(f, np.ones(f.size - 1), F0)
    with pytest.raises(ValueError):
        noise.jitter_s(np.geomspace(2e6, 1e8, 11), np.ones(11), F0)      # does not cover 1 MHz
    with pytest.raises(ValueError):
        noise.jitter_s(f[::-1], np.ones(11), F0)
    with pytest.raises(ValueError):
        noise.jitter_s(f, np.ones(11), 0.0)
    with pytest.raises(ValueError):
        noise.jitter_s(None, np.ones(11), F0)
    with pytest.raises(ValueError):
        noise.ring_coefficients([1.0, 2.0], [1.0, 1.0], [[1.0, 1.0]], 6)      # too few phases
    with pytest.raises(ValueError):
        noise.ring_coefficients(np.ones(8), np.ones(7), np.ones((1, 8)), 6)
    with pytest.raises(ValueError):
        noise.ring_coefficients(np.ones(8), -np.ones(8), np.ones((1, 8)), 6)
    with pytest.raises(ValueError):
        noise.ring_coefficients(np.ones(8), np.ones(8), np.ones(8), 6)        # not 2-D
    with pytest.raises(ValueError):
        _sources(ref_floor_dbc=float("nan"))
    with pytest.raises(ValueError):
        _sources(ref_floor_dbc=10.0)
    with pytest.raises(ValueError):
        _sources(dac_s=[1e-26, -1.0])
    with pytest.raises(ValueError):
        _sources(lc_err_s=np.zeros(10))                                    # too short for its spectrum
    with pytest.raises(ValueError):
        _sources(ki_hz_per_a=None)

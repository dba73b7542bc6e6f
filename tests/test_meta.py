"""Tests of egal.meta: the metastability fit, the deck log reader and the failure rates."""
import math

import numpy as np
import pytest

from egal import meta

DTS = [1e-12, 5e-13, 2e-13, 1e-13, 5e-14, 2e-14, 1e-14, 5e-15, 2e-15, 1e-15]


def curve(t0, tau, dts=DTS):
    return [t0 + tau * math.log(meta.T0_S / d) for d in dts]


def test_fit_recovers_a_known_tau_and_t0():
    f = meta.fit(DTS, curve(80e-12, 25e-12))
    assert f.tau_s == pytest.approx(25e-12, rel=1e-6)
    assert f.t0_s == pytest.approx(80e-12, rel=1e-6)
    assert f.rms_s < 1e-18 and f.n == len(DTS)
    assert f.dt_min_s == 1e-15 and f.dt_max_s == 1e-12


def test_fit_tells_tau_from_twice_and_half_of_it():
    f1 = meta.fit(DTS, curve(80e-12, 25e-12))
    f2 = meta.fit(DTS, curve(80e-12, 50e-12))
    f3 = meta.fit(DTS, curve(80e-12, 12.5e-12))
    assert f2.tau_s == pytest.approx(2 * f1.tau_s, rel=1e-3)
    assert f3.tau_s == pytest.approx(0.5 * f1.tau_s, rel=1e-3)


def test_fit_with_noise_stays_within_a_few_percent():
    rng = np.random.default_rng(7)
    tq = np.array(curve(100e-12, 40e-12)) + rng.normal(0, 1e-12, len(DTS))
    f = meta.fit(DTS, tq)
    assert abs(f.tau_s - 40e-12) < 0.05 * 40e-12
    assert 0.2e-12 < f.rms_s < 3e-12


def test_fit_order_of_points_does_not_matter():
    tq = curve(80e-12, 25e-12)
    a = meta.fit(DTS, tq)
    b = meta.fit(DTS[::-1], tq[::-1])
    assert a.tau_s == pytest.approx(b.tau_s) and a.t0_s == pytest.approx(b.t0_s)


def test_fit_rejects_a_falling_curve_a_sign_swap():
    # clock-to-q shrinking as dt shrinks: dt and t_cq swapped in sense
    with pytest.raises(ValueError, match="no regeneration"):
        meta.fit(DTS, curve(300e-12, -25e-12))


@pytest.mark.parametrize("dt, tq", [
    (None, [1e-10] * 3),
    ([1e-12, 1e-13], [1e-10, 2e-10]),                      # too few
    ([1e-12, 1e-13, 1e-14], [1e-10, 2e-10]),               # mismatched
    ([1e-12, 1e-13, float("nan")], [1e-10, 2e-10, 3e-10]),
    ([1e-12, 0.0, 1e-14], [1e-10, 2e-10, 3e-10]),           # dt = 0
    ([1e-12, 1e-13, 1e-13], [1e-10, 2e-10, 3e-10]),         # repeated dt
    (["a", "b", "c"], [1e-10, 2e-10, 3e-10]),
])
def test_fit_rejects_bad_input(dt, tq):
    with pytest.raises(ValueError):
        meta.fit(dt, tq)


LOG = """\
Circuit: bbpd_meta
meta_trip hist=1 trip_ps=0.2543
meta_trip hist=0 trip_ps=0.1502
Total analysis time (seconds) = 10.5
meta_point hist=0 side=flip dt_ps=1 tcq_ps=150.0 final=1
meta_point hist=0 side=flip dt_ps=0.1 tcq_ps=160.0 final=1
meta_point hist=0 side=hold dt_ps=1 tcq_ps=0 final=0
meta_point hist=0 side=hold dt_ps=0.1 tcq_ps=240.0 final=0
meta_point hist=0 side=hold dt_ps=0.01 tcq_ps=300.0 final=0
meta_point hist=0 side=hold dt_ps=0.001 tcq_ps=360.0 final=0
meta_unresolved hist=0 side=hold dt_ps=0.0001
meta_point hist=1 side=hold dt_ps=1 tcq_ps=190.0 final=1
meta_point hist=1 side=hold dt_ps=0.1 tcq_ps=260.0 final=1
meta_point hist=1 side=hold dt_ps=0.01 tcq_ps=330.0 final=1
meta_unresolved hist=1 side=hold dt_ps=0.001
meta_done
"""


def test_read_log_known_answer():
    m = meta.read_log(LOG)
    assert m.trips == {0: pytest.approx(0.1502e-12), 1: pytest.approx(0.2543e-12)}
    assert m.unresolved == {(0, "hold"): pytest.approx(1e-16), (1, "hold"): pytest.approx(1e-15)}
    assert m.moved((0, "hold")) == [(pytest.approx(1e-13), pytest.approx(240e-12)),
                                    (pytest.approx(1e-14), pytest.approx(300e-12)),
                                    (pytest.approx(1e-15), pytest.approx(360e-12))]
    assert m.latest((0, "flip")) == pytest.approx(160e-12)
    f0, f1 = m.fit((0, "hold")), m.fit((1, "hold"))
    assert f0.tau_s == pytest.approx(60e-12 / math.log(10))
    assert f1.tau_s == pytest.approx(70e-12 / math.log(10))
    assert f0.t0_s == pytest.approx(180e-12)
    # the points never moved are no part of the fit; a range can be given
    assert f0.n == 3
    assert m.fit((0, "hold"), dt_max_s=1e-14, min_points=2).n == 2


@pytest.mark.parametrize("bad", [
    LOG.replace("meta_done\n", ""),                                                    # did not finish
    LOG.replace("tcq_ps=240.0", "tcq_ps=24O.0"),                                       # garbled number
    LOG.replace("side=hold dt_ps=0.1 ", "side=hold dt=0.1 "),                          # garbled field
    LOG.replace("final=0\nmeta_point hist=0 side=hold dt_ps=0.01", "final=2\nmeta_point hist=0 side=hold dt_ps=0.01"),
    LOG.replace("meta_trip hist=0 trip_ps=0.1502\n", ""),                              # points with no trip
    LOG.replace("side=hold dt_ps=0.01 tcq_ps=300.0", "side=hold dt_ps=1 tcq_ps=300.0"),   # dt not shrinking
    LOG.replace("meta_done\n", "meta_point hist=1 side=hold dt_ps=0.0001 tcq_ps=400 final=1\nmeta_done\n"),
    LOG.replace("meta_done\n", "meta_done\nmeta_point hist=0 side=flip dt_ps=0.0001 tcq_ps=1 final=1\n"),
    LOG.replace("tcq_ps=190.0", "tcq_ps=-190.0"),
    "".join(ln + "\n" for ln in LOG.splitlines() if ln.startswith("meta_trip") or ln == "meta_done"),
    "",
    None,
])
def test_read_log_fails_on_a_garbled_or_missing_log(bad):
    with pytest.raises(ValueError):
        meta.read_log(bad)


def test_window_and_density_known_answer_and_direction():
    f = meta.fit(DTS, curve(50e-12, 10e-12))
    assert meta.window(f, 150e-12) == pytest.approx(1e-12 * math.exp(-10), rel=1e-6)
    assert meta.window([f, f], 150e-12) == pytest.approx(2e-12 * math.exp(-10), rel=1e-6)
    assert meta.crossing_density(f, 150e-12) == pytest.approx(0.1 * math.exp(-10), rel=1e-6)
    # later means narrower (a swapped sign would widen it)
    assert meta.window(f, 200e-12) < meta.window(f, 150e-12)
    # a fit with twice the tau leaves a much wider window at the same time
    g = meta.fit(DTS, curve(50e-12, 20e-12))
    assert meta.window(g, 150e-12) == pytest.approx(1e-12 * math.exp(-5), rel=1e-6)


def test_rates_known_answer():
    det = meta.fit(DTS, curve(100e-12, 50e-12))
    ff = meta.fit(DTS, curve(40e-12, 10e-12))
    r = meta.rate_direct(3e8, 1e11, det, 600e-12)
    assert r == pytest.approx(3e8 * 1e11 * 1e-12 * math.exp(-10), rel=1e-6)
    rc = meta.rate_captured(3e8, 1e11, det, 600e-12, ff, 240e-12)
    assert rc == pytest.approx(3e8 * 1e11 * (1e-12 / 50e-12) * math.exp(-10) * 1e-12 * math.exp(-20), rel=1e-6)
    # the flop's time and the detector's are not interchangeable
    assert meta.rate_captured(3e8, 1e11, ff, 600e-12, det, 240e-12) != pytest.approx(rc)


@pytest.mark.parametrize("args", [
    (0, 1e11, 600e-12), (3e8, -1, 600e-12), (3e8, 1e11, float("inf")), (3e8, None, 600e-12),
])
def test_rates_reject_bad_input(args):
    det = meta.fit(DTS, curve(100e-12, 50e-12))
    with pytest.raises(ValueError):
        meta.rate_direct(args[0], args[1], det, args[2])
    with pytest.raises(ValueError):
        meta.window([], 1e-10)
    with pytest.raises(ValueError):
        meta.window([det], 1e-10, weights=[0.5, 0.5])
    with pytest.raises(ValueError):
        meta.window([det], 1e-10, weights=[-1])


def test_weights_scale_the_window():
    det = meta.fit(DTS, curve(100e-12, 50e-12))
    assert meta.window([det, det], 300e-12, weights=[0.5, 0.5]) == pytest.approx(meta.window(det, 300e-12))
    assert meta.crossing_density([det], 300e-12, weights=[0.5]) == pytest.approx(0.5 * meta.crossing_density(det, 300e-12))


def test_density_at_zero_of_a_known_gaussian():
    rng = np.random.default_rng(11)
    for sigma in (1e-12, 2e-12):
        e = rng.normal(0, sigma, 200000)
        d = meta.density_at_zero(e, 0.1 * sigma)
        assert d == pytest.approx(1 / (math.sqrt(2 * math.pi) * sigma), rel=0.03)


def test_density_at_zero_sees_an_offset():
    rng = np.random.default_rng(12)
    e = rng.normal(0, 1e-12, 200000)
    assert meta.density_at_zero(e + 2e-12, 0.1e-12) < 0.2 * meta.density_at_zero(e, 0.1e-12)


@pytest.mark.parametrize("e, w", [
    (None, 1e-12), ([0.0] * 50, 1e-12), ([float("nan")] * 200, 1e-12), ([5e-12] * 200, 1e-12),
    ([0.0] * 200, 0.0), ([0.0] * 200, None),
])
def test_density_at_zero_rejects_bad_input(e, w):
    with pytest.raises(ValueError):
        meta.density_at_zero(e, w)


def test_settled_bound_sums_each_sides_smallest_distance():
    log = LOG.replace("meta_unresolved hist=0 side=hold dt_ps=0.0001\n", "").replace(
        "meta_unresolved hist=1 side=hold dt_ps=0.001\n", "")
    m = meta.read_log(log)
    # sides: (0, flip) down to 0.1 ps, (0, hold) to 0.001 ps, (1, hold) to 0.01 ps
    assert meta.settled_bound(m, 400e-12) == pytest.approx(0.1e-12 + 0.001e-12 + 0.01e-12)
    # a run of equal settling times at the end: the floor is its first point
    m2 = meta.read_log(log.replace("tcq_ps=360.0", "tcq_ps=300.0"))
    assert meta.settled_bound(m2, 400e-12) == pytest.approx(0.1e-12 + 0.01e-12 + 0.01e-12)
    with pytest.raises(ValueError):
        meta.settled_bound(m, 350e-12)         # (0, hold) settled at 360 ps: no bound before it
    with pytest.raises(ValueError):
        meta.settled_bound(meta.read_log(LOG), 400e-12)   # a side that ended unresolved


def test_resolution_floor():
    pts = [(1e-12, 100e-12, 1), (1e-13, 150e-12, 1), (1e-14, 180e-12, 1), (1e-15, 180e-12, 1), (1e-16, 180e-12, 1)]
    assert meta.resolution_floor(pts) == 1e-14
    assert meta.resolution_floor(pts[:3]) == 1e-14
    assert meta.resolution_floor(pts[:1]) == 1e-12
    # equal times but a different decision still tell the points apart
    assert meta.resolution_floor(pts[:3] + [(1e-15, 180e-12, 0)]) == 1e-15
    with pytest.raises(ValueError):
        meta.resolution_floor([])

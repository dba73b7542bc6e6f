"""Tests of egal.measure: known answers, both edge senses and signs, order
independence where a minimum is picked, and rejection of bad input."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

# the project root, so that `pytest` finds egal from any working directory
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from egal import measure as m

PS = 1e-12
NS = 1e-9


def trapezoid_clock(period, duty, edge, n_periods, dt):
    """A 0..1 V clock: rise ramp at k*period, fall ramp at k*period + duty*period,
    each `edge` long, sampled every dt. Returns (t, v)."""
    t = np.arange(0.0, n_periods * period + dt / 2, dt)
    ph = np.mod(t, period)
    high = duty * period
    v = np.clip(ph / edge, 0, 1)
    v = np.where(ph >= high, np.clip(1 - (ph - high) / edge, 0, 1), v)
    return t, v


# ---------------------------------------------------------------- edge_times

def test_edge_times_rise_and_fall_of_duty_30_clock():
    period, edge = 1 * NS, 20 * PS
    t, v = trapezoid_clock(period, 0.3, edge, 4, 1 * PS)
    rise = m.edge_times(t, v, 0.5, "rise")
    fall = m.edge_times(t, v, 0.5, "fall")
    k = np.arange(4)
    np.testing.assert_allclose(rise, k * period + 10 * PS, rtol=0, atol=1e-3 * PS)
    np.testing.assert_allclose(fall, k * period + 300 * PS + 10 * PS, rtol=0, atol=1e-3 * PS)
    # the high time is 30% of the period, not 70%: catches swapped edges
    np.testing.assert_allclose(fall - rise, 0.3 * period, rtol=1e-6)


def test_edge_times_interpolates_between_samples():
    # ramp 0..1 V from 10 ps to 30 ps sampled every 4 ps; 0.35 V (17 ps) lies
    # between the samples at 16 ps and 20 ps
    ts = np.arange(0, 11) * 4 * PS
    vs = np.clip((ts - 10 * PS) / (20 * PS), 0, 1)
    assert m.edge_times(ts, vs, 0.35, "rise") == pytest.approx([17 * PS], abs=1e-6 * PS)
    assert m.edge_times(ts, vs, 0.35, "fall").size == 0


def test_edge_times_default_is_rise_and_no_crossing_is_empty():
    t = np.linspace(0, 1 * NS, 11)
    v = np.linspace(0, 1, 11)
    assert m.edge_times(t, v, 0.55) == pytest.approx([0.55 * NS])
    assert m.edge_times(t, v, 2.0).size == 0


@pytest.mark.parametrize(
    "t, v, level, edge",
    [
        ([0, 1, 1, 2], [0, 1, 0, 1], 0.5, "rise"),  # t not strictly increasing
        ([0, 2, 1], [0, 1, 0], 0.5, "rise"),  # t decreasing
        ([0, 1, 2], [0, 1], 0.5, "rise"),  # length mismatch
        ([0, 1, 2], [0, np.nan, 1], 0.5, "rise"),  # non-finite v
        ([0, np.inf, 2], [0, 1, 1], 0.5, "rise"),  # non-finite t
        ([], [], 0.5, "rise"),  # empty
        ([0], [0], 0.5, "rise"),  # one sample
        ([0, 1], [0, 1], 0.5, "up"),  # bad direction
        ([0, 1], [0, 1], None, "rise"),  # missing level
        ([0, 1], [0, 1], float("nan"), "rise"),  # non-finite level
        ([0, 1], ["a", "b"], 0.5, "rise"),  # garbled
        (None, [0, 1], 0.5, "rise"),  # missing t
        ([[0, 1], [2, 3]], [[0, 1], [0, 1]], 0.5, "rise"),  # 2-D
    ],
)
def test_edge_times_rejects_bad_input(t, v, level, edge):
    with pytest.raises(ValueError):
        m.edge_times(t, v, level, edge)


# ---------------------------------------------------------------- frequency

def test_frequency_of_regular_train():
    edges = np.arange(20) / 5.0e9 + 3 * PS
    assert m.frequency(edges) == pytest.approx(5.0e9, rel=1e-12)


def test_frequency_skips_start_up_edges():
    # three slow start-up periods (400 ps), then 200 ps periods
    start = np.array([0, 400, 800]) * PS
    run = 1200 * PS + np.arange(11) * 200 * PS
    edges = np.concatenate((start, run))
    assert m.frequency(edges, skip=3) == pytest.approx(5.0e9, rel=1e-12)
    assert m.frequency(edges, skip=0) == pytest.approx(13 / 3200e-12, rel=1e-12)


def test_frequency_from_sine_edges():
    f0 = 5.0e9
    t = np.arange(0, 4 * NS, 0.5 * PS)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * f0 * t + 0.3)
    assert m.frequency(m.edge_times(t, v, 0.35, "rise")) == pytest.approx(f0, rel=1e-6)
    assert m.frequency(m.edge_times(t, v, 0.35, "fall")) == pytest.approx(f0, rel=1e-6)


@pytest.mark.parametrize(
    "edges, skip",
    [
        ([1e-9], 0),  # one edge
        ([], 0),  # none
        ([0, 1e-9, 2e-9], 2),  # skip leaves one edge
        ([0, 1e-9, 2e-9], -1),  # negative skip
        ([0, 1e-9, 2e-9], 1.5),  # non-whole skip
        ([0, 1e-9, 2e-9], True),  # bool skip
        ([0, 2e-9, 1e-9], 0),  # not increasing
        ([0, 1e-9, 1e-9], 0),  # repeated edge
        ([0, np.nan, 2e-9], 0),  # non-finite
        (None, 0),  # missing
    ],
)
def test_frequency_rejects_bad_input(edges, skip):
    with pytest.raises(ValueError):
        m.frequency(edges, skip=skip)


# ---------------------------------------------------------------- phase_error

TREF = 3.2 * NS  # 312.5 MHz


def test_phase_error_sign_lagging_and_leading():
    ref = np.arange(10) * TREF + 1 * NS
    t_lag, e_lag = m.phase_error(ref, ref + 20 * PS)
    np.testing.assert_allclose(t_lag, ref)
    np.testing.assert_allclose(e_lag, 20 * PS, rtol=1e-9)  # feedback lags: positive
    t_lead, e_lead = m.phase_error(ref, ref - 20 * PS)
    np.testing.assert_allclose(e_lead, -20 * PS, rtol=1e-9)  # feedback leads: negative
    assert t_lead.size == 10


def test_phase_error_only_within_half_a_reference_period():
    ref = np.arange(6) * TREF
    # feedback 0.6 T after each reference edge: it is 0.4 T before the next one
    fb = ref + 0.6 * TREF
    t, e = m.phase_error(ref, fb)
    # ref[0] has no feedback edge within T/2 (the one after is 0.6 T away)
    np.testing.assert_allclose(t, ref[1:])
    np.testing.assert_allclose(e, -0.4 * TREF, rtol=1e-9)


def test_phase_error_period_comes_from_reference_train():
    ref = np.arange(8) * TREF
    fb = ref[::2] + 1.7 * NS  # sparse feedback: its own period is 2 T
    t, e = m.phase_error(ref, fb)
    # T/2 = 1.6 ns: +1.7 ns is out, the same edge is -1.5 ns from the next ref edge
    np.testing.assert_allclose(t, ref[1::2])
    np.testing.assert_allclose(e, -1.5 * NS, rtol=1e-9)


def test_phase_error_picks_nearest_feedback_edge():
    ref = np.arange(4) * TREF
    fb = np.sort(np.concatenate((ref - 300 * PS, ref + 100 * PS)))
    _, e = m.phase_error(ref, fb)
    np.testing.assert_allclose(e, 100 * PS, rtol=1e-9)


@pytest.mark.parametrize(
    "ref, fb",
    [
        ([0.0], [0.0]),  # one reference edge: no period
        ([0, TREF, 2 * TREF], []),  # no feedback edges
        ([0, TREF, 2 * TREF], [10 * TREF]),  # nothing within T/2
        ([0, 2 * TREF, TREF], [0, TREF]),  # reference not increasing
        ([0, TREF, 2 * TREF], [TREF, 0]),  # feedback not increasing
        ([0, np.nan, 2 * TREF], [0]),  # non-finite
        (None, [0]),  # missing
        ([0, TREF], "abc"),  # garbled
    ],
)
def test_phase_error_rejects_bad_input(ref, fb):
    with pytest.raises(ValueError):
        m.phase_error(ref, fb)


# ---------------------------------------------------------------- peak_to_peak

def test_peak_to_peak_of_sine_in_window_only():
    t = np.arange(0, 10 * NS, 1 * PS)
    x = 0.35 + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    x[(t > 8 * NS) & (t < 8.01 * NS)] = 2.0  # a spike outside the window
    assert m.peak_to_peak(t, x, 1 * NS, 7 * NS) == pytest.approx(0.6, abs=1e-5)
    assert m.peak_to_peak(t, x, 1 * NS, 9 * NS) == pytest.approx(2.0 - 0.05, abs=1e-5)


def test_peak_to_peak_window_edges_inclusive():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    x = np.array([5.0, 1.0, 4.0, -2.0])
    assert m.peak_to_peak(t, x, 1 * NS, 2 * NS) == pytest.approx(3.0)
    assert m.peak_to_peak(t, x, 0, 3 * NS) == pytest.approx(7.0)


@pytest.mark.parametrize(
    "t, x, a, b",
    [
        ([0, 1, 2, 3], [0, 1, 2, 3], 1.2, 1.8),  # no sample inside
        ([0, 1, 2, 3], [0, 1, 2, 3], 0.5, 1.5),  # one sample inside
        ([0, 1, 2, 3], [0, 1, 2, 3], 2.0, 1.0),  # reversed window
        ([0, 1, 2, 3], [0, 1, 2, 3], 1.0, 1.0),  # empty window
        ([0, 1, 2, 3], [0, 1, 2, 3], 1.0, 4.0),  # beyond the data
        ([0, 1, 2, 3], [0, 1, 2, 3], -1.0, 2.0),  # before the data
        ([0, 1, 2, 3], [0, 1, 2], 0.0, 2.0),  # length mismatch
        ([0, 1, 2, 3], [0, np.nan, 2, 3], 0.0, 3.0),  # non-finite
        ([0, 1, 2, 3], [0, 1, 2, 3], None, 3.0),  # missing window end
    ],
)
def test_peak_to_peak_rejects_bad_input(t, x, a, b):
    with pytest.raises(ValueError):
        m.peak_to_peak(t, x, a, b)


# ---------------------------------------------------------------- mean_power

def test_mean_power_sign_follows_ngspice_convention():
    t = np.linspace(0, 10 * NS, 101)
    drawn = np.full_like(t, -1e-3)  # the source delivers 1 mA
    assert m.mean_power(t, drawn, 0.7, 1 * NS, 9 * NS) == pytest.approx(0.7e-3, rel=1e-12)
    assert m.mean_power(t, -drawn, 0.7, 1 * NS, 9 * NS) == pytest.approx(-0.7e-3, rel=1e-12)


def test_mean_power_trapezoid_with_unaligned_window_and_uneven_steps():
    # i = -a*t on uneven samples; window ends fall between samples
    t = np.sort(np.concatenate(([0.0, 10 * NS], np.random.default_rng(7).uniform(0, 10 * NS, 50))))
    a = 1e-3 / NS
    i = -a * t
    t1, t2 = 1.234 * NS, 8.765 * NS
    expected = 0.7 * a * (t1 + t2) / 2  # linear: the time average is the midpoint value
    assert m.mean_power(t, i, 0.7, t1, t2) == pytest.approx(expected, rel=1e-9)


def test_mean_power_pulse_duty():
    # -2 mA for 1 ns in each 4 ns (25%), edges of 1 ps: 0.5 mA mean -> 0.35 mW at 0.7 V
    t = np.arange(0, 16 * NS + 0.05 * PS, 1 * PS)
    ph = np.mod(t, 4 * NS)
    i = np.where(ph < 1 * NS, -2e-3, 0.0)
    p = m.mean_power(t, i, 0.7, 0, 16 * NS)
    assert p == pytest.approx(0.35e-3, rel=2e-3)


def test_mean_power_accepts_stop_time_as_window_end():
    t = np.linspace(0, 2e-9, 2001)
    i = np.full_like(t, -1e-3)
    assert m.mean_power(t, i, 0.7, 0, 2e-9) == pytest.approx(0.7e-3, rel=1e-12)


@pytest.mark.parametrize(
    "vdd, a, b",
    [
        (0.7, 0, 11 * NS),  # beyond the data
        (0.7, -1 * NS, 5 * NS),  # before the data
        (0.7, 5 * NS, 5 * NS),  # empty window
        (0.7, 6 * NS, 5 * NS),  # reversed
        (0.0, 1 * NS, 5 * NS),  # zero supply
        (-0.7, 1 * NS, 5 * NS),  # negative supply
        (float("nan"), 1 * NS, 5 * NS),  # non-finite supply
        (None, 1 * NS, 5 * NS),  # missing supply
    ],
)
def test_mean_power_rejects_bad_window_or_supply(vdd, a, b):
    t = np.linspace(0, 10 * NS, 101)
    i = np.full_like(t, -1e-3)
    with pytest.raises(ValueError):
        m.mean_power(t, i, vdd, a, b)


def test_mean_power_rejects_bad_waveform():
    t = np.linspace(0, 10 * NS, 101)
    i = np.full_like(t, -1e-3)
    with pytest.raises(ValueError):
        m.mean_power(t, i[:-1], 0.7, 0, 5 * NS)
    i[3] = np.inf
    with pytest.raises(ValueError):
        m.mean_power(t, i, 0.7, 0, 5 * NS)


# ---------------------------------------------------------------- band_overlap_pct

GHZ = 1e9


def test_band_overlap_smallest_pair_last_and_first():
    last = [(1.0, 2.0), (1.8, 3.0), (2.9, 4.0)]  # 20 %, then 0.1/1.2 = 8.33 %
    assert m.band_overlap_pct([(a * GHZ, b * GHZ) for a, b in last]) == pytest.approx(100 / 12)
    first = [(1.0, 2.0), (1.95, 3.0), (2.5, 4.0)]  # 5 %, then 41.7 %
    assert m.band_overlap_pct([(a * GHZ, b * GHZ) for a, b in first]) == pytest.approx(5.0)


def test_band_overlap_any_order():
    bands = [(1.0, 2.0), (1.8, 3.0), (2.9, 4.0), (3.5, 5.0)]  # 20, 8.33, 54.5
    ref = m.band_overlap_pct(bands)
    assert ref == pytest.approx(100 / 12)
    assert m.band_overlap_pct(bands[::-1]) == pytest.approx(ref)
    assert m.band_overlap_pct([bands[2], bands[0], bands[3], bands[1]]) == pytest.approx(ref)


def test_band_overlap_divides_by_lower_band_width():
    # (2 - 1.5) / (2 - 1) = 50 %; dividing by the upper width would give 20 %
    assert m.band_overlap_pct([(1.5, 4.0), (1.0, 2.0)]) == pytest.approx(50.0)


def test_band_overlap_gap_is_negative():
    assert m.band_overlap_pct([(2.1, 3.0), (1.0, 2.0)]) == pytest.approx(-10.0)


@pytest.mark.parametrize(
    "bands",
    [
        None,
        [],
        [(1.0, 2.0)],  # one band
        [(1.0, 2.0), (2.0, 2.0)],  # f_max == f_min
        [(1.0, 2.0), (3.0, 2.5)],  # f_max < f_min
        [(1.0, 2.0), (1.5, np.nan)],  # non-finite
        [(1.0, 2.0, 3.0), (1.5, 2.5, 3.5)],  # garbled pairs
        [(1.0, 2.0), (1.5,)],  # ragged
        [("a", "b"), (1.5, 2.5)],  # not numbers
    ],
)
def test_band_overlap_rejects_bad_input(bands):
    with pytest.raises(ValueError):
        m.band_overlap_pct(bands)


# ---------------------------------------------------------------- settle_time

def test_settle_time_exponential_both_step_signs():
    tau = 10 * NS
    t = np.linspace(0, 100 * NS, 20001)
    up = 1 - np.exp(-t / tau)
    assert m.settle_time(t, up, 1.0, 1.0) == pytest.approx(tau * math.log(5), rel=1e-4)
    down = -up
    assert m.settle_time(t, down, -1.0, -1.0) == pytest.approx(tau * math.log(5), rel=1e-4)
    assert m.settle_time(t, up, 1.0, 1.0, frac=0.1) == pytest.approx(tau * math.log(10), rel=1e-4)


def test_settle_time_takes_last_exit_not_first_entry():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    e = np.array([0.0, 1.1, 1.5, 1.0, 1.0])  # enters the band near 0.73 ns, leaves, returns
    assert m.settle_time(t, e, 1.0, 1.0) == pytest.approx(2.6 * NS)
    # leaving below the band: bound is the lower edge
    e2 = np.array([2.0, 1.0, 0.5, 1.0, 1.0])
    assert m.settle_time(t, e2, 1.0, 1.0) == pytest.approx(2.6 * NS)


def test_settle_time_inside_from_start():
    t = np.linspace(1 * NS, 2 * NS, 5)
    assert m.settle_time(t, np.full(5, 1.05), 1.0, 1.0) == pytest.approx(1 * NS)


@pytest.mark.parametrize(
    "e, step, final, frac",
    [
        ([0.0, 0.5, 1.0, 1.5], 1.0, 1.0, 0.2),  # last sample outside: not settled
        ([0.0, 1.0, 1.0, 1.0], 0.0, 1.0, 0.2),  # zero step
        ([0.0, 1.0, 1.0, 1.0], 1.0, 1.0, 0.0),  # zero band
        ([0.0, 1.0, 1.0, 1.0], 1.0, 1.0, -0.2),  # negative band
        ([0.0, 1.0, np.nan, 1.0], 1.0, 1.0, 0.2),  # non-finite
        ([0.0, 1.0, 1.0], 1.0, 1.0, 0.2),  # length mismatch
        ([0.0, 1.0, 1.0, 1.0], None, 1.0, 0.2),  # missing step
        ([0.0, 1.0, 1.0, 1.0], 1.0, "x", 0.2),  # garbled final value
    ],
)
def test_settle_time_rejects_bad_input(e, step, final, frac):
    t = [0.0, 1e-9, 2e-9, 3e-9]
    with pytest.raises(ValueError):
        m.settle_time(t, e, step, final, frac)


# ---------------------------------------------------------------- settle_cycles, step_agreement

def decay(step, tau, n, final=0.0):
    """Per-cycle error step * exp(-k / tau) + final, k = 0..n-1."""
    return step * np.exp(-np.arange(n) / tau) + final


def test_settle_cycles_known_answer():
    # 150 * exp(-k/5) stays within 30 (20% of 150) from k = 9 on: 150 e^-1.6 = 30.3, 150 e^-1.8 = 24.8
    e = decay(150.0, 5.0, 80)
    assert m.settle_cycles(e, 150.0, 20) == 9
    # a final offset of +2 moves the band with the final mean; the answer is the same cycle
    assert m.settle_cycles(e + 2.0, 150.0, 20) == 9
    # a band of 10% takes longer: 150 e^-k/5 <= 15 from k = 12 (150 e^-2.4 = 13.6; e^-2.2 = 16.6)
    assert m.settle_cycles(e, 150.0, 20, frac=0.1) == 12
    # the sign of the step does not matter
    assert m.settle_cycles(-e, -150.0, 20) == 9
    assert m.settle_cycles(np.zeros(10), 150.0, 5) == 0


def test_settle_cycles_bad_input_raises():
    e = decay(150.0, 5.0, 80)
    with pytest.raises(ValueError):
        m.settle_cycles(e, 0.0, 20)
    with pytest.raises(ValueError):
        m.settle_cycles(e, 150.0, 0)
    with pytest.raises(ValueError):
        m.settle_cycles(e, 150.0, 81)
    with pytest.raises(ValueError):
        m.settle_cycles(None, 150.0, 20)
    with pytest.raises(ValueError):
        m.settle_cycles(np.append(e[:-1], np.nan), 150.0, 20)
    with pytest.raises(ValueError):
        # the last cycle is out of the band: not settled
        m.settle_cycles(np.append(np.zeros(30), 100.0), 150.0, 10)


def test_step_agreement_known_answer_both_orders():
    step = 150.0
    tr = decay(step, 5.0, 100)        # settles at 9
    mod = decay(step, 6.0, 100)       # 150 e^-k/6 <= 30 from k = 10 (e^-1.667*150 = 28.3; k=9: 33.5)
    a = m.step_agreement(mod, tr, step, 20)
    assert (a["settle_model"], a["settle_tr"]) == (10, 9)
    assert a["agree_settle_pct"] == pytest.approx(100.0 / 9)
    k = np.arange(27)
    rms = np.sqrt(np.mean((step * (np.exp(-k / 6) - np.exp(-k / 5))) ** 2)) / step * 100
    assert a["agree_rms_pct"] == pytest.approx(rms)
    # swapped: the transistors' settling is the denominator and sets the window (3 x 10 cycles)
    b = m.step_agreement(tr, mod, step, 20)
    assert b["agree_settle_pct"] == pytest.approx(10.0)
    k = np.arange(30)
    rms = np.sqrt(np.mean((step * (np.exp(-k / 6) - np.exp(-k / 5))) ** 2)) / step * 100
    assert b["agree_rms_pct"] == pytest.approx(rms)
    # equal trajectories agree exactly; a constant 15 ps offset is 10% of the step
    same = m.step_agreement(tr, tr, step, 20)
    assert same["agree_settle_pct"] == 0 and same["agree_rms_pct"] == 0
    off = m.step_agreement(tr + 15.0, tr, step, 20)
    assert off["agree_rms_pct"] == pytest.approx(10.0)
    assert off["agree_settle_pct"] == 0


def test_step_agreement_bad_input_raises():
    tr = decay(150.0, 5.0, 100)
    with pytest.raises(ValueError):
        m.step_agreement(tr, np.zeros(100), 150.0, 20)     # transistors settled at cycle 0
    with pytest.raises(ValueError):
        m.step_agreement(tr[:20], tr, 150.0, 10)           # model shorter than 3 x 9 cycles
    with pytest.raises(ValueError):
        m.step_agreement(tr, tr, 0.0, 20)
    with pytest.raises(ValueError):
        m.step_agreement(None, tr, 150.0, 20)
    with pytest.raises(ValueError):
        m.step_agreement(tr, "garbled", 150.0, 20)


def test_settled_and_agreement_cycles_known_answer():
    e = decay(150.0, 5.0, 80)                 # settles at 9 (test_settle_cycles_known_answer)
    assert m.settled(e, 150.0, 20) and m.settled(-e, -150.0, 20)
    assert m.agreement_cycles(e, 150.0, 20) == 3 * 9 == m.AGREE_SPAN * 9
    assert m.agreement_cycles(-e, 150.0, 20) == 27
    # a last cycle out of the band: not settled, and no count
    late = np.append(np.zeros(30), 100.0)
    assert not m.settled(late, 150.0, 10)
    with pytest.raises(ValueError):
        m.agreement_cycles(late, 150.0, 10)
    # settled from cycle 0: no response to compare
    with pytest.raises(ValueError):
        m.agreement_cycles(np.zeros(30), 150.0, 10)
    # a garbled input fails rather than reading as unsettled
    for bad in (None, np.append(e[:-1], np.nan), []):
        with pytest.raises(ValueError):
            m.settled(bad, 150.0, 20)
    with pytest.raises(ValueError):
        m.settled(e, 0.0, 20)


def test_step_agreement_needs_three_settling_times_of_record():
    # a slow fall to 0 at cycle 40: 150 e^-k/15 <= 30 from k = 25 (e^-24/15 * 150 = 30.3): 75 cycles
    slow = np.where(np.arange(75) < 40, decay(150.0, 15.0, 75), 0.0)
    assert m.settle_cycles(slow, 150.0, 20) == 25
    assert m.step_agreement(slow, slow, 150.0, 20)["settle_tr"] == 25
    with pytest.raises(ValueError):
        m.step_agreement(slow[:74], slow[:74], 150.0, 20)


# ---- duty_cycle ---------------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.5, 0.48, 0.53])
def test_duty_cycle_known_answer(duty):
    t, v = trapezoid_clock(200 * PS, duty, 20 * PS, 12, 0.5 * PS)
    d, n = m.duty_cycle(t, v, 0.5, 0.0, t[-1])
    # the crossing at 0.5 of a 20 ps ramp lies 10 ps into each edge, rise and fall alike
    assert d == pytest.approx(duty, abs=2e-4)
    assert n >= 10


def test_duty_cycle_tells_high_from_low():
    t, v = trapezoid_clock(200 * PS, 0.45, 20 * PS, 12, 0.5 * PS)
    d_hi, _ = m.duty_cycle(t, v, 0.5, 0.0, t[-1])
    d_lo, _ = m.duty_cycle(t, 1.0 - v, 0.5, 0.0, t[-1])
    assert d_hi == pytest.approx(0.45, abs=2e-4)
    assert d_lo == pytest.approx(0.55, abs=2e-4)


def test_duty_cycle_unequal_edges_at_the_crossing():
    # a slow fall moves the falling crossing by half its extra length: 40 ps fall, 10 ps rise
    period, high = 200 * PS, 100 * PS
    t = np.arange(0, 10 * period, 0.25 * PS)
    ph = np.mod(t, period)
    v = np.where(ph < high, np.clip(ph / (10 * PS), 0, 1), np.clip(1 - (ph - high) / (40 * PS), 0, 1))
    d, _ = m.duty_cycle(t, v, 0.5, 0.0, t[-1])
    assert d == pytest.approx((high + 20 * PS - 5 * PS) / period, abs=2e-4)


def test_duty_cycle_window_counts_only_complete_periods():
    t, v = trapezoid_clock(200 * PS, 0.4, 20 * PS, 12, 0.5 * PS)
    d, n = m.duty_cycle(t, v, 0.5, 250 * PS, 1050 * PS)
    assert n == 3 and d == pytest.approx(0.4, abs=2e-4)


def test_duty_cycle_refuses_too_few_periods_and_glitches():
    t, v = trapezoid_clock(200 * PS, 0.5, 20 * PS, 12, 0.5 * PS)
    with pytest.raises(ValueError, match="complete period"):
        m.duty_cycle(t, v, 0.5, 0.0, 300 * PS)
    g = v.copy()
    g[(t > 450 * PS) & (t < 455 * PS)] = 0.0       # a glitch low inside a high phase
    with pytest.raises(ValueError, match="median"):
        m.duty_cycle(t, g, 0.5, 0.0, t[-1])
    h = v.copy()
    h[(t > 480 * PS) & (t < 630 * PS)] = 1.0       # a missing fall (and the next rise with it)
    with pytest.raises(ValueError, match="median|falling crossings"):
        m.duty_cycle(t, h, 0.5, 0.0, t[-1])
    with pytest.raises(ValueError):
        m.duty_cycle(t, v[:-3], 0.5, 0.0, t[-1])

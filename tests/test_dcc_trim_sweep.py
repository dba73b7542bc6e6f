"""Tests of benches/dcc_trim_sweep.py (the design sweep of dcc_trim): the mismatch rule, the trim
code's bits and sources, the per-code measurement on clocks with known edges, the sweep figures
(range, steps, a step that goes backwards) and the refusal of garbled input."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dcc_trim_sweep as sw  # noqa: E402

PS = 1e-12


# ------------------------------------------------------------------------------ mismatch rule
def test_sigma_vt_follows_the_stated_rule():
    # 1.2 mV um / sqrt(1 * 0.0705 um * 0.020 um) = 31.96 mV
    assert sw.sigma_vt_v(1, 20) == pytest.approx(31.96e-3, rel=1e-3)
    assert sw.sigma_vt_v(4, 20) == pytest.approx(sw.sigma_vt_v(1, 20) / 2, rel=1e-9)
    assert sw.sigma_vt_v(1, 80) == pytest.approx(sw.sigma_vt_v(1, 20) / 2, rel=1e-9)
    for bad in ((0, 20), (1, 0), (1, -20)):
        with pytest.raises(ValueError):
            sw.sigma_vt_v(*bad)


def _block(n, nfin=2):
    lines = [".subckt blk a b vdd vss", "Ra a b {1k*res_scale}"]
    lines += [f"Nmn{k} a b vss vss nmos_rvt l=20n nfin={nfin} asej={{1}}" for k in range(n)]
    return "\n".join(lines + ["Cw a vss {0.15f*cap_scale}", ".ends blk"])


def test_mismatch_only_on_devices_with_the_stated_spread():
    text, n = sw.with_mismatch(_block(3000), np.random.default_rng(7))
    assert n == 3000
    vals = []
    for line in text.splitlines():
        if line.startswith("N"):
            vals.append(float(line.split("delvtrand=")[1]))
        else:
            assert "delvtrand" not in line            # resistor, capacitor, subckt lines untouched
    vals = np.array(vals)
    assert abs(vals.mean()) < 0.1 * sw.sigma_vt_v(2, 20)
    assert vals.std() == pytest.approx(sw.sigma_vt_v(2, 20), rel=0.05)
    # fixed seed, same draws; another seed, other draws
    again, _ = sw.with_mismatch(_block(3000), np.random.default_rng(7))
    other, _ = sw.with_mismatch(_block(3000), np.random.default_rng(8))
    assert again == text and other != text


def test_mismatch_refuses_a_device_without_length_or_with_an_offset():
    with pytest.raises(ValueError):
        sw.with_mismatch("Nm1 a b c c nmos_rvt nfin=2", np.random.default_rng(1))
    with pytest.raises(ValueError):
        sw.with_mismatch("Nm1 a b c c nmos_rvt l=20n nfin=2 delvtrand=0.01", np.random.default_rng(1))


# ------------------------------------------------------------------------------ code and sources
def test_code_bits_msb_first():
    assert sw.code_bits(32) == [1, 0, 0, 0, 0, 0]
    assert sw.code_bits(5) == [0, 0, 0, 1, 0, 1]
    assert sw.code_bits(63) == [1] * 6
    for bad in (64, -1, 1.5, "3"):
        with pytest.raises(ValueError):
            sw.code_bits(bad)


def test_trim_sources_step_each_bit_at_the_start_of_each_hold():
    text = sw.trim_sources([0, 63, 1], 0.7, settle=1e-9, hold=1e-9, edge=10e-12)
    lines = {ln.split()[0]: ln for ln in text.splitlines()}
    assert set(lines) == {f"Vt{k}" for k in range(6)}
    # trim5: 0, then vdd from 2 ns (code 63), then 0 from 3 ns (code 1)
    assert "pwl(0 0 1.990000e-09 0 2.000000e-09 0.7 2.990000e-09 0.7 3.000000e-09 0)" in lines["Vt5"]
    # trim0 stays at vdd after code 63 (code 1 has bit 0 set)
    assert lines["Vt0"].endswith("2.990000e-09 0.7 3.000000e-09 0.7)")
    with pytest.raises(ValueError):
        sw.trim_sources([0, 64], 0.7)


def test_window_is_the_end_of_each_hold():
    t0, t1 = sw.window(0)
    assert t1 == pytest.approx(sw.SETTLE_S + sw.HOLD_S)
    assert t1 - t0 == pytest.approx(sw.MEAS_PERIODS * sw.PERIOD)
    assert sw.window(3)[1] == pytest.approx(sw.SETTLE_S + 4 * sw.HOLD_S)
    with pytest.raises(ValueError):
        sw.window(-1)


# ------------------------------------------------------------------------------ one code
def _clock(t, period, t_rise, t_fall, edge=20 * PS):
    """Continuous 0..1 V trapezoid clock whose 0.5 V crossings rise at t_rise + k*period and fall
    at t_fall + k*period (ramps `edge` long from 0 to 1 V)."""
    ph = np.mod(t - t_rise, period)
    high = np.mod(t_fall - t_rise, period)
    v_hi = np.minimum(0.5 + ph / edge, 0.5 + (high - ph) / edge)
    v_lo = np.maximum(0.5 - (ph - high) / edge, 0.5 - (period - ph) / edge)
    return np.clip(np.where(ph < high, v_hi, v_lo), 0.0, 1.0)


def test_code_point_known_delays_and_duty():
    per = 200 * PS
    t = np.arange(0, 3e-9, 0.25 * PS)
    vin = _clock(t, per, 10 * PS, 110 * PS)                       # 50 %
    vout = _clock(t, per, 90 * PS, 200 * PS)                      # rise +80 ps, fall +90 ps
    p = sw.code_point(t, vin, vout, 0.5, 1.0e-9, 1.6e-9)
    assert p["rise_s"] == pytest.approx(80 * PS, abs=0.05 * PS)
    assert p["fall_s"] == pytest.approx(90 * PS, abs=0.05 * PS)
    assert p["duty_pct"] == pytest.approx(55.0, abs=0.02)
    assert p["duty_in_pct"] == pytest.approx(50.0, abs=0.02)
    assert p["high_s"] == pytest.approx(110 * PS, abs=0.05 * PS)
    assert p["period_s"] == pytest.approx(per, rel=1e-6)
    # the edges the other way round: the fall comes earlier, the duty is lower
    vout2 = _clock(t, per, 100 * PS, 180 * PS)                    # rise +90 ps, fall +70 ps
    q = sw.code_point(t, vin, vout2, 0.5, 1.0e-9, 1.6e-9)
    assert q["duty_pct"] == pytest.approx(40.0, abs=0.02)
    assert q["rise_s"] == pytest.approx(90 * PS, abs=0.05 * PS)
    assert q["fall_s"] == pytest.approx(70 * PS, abs=0.05 * PS)


def test_code_point_refuses_missing_edges():
    per = 200 * PS
    t = np.arange(0, 3e-9, 0.25 * PS)
    vin = _clock(t, per, 10 * PS, 110 * PS)
    with pytest.raises(ValueError):                               # out never toggles
        sw.code_point(t, vin, np.zeros_like(t), 0.5, 1.0e-9, 1.6e-9)
    with pytest.raises(ValueError):                               # a window shorter than a cycle
        sw.code_point(t, vin, vin, 0.5, 1.0e-9, 1.1e-9)
    with pytest.raises(ValueError):                               # garbled samples
        sw.code_point(t, vin, np.full_like(t, np.nan), 0.5, 1.0e-9, 1.6e-9)


# ------------------------------------------------------------------------------ sweep figures
def _linear(step_ps=0.8, n=64):
    codes = np.arange(n)
    high = (130 - step_ps * codes) * PS
    rise = (80 + step_ps / 2 * codes) * PS
    fall = (80 - step_ps / 2 * codes) * PS
    return codes, high, rise, fall


def test_figures_of_a_linear_trim():
    f = sw.trim_figures(*_linear())
    assert f["range_up_ps"] == pytest.approx(32 * 0.8)
    assert f["range_down_ps"] == pytest.approx(31 * 0.8)
    assert f["step_high_max_ps"] == pytest.approx(0.8)
    assert f["step_high_min_ps"] == pytest.approx(0.8)
    assert f["step_edge_max_ps"] == pytest.approx(0.4)
    assert f["backwards"] == 0


def test_figures_pick_the_worst_step_wherever_it_stands():
    for where in (1, 62):                                         # both orders
        codes, high, rise, fall = _linear()
        high = high.copy()
        high[where:] -= 1.0 * PS                                  # one step of 1.8 ps
        rise = rise.copy()
        rise[where:] += 1.5 * PS                                  # one edge moves 1.9 ps there
        f = sw.trim_figures(codes, high, rise, fall)
        assert f["step_high_max_ps"] == pytest.approx(1.8)
        assert f["step_high_min_ps"] == pytest.approx(0.8)
        assert f["step_edge_max_ps"] == pytest.approx(1.9)


def test_figures_count_a_step_that_goes_backwards():
    codes, high, rise, fall = _linear()
    high = high.copy()
    high[40:] += 1.2 * PS                                         # 39 -> 40 raises the high time
    f = sw.trim_figures(codes, high, rise, fall)
    assert f["backwards"] == 1
    assert f["step_high_min_ps"] == pytest.approx(-0.4)
    # the sense: a trim whose larger code raises the duty goes backwards at every step
    g = sw.trim_figures(codes, high[::-1], rise, fall)
    assert g["backwards"] == 63 - 1 and g["range_up_ps"] < 0


def test_figures_refuse_garbled_sweeps():
    codes, high, rise, fall = _linear()
    with pytest.raises(ValueError):
        sw.trim_figures(codes[::-1], high, rise, fall)            # not ascending
    with pytest.raises(ValueError):
        sw.trim_figures(codes, high[:-1], rise, fall)             # lengths differ
    bad = high.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        sw.trim_figures(codes, bad, rise, fall)
    with pytest.raises(ValueError):
        sw.trim_figures(codes[:20], high[:20], rise[:20], fall[:20])   # no centre code
    with pytest.raises(ValueError):
        sw.trim_figures(np.r_[codes[:10], codes[11:]], np.r_[high[:10], high[11:]],
                        np.r_[rise[:10], rise[11:]], np.r_[fall[:10], fall[11:]])  # a code missing


# ------------------------------------------------------------------------------ the deck
def test_make_deck_from_the_check_deck():
    check = (ROOT / "benches" / "dcc_trim_check.sp").read_text()
    d = sw.make_deck(check, "slow", [31, 32], {"d2s": "d2s.sp",
                                                "dcc_trim": "dcc_trim.sp"})
    assert "7nm_SS.pm" in d and ".temp 105" in d and "res_scale=1.2 cap_scale=1.2" in d
    assert ".param vtop=0.4" in d and ".param code=" not in d
    assert "Vt5 st5 0 pwl(0 0 " in d and "wrdata sweep.txt v(in) v(out) i(Vddt)" in d
    assert "meas tran" not in d and ".include d2s.sp" in d
    stop = sw.SETTLE_S + 2 * sw.HOLD_S
    assert f".tran 0.5p {stop:.6e} 0 0.5p uic" in d
    with pytest.raises(ValueError):
        sw.make_deck(check.replace("* TRIM-END", "* (end)"), "slow", [31, 32], {})
    with pytest.raises(KeyError):
        sw.make_deck(check, "nowhere", [31, 32], {})

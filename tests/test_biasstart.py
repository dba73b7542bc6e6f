"""egal.biasstart: the settling time, the tail's time constant and the figures of bench bias_start."""

import math

import numpy as np
import pytest

from egal import biasstart, design


def _tail(final, amp, tau, t0, t_end=100e-6, step=10e-9):
    t = np.arange(0.0, t_end, step)
    y = np.where(t < t0, final + amp, final + amp * np.exp(-(t - t0) / tau))
    return t, y


@pytest.mark.parametrize("amp", [140.0, -140.0])
def test_settle_time_known_answer_both_sides(amp):
    # from above and from below: final + amp e^{-(t - t0)/tau} enters +-1 at t0 + tau ln|amp|
    t, y = _tail(5.0, amp, 6.5e-6, 8e-6)
    got = biasstart.settle_time(t, y, 5.0, 1.0)
    assert got == pytest.approx(8e-6 + 6.5e-6 * math.log(140.0), abs=20e-9)


def test_settle_time_catches_a_factor_of_two_in_tau():
    t, y = _tail(0.0, 100.0, 3e-6, 1e-6)
    t2, y2 = _tail(0.0, 100.0, 6e-6, 1e-6)
    a, b = biasstart.settle_time(t, y, 0.0, 1.0), biasstart.settle_time(t2, y2, 0.0, 1.0)
    assert (b - 1e-6) / (a - 1e-6) == pytest.approx(2.0, rel=0.01)


def test_settle_time_takes_the_last_exit_not_the_first_entry():
    # a wave that passes through the band, leaves it and comes back: the settling is the second entry
    t = np.linspace(0, 10e-6, 1001)
    y = np.where(t < 2e-6, 10.0, np.where(t < 4e-6, 0.0, np.where(t < 6e-6, 3.0, 0.2)))
    assert biasstart.settle_time(t, y, 0.0, 1.0) == pytest.approx(6e-6, abs=11e-9)


def test_settle_time_refuses_a_run_that_ends_outside():
    t, y = _tail(0.0, 100.0, 30e-6, 1e-6, t_end=20e-6)
    with pytest.raises(ValueError, match="too short"):
        biasstart.settle_time(t, y, 0.0, 1.0)


@pytest.mark.parametrize("bad", ["nan", "backwards", "short", "tol"])
def test_settle_time_refuses_garbled_input(bad):
    t, y = _tail(0.0, 10.0, 1e-6, 1e-6)
    tol = 1.0
    if bad == "nan":
        y = y.copy()
        y[50] = np.nan
    elif bad == "backwards":
        t = t.copy()
        t[100], t[101] = t[101], t[100]
    elif bad == "short":
        t, y = t[:5], y[:5]
    else:
        tol = 0.0
    with pytest.raises(ValueError):
        biasstart.settle_time(t, y, 0.0, tol)


@pytest.mark.parametrize("amp", [250.0, -250.0])
def test_tail_tau_known_answer(amp):
    t, y = _tail(-3.0, amp, 10.6e-6, 7e-6, t_end=150e-6)
    assert biasstart.tail_tau(t, y, -3.0, 7e-6 + 30e-9, 2.0) == pytest.approx(10.6e-6, rel=1e-3)


def test_tail_tau_refuses_a_growing_or_flat_deviation():
    t = np.linspace(0, 50e-6, 5001)
    with pytest.raises(ValueError):
        biasstart.tail_tau(t, 1.0 + 0 * t, 0.0, 1e-6, 0.1)     # no decay to half its value
    with pytest.raises(ValueError):
        biasstart.tail_tau(t, np.exp(t / 1e-5), 0.0, 1e-6, 0.1)


def test_off_time_counts_the_release_and_the_bias_state():
    n = biasstart.BIAS_CYCLES
    assert n == 2048
    assert biasstart.off_time(1e-6, n) == pytest.approx(1e-6 + 2050 * design.T_REF)
    with pytest.raises(ValueError):
        biasstart.off_time(0.0, n)
    with pytest.raises(ValueError):
        biasstart.off_time(1e-6, 0)


def test_measure_on_a_made_up_start():
    # the current (the sense source's sign: negative) slews to 140 LSB beyond its final value while the switch is on,
    # steps by 0.3 LSB at the edge and then decays with 6.5 us
    lsb = -0.2e-6
    final = -666e-6
    t = np.arange(0.0, 120e-6, 1e-9)
    t_off = 7.5605e-6
    y = np.where(t < 5e-6, final * t / 5e-6, final + 140 * lsb)
    tail = final + (140.3 * lsb) * np.exp(-(t - t_off) / 6.5e-6)
    y = np.where(t >= t_off, tail, y)
    r = biasstart.measure(t, y, 0 * t + 0.40, 0 * t + 0.384, final, lsb, t_off, 399, 1e-6)
    assert r.before_off_lsb == pytest.approx(140.0, abs=0.01)
    assert r.tail_lsb == pytest.approx(140.3 * math.exp(-30e-9 / 6.5e-6), abs=0.02)
    assert r.kick_lsb == pytest.approx(r.tail_lsb - 140.0, abs=0.01)
    assert r.tail_tau_s == pytest.approx(6.5e-6, rel=1e-3)
    assert r.t_bias_s == pytest.approx(t_off + 6.5e-6 * math.log(140.3), abs=5e-9)
    assert r.pg_pbias_mv == pytest.approx(16.0)
    assert r.tail_rate_lsb_us(0.0) == pytest.approx(r.tail_lsb / 6.5, rel=1e-3)
    # a run whose end is not the operating point is refused
    with pytest.raises(ValueError, match="operating"):
        biasstart.measure(t, y, 0 * t, 0 * t, final + 5 * lsb, lsb, t_off, 399, 1e-6)


def test_read_tran_and_ops_refuse_garbled_input(tmp_path):
    p = tmp_path / "r.txt"
    with pytest.raises(RuntimeError):
        biasstart.read_tran(p)
    p.write_text("time i(vsense) v(xidac.pg)\n" + "\n".join("0 1 2" for _ in range(200)))
    with pytest.raises(RuntimeError):
        biasstart.read_tran(p)
    p.write_text("time a b c d\n" + "\n".join(f"{k} 1 2 x 3" for k in range(200)))
    with pytest.raises(RuntimeError):
        biasstart.read_tran(p)
    ok = "\n".join(f"i(vsense) = -6.6e-04\nv(xidac.pg) = 4.0e-01\nv(xidac.pbias) = 3.9e-01" for _ in range(3))
    assert len(biasstart.read_ops(ok)) == 3
    with pytest.raises(RuntimeError):
        biasstart.read_ops(ok.rsplit("i(vsense)", 1)[0])
    with pytest.raises(RuntimeError):
        biasstart.read_ops(ok.replace("-6.6e-04", "nan", 1))


def test_decks_carry_the_switch_port_and_refuse_bad_times():
    top = "* t\n"
    d = biasstart.deck_tran(top, 0.7, 399, 0.392, 1e-6, 7.56e-6)
    assert "xidac c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 bias_fast iout vdd 0 idac" in d
    assert "xo_fs 0 vdd fsi bias_fast BUFx2_ASAP7_75t_R" in d
    assert "uic" in d
    # code 399 = 0110001111b: bit 9 low, bit 8 high
    assert "Rc9 c9 0 1" in d and "Rc8 c8 vdd 1" in d and "Rc0 c0 vdd 1" in d
    with pytest.raises(ValueError):
        biasstart.deck_tran(top, 0.7, 399, 0.392, 8e-6, 7.56e-6)
    with pytest.raises(ValueError):
        biasstart.deck_tran(top, 0.7, 1024, 0.392, 1e-6, 7.56e-6)
    o = biasstart.deck_op(top, 0.7, 399, 0.392)
    assert o.count("\nop\n") == 3 and "Vfs fsi 0 0" in o


def test_lock_from_power_up_takes_the_later_of_the_bias_and_bias_end():
    # the DAC settled after BIAS's end: its t_bias, then the lock after BIAS (12 us - 3 us)
    assert biasstart.lock_from_power_up(10e-6, 7.56e-6, 12e-6, 3e-6) == pytest.approx(19e-6, abs=1e-15)
    # settled before BIAS's end: the search cannot start before bias_fast falls (7.56 + 9 us, not 5 + 9)
    assert biasstart.lock_from_power_up(5e-6, 7.56e-6, 12e-6, 3e-6) == pytest.approx(16.56e-6, abs=1e-15)
    # a lock before the end of BIAS, a missing or garbled time: refused
    with pytest.raises(ValueError):
        biasstart.lock_from_power_up(5e-6, 7.56e-6, 2e-6, 3e-6)
    for bad in (float("nan"), -1e-6, None, True):
        with pytest.raises(ValueError):
            biasstart.lock_from_power_up(bad, 7.56e-6, 12e-6, 3e-6)
        with pytest.raises(ValueError):
            biasstart.lock_from_power_up(5e-6, bad, 12e-6, 3e-6)


def test_deck_tran_cf_ties_the_lines_active_low():
    d = biasstart.deck_tran_cf("* top\n", 0.7, (5, 3), 0.39, 1e-6, 7.56e-6)
    # coarse 5: legs 0 and 2 on (their lines at 0), leg 1 off (at the supply); fine 3: cells 0..2 on
    assert "Rl_cl0 cl0 0 1" in d and "Rl_cl1 cl1 vdd 1" in d and "Rl_cl2 cl2 0 1" in d
    assert "Rl_fl2 fl2 0 1" in d and "Rl_fl3 fl3 vdd 1" in d and "Rl_fl62 fl62 vdd 1" in d
    assert d.count("Rl_") == 69 and d.count("Cw_cl") == 6 and d.count("Cw_fl") == 63
    assert " bias_fast iout vdd 0 idac_cf" in d and "tran 1.0000e-08" in d
    with pytest.raises(ValueError):
        biasstart.deck_tran_cf("* top\n", 0.7, (5, 3), 0.39, 8e-6, 7.56e-6)     # the ramp after the switch
    with pytest.raises(ValueError):
        biasstart.deck_tran_cf("* top\n", 0.7, (64, 3), 0.39, 1e-6, 7.56e-6)


def test_read_ops_one_counts_and_values():
    log = "i(vsense) = 6.77e-04\nv(xidac.pg) = 4.34e-01\nv(xidac.pbias) = 4.34e-01\n"
    assert biasstart.read_ops_one(log) == pytest.approx((6.77e-4, 0.434, 0.434))
    with pytest.raises(RuntimeError):
        biasstart.read_ops_one(log.replace("v(xidac.pg) = 4.34e-01\n", ""))
    with pytest.raises(RuntimeError):
        biasstart.read_ops_one(log + "i(vsense) = 1e-3\n")
    with pytest.raises(RuntimeError):
        biasstart.read_ops_one(log.replace("6.77e-04", "nan"))


def test_cf_codes_at_every_corner():
    assert set(biasstart.CF_CODE) == set(biasstart.CODE)
    assert all(0 <= c < 64 and 8 <= f <= 55 for c, f in biasstart.CF_CODE.values())

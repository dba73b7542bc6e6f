"""egal.supply (the supply response on transistors and its figures) and egal.cycle.Plant's supply input."""

import math
import os
import resource
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from egal import corner, cycle, design, supply

CASES = Path(__file__).resolve().parent / "cases"
T = design.T_REF


def one_pole(f, h0, hinf, tau, cff):
    w = 2j * math.pi * np.asarray(f)
    return hinf + (h0 - hinf) / (1 + w * tau) + w * cff


# ---------------------------------------------------------------------------------------------- the .ac and its fit
def test_read_ac_and_fit_known_answer():
    # tests/cases/supply_ac_good.txt: h0 1.6 mA/V, h_inf 0.2 mA/V, tau 5 us, 1 pF of feed, 1 Hz to 1 GHz
    f, h = supply.read_ac(CASES / "supply_ac_good.txt")
    assert f.size == 91 and f[0] == 1.0 and f[-1] == pytest.approx(1e9)
    fit = supply.fit_one_pole(f, h)
    assert fit.h0_a_per_v == pytest.approx(1.6e-3, rel=1e-5)
    assert fit.hinf_a_per_v == pytest.approx(2.0e-4, rel=1e-4)
    assert fit.tau_s == pytest.approx(5e-6, rel=1e-4)
    assert fit.cff_f == pytest.approx(1e-12, rel=1e-3)
    assert fit.worst_rel < 1e-6 and fit.f_max == pytest.approx(1e7, rel=0.02)
    assert fit.corner_hz == pytest.approx(1 / (2 * math.pi * 5e-6))
    assert np.allclose(fit.h(f[:60]), h[:60], rtol=1e-5)


def test_fit_scales_and_keeps_the_sign():
    f = np.logspace(0, 7, 71)
    a = supply.fit_one_pole(f, one_pole(f, 1.6e-3, 2e-4, 10e-6, 0))
    assert a.tau_s == pytest.approx(10e-6, rel=1e-4)            # twice the time constant: twice tau
    b = supply.fit_one_pole(f, one_pole(f, -0.8e-3, 1e-4, 2e-6, 0))
    assert b.h0_a_per_v == pytest.approx(-0.8e-3, rel=1e-5) and b.hinf_a_per_v == pytest.approx(1e-4, rel=1e-3)
    assert b.tau_s == pytest.approx(2e-6, rel=1e-4)


def test_fit_refuses_two_poles_and_garbled_input():
    f = np.logspace(0, 7, 71)
    # two parts of equal size, 100 times apart in time: not one pole
    h = one_pole(f, 1e-3, 0, 100e-6, 0) + one_pole(f, 1e-3, 0, 1e-6, 0)
    with pytest.raises(ValueError, match="not one pole"):
        supply.fit_one_pole(f, h)
    good = one_pole(f, 1.6e-3, 2e-4, 5e-6, 0)
    bad = good.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        supply.fit_one_pole(f, bad)
    with pytest.raises(ValueError):
        supply.fit_one_pole(f[:5], good[:5])
    with pytest.raises(ValueError):
        supply.fit_one_pole(f, good[:-1])
    with pytest.raises(ValueError, match="edge"):                # the corner far below the swept band
        fhi = np.logspace(5, 7, 41)
        supply.fit_one_pole(fhi, one_pole(fhi, 1.6e-3, 2e-4, 1e-3, 0))
    with pytest.raises(ValueError):
        supply.read_ac(CASES / "supply_ac_ragged.txt")
    with pytest.raises(ValueError):
        supply.read_ac(CASES / "supply_ac_nocol.txt")
    with pytest.raises(ValueError):
        supply.read_ac(CASES / "no_such_file.txt")


# ---------------------------------------------------------------------------------------------- response and figures
def test_compose_and_response_in_time():
    fit = supply.DacSupplyFit(h0_a_per_v=1.6e-3, hinf_a_per_v=2e-4, tau_s=5e-6, cff_f=0, worst_rel=0, f_max=1e7)
    r = supply.compose(0.5e9, 5e12, fit)                     # 0.5 MHz/mV at once, k_i 5 GHz/mA
    assert r.parts == ((pytest.approx(7e9), 5e-6),)           # 5e12 * 1.4e-3 A/V = 7 MHz/mV
    assert r.dc_hz_per_v == pytest.approx(7.5e9)
    t = np.array([-1e-9, 0.0, 5e-6, 1e-3])
    assert np.allclose(r.at(t, 0.01), [0, 5e6, 5e6 + 70e6 * (1 - math.exp(-1)), 75e6])
    assert r.plant_parts() == ((0.5e9, 0.0), (pytest.approx(7e9), 5e-6))
    with pytest.raises(ValueError):
        supply.compose(0.5e9, -5e12, fit)
    with pytest.raises(ValueError):
        supply.compose(0.5e9, 5e12, "fit")
    with pytest.raises(ValueError):
        supply.SupplyResponse(0.5e9, ((7e9, 0.0),))


def test_codes_per_mv():
    # 7.5 MHz/mV against 0.9 MHz a code: the code falls 8.33 a millivolt of rise
    assert supply.codes_per_mv(7.5e9, 0.9e6) == pytest.approx(-8.3333, rel=1e-4)
    assert supply.codes_per_mv(-7.5e9, 1.8e6) == pytest.approx(4.1667, rel=1e-4)
    with pytest.raises(ValueError):
        supply.codes_per_mv(7.5e9, 0)
    with pytest.raises(ValueError):
        supply.codes_per_mv(float("nan"), 1e6)


def test_code_margin_both_orders_and_rails():
    a = [("slow 0.735", 100.0), ("slow 0.665", 990.0)]
    assert supply.code_margin(a) == (33.0, "slow 0.665", "high")
    assert supply.code_margin(a[::-1]) == (33.0, "slow 0.665", "high")
    b = [("x", 20.0), ("y", 980.0)]
    assert supply.code_margin(b) == (20.0, "x", "low") == supply.code_margin(b[::-1])
    assert supply.code_margin([("over", 1100.0), ("in", 500.0)]) == (-77.0, "over", "high")
    with pytest.raises(ValueError):
        supply.code_margin([])
    with pytest.raises(ValueError):
        supply.code_margin([("n", float("nan"))])
    with pytest.raises(ValueError):
        supply.code_margin([500.0])


def test_longest_run():
    assert supply.longest_run([0, 1, 1, 1, 0, 0]) == (3, 1)
    assert supply.longest_run([1, 1, 0, 0, 0, 0, 1]) == (4, 2)
    assert supply.longest_run([1]) == (1, 0)
    with pytest.raises(ValueError):
        supply.longest_run([0, 2, 1])
    with pytest.raises(ValueError):
        supply.longest_run([])


def fake_trace(err, early, lock):
    n = len(err)
    return SimpleNamespace(err_s=np.array(err, dtype=float), early=np.array(early), lock=np.array(lock),
                           t_s=np.arange(n) * T)


def test_step_figures_known_trace_both_orders():
    # locked, a step at edge 4: a positive peak of 30 ps and a negative one of 20 ps, lock lost at 6, back at 9
    err = np.array([1, -1, 1, -1, 10, 30, 5, -20, -5, 1, -1, 1]) * 1e-12
    early = [1, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1]
    lock = [1, 1, 1, 1, 1, 1, 0, 0, 0, 1, 1, 1]
    f = supply.step_figures(fake_trace(err, early, lock), 4)
    assert f["peak_ps"] == pytest.approx(30) and f["peak_sign"] == 1
    assert f["run"] == 3 and f["lost"] and f["losses"] == 1 and f["locked_before"]
    assert f["relock_us"] == pytest.approx(5 * T * 1e6) and f["slips"] == 0
    # up to the edge where lock falls (6, its decision included): the 30 ps and a run of 3 (edges 4 to 6)
    assert f["peak_tracking_ps"] == pytest.approx(30) and f["run_tracking"] == 3
    assert f["first_loss_us"] == pytest.approx(2 * T * 1e6)
    late = err.copy()
    late[5] = 3e-12                                       # the largest before the loss is now 10 ps at edge 4
    assert supply.step_figures(fake_trace(late, early, lock), 4)["peak_tracking_ps"] == pytest.approx(10)
    # the other sign larger: the peak is the negative one
    g = supply.step_figures(fake_trace(-err, early, lock), 4)
    assert g["peak_ps"] == pytest.approx(30) and g["peak_sign"] == -1
    err2 = err.copy()
    err2[7] = -40e-12
    assert supply.step_figures(fake_trace(err2, early, lock), 4)["peak_sign"] == -1
    # held: no loss, relock 0; ends unlocked: nan
    h = supply.step_figures(fake_trace(err, early, [1] * 12), 4)
    assert not h["lost"] and h["losses"] == 0 and h["relock_us"] == 0.0
    assert h["peak_tracking_ps"] == pytest.approx(30) and h["run_tracking"] == 3 and math.isnan(h["first_loss_us"])
    u = supply.step_figures(fake_trace(err, early, [1] * 6 + [0] * 6), 4)
    assert u["lost"] and math.isnan(u["relock_us"])
    # a slip: a jump over a quarter period
    s = err.copy()
    s[8] = s[7] + T / 2
    assert supply.step_figures(fake_trace(s, early, lock), 4)["slips"] == 2


def test_step_figures_refuses_garbled_input():
    err = [0.0] * 10
    with pytest.raises(ValueError):
        supply.step_figures(fake_trace(err, [0] * 9, [1] * 10), 3)
    with pytest.raises(ValueError):
        supply.step_figures(fake_trace(err, [0] * 10, [1] * 10), 0)
    with pytest.raises(ValueError):
        supply.step_figures(fake_trace(err, [0] * 10, [1] * 10), 2.0)
    bad = list(err)
    bad[3] = float("nan")
    with pytest.raises(ValueError):
        supply.step_figures(fake_trace(bad, [0] * 10, [1] * 10), 3)


def test_fast_slope():
    # 5 MHz at once, a transient of 3 MHz over the first 2 ns, a slow rise of 1 MHz a 10 ns that slow() knows:
    # the 5 MHz is what is left
    tm = np.arange(250) * 0.2e-9
    f = 5.0e9 + np.where(tm > 0, 5e6 + 1e14 * tm + np.where(tm < 2e-9, 3e6, 0.0), 0.0)
    rise = lambda t: 1e14 * np.asarray(t)
    assert supply.fast_slope(tm, f, 5.0e9, 0.01, slow=rise) == pytest.approx(5e8, rel=1e-9)
    assert supply.fast_slope(tm, 2 * 5.0e9 - f, 5.0e9, -0.01, slow=lambda t: -rise(t)) == pytest.approx(5e8, rel=1e-9)
    assert supply.fast_slope(tm, f, 5.0e9, 0.02, slow=rise) == pytest.approx(2.5e8, rel=1e-9)
    # without slow(), the window's mean rise (3 MHz at 30 ns) stays in
    assert supply.fast_slope(tm, f, 5.0e9, 0.01) == pytest.approx(8e8, rel=0.01)
    with pytest.raises(ValueError):
        supply.fast_slope(tm[:100], f[:100], 5.0e9, 0.01)      # no period in the window
    with pytest.raises(ValueError):
        supply.fast_slope(tm, f, 5.0e9, 0.0)
    with pytest.raises(ValueError):
        supply.fast_slope(tm, f[:-1], 5.0e9, 0.01)


# ---------------------------------------------------------------------------------------------- the cycle model's input
def linear_tuning(f0=5.0e9, df=1e6):
    from egal.tuning import Tuning
    return Tuning([(b, c, f0 + df * (c - 512) - 0.2e9 * b) for b in range(16) for c in (0, 512, 1023)])


def test_plant_supply_offset_and_its_mean():
    p = cycle.Plant(linear_tuning(), supply_steps=((1e-6, 0.01), (3e-6, -0.004)),
                    supply_response=((0.5e9, 0.0), (7e9, 5e-6)))
    assert p.supply_hz(0.999e-6) == 0.0
    assert p.supply_hz(1e-6) == pytest.approx(5e6)
    assert p.supply_hz(6e-6) == pytest.approx(5e6 + 70e6 * (1 - math.exp(-1)) - 2e6 - 28e6 * (1 - math.exp(-0.6)))
    # the exact mean against a fine numeric one, across the first step and across both
    for a, b in ((0.99e-6, 1.01e-6), (0.5e-6, 4e-6), (2e-6, 2.0032e-6)):
        t = np.linspace(a, b, 200001)
        num = np.trapezoid([p.supply_hz(x) for x in t], t) / (b - a)
        assert p.supply_mean_hz(a, b) == pytest.approx(num, rel=1e-4, abs=1.0)
    with pytest.raises(ValueError):
        p.supply_mean_hz(2e-6, 1e-6)
    for bad in (dict(supply_steps=((-1e-6, 0.01),)), dict(supply_steps=((1e-6,),)),
                dict(supply_response=((1e9, -1e-6),)), dict(supply_response=((float("nan"), 0.0),)),
                dict(supply_steps=0.01), dict(supply_steps=((True, 0.01),))):
        with pytest.raises(ValueError):
            cycle.Plant(linear_tuning(), **bad)


def test_loop_phase_moves_by_the_supply_offset():
    """Open loop (the logic's reset outputs): over the edges after a 10 mV step with an immediate 2 MHz/mV, the
    ring's phase runs ahead of the plant without it by 20 MHz x time / N_DIV, and twice that for 20 mV."""
    gaps = []
    for dv in (0.010, 0.020):
        runs = []
        for steps in ((), ((2 * T, dv),)):
            p = cycle.Plant(linear_tuning(), supply_steps=steps, supply_response=((2e9, 0.0),))
            lp = cycle.Loop(p, n_cycles=20, seed=1)
            for k in range(12):
                lp.advance(k)
            runs.append(lp.phi)
        gaps.append(runs[1] - runs[0])
    assert gaps[0] == pytest.approx(0.010 * 2e9 * 9 * T / design.N_DIV, rel=1e-9)
    assert gaps[1] == pytest.approx(2 * gaps[0], rel=1e-9)


def test_locked_loop_holds_a_small_step_and_loses_a_large_one():
    """Typical table, noiseless: the tracking gear holds a step of 0.2 MHz (below the 0.8 code that kp + 254 ki
    makes up within run_max) and loses lock on a step of 3 MHz (the lock-slip note's figures)."""
    tu = cycle.corner_tuning("typical")
    b, c5 = cycle.preset_for(tu)
    k = 1200
    out = []
    for hz in (0.2e6, 3e6):
        p = cycle.Plant(tu, supply_steps=((k * T, 0.001),), supply_response=((hz / 0.001, 0.0),))
        tr = cycle.run(p, n_cycles=2200, seed=1, mode="preset", preset_band=b, preset_code=int(round(c5)), step_s=0.0)
        out.append(supply.step_figures(tr, k))
    assert out[0]["locked_before"] and not out[0]["lost"] and out[0]["run"] < 254
    assert out[1]["locked_before"] and out[1]["lost"] and out[1]["run"] > 254


# ---------------------------------------------------------------------------------------------- on transistors
def test_dac_supply_ac_on_the_idac(tmp_path):
    """The idac at typical, 25 C, code 512 into 0.39 V (one op and one .ac, under a CPU-s): its DC sensitivity is
    some 1.75 uA/mV (scratch run, docs/notes/supply-step.md: 1.746 uA/mV, 0.201 above the corner, 699.5 uA; pg
    follows vdd by 0.9998 above the corner, 0.914 at DC). Its time constant is the filter's (Rf + 1.3k) Cf of
    blocks/idac.sp: 30.4 us with Rf 100k, Cf 300 pF in that run; (35k + 1.3k) x 190 pF = 6.9 us with the filter
    of the fast start (6.92 us from this test's own run), so a factor of 2 either way or the old filter fails."""
    c = supply.corner_files("typical", tmp_path)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    f, h, i_dc, h_pg = supply.dac_supply_ac(c, 512, 0.39)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    fit = supply.fit_one_pole(f, h)
    pg = supply.fit_one_pole(f, h_pg)
    # pg follows vdd above the corner (Cf), less at DC by the change of Vsg
    assert 0.999 < pg.hinf_a_per_v < 1.0 and 0.85 < pg.h0_a_per_v < 0.97 and pg.tau_s == pytest.approx(fit.tau_s, rel=0.02)
    assert 600e-6 < i_dc < 760e-6
    assert 1.2e-3 < fit.h0_a_per_v < 2.2e-3
    assert 0.12e-3 < fit.hinf_a_per_v < 0.35e-3
    assert 5.5e-6 < fit.tau_s < 8.5e-6
    assert after.ru_utime - before.ru_utime < 10


def test_idac_state_on_the_idac(tmp_path):
    """The idac's operating point at typical, 25 C, code 0 into 0.40 V (one op, under a CPU-s): pg where bench model's
    gate bias puts it (0.3976 V: bench model at typical, docs/notes/supply-step.md), pbias below it by the gates'
    leakage across Rf (blocks/idac.sp: 42 uV; 38 uV here), every named node of the block listed."""
    c = supply.corner_files("typical", tmp_path)
    st = supply.idac_state(c, 0, 0.40, 0.7)
    assert st["xidac.pg"] == pytest.approx(0.3976, abs=0.003)
    assert 0.0 < st["xidac.pg"] - st["xidac.pbias"] < 0.001
    assert {"xidac.sr", "xidac.sb", "xidac.s0", "xidac.s9", "xidac.g9", "xidac.pbias"} <= set(st)
    assert all(-0.05 < v < 0.75 for v in st.values())


def test_ring_runs_refuse_bad_input(tmp_path):
    c = corner.Corner(tmp_path, CASES / "rc_ok.sp", CASES / "rc_ok.sp", 0.7)
    with pytest.raises(ValueError):
        supply.ring_step(c, 4, 500, 5e9, 0.39, dv=0.0)
    with pytest.raises(ValueError):
        supply.ring_step(c, 4, 500, 5e9, 0.39, t_step_ns=2.0)       # fewer than ten periods before the step
    with pytest.raises(ValueError):
        supply.ring_step(c, 4, 500, 0.5e9, 0.39)                     # not a ring frequency
    with pytest.raises(ValueError):
        supply.ring_dc(c, 4, 500, 50e9, 0.7, 0.39)
    with pytest.raises(ValueError):
        supply.idac_state(c, 0, 0.9, 0.7)                            # iout above the supply
    with pytest.raises(ValueError):
        supply.dac_supply_ac(c, 0, 0.39, vdd_v=2.0)
    assert not list(tmp_path.glob("*.sp"))                           # nothing was written or run

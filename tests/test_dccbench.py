"""Tests of egal.dccbench's measurements: edge delays, the trim sweep's figures, the stepper's log, the
trial codes and a synthetic trim sweep with known delays; bad and garbled input fails."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from egal import dccbench as db  # noqa: E402

PS = 1e-12
NS = 1e-9
TB = db.TB


def test_edge_delays_known_answer():
    ref = np.array([1.0, 2.0, 3.0]) * NS
    out = np.array([0.5, 1.1, 2.3, 3.05]) * NS
    t, d = db.edge_delays(ref, out, 0.5 * NS)
    # 0.5 ns has no ref edge before it; 2.3 ns is 0.3 ns after 2.0; all under 0.5 ns
    assert np.allclose(t, [1.1e-9, 2.3e-9, 3.05e-9])
    assert np.allclose(d, [0.1e-9, 0.3e-9, 0.05e-9])
    t, d = db.edge_delays(ref, out, 0.2 * NS)
    assert np.allclose(d, [0.1e-9, 0.05e-9])


@pytest.mark.parametrize("ref, out, mx", [([2, 1], [1.5], 1), ([1, 2], [1.5, 1.4], 1), ([1, 2], [1.5], 0),
                                          ([[1, 2]], [1.5], 1)])
def test_edge_delays_refuses(ref, out, mx):
    with pytest.raises(ValueError):
        db.edge_delays(np.array(ref, float), np.array(out, float), mx)


def _sweep(rise, fall, period=200 * PS, duty_in=0.5):
    n = len(rise)
    duty = duty_in + (np.array(fall) - np.array(rise)) / period
    return db.TrimSweep(np.arange(n), np.array(rise, float), np.array(fall, float), duty, duty_in, period)


def test_sweep_figures_finds_the_largest_step_of_either_edge():
    n = 1 << TB
    rise = np.linspace(10, 30, n) * PS       # 20 ps over the range: 0.317 ps a code
    fall = np.linspace(30, 10, n) * PS
    rise2 = rise.copy()
    rise2[40:] += 1.0 * PS                    # one step of the rising edge 1.317 ps, codes 39 -> 40
    step, where, lo, hi = db.sweep_figures(_sweep(rise2, fall))
    assert step == pytest.approx((20 / 63 + 1.0) * PS, rel=1e-6) and where == (39, 40)
    fall2 = fall.copy()
    fall2[:10] += 2.0 * PS                    # the falling edge's step 9 -> 10: 2.317 ps, larger
    step, where, _, _ = db.sweep_figures(_sweep(rise2, fall2))
    assert step == pytest.approx((20 / 63 + 2.0) * PS, rel=1e-6) and where == (9, 10)
    # the range: the high time (fall - rise) from the centre to code 0 and to the top code
    _, _, lo, hi = db.sweep_figures(_sweep(rise, fall))
    mid = n // 2
    assert lo == pytest.approx((fall[0] - rise[0]) - (fall[mid] - rise[mid]), rel=1e-9)
    assert lo > 0 > hi


GOOD_LOG = """ngspice stuff
dcc_stepper: wait=1 start_ps=6500 sample_fall=1 sample_ps=500 trim_bits=6
dcc_stepper: first trial at 7060 ps
dcc_stepper: bit 5 duty_hi=1
dcc_stepper: bit 4 duty_hi=0
dcc_stepper: bit 3 duty_hi=0
dcc_stepper: bit 2 duty_hi=1
dcc_stepper: bit 1 duty_hi=1
dcc_stepper: bit 0 duty_hi=0
dcc_stepper: done trim=38 at 26260 ps
"""


def test_read_stepper_log_and_trial_codes():
    dec, code = db.read_stepper_log(GOOD_LOG)
    assert code == 38 and dec[0] == (5, 1) and dec[-1] == (0, 0)
    assert db.trial_codes(dec) == [32, 48, 40, 36, 38, 39]
    assert db.trial_codes([(b, 1) for b in range(TB - 1, -1, -1)]) == [32, 48, 56, 60, 62, 63]
    assert db.trial_codes([(b, 0) for b in range(TB - 1, -1, -1)]) == [32, 16, 8, 4, 2, 1]


@pytest.mark.parametrize("bad, match", [
    (GOOD_LOG.replace("dcc_stepper: wait=1", "xx"), "did not start"),
    (GOOD_LOG.replace("dcc_stepper: bit 3 duty_hi=0\n", ""), "not one for each"),
    (GOOD_LOG.replace("done trim=38", "done trim=39"), "differs"),
    (GOOD_LOG.replace("dcc_stepper: done trim=38 at 26260 ps\n", ""), "results"),
    (GOOD_LOG + "dcc_stepper: done trim=38 at 26260 ps\n", "results"),
])
def test_read_stepper_log_refuses(bad, match):
    with pytest.raises(RuntimeError, match=match):
        db.read_stepper_log(bad)
    with pytest.raises(ValueError):
        db.read_stepper_log(None)


def _clock(t, rises, falls):
    """0..0.7 V clock with 10 ps linear edges at the given crossing times (vdd/2 at each time)."""
    v = np.zeros_like(t)
    edges = sorted([(r, 1) for r in rises] + [(f, 0) for f in falls])
    level = 0.0
    out = np.empty_like(t)
    k = 0
    for i, ti in enumerate(t):
        while k < len(edges) and ti >= edges[k][0] + 5 * PS:
            level = float(edges[k][1])
            k += 1
        if k < len(edges) and ti > edges[k][0] - 5 * PS:
            frac = (ti - (edges[k][0] - 5 * PS)) / (10 * PS)
            out[i] = level + (edges[k][1] - level) * frac
        else:
            out[i] = level
    return out * 0.7


def test_trim_sweep_from_recovers_known_delays(tmp_path):
    """A synthetic sweep record: the d2s output at 5 GHz, clk_out delayed by a known rise and fall
    delay for each code; trim_sweep_from must give them back, and the duty from them."""
    for f in ("h.spice", "n.spice"):
        (tmp_path / f).write_text("* stand-in\n")
    root = Path(__file__).resolve().parents[1]
    bench = db.DccBench(folder=tmp_path, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", vdd=0.7,
                        corner="typical", root=root, note=lambda m: None)
    n = 9                                                   # a short sweep of 9 codes (carries into 4 and 8)
    period = 200 * PS
    full = db.sweep_times()
    times = full[:n] + [full[n]]                            # codes 0 .. n - 1 and the end of code n - 1
    rise_d = 60 * PS + np.arange(n) * 0.8 * PS
    fall_d = 70 * PS - np.arange(n) * 0.5 * PS
    t = np.arange(0, times[-1], 0.5 * PS)
    r_in = np.arange(2, int((t[-1]) / period)) * period + 3 * PS
    f_in = r_in + 0.5 * period

    def code_at(x):
        return min(n - 1, max(0, int(np.searchsorted(times[1:], x, side="right"))))
    r_out = np.array([r + rise_d[code_at(r)] for r in r_in])
    f_out = np.array([f + fall_d[code_at(f)] for f in f_in])
    data = {"time": t, "v(xana.clk)": _clock(t, r_in, f_in), "v(clk_out)": _clock(t, r_out, f_out)}
    sw = bench.trim_sweep_from(data, times)
    # the window of each code skips sweep_skip(k) after its change: the delays are those of the code in force
    assert np.allclose(sw.delay_rise_s, rise_d, atol=0.05 * PS)
    assert np.allclose(sw.delay_fall_s, fall_d, atol=0.05 * PS)
    assert sw.period_s == pytest.approx(period, rel=1e-4)
    assert sw.duty_in == pytest.approx(0.5, abs=1e-4)
    assert np.allclose(sw.duty, 0.5 + (fall_d - rise_d) / period, atol=1e-4)
    # a record with clk_out stopped in one code's window fails
    bad = dict(data)
    v = bad["v(clk_out)"].copy()
    v[(t > times[3]) & (t < times[4])] = 0.0
    bad["v(clk_out)"] = v
    with pytest.raises(RuntimeError, match="code 3"):
        bench.trim_sweep_from(bad, times)
    with pytest.raises(ValueError):
        bench.trim_sweep_from(data, times[:2])


def test_corrector_top_leaves_out_the_detector_only():
    root = Path(__file__).resolve().parents[1]
    text = (root / "blocks" / "egal_analog.sp").read_text()
    top = db.corrector_top(text)
    lines = top.splitlines()
    head = lines[0].split()
    orig = next(ln for ln in text.splitlines() if ln.startswith(".subckt egal_analog "))
    assert head[1] == db.DUT and lines[-1] == f".ends {db.DUT}"
    assert not any(ln.split() and ln.split()[0].lower() in ("xbbpd", "xdiv") for ln in lines)
    kept = [ln for ln in text.splitlines() if ln.split() and ln.split()[0][0] in "xXC"
            and not ln.startswith(("xbbpd", "xdiv"))]
    assert all(ln in lines for ln in kept)
    assert "xdiv1 clk dq1 dc2 vdd vss tspc_div2" in lines and "xdiv2 dc2 dq2 dc4 vdd vss tspc_div2" in lines
    assert len(orig.split()) == len(head)
    with pytest.raises(ValueError):
        db.corrector_top(text.replace("xbbpd", "xother"))
    with pytest.raises(ValueError):
        db.corrector_top(text.replace("xdiv clk fb vdd vss div16", "xdiv clk fb vdd vss div8"))
    with pytest.raises(ValueError):
        db.corrector_top("* nothing\n")


def test_typical_and_fast_start_at_4_ps_and_retry_at_3_ps(tmp_path):
    for f in ("h.spice", "n.spice"):
        (tmp_path / f).write_text("* stand-in\n")
    root = Path(__file__).resolve().parents[1]
    steps = {}
    for corner in ("typical", "slow", "fast"):
        bench = db.DccBench(folder=tmp_path, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", vdd=0.7,
                            corner=corner, root=root, note=lambda m: None)
        steps[corner] = bench.tsteps()
    # typical and fast start at 4 ps (the link INVx4's output on its 1.0 fF, LINK_OUT_F) and retry at 3 ps; slow
    # has its own, coarser steps (CORNER_TSTEPS: test_the_corners_steps)
    assert db.SMALL_STEP_CORNERS == ()
    assert steps["typical"] == steps["fast"] == (4e-12, 3e-12)
    assert steps["slow"] == (5e-12, 4e-12)
    assert db.LINK_OUT_F == pytest.approx(1.0e-15)


# ---------------------------------------------------------------- the reduced deck and the placement
ROOT = Path(__file__).resolve().parents[1]
IDAC = (ROOT / "blocks" / "idac.sp").read_text()


def _merged_lines(code, dv=0.0):
    text = db.merged_idac(IDAC, "idac", "idacm_t", code, dv)
    lines = [ln for ln in text.splitlines() if ln and not ln.startswith("*")]
    return text, {ln.split()[0]: ln for ln in lines[1:-1]}, lines


@pytest.mark.parametrize("code, n_on, n_off, legs_off", [(427, 3427, 596, 4), (0, 3000, 1023, 10),
                                                         (1023, 4023, 0, 0), (512, 3512, 511, 9)])
def test_merged_idac_sums_the_legs_that_are_on_and_off(code, n_on, n_off, legs_off):
    text, dev, lines = _merged_lines(code, 1.25e-3)
    assert lines[0].split()[1] == "idacm_t" and lines[0].split()[2:-1] == list(db.IDAC_PORTS)
    assert lines[0].endswith("dv=1.250000000e-03") and lines[-1] == ".ends idacm_t"
    on = dev["Nmon"].split()
    assert on[1:5] == ["iout", "pg", "sn_merged", "vdd"] and "l=60n" in on and f"nfin={n_on}" in on
    assert "delvtrand={dv}" in on
    assert f"asej={n_on * 0.73e-15:.6e}" in on and f"psej={n_on * 54e-9:.6e}" in on
    sw = dev["Nswn"].split()
    assert sw[1:5] == ["sn_merged", "vss", "vdd", "vdd"] and "l=20n" in sw and f"nfin={n_on}" in sw
    assert "delvtrand" not in dev["Nswn"]
    if n_off:
        off = dev["Nmof"].split()
        assert off[1:5] == ["iout", "pg", "sf_merged", "vdd"] and f"nfin={n_off}" in off and "delvtrand" not in dev["Nmof"]
        assert dev["Nswf"].split()[1:5] == ["sf_merged", "vdd", "vdd", "vdd"]
        assert dev["Rblf"].split()[3] == f"{{(100meg*res_scale)/{legs_off}}}"
    else:
        assert not {"Nmof", "Nswf", "Rblf"} & set(dev)
    # the reference branch, filter and Nsf kept as drawn (Nsf's gate on vdd), the fast-start inverter and legs gone
    for k in ("Nswr", "Nmr", "Rref", "Rf", "Cf", "Cw_pg", "Cw_pbias", "Cw_sr"):
        assert k in dev
    assert dev["Nsf"].split()[1:4] == ["pg", "vdd", "pbias"]
    assert not [k for k in dev if k in ("Ninpf", "Ninnf", "Nmob", "Nswb", "Cw_fsn") or k[:4] in ("Nmo9", "Nsw0", "Ninp", "Ninn")
                or k.startswith(("Rbl0", "Rbl9", "Cw_s0", "Cw_g"))]
    transistors = [k for k in dev if k.startswith("N")]
    assert len(transistors) == (7 if n_off else 5)     # Nswr, Nmr, Nsf and a switch and a mirror each


def test_merged_idac_keeps_a_seeds_draws_and_refuses_other_structures():
    from egal import mismatch
    top = "xi " + " ".join(f"c{k}" for k in range(9, -1, -1)) + " 0 io vdd 0 idac\n"
    text, _ = mismatch.apply(IDAC, 3, top_text=top)
    sub = mismatch.subckt_of(text, "xi")
    assert sub != "idac"
    merged = db.merged_idac(text, sub, "m", 427)
    drawn = [ln for ln in merged.splitlines() if "delvtrand={" in ln and "avt_mv_um" in ln]
    assert [ln.split()[0] for ln in drawn] == ["Nswr", "Nmr", "Nsf"]
    assert all(ln in text for ln in drawn if not ln.startswith("Nsf"))
    with pytest.raises(ValueError, match="no subcircuit"):
        db.merged_idac(IDAC, "idacx", "m", 1)
    with pytest.raises(ValueError, match="ports"):
        db.merged_idac(IDAC.replace(" bias_fast iout vdd vss\n", " iout vdd vss\n", 1), "idac", "m", 1)
    with pytest.raises(ValueError, match="lengths"):
        db.merged_idac(IDAC.replace("Nmo5 iout pg s5 vdd pmos_rvt l=60n", "Nmo5 iout pg s5 vdd pmos_rvt l=40n"), "idac", "m", 32)
    with pytest.raises(ValueError, match="on iout"):
        db.merged_idac(IDAC.replace("Cw_pg pg vss", "Cw_pg iout vss"), "idac", "m", 1)
    with pytest.raises(ValueError, match="inverter"):
        db.merged_idac(IDAC.replace("Ninn3 g3 code3 vss vss", "Ninn3 g3 code2 vss vss"), "idac", "m", 1)
    with pytest.raises(ValueError, match="fast-start"):
        db.merged_idac(IDAC.replace("Ninnf fsn bias_fast", "Ninnf fsn vss"), "idac", "m", 1)
    with pytest.raises(ValueError, match="bleeds"):
        db.merged_idac(IDAC.replace("Rbl4 s4 vdd {100meg*res_scale}", "Rbl4 s4 vdd {10meg*res_scale}"), "idac", "m", 0)
    with pytest.raises(ValueError):
        db.merged_idac(IDAC, "idac", "m", 1024)


def test_reduce_library_renames_the_idac_and_drops_the_divider_for_its_clock_load():
    top = db.corrector_top((ROOT / "blocks" / "egal_analog.sp").read_text())
    out = db.reduce_library("* head\n" + top, db.DUT, "idacm_x")
    lines = out.splitlines()
    assert any(ln.startswith("xidac ") and ln.split()[-1] == "idacm_x" and ln.split()[-2] == "vss" for ln in lines)
    assert not any(ln.split() and ln.split()[0].lower() in db.SECOND_STAGE + db.FIRST_STAGE for ln in lines)
    assert [ln for ln in lines if ln.startswith("Cdiv_clk ")] == [f"Cdiv_clk clk vss {db.DIV_CLK_F:.3e}"]
    assert 0.05e-15 < db.DIV_CLK_F < 0.2e-15    # four 1-fin gates, not a wire's femtofarad
    # six lines out, a comment and the load in
    assert len(lines) == len(("* head\n" + top).splitlines()) - len(db.SECOND_STAGE) - len(db.FIRST_STAGE) + 2
    with pytest.raises(ValueError, match="xdiv1"):
        db.reduce_library(top.replace("xdiv1 clk", "xdivy clk"), db.DUT, "m")
    with pytest.raises(ValueError, match="lacks"):
        db.reduce_library(top, "other_sub", "m")
    with pytest.raises(ValueError, match="xdiv2"):
        db.reduce_library(top.replace("xdiv2 dc2", "xdivz dc2"), db.DUT, "m")


def test_merge_fit_worst_takes_the_largest_difference_in_either_order():
    a = db.MergeFit(5, 1e-4, (0.3, 0.4), (100e-6, 200e-6), (100.02e-6, 199.9e-6))
    b = db.MergeFit(5, 1e-4, (0.3, 0.4), (200e-6, 100e-6), (199.9e-6, 100.02e-6))
    assert a.worst == pytest.approx(5e-4) and b.worst == pytest.approx(5e-4)


def test_check_itune_passes_inside_and_fails_outside_the_checked_span():
    t = np.linspace(0, 10e-9, 101)
    v = 0.39 + 0.003 * np.sin(t * 3e9)
    lo, hi = db.check_itune(t, v, 1e-9, 10e-9)
    assert 0.386 < lo < 0.39 < hi < 0.394
    v2 = v.copy()
    v2[80] = max(db.MERGE_CHECK_V) + 0.001
    with pytest.raises(RuntimeError, match="outside"):
        db.check_itune(t, v2, 1e-9, 10e-9)
    v2[80] = 0.39
    v2[5] = 0.2                                   # before the window: not judged
    db.check_itune(t, v2, 1e-9, 10e-9)
    with pytest.raises(RuntimeError, match="no itune sample"):
        db.check_itune(t, v, 11e-9, 12e-9)


def test_placed_and_next_code():
    assert db.placed(5.0199e9) and db.placed(4.9801e9) and not db.placed(5.0201e9) and not db.placed(4.9799e9)
    assert not db.placed(float("nan"))
    g = 0.9e6
    # one run 20 MHz low: up by 22.2 codes; 9 MHz high: down by 10
    assert db.next_code([(400, 4.98e9)], g) == 422
    assert db.next_code([(400, 5.009e9)], g) == 390
    # two runs: the seed's own gain, 1.0 MHz a code (4.98 at 400, 5.002 at 422): 2 MHz high -> down 2
    assert db.next_code([(400, 4.98e9), (422, 5.002e9)], g) == 420
    # an own gain outside half to twice the nominal (here 0.1 MHz a code) is not used
    assert db.next_code([(400, 4.98e9), (422, 4.9822e9)], g) == 422 + 20
    # a move under half a code still moves one code, toward 5.0 GHz
    assert db.next_code([(400, 5.0003e9)], g) == 399 and db.next_code([(400, 4.9997e9)], g) == 401
    with pytest.raises(ValueError):
        db.next_code([], g)
    with pytest.raises(ValueError):
        db.next_code([(400, 4.98e9)], 0.0)


def test_check_frequency_reads_the_ring_over_the_check_window():
    t = np.arange(0, 6e-9, 1e-12)
    f = 4.98e9
    v = 0.35 + 0.35 * np.sin(2 * np.pi * f * t)
    assert db.check_frequency(t, v, 0.35) == pytest.approx(f, rel=1e-4)
    # a ring that runs faster before the window is judged by the window alone
    v1 = np.where(t < db.CHECK_S[0], 0.35 + 0.35 * np.sin(2 * np.pi * 1.1 * f * t), v)
    assert db.check_frequency(t, v1, 0.35) == pytest.approx(f, rel=1e-4)
    v2 = v.copy()
    v2[t > db.CHECK_S[0] + 0.3e-9] = 0.0
    with pytest.raises(RuntimeError, match="rising edges"):
        db.check_frequency(t, v2, 0.35)


@pytest.mark.parametrize("mode", ["two periods", "one period"])
def test_seed_times_and_trial_windows_in_either_pace(tmp_path, monkeypatch, mode):
    wait, start = db.STEPPER_MODES[mode]
    monkeypatch.setattr(db, "STEPPER_WAIT", wait)
    monkeypatch.setattr(db, "STEPPER_START_S", start)
    for f in ("h.spice", "n.spice"):
        (tmp_path / f).write_text("* stand-in\n")
    bench = db.DccBench(folder=tmp_path, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", vdd=0.7,
                        corner="typical", root=ROOT, note=lambda m: None)
    first, end, stop = bench.seed_times()
    t_ref = 3.2e-9
    # the first trial 0.5 ns after a falling edge of the reference (0.4 ns delay, half a period high)
    assert first == pytest.approx(2.5e-9 if wait == 1 else 5.7e-9, abs=1e-15)
    assert end == pytest.approx(first + db.TB * wait * t_ref) and stop > end + db.FINAL_PERIODS / 5e9
    # the placement is read before the search's first code change (the first decision; the first trial is
    # the centre code, in place from time 0)
    assert db.CHECK_S[1] < first + wait * t_ref
    w = db.trial_windows(first)
    assert len(w) == db.TB
    for j, (lo, hi) in enumerate(w):
        assert lo == pytest.approx(first + j * wait * t_ref + db.TRIM_SETTLE_S)
        assert hi == pytest.approx(first + (j + 1) * wait * t_ref - db.TRIAL_GUARD_S)
    monkeypatch.setattr(db, "TRIM_SETTLE_S", wait * t_ref)
    with pytest.raises(ValueError):
        db.trial_windows(first)


def test_deck_refuses_a_fit_of_another_code_or_a_fit_on_the_full_deck(tmp_path):
    for f in ("h.spice", "n.spice", "net.sp", "lib.sp"):
        (tmp_path / f).write_text("* stand-in\n")
    bench = db.DccBench(folder=tmp_path, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", vdd=0.7,
                        corner="typical", root=ROOT, note=lambda m: None)
    netl = db.Netlist(tmp_path / "net.sp", tmp_path / "lib.sp", IDAC, [], "idac", "idacm_t")
    fit = db.MergeFit(427, 1e-4, (0.4,), (1e-3,), (1e-3,))
    kw = dict(title="t", band=4, pg_v=0.4, tstop=10e-9, record="r.txt", trim=[(0.0, 0)])
    deck, vecs = bench.deck(netl=netl, code=427, fit=fit, **kw)
    assert ".subckt idacm_t " in deck and "dv=1.000000000e-04" in deck and "v(xana.itune)" in vecs
    assert "v(xana.dq2)" not in deck
    with pytest.raises(RuntimeError, match="not equivalent"):
        bench.deck(netl=netl, code=428, fit=fit, **kw)
    with pytest.raises(RuntimeError, match="not equivalent"):
        bench.deck(netl=netl, code=427, fit=None, **kw)
    full = db.Netlist(tmp_path / "net.sp", tmp_path / "lib.sp", IDAC, [], "idac", None)
    with pytest.raises(ValueError):
        bench.deck(netl=full, code=427, fit=fit, **kw)
    deck, _ = bench.deck(netl=full, code=427, **kw)
    assert "idacm_t" not in deck and "v(xana.dq2)" in deck


def test_stepper_times_reads_the_first_trial_and_the_end():
    t0, t1 = db.stepper_times(GOOD_LOG)
    assert t0 == pytest.approx(7.06e-9) and t1 == pytest.approx(26.26e-9)
    with pytest.raises(RuntimeError, match="first trials"):
        db.stepper_times(GOOD_LOG.replace("dcc_stepper: first trial at 7060 ps\n", ""))
    with pytest.raises(RuntimeError, match="first trials"):
        db.stepper_times(GOOD_LOG + "dcc_stepper: first trial at 9000 ps\n")
    with pytest.raises(RuntimeError, match="not after"):
        db.stepper_times(GOOD_LOG.replace("at 26260 ps", "at 7000 ps"))
    with pytest.raises(ValueError):
        db.stepper_times(None)


def test_sweep_times_hold_every_code_in_turn_longer_after_a_carry():
    t = db.sweep_times()
    n = 1 << db.TB
    assert len(t) == n + 1 and t[1] == db.SWEEP_START_S
    assert t[0] == pytest.approx(db.SWEEP_START_S - db.SKIP_S - db.SWEEP_READ_S)
    hold = np.diff(t)[1:]                                   # code k's hold, k = 1 .. n - 1
    assert hold[0] == pytest.approx(db.SKIP_S + db.SWEEP_READ_S)          # code 1: one bit changes
    assert hold[1] == pytest.approx(db.SKIP_S + db.SWEEP_READ_S)          # code 2: two bits
    assert hold[3] == pytest.approx(0.45e-9 + db.SWEEP_READ_S)            # code 4
    assert hold[15] == pytest.approx(0.6e-9 + db.SWEEP_READ_S)            # code 16
    assert hold[31] == pytest.approx(0.95e-9 + db.SWEEP_READ_S)           # code 32, the largest carry
    assert hold[31] > hold[15] > hold[7] > hold[2]
    assert db.sweep_skip(48) == db.sweep_skip(16) and db.sweep_skip(63) == db.SKIP_S
    assert db.SWEEP_READ_S >= 1.2 / 5e9                     # at least one edge of each kind at 5 GHz
    for bad in (0, 64, -1):
        with pytest.raises(ValueError):
            db.sweep_skip(bad)


def _dco_lib():
    return (ROOT / "blocks" / "dco.sp").read_text()


@pytest.mark.parametrize("band, kept, merged_units, away", [(4, {"xb1_2", "xb2_2", "xb3_2"}, 11, 6),
                                                            (0, set(), 15, 9), (15, None, None, 0),
                                                            (6, {"xb1_1", "xb1_2"}, 9, 3)])
def test_merge_off_bands_merges_the_units_that_are_off(band, kept, merged_units, away):
    text = _dco_lib()
    new, n = db.merge_off_bands(text, "dco", band)
    assert n == away
    xb = [ln.split() for ln in new.splitlines() if ln.startswith("xb")]
    old = [ln.split() for ln in text.splitlines() if ln.startswith("xb")]
    if merged_units is None:
        assert xb == old
        return
    names = {t[0] for t in xb}
    assert kept <= names
    offs = [t for t in xb if t[0].endswith("_off")]
    assert len(offs) == 3 and all(t[-1] == f"units={merged_units}" for t in offs)
    # each stage's merged instance sits on that stage's node pair, with the largest off unit's sel
    assert sorted((t[1], t[2]) for t in offs) == sorted({(t[1], t[2]) for t in old})
    big = max(k for k in range(4) if not (band >> k) & 1)
    assert all(t[3] == f"band{big}" for t in offs)
    # the total units on each node pair are kept
    for pair in {(t[1], t[2]) for t in old}:
        before = sum(int(t[-1].split("=")[1]) for t in old if (t[1], t[2]) == pair)
        after = sum(int(t[-1].split("=")[1]) for t in xb if (t[1], t[2]) == pair)
        assert before == after == 15


def test_merge_off_bands_refuses_what_it_cannot_read():
    text = _dco_lib()
    with pytest.raises(ValueError, match="no subcircuit"):
        db.merge_off_bands(text, "dcox", 4)
    with pytest.raises(ValueError, match="cannot read"):
        db.merge_off_bands(text.replace("xb1_1 a1p a1n band1 vss dco_band units=2",
                                        "xb1_1 a1p a1n band1 vss dco_band"), "dco", 4)
    with pytest.raises(ValueError):
        db.merge_off_bands(text, "dco", 16)


def test_deck_refuses_another_band_than_the_merged_one(tmp_path):
    for f in ("h.spice", "n.spice", "net.sp", "lib.sp"):
        (tmp_path / f).write_text("* stand-in\n")
    bench = db.DccBench(folder=tmp_path, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", vdd=0.7,
                        corner="typical", root=ROOT, note=lambda m: None)
    netl = db.Netlist(tmp_path / "net.sp", tmp_path / "lib.sp", IDAC, [], "idac", "idacm_t", 4)
    fit = db.MergeFit(427, 1e-4, (0.4,), (1e-3,), (1e-3,))
    kw = dict(title="t", code=427, fit=fit, pg_v=0.4, tstop=10e-9, record="r.txt", trim=[(0.0, 0)])
    bench.deck(netl=netl, band=4, **kw)
    with pytest.raises(RuntimeError, match="band"):
        bench.deck(netl=netl, band=5, **kw)


def test_the_link_inverters_output_carries_the_net_to_the_next_block(tmp_path):
    for f in ("h.spice", "n.spice", "net.sp", "lib.sp"):
        (tmp_path / f).write_text("* stand-in\n")
    bench = db.DccBench(folder=tmp_path, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", vdd=0.7,
                        corner="fast", root=ROOT, note=lambda m: None)
    full = db.Netlist(tmp_path / "net.sp", tmp_path / "lib.sp", IDAC, [], "idac", None)
    deck, _ = bench.deck(title="t", netl=full, band=9, code=439, pg_v=0.4, tstop=10e-9, record="r.txt",
                         trim=[(0.0, 0)])
    line = next(ln for ln in deck.splitlines() if ln.startswith("Cw_link "))
    assert line.split()[1] == "clk_link" and line.split()[3].startswith("{1e-15*")


# ---------------------------------------------------------------- the band search
TOP = (1 << 10) - 1


def _table(scale=1.0, n=16):
    """A dco-like table: 1 / f at mid code linear along the bands, some 20 % of tuning range a band."""
    out = {}
    for b in range(n):
        fm = scale * 1e9 / (0.108 + 0.0101 * b)
        span = 0.18 * fm
        out[b] = (fm - span / 2, fm + span / 2)
    return out


def _full_choice(table, top=TOP, target=5e9):
    best = None
    for b in sorted(table):
        lo, hi = table[b]
        if not lo < target < hi:
            continue
        c = (target - lo) / (hi - lo) * top
        m = min(c, top - c)
        if best is None or m > best[0]:
            best = (m, b)
    return None if best is None else best[1]


def _probe_of(table, calls):
    def probe(bands):
        calls.append(list(bands))
        return {b: table[b] for b in bands}
    return probe


def test_band_position_known_answer():
    assert db.band_position(4.0e9, 6.0e9, 1000) == pytest.approx(500.0)
    assert db.band_position(4.5e9, 5.5e9, 1000) == pytest.approx(500.0)
    assert db.band_position(4.9e9, 5.9e9, 1000) == pytest.approx(100.0)
    assert db.band_position(5.1e9, 6.1e9, 1000) == pytest.approx(-100.0)       # outside: below code 0
    for lo, hi in ((0.0, 6e9), (5e9, 5e9), (6e9, 5e9), (float("nan"), 6e9)):
        with pytest.raises(RuntimeError):
            db.band_position(lo, hi, 1000)


@pytest.mark.parametrize("scale", [0.7, 0.8, 0.9, 0.97, 1.0, 1.05, 1.1, 1.2, 1.3])
def test_band_search_takes_the_full_tables_choice_from_a_few_bands(scale):
    table = _table(scale)
    want = _full_choice(table)
    calls = []
    band, x, probed = db.band_search(_probe_of(table, calls), 16, TOP)
    assert band == want
    lo, hi = table[band]
    assert x == pytest.approx((5e9 - lo) / (hi - lo) * TOP) and 0 < x < TOP
    assert set(probed) <= set(table) and len(probed) <= 6 and calls[0] == list(db.FIRST_BANDS)
    assert sum(len(c) for c in calls) == len(probed)                  # no band probed twice


def test_band_search_takes_the_lower_band_on_a_tie_and_the_larger_margin_either_way():
    # bands 6 and 7 on either side of the middle code, margins 400 and 300 codes (and the other way round)
    def table_with(x6, x7):
        t = {}
        for b in range(16):
            x = {6: x6, 7: x7}.get(b, 100.0 * (b - 6) + (x6 if b < 6 else x7))
            lo = 5e9 - x / TOP * 1e9                # x = (5 GHz - lo) / (1 GHz of span) * TOP
            t[b] = (lo, lo + 1e9)
        return t
    for x6, x7, want in ((400.0, 723.0, 6), (211.0, 623.0, 7), (411.5, 611.5, 6)):
        t = table_with(x6, x7)
        assert _full_choice(t) == want
        assert db.band_search(_probe_of(t, []), 16, TOP, first=(2, 12))[0] == want


def test_band_search_at_the_ends_of_the_range():
    slow = _table(0.52)            # 5.0 GHz above the middle code of band 0, the fastest
    fast = _table(1.32)            # 5.0 GHz below the middle code of band 15, the slowest
    for t, want in ((slow, 0), (fast, 15)):
        assert _full_choice(t) == want
        assert db.band_search(_probe_of(t, []), 16, TOP)[0] == want


def test_band_search_refuses_unordered_bands_a_stall_a_miss_and_a_garbled_probe():
    table = _table()
    bad = dict(table)
    bad[4], bad[10] = table[10], table[4]                               # the first probe's two bands swapped
    with pytest.raises(RuntimeError, match="not ordered"):
        db.band_search(_probe_of(bad, []), 16, TOP)
    stalled = dict(table)
    stalled[10] = (0.0, table[10][1])
    with pytest.raises(RuntimeError, match="stalled"):
        db.band_search(_probe_of(stalled, []), 16, TOP)
    none = _table(2.5)             # every band far above 5.0 GHz
    with pytest.raises(RuntimeError, match="no band reaches"):
        db.band_search(_probe_of(none, []), 16, TOP)
    with pytest.raises(RuntimeError, match="the probe gave"):
        db.band_search(lambda bands: {b: table[b] for b in bands[:1]}, 16, TOP)
    with pytest.raises(RuntimeError, match="probes"):
        db.band_search(_probe_of(table, []), 16, TOP, first=(0, 1), max_probes=1)
    with pytest.raises(ValueError):
        db.band_search(_probe_of(table, []), 1, TOP)


# ---------------------------------------------------------------- the seeds' own one-code steps
def test_step_codes_takes_the_final_code_and_the_next():
    assert db.step_codes(20) == (20, 21) and db.step_codes(0) == (0, 1) and db.step_codes(31) == (31, 32)
    assert db.step_codes(63) == (63, 62)
    for bad in (-1, 64):
        with pytest.raises(ValueError):
            db.step_codes(bad)


def test_seed_step_times_hold_the_codes_longer_after_a_carry():
    pwl, win, stop = db.seed_step_times(20, 21)
    t1, hold = db.STEP_START_S, db.SKIP_S + db.STEP_READ_S
    # the final code from 0, its neighbour, the final code, the neighbour; read after each change's skip
    assert [k for _, k in pwl] == [20, 21, 20, 21]
    assert [t for t, _ in pwl] == pytest.approx([0.0, t1, t1 + hold, t1 + 2 * hold])
    assert [lo for lo, _ in win] == pytest.approx([t1 + db.SKIP_S + j * hold for j in range(3)])
    assert [hi for _, hi in win] == pytest.approx([t1 + (j + 1) * hold for j in range(3)])
    assert stop == pytest.approx(t1 + 3 * hold) and win[-1][1] == pytest.approx(stop)
    _, win32, stop32 = db.seed_step_times(31, 32)                     # the carry into bit 5
    assert win32[0][0] == pytest.approx(t1 + db.sweep_skip(32)) and stop32 > stop
    pwl63, win63, _ = db.seed_step_times(63, 62)
    assert [k for _, k in pwl63] == [63, 62, 63, 62] and win63[0][0] == pytest.approx(t1 + db.SKIP_S)
    assert db.STEP_READ_S >= 1.2 / 5e9                      # at least one edge of each kind at 5 GHz
    for c, n in ((20, 22), (20, 20), (63, 64), (-1, 0)):
        with pytest.raises(ValueError):
            db.seed_step_times(c, n)


def _step_record(codes, rise_of, fall_of, drift_per_ns=0.0, drop=None):
    """A synthetic step run: the d2s output at 5 GHz, clk_out delayed by rise_of[code] / fall_of[code]
    plus a drift linear in time; drop: a window (lo, hi) in which clk_out does not switch."""
    pwl, win, stop = db.seed_step_times(*codes)
    period = 200 * PS
    t = np.arange(0, stop + 0.1 * NS, 0.5 * PS)
    r_in = np.arange(1, int(t[-1] / period)) * period + 3 * PS
    f_in = r_in + 0.5 * period

    def code_at(x):
        c = pwl[0][1]
        for tc, k in pwl:
            if x >= tc:
                c = k
        return c
    r_out = np.array([r + rise_of[code_at(r)] + drift_per_ns * r / NS for r in r_in])
    f_out = np.array([f + fall_of[code_at(f)] + drift_per_ns * f / NS for f in f_in])
    if drop is not None:
        r_out = r_out[(r_out < drop[0]) | (r_out > drop[1])]
        f_out = f_out[(f_out < drop[0]) | (f_out > drop[1])]
    data = {"time": t, "v(xana.clk)": _clock(t, r_in, f_in), "v(clk_out)": _clock(t, r_out, f_out)}
    return data, win


def test_seed_step_from_recovers_a_known_step_through_a_linear_drift():
    rise = {31: 60 * PS, 32: 60.4 * PS}
    fall = {31: 70 * PS, 32: 69.7 * PS}
    data, win = _step_record((31, 32), rise, fall, drift_per_ns=0.05 * PS)
    st = db.seed_step_from(data, 0.7, (31, 32), win)
    assert st.codes == (31, 32)
    assert st.rise_s == pytest.approx(0.4 * PS, abs=0.01 * PS)
    assert st.fall_s == pytest.approx(-0.3 * PS, abs=0.01 * PS)
    assert st.step_s == pytest.approx(0.4 * PS, abs=0.01 * PS)
    # the drift over the run is n's second read less its first: 0.05 ps a ns over the time between them
    gap = (win[2][0] + win[2][1] - win[0][0] - win[0][1]) / 2 / NS
    assert st.drift_rise_s == pytest.approx(0.05 * PS * gap, abs=0.01 * PS)
    # a step only on the falling edge, and the other way round: the larger edge either way
    data, win = _step_record((31, 32), {31: 60 * PS, 32: 60.1 * PS}, {31: 70 * PS, 32: 70.9 * PS})
    assert db.seed_step_from(data, 0.7, (31, 32), win).step_s == pytest.approx(0.9 * PS, abs=0.01 * PS)
    data, win = _step_record((31, 32), {31: 60 * PS, 32: 60.9 * PS}, {31: 70 * PS, 32: 70.1 * PS})
    assert db.seed_step_from(data, 0.7, (31, 32), win).step_s == pytest.approx(0.9 * PS, abs=0.01 * PS)
    # at the top code the neighbour is below
    data, win = _step_record((63, 62), {63: 80 * PS, 62: 79.6 * PS}, {63: 50 * PS, 62: 50.35 * PS})
    st = db.seed_step_from(data, 0.7, (63, 62), win)
    assert st.rise_s == pytest.approx(-0.4 * PS, abs=0.01 * PS) and st.fall_s == pytest.approx(0.35 * PS, abs=0.01 * PS)


def test_seed_step_from_refuses_a_record_without_edges_in_a_window():
    rise, fall = {20: 60 * PS, 21: 60.4 * PS}, {20: 70 * PS, 21: 69.7 * PS}
    _, win = _step_record((20, 21), rise, fall)
    data, _ = _step_record((20, 21), rise, fall, drop=win[1])
    with pytest.raises(RuntimeError, match="edges of clk_out"):
        db.seed_step_from(data, 0.7, (20, 21), win)
    data, _ = _step_record((20, 21), rise, fall)
    with pytest.raises(ValueError):
        db.seed_step_from(data, 0.7, (20, 21), win[:2])
    bad = dict(data)
    del bad["v(clk_out)"]
    with pytest.raises(KeyError):
        db.seed_step_from(bad, 0.7, (20, 21), win)


def test_seed_step_takes_the_larger_edge_in_either_order():
    a = db.SeedStep((5, 6), 0.3 * PS, -0.5 * PS, 0.0, 0.0)
    b = db.SeedStep((5, 6), -0.5 * PS, 0.3 * PS, 0.0, 0.0)
    assert a.step_s == pytest.approx(0.5 * PS) and b.step_s == pytest.approx(0.5 * PS)


def test_the_bench_decides_every_period_from_the_first_falling_edge_after_the_detectors_start():
    # one decision a reference period, the first trial 0.5 ns after the falling edge at 2.0 ns
    assert db.STEPPER_MODE == "one period" and db.STEPPER_WAIT == 1
    assert db.DECISION_LEAD_S == pytest.approx(0.95e-9 + 1.24e-9)
    # the change 0.5 ns after a falling edge leaves the next falling edge 2.7 ns for the settling
    assert 3.2e-9 - db.STEPPER_SAMPLE_S > db.DECISION_LEAD_S


def test_period_mean_known_answer_over_whole_periods_only():
    t = np.linspace(0, 10 * NS, 20001)
    f = 5e9
    y = 0.002 + 0.05 * np.sin(2 * np.pi * f * t)          # 2 mV and a 50 mV ripple
    edges = np.arange(0, 10 * NS, 1 / f) + 0.03 * NS
    assert db.period_mean(t, y, edges, 1 * NS, 3 * NS) == pytest.approx(0.002, abs=2e-6)
    # a window not of whole periods would read the ripple; the edges bound it
    assert db.period_mean(t, y, edges, 1.05 * NS, 2.93 * NS) == pytest.approx(0.002, abs=2e-6)
    with pytest.raises(RuntimeError, match="fewer than two"):
        db.period_mean(t, y, edges, 1.0 * NS, 1.1 * NS)


def _decision_record(decisions, t_first, lag=0.03 * NS, level=None, settle_tau=0.25 * NS, vdd=0.7):
    """A synthetic seed record: clk_ref falling 0.5 ns before each stepper read, the trim pins changing lag after
    each read to the next trial's code, clk_out at 5 GHz, and the averages' difference a2 - r2 stepping to each
    trial's level with time constant settle_tau."""
    t = np.arange(0, t_first + (TB + 1) * 3.2 * NS, 1 * PS)
    fall = 2.0 * NS + np.arange(0, 12) * 3.2 * NS
    clk_ref = np.where(((t - 0.4 * NS) % (3.2 * NS)) < 1.6 * NS, vdd, 0.0)
    clk_out = np.where((t % 0.2e-9) < 0.1e-9, vdd, 0.0)
    codes = db.trial_codes(decisions)
    trims = {k: np.zeros_like(t) for k in range(TB)}
    diff = np.zeros_like(t)
    level = level or [0.01 * (-1) ** j for j in range(TB)]
    prev = 0.0
    for j, c in enumerate(codes):
        t0 = 0.0 if j == 0 else t_first + j * 3.2 * NS + lag
        m = t >= t0
        for k in range(TB):
            trims[k][m] = vdd if (c >> k) & 1 else 0.0
        diff[m] = level[j] * vdd + (prev - level[j] * vdd) * np.exp(-(t[m] - t0) / settle_tau)
        prev = level[j] * vdd
    data = {"time": t, "v(clk_ref)": clk_ref, "v(clk_out)": clk_out, f"v({db.DET_NODES[0]})": 0.35 + diff,
            f"v({db.DET_NODES[1]})": np.full_like(t, 0.35)}
    data.update({f"v(trim{k})": v for k, v in trims.items()})
    return data, fall


def test_decision_checks_reads_each_decisions_lead_and_level():
    dec = [(5, 1), (4, 0), (3, 1), (2, 1), (1, 0), (0, 1)]
    t_first = 2.5 * NS
    data, fall = _decision_record(dec, t_first, lag=0.03 * NS)
    out = db.decision_checks(data, 0.7, dec, t_first, wait=1)
    assert [c.code for c in out] == db.trial_codes(dec)
    # the first trial from the stepper's first trial (2.5 ns) to the falling edge at 5.2 ns
    assert out[0].t_decision == pytest.approx(5.2 * NS, abs=2 * PS) and out[0].lead == pytest.approx(2.7 * NS, abs=2 * PS)
    for c in out[1:]:
        assert c.lead == pytest.approx(2.7 * NS - 0.03 * NS, abs=2 * PS)
    # the level, signed (a swapped sign would show), over the window before the decision
    assert [round(c.level, 4) for c in out] == [0.01, -0.01, 0.01, -0.01, 0.01, -0.01]
    # an average that settles slowly is read short of its step, on the side it came from
    slow, _ = _decision_record(dec, t_first, settle_tau=1.0 * NS)
    out = db.decision_checks(slow, 0.7, dec, t_first, wait=1)
    assert -0.01 < out[1].level < -0.008 and 0.008 < out[2].level < 0.01


def test_decision_checks_fails_a_short_lead_a_missing_change_or_edge():
    dec = [(5, 1), (4, 0), (3, 1), (2, 1), (1, 0), (0, 1)]
    t_first = 2.5 * NS
    # the code reached the pins 0.45 ns after the read: 2.25 ns to the decision, passed at the bench's 2.19 ns,
    # failed where 2.3 ns were needed; 0.6 ns late is no change of the read
    data, _ = _decision_record(dec, t_first, lag=0.45 * NS)
    assert min(c.lead for c in db.decision_checks(data, 0.7, dec, t_first, wait=1)) == pytest.approx(2.25 * NS, abs=2 * PS)
    with pytest.raises(RuntimeError, match="less than"):
        db.decision_checks(data, 0.7, dec, t_first, wait=1, need=2.3 * NS)
    data, _ = _decision_record(dec, t_first, lag=0.6 * NS)
    with pytest.raises(RuntimeError, match="did not change"):
        db.decision_checks(data, 0.7, dec, t_first, wait=1)
    # a trim bit that never changes
    data, _ = _decision_record(dec, t_first)
    data["v(trim4)"] = np.zeros_like(data["time"])
    with pytest.raises(RuntimeError, match="did not change"):
        db.decision_checks(data, 0.7, dec, t_first, wait=1)
    # no clk_ref
    data, _ = _decision_record(dec, t_first)
    data["v(clk_ref)"] = np.zeros_like(data["time"])
    with pytest.raises(RuntimeError, match="no falling edge"):
        db.decision_checks(data, 0.7, dec, t_first, wait=1)
    # the detector's averages missing from the record
    data, _ = _decision_record(dec, t_first)
    del data[f"v({db.DET_NODES[0]})"]
    with pytest.raises(KeyError):
        db.decision_checks(data, 0.7, dec, t_first, wait=1)
    with pytest.raises(ValueError):
        db.decision_checks(data, 0.7, dec[:5], t_first, wait=1)


def test_det_load_library_keeps_the_rc_network_and_drops_every_transistor():
    text = (ROOT / "blocks" / "duty_det.sp").read_text()
    lib = "* before\n" + text + "\n.subckt other a b\nR1 a b 1k\n.ends other\n"
    out, dropped = db.det_load_library(lib, "duty_det")
    assert dropped == 40                      # the block's 40 transistors (its header)
    body = out[out.lower().index(".subckt duty_det"):out.lower().index(".ends duty_det")].splitlines()[1:]
    names = [ln.split()[0].lower() for ln in body if ln.strip() and not ln.startswith("*")]
    assert set(db.DET_KEPT) <= set(names)
    assert not any(n[0] in "nm" for n in names)
    # the kept lines are the block's own, word for word; R1 on in, the gate capacitors on ga and gr
    for ln in body:
        if ln.split() and ln.split()[0].lower() in db.DET_KEPT:
            assert ln in text.splitlines()
    assert "R1 in a1 {20k*res_scale}" in body
    assert any(ln.startswith("Cg_ga ga vss 6.000e-15") for ln in body)
    assert any(ln.startswith("Cg_clk clk vss 2.700e-16") for ln in body)
    # what lies outside the subcircuit is kept
    assert out.startswith("* before") and ".subckt other a b\nR1 a b 1k\n.ends other" in out


def test_det_load_library_refuses_another_structure():
    text = (ROOT / "blocks" / "duty_det.sp").read_text()
    with pytest.raises(ValueError, match="no subcircuit"):
        db.det_load_library(text, "duty_det_x")
    with pytest.raises(ValueError, match="ports"):
        db.det_load_library(text.replace(".subckt duty_det in clk hi vdd vss", ".subckt duty_det in clk vdd vss"),
                            "duty_det")
    with pytest.raises(ValueError, match="lacks rga"):
        db.det_load_library(text.replace("\nRga a2 ga", "\n* Rga a2 ga"), "duty_det")
    with pytest.raises(ValueError, match="r1 is on"):
        db.det_load_library(text.replace("\nR1 in a1", "\nR1 a1 in"), "duty_det")


def test_the_pwl_decks_take_the_detectors_rc_network_and_the_search_the_whole_detector(tmp_path):
    for f in ("h.spice", "n.spice", "net.sp", "lib.sp", "load.sp"):
        (tmp_path / f).write_text("* stand-in\n")
    bench = db.DccBench(folder=tmp_path, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", vdd=0.7,
                        corner="typical", root=ROOT, note=lambda m: None)
    netl = db.Netlist(tmp_path / "net.sp", tmp_path / "lib.sp", IDAC, [], "idac", None, None, tmp_path / "load.sp")
    kw = dict(title="t", band=4, code=427, pg_v=0.4, tstop=10e-9, record="r.txt")
    deck, _ = bench.deck(netl=netl, trim=[(0.0, 0)], det_load=True, **kw)
    assert f".include {(tmp_path / 'load.sp').resolve()}" in deck and "net.sp" not in deck
    deck, _ = bench.deck(netl=netl, trim=[(0.0, 0)], **kw)
    assert f".include {(tmp_path / 'net.sp').resolve()}" in deck and "load.sp" not in deck
    with pytest.raises(ValueError, match="PWL"):
        bench.deck(netl=netl, sim_args='"x"', control=False, det_load=True, **kw)
    bare = db.Netlist(tmp_path / "net.sp", tmp_path / "lib.sp", IDAC, [], "idac", None)
    with pytest.raises(ValueError, match="PWL"):
        bench.deck(netl=bare, trim=[(0.0, 0)], det_load=True, **kw)


def test_without_input_cells_drops_the_two_input_cells_only():
    top = ("xana a b egal_analog_dcc\nxlink 0 vddl clk_out clk_link INVx4_ASAP7_75t_R\n"
           "xi_duty_hi 0 vddl duty_hi i_duty_hi BUFx2_ASAP7_75t_R\nxi_clk_ref 0 vddl clk_ref i_clk_ref BUFx2_ASAP7_75t_R\n"
           "xo_trim5 0 vddl l_trim5 trim5 BUFx2_ASAP7_75t_R\n")
    out = db.without_input_cells(top).splitlines()
    assert out == ["xana a b egal_analog_dcc", "xlink 0 vddl clk_out clk_link INVx4_ASAP7_75t_R",
                   "xo_trim5 0 vddl l_trim5 trim5 BUFx2_ASAP7_75t_R"]
    with pytest.raises(ValueError, match="xi_clk_ref"):
        db.without_input_cells(top.replace("xi_clk_ref", "xq_clk_ref"))


@pytest.mark.parametrize("corner,seeds,sweep", [("typical", (4e-12, 3e-12), (1.5e-12, 1.0e-12)),
                                                ("fast", (4e-12, 3e-12), (1.5e-12, 1.0e-12)),
                                                ("slow", (5e-12, 4e-12), (2.0e-12, 1.5e-12))])
def test_the_corners_steps(tmp_path, corner, seeds, sweep):
    for f in ("h.spice", "n.spice"):
        (tmp_path / f).write_text("* stand-in\n")
    bench = db.DccBench(folder=tmp_path, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", vdd=0.7,
                        corner=corner, root=ROOT)
    assert bench.tsteps() == pytest.approx(seeds) and bench.sweep_tsteps() == pytest.approx(sweep)
    # a design check's own steps come first at every corner
    own = db.DccBench(folder=tmp_path, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", vdd=0.7,
                      corner=corner, root=ROOT, seed_tsteps=(2e-12,))
    assert own.tsteps() == (2e-12,)

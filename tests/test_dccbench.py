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
    n = 8                                                   # a short sweep of 8 codes is enough here
    period = 200 * PS
    times = [db.SWEEP_START_S + (k - 1) * db.HOLD_S for k in range(n)]
    rise_d = 60 * PS + np.arange(n) * 0.8 * PS
    fall_d = 70 * PS - np.arange(n) * 0.5 * PS
    t = np.arange(0, times[-1] + db.HOLD_S, 0.5 * PS)
    r_in = np.arange(2, int((t[-1]) / period)) * period + 3 * PS
    f_in = r_in + 0.5 * period

    def code_at(x):
        return max(0, int(np.searchsorted(times, x, side="right")) - 1)
    r_out = np.array([r + rise_d[code_at(r)] for r in r_in])
    f_out = np.array([f + fall_d[code_at(f)] for f in f_in])
    data = {"time": t, "v(xana.clk)": _clock(t, r_in, f_in), "v(clk_out)": _clock(t, r_out, f_out)}
    sw = bench.trim_sweep_from(data, times)
    # the window of each code skips SKIP_S after its change: the delays are those of the code in force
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


def test_fast_runs_start_at_the_small_step_and_the_others_retry_at_it(tmp_path):
    for f in ("h.spice", "n.spice"):
        (tmp_path / f).write_text("* stand-in\n")
    root = Path(__file__).resolve().parents[1]
    steps = {}
    for corner in ("typical", "slow", "fast"):
        bench = db.DccBench(folder=tmp_path, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", vdd=0.7,
                            corner=corner, root=root, note=lambda m: None)
        steps[corner] = bench.tsteps()
    assert steps["typical"] == steps["slow"] == (4e-12, 3e-12)
    assert steps["fast"] == (3e-12,)

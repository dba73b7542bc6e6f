"""Tests of the duty detector's design sweeps (benches/duty_det_sweep.py): deck lines, the mismatch
draw, the log reader, the bisection, the settling time and the spread, on inputs made here with known
answers; one short real run of benches/duty_det_check.sp."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import duty_det_sweep as dds  # noqa: E402
from egal import spice  # noqa: E402

PDK = Path("/opt/pdk/asap7/models")


def test_set_line_replaces_exactly_one():
    assert dds.set_line("a 1\n.temp 25\nb", ".temp ", ".temp 105") == "a 1\n.temp 105\nb"
    with pytest.raises(dds.SweepError):
        dds.set_line("a\nb", ".temp ", ".temp 0")
    with pytest.raises(dds.SweepError):
        dds.set_line(".temp 1\n.temp 2", ".temp ", ".temp 0")


def test_make_deck_on_the_design_deck():
    c = dds.corner("slow", temp=0)
    d = dds.make_deck(dds.DECK.read_text(), c, dds.BLOCK, {"thi_ps": 101.5, "v0": 0.3}, 13.2)
    assert ".include /opt/pdk/asap7/models/ngspice/7nm_SS.pm" in d
    assert "\n.temp 0\n" in d
    assert ".param vdd=0.665 res_scale=1.2 cap_scale=1.2 wire_scale=1 avt_mv_um=1.2" in d
    assert f".include {dds.BLOCK.resolve()}" in d
    assert "thi=101.500000p thi2=101.500000p" in d and "v0=0.300000" in d
    assert ".tran 1p 13.2000n 0 1p" in d
    assert "\nlet tser0 = 100.000000e-9\n" in d                 # no series unless asked for
    d = dds.make_deck(dds.DECK.read_text(), c, dds.BLOCK, {"thi_ps": 101.5, "tser_ns": 5.79}, 13.2)
    assert "\nlet tser0 = 5.790000e-9\n" in d
    assert dds.corner("typical")["temp"] == 25 and dds.corner("fast")["vdd"] == 0.735
    with pytest.raises(dds.SweepError):
        dds.make_deck(dds.DECK.read_text(), c, dds.BLOCK, {"thi_ps": 190.0}, 13.2)
    with pytest.raises(dds.SweepError):
        dds.make_deck(dds.DECK.read_text(), c, dds.BLOCK, {"duty": 50}, 13.2)
    with pytest.raises(dds.SweepError):
        dds.corner("nominal")


BLOCK = """* two devices

.subckt t a b vdd vss
Nm1 a b vss vss nmos_rvt l=20n nfin=4 asej={4*0.73e-15}
R1 a b {1k*res_scale}
Nm2 b a vdd vdd pmos_rvt l=0.5u nfin=1
.ends t"""


def test_mismatch_draw_follows_the_rule_in_file_order():
    text, drawn = dds.mismatch_block(BLOCK, 7)
    assert [d[0] for d in drawn] == ["Nm1", "Nm2"]
    s1 = 1.2 / math.sqrt(4 * 0.0705 * 0.02)           # 15.98 mV
    s2 = 1.2 / math.sqrt(1 * 0.0705 * 0.5)            # 6.39 mV
    assert drawn[0][3] == pytest.approx(15.98, abs=0.01) and drawn[1][3] == pytest.approx(s2)
    rng = np.random.default_rng(7)
    want = [rng.normal(0, s1), rng.normal(0, s2)]
    assert [d[4] for d in drawn] == pytest.approx(want)
    assert f"delvtrand={want[0] * 1e-3:.6e}" in text.split("\n")[3]
    assert "delvtrand" not in text.split("\n")[4]      # the resistor is left alone
    assert text.split("\n")[1] == ""                  # an empty line is not a device
    assert dds.mismatch_block(BLOCK, 7)[0] == text     # fixed seed, same draw
    assert dds.mismatch_block(BLOCK, 8)[0] != text


def test_mismatch_draw_refuses_bad_blocks():
    with pytest.raises(dds.SweepError):
        dds.mismatch_block(BLOCK.replace("nfin=4", "w=4"), 1)
    with pytest.raises(dds.SweepError):
        dds.mismatch_block("R1 a b 1k", 1)
    with pytest.raises(dds.SweepError):
        dds.mismatch_block(dds.mismatch_block(BLOCK, 1)[0], 2)


def _log(hi=(0.0, 0.7), duty="49.07", drop=None, order=(1, 2), ser=()):
    lines = [f"cmp_{k} tfall_ps = {2021 + 3200 * (k - 1)} hi_v = {h} d_mv = -9.4" for k, h in zip(order, hi)]
    lines += [f"dser tk_ps = {tk} d_mv = {dv}" for tk, dv in ser]
    figs = {"period_ps": "200", "duty_pct": duty, "area_pct": "48.68", "rise_ps": "16.2", "fall_ps": "13.3",
            "idd_ua": "12.6", "cin_ff": "1.06", "cclk_ff": "0.5"}
    lines += [f"{k} = {v}" for k, v in figs.items() if k != drop]
    return "\n".join(lines) + "\n"


def test_parse_run_reads_figures_and_decisions():
    r = dds.parse_run(_log(), 0.7)
    assert r["duty_pct"] == pytest.approx(49.07) and r["cin_ff"] == pytest.approx(1.06)
    assert [c[1] for c in r["cmp"]] == [False, True]
    assert r["cmp"][1][0] == pytest.approx(5221) and r["cmp"][0][2] == pytest.approx(-9.4)
    assert r["hi_delay_ps"] == []
    r = dds.parse_run(_log() + "hi_delay_ps = 95.5\nhi_delay_ps = 101.0\n", 0.7)
    assert r["hi_delay_ps"] == [95.5, 101.0]
    assert r["dser"] == []
    r = dds.parse_run(_log(ser=((5790, -80.5), (5840, -79.25), (5890, "3e-1"))), 0.7)
    assert r["dser"] == [(5790.0, -80.5), (5840.0, -79.25), (5890.0, 0.3)]


def test_parse_run_refuses_garbled_logs():
    with pytest.raises(dds.SweepError):
        dds.parse_run(_log(drop="duty_pct"), 0.7)
    with pytest.raises(dds.SweepError):
        dds.parse_run(_log(duty="abc"), 0.7)
    with pytest.raises(dds.SweepError):
        dds.parse_run(_log(hi=(0.0, 0.35)), 0.7)            # hi not at a rail
    with pytest.raises(dds.SweepError):
        dds.parse_run(_log(order=(2, 1)), 0.7)
    with pytest.raises(dds.SweepError):
        dds.parse_run(_log().replace("period_ps = 200", "period_ps = 400"), 0.7)
    with pytest.raises(dds.SweepError):
        dds.parse_run("", 0.7)
    with pytest.raises(dds.SweepError):
        dds.parse_run(_log().replace("idd_ua = 12.6", "idd_ua = -0"), 0.7)   # an empty current window
    with pytest.raises(dds.SweepError):
        dds.parse_run(_log() + "hi_delay_ps = x1\n", 0.7)
    with pytest.raises(dds.SweepError):
        dds.parse_run(_log(ser=((5790, -80.5), (5840, "nan?"))), 0.7)          # garbled series value
    with pytest.raises(dds.SweepError):
        dds.parse_run(_log(ser=((5840, -80.5), (5790, -79.0))), 0.7)          # times out of order


def test_bisection_finds_a_known_threshold():
    x_true = 101.37

    def run(x):                              # duty = x / 2 %: the threshold is 50.685 %
        return x > x_true, x / 2, x / 2 - 0.4

    th, width, pts = dds.bisect_threshold(run, 100.0, 102.0, 8)
    assert th == pytest.approx(x_true / 2, abs=width)
    assert width == pytest.approx(1.0 / 2 ** 8)
    assert len(pts) == 10
    with pytest.raises(dds.SweepError):      # swapped sense: hi = 1 below the threshold
        dds.bisect_threshold(lambda x: (x < x_true, x / 2, 0), 100.0, 102.0, 8)
    with pytest.raises(dds.SweepError):      # not inside the bracket
        dds.bisect_threshold(run, 102.0, 104.0, 8)
    with pytest.raises(dds.SweepError):
        dds.bisect_threshold(run, 102.0, 100.0, 8)


def test_settle_time_of_a_known_exponential():
    t = np.arange(0, 33, 3.2)
    err = 12.0 * np.exp(-t / 2.0)
    assert dds.settle_time(t, err, 0.1) == pytest.approx(2.0 * math.log(120), rel=1e-9)
    assert dds.settle_time(t, -err, 0.1) == pytest.approx(2.0 * math.log(120), rel=1e-9)
    assert dds.settle_time(t, 12.0 * np.exp(-t / 4.0), 0.1) == pytest.approx(4.0 * math.log(120), rel=1e-9)
    ring = err.copy()
    ring[5] = 0.5                            # out of the band again later: timed from the last excursion
    assert dds.settle_time(t, ring, 0.1) > t[5]
    with pytest.raises(dds.SweepError):
        dds.settle_time(t, 12.0 * np.exp(-t / 40.0), 0.1)      # not settled at the end
    with pytest.raises(dds.SweepError):
        dds.settle_time(t, np.full(t.size, 0.01), 0.1)         # nothing to time
    with pytest.raises(dds.SweepError):
        dds.settle_time(t[::-1], err, 0.1)
    bad = err.copy()
    bad[3] = np.nan
    with pytest.raises(dds.SweepError):
        dds.settle_time(t, bad, 0.1)
    with pytest.raises(dds.SweepError):
        dds.settle_time(t[:-1], err, 0.1)


class _FakeRunner:
    """Stands in for Runner in settle(): the averages' difference after the step decays as
    e_step * exp(-t / tau) (mV, in units of the final duty's offset from the held run), decisions
    follow the sign of the final duty once the error is below the final offset."""

    def __init__(self, tau_ns, vdd=0.7, wrong_first=False, short=False):
        self.c = {"vdd": vdd}
        self.tau, self.vdd, self.wrong_first, self.short = tau_ns, vdd, wrong_first, short
        self.calls = []

    def __call__(self, params, tstop_ns=13.2):
        self.calls.append((dict(params), tstop_ns))
        t0 = params["tser_ns"]
        times = np.arange(t0, tstop_ns, 0.05)
        if self.short and params.get("thi2_ps") is None:
            times = times[:-3]
        final_v = 0.1 * self.vdd * 10 * (1 if self._sign(params) > 0 else -1)     # 0.1 % of duty, mV
        step = params.get("thi2_ps") is not None
        e0 = -12.0 * self.vdd * 10 * self._sign(params)                             # 12 % of duty, mV
        d = [final_v + (e0 * math.exp(-(tk - t0) / self.tau) if step and tk > t0 else (e0 if step else 0.0))
             for tk in times]
        cmps = []
        for k, tf in enumerate((2.0209, 5.2209, 8.4209, 11.6209)):
            hi = self._sign(params) > 0
            if step and tf < t0:
                hi = not hi
            if step and self.wrong_first and t0 < tf < t0 + 3.2:
                hi = not hi
            cmps.append((tf * 1000, hi, 0.0))
        return {"dser": [(tk * 1000, dv) for tk, dv in zip(times, d)], "cmp": cmps}

    @staticmethod
    def _sign(params):
        x_end = params["thi2_ps"] if params.get("thi2_ps") is not None else params["thi_ps"]
        return 1 if x_end > 100.0 else -1


def test_settle_on_a_known_decay():
    r = dds.settle(_FakeRunner(0.4), 100.0, 50.0, 0.1)
    want = 0.4 * math.log(120)                      # 12 % down to 0.1 %: 1.915 ns
    for label in ("up", "down"):
        assert r[label]["settle_ns"] == pytest.approx(want, abs=0.01)
        assert r[label]["first_decision_right"] and r[label]["held_right"]
        assert r[label]["first_decision_ns"] == pytest.approx(8.4209 - dds.TSW_NS)
        assert r[label]["first_right_decision_ns"] == pytest.approx(8.4209 - dds.TSW_NS)
    assert dds.settle(_FakeRunner(0.8), 100.0, 50.0, 0.1)["up"]["settle_ns"] == pytest.approx(2 * want, abs=0.01)
    calls = _FakeRunner(0.4)
    dds.settle(calls, 100.0, 50.0, 0.1)
    up_step = calls.calls[0][0]                     # up: from 12 % below to 0.1 % above the threshold
    assert up_step["thi_ps"] == pytest.approx(100.2 - 24.0) and up_step["thi2_ps"] == pytest.approx(100.2)
    assert up_step["tsw_ns"] == dds.TSW_NS and up_step["tser_ns"] == dds.TSW_NS
    down_step = calls.calls[2][0]
    assert down_step["thi_ps"] == pytest.approx(99.8 + 24.0) and down_step["thi2_ps"] == pytest.approx(99.8)


def test_settle_reports_a_wrong_first_decision_and_refuses_unequal_series():
    r = dds.settle(_FakeRunner(0.4, wrong_first=True), 100.0, 50.0, 0.1)
    assert not r["up"]["first_decision_right"] and not r["down"]["first_decision_right"]
    assert r["up"]["first_right_decision_ns"] == pytest.approx(11.6209 - dds.TSW_NS)
    with pytest.raises(dds.SweepError):
        dds.settle(_FakeRunner(0.4, short=True), 100.0, 50.0, 0.1)
    with pytest.raises(dds.SweepError):                     # not settled within the run
        dds.settle(_FakeRunner(4.0), 100.0, 50.0, 0.1)


def test_spread_and_worst_in_both_orders():
    m, s, w = dds.spread([49.0, 51.5, 50.1])
    assert m == pytest.approx(50.2) and s == pytest.approx(np.std([49.0, 51.5, 50.1], ddof=1))
    assert w == 51.5 and dds.spread([51.5, 49.0])[2] == 51.5 and dds.spread([49.0, 51.5])[2] == 51.5
    assert dds.spread([50.2, 49.3])[2] == 49.3 and dds.spread([49.3, 50.2])[2] == 49.3
    with pytest.raises(dds.SweepError):
        dds.spread([50.0])
    with pytest.raises(dds.SweepError):
        dds.spread([50.0, float("nan")])


def test_one_short_real_run_of_the_design_deck(tmp_path):
    """The deck and its reader agree: 2 compare instants at typical, 2 ps step (a format check; the
    design figures come from the sweeps at 1 ps)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: this test cannot run")
    if not (PDK / "ngspice" / "7nm_TT.pm").is_file() or not (PDK / "osdi" / "bsimcmg.osdi").is_file():
        pytest.fail(f"the ASAP7 models are not under {PDK}: this test cannot run")
    spice.write_spiceinit(tmp_path)
    c = dds.corner("typical")
    deck = tmp_path / "d.sp"
    deck.write_text(dds.make_deck(dds.DECK.read_text(), c, dds.BLOCK, {"thi_ps": 100.0, "v0": 0.3408,
                                                                      "tser_ns": 5.0}, 6.8, step_ps=2.0) + "\n")
    r = dds.parse_run(spice.run(deck.name, tmp_path, "d.log"), c["vdd"])
    assert len(r["cmp"]) == 2
    assert 48.0 < r["duty_pct"] < 50.0                # the driver's own skew at a 100 ps source pulse
    assert r["area_pct"] < r["duty_pct"]
    assert not r["cmp"][-1][1]                         # below 50 %: hi = 0
    assert 0.3 < r["cin_ff"] < 3.0 and 25.0 < r["idd_ua"] < 100.0 and 0.1 < r["cclk_ff"] < 3.0
    assert len(r["hi_delay_ps"]) == 1 and 20 < r["hi_delay_ps"][0] < 400   # from the preset hi = 1 to 0
    # the series of the averages' difference: every 50 ps from 5.0 ns to the end, near the compare's mean
    ts = [s[0] for s in r["dser"]]
    assert len(ts) in (35, 36, 37) and ts[0] == pytest.approx(5000.0) and ts[1] - ts[0] == pytest.approx(50.0)
    d_cmp = r["cmp"][-1][2]                            # mV, below 0: the mean of in is below vdd/2
    assert d_cmp < -3.0
    assert all(abs(s[1] - d_cmp) < 0.5 * abs(d_cmp) for s in r["dser"])


def test_make_deck_start():
    c = dds.corner("typical", None)
    d_op = dds.make_deck(dds.DECK.read_text(), c, dds.BLOCK, {"thi_ps": 101.5}, 10.0)
    d_uic = dds.make_deck(dds.DECK.read_text(), c, dds.BLOCK, {"thi_ps": 101.5}, 10.0, start="uic")
    tran_op = [l for l in d_op.splitlines() if l.startswith(".tran ")]
    tran_uic = [l for l in d_uic.splitlines() if l.startswith(".tran ")]
    assert tran_op == [".tran 1p 10.0000n 0 1p"]
    assert tran_uic == [".tran 1p 10.0000n 0 1p uic"]
    with pytest.raises(dds.SweepError):
        dds.make_deck(dds.DECK.read_text(), c, dds.BLOCK, {"thi_ps": 101.5}, 10.0, start="UIC ")

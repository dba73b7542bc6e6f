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


def _log(hi=(0.0, 0.7), duty="49.07", drop=None, order=(1, 2)):
    lines = [f"cmp_{k} tfall_ps = {2021 + 3200 * (k - 1)} hi_v = {h} d_mv = -9.4" for k, h in zip(order, hi)]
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
    deck.write_text(dds.make_deck(dds.DECK.read_text(), c, dds.BLOCK, {"thi_ps": 100.0, "v0": 0.3408}, 6.8,
                                  step_ps=2.0) + "\n")
    r = dds.parse_run(spice.run(deck.name, tmp_path, "d.log"), c["vdd"])
    assert len(r["cmp"]) == 2
    assert 48.0 < r["duty_pct"] < 50.0                # the driver's own skew at a 100 ps source pulse
    assert r["area_pct"] < r["duty_pct"]
    assert not r["cmp"][-1][1]                         # below 50 %: hi = 0
    assert 0.3 < r["cin_ff"] < 3.0 and 3.0 < r["idd_ua"] < 40.0 and 0.1 < r["cclk_ff"] < 3.0
    assert len(r["hi_delay_ps"]) == 1 and 20 < r["hi_delay_ps"][0] < 400   # from the preset hi = 1 to 0

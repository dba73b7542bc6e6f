"""Tests of benches/ramp_sweep.py: the ramp sweep's run and its summary.

Known answers: one run at typical (the ring down by 1 % from the filter's start) holds the phase without a slip and
ends locked; a synthetic set of rows gives the summary's counts; bad arguments fail (exit 2, or ValueError)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ramp_sweep  # noqa: E402
from egal import design  # noqa: E402


def test_ramp_is_one_percent_in_10_us():
    assert ramp_sweep.RAMP * ramp_sweep.RAMP_S == pytest.approx(0.01 * design.F_TARGET)
    assert ramp_sweep.RAMP == pytest.approx(5e12)


def test_run_one_holds_a_ramp():
    r = ramp_sweep.run_one("typical", -1, 8, 1)
    assert r["slips"] == 0 and r["err_max_ps"] < 800 and r["locked_end"] and r["band_kept"] and not r["searched"]
    assert set(r) >= {"corner", "sign", "start", "seed", "tracking_in_ramp"}
    with pytest.raises(ValueError):
        ramp_sweep.run_one("nominal", -1, 8, 1)
    with pytest.raises(ValueError):
        ramp_sweep.run_one("typical", 0, 8, 1)


def test_summary_counts():
    rows = [dict(start=8, slips=0, searched=False, band_kept=True, locked_end=True, tracking_in_ramp=True,
                 err_max_ps=300.0),
            dict(start=8, slips=3, searched=True, band_kept=False, locked_end=False, tracking_in_ramp=False,
                 err_max_ps=2100.0),
            dict(start=130, slips=0, searched=False, band_kept=True, locked_end=True, tracking_in_ramp=False,
                 err_max_ps=900.0)]
    s = ramp_sweep.summary(rows, 8)
    assert s == ("SUMMARY start edge 8: 2 runs, 1 slipped (3 cycles), 1 searched again, 1 ended in another band, 1 not "
                 "locked at the end; the tracking gear reached in the ramp in 1; phase error at most 2100 ps")
    assert "1 runs, 0 slipped" in ramp_sweep.summary(rows, 130) and "at most 900 ps" in ramp_sweep.summary(rows, 130)


def test_main_refuses_bad_arguments(capsys):
    assert ramp_sweep.main(["--seeds", "0"]) == 2
    assert ramp_sweep.main(["--cycles", "1000"]) == 2
    assert "cannot run" in capsys.readouterr().err

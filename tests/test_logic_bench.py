"""Tests of bench logic's own checks (benches/logic_tb/cases.py) and of its figures' reading.

Known answers: a record with a known peak to peak, the band and trim that the searches must end at for a
linear stand-in tuning, and records that must fail (a missing field raises)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic_tb"))

import cases as lc  # noqa: E402
from egal import cycle, design  # noqa: E402
from egal.tuning import Tuning  # noqa: E402


def rec_with(err_ps, **kw):
    n = len(err_ps)
    r = {"err_s": np.asarray(err_ps, dtype=float) * 1e-12, "lock": np.ones(n, int), "lol": np.zeros(n, int),
         "cal_fail": np.zeros(n, int), "gear": np.full(n, 3)}
    r.update(kw)
    return r


def test_held_peak_to_peak_both_orders():
    e = [0.0] * 100 + [5.0, -12.0] + [0.0] * 62          # 17 ps peak to peak in the last 64
    assert lc.held(rec_with(e)) == []
    e2 = [0.0] * 100 + [-12.0, 9.0] + [0.0] * 62         # 21 ps, the other order
    assert lc.held(rec_with(e2)) != []
    assert lc.held(rec_with([0.0] * 10 + [30.0] + [0.0] * 64)) == []   # outside the last 64


def test_held_needs_the_record():
    with pytest.raises(KeyError):
        lc.held({"lock": np.ones(64)})
    with pytest.raises(ValueError):
        lc.held(rec_with([]))


def test_ends_locked_and_tracking():
    r = rec_with([0.0] * 300)
    assert lc.ends_locked(r, 256) == [] and lc.in_tracking(r) == []
    r["lock"][-10] = 0
    assert lc.ends_locked(r, 256) != []
    r = rec_with([0.0] * 300)
    r["gear"][-1] = 2
    assert lc.in_tracking(r) != []


def test_expected_band_on_a_linear_tuning():
    """f = (8 GHz + 2 MHz c) / (1 + 0.1 b) over the codes 0..1023: at the mid code 512 band 8 gives 5.013 GHz,
    band 9 4.749 GHz."""
    top = (1 << design.DAC_BITS) - 1
    tu = Tuning([(b, c, (8e9 + 2e6 * c) / (1 + 0.1 * b)) for b in range(16) for c in (0, top)])
    assert lc.expected_band(tu) == 8
    assert lc.expected_band(tu, scale=0.45) == 0          # none fast enough: the search ends at band 0
    assert lc.expected_band(tu, scale=3.0) == 15


def test_duty_trim_answer_both_signs():
    """duty = d0 - 1.5% * (trim - 16); the answer is the largest trim still above 50% + offset."""
    p = cycle.Plant(cycle.corner_tuning("typical"), duty0=0.44, duty_offset=0.003)
    assert lc.duty_trim_answer(p) == 11                   # 44 + 7.5 = 51.5% > 50.3; trim 12 gives 50.0
    p = cycle.Plant(cycle.corner_tuning("typical"), duty0=0.56, duty_offset=0.003)
    assert lc.duty_trim_answer(p) == 19                   # 56 - 4.5 = 51.5%; trim 20 gives 50.0
    p = cycle.Plant(cycle.corner_tuning("typical"), duty0=0.10)
    assert lc.duty_trim_answer(p) == 0


def test_cases_are_enough_and_named_once():
    cs = lc.cases()
    names = [c.name for c in cs]
    assert len(names) == len(set(names)) >= 8
    assert sum(c.expects_cal_fail for c in cs) >= 1
    assert all(callable(c.expect) for c in cs)
    assert {"cold_typical", "cold_slow", "cold_fast"} <= set(names)


def test_bench_fails_when_it_cannot_run(tmp_path):
    """With no Icarus on PATH the bench exits non-zero and prints no figure."""
    import os
    import subprocess
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], capture_output=True, text=True,
                       env=env, timeout=120)
    assert r.returncode != 0
    assert "failures =" not in r.stdout and "cannot run" in r.stderr

"""Tests of bench dco's figures (benches/dco_post.py) on sweeps written here, with known answers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import dco_post  # noqa: E402
from egal import design  # noqa: E402
from egal.tuning import Point  # noqa: E402

TOP = (1 << design.DAC_BITS) - 1          # the top code (1023)
MID = 1 << (design.DAC_BITS - 1)          # the MSB alone (512)


def plan(step=0.25e9, span=0.5e9, base=3.0e9, pair_steps=None):
    """{(band, code): Hz}: band b runs from base + b*step up by span over the codes 0..TOP."""
    pair_steps = pair_steps or {}
    points, bottom = {}, base
    for b in dco_post.BANDS:
        if b:
            bottom += pair_steps.get(b, step)
        for c in dco_post.CODES:
            points[(b, c)] = bottom + span * c / TOP
    return points


def sweep(points):
    """Points as egal.tuning.sweep returns them, in the bench's order."""
    return [Point(b, c, float(f), 0.3, f == 0.0) for (b, c), f in points.items()]


def test_known_answer():
    f_low, f_high, overlap, stalls = dco_post.figures(plan())
    assert f_low == pytest.approx(3.0)
    assert f_high == pytest.approx(3.0 + 15 * 0.25 + 0.5)
    assert overlap == pytest.approx(50.0)      # (0.5 - 0.25) / 0.5
    assert stalls == 0


def test_overlap_is_the_worst_pair_in_both_orders():
    # one pair 0.4 GHz apart (overlap 20 %), the others 0.25 GHz (50 %): the worst is found
    # whether the narrow pair is the first or the last
    first = dco_post.figures(plan(pair_steps={1: 0.4e9}))[2]
    last = dco_post.figures(plan(pair_steps={15: 0.4e9}))[2]
    assert first == pytest.approx(20.0)
    assert last == pytest.approx(20.0)


def test_gap_gives_negative_overlap():
    assert dco_post.figures(plan(pair_steps={7: 0.6e9}))[2] == pytest.approx(-20.0)


def test_stall_is_counted_and_left_out_of_the_range():
    points = plan(step=0.3e9)                  # band 1 starts above band 0's mid code
    points[(0, 0)] = 0.0                       # the slowest point does not oscillate
    points[(9, TOP)] = 0.0
    f_low, _, _, stalls = dco_post.figures(points)
    assert stalls == 2
    assert f_low == pytest.approx(3.0 + 0.5 * MID / TOP)


def test_points_from_sweep_reads_every_point():
    points = plan()
    read = dco_post.points_from_sweep(sweep(points))
    assert read.keys() == points.keys()
    assert read[(5, MID)] == pytest.approx(points[(5, MID)], rel=1e-12)
    assert dco_post.sweep_points()[:4] == [(0, 0), (0, MID), (0, TOP), (1, 0)]
    assert len(dco_post.sweep_points()) == 48


@pytest.mark.parametrize("change", ["missing", "repeated", "outside", "negative", "nan", "stall_flag",
                                    "not_a_point", "none"])
def test_points_from_sweep_fails_on_a_bad_sweep(change):
    res = sweep(plan())
    if change == "missing":
        res = res[:-1]
    elif change == "repeated":
        res.append(res[7])
    elif change == "outside":
        res[3] = Point(16, 0, 4e9, 0.3, False)
    elif change == "negative":
        res[3] = Point(res[3].band, res[3].code, -4e9, 0.3, False)
    elif change == "nan":
        res[3] = Point(res[3].band, res[3].code, float("nan"), 0.3, False)
    elif change == "stall_flag":
        res[3] = Point(res[3].band, res[3].code, 4e9, 0.3, True)
    elif change == "not_a_point":
        res[3] = (1, 0, 4e9)
    elif change == "none":
        res = None
    with pytest.raises(dco_post.PostError):
        dco_post.points_from_sweep(res)


def test_csv_is_the_tuning_form(tmp_path):
    from egal.tuning import Tuning
    points = plan()
    points[(9, TOP)] = 0.0
    path = tmp_path / "dco_tuning.csv"
    dco_post.write_csv(path, points, comment="made by a test\nsecond line")
    rows = path.read_text().splitlines()
    assert rows[:3] == ["# made by a test", "# second line", "band,code,freq_ghz,stalled"]
    assert len(rows) == 3 + 48
    t = Tuning.from_csv(path)
    assert t.stalled == [(9, TOP)]
    assert t.freq(5, MID) == pytest.approx(points[(5, MID)], rel=1e-6)


def test_bench_fails_outside_the_sign_off_command(tmp_path):
    import os
    import subprocess
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/dco.py")], env=env, cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "SIGNOFF_DIR" in done.stderr and done.stdout == ""

"""Tests of egal.tuning.Tuning: interpolation with a known answer, inverse, gain, CSV, bad input."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from egal.tuning import Tuning  # noqa: E402

# band 5: 4.0 GHz at code 0, 5.0 at 128, 5.9 at 255 (two slopes); band 6 slower
PTS = [(5, 0, 4.0e9), (5, 128, 5.0e9), (5, 255, 5.9e9), (6, 0, 3.5e9), (6, 255, 5.1e9)]


def test_interpolation_known_answer():
    t = Tuning(PTS)
    assert t.freq(5, 64) == pytest.approx(4.5e9)
    assert t.freq(5, 128) == pytest.approx(5.0e9)
    assert t.freq(5, 191.5) == pytest.approx(5.0e9 + 0.9e9 * 63.5 / 127)
    assert t.gain(5, 10) == pytest.approx(1e9 / 128)
    assert t.gain(5, 200) == pytest.approx(0.9e9 / 127)


def test_inverse_and_range():
    t = Tuning(PTS)
    assert t.code_for(5, 4.5e9) == pytest.approx(64)
    assert t.range(6) == (3.5e9, 5.1e9)
    with pytest.raises(ValueError):
        t.code_for(5, 6.5e9)
    assert t.bands() == [5, 6]
    assert t.codes(5) == [0, 128, 255]


def test_stalled_points_are_listed_not_used():
    t = Tuning(PTS + [(7, 0, 0.0), (7, 128, 3.0e9), (7, 255, 4.0e9)])
    assert t.stalled == [(7, 0)]
    assert t.freq(7, 128) == pytest.approx(3.0e9)


def test_csv_round_trip(tmp_path):
    t = Tuning(PTS + [(7, 0, 0.0), (7, 128, 3.0e9), (7, 255, 4.0e9)])
    p = tmp_path / "t.csv"
    t.to_csv(p, comment="made by a test")
    text = p.read_text()
    assert text.startswith("# made by a test\nband,code,freq_ghz,stalled\n")
    u = Tuning.from_csv(p)
    assert u.freq(5, 64) == pytest.approx(4.5e9)
    assert u.stalled == [(7, 0)]


@pytest.mark.parametrize("points", [
    None, [], [(5, 0, 4e9)], [(5, 0, 4e9), (5, 0, 4.1e9)], [(16, 0, 4e9), (16, 1, 5e9)],
    [(5, 0, -1.0), (5, 1, 4e9)], [(5, 0.5, 4e9), (5, 1, 4e9)], [(5, 0, float("nan")), (5, 1, 4e9)],
    [(5, 0)], [(5, 300, 4e9), (5, 1, 4e9)],
])
def test_bad_points_raise(points):
    with pytest.raises(ValueError):
        Tuning(points)


@pytest.mark.parametrize("text", [
    "", "band,code,freq\n5,0,4\n", "band,code,freq_ghz,stalled\n5,0,4.0\n",
    "band,code,freq_ghz,stalled\n5,x,4.0,0\n5,1,4.1,0\n", "band,code,freq_ghz,stalled\n5,0,4.0,2\n5,1,4.1,0\n",
    "band,code,freq_ghz,stalled\n5,0,4.0,1\n5,1,4.1,0\n5,2,4.2,0\n",
])
def test_bad_csv_raises(text):
    with pytest.raises(ValueError):
        Tuning.from_csv_text(text)


def test_unmeasured_band_raises():
    with pytest.raises(ValueError):
        Tuning(PTS).freq(3, 10)

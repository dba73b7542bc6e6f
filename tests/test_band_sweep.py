"""Tests of benches/band_sweep.py (the band-search sweep across target positions): the respacing of a table to a
given overlap, the positions, the retry's detection from a run's arrays, and one run each way on bench logic's
synthetic tables."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import band_sweep  # noqa: E402
from egal import ctrl, cycle, design  # noqa: E402
from egal.tuning import Tuning  # noqa: E402


def pair_overlaps(tu):
    """Each adjacent pair's overlap (fraction): (top of the slower band - bottom of the faster) / slower band's span."""
    out = []
    for b in tu.bands()[:-1]:
        lo0, _ = tu.range(b)
        lo1, hi1 = tu.range(b + 1)
        out.append((hi1 - lo0) / (hi1 - lo1))
    return out


def two_bands():
    """band 1 4.0 .. 5.0 GHz, band 0 5.5 .. 6.5 GHz (a gap of half a band), each at codes 0, 512, 1023."""
    return Tuning([(1, 0, 4.0e9), (1, 512, 4.5e9), (1, 1023, 5.0e9), (0, 0, 5.5e9), (0, 512, 6.1e9), (0, 1023, 6.5e9)])


def test_respace_by_hand():
    """Two bands: band 0's bottom goes to 5.0 - 0.1 * 1.0 = 4.9 GHz, all of band 0 scaled by 4.9 / 5.5 (its top 5.7909
    GHz, its mid 5.4345); band 1 is kept."""
    tu = band_sweep.respace(two_bands(), 0.10)
    k = 4.9 / 5.5
    assert tu.range(1) == (4.0e9, 5.0e9)
    assert tu.range(0) == pytest.approx((4.9e9, 6.5e9 * k), rel=1e-12)
    assert tu.freq(0, 512) == pytest.approx(6.1e9 * k, rel=1e-12)
    assert pair_overlaps(tu) == pytest.approx([0.10], abs=1e-12)
    gap = band_sweep.respace(two_bands(), -0.06)       # a gap: band 0's bottom 6 % of band 1's span above its top
    assert gap.range(0)[0] == pytest.approx(5.06e9, rel=1e-12)


def test_respace_corner_table_every_pair():
    """The typical table (some 35 % overlap, unequal between pairs) respaced: every pair at 10 % (not only the least),
    the slowest band as measured, each band's shape kept (its frequencies over its code-0 frequency)."""
    tu0 = cycle.corner_tuning("typical")
    tu = band_sweep.respace(tu0, 0.10)
    assert pair_overlaps(tu) == pytest.approx([0.10] * (len(tu0.bands()) - 1), abs=1e-9)
    assert min(pair_overlaps(tu0)) > 0.25
    last = tu0.bands()[-1]
    assert tu.range(last) == tu0.range(last)
    for b in tu0.bands():
        for c in tu0.codes(b):
            assert tu.freq(b, c) / tu.freq(b, 0) == pytest.approx(tu0.freq(b, c) / tu0.freq(b, 0), rel=1e-12)
    assert band_sweep.table("typical", "measured").range(4) == tu0.range(4)


def test_respace_rejects():
    with pytest.raises(ValueError):
        band_sweep.respace(two_bands(), 10)            # a percentage, not a fraction
    with pytest.raises(ValueError):
        band_sweep.respace(None, 0.1)
    holes = Tuning([(0, 0, 6e9), (0, 1023, 7e9), (2, 0, 4e9), (2, 1023, 5e9)])
    with pytest.raises(ValueError):
        band_sweep.respace(holes, 0.1)                 # bands 0 and 2, no band 1
    swapped = Tuning([(0, 0, 4e9), (0, 1023, 5e9), (1, 0, 5.5e9), (1, 1023, 6.5e9)])
    with pytest.raises(ValueError):
        band_sweep.respace(swapped, 0.1)               # band 1 faster than band 0
    with pytest.raises(ValueError):
        band_sweep.table("typical", "overlap12")


def test_positions_span_three_bands_evenly():
    """From band b+1's mid frequency to band b-2's (b = 4 at typical), evenly in log; each scale puts 5 GHz there."""
    tu = cycle.corner_tuning("typical")
    b, _ = cycle.preset_for(tu)
    assert b == 4
    pos = band_sweep.positions(tu, 7)
    fs = np.array([f for f, _ in pos])
    assert fs[0] == pytest.approx(tu.freq(5, 512)) and fs[-1] == pytest.approx(tu.freq(2, 512))
    assert np.allclose(np.diff(np.log(fs)), math.log(fs[-1] / fs[0]) / 6)
    assert all(s * f == pytest.approx(design.F_TARGET) for f, s in pos)
    for bad in (1, 2.5, None):
        with pytest.raises(ValueError):
            band_sweep.positions(tu, bad)
    slow = cycle.corner_tuning("slow")                  # 5 GHz nearest band 1's mid code: bands 3 .. 0
    assert cycle.preset_for(slow)[0] == 1
    pos = band_sweep.positions(slow, 3)
    assert pos[0][0] == pytest.approx(slow.freq(3, 512)) and pos[-1][0] == pytest.approx(slow.freq(0, 512))
    three = Tuning([(b, c, (5.5 - 0.5 * b) * 1e9 + c * 1e6) for b in range(3) for c in (0, 512, 1023)])
    with pytest.raises(ValueError):
        band_sweep.positions(three, 3)                   # bands 0 .. 2 only: no band 3


def arrays(bands_after, extra_cal=50):
    """A run's state and band arrays: 3 edges idle, CAL through the band steps and extra_cal edges more, 5 in ACQ; the
    band 8 in the band steps, then bands_after[i] for the i-th tenth of the rest of CAL and in ACQ the last."""
    kb = 4 * (ctrl.SETTLE + 32)
    state = [ctrl.S_IDLE] * 3 + [ctrl.S_CAL] * (kb + extra_cal) + [ctrl.S_ACQ] * 5
    band = [8] * (3 + kb)
    for i in range(extra_cal):
        band.append(bands_after[min(i * len(bands_after) // extra_cal, len(bands_after) - 1)])
    band += [band[-1]] * 5
    return np.array(state), np.array(band)


def test_search_figures_known_answers():
    st, bd = arrays([6, 6, 7])
    assert band_sweep.search_figures(st, bd) == (True, 4 * 37 + 50, 6)
    st, bd = arrays([6])
    assert band_sweep.search_figures(st, bd) == (False, 4 * 37 + 50, 6)
    st, bd = arrays([7, 6])                                   # the other order: a retry to a faster band
    assert band_sweep.search_figures(st, bd) == (True, 4 * 37 + 50, 7)
    st, bd = arrays([6, 7, 6])                                # the split count's second half shows band 7, then 6
    assert band_sweep.search_figures(st, bd) == (False, 4 * 37 + 50, 6)


def test_search_figures_rejects():
    st, bd = arrays([6])
    with pytest.raises(ValueError):
        band_sweep.search_figures(st[:-1], bd)                # lengths differ
    with pytest.raises(ValueError):
        band_sweep.search_figures(np.full(50, ctrl.S_IDLE), np.full(50, 8))      # never in CAL
    with pytest.raises(ValueError):
        band_sweep.search_figures(st[:-5], bd[:-5])           # CAL does not end
    with pytest.raises(ValueError):
        band_sweep.search_figures(st, bd, w_band=64)          # CAL ends before the band steps would


def overlap_table(name):
    return Tuning.from_csv(ROOT / "tests" / "cases" / f"tuning_overlap_{name}.csv")


def test_run_one_with_and_without_a_retry():
    """Bench logic's synthetic tables: above_mid scaled by 1.002 (5 GHz near band 7's code 700, below band 6's bottom)
    takes band 6 and retries band 7, locked in band 7 by the specification's 20 us after BIAS; mid_down (band 7, 42
    codes below its mid code) takes band 7 with no retry. Noiseless. (above_mid unscaled lies within the band count's
    resolution of band 6's verdict: with BIAS's 2048 cycles before the search, which move the ring's phase at the
    search's start, it counts band 6 slow and takes band 7 at once; scaled by 1.001 to 1.003 it retries.)"""
    r = band_sweep.run_one(overlap_table("above_mid"), 1.002, noisy=False, seed=1, n_cycles=3000 + band_sweep.BIAS)
    assert r["retried"] and r["band_found"] == 6 and r["band"] == 7 and r["final_band"] == 7
    assert not r["cal_fail"] and r["lock_us"] < 20 + band_sweep.BIAS * design.T_REF
    # the lock counted from the end of BIAS is the lock time less BIAS's 2048 cycles and the release's edges
    # (egal.cycle's four edges in reset, R1 and R2, BIAS's edges R3 .. R2050: the end of BIAS 2053 edges after the first)
    assert 0 < r["lock_us"] - r["after_bias_us"] == pytest.approx((band_sweep.BIAS + 5) * design.T_REF * 1e6, abs=1e-6)
    r = band_sweep.run_one(overlap_table("mid_down"), 1.0, noisy=False, seed=1, n_cycles=3000 + band_sweep.BIAS)
    assert not r["retried"] and r["band_found"] == 7 == r["final_band"] and r["cal_edges"] == 4 * 37 + 4 * 69 + 1
    assert band_sweep.reachable(overlap_table("mid_down"), 1.0).keys() == {7}
    # the distance from a rail: band 7's 5 GHz code 470 is 470 codes from code 0, the only band
    assert r["margin"] == r["best_margin"] == pytest.approx(470, abs=0.01)


def test_run_one_rail_margins():
    """rail_lo (5 GHz at band 6's code 9 and band 7's 927.5): the split count takes band 7, whose code lies 95.5 codes
    from its top rail, the best of the two (band 6: 9 codes from its bottom)."""
    r = band_sweep.run_one(overlap_table("rail_lo"), 1.0, noisy=False, seed=1, n_cycles=3500 + band_sweep.BIAS)
    assert r["final_band"] == 7 and r["band_found"] == 6 and r["retried"]
    assert r["margin"] == pytest.approx(1023 - 927.5, abs=0.1) and r["best_margin"] == r["margin"]


def test_run_one_takes_the_cal_word():
    """CAL 0x4422 (band steps of 64 cycles, coarse code steps of 64): the search without a rail count takes
    4 * 69 + 4 * 69 edges, and the retry is still told from the band steps' end at that window."""
    r = band_sweep.run_one(overlap_table("mid_down"), 1.0, noisy=False, seed=1, n_cycles=3000 + band_sweep.BIAS, cal=0x4422)
    assert not r["retried"] and r["cal_edges"] == 8 * 69 + 1 and r["final_band"] == 7
    r = band_sweep.run_one(overlap_table("above_mid"), 1.0, noisy=False, seed=1, n_cycles=3000 + band_sweep.BIAS, cal=0x4422)
    assert r["retried"] and r["band_found"] == 6 and r["final_band"] == 7

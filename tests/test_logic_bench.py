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
    """duty = d0 - 0.6% * (trim - 32); the answer is the largest trim still above 50% + offset."""
    p = cycle.Plant(cycle.corner_tuning("typical"), duty0=0.44, duty_offset=0.003)
    assert p.trim_step == 0.006 and design.TRIM_BITS == 6
    assert lc.duty_trim_answer(p) == 21                   # 44 + 6.6 = 50.6% > 50.3; trim 22 gives 50.0
    p = cycle.Plant(cycle.corner_tuning("typical"), duty0=0.56, duty_offset=0.003)
    assert lc.duty_trim_answer(p) == 41                   # 56 - 5.4 = 50.6%; trim 42 gives 50.0
    p = cycle.Plant(cycle.corner_tuning("typical"), duty0=0.10)
    assert lc.duty_trim_answer(p) == 0
    p = cycle.Plant(cycle.corner_tuning("typical"), duty0=0.80)
    assert lc.duty_trim_answer(p) == 63                   # 80 - 18.6 = 61.4% at the top code: still above


def test_duty_trim_path_by_hand():
    """duty0 57.2%, threshold 49.59%: 32 (57.2) kept, 48 (47.6) not, 40 (52.4) kept, 44 (50.0) kept, 46 (48.8)
    not, 45 (49.4) not: the end 44; 42.8% (threshold 50.37%): 32 no, 16 (52.4) kept, 24 no, 20 (50.0) no, 18
    (51.2) kept, 19 (50.6) kept, the end 19, held over the last step (shown once)."""
    tu = cycle.corner_tuning("typical")
    p = cycle.Plant(tu, duty0=0.572, duty_offset=-0.0041)
    assert lc.duty_trim_path(p) == [32, 48, 40, 44, 46, 45, 44]
    p = cycle.Plant(tu, duty0=0.428, duty_offset=0.0037)
    assert lc.duty_trim_path(p) == [32, 16, 24, 20, 18, 19]
    # a duty that moves at edge 100: the answer at edge 99 and from edge 100 on (57.2 - 6.6 = 50.6% at 43, above
    # 50.37; 44 gives 50.0)
    p = cycle.Plant(tu, duty0=0.428, duty_offset=0.0037, duty_moves=((100, 0.572),))
    assert lc.duty_trim_answer(p, 99) == 19 and lc.duty_trim_answer(p, 100) == 43 == lc.duty_trim_answer(p, 10**6)
    assert lc.duty_trim_answer(p) == 19                   # no edge: duty0
    assert lc.codes_shown([32, 32, 16, 16, 16, 24, 24, 19]) == [32, 16, 24, 19]


def test_trim_end_checks_on_both_sides():
    """The end must be the answer, above the threshold by at most a step, within 50 +- 2%: the answer passes; the
    code one above (below the threshold) and one below (more than a step above it) fail; an answer outside
    50 +- 2% (a duty too far for the range) fails."""
    tu = cycle.corner_tuning("typical")
    p = cycle.Plant(tu, duty0=0.572, duty_offset=-0.0041)
    assert lc.trim_end_checks(p, 44) == []
    assert lc.trim_end_checks(p, 45) != [] and lc.trim_end_checks(p, 43) != []
    assert lc.trim_end_checks(cycle.Plant(tu, duty0=0.80), 63) != []


def duty_rec(p, trim, n_lock=200):
    n = len(trim)
    r = rec_with([0.0] * n, trim=np.asarray(trim), dcc_done=np.ones(n, int))
    r["plant"] = p
    return r


def test_duty_expect_on_records():
    """duty_expect passes the search's trials from the centre ending at the answer, and fails a 5-bit search
    (from 16, the same end), a wrong end, and one without dcc_done."""
    p = cycle.Plant(cycle.corner_tuning("typical"), duty0=0.428, duty_offset=0.0037)
    good = [32] * 40 + [16] * 32 + [24] * 32 + [20] * 32 + [18] * 32 + [19] * 100
    assert lc.duty_expect(duty_rec(p, good)) == []
    five = [16] * 40 + [24] * 32 + [20] * 32 + [18] * 32 + [19] * 132
    assert lc.duty_expect(duty_rec(p, five)) != []
    assert lc.duty_expect(duty_rec(p, good[:-100] + [18] * 100)) != []
    r = duty_rec(p, good)
    r["dcc_done"][-1] = 0
    assert lc.duty_expect(r) != []


def retrim_rec(p, k_move, k_write, drop=True, follow=True, lock_drop=False):
    """A record of a re-trim as the logic must give it (the first trim's trials, DONE, the write, the new search's
    trials from the centre over 192 edges, DONE), with one fault at a time."""
    first = lc.duty_trim_path(p, 0)
    new = lc.duty_trim_path(p, k_write + 1)
    trim = [first[0]] * 8 + sum(([c] * 32 for c in first[1:-1]), []) + [first[-1]] * 0
    trim += [first[-1]] * (k_write + 1 - len(trim))
    st = [3] * 8 + [4] * (len(trim) - 8)
    st[k_move - 40:] = [5] * (len(trim) - (k_move - 40))
    dd = [0] * (k_move - 40) + [1] * (len(trim) - (k_move - 40))
    if drop:
        steps = sum(([c] * 32 for c in new[:-1]), [])[:192]
        steps += [steps[-1]] * (192 - len(steps))
        trim += steps + [new[-1]] * 100
        dd += [0] * 192 + [1] * 100
        st += [4] * 193 + [5] * 99
    else:
        trim += [first[-1]] * 292
        dd += [1] * 292
        st += [5] * 292
    if not follow:
        trim[-100:] = [first[-1]] * 100
    n = len(trim)
    r = rec_with([0.0] * n, trim=np.asarray(trim), dcc_done=np.asarray(dd), state=np.asarray(st), k=np.arange(n))
    if lock_drop:
        r["lock"][k_write + 50] = 0
    r["plant"] = p
    return r


def test_retrim_expect_on_records():
    """retrim_expect passes a re-trim as the logic must give it, and fails one whose dcc_done never drops (the
    write ignored), one whose code does not follow, and one that loses lock during the search."""
    tu = cycle.corner_tuning("typical")
    k_move, k_write = 300, 360
    p = cycle.Plant(tu, duty0=0.5198, duty_offset=0.0022, duty_moves=((k_move, 0.5468),))
    chk = lc.retrim_expect(k_move, k_write)
    assert lc.duty_trim_answer(p, 0) == 34 and lc.duty_trim_answer(p, k_move) == 39
    assert chk(retrim_rec(p, k_move, k_write)) == []
    assert chk(retrim_rec(p, k_move, k_write, drop=False)) != []
    assert chk(retrim_rec(p, k_move, k_write, follow=False)) != []
    assert chk(retrim_rec(p, k_move, k_write, lock_drop=True)) != []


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


# ------------------------------------------------------------------------- the synthetic overlap tables
import overlap_tables as ot  # noqa: E402
from egal import measure  # noqa: E402


def pair_overlaps(tu):
    """Bench dco's overlap figure (egal.measure.band_overlap_pct) of each adjacent pair (b, b + 1), in %."""
    return [measure.band_overlap_pct([tu.range(b), tu.range(b + 1)]) for b in range(15)]


def test_overlap_tables_are_the_generators():
    """The committed tables are what benches/logic_tb/overlap_tables.py writes, and say so."""
    for name in ot.TABLES:
        text = ot.path(name).read_text()
        assert text == ot.text(name), name
        assert text.startswith("# generated by benches/logic_tb/overlap_tables.py (synthetic, not measured)")
    assert ot.main(["--check"]) == 0


def test_overlap_tables_shape():
    """16 bands, monotonic in band and code, each pair overlapping by 10 to 15 % (the gap table's pair 6/7 by -6 %),
    and 5 GHz where each case needs it."""
    f5 = design.F_TARGET
    for name in ot.TABLES:
        tu = cases_table(name)
        assert tu.bands() == list(range(16))
        for b in range(16):
            f = [tu.freq(b, c) for c in (0, 512, 1023)]
            assert f[0] < f[1] < f[2], (name, b)
            if b < 15:
                assert all(tu.freq(b, c) > tu.freq(b + 1, c) for c in (0, 512, 1023)), (name, b)
        ov = pair_overlaps(tu)
        want6 = ot.TABLES[name][0] * 100
        assert abs(ov[6] - want6) < 0.01, (name, ov[6])
        others = [o for b, o in enumerate(ov) if b != 6]
        assert all(10 - 0.01 <= o <= 15 + 0.01 for o in others + ([] if name == "gap" else [ov[6]])), (name, ov)
    t = cases_table("above_mid")
    assert t.freq(7, 512) < f5 < t.range(6)[0] and abs(t.code_for(7, f5) - 700) < 0.01
    t = cases_table("overlap")
    assert t.range(6)[0] < f5 < t.range(7)[1]
    for name, code in (("mid_up_a", 536), ("mid_up_b", 608), ("mid_down", 470)):
        t = cases_table(name)
        assert abs(t.code_for(7, f5) - code) < 0.01 and abs(t.freq(7, 512) / f5 - 1) < 1 / 64, name
    t = cases_table("gap")
    assert t.range(7)[1] < f5 < t.range(6)[0]
    assert not any(lo <= f5 <= hi for lo, hi in (t.range(b) for b in range(16)))
    t = cases_table("rail_lo")
    assert abs(t.code_for(6, f5) - 9) < 0.01 and 900 < t.code_for(7, f5) < 940
    t = cases_table("rail_hi")
    assert abs(t.code_for(7, f5) - 1014) < 0.01 and 70 < t.code_for(6, f5) < 100


def cases_table(name):
    return lc.OVERLAP[name]


def test_overlap_figure_of_a_known_pair():
    """The figure the tables are held to, on a pair worked by hand: slower band 4.0..5.0 GHz, faster 4.9..6.0 GHz:
    (5.0 - 4.9) / (5.0 - 4.0) = 10 %; a gap (faster from 5.1) is -10 %; given in either order."""
    assert abs(measure.band_overlap_pct([(4.9e9, 6.0e9), (4.0e9, 5.0e9)]) - 10.0) < 1e-9
    assert abs(measure.band_overlap_pct([(4.0e9, 5.0e9), (5.1e9, 6.0e9)]) + 10.0) < 1e-9


def test_band_expect_on_records():
    """band_expect passes a record locked in the expected band at the 5 GHz code, and fails one in another band, one
    off the code by more than a code, one that locked after 20 us, and one without the trim done."""
    n = 400
    c5 = lc.OVERLAP["above_mid"].code_for(7, design.F_TARGET)

    def rec(band=7, code=round(c5), lock_t=19.4e-6, dcc=1):
        r = rec_with([0.0] * n, band=np.full(n, band), dac=np.full(n, code), dcc_done=np.full(n, dcc))
        r["lock_time_s"] = lock_t
        return r
    chk = lc.band_expect("above_mid", 7)
    assert chk(rec()) == []
    assert chk(rec(band=6)) != []
    assert chk(rec(code=round(c5) + 2)) != []
    assert chk(rec(lock_t=20.1e-6)) != []
    assert chk(rec(lock_t=float("nan"))) != []
    assert chk(rec(dcc=0)) != []


def test_margins_and_the_overlap_choice():
    """margins: 5 GHz above band b's bottom and below band b + 1's top, on a table worked by hand (band 6 from 4.99 GHz,
    band 7 up to 5.05 GHz: 10 and 50 MHz); the choice's expectations: rail_lo wants band 7 (its margin the larger),
    rail_hi band 6 (larger by more than the split count's 39 MHz); a table within the tie raises."""
    top = (1 << design.DAC_BITS) - 1
    tu = Tuning([(6, 0, 4.99e9), (6, top, 5.8e9), (7, 0, 4.4e9), (7, top, 5.05e9)])
    m6, m7 = lc.margins(tu, 6)
    assert m6 == pytest.approx(10e6) and m7 == pytest.approx(50e6)
    assert lc.margins(tu, 6, scale=1.001)[0] == pytest.approx(5e9 - 1.001 * 4.99e9)
    n = 400

    def rec(table, band):
        tuning = lc.OVERLAP[table]
        c5 = tuning.code_for(band, design.F_TARGET)
        r = rec_with([0.0] * n, band=np.full(n, band), dac=np.full(n, round(c5)), dcc_done=np.ones(n, int))
        r["lock_time_s"] = 12e-6
        return r
    lo, hi = lc.overlap_choice_expect("rail_lo", 6), lc.overlap_choice_expect("rail_hi", 6)
    assert lo(rec("rail_lo", 7)) == [] and lo(rec("rail_lo", 6)) != []
    assert hi(rec("rail_hi", 6)) == [] and hi(rec("rail_hi", 7)) != []
    with pytest.raises(ValueError):
        lc.overlap_choice_expect("overlap", 6)              # the middle of the overlap: a tie
    tie = lc.overlap_tie_expect("overlap", 6)
    assert tie(rec("overlap", 6)) == [] and tie(rec("overlap", 7)) == [] and tie(rec("overlap", 6) | {
        "band": np.full(n, 5)}) != []


def track_rec(state, gear, lock, lol, early, nfb=None, err_ps=None):
    n = len(state)
    return {"state": np.array(state), "gear": np.array(gear), "lock": np.array(lock), "lol": np.array(lol),
            "early_in": np.array(early), "nfb": np.arange(n) if nfb is None else np.array(nfb),
            "k": np.arange(n), "err_s": np.zeros(n) if err_ps is None else np.array(err_ps) * 1e-12,
            "cal_fail": np.zeros(n, int)}


def test_long_run_expect_on_records():
    """long_run_expect: ACQ, then TRACK with a run of 300 equal decisions kept to its end, then lock held: passes; the
    same with the run of 200 only (not beyond run_max), with the loop leaving TRACK for gear 0 in the run, with a slip,
    or with lock dropping after its first assertion: fails."""
    S = lc.ctrl

    def rec(run=300, leave=None, slip=None, drop=None):
        n = 1200
        state = [S.S_ACQ] * 10 + [S.S_TRACK] * (n - 10)
        gear = [0] * 10 + [3] * (n - 10)
        early = [i % 2 for i in range(n)]
        for i in range(20, 20 + run):
            early[i] = 1
        lock = [0] * 800 + [1] * (n - 800)
        lol = [0] * n
        nfb = list(range(n))
        if leave is not None:
            state[leave] = S.S_ACQ
            gear[leave] = 0
        if slip is not None:
            nfb = [x + (1 if i >= slip else 0) for i, x in enumerate(nfb)]
        if drop is not None:
            lock[drop] = 0
        return track_rec(state, gear, lock, lol, early, nfb)
    chk = lc.long_run_expect()
    assert chk(rec()) == []
    assert chk(rec(run=200)) != []
    assert chk(rec(leave=200)) != []
    assert chk(rec(slip=500)) != []
    assert chk(rec(drop=1000)) != []


def test_ramp_and_unreachable_expect_on_records():
    """ramp_expect passes a record that holds the band through the ramp without a slip or a search, locked at the
    drifted code at the end, and fails one with a slip, a band search, a phase beyond a quarter period; unreachable_
    expect wants a search after slips in the preset band and a lock in a band that holds 5 GHz, lol 1."""
    S = lc.ctrl
    tu = lc.TUNING["typical"]
    b, c5 = cycle.preset_for(tu)
    n = 4000
    p = cycle.Plant(tu, drift_hz_per_s=-lc.RAMP_HZ_PER_S, drift_start_s=8 * design.T_REF,
                    drift_stop_s=8 * design.T_REF + 10e-6)
    want = tu.code_for(b, design.F_TARGET + 0.01 * design.F_TARGET)

    def rec(slip=None, cal=None, err=0.0):
        r = track_rec([S.S_IDLE] * 5 + [S.S_ACQ] * 3000 + [S.S_TRACK] * (n - 3005), [3] * n, [1] * n, [0] * n,
                      [0] * n, err_ps=[0.0] * n)
        r["band"], r["dac"], r["plant"] = np.full(n, b), np.full(n, round(want)), p
        if slip is not None:
            r["nfb"][slip:] += 1
        if cal is not None:
            r["state"][cal] = S.S_CAL
        r["err_s"][100] = err * 1e-12
        return r
    chk = lc.ramp_expect(8, 8 + 3125, b)
    assert chk(rec()) == []
    assert chk(rec(slip=1000)) != [] and chk(rec(cal=2100)) != [] and chk(rec(err=900.0)) != []
    assert chk(rec(err=700.0)) == []
    un = lc.unreachable_expect(6)

    def urec(final_band=4, slips=True, lol_end=1):
        r = track_rec([S.S_ACQ] * 900 + [S.S_CAL] * 300 + [S.S_TRACK] * 800, [3] * 2000, [0] * 1200 + [1] * 800,
                      [0] * 100 + [lol_end] * 1900, [0] * 2000)
        r["band"] = np.array([6] * 900 + [final_band] * 1100)
        lo_hi = tu.range(final_band)
        c = tu.code_for(final_band, design.F_TARGET) if lo_hi[0] <= design.F_TARGET <= lo_hi[1] else 500
        r["dac"], r["plant"] = np.full(2000, round(c)), cycle.Plant(tu)
        r["dcc_done"], r["lock_time_s"] = np.ones(2000, int), 5e-6
        if slips:
            r["nfb"][500:] += 1
        return r
    assert un(urec()) == []
    assert un(urec(slips=False)) != [] and un(urec(final_band=6)) != [] and un(urec(lol_end=0)) != []

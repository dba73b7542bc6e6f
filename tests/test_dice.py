"""Tests of egal/dice.py (the loop on real dice: the DAC bench's file form, the effective code, the binary DAC's stress,
the command) and of egal.cycle.Plant's dac_codes.

Known answers: a die of four codes' worth of steps written by hand; the effective code of a transfer with a step of
+32 LSB at the carry and one that goes down; the generator's spread against the stated sigma (a factor of 2 is
caught); a missing, garbled or short file must fail, in the reader and in the command (exit 2).
"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from egal import cycle, design, dice
from egal.tuning import Tuning

ROOT = Path(__file__).resolve().parents[1]
N = dice.N_CODES
TOP = N - 1


def transfer(steps=None, i0=600.0, lsb=0.2):
    """Currents (uA) of a die whose code c has i0 + lsb * (c + the extra LSB given for the codes in steps)."""
    extra = np.zeros(N)
    for c, x in (steps or {}).items():
        extra[c:] += x
    return i0 + lsb * (np.arange(N) + extra)


def text_of(d, header="seed,code,i_ua"):
    lines = ["# a comment line", header]
    for seed, i in d.items():
        lines += [f"{seed},{c},{v:.6f}" for c, v in enumerate(i)]
    return "\n".join(lines) + "\n"


def test_reader_known_answer_and_order():
    """Two dice, rows in any order: each seed's currents come back code 0 first, to the digit written."""
    a, b = transfer(), transfer({512: 32.0})
    rows = [f"{s},{c},{v:.6f}" for s, i in ((7, a), (3, b)) for c, v in enumerate(i)]
    rows.reverse()                                       # codes and seeds out of order
    got = dice.read_dac_text("seed,code,i_ua\n" + "\n".join(rows) + "\n")
    assert sorted(got) == [3, 7]
    assert np.allclose(got[7], a, atol=1e-6) and np.allclose(got[3], b, atol=1e-6)
    assert got[3][512] - got[3][511] == pytest.approx(0.2 * 33, abs=1e-5)


@pytest.mark.parametrize("bad", [
    "",                                                       # empty
    "seed,code,current\n1,0,600\n",                           # another header
    "seed,code,i_ua\n",                                       # no rows
    "seed,code,i_ua\n1,0\n",                                  # a short line
    "seed,code,i_ua\n1,zero,600\n",                           # garbled
    "seed,code,i_ua\n1,1024,600\n",                           # a code beyond the DAC
    "seed,code,i_ua\n-1,0,600\n",                             # a negative seed
    "seed,code,i_ua\n1,0,nan\n",                              # not finite
    "seed,code,i_ua\n1,0,-3\n",                               # not above 0
    "seed,code,i_ua\n1,0,600\n1,0,601\n",                     # a code twice
])
def test_reader_rejects(bad):
    with pytest.raises(ValueError):
        dice.read_dac_text(bad)


def test_reader_rejects_a_seed_short_of_codes():
    i = transfer()
    t = text_of({1: i, 2: i})
    lines = [ln for ln in t.splitlines() if not ln.startswith("2,700,")]
    with pytest.raises(ValueError, match="seed 2 has 1023 codes"):
        dice.read_dac_text("\n".join(lines))


def test_reader_file_missing_and_round_trip(tmp_path):
    with pytest.raises(ValueError, match="no DAC file"):
        dice.read_dac_csv(tmp_path / "dac_typical.csv")
    d = dice.binary_dice([4, 9])
    p = tmp_path / "d.csv"
    p.write_text(dice.dac_csv_text(d, "made here"))
    back = dice.read_dac_csv(p)
    assert sorted(back) == [4, 9] and all(np.allclose(back[s], d[s], atol=5e-5) for s in d)
    assert p.read_text().startswith("# made here\nseed,code,i_ua\n")


def test_effective_codes_known_answers():
    """A uniform die maps onto the codes themselves; a +32 LSB step at the carry into bit 9 (1054 LSB across the 1023
    codes) puts code 511 at 511 * 1023 / 1054 and code 512 32 + 1 of those steps higher; a step that goes down keeps its
    sign; a constant offset and a gain leave the effective codes as they are."""
    assert np.allclose(dice.effective_codes(transfer()), np.arange(N))
    e = dice.effective_codes(transfer({512: 32.0}))
    k = TOP / (TOP + 32)
    assert e[0] == 0 and e[TOP] == pytest.approx(TOP)
    assert e[511] == pytest.approx(511 * k) and e[512] - e[511] == pytest.approx(33 * k)
    d = dice.effective_codes(transfer({256: -10.0}))
    assert d[256] - d[255] < 0 and d[256] - d[255] == pytest.approx(-9 * TOP / (TOP - 10))
    assert np.allclose(dice.effective_codes(3.0 * transfer({512: 32.0}) + 50.0), e)
    for bad in (np.ones(N), transfer()[::-1], transfer()[:-1], np.r_[transfer()[:-1], np.nan]):
        with pytest.raises(ValueError):
            dice.effective_codes(bad)


def test_binary_dice_spread_is_the_stated_one():
    """400 dice: the step at the carry into bit 9 (leg 9 less legs 0 .. 8, LSB) has mean +1 and sigma 0.5 sqrt(512 +
    511) = 16 LSB, within 10 % (a factor of 2 either way fails); the step into bit 4, 0.5 sqrt(16 + 15) = 2.8 LSB; no
    leg's current is below 0 (lognormal); a seed draws the same die every time, and another seed another die."""
    d = dice.binary_dice(range(400))
    lsb = dice.UNIT_UA
    s9 = np.array([(i[512] - i[511]) / lsb for i in d.values()])
    s4 = np.array([(i[16] - i[15]) / lsb for i in d.values()])
    assert abs(s9.mean() - 1) < 2.5 and s9.std() == pytest.approx(0.5 * np.sqrt(1023), rel=0.1)
    assert abs(s4.mean() - 1) < 0.5 and s4.std() == pytest.approx(0.5 * np.sqrt(31), rel=0.1)
    one = np.array([(i[1] - i[0]) / lsb for i in d.values()])
    assert one.min() > 0 and one.std() == pytest.approx(0.5, rel=0.15)
    base = np.array([i[0] / lsb for i in d.values()])
    assert base.mean() == pytest.approx(dice.BASE_UNITS, rel=0.002)
    assert np.array_equal(dice.binary_dice([5])[5], dice.binary_dice([5])[5])
    assert not np.array_equal(dice.binary_dice([5])[5], dice.binary_dice([6])[6])
    with pytest.raises(ValueError):
        dice.binary_dice([-1])


def test_committed_stress_is_the_generators():
    """tests/cases/dac_stress_<corner>.csv are what tests/cases/dac_stress_gen.py writes (20 dice, seeds 1 .. 20, the
    same dice at every corner), and say that they are generated."""
    r = subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "dac_stress_gen.py"), "--check"],
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    for corner in dice.CORNERS:
        p = dice.dac_path("stress", corner)
        assert p.read_text().startswith("# GENERATED by tests/cases/dac_stress_gen.py (not measured)")
        got = dice.read_dac_csv(p)
        assert sorted(got) == list(range(1, 21))
        assert np.allclose(got[3], dice.binary_dice([3])[3], atol=5e-5)


def linear_tuning():
    return Tuning([(b, c, (8e9 + 2e6 * c) / (1 + 0.1 * b)) for b in range(16) for c in (0, TOP)])


def test_plant_follows_the_die():
    """With dac_codes the ring runs at the table's frequency of the die's effective code: a die whose code 512 reads
    as 540 runs there at the table's 540, its code 511 at 511; a whole code is needed; bad dac_codes raise."""
    tu = linear_tuning()
    eff = np.arange(N, dtype=float)
    eff[512:] += 28.0
    p = cycle.Plant(tu, dac_codes=eff)
    assert p.rate(8, 512) == pytest.approx(tu.freq(8, 540) / design.N_DIV)
    assert p.rate(8, 511) == pytest.approx(tu.freq(8, 511) / design.N_DIV)
    assert cycle.Plant(tu).rate(8, 512) == pytest.approx(tu.freq(8, 512) / design.N_DIV)
    with pytest.raises(ValueError):
        p.rate(8, 511.5)
    with pytest.raises(ValueError):
        p.rate(8, N)
    for bad in (np.arange(N - 1), np.r_[np.arange(N - 1), np.inf]):
        with pytest.raises(ValueError):
            cycle.Plant(tu, dac_codes=bad)
    # a run's fb rate follows it: open loop (no gains, tracking gear forced) at code 512 of band 8
    regs = {"CTRL": 0b11110, "GAIN0": 0, "GAIN1": 0, "GAIN2": 0, "GAIN3": 0}
    for q, c_eff in ((cycle.Plant(tu, dac_codes=eff), 540), (cycle.Plant(tu), 512)):
        tr = cycle.run(q, n_cycles=60, seed=1, mode="preset", preset_band=8, preset_code=512, step_s=-200e-12,
                       regs=regs)
        s = tr.start_index
        slope = np.diff(tr.err_s[s + 2:s + 40])
        assert np.allclose(slope, design.N_DIV / tu.freq(8, c_eff) - design.T_REF, rtol=1e-6, atol=1e-16)


def test_lock_hold_reads_a_trace():
    """lock_hold: locked from its first assertion to the end (lol 1 from before that is allowed: it is sticky); a drop
    of lock or a rise of lol after it fails; never locked fails."""
    def tr(lock, lol):
        n = len(lock)
        t = type("T", (), {})()
        t.lock, t.lol = np.array(lock), np.array(lol)
        t.t_s = np.arange(n) * design.T_REF
        t.start_index, t.gear, t.state = 0, np.full(n, 3), np.full(n, 3)
        t.n_fb = np.arange(n)
        return t
    ok, t_us, _ = dice.lock_hold(tr([0, 0, 1, 1, 1], [1, 1, 1, 1, 1]))
    assert ok and t_us == pytest.approx(2 * design.T_REF * 1e6)
    assert not dice.lock_hold(tr([0, 1, 1, 0, 1], [0, 0, 0, 1, 1]))[0]
    assert not dice.lock_hold(tr([0, 1, 1, 1, 1], [0, 0, 0, 1, 1]))[0]
    ok, t_us, why = dice.lock_hold(tr([0, 0, 0, 0, 0], [0] * 5))
    assert not ok and np.isnan(t_us) and "never locked" in why


def test_die_result_runs_both_starts():
    """One die of the stress at typical, short runs: both runs are made and read (a locked preset run, a cold start
    too short to pass BIAS: not locked), and the die's steps are reported in LSB."""
    d = dice.read_dac_csv(dice.dac_path("stress", "typical"))
    r = dice.die_result(cycle.corner_tuning("typical"), 3, d[3], preset_cycles=1500, cold_cycles=300)
    assert r.preset_ok and 1.0 < r.preset_lock_us < 4.8
    assert not r.cold_ok and "never locked" in r.cold_why
    assert r.max_dnl == pytest.approx(np.diff(dice.effective_codes(d[3])).max() - 1)


def run_cli(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "egal.dice", *args], capture_output=True, text=True, timeout=600,
                          cwd=cwd)


def test_command_fails_on_a_missing_or_garbled_file(tmp_path):
    """The command reads every corner's file before it runs anything: a missing file, a garbled one, or one with 19
    dice makes it exit 2 with the cause on standard error."""
    r = run_cli("--set", "new", "--folder", str(tmp_path))
    assert r.returncode == 2 and "no DAC file" in r.stderr and "dac_typical.csv" in r.stderr
    good = dice.dac_csv_text(dice.binary_dice(range(1, 21)))
    for corner in dice.CORNERS:
        (tmp_path / f"dac_{corner}.csv").write_text(good)
    (tmp_path / "dac_slow.csv").write_text(good.replace("5,700,", "5,seven hundred,"))
    r = run_cli("--set", "new", "--folder", str(tmp_path))
    assert r.returncode == 2 and "garbled" in r.stderr and r.stdout == ""
    (tmp_path / "dac_slow.csv").write_text(dice.dac_csv_text(dice.binary_dice(range(1, 20))))
    r = run_cli("--set", "new", "--folder", str(tmp_path))
    assert r.returncode == 2 and "19 dice, not 20" in r.stderr


def test_command_prints_a_corner(tmp_path):
    """A corner of the new DAC's form with the stress's dice, runs cut short (the preset runs of 1500 cycles lock, the
    cold starts of 400 cycles cannot pass BIAS): the line gives the counts of 20."""
    for corner in dice.CORNERS:
        p = dice.dac_path("stress", corner)
        (tmp_path / f"dac_{corner}.csv").write_text(p.read_text())
    r = run_cli("--set", "new", "--folder", str(tmp_path), "--corners", "fast", "--preset-cycles", "1500",
                "--cold-cycles", "400", "--jobs", "2", "--quiet")
    assert r.returncode == 0, r.stderr
    line = r.stdout.strip().splitlines()[-1]
    assert line.startswith("fast: 0 of 20 dice lock and hold in both runs") and "cold start, 400 cycles: 0)" in line

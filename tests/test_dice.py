"""Tests of egal/dice.py (the loop on real dice: the DAC bench's file form, the effective code, the binary DAC's stress,
the command), of its coarse-fine set through the split (egal.dacsplit) and of egal.cycle.Plant's dac_codes.

Known answers: a die of four codes' worth of steps written by hand; the effective code of a transfer with a step of
+32 LSB at the carry and one that goes down; the generator's spread against the stated sigma (a factor of 2 is
caught); a missing, garbled or short file must fail, in the reader and in the command (exit 2).
"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from egal import cycle, dacbench, design, dice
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


# ----------------------------------------------------------------------------------------------- the coarse-fine set
def test_cf_set_reads_the_committed_dice():
    """The cf set: 20 dice a corner (seed 0, the nominal netlist, left out), each a 64 x 64 table of effective codes from
    0 at (0, 0) to 1023 at (63, 63); the table is the die's currents mapped by their end points."""
    for corner in dice.CORNERS:
        path, d = dice.read_set("cf", corner)
        assert path.name == f"dac_cf_{corner}.csv"
        assert sorted(d) == list(range(1, 21))
        for t in d.values():
            assert t.shape == (64, 64) and t[0, 0] == 0 and t[63, 63] == pytest.approx(TOP)
    die = dacbench.read_cf_csv(dice.dac_path("cf", "slow"))[7]
    t = dice.read_set("cf", "slow")[1][7]
    i0, i1 = die.current(0, 0), die.current(63, 63)
    assert t[31, 40] == pytest.approx(TOP * (die.current(31, 40) - i0) / (i1 - i0))


def cf_folder(tmp_path):
    for corner in dice.CORNERS:
        (tmp_path / f"dac_cf_{corner}.csv").write_text(dice.dac_path("cf", corner).read_text())
    return tmp_path


def test_cf_set_fails_on_a_missing_or_garbled_file(tmp_path):
    """A missing cf file, a garbled row, a cell missing from a seed, or 19 dice: read_set raises and the command exits 2
    with the cause on standard error before it runs anything."""
    with pytest.raises(ValueError, match="no coarse-fine DAC file"):
        dice.read_set("cf", "typical", tmp_path)
    r = run_cli("--set", "cf", "--folder", str(tmp_path))
    assert r.returncode == 2 and "no coarse-fine DAC file" in r.stderr and r.stdout == ""
    cf_folder(tmp_path)
    p = tmp_path / "dac_cf_typical.csv"              # the first corner read: the command fails before the others
    good = p.read_text()
    for bad, why in ((good.replace("\n5,nsf12,", "\n5,nsf12,x", 1), "garbled"),
                     (good.replace("\n5,nsf12,", "\n5,nsf12,0.1,", 1), "garbled"),
                     ("\n".join(ln for ln in good.splitlines() if not ln.startswith("5,nsc3,")) + "\n",
                      "does not hold every cell"),
                     ("\n".join(ln for ln in good.splitlines() if not ln.startswith("20,")) + "\n", "19 dice, not 20"),
                     ("", "header")):
        assert bad != good
        p.write_text(bad)
        with pytest.raises(ValueError, match=why):
            dice.read_set("cf", "typical", tmp_path)
        r = run_cli("--set", "cf", "--folder", str(tmp_path))
        assert r.returncode == 2 and why in r.stderr and r.stdout == "", (why, r.stderr)
    p.write_text(good)
    r = run_cli("--set", "cf", "--folder", str(tmp_path), "--ramp", "--ramp-after", "100")
    assert r.returncode == 2 and "ramp" in r.stderr


def result(seed, p_ok=True, c_ok=True, tp=1.0, tc=10.0, mp=0, mc=0):
    return dice.DieResult(seed, p_ok, c_ok, tp if p_ok else float("nan"), tc if c_ok else float("nan"), "", "",
                          0.0, 0.0, mp, mc, mp, mc)


def test_corner_summary_picks_the_worst_in_either_order():
    """Unequal dice in both orders give the same counts and worsts: the latest lock among those that hold (a die that
    fails does not count), the most recentrings and its die (the lower seed of a tie), -1 and None with no split."""
    rs = [result(3, tp=2.5, tc=11.0, mp=0, mc=2), result(8, tp=1.5, tc=13.0, mp=1, mc=2),
          result(5, p_ok=False, c_ok=True, tc=12.0, mp=-1, mc=4), result(9, tp=9.0, c_ok=False, mp=0, mc=-1)]
    for order in (rs, rs[::-1], [rs[2], rs[0], rs[3], rs[1]]):
        sm = dice.corner_summary(order)
        assert (sm["n"], sm["preset"], sm["cold"], sm["both"]) == (4, 3, 3, 2)
        assert sm["preset_lock_us"] == 9.0 and sm["cold_lock_us"] == 13.0
        assert (sm["preset_moves"], sm["preset_moves_seed"]) == (1, 8)
        assert (sm["cold_moves"], sm["cold_moves_seed"]) == (4, 5)
    a, b = result(4, mc=3), result(2, mc=3)
    for order in ([a, b], [b, a]):
        assert dice.corner_summary(order)["cold_moves_seed"] == 2
    sm = dice.corner_summary([result(1, mp=-1, mc=-1), result(2, p_ok=False, c_ok=False, mp=-1, mc=-1)])
    assert sm["preset_moves"] == -1 and sm["preset_moves_seed"] is None
    sm = dice.corner_summary([result(1, p_ok=False, c_ok=False)])
    assert np.isnan(sm["preset_lock_us"]) and np.isnan(sm["cold_lock_us"]) and sm["both"] == 0


def test_split_steps_known_answers():
    """A table of 16 c + f: every step of the ramp up and down is one code; with 8 LSB more from c = 32 on, each ramp
    meets the excess once, where it moves the coarse code across it: up from K 551 (31, 55) to 552 (32, 40), +9; down
    from K 520 (32, 8) to 519 (31, 23), +9 with its sign turned."""
    c, f = np.meshgrid(np.arange(64), np.arange(64), indexing="ij")
    st = dice.split_steps(16.0 * c + f)
    assert st.shape == (2 * TOP,) and np.all(st == 1)
    t = 16.0 * c + f + 8.0 * (c >= 32)
    st = dice.split_steps(t)
    up, dn = st[:TOP], st[TOP:]
    assert up[551] == 9 and np.sum(up != 1) == 1                     # step from K 551 to 552
    assert np.sum(dn != 1) == 1 and dn[TOP - 520] == 9               # from K 520 to 519


def test_die_result_runs_a_cf_die():
    """One cf die at fast, short runs: both runs made and read (the preset run locks, the cold start too short to pass
    BIAS), the recentrings counted (none after a lock that never came), the die's steps those of split_steps; a die
    given both ways raises."""
    t = dice.read_set("cf", "fast")[1][4]
    r = dice.die_result(cycle.corner_tuning("fast"), 4, None, preset_cycles=1500, cold_cycles=300, cf_table=t)
    assert r.preset_ok and not r.cold_ok and "never locked" in r.cold_why
    assert r.preset_moves >= 0 and r.preset_moves_all >= r.preset_moves and r.cold_moves == -1
    assert r.max_dnl == pytest.approx(dice.split_steps(t).max() - 1)
    with pytest.raises(ValueError):
        dice.die_result(cycle.corner_tuning("fast"), 4, np.arange(N) + 1.0, cf_table=t)
    x = dice.die_ramp(cycle.corner_tuning("fast"), 4, 1, 8, cf_table=t, n_after=600)
    assert x["moves_all"] >= 0 and x["slips"] >= 0 and set(x) >= {"held", "locked_end", "searched", "moves"}


def test_command_prints_a_cf_corner(tmp_path):
    """The cf set at one corner, runs cut short: the counts of 20 and the recentrings line."""
    cf_folder(tmp_path)
    r = run_cli("--set", "cf", "--folder", str(tmp_path), "--corners", "slow", "--preset-cycles", "1500",
                "--cold-cycles", "400", "--jobs", "2", "--quiet")
    assert r.returncode == 0, r.stderr
    lines = r.stdout.strip().splitlines()
    assert lines[0].startswith("slow: 0 of 20 dice lock and hold in both runs") and "through the split" in lines[0]
    assert "cold start, 400 cycles: 0)" in lines[0]
    assert lines[1].startswith("  recentrings after the first lock (preset / cold)")


def test_command_ramps_the_cf_dice(tmp_path):
    """--ramp on the cf set at one corner from one start edge: a summary line of the 40 runs (20 dice, both signs) with
    the recentrings, exit 0."""
    cf_folder(tmp_path)
    r = run_cli("--set", "cf", "--folder", str(tmp_path), "--corners", "slow", "--ramp", "--ramp-starts", "0",
                "--ramp-after", "3200", "--jobs", "2")
    assert r.returncode == 0, r.stderr
    last = r.stdout.strip().splitlines()[-1]
    assert last.startswith("slow ramp 1 % over 10 us from edge 0: 40 runs (20 dice, both signs, 3200 edges")
    assert "recentrings after the first lock" in last and last.endswith("dac_cf_slow.csv through the split")

"""Tests of egal/dacsplit.py (the coarse-fine split of the logic's code) and of egal.cycle.Plant's dac_split.

Known answers: a ramp of K up and then down through the window's edges, (c, f) written by hand at every step; a dither
at an edge that moves the coarse code once and not back; the first K's centring at the ends and the middle; every K
from every coarse state keeps f within 0 .. 63 with no clamp; a die written by hand whose effective codes are known;
a split whose table is K itself runs the loop exactly as no split does; the loop hands the split its codes in the
order it applies them.
"""
import numpy as np
import pytest

from egal import cycle, dacbench, dacsplit, design
from egal.tuning import Tuning

K_TOP = dacsplit.K_TOP


def walk(ks, first=None):
    s = dacsplit.CoarseFine()
    if first is not None:
        s.step(first)
    return s, [s.step(k) for k in ks]


def test_window_is_the_benchs():
    assert (dacsplit.F_LO, dacsplit.F_HI) == (dacbench.F_LO, dacbench.F_HI) == (8, 55)


def test_ramp_up_and_down_through_the_edges():
    """From the reset code 512 (c 30, f 32) up to 560 and down to 500, every step by hand: up, the coarse code moves at
    f = 56 (K 536 and 552) to f = 40; down, at f = 7 (K 519 and 503) to f = 23."""
    ks = list(range(512, 561)) + list(range(559, 499, -1))
    s, got = walk(ks)
    want = []
    for k in range(512, 536):
        want.append((30, k - 480))          # 512 .. 535: f 32 .. 55
    for k in range(536, 552):
        want.append((31, k - 496))          # 536: f 40 .. 551: f 55
    for k in range(552, 561):
        want.append((32, k - 512))          # 552: f 40 .. 560: f 48
    for k in range(559, 519, -1):
        want.append((32, k - 512))          # down to 520: f 8
    for k in range(519, 503, -1):
        want.append((31, k - 496))          # 519: f 23 .. 504: f 8
    for k in range(503, 499, -1):
        want.append((30, k - 480))          # 503: f 23 .. 500: f 20
    assert got == want
    down_519 = len(range(512, 561)) + (559 - 519)
    assert ks[down_519] == 519
    assert got[0] == (30, 32) and got[ks.index(536)] == (31, 40) and got[down_519] == (31, 23)
    assert s.moves == 4 and s.clamps == 0


def test_no_ping_pong_within_the_hysteresis():
    """A dither of +-4 codes about the edge at K 536: one move up, at the first 536, then none; the same about the
    lower edge at 503 going down: one move."""
    ks = [532, 535, 536, 533, 537, 532, 536, 540, 532, 535, 536, 532]
    s, got = walk(ks, first=512)
    assert [c for c, _ in got] == [30, 30, 31, 31, 31, 31, 31, 31, 31, 31, 31, 31]
    assert got[3] == (31, 37) and got[5] == (31, 36)
    assert s.moves == 1
    s, got = walk([506, 503, 507, 502, 506, 500, 507], first=512)
    assert [c for c, _ in got] == [30, 30, 30, 30, 30, 30, 30]       # f 26 .. 20: inside the window at c 30
    s, got = walk([504, 503, 507, 500, 510, 503, 511], first=520)    # 520: c 31, f 24
    assert got == [(31, 8), (30, 23), (30, 27), (30, 20), (30, 30), (30, 23), (30, 31)]
    assert s.moves == 1


def test_first_k_centres():
    """The first K sets c = clamp((K - 24) >> 4, 0, 63): f lies in 24 .. 39 for every K from 24 on; below 24, c is 0 and
    f is K; the middle and the ends by hand; a reset makes the next K centre again."""
    for k, want in ((0, (0, 0)), (7, (0, 7)), (23, (0, 23)), (24, (0, 24)), (39, (0, 39)), (40, (1, 24)),
                    (512, (30, 32)), (496, (29, 32)), (1015, (61, 39)), (1016, (62, 24)), (1023, (62, 31))):
        assert dacsplit.CoarseFine().step(k) == want, k
        assert dacsplit.first_coarse(k) == want[0]
    for k in range(24, K_TOP + 1):
        c, f = dacsplit.CoarseFine().step(k)
        assert 24 <= f <= 39 and k == 16 * c + f
    s = dacsplit.CoarseFine()
    s.step(512)
    assert s.step(100) == (5, 20) and s.moves == 1        # from c 30: down to f >= 8 (c 5, f 20)
    s.reset()
    assert s.state() == (-1, -1) and s.moves == 0
    assert s.step(100) == (4, 36) and s.moves == 0        # centred again


def test_every_k_from_every_state_stays_in_range():
    """From every coarse code 0 .. 63 (62 and below reached by a first K, 63 set by hand) to every K 0 .. 1023: f within
    0 .. 63 with no clamp, K = 16 c + f, and f within the window unless c is 0 (then f = K < 8); the rule never moves
    the coarse code up beyond 61 (from 0, a ramp up and down stays within c 0 .. 61 and f 0 .. 55)."""
    for c0 in range(64):
        for k in range(K_TOP + 1):
            s = dacsplit.CoarseFine()
            s.c, s.f = c0, 32
            c, f = s.step(k)
            assert s.clamps == 0 and 0 <= f <= 63 and k == 16 * c + f
            assert dacsplit.F_LO <= f <= dacsplit.F_HI or (c == 0 and f == k < dacsplit.F_LO), (c0, k, c, f)
            assert c <= max(61, c0)
    s = dacsplit.CoarseFine()
    s.step(0)
    for k in list(range(K_TOP + 1)) + list(range(K_TOP, -1, -1)):
        c, f = s.step(k)
        assert 0 <= c <= 61 and 0 <= f <= 55 and s.clamps == 0
    assert walk([K_TOP], first=0)[1] == [(61, 47)]


@pytest.mark.parametrize("bad", [-1, K_TOP + 1, 3.5, True, float("nan")])
def test_split_rejects_a_code_outside_the_logics(bad):
    with pytest.raises(ValueError):
        dacsplit.CoarseFine().step(bad)


def hand_die(base_ua=600.0, lsb_ua=0.2, coarse_lsb=(16, 32, 64, 128, 256, 512), extra=None):
    """A CfDie written by hand: every fine cell one LSB, the coarse legs as given (LSB), no leakage (eps 0)."""
    on = {"nsb": base_ua * 1e-6}
    off = {"nsb": base_ua * 1e-6}
    for j, w in enumerate(coarse_lsb):
        on[f"nsc{j}"], off[f"nsc{j}"] = w * lsb_ua * 1e-6, 0.0
    for k in range(63):
        on[f"nsf{k}"], off[f"nsf{k}"] = lsb_ua * 1e-6 * (1 + (extra or {}).get(k, 0.0)), 0.0
    return dacbench.CfDie(on, off, 0.0, 0.0)


def test_effective_table_known_answers():
    """A die with binary coarse legs of 16 LSB a unit: c_eff = 1023 (16 c + f) / 1071; a coarse leg 5 of 520 LSB (8 more)
    moves every code with c >= 32 up by 8 LSB; a gain and an offset leave the table as it is; the committed dice end at
    0 and 1023."""
    t = dacsplit.cf_effective_table(hand_die())
    c, f = np.meshgrid(np.arange(64), np.arange(64), indexing="ij")
    assert np.allclose(t, K_TOP * (16 * c + f) / 1071)
    t8 = dacsplit.cf_effective_table(hand_die(coarse_lsb=(16, 32, 64, 128, 256, 520)))
    assert t8[32, 0] - t8[31, 16] == pytest.approx(K_TOP * 8 / 1079)          # 520 LSB against 496 + 16
    assert t8[31, 16] == pytest.approx(K_TOP * 512 / 1079)
    assert t8[33, 5] - t8[32, 5] == pytest.approx(K_TOP * 16 / 1079)
    t2 = dacsplit.cf_effective_table(hand_die(base_ua=900.0, lsb_ua=0.3, coarse_lsb=(16, 32, 64, 128, 256, 520)))
    assert np.allclose(t2, t8)
    die = dacbench.read_cf_csv(dacbench.Path(__file__).resolve().parent / "cases" / "dac_cf_typical.csv")[3]
    td = dacsplit.cf_effective_table(die)
    assert td[0, 0] == 0 and td[63, 63] == pytest.approx(K_TOP)
    assert np.all(np.diff(td, axis=1) > 0)                       # the fine DAC is monotonic at every coarse code
    with pytest.raises(ValueError):
        dacsplit.CfSplit(np.zeros((64, 63)))
    with pytest.raises(ValueError):
        dacsplit.CfSplit(np.full((64, 64), np.nan))


def identity_split():
    c, f = np.meshgrid(np.arange(64), np.arange(64), indexing="ij")
    return dacsplit.CfSplit(16.0 * c + f)


def test_cf_split_reads_its_table():
    """code(K) is the table's entry at the split's (c, f); a table of 16 c + f gives K back at every K of a ramp."""
    t = np.arange(64 * 64, dtype=float).reshape(64, 64)
    sp = dacsplit.CfSplit(t)
    assert sp.code(512) == t[30, 32] and sp.state() == (30, 32)
    assert sp.code(536) == t[31, 40] and sp.moves == 1
    sp = identity_split()
    assert [sp.code(k) for k in range(K_TOP + 1)] == list(range(K_TOP + 1))
    assert [sp.code(k) for k in range(K_TOP, -1, -1)] == list(range(K_TOP, -1, -1))
    nominal = dacsplit.CfSplit()
    assert nominal.code(512) == pytest.approx(K_TOP * 512 / 1071)


def linear_tuning():
    return Tuning([(b, c, (8e9 + 2e6 * c) / (1 + 0.1 * b)) for b in range(16) for c in (0, K_TOP)])


def test_plant_takes_a_split_alone():
    tu = linear_tuning()
    p = cycle.Plant(tu, dac_split=identity_split())
    with pytest.raises(ValueError, match="depends on the split"):
        p.rate(8, 512)
    assert p.rate_eff(8, 540.0) == pytest.approx(tu.freq(8, 540) / design.N_DIV)
    with pytest.raises(ValueError):
        cycle.Plant(tu, dac_split=object())
    with pytest.raises(ValueError):
        cycle.Plant(tu, dac_split=identity_split(), dac_codes=np.arange(1024.0))
    with pytest.raises(ValueError):
        cycle.Plant(tu, dac_split=identity_split(), dac_bit_delays=[(1e-10, 1e-10)] * design.DAC_BITS)


def same_trace(a, b):
    for n in ("t_s", "err_s", "code", "band", "gear", "lock", "lol", "state", "n_fb", "fb_edges_s"):
        assert np.array_equal(getattr(a, n), getattr(b, n)), n
    assert a.start_index == b.start_index


@pytest.mark.parametrize("mode", ["preset", "cold"])
def test_a_split_of_k_itself_changes_nothing(mode):
    """A split whose table is 16 c + f hands the table K itself: the run is the run without a split, edge for edge (on
    a corner's table, with noise), in a preset run with a step and in a cold start through BIAS and the band search."""
    tu = cycle.corner_tuning("typical")
    kw = dict(osc_jitter_s=0.5e-12, ref_jitter_s=0.285e-12)
    b, c5 = cycle.preset_for(tu)
    args = dict(n_cycles=900, seed=4, mode="preset", preset_band=b, preset_code=int(round(c5)) + 20,
                step_s=100e-12) if mode == "preset" else dict(n_cycles=2600, seed=4, mode="cold")
    a = cycle.run(cycle.Plant(tu, **kw), **args)
    s = cycle.run(cycle.Plant(tu, dac_split=identity_split(), **kw), **args)
    same_trace(a, s)
    assert "dac_split" not in a.extra
    cf = s.extra["dac_split"]
    assert cf.shape == (s.code.size, 2) and np.array_equal(16 * cf[:, 0] + cf[:, 1], s.code)


class Recorder:
    """A split that logs what the loop hands it and reads K + 28 on the table."""

    def __init__(self):
        self.log = []

    def reset(self):
        self.log.append("reset")

    def code(self, k):
        self.log.append(int(k))
        return float(k) + 28.0

    def state(self):
        return (0, 0)


def test_the_loop_hands_the_split_its_codes_in_order():
    """The Loop resets the split, hands it the reset code 512, then the logic's code after every edge that clocked it,
    with a reset before each code of an edge in reset; stopped edges hand nothing; a second run starts afresh. The
    ring then runs at the table's frequency of the split's code: open loop (no gains), code 512 runs at the table's
    540."""
    tu = linear_tuning()
    rec = Recorder()
    p = cycle.Plant(tu, dac_split=rec)
    tr = cycle.run(p, n_cycles=40, seed=1, mode="cold", rst_edges=4, events=(("ref_stop", 20, 3),))
    log = rec.log
    assert log[:2] == ["reset", 512]
    want = []
    for k in range(4):
        want += ["reset", 512]
    want += [int(c) for c in tr.code[4:]]
    assert log[2:] == want
    assert len(tr.code) == 37                               # 40 edges less 3 stopped
    rec.log.clear()
    regs = {"CTRL": 0b11110, "GAIN0": 0, "GAIN1": 0, "GAIN2": 0, "GAIN3": 0}
    tr = cycle.run(p, n_cycles=60, seed=1, mode="preset", preset_band=8, preset_code=512, step_s=-200e-12, regs=regs)
    assert rec.log.count("reset") == 2 * (1 + 4)             # two simulations (the step's placement), 4 reset edges
    s = tr.start_index
    slope = np.diff(tr.err_s[s + 2:s + 40])
    assert np.allclose(slope, design.N_DIV / tu.freq(8, 540) - design.T_REF, rtol=1e-6, atol=1e-16)
    assert tr.err_s[s] == pytest.approx(-200e-12, abs=1e-15)

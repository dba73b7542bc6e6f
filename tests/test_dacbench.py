"""Bench dac's measurement (egal/dacbench.py): composition, figures, records. No ngspice here."""

import numpy as np
import pytest

from egal import dacbench as db

TOP = db.TOP


def ideal(lsb=0.2e-6, base=600e-6):
    return base + lsb * np.arange(TOP + 1)


def test_compose_known_answer():
    # leg k adds (k + 1) uA over a base of 5 uA: code 5 = bits 0 and 2 -> 5 + 1 + 3 = 9 uA
    basis = [5e-6] + [5e-6 + (k + 1) * 1e-6 for k in range(db.NB)]
    t = db.compose(basis)
    assert t[0] == pytest.approx(5e-6)
    assert t[5] == pytest.approx(9e-6)
    assert t[TOP] == pytest.approx(5e-6 + sum(range(1, db.NB + 1)) * 1e-6)
    assert t[512] - t[511] == pytest.approx((10 - sum(range(1, 10))) * 1e-6)


def test_compose_rejects_garbled():
    with pytest.raises(ValueError):
        db.compose([1.0] * db.NB)
    with pytest.raises(ValueError):
        db.compose([1.0] * db.NB + [float("nan")])


def test_figures_ideal_and_one_backward_step():
    r = db.figures({1: ideal()})
    assert r.neg_steps == 0 and r.seeds_neg == 0
    assert r.dnl_worst_lsb == pytest.approx(0, abs=1e-9)
    assert r.lsb_ua == pytest.approx(0.2, rel=1e-9)
    t = ideal()
    t[513:] -= 0.3e-6           # the step 512 -> 513 is -0.1 uA: DNL -1.5 LSB
    r = db.figures({1: t})
    lsb = (t[-1] - t[0]) / TOP
    assert r.neg_steps == 1 and r.seeds_neg == 1
    assert r.dnl_min_lsb == pytest.approx(-0.1e-6 / lsb - 1, rel=1e-6)
    assert -1.6 < r.dnl_min_lsb < -1.4


def test_figures_worst_in_both_orders():
    a, b = ideal(), ideal()
    a[300:] += 0.4e-6           # DNL +2 at 299/300
    b[700:] -= 0.1e-6           # DNL -0.5 at 699/700
    for d in ({1: a, 2: b}, {2: b, 1: a}):
        r = db.figures(d)
        assert r.dnl_max_lsb > 1.9 and r.dnl_min_lsb < -0.4
        assert r.dnl_worst_lsb == pytest.approx(r.dnl_max_lsb)
        assert r.neg_steps == 0


def test_figures_reject_falling_or_short():
    with pytest.raises(ValueError):
        db.figures({1: ideal()[::-1]})      # a reversed sign
    with pytest.raises(ValueError):
        db.figures({1: ideal()[:100]})
    with pytest.raises(ValueError):
        db.figures({})


def test_inl_end_point():
    t = ideal()
    t[1:TOP] += 0.4e-6          # every inner code 2 LSB high against the end-point line
    r = db.figures({3: t})
    assert r.inl_worst_lsb == pytest.approx(2.0, rel=1e-3)


def test_csv_round_trip_and_garbled(tmp_path):
    p = tmp_path / "d.csv"
    db.write_csv(p, {0: ideal(), 4: ideal() * 1.01}, "a test\nsecond line", digits=4)
    back = db.read_csv(p)
    assert sorted(back) == [0, 4]
    assert back[4][TOP] == pytest.approx(ideal()[TOP] * 1.01, abs=1e-10)
    with pytest.raises(ValueError):
        db.read_csv(tmp_path / "missing.csv")
    lines = p.read_text().splitlines()
    (tmp_path / "g.csv").write_text("\n".join(lines[:-1] + ["4,1023,abc"]) + "\n")
    with pytest.raises(ValueError):
        db.read_csv(tmp_path / "g.csv")
    (tmp_path / "m.csv").write_text("\n".join(lines[:-1]) + "\n")       # code 1023 of seed 4 missing
    with pytest.raises(ValueError):
        db.read_csv(tmp_path / "m.csv")
    (tmp_path / "h.csv").write_text("\n".join(l for l in lines if not l.startswith("seed")) + "\n")
    with pytest.raises(ValueError):
        db.read_csv(tmp_path / "h.csv")


def test_read_currents_counts_and_values():
    log = "\n".join(f"i(vs3) = {x:.6e}" for x in (1e-4, 2e-4, 3e-4))
    assert db.read_currents(log, 3, 3) == pytest.approx([1e-4, 2e-4, 3e-4])
    with pytest.raises(RuntimeError):
        db.read_currents(log, 4, 3)
    with pytest.raises(RuntimeError):
        db.read_currents(log, 3, 2)
    with pytest.raises(RuntimeError):
        db.read_currents("i(vs1) = nan\n", 1, 1)


def test_deck_sets_the_code_bits():
    d = db.deck("/dev/null", "* lib", db.top_lines(7, 0.39), 0.7, (5,), 7)
    assert "alter vc0 dc = 0.7000" in d and "alter vc2 dc = 0.7000" in d
    assert "alter vc1 dc = 0.0000" in d and "alter vc9 dc = 0.0000" in d
    assert "vh7 h7 0 dc 0.3900" in d and "print i(vs7)" in d

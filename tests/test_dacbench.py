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


# ---- the coarse-fine DAC ------------------------------------------------------------------------------------------

def cf_die(fine_ua=None, coarse_ua=None, base_ua=600.0, eps=0.0):
    """A CfDie with the given steps (uA): fine cells 0.2 each and coarse legs 3.2 * 2^j unless given; off currents 0
    (the base apart); the base reads base_ua (1 + eps) all on."""
    fine_ua = [0.2] * db.CF_NF if fine_ua is None else fine_ua
    coarse_ua = [3.2 * 2 ** j for j in range(db.CF_NC)] if coarse_ua is None else coarse_ua
    on = {"nsb": base_ua * (1 + eps) * 1e-6}
    off = {"nsb": base_ua * 1e-6}
    on.update({f"nsc{j}": v * 1e-6 for j, v in enumerate(coarse_ua)})
    on.update({f"nsf{k}": v * 1e-6 for k, v in enumerate(fine_ua)})
    off.update({c: 0.0 for c in db.CF_CELLS[1:]})
    return db.CfDie(on, off, sum(on.values()), sum(off.values()))


def test_cf_current_known_answer():
    d = cf_die()
    # coarse 5 = legs 0 and 2 (3.2 + 12.8 uA), fine 10 (2 uA) over the base 600
    assert d.current(5, 10) == pytest.approx((600 + 16 + 2) * 1e-6)
    assert d.current(0, 0) == pytest.approx(600e-6)
    assert d.lsb() == pytest.approx(0.2e-6)


def test_cf_current_leakage_correction_is_linear_in_area():
    d = cf_die(eps=1e-3)
    # all on: the base's own reading and every cell's; all off: the base's off reading
    assert d.current(63, 63) == pytest.approx(d.on["nsb"] + sum(d.on[c] for c in db.CF_CELLS[1:]))
    assert d.current(0, 0) == pytest.approx(600e-6)
    mid = d.current(0, 1)           # one fine cell: a 4-fin-gate share of the correction
    a_all = sum(db.cf_area(c) for c in db.CF_CELLS[1:])
    assert mid == pytest.approx((600e-6 + 0.2e-6 / 1.001) * (1 + 1e-3 * 4 / a_all))


def test_cf_figures_ideal():
    r = db.cf_figures({1: cf_die()})
    assert r.neg_steps == 0 and r.seeds_neg == 0
    assert r.dnl_worst_lsb == pytest.approx(0, abs=1e-9) and r.inl_worst_lsb == pytest.approx(0, abs=1e-9)
    assert r.coarse_step_min_lsb == pytest.approx(16) and r.coarse_step_max_lsb == pytest.approx(16)
    # windows 8..55 of neighbours: 47 - 16 = 31 LSB of overlap; a recentring by 16 cells keeps the current
    assert r.cover_min_lsb == pytest.approx(31)
    assert r.jump_worst_lsb == pytest.approx(0, abs=1e-9)
    assert r.lsb_ua == pytest.approx(0.2)


def test_cf_figures_a_backward_coarse_step_and_a_dead_fine_cell():
    # leg 5 at 96 uA against legs 0..4 at 3.2 * 31 = 99.2: the carry 31 -> 32 goes back by 16 LSB
    coarse = [3.2 * 2 ** j for j in range(5)] + [96.0]
    fine = [0.2] * db.CF_NF
    fine[40] = 0.0                  # a cell that adds nothing: a step that does not go forward
    r = db.cf_figures({1: cf_die(fine, coarse)})
    assert r.neg_coarse == 1 and r.neg_fine == 1 and r.neg_steps == 2 and r.seeds_neg == 1
    lsb = (0.2 * 62) / 63
    assert r.coarse_step_min_lsb == pytest.approx((96 - 99.2) / lsb)
    assert r.dnl_min_lsb == pytest.approx(-1.0)


def test_cf_figures_worst_in_both_orders():
    a = cf_die(coarse_ua=[3.2, 6.4, 12.8, 25.6, 51.2, 108.0])     # top carry +8.8 uA over binary
    b = cf_die(coarse_ua=[3.2, 6.4, 12.8, 25.6, 51.2, 100.0])     # +0.8 uA
    for dice in ({1: a, 2: b}, {1: b, 2: a}):
        r = db.cf_figures(dice)
        assert r.coarse_step_max_lsb == pytest.approx((108.0 - 99.2) / 0.2)      # 44 LSB, die a
        assert r.coarse_step_min_lsb == pytest.approx((100.0 - 99.2) / 0.2)      # 4 LSB, die b
        assert r.cover_min_lsb == pytest.approx(47 - 44)
        assert r.jump_worst_lsb == pytest.approx(44 - 16)


def test_cf_rejects_garbled():
    with pytest.raises(ValueError):
        db.cf_figures({})
    d = cf_die()
    with pytest.raises(ValueError):
        d.current(64, 0)
    on = dict(d.on)
    del on["nsf3"]
    with pytest.raises(ValueError):
        db.CfDie(on, d.off, 0.0, 0.0)
    with pytest.raises(ValueError):
        cf_die(fine_ua=[-0.2] * db.CF_NF).lsb()


def test_ammeters_finds_every_cell_once():
    from egal import idacgen
    text, cells = db.ammeters(idacgen.netlist())
    assert cells == db.CF_CELLS
    assert text.count("Vam_") == len(db.CF_CELLS)
    assert "Nsf7 am_nsf7 fn7 mf7 " in text and "Vam_nsf7 am_nsf7 iout 0" in text
    with pytest.raises(ValueError):
        db.ammeters(idacgen.netlist().replace("Nsf7 iout", "Nsf7 iout2"))
    with pytest.raises(ValueError):
        db.ammeters(idacgen.netlist() + idacgen.netlist())       # every cell twice


def test_read_cf_op_counts_and_values():
    cells = ["nsb", "nsf0"]
    log = "i(vs) = 8.2e-04\nv.xd.vam_nsb#branch = 6.2e-04\nv.xd.vam_nsf0#branch = 1.9e-07\n"
    tot, vals, _ = db.read_cf_op(log, cells)
    assert tot == pytest.approx(8.2e-4) and vals["nsf0"] == pytest.approx(1.9e-7)
    with pytest.raises(RuntimeError):
        db.read_cf_op(log.replace("v.xd.vam_nsf0#branch = 1.9e-07\n", ""), cells)
    with pytest.raises(RuntimeError):
        db.read_cf_op(log + "i(vs) = 1e-3\n", cells)
    with pytest.raises(RuntimeError):
        db.read_cf_op(log.replace("6.2e-04", "nan"), cells)


def test_cf_line_levels_active_low():
    lv = db.cf_line_levels(5, 3, 0.7)
    assert lv["cl0"] == 0.0 and lv["cl1"] == 0.7 and lv["cl2"] == 0.0
    assert [lv[f"fl{k}"] for k in range(5)] == [0.0, 0.0, 0.0, 0.7, 0.7]
    with pytest.raises(ValueError):
        db.cf_line_levels(0, 64, 0.7)


def test_cf_csv_round_trip_and_garbled(tmp_path):
    p = tmp_path / "d.csv"
    db.write_cf_csv(p, {0: cf_die(), 3: cf_die(eps=1e-4)}, "comment")
    back = db.read_cf_csv(p)
    assert sorted(back) == [0, 3]
    assert back[3].current(17, 20) == pytest.approx(cf_die(eps=1e-4).current(17, 20), rel=1e-9)
    text = p.read_text()
    bad = tmp_path / "bad.csv"
    bad.write_text(text.replace("3,nsf5,", "3,nsf5,x", 1))
    with pytest.raises(ValueError):
        db.read_cf_csv(bad)
    bad.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith("3,nsf5,")) + "\n")
    with pytest.raises(ValueError):
        db.read_cf_csv(bad)
    with pytest.raises(ValueError):
        db.read_cf_csv(tmp_path / "none.csv")


def test_start_guess_rules_and_unknown_node():
    g = db.start_guess(["pg", "pbias", "fsn", "c2_x3", "f5_x1", "mc2", "mf5", "mb", "am_nsf5"], 0.7, 0.43, 0.39)
    assert g.startswith(".nodeset ")
    assert "v(xd.pg)=0.4300" in g and "v(xd.fsn)=0.7000" in g
    assert "v(xd.c2_x3)=0.6700" in g and "v(xd.f5_x1)=0.6900" in g
    assert "v(xd.mc2)=0.3920" in g and "v(xd.am_nsf5)=0.3900" in g
    with pytest.raises(ValueError):
        db.start_guess(["pg", "zz"], 0.7, 0.43, 0.39)


def test_internal_nodes_of_the_generated_block():
    from egal import idacgen
    text, _ = db.ammeters(idacgen.netlist())
    nodes = db.internal_nodes(text)
    assert "pg" in nodes and "mc5" in nodes and "c5_x5" in nodes and "am_nsf62" in nodes
    assert "iout" not in nodes and "vdd" not in nodes and "fn3" not in nodes
    with pytest.raises(ValueError):
        db.internal_nodes("* nothing\n")


def test_state_guess_off_cells_and_groups():
    g = db.state_guess(["pg", "mc1", "mc2", "mf3", "mf9", "mfon", "mfoff", "mcon", "con_x2", "foff_x1"], 0.7, 0.43,
                       0.39, 2, 5)
    assert "v(xd.mc1)=0.3920" in g and "v(xd.mc2)=0.0010" in g      # c = 2: leg 1 on, leg 2 off
    assert "v(xd.mf3)=0.3920" in g and "v(xd.mf9)=0.0010" in g      # f = 5: cell 3 on, cell 9 off
    assert "v(xd.mfon)=0.3920" in g and "v(xd.mfoff)=0.0010" in g and "v(xd.mcon)=0.3920" in g
    assert "v(xd.con_x2)=0.6800" in g and "v(xd.foff_x1)=0.6900" in g


def test_merge_check_refuses_codes_outside_the_window(tmp_path):
    class C:
        folder = tmp_path
    with pytest.raises(ValueError):
        db.merge_check(C(), 0.39, codes=((14, 50),))
    with pytest.raises(ValueError):
        db.merge_check(C(), 0.39, codes=((15, 30),))                 # leg 0 is held off


def test_read_record_pairs_and_garbled(tmp_path):
    p = tmp_path / "r.txt"
    p.write_text(" 0.0 0.43 0.0 0.70 0.0 0.3921\n")
    assert db.read_record(p, 3) == pytest.approx([0.43, 0.70, 0.3921])
    with pytest.raises(RuntimeError):
        db.read_record(p, 4)
    p.write_text(" 0.0 0.43 0.0 nan\n")
    with pytest.raises(RuntimeError):
        db.read_record(p, 2)
    p.write_text(" 0.0 0.43 x 0.70\n")
    with pytest.raises(RuntimeError):
        db.read_record(p, 2)
    with pytest.raises(RuntimeError):
        db.read_record(tmp_path / "none.txt", 1)


def test_deck_records_and_nodeset():
    d = db.deck("h.spice", "* lib", "* top", 0.7, (0, 512), 3, nodeset=".nodeset v(xd3.pg)=0.4",
                record=["v(xd3.pg)", "v(xd3.s9)"], record_name="run")
    assert ".nodeset v(xd3.pg)=0.4" in d
    assert "wrdata run_0.txt v(xd3.pg) v(xd3.s9)" in d and "wrdata run_1.txt v(xd3.pg) v(xd3.s9)" in d
    assert d.count("\nop\n") == 2 and d.count("print i(vs3)") == 2
    assert "wrdata" not in db.deck("h.spice", "* lib", "* top", 0.7, (0,), 3)

"""Tests of egal.tuning.Tuning: interpolation with a known answer, inverse, gain, CSV, bad input."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from egal import design  # noqa: E402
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
    [(5, 0)], [(5, 1 << design.DAC_BITS, 4e9), (5, 1, 4e9)],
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


# ---- sweep(): the deck it writes, its log reading, bad inputs, one real run ---------------------------
import math  # noqa: E402
import os  # noqa: E402
import re  # noqa: E402
import resource  # noqa: E402

from egal import design, tuning  # noqa: E402
from egal.tuning import Point, check_sweep_log, parse_sweep_log, sweep, sweep_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def deck(points=((5, 128),), **kw):
    return sweep_deck(list(points), "/h/header.spice", "/h/cells.spice", 0.7, **kw)


def test_deck_holds_the_fixture_in_order():
    text = deck()
    inc = [ln.split(None, 1)[1] for ln in text.splitlines() if ln.startswith(".include")]
    assert inc == ["/h/header.spice", "/h/cells.spice", str(ROOT / "blocks/dco.sp")]
    for line in ["xidac c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 0 itune vdd 0 idac", "xdco osc_p osc_n b3 b2 b1 b0 itune 0 dco",
                 "xd2s osc_p osc_n clk vdd 0 d2s", "Cw_clk clk 0 {1.0f*wire_scale*cap_scale}",
                 "Cl_link clk 0 {5f*wire_scale*cap_scale}", "xl 0 vdd clk clk_b INVx4_ASAP7_75t_R",
                 "Cw_clk_b clk_b 0 {0.15f*wire_scale*cap_scale}",
                 "Cw_c0 c0 0 {2.0f*wire_scale*cap_scale}", "vdd vdd 0 {vdd}",
                 ".ic v(osc_p)=0.21 v(osc_n)=0.20 v(xdco.a1p)=0.20 v(xdco.a1n)=0.20 v(xdco.a2p)=0.20 "
                 "v(xdco.a2n)=0.20"]:
        assert line in text.splitlines(), line
    (save,) = [ln for ln in text.splitlines() if ln.startswith(".save")]
    assert save.startswith(".save v(osc_p) v(osc_n) v(itune) v(xidac.pbias)") and "v(clk_b)" in save
    assert "div16" not in text and "v(fb)" not in text
    assert text.rstrip().endswith(".end")


def test_deck_sets_band_and_code_bits_msb_first():
    text = deck([(5, 513)])                   # 10 bits: code9 and code0
    alters = re.findall(r"alter (v[bc]\d) dc=(\S+)", text)
    got = {name: float(v) for name, v in alters}
    assert {k: got[k] for k in ("vb3", "vb2", "vb1", "vb0")} == {"vb3": 0, "vb2": 0.7, "vb1": 0, "vb0": 0.7}
    assert got["vc9"] == 0.7 and got["vc0"] == 0.7 and all(got[f"vc{k}"] == 0 for k in range(1, 9))
    # a swapped band (10 = 1010) differs
    other = dict(re.findall(r"alter (vb\d) dc=(\S+)", deck([(10, 0)])))
    assert float(other["vb3"]) == 0.7 and float(other["vb0"]) == 0


def test_deck_counts_n_periods_after_the_settling_time():
    text = deck(n_periods=3)
    assert "meas tran ta when v(osc_p)=v(osc_n) rise=1 td=4e-10" in text
    assert "meas tran tb when v(osc_p)=v(osc_n) rise=4 td=4e-10" in text
    assert "let per = (tb - ta)/3" in text
    assert "let tm = tg/56" in text and "tran $tmv $tsv 0 $tmv" in text
    assert "if tm > per/44.8" in text


def alterparams(text, point):
    """{param: value text} that the deck sets before point's runs."""
    block = text[text.index(f"* point {point}:"):]
    block = block[:block.index("  reset")]
    return dict(re.findall(r"^  alterparam (\S+) = (\S+)$", block, re.MULTILINE))


def test_deck_guesses_follow_the_point_bits():
    text = deck([(5, 513)])                   # band 0101, code 10 0000 0001
    got = alterparams(text, 0)
    assert float(got["ns_xidac_g9"]) == 0 and float(got["ns_xidac_g0"]) == 0
    assert all(float(got[f"ns_xidac_g{k}"]) == 0.7 for k in range(1, 9))
    # band bits 0 and 2 are on: their loads' inner nodes at the ring node's .ic value (osc_p 0.21)
    assert float(got["ns_xdco_xb3_0_xp"]) == 0.21 and float(got["ns_xdco_xb3_0_xn"]) == 0.2
    assert float(got["ns_xdco_xb1_2_xp"]) == 0.2 and float(got["ns_xdco_xb2_2_xn"]) == 0.2
    assert all(float(got[f"ns_xdco_xb{s}_{k}_x{side}"]) == 0 for s in (1, 2, 3) for k in (1, 3) for side in "pn")
    # the first point: rules (switch sources on at vdd, off below it; clk high, clk_b low)
    assert float(got["ns_xidac_s9"]) == 0.7 and float(got["ns_xidac_s0"]) == 0.7
    assert 0.3 < float(got["ns_xidac_s5"]) < 0.6
    assert float(got["ns_clk"]) > 0.35 and float(got["ns_clk_b"]) == 0
    # every guess is a .nodeset of a parameter with a default
    for name in got:
        assert f"={{{name}}}" in text and f".param {name}=" in text
    assert ".options noopiter" not in text


def test_deck_guesses_are_learned_from_earlier_points():
    text = deck([(0, 0), (0, 512), (1, 0), (1, 512)])
    p1, p2, p3 = (alterparams(text, k) for k in (1, 2, 3))
    # point 1 (a new code): the point before, bit 9 now on takes that point's sb, the others their own
    assert p1["ns_xidac_s9"] == "$ns_xidac_sb_last" and p1["ns_xidac_s8"] == "$ns_xidac_s8_last"
    assert p1["ns_itune"] == "$ns_itune_last"
    # points 2 and 3: the last earlier point at the same code
    assert p2["ns_itune"] == "$ns_itune_0" and p2["ns_xidac_s9"] == "$ns_xidac_s9_0"
    assert p3["ns_itune"] == "$ns_itune_512"
    # from 512 back to 0: bit 9 goes off and takes the rule, not sb
    p = alterparams(deck([(0, 512), (1, 0)]), 1)
    assert p["ns_xidac_s9"] != "$ns_xidac_sb_last" and not p["ns_xidac_s9"].startswith("$")
    # each point stores its operating point for the later ones
    block = text[text.index("* point 1:"):text.index("* point 2:")]
    assert 'set ns_itune_512 = "$&nsx"' in block and 'set ns_itune_last = "$&nsx"' in block
    assert "let nsx = v(itune)[0]" in block


def test_deck_halts_without_the_divider_only():
    text = deck(n_periods=2)
    assert "stop after $nsv" in text and "resume" in text and "echo sweep_halt 0 $&np" in text
    assert "let nstop = ceil((4e-10 + tg)/tm) + 8" in text
    assert "let tx = ta + 2.06*tg + 2*tm" in text        # HALT_MARGIN times n_periods after ta
    assert "meas tran tb when v(osc_p)=v(osc_n) rise=3 td=4e-10" in text
    # no halt at or near a run's last point (it would halt the next run at its start)
    assert "if nh < 12 and tx < ts - 3*tm" in text and "  if nstop < ts/tm - 3" in text
    assert "meas tran sp pp v(osc_p) from=$twv to=$tlv" in text
    div = deck(with_divider=True)
    assert "stop after" not in div and "resume" not in div


def test_deck_reruns_an_abort_at_095_then_half():
    text = deck()
    assert "    if sf > 0.975\n      let sf = 0.95\n    else\n      let sf = sf/2\n    end" in text


def test_deck_takes_the_model_numerics():
    text = deck([(0, 0), (0, 512)], steps_per_period=64, code_units=305)
    assert "let tm = tg/64" in text and "if tm > per/51.2" in text and "tg/56" not in text
    # the guess of point 1 scales point 0's period by the code term of 305 units: (305 / 817) ** 0.65
    assert f"let tg = per0*{(305 / 817) ** 0.65:.6g}" in text
    assert f"let tg = per0*{(3300 / 3812) ** 0.65:.6g}" in deck([(0, 0), (0, 512)])
    for bad in (dict(steps_per_period=8), dict(steps_per_period=64.0), dict(steps_per_period=True),
                dict(code_units="x"), dict(code_units=0), dict(code_units=float("nan"))):
        with pytest.raises(ValueError):
            deck(**bad)


def test_parse_log_checks_the_step_against_its_own_numerics():
    rows = [[0, 5, 128, 5e9, 0.4, 2e-10 / 50, 2e-10, 0]]      # 50 steps a period
    assert parse_sweep_log(log_of(rows), [(5, 128)])[0][0] == 5e9              # 56: at least 44.8
    with pytest.raises(RuntimeError):
        parse_sweep_log(log_of(rows), [(5, 128)], steps_per_period=64)         # 64: at least 51.2


def test_guess_period_known_answer():
    g = tuning.guess_period
    assert g(0, 0) == pytest.approx(155e-12)
    assert g(5, 0) / g(0, 0) == pytest.approx(1.6)
    # the 10-bit DAC: code 1023 runs (4323 / 3300) ** 0.65 = 1.192 times faster than code 0
    assert g(0, 0) / g(0, 1023) == pytest.approx(1.1918, rel=1e-3)
    assert g(0, 512) < g(0, 0) and g(1, 0) > g(0, 0)


def test_deck_with_divider():
    text = deck(with_divider=True)
    inc = [ln.split(None, 1)[1] for ln in text.splitlines() if ln.startswith(".include")]
    assert inc[-1] == str(ROOT / "blocks/div16.sp")
    assert "xdiv clk fb vdd 0 div16" in text and "Cw_fb fb 0 {3.0f*wire_scale*cap_scale}" in text
    assert ".save v(osc_p) v(osc_n) v(fb)" in text and "rise=4" in text and "wrdata tuning_fb_0.txt v(fb)" in text
    assert (".ic v(xdiv.q1)=0.7 v(xdiv.q2)=0.7 v(xdiv.q3)=0.7 v(xdiv.q4)=0.7 v(xdiv.x1.n1)=0 v(xdiv.x1.n2)=0.7"
            in text)
    assert ".ic v(xdiv.x1.na)=0 v(xdiv.x1.nb)=0 v(xdiv.x1.nc)=0" in text and "v(xdiv.c8)=0 v(fb)=0" in text
    assert "let ts = 1e-12*ceil((4e-10 + 52*tg)/1e-12)" in text


def test_deck_follows_the_design_widths(monkeypatch):
    monkeypatch.setattr(design, "DAC_BITS", 6)
    text = deck([(3, 63)])
    assert "vc5 c5 0 0" in text and "vc6" not in text
    with pytest.raises(ValueError):
        deck([(3, 64)])


def test_guess_chain_uses_the_same_code_of_an_earlier_band():
    text = deck([(0, 0), (0, 255), (1, 0)])
    block = text[text.index("* point 2: band 1 code 0"):]
    assert block.splitlines()[1] == "if per0 > 0"


@pytest.mark.parametrize("kw", [
    dict(points=None), dict(points=[]), dict(points=[(5,)]), dict(points=[(16, 0)]), dict(points=[(-1, 0)]),
    dict(points=[(5, 1 << design.DAC_BITS)]), dict(points=[(5, 1.5)]), dict(points=[(True, 0)]), dict(points="5,128"),
    dict(vdd="x"), dict(vdd=7.0), dict(vdd=float("nan")), dict(name="bad name"), dict(name=""),
    dict(n_periods=0), dict(n_periods=2.0), dict(header=""), dict(netlist=None),
])
def test_deck_bad_input_raises(kw):
    args = dict(points=[(5, 128)], header="/h/a", netlist="/h/b", vdd=0.7)
    args.update(kw)
    extra = {k: args.pop(k) for k in ("name", "n_periods") if k in args}
    with pytest.raises(ValueError):
        sweep_deck(args["points"], args["header"], args["netlist"], args["vdd"], **extra)


def test_sweep_bad_paths_raise(tmp_path):
    h = tmp_path / "h.spice"
    h.write_text("* header\n")
    with pytest.raises(ValueError):
        sweep([(5, 128)], tmp_path / "nofolder", h, h, 0.7)
    with pytest.raises(ValueError):
        sweep([(5, 128)], tmp_path, tmp_path / "missing.spice", h, 0.7)
    with pytest.raises(ValueError):
        sweep([(5, 128)], tmp_path, h, tmp_path / "missing.spice", 0.7)


def log_of(rows, divider=False):
    """A log as the deck prints it: rows of (i, band, code, f, sw, tm, per, ab[, fb4])."""
    out = ["Circuit: tuning fixture"]
    for r in rows:
        out.append(f"sweep_pt {r[0]} {r[1]} {r[2]}")
        for key, v in zip(["f", "sw", "tm", "per", "ab"] + (["fb4"] if divider else []), r[3:]):
            out.append(f"pt{r[0]}_{key} = {v:.12e}")
    return "\n".join(out) + "\n"


GOOD = [(0, 5, 128, 5e9, 0.4, 3.0e-12, 2e-10, 0), (1, 15, 0, 0.0, 0.01, 5e-12, 0.0, 0)]


def test_parse_log_known_answer():
    rows = parse_sweep_log(log_of(GOOD), [(5, 128), (15, 0)])
    assert rows[0][:4] == pytest.approx((5e9, 0.4, 3.0e-12, 2e-10))
    assert rows[1][0] == 0.0 and rows[1][3] == 0.0


@pytest.mark.parametrize("change", ["missing", "order", "repeated", "coarse", "aborted", "disagree",
                                    "garbled", "stall_period"])
def test_parse_log_bad_raises(change):
    rows = [list(r) for r in GOOD]
    pts = [(5, 128), (15, 0)]
    text = None
    if change == "missing":
        text = log_of([rows[0]])
    elif change == "order":
        pts = [(15, 0), (5, 128)]
    elif change == "repeated":
        text = log_of(rows) + log_of([rows[0]]).split("\n", 1)[1]
    elif change == "coarse":
        rows[0][5] = 2e-10 / 40           # 40 steps a period, fewer than 0.8 * 56
    elif change == "aborted":
        rows[0][7] = 1
    elif change == "disagree":
        rows[0][6] = 2.1e-10
    elif change == "garbled":
        text = log_of(rows).replace("pt0_f = ", "pt0_f = x")
    elif change == "stall_period":
        rows[1][6] = 4e-10
    with pytest.raises(RuntimeError):
        parse_sweep_log(text if text is not None else log_of(rows), pts)


ABORT = ('doAnalyses: TRAN:  Timestep too small; time = 7.9e-10, timestep = 6e-24: trouble with node "xidac.sr"\n'
         "\ntran simulation(s) aborted\n")


HALT_FIRST = "53: condition met: stop  after 238\ndoAnalyses: Too many iterations without convergence\n" \
             "tran simulation interrupted\nsweep_halt 0 238\n"
HALT = "54: condition met: stop  after 294\ndoAnalyses: pause requested\nsimulation interrupted\nsweep_halt 0 294\n"


def test_check_log_allows_reported_halts_only():
    assert check_sweep_log("sweep_try 0 0 5E-12 1E-9\n" + HALT_FIRST + HALT) == []
    # a pause line that no halt reported, a halt reported twice, another doAnalyses line
    assert check_sweep_log(HALT.replace("sweep_halt 0 294\n", "")) != []
    assert check_sweep_log(HALT + "sweep_halt 0 300\n") != []
    assert check_sweep_log(HALT.replace("pause requested", "Too many timepoints")) != []
    assert check_sweep_log(HALT + "doAnalyses: pause requested\n") != []


def test_check_log_allows_reported_aborts_only():
    assert check_sweep_log("sweep_try 0 0 5E-12 1E-9\n" + ABORT + "sweep_abort 0 1\n") == []
    # after a halt the abort reads "simulation aborted"
    resumed = ABORT.replace("tran simulation(s) aborted", "simulation aborted")
    assert check_sweep_log(HALT + resumed + "sweep_abort 0 1\n") == []
    assert check_sweep_log(HALT + resumed) != []
    assert check_sweep_log("sweep_try 0 0 5E-12 1E-9\n" + ABORT) != []
    assert check_sweep_log(ABORT + ABORT + "sweep_abort 0 1\n") != []
    assert check_sweep_log("Error: no such vector tl\n") != []
    assert check_sweep_log("Error: measure  tb  when(WHEN) : out of interval\n", may_fail=["tb"]) == []
    with pytest.raises(ValueError):
        check_sweep_log(None)


def kit_cell(name):
    """The kit's SPICE of one standard cell and its parasitic subcircuits, its devices written as the
    sign-off command writes them for the OSDI models (an N before each M name, no W)."""
    kit = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "asap7/netlist/asap7sc7p5t_28_R.sp"
    out, keep = [], False
    for line in kit.read_text().splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            sub = line.split()[1]
            keep = sub == name or sub.startswith(f"PM_{name}%")
        if keep:
            if line[:1] in ("M", "m"):
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
            out.append(line)
        if low.startswith(".ends"):
            keep = False
    assert any(ln.split()[1] == name for ln in out if ln.lower().startswith(".subckt"))
    return "\n".join(out) + "\n"


def test_one_real_point(tmp_path):
    """One point run in ngspice (a few CPU-s): band 0100, code 280 at typical, 25 C. Bench dco's tables
    (tests/cases/tuning_typical_0c.csv and _105c.csv, made with the idac's reference filter) give 4.7983 GHz
    at 0 C and 5.0456 GHz at 105 C at that code (linear between codes 0 and 512); 4.8572 GHz at 25 C
    by a linear interpolation in temperature. (The same point with the divider took 26 CPU-s in scratch, too long for make test; its
    deck is checked in test_deck_with_divider.)"""
    pdk = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    header = tmp_path / "header.spice"
    header.write_text(f".include {pdk}/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n"
                      ".param res_scale=1.0\n.param cap_scale=1.0\n.param wire_scale=1.0\n.param avt_mv_um=1.2\n")
    cells = "".join((ROOT / f"blocks/{c}.sp").read_text() for c in ("idac", "dco_cell", "dco_band", "d2s"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells + kit_cell("INVx4_ASAP7_75t_R"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    (p,) = sweep([(4, 280)], tmp_path, header, netlist, 0.7, name="one", n_periods=1)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert (p.band, p.code, p.stalled, p.fb_edges_s) == (4, 280, False, ())
    assert p.freq_hz == pytest.approx(4.8572e9, rel=0.005)
    assert 0.3 < p.swing_v < 0.6
    assert (tmp_path / "one.log").is_file() and (tmp_path / ".spiceinit").is_file()
    # the run was halted once its period was in: before its stop time, its operating point by Newton
    log = (tmp_path / "one.log").read_text()
    assert 1 <= log.count("sweep_halt 0 ") <= 3 and "gmin stepping" not in log
    assert after.ru_utime - before.ru_utime < 20


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
@pytest.mark.parametrize("temp", [0, 105])
def test_tuning_tables_of_the_cases(corner, temp):
    """tests/cases/tuning_<corner>_<temp>c.csv (written by benches/dco_tables.py) read as Tunings of all
    16 bands at codes 0, 2^(DAC_BITS-1), 2^DAC_BITS - 1 (0, 512, 1023), say what made them, and reach 5.0 GHz
    in some band."""
    path = ROOT / "tests" / "cases" / f"tuning_{corner}_{temp}c.csv"
    text = path.read_text()
    assert text.startswith(f"# generated by bench dco (egal/tuning.py), corner {corner}, {temp} C, wire_scale 1,")
    assert re.search(r"^# commit [0-9a-f]{7,40} of the bench's sources", text, re.MULTILINE)
    t = Tuning.from_csv(path)
    assert t.bands() == list(range(16)) and t.stalled == []
    mid, top = 1 << (design.DAC_BITS - 1), (1 << design.DAC_BITS) - 1
    assert all(t.codes(b) == [0, mid, top] for b in t.bands())
    # band 0 is the fastest and every band rises with the code
    assert t.range(0)[1] == max(t.range(b)[1] for b in t.bands())
    assert all(t.freq(b, 0) < t.freq(b, mid) < t.freq(b, top) for b in t.bands())
    assert any(t.range(b)[0] <= design.F_TARGET <= t.range(b)[1] for b in t.bands())

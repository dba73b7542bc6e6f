"""Tests of egal.mismatch: the specification's sigma, one delvtrand a transistor (every instance its own
copy), the draws' order and seed, garbled netlists, and ngspice evaluating the expression as written."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from egal import mismatch  # noqa: E402

LIB = """* a small library
.subckt inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=2
Nmp y a vdd vdd pmos_rvt l=40n nfin={2*units} $x=0.1 $y=0.2
+ asej=1e-15
Cw y vss 0.15f
.ends inv
.subckt par n1 n2
c1 n1 n2 0.01f
.ends par
.subckt two a y vdd vss
x1 a m vdd vss inv units=1
x2 m y vdd vss inv units=3
xp m y par
.ends two
"""
TOP = "xa in out vdd 0 two\nNtop out in 0 0 nmos_rvt l=2e-08 nfin=4\n"


def test_sigma_known_answer():
    # 1.2 mV um / sqrt(2 * 0.0705 um * 0.02 um) = 22.60 mV
    assert mismatch.sigma_mv(1.2, 2, 20e-9) == pytest.approx(22.598, rel=1e-4)
    # four times the fins, half the sigma; twice the length, 1/sqrt(2)
    assert mismatch.sigma_mv(1.2, 8, 20e-9) == pytest.approx(22.598 / 2, rel=1e-4)
    assert mismatch.sigma_mv(1.2, 2, 40e-9) == pytest.approx(22.598 / math.sqrt(2), rel=1e-4)


@pytest.mark.parametrize("args", [(1.2, 0, 20e-9), (1.2, 2, -1e-9), (None, 2, 20e-9), (1.2, 2, float("nan"))])
def test_sigma_refuses_bad_input(args):
    with pytest.raises(ValueError):
        mismatch.sigma_mv(*args)


def test_every_instance_its_own_copy_and_draw():
    text, draws = mismatch.apply(LIB, 7, top_text=TOP)
    # three transistors in the two inverters of xa (2 each) and the top one: 5 draws
    assert [d.path for d in draws] == ["xa.x1.Nn", "xa.x1.Nmp", "xa.x2.Nn", "xa.x2.Nmp", "Ntop"]
    zs = [d.z for d in draws]
    assert zs == list(np.random.default_rng(7).standard_normal(5))
    # every delvtrand line carries its own z, before the inline comment
    lines = [ln for ln in text.splitlines() if "delvtrand" in ln]
    assert len(lines) == 5
    assert all(re.search(r"delvtrand=\{[-0-9.]+\*avt_mv_um\*1e-3/sqrt\(", ln) for ln in lines)
    mp = [ln for ln in lines if ln.startswith("Nmp")]
    # the continuation's asej joins the device's code, before the inline comment; delvtrand too
    assert mp and all(ln.index("asej=1e-15") < ln.index("delvtrand") < ln.index("$x") for ln in mp)
    assert all("(2*units)" in ln for ln in mp)
    # two copies of inv and one of two; the parasitic subcircuit stays shared
    assert len(re.findall(r"^\.subckt inv__mm\d+ ", text, re.M)) == 2
    assert len(re.findall(r"^\.subckt two__mm\d+ ", text, re.M)) == 1
    assert re.search(r"^\.subckt par n1 n2", text, re.M)
    assert re.search(r"^xp m y par$", text, re.M)
    assert re.search(r"^xa in out vdd 0 two__mm\d+$", text, re.M)
    # sigma per unit avt where nfin and l are numbers; None where nfin is an expression
    assert draws[0].sigma_mv_per_avt == pytest.approx(mismatch.sigma_mv(1.0, 2, 20e-9))
    assert draws[1].sigma_mv_per_avt is None


def test_seed_fixes_the_draws():
    a, _ = mismatch.apply(LIB, 3, top_text=TOP)
    b, _ = mismatch.apply(LIB, 3, top_text=TOP)
    c, _ = mismatch.apply(LIB, 4, top_text=TOP)
    assert a == b and a != c


@pytest.mark.parametrize("lib, top, match", [
    (".subckt inv a y\nNn y a 0 0 nmos_rvt l=20n nfin=2\n", "x1 a y inv\n", "no .ends"),
    (LIB, "x1 a y nothere\n", "not defined"),
    (".subckt inv a y\nNn y a 0 0 nmos_rvt l=20n\n.ends\n", "x1 a y inv\n", "no nfin"),
    (".subckt inv a y\nNn y a 0 0 nmos_rvt l={20n nfin=2\n.ends\n", "x1 a y inv\n", "braces"),
    (".subckt par n1 n2\nc1 n1 n2 1f\n.ends\n", "x1 a b par\n", "no transistor"),
    (".subckt inv a y\nNn y a 0 0 nmos_rvt l=20n nfin=2 delvtrand=0.01\n.ends\n", "x1 a y inv\n", "already"),
    (".ends\n", "", ".ends without"),
])
def test_garbled_netlists_fail(lib, top, match):
    with pytest.raises(ValueError, match=match):
        mismatch.apply(lib, 1, top_text=top)


def test_seed_must_be_whole():
    with pytest.raises(ValueError):
        mismatch.apply(LIB, 1.5, top_text=TOP)
    with pytest.raises(ValueError):
        mismatch.apply(None, 1)


def test_ngspice_takes_the_expression_as_the_stated_sigma(tmp_path):
    """The drain current of each mismatched transistor equals that of a copy given delvtrand = z *
    sigma as a plain number: the expression evaluates to the specification's sigma, nfin expression
    and corner parameter included."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lib = """.subckt cell d g s units=1
Nn d g s s nmos_rvt l=20n nfin={2*units}
.ends cell
"""
    top = "x1 d1 g 0 cell units=1\nx2 d2 g 0 cell units=3\n"
    text, draws = mismatch.apply(lib, 11, top_text=top)
    sig = [mismatch.sigma_mv(1.2, 2, 20e-9), mismatch.sigma_mv(1.2, 6, 20e-9)]
    ref = "\n".join(f"Nr{k} r{k} g 0 0 nmos_rvt l=20n nfin={n} delvtrand={d.z * s * 1e-3:.9e}"
                    for k, (d, s, n) in enumerate(zip(draws, sig, (2, 6)), 1))
    deck = f"""mismatch check
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param avt_mv_um=1.2
{text}
{ref}
Vg g 0 0.35
Vd1 d1 0 0.7
Vd2 d2 0 0.7
Vr1 r1 0 0.7
Vr2 r2 0 0.7
Vn1 n1 0 0.7
Nn1 n1 g 0 0 nmos_rvt l=20n nfin=2
.control
op
print i(vd1) i(vd2) i(vr1) i(vr2) i(vn1)
.endc
.end
"""
    pdk = Path("/opt/pdk/asap7/models/osdi/bsimcmg.osdi")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}\n")
    (tmp_path / "m.cir").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "m.cir"], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    log = r.stdout + r.stderr
    assert r.returncode == 0 and "rror" not in log, log[-2000:]
    cur = {m.group(1): float(m.group(2)) for m in re.finditer(r"i\((\w+)\)\s*=\s*(\S+)", log)}
    assert cur["vd1"] == pytest.approx(cur["vr1"], rel=1e-6)
    assert cur["vd2"] == pytest.approx(cur["vr2"], rel=1e-6)
    # and the offset is there: the mismatched device differs from the nominal one
    assert abs(cur["vd1"] / cur["vn1"] - 1) > 1e-3


def test_subckt_of_follows_the_path_to_the_copy():
    text, _ = mismatch.apply(LIB, 7, top_text=TOP)
    two = mismatch.subckt_of(text, "xa")
    assert re.fullmatch(r"two__mm\d+", two)
    x2 = mismatch.subckt_of(text, "xa.x2")
    x1 = mismatch.subckt_of(text, "xa.x1")
    assert re.fullmatch(r"inv__mm\d+", x2) and x1 != x2
    assert mismatch.subckt_of(text, "xa.xp") == "par"
    with pytest.raises(ValueError, match="no instance"):
        mismatch.subckt_of(text, "xa.x9")
    with pytest.raises(ValueError):
        mismatch.subckt_of(text, "")


def test_split_top_parts_the_copies_from_the_top_lines():
    text, _ = mismatch.apply(LIB, 7, top_text=TOP)
    lib, top = mismatch.split_top(text)
    assert ".subckt inv__mm" in lib and "xa in out" not in lib
    assert any(ln.startswith("xa in out vdd 0 two__mm") for ln in top.splitlines())
    with pytest.raises(ValueError):
        mismatch.split_top(LIB)

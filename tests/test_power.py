"""Tests of egal.power: the split-supply copy of a parent, its instances, refusals, and ngspice's currents
through the 0 V sources adding up to the parent's supply current."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from egal import power  # noqa: E402

PARENT = """* a parent with two blocks on the supply and one fed through another
.subckt leaf a vdd vss
R1 vdd a 1k
R2 a vss 1k
.ends leaf
.subckt top in out vdd vss
x1 n1 vdd vss leaf
x2 n2 vdd
+ vss leaf
x3 n1 n3 leafless
Cw_n1 n1 vss 1f
.ends top
.subckt leafless a b
R3 a b 2k
.ends leafless
"""


def test_split_supply_gives_each_instance_its_own_source():
    assert power.supply_instances(PARENT, "top") == ["x1", "x2"]
    text = power.split_supply(PARENT, "top")
    assert text.splitlines()[0] == ".subckt top_pw in out vdd vss"
    assert "Vp_x1 vdd vdd_x1 0" in text and "x1 n1 vdd_x1 vss leaf" in text
    assert "Vp_x2 vdd vdd_x2 0" in text and "x2 n2 vdd_x2 vss leaf" in text
    assert "x3 n1 n3 leafless" in text and "Vp_x3" not in text
    assert text.rstrip().endswith(".ends top_pw")


@pytest.mark.parametrize("text, name, match", [
    (PARENT, "nothere", "no subcircuit"),
    (PARENT.replace(".subckt top in out vdd vss", ".subckt top in out vcc vss"), "top", "no port"),
    (".subckt top a vdd vss\nR1 a vss 1k\n.ends\n", "top", "no instance"),
    (".subckt top a vdd vss\nx1 a vdd vss leaf\nRb vdd a 1k\n.ends\n", "top", "not an instance"),
])
def test_split_supply_refuses(text, name, match):
    with pytest.raises(ValueError, match=match):
        power.split_supply(text, name)


def test_block_power_known_answer_and_refusals():
    p = power.block_power({"x1": 1e-3, "x2": 2e-4}, 0.7)
    assert p == {"x1": pytest.approx(0.7e-3), "x2": pytest.approx(0.14e-3)}
    with pytest.raises(ValueError):
        power.block_power({"x1": -1e-6}, 0.7)
    with pytest.raises(ValueError):
        power.block_power({"x1": None}, 0.7)


def test_currents_add_up_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = "split check\n" + PARENT + power.split_supply(PARENT, "top") + """
V1 vdd 0 1
xt in out vdd 0 top_pw
.control
op
print i(v1) i(v.xt.vp_x1) i(v.xt.vp_x2)
.endc
.end
"""
    (tmp_path / "p.cir").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "p.cir"], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    log = r.stdout + r.stderr
    assert r.returncode == 0, log
    cur = {m.group(1): float(m.group(2)) for m in re.finditer(r"(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)}
    total = -cur["i(v1)"]
    parts = cur["i(v.xt.vp_x1)"] + cur["i(v.xt.vp_x2)"]
    # each leaf is 2 kohm from 1 V: 0.5 mA; x3 draws nothing from the supply
    assert cur["i(v.xt.vp_x1)"] == pytest.approx(0.5e-3, rel=1e-6)
    assert parts == pytest.approx(total, rel=1e-9)

"""The coarse-fine DAC's generator (egal/idacgen.py) against the committed blocks/idac_cf.sp."""

import re
from pathlib import Path

from egal import idacgen

ROOT = Path(__file__).resolve().parents[1]


def test_committed_netlist_is_the_generators():
    assert (ROOT / "blocks" / "idac_cf.sp").read_text() == idacgen.netlist(), \
        "blocks/idac_cf.sp differs from egal/idacgen.py's output: run make idac-cf"


def test_every_gate_20nm_and_the_cell_counts():
    text = idacgen.netlist()
    devs = [ln for ln in text.splitlines() if re.match(r"^N\w+ ", ln)]
    assert devs and all(" l=20n " in ln for ln in devs)
    names = [ln.split()[0] for ln in devs]
    assert sum(1 for n in names if re.fullmatch(r"Nsf\d+", n)) == idacgen.NF == 63
    assert sum(1 for n in names if re.fullmatch(r"Nsc\d+", n)) == idacgen.NC == 6
    assert sum(1 for n in names if re.fullmatch(r"Nf\d+_\d+", n)) == idacgen.NF * idacgen.K_FINE
    assert sum(1 for n in names if re.fullmatch(r"Nc\d+_\d+", n)) == idacgen.NC * idacgen.K_COARSE
    assert len(names) == len(set(names))
    assert "Rbl" not in text        # no bleed resistors: no node floats


def test_coarse_weights_exceed_binary_at_the_top():
    # leg j's stack fins: 116 * 2^j plus 7 fins an LSB of excess (2, 4, 8 LSB) on legs 3, 4, 5
    assert [idacgen.coarse_fins(j) for j in range(6)] == [116, 232, 464, 942, 1884, 3768]

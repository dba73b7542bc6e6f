"""The coarse-fine DAC's generator (egal/idacgen.py) against the committed blocks/idac_cf.sp."""

import re
from pathlib import Path

import pytest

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


def _devices(text):
    return {ln.split()[0]: ln for ln in text.splitlines() if re.match(r"^N\w+ ", ln)}


def _nfin(line):
    return int(re.search(r"nfin=(\d+)", line).group(1))


def test_merged_netlist_groups_and_fins():
    m = idacgen.merged_netlist(20, 44, {0: 0, 1: 1, 2: 1, 3: 1, 4: 0, 5: 0})
    assert f".subckt {idacgen.MERGED_NAME} {' '.join(idacgen.ports())}" in m      # the block's ports
    d = _devices(m)
    assert all(" l=20n " in ln for ln in d.values())
    # fine cells 0..19 on line fn0 with 20 cells' fins, 44..62 on fn62 with 19, 20..43 each its own
    assert _nfin(d["Nfon_0"]) == 20 * idacgen.FIN_FINE and " fn0 " in d["Nsfon"] and _nfin(d["Nsfon"]) == 20
    assert _nfin(d["Nfoff_4"]) == 19 * idacgen.FIN_FINE and " fn62 " in d["Ndfoff"]
    assert all(f"Nsf{k}" in d for k in range(20, 44)) and "Nsf19" not in d and "Nsf44" not in d
    # coarse legs 1, 2, 3 on as one (line cn1), 0, 4, 5 off as one (line cn0)
    on = sum(idacgen.coarse_fins(j) for j in (1, 2, 3))
    off = sum(idacgen.coarse_fins(j) for j in (0, 4, 5))
    assert _nfin(d["Ncon_5"]) == on and " cn1 " in d["Nscon"] and _nfin(d["Nscon"]) == 16 * (2 + 4 + 8)
    assert _nfin(d["Ncoff_0"]) == off and " cn0 " in d["Nscoff"]
    assert not any(re.fullmatch(r"Nsc\d", n) for n in d)
    # every device of the block in the merged one holds the same total fins by kind
    full = _devices(idacgen.netlist())
    for pat in (r"Nf\w+_0", r"Nc\w+_0", r"Nsf\w+", r"Ndc\w+"):
        assert sum(_nfin(v) for k, v in full.items() if re.fullmatch(pat, k)) == \
            sum(_nfin(v) for k, v in d.items() if re.fullmatch(pat, k))
    assert "Cw_mfon mfon vss {3f*wire_scale*cap_scale}" in m                  # 20 cells' wire loads


def test_merged_netlist_edges_and_bad_windows():
    whole = _devices(idacgen.merged_netlist(0, 63, {}))
    assert len(whole) == len(_devices(idacgen.netlist()))                     # nothing held: every cell its own
    with pytest.raises(ValueError):
        idacgen.merged_netlist(30, 20, {})
    with pytest.raises(ValueError):
        idacgen.merged_netlist(0, 64, {})
    with pytest.raises(ValueError):
        idacgen.merged_netlist(0, 63, {6: 1})
    with pytest.raises(ValueError):
        idacgen.merged_netlist(0, 63, {2: 2})

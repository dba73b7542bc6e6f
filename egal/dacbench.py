"""Bench dac: the tuning DAC (blocks/idac.sp) alone at DC into the ring's node voltage, under the stated mismatch.

Each of SEEDS (20 fixed seeds) draws every transistor of the idac its own threshold offset (egal.mismatch.apply: the
specification's delvtrand, sigma = avt_mv_um / sqrt(nfin * 0.0705 um * L)); seed 0 is the nominal netlist, run
beside them for the record. A deck a seed holds the idac with its output source at the ring's itune voltage at the
corner's 5 GHz code (egal.biasstart.V_OUT: the same for every seed, as the ring holds it) and bias_fast low (the
running loop's state); the code bits are DC sources at the rails (the levels that the logic's output cells hold
at DC). Operating points are taken at the codes of BASIS: code 0 and the code of each leg alone.

The whole transfer, I(c) for every code c of 0 to 2^DAC_BITS - 1, is composed from them by superposition:

    I(c) = I(0) + sum over the bits k set in c of (I(2^k) - I(0))

which holds when each code bit steers its own leg and nothing else, with iout held and the mirrors' gate set by the
reference alone (blocks/idac.sp: the binary DAC, a leg a bit). The bench checks it on every seed: direct operating
points at CHECK_CODES (the carry into the top bit and the full code) must agree with the composition within
CHECK_TOL_LSB, or the run fails. (One DC sweep over the 1024 codes, tried first, took a minute for its first 114
codes of one seed and then stopped at a carry with "timestep too small": docs/notes/dac-bench.md.)

Figures, over all seeds of the corner (the nominal netlist apart):
  neg_steps       the number of codes c (of all seeds) with I(c + 1) < I(c): a step that goes backwards
  dnl_min_lsb     the most negative DNL, (I(c + 1) - I(c)) / LSB - 1, LSB = (I(top) - I(0)) / top per seed
  dnl_max_lsb     the most positive DNL
  dnl_worst_lsb   the larger of |dnl_min_lsb| and dnl_max_lsb
  inl_worst_lsb   the largest |INL| against each seed's end-point line, in its LSB
  seeds_neg       the seeds with at least one step that goes backwards
  lsb_ua          the mean LSB (uA); nominal_dnl_worst_lsb the nominal netlist's worst |DNL|
  check_worst_lsb the largest difference between a direct operating point and the composition (LSB)
The transfers are written to the run folder as dac_<corner>.csv (seed,code,i_ua; seed 0 the nominal) for the cycle
model (benches/dac_cases.py copies them to tests/cases).

A failed run, a missing or non-finite current, a garbled printout, a transfer that does not rise or a
superposition check that misses raises: no figure is made up.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design, mismatch, spice
from .corner import cpu_children_s

__all__ = ["SEEDS", "BASIS", "CHECK_CODES", "CHECK_TOL_LSB", "DacResult", "compose", "figures", "deck", "top_lines",
           "read_currents", "write_csv", "read_csv", "run_corner", "idac_text"]

SEEDS = tuple(range(1, 21))                 # the mismatch seeds; 0 is the nominal netlist
NB = design.DAC_BITS
TOP = (1 << NB) - 1
BASIS = (0,) + tuple(1 << k for k in range(NB))
CHECK_CODES = (511, 512, TOP)
CHECK_TOL_LSB = 0.05
CHECK_TOP_TOL_LSB = 0.2
_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def compose(i_basis):
    """The transfer I(c), c = 0 .. TOP, from the currents at BASIS (code 0, then 2^0 .. 2^(NB-1)), by superposition
    of the legs (the module's docstring). i_basis: NB + 1 finite numbers."""
    ib = np.asarray(i_basis, dtype=float)
    if ib.shape != (NB + 1,) or not np.all(np.isfinite(ib)):
        raise ValueError(f"compose: {NB + 1} finite currents needed (code 0, then each bit), got {ib.shape}")
    codes = np.arange(TOP + 1)
    bits = (codes[:, None] >> np.arange(NB)[None, :]) & 1
    return ib[0] + bits @ (ib[1:] - ib[0])


@dataclass
class DacResult:
    neg_steps: int
    seeds_neg: int
    dnl_min_lsb: float
    dnl_max_lsb: float
    dnl_worst_lsb: float
    inl_worst_lsb: float
    lsb_ua: float
    nominal_dnl_worst_lsb: float
    check_worst_lsb: float
    transfers: dict
    check_top_lsb: float = float("nan")
    cpu_s: float = float("nan")


def _one(i):
    i = np.asarray(i, dtype=float)
    if i.shape != (TOP + 1,) or not np.all(np.isfinite(i)):
        raise ValueError(f"a transfer of {TOP + 1} finite currents is needed, got {i.shape}")
    lsb = (i[-1] - i[0]) / TOP
    if not lsb > 0:
        raise ValueError(f"the transfer does not rise from code 0 to {TOP} (LSB {lsb!r}): a reversed sign or no DAC")
    steps = np.diff(i)
    dnl = steps / lsb - 1.0
    inl = (i - (i[0] + lsb * np.arange(TOP + 1))) / lsb
    return lsb, int(np.sum(steps < 0)), float(dnl.min()), float(dnl.max()), float(np.abs(inl).max())


def figures(transfers, nominal=None, check_worst_lsb=float("nan")):
    """DacResult from {seed: transfer (A, rising with the code)}; nominal: the nominal netlist's transfer or None."""
    if not transfers:
        raise ValueError("figures: no transfer")
    rows = {s: _one(t) for s, t in transfers.items()}
    neg = sum(r[1] for r in rows.values())
    dmin = min(r[2] for r in rows.values())
    dmax = max(r[3] for r in rows.values())
    nom = float("nan")
    if nominal is not None:
        _, _, a, b, _ = _one(nominal)
        nom = max(abs(a), abs(b))
    return DacResult(neg_steps=int(neg), seeds_neg=sum(1 for r in rows.values() if r[1] > 0), dnl_min_lsb=dmin,
                     dnl_max_lsb=dmax, dnl_worst_lsb=max(abs(dmin), abs(dmax)),
                     inl_worst_lsb=max(r[4] for r in rows.values()), lsb_ua=float(np.mean([r[0] for r in rows.values()])) * 1e6,
                     nominal_dnl_worst_lsb=nom, check_worst_lsb=float(check_worst_lsb), transfers=dict(transfers))


def idac_text(netlist_text):
    """The idac subcircuit (and every subcircuit it uses) from the sign-off command's cells netlist."""
    if netlist_text is None or ".subckt idac " not in netlist_text.lower():
        raise ValueError("the cells netlist holds no idac subcircuit")
    return netlist_text


def deck(header, lib_text, top, vdd, codes, seed):
    """The deck of one seed: lib_text (the idac, mismatched or not) with top, an operating point at each code."""
    vdd = float(vdd)
    ctl = []
    for c in codes:
        ctl += [f"alter vc{k} dc = {((c >> k) & 1) * vdd:.4f}" for k in reversed(range(NB))]
        ctl += ["op", f"print i(vs{seed})"]
    return f"""* bench dac: the idac at DC under threshold mismatch, seed {seed} (egal/dacbench.py)
.include {Path(header).resolve()}
{lib_text}
.options reltol=1e-5
Vdd vdd 0 {vdd:.4f}
Vbf bf 0 0
{chr(10).join(f"vc{k} c{k} 0 dc 0" for k in reversed(range(NB)))}
{top}
.control
{chr(10).join(ctl)}
.endc
.end
"""


def top_lines(seed, v_out):
    """The top-level lines of one seed's deck: the idac, its output's sense source and the held voltage."""
    return "\n".join([f"xd{seed} {' '.join(f'c{k}' for k in reversed(range(NB)))} bf o{seed} vdd 0 idac",
                      f"vs{seed} o{seed} h{seed} 0", f"vh{seed} h{seed} 0 dc {float(v_out):.4f}"])


def read_currents(log, n, seed):
    """The n currents (A, into the output's sense source: positive out of the DAC) that one seed's deck printed, in
    order; raises unless there are exactly n, all finite."""
    v = re.findall(rf"^\s*i\(vs{seed}\)\s*=\s*{_NUM}\s*$", log, re.MULTILINE)
    if len(v) != n:
        raise RuntimeError(f"bench dac: seed {seed}: {len(v)} currents printed, {n} expected")
    a = np.array([float(x) for x in v])
    if not np.all(np.isfinite(a)):
        raise RuntimeError(f"bench dac: seed {seed}: a non-finite current")
    return a


def write_csv(path, transfers, comment, digits=6):
    """Write {seed: transfer (A)} as comment lines, then seed,code,i_ua rows (the current in uA, digits decimals)."""
    lines = [f"# {ln}" for ln in comment.splitlines()] + ["seed,code,i_ua"]
    for s in sorted(transfers):
        lines += [f"{s},{c},{x * 1e6:.{int(digits)}f}" for c, x in enumerate(transfers[s])]
    Path(path).write_text("\n".join(lines) + "\n")


def read_csv(path):
    """{seed: transfer (A)} from write_csv's file; raises on a missing file, a garbled row or a missing code."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no DAC transfer file {path}")
    rows = [ln for ln in path.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    if not rows or rows[0].strip() != "seed,code,i_ua":
        raise ValueError(f"{path}: the header seed,code,i_ua is missing")
    data = {}
    for ln in rows[1:]:
        parts = ln.split(",")
        if len(parts) != 3:
            raise ValueError(f"{path}: garbled row {ln!r}")
        try:
            s, c, i = int(parts[0]), int(parts[1]), float(parts[2])
        except ValueError:
            raise ValueError(f"{path}: garbled row {ln!r}") from None
        if not math.isfinite(i):
            raise ValueError(f"{path}: a non-finite current in {ln!r}")
        data.setdefault(s, {})[c] = i * 1e-6
    out = {}
    for s, d in data.items():
        if sorted(d) != list(range(TOP + 1)):
            raise ValueError(f"{path}: seed {s} does not hold every code 0..{TOP} once")
        out[s] = np.array([d[c] for c in range(TOP + 1)])
    return out


def run_corner(corner, corner_name, v_out, seeds=SEEDS, name="dac"):
    """Run bench dac at one corner (egal.corner.Corner); returns (DacResult, {0: nominal transfer, seed: transfer})."""
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    cpu0 = cpu_children_s()
    cells = idac_text(Path(corner.netlist).read_text())
    codes = tuple(BASIS) + tuple(CHECK_CODES)
    transfers, worst, worst_top = {}, 0.0, 0.0
    for s in (0,) + tuple(seeds):
        top = top_lines(s, v_out)
        if s == 0:
            lib = cells
        else:
            text, _ = mismatch.apply(cells, s, top_text=top)
            lib, top = mismatch.split_top(text)
        (folder / f"{name}_s{s}.sp").write_text(deck(corner.header, lib, top, corner.vdd, codes, s))
        log = spice.run(f"{name}_s{s}.sp", folder, f"{name}_s{s}.log")
        a = read_currents(log, len(codes), s)
        t = compose(a[:len(BASIS)])
        lsb = (t[-1] - t[0]) / TOP
        if not lsb > 0:
            raise RuntimeError(f"bench dac: seed {s}: the current does not rise with the code (LSB {lsb!r})")
        d511, d512, dtop = a[len(BASIS):]
        step_err = abs((d512 - d511) - (t[512] - t[511])) / lsb
        top_err = abs(dtop - t[TOP]) / lsb
        worst = max(worst, step_err)
        worst_top = max(worst_top, top_err)
        if step_err > CHECK_TOL_LSB or top_err > CHECK_TOP_TOL_LSB:
            raise RuntimeError(f"bench dac: seed {s}: the direct operating points differ from the composed transfer by "
                               f"{step_err:.3f} LSB in the step 511/512 (limit {CHECK_TOL_LSB}) and {top_err:.3f} LSB "
                               f"at code {TOP} (limit {CHECK_TOP_TOL_LSB}): superposition broke")
        transfers[s] = t
    nominal = transfers.pop(0)
    res = figures(transfers, nominal, worst)
    res.check_top_lsb = worst_top
    res.cpu_s = cpu_children_s() - cpu0
    write_csv(folder / f"dac_{corner_name}.csv", {0: nominal, **transfers},
              f"bench dac (egal/dacbench.py), corner {corner_name}, iout held at {v_out} V; seed 0 the nominal netlist")
    return res, {0: nominal, **transfers}

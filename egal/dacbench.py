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


def deck(header, lib_text, top, vdd, codes, seed, nodeset="", record=(), record_name="volts"):
    """The deck of one seed: lib_text (the idac, mismatched or not) with top, an operating point at each code, each
    followed by print i(vs<seed>) and, with record (vector names), wrdata of those vectors to <record_name>_<i>.txt
    (a file, not the log, where ngspice's notes on standard error may cut into a printed line); nodeset: a .nodeset
    line or ""."""
    vdd = float(vdd)
    ctl = []
    for i, c in enumerate(codes):
        ctl += [f"alter vc{k} dc = {((c >> k) & 1) * vdd:.4f}" for k in reversed(range(NB))]
        ctl += ["op", f"print i(vs{seed})"] + ([f"wrdata {record_name}_{i}.txt {' '.join(record)}"] if record else [])
    return f"""* bench dac: the idac at DC under threshold mismatch, seed {seed} (egal/dacbench.py)
.include {Path(header).resolve()}
{lib_text}
.options reltol=1e-5
Vdd vdd 0 {vdd:.4f}
Vbf bf 0 0
{chr(10).join(f"vc{k} c{k} 0 dc 0" for k in reversed(range(NB)))}
{top}
{nodeset}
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


def read_record(path, n):
    """The n values of a wrdata file of one operating point (pairs of scale and value a vector), in order; raises on a
    missing file or a wrong count or a non-finite value."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"bench dac: no record {path.name}")
    try:
        a = np.loadtxt(path).reshape(-1)
    except ValueError as exc:
        raise RuntimeError(f"bench dac: the record {path.name} is garbled: {exc}") from None
    if a.size != 2 * n or not np.all(np.isfinite(a)):
        raise RuntimeError(f"bench dac: the record {path.name} holds {a.size} numbers, {2 * n} expected, all finite")
    return [float(x) for x in a[1::2]]


def run_corner(corner, corner_name, v_out, seeds=SEEDS, name="dac"):
    """Run bench dac on the binary idac at one corner (egal.corner.Corner); returns (DacResult, {0: nominal transfer,
    seed: transfer}).

    The nominal netlist's deck takes every code of BASIS and CHECK_CODES from ngspice's own start (gmin stepping at
    the off legs' floating switch nodes, docs/notes/dac-bench.md) and prints every internal node of the idac at each;
    each seed then takes each code in a deck of its own from a .nodeset of that solution, which converges in a few
    iterations (the answer is ngspice's converged operating point; the composition check below tests it)."""
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    cpu0 = cpu_children_s()
    cells = idac_text(Path(corner.netlist).read_text())
    codes = tuple(BASIS) + tuple(CHECK_CODES)
    nodes = internal_nodes(cells, "idac")
    top0 = top_lines(0, v_out)
    vn = [f"v(xd0.{n})" for n in nodes]
    (folder / f"{name}_s0.sp").write_text(deck(corner.header, cells, top0, corner.vdd, codes, 0, record=vn,
                                               record_name=f"{name}_s0_volts"))
    log0 = spice.run(f"{name}_s0.sp", folder, f"{name}_s0.log")
    a0 = read_currents(log0, len(codes), 0)
    rec = [read_record(folder / f"{name}_s0_volts_{i}.txt", len(nodes)) for i in range(len(codes))]
    volts = {v: [r[j] for r in rec] for j, v in enumerate(vn)}
    transfers, worst, worst_top = {}, 0.0, 0.0
    for s in (0,) + tuple(seeds):
        if s == 0:
            a = a0
        else:
            top = top_lines(s, v_out)
            text, _ = mismatch.apply(cells, s, top_text=top)
            lib, top = mismatch.split_top(text)
            a = []
            for i, c in enumerate(codes):
                ns = ".nodeset " + " ".join(f"v(xd{s}.{n})={volts[f'v(xd0.{n})'][i]:.6f}" for n in nodes)
                (folder / f"{name}_s{s}_{i}.sp").write_text(deck(corner.header, lib, top, corner.vdd, (c,), s, ns))
                a.append(read_currents(spice.run(f"{name}_s{s}_{i}.sp", folder, f"{name}_s{s}_{i}.log"), 1, s)[0])
            a = np.array(a)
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


# ---- the coarse-fine DAC (blocks/idac_cf.sp) ---------------------------------------------------------------------
#
# The bench of the sign-off run (benches/dac.py). idac_cf has 63 unary fine cells and 6 coarse legs, each steering
# its current to iout or to vss (egal/idacgen.py holds its sizes). Every cell's current is read directly: the bench
# puts a 0 V source (an ammeter) between each steering PMOS (Nsf<k>, Nsc<j>) and iout, and one at the base's series
# device (Nsb), in its copy of the cells netlist (ammeters(); the circuit is unchanged, a 0 V source in a wire).
# A seed's deck is run once a state, each an operating point, at CF_STATES: every cell on, every cell off, and the
# check states (CF_CHECKS: the codes on both sides of the top coarse carry and the two ends of each DAC alone).
#
# Composition: the current at coarse code c and fine code f is the sum of the base's and of every cell's current in
# its state, each read from the all-on or the all-off operating point, with one correction: a cell's drain sits near
# iout when on and near vss when off, which changes its gates' leakage into pg and so moves every mirror's current a
# little (some 5e-5 of the whole at typical between all-on and all-off, from the base's two readings). The bench
# takes that move as linear in the on cells' share of the cells' mirror gate area, eps_all (A_on / A_all), with
# eps_all = I_base(all on) / I_base(all off) - 1, and checks the composition against the direct operating points of
# CF_CHECKS within CF_CHECK_TOL_LSB on every seed, or the run fails.
#
# Operating points: an operating point of this array from ngspice's own start fails at some corners (gmin and source
# stepping end in singular matrices at internal stack nodes) or lands on a wrong solution (a tenth of the current)
# for some seeds; from a good start it converges in a few iterations. So the bench first takes the nominal netlist's
# all-on operating point, then gives every deck a .nodeset of all internal nodes: that solution, with the node
# between each off cell's mirror and its steering pair at 1 mV (where the dump holds it). A nodeset is a start,
# not a constraint: the answer is ngspice's converged operating point, which the composition check then tests.

from . import idacgen  # noqa: E402

CF_NF, CF_NC = idacgen.NF, idacgen.NC
CF_TOP_C, CF_TOP_F = (1 << CF_NC) - 1, CF_NF
F_LO, F_HI = 8, 55                  # the fine window that the logic holds by moving the coarse code
CF_ALL_ON, CF_ALL_OFF = (CF_TOP_C, CF_TOP_F), (0, 0)
CF_CHECKS = ((31, 40), (32, 24), (0, CF_TOP_F), (CF_TOP_C, 0))
CF_STATES = (CF_ALL_ON, CF_ALL_OFF) + CF_CHECKS
CF_CHECK_TOL_LSB = 0.05
CF_NODESET_OFF_V = 0.001
CF_CELLS = ["nsb"] + [f"nsc{j}" for j in range(CF_NC)] + [f"nsf{k}" for k in range(CF_NF)]
_AMMETER = re.compile(r"^(Ns[bcf]\d*)(\s+)iout(\s)", re.IGNORECASE)


def cf_area(cell):
    """The mirror gate area (fin-gates) of a cell's stack: the weight of the leakage correction."""
    if cell.startswith("nsf"):
        return idacgen.K_FINE * idacgen.FIN_FINE
    if cell.startswith("nsc"):
        return idacgen.K_COARSE * idacgen.coarse_fins(int(cell[3:]))
    raise ValueError(f"cf_area: {cell!r} is not a coarse or fine cell")


def ammeters(text):
    """text (a netlist holding idac_cf, mismatched or not) with a 0 V source between each steering PMOS and iout
    (and the base's series device), named Vam_<device>; returns (text, the cells in CF_CELLS order). Raises unless
    every one of CF_CELLS is found exactly once."""
    out, found = [], []
    for line in text.splitlines():
        m = _AMMETER.match(line)
        if m and m.group(1).lower() in CF_CELLS:
            dev = m.group(1).lower()
            node = f"am_{dev}"
            out.append(f"{m.group(1)}{m.group(2)}{node}{m.group(3)}{line[m.end():]}")
            out.append(f"Vam_{dev} {node} iout 0")
            found.append(dev)
        else:
            out.append(line)
    if sorted(found) != sorted(CF_CELLS):
        missing = sorted(set(CF_CELLS) - set(found))
        extra = sorted(d for d in set(found) if found.count(d) > 1)
        raise ValueError(f"ammeters: the idac_cf cells were not all found once (missing {missing[:5]}, twice {extra})")
    return "\n".join(out) + "\n", list(CF_CELLS)


def internal_nodes(text, subckt="idac_cf"):
    """The nodes of the first subcircuit whose name starts with subckt that are not its ports, in order."""
    lines = text.splitlines()
    start = next((i for i, ln in enumerate(lines) if ln.lower().startswith(f".subckt {subckt}")), None)
    if start is None:
        raise ValueError(f"internal_nodes: no subcircuit {subckt}")
    ports = set(lines[start].split()[2:])
    nodes = []
    for ln in lines[start + 1:]:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower().startswith(".ends"):
            break
        k = t[0][0].upper()
        cand = t[1:5] if k == "N" else t[1:3] if k in "RCV" else []
        for n in cand:
            if n not in ports and n != "0" and n not in nodes:
                nodes.append(n)
    if not nodes:
        raise ValueError("internal_nodes: no internal node")
    return nodes


def cf_line_levels(c, f, vdd):
    """{line: volts} of the code lines for coarse code c and fine code f (active low: 0 V turns a cell on)."""
    if not (0 <= c <= CF_TOP_C and 0 <= f <= CF_TOP_F):
        raise ValueError(f"cf_line_levels: code ({c}, {f}) out of range")
    lv = {f"cl{j}": 0.0 if (c >> j) & 1 else float(vdd) for j in range(CF_NC)}
    lv.update({f"fl{k}": 0.0 if k < f else float(vdd) for k in range(CF_NF)})
    return lv


def cf_top_lines(v_out):
    lines = " ".join([f"cl{j}" for j in reversed(range(CF_NC))] + [f"fl{k}" for k in reversed(range(CF_NF))])
    return "\n".join([f"xd {lines} bf o vdd 0 idac_cf", "vs o h 0", f"vh h 0 dc {float(v_out):.4f}"])


def cf_deck(header, lib_text, top, vdd, state, nodeset, cells, extra_print=()):
    """One operating point of idac_cf at state (c, f): the sense source's current, then each cell's ammeter."""
    lv = cf_line_levels(*state, vdd)
    prints = ["print i(vs)"] + [f"print v.xd.vam_{d}#branch" for d in cells] + [f"print {e}" for e in extra_print]
    return f"""* bench dac: idac_cf at DC, state {state} (egal/dacbench.py)
.include {Path(header).resolve()}
{lib_text}
Vdd vdd 0 {float(vdd):.4f}
Vbf bf 0 0
{chr(10).join(f"v{n} {n} 0 dc {v:.4f}" for n, v in lv.items())}
{top}
{nodeset}
.options reltol=1e-5 itl1=500 itl2=500
.control
op
{chr(10).join(prints)}
.endc
.end
"""


def read_cf_op(log, cells, extra=()):
    """(total, {cell: current}, [extra values]) from one operating point's log; raises unless each prints once,
    finite. Currents in A, positive out of the DAC into iout."""
    tot = re.findall(rf"^\s*i\(vs\)\s*=\s*{_NUM}\s*$", log, re.MULTILINE)
    if len(tot) != 1:
        raise RuntimeError(f"bench dac: {len(tot)} totals printed, one expected")
    vals = {}
    for d in cells:
        v = re.findall(rf"^\s*v\.xd\.vam_{re.escape(d)}#branch\s*=\s*{_NUM}\s*$", log, re.MULTILINE)
        if len(v) != 1:
            raise RuntimeError(f"bench dac: the ammeter of {d} printed {len(v)} times, once expected")
        vals[d] = float(v[0])
    ex = []
    for e in extra:
        v = re.findall(rf"^\s*{re.escape(e)}\s*=\s*{_NUM}\s*$", log, re.MULTILINE)
        if len(v) != 1:
            raise RuntimeError(f"bench dac: {e} printed {len(v)} times, once expected")
        ex.append(float(v[0]))
    allv = [float(tot[0])] + list(vals.values()) + ex
    if not all(math.isfinite(x) for x in allv):
        raise RuntimeError("bench dac: a non-finite current")
    return float(tot[0]), vals, ex


@dataclass
class CfDie:
    """One seed's readings: the cells' currents (A) all on and all off, and the totals there."""
    on: dict
    off: dict
    total_on: float
    total_off: float

    def __post_init__(self):
        for name, d in (("on", self.on), ("off", self.off)):
            if sorted(d) != sorted(CF_CELLS) or not all(math.isfinite(v) for v in d.values()):
                raise ValueError(f"CfDie: {name} must hold a finite current for each of the {len(CF_CELLS)} cells")
        if not self.off["nsb"] > 0:
            raise ValueError("CfDie: the base's current must be above 0")

    @property
    def eps(self):
        return self.on["nsb"] / self.off["nsb"] - 1.0

    def fine(self):
        """The 63 fine cells' steps (A): each cell's current on less its current off."""
        return np.array([self.on[f"nsf{k}"] - self.off[f"nsf{k}"] for k in range(CF_NF)])

    def coarse(self):
        return np.array([self.on[f"nsc{j}"] - self.off[f"nsc{j}"] for j in range(CF_NC)])

    def lsb(self):
        lsb = float(self.fine().mean())
        if not lsb > 0:
            raise ValueError(f"CfDie: the fine cells' mean step is {lsb!r}: a reversed sign or no DAC")
        return lsb

    def current(self, c, f):
        """The composed current (A) at coarse code c, fine code f (the module's comment above)."""
        if not (0 <= c <= CF_TOP_C and 0 <= f <= CF_TOP_F):
            raise ValueError(f"CfDie.current: code ({c}, {f}) out of range")
        on = {f"nsc{j}" for j in range(CF_NC) if (c >> j) & 1} | {f"nsf{k}" for k in range(f)}
        cells = CF_CELLS[1:]
        a_all = sum(cf_area(d) for d in cells)
        a_on = sum(cf_area(d) for d in on)
        eps = self.eps
        s = self.off["nsb"] + sum(self.on[d] / (1.0 + eps) if d in on else self.off[d] for d in cells)
        return s * (1.0 + eps * a_on / a_all)

    def coarse_currents(self):
        """I(c, 0) - I(0, 0) for c = 0 .. 63, from the coarse steps alone (A)."""
        w = self.coarse()
        return np.array([sum(w[j] for j in range(CF_NC) if (c >> j) & 1) for c in range(CF_TOP_C + 1)])


@dataclass
class CfResult:
    neg_steps: int
    neg_fine: int
    neg_coarse: int
    seeds_neg: int
    dnl_min_lsb: float
    dnl_max_lsb: float
    dnl_worst_lsb: float
    inl_worst_lsb: float
    coarse_step_min_lsb: float
    coarse_step_max_lsb: float
    cover_min_lsb: float
    jump_worst_lsb: float
    lsb_ua: float
    nominal_coarse_step_lsb: tuple = ()
    check_worst_lsb: float = float("nan")
    pg_lift_uv: float = float("nan")
    cpu_s: float = float("nan")


def cf_die_figures(die):
    """The figures of one die: (neg_fine, neg_coarse, dnl [63], inl_worst, coarse steps [63] in LSB, cover [63],
    jumps [126]) in its own fine LSB (the mean fine step).

    cover[c] = I(c, F_HI) - I(c + 1, F_LO): the overlap of the fine windows of neighbouring coarse codes (above 0: no
    current between them that the fine window cannot reach). jumps: the change of current when the logic moves the
    coarse code by one and the fine code by 16 the other way at the window's edges, (c, F_HI + 1) -> (c + 1, F_HI -
    15) and (c + 1, F_LO - 1) -> (c, F_LO + 15)."""
    lsb = die.lsb()
    wf = die.fine()
    cst = np.diff(die.coarse_currents()) / lsb
    F = np.concatenate([[0.0], np.cumsum(wf)]) / lsb
    C = die.coarse_currents() / lsb
    inl = float(np.abs(F - F[-1] * np.arange(CF_NF + 1) / CF_NF).max())
    cover = C[:-1] + F[F_HI] - C[1:] - F[F_LO]
    up = (C[1:] + F[F_HI - 15]) - (C[:-1] + F[F_HI + 1])
    dn = (C[:-1] + F[F_LO + 15]) - (C[1:] + F[F_LO - 1])
    return int(np.sum(wf <= 0)), int(np.sum(cst <= 0)), wf / lsb - 1.0, inl, cst, cover, np.concatenate([up, dn])


def cf_figures(dice, nominal=None, check_worst_lsb=float("nan")):
    """CfResult over {seed: CfDie}; nominal: the nominal netlist's CfDie or None. A step of 0 counts as negative
    (it does not go forward)."""
    if not dice:
        raise ValueError("cf_figures: no die")
    rows = {s: cf_die_figures(d) for s, d in dice.items()}
    nf = sum(r[0] for r in rows.values())
    nc = sum(r[1] for r in rows.values())
    dnl = np.concatenate([r[2] for r in rows.values()])
    cst = np.concatenate([r[4] for r in rows.values()])
    nom = tuple(np.round(cf_die_figures(nominal)[4][[0, 3, 7, 15, 31]], 2)) if nominal is not None else ()
    return CfResult(neg_steps=nf + nc, neg_fine=nf, neg_coarse=nc,
                    seeds_neg=sum(1 for r in rows.values() if r[0] + r[1] > 0),
                    dnl_min_lsb=float(dnl.min()), dnl_max_lsb=float(dnl.max()),
                    dnl_worst_lsb=float(max(abs(dnl.min()), dnl.max())),
                    inl_worst_lsb=max(r[3] for r in rows.values()),
                    coarse_step_min_lsb=float(cst.min()), coarse_step_max_lsb=float(cst.max()),
                    cover_min_lsb=float(min(r[5].min() for r in rows.values())),
                    jump_worst_lsb=float(max(np.abs(r[6]).max() for r in rows.values())),
                    lsb_ua=float(np.mean([d.lsb() for d in dice.values()])) * 1e6,
                    nominal_coarse_step_lsb=nom, check_worst_lsb=float(check_worst_lsb))


def cf_nodesets(nodes, on_volts):
    """The .nodeset line of each of CF_STATES from the all-on solution {node: V}."""
    out = []
    for c, f in CF_STATES:
        v = dict(on_volts)
        for j in range(CF_NC):
            if not (c >> j) & 1:
                v[f"mc{j}"] = CF_NODESET_OFF_V
        for k in range(f, CF_NF):
            v[f"mf{k}"] = CF_NODESET_OFF_V
        out.append(".nodeset " + " ".join(f"v(xd.{n})={v[n]:.6f}" for n in nodes))
    return out


CF_STACK_DROP_V = 0.01               # the start's guess: each stack node this much further below vdd than the one above


def reference_voltage(corner, cells_text, folder, name):
    """pbias (V) of idac_cf's reference alone (its diode Nmr and Rref, copied from the netlist), one small operating
    point: the start's guess for the mirrors' gate."""
    body = cells_text[cells_text.lower().index(".subckt idac_cf "):]
    body = body[:body.lower().index(".ends")]
    picked = [ln for ln in body.splitlines() if ln.split()[:1] in (["Nmr"], ["Rref"])]
    if len(picked) != 2:
        raise ValueError("reference_voltage: idac_cf's Nmr and Rref were not both found")
    deck = f"""* bench dac: idac_cf's reference alone (egal/dacbench.py)
.include {Path(corner.header).resolve()}
Vdd vdd 0 {float(corner.vdd):.4f}
{chr(10).join(ln.replace(" vss ", " 0 ") for ln in picked)}
.control
op
print v(pbias)
.endc
.end
"""
    (folder / f"{name}_ref.sp").write_text(deck)
    log = spice.run(f"{name}_ref.sp", folder, f"{name}_ref.log")
    v = re.findall(rf"^\s*v\(pbias\)\s*=\s*{_NUM}\s*$", log, re.MULTILINE)
    if len(v) != 1 or not 0 < float(v[0]) < float(corner.vdd):
        raise RuntimeError(f"bench dac: the reference's operating point printed {v!r}")
    return float(v[0])


def start_guess(nodes, vdd, v_pbias, v_out):
    """A .nodeset for the nominal all-on operating point: pg and pbias at the reference's voltage, every cell's
    drain node just above iout, each stack's internal nodes CF_STACK_DROP_V apart below vdd, the fast-start
    inverter's output at vdd (bias_fast low)."""
    out = []
    for n in nodes:
        m = re.fullmatch(r"[cf](?:\d+|on|off)_x(\d+)", n)
        if n in ("pg", "pbias"):
            v = v_pbias
        elif n == "fsn":
            v = vdd
        elif m:
            v = vdd - CF_STACK_DROP_V * int(m.group(1))
        elif re.fullmatch(r"m(?:b|[cf](?:\d+|on|off))", n):
            v = v_out + 0.002
        elif n.startswith("am_"):
            v = v_out
        else:
            raise ValueError(f"start_guess: no rule for node {n!r}")
        out.append(f"v(xd.{n})={v:.4f}")
    return ".nodeset " + " ".join(out)


def _nominal_on(corner, lib, top, cells, folder, name, cells_text, v_out):
    """The nominal netlist's all-on solution {internal node: V}, from start_guess."""
    nodes = internal_nodes(lib)
    guess = start_guess(nodes, corner.vdd, reference_voltage(corner, cells_text, folder, name), v_out)
    deck = cf_deck(corner.header, lib, top, corner.vdd, CF_ALL_ON, guess, cells, [f"v(xd.{n})" for n in nodes])
    (folder / f"{name}_start.sp").write_text(deck)
    log = spice.run(f"{name}_start.sp", folder, f"{name}_start.log")
    _, _, volts = read_cf_op(log, cells, [f"v(xd.{n})" for n in nodes])
    return nodes, dict(zip(nodes, volts))


def write_cf_csv(path, dice, comment):
    """{seed: CfDie} as comment lines, then seed,cell,on_ua,off_ua rows (the cell 'total': the sense source)."""
    lines = [f"# {ln}" for ln in comment.splitlines()] + ["seed,cell,on_ua,off_ua"]
    for s in sorted(dice):
        d = dice[s]
        lines.append(f"{s},total,{d.total_on * 1e6:.6f},{d.total_off * 1e6:.6f}")
        lines += [f"{s},{c},{d.on[c] * 1e6:.6f},{d.off[c] * 1e6:.6f}" for c in CF_CELLS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_cf_csv(path):
    """{seed: CfDie} from write_cf_csv's file; raises on a missing file, a garbled row or a missing cell."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no coarse-fine DAC file {path}")
    rows = [ln for ln in path.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    if not rows or rows[0].strip() != "seed,cell,on_ua,off_ua":
        raise ValueError(f"{path}: the header seed,cell,on_ua,off_ua is missing")
    data = {}
    for ln in rows[1:]:
        parts = ln.split(",")
        if len(parts) != 4:
            raise ValueError(f"{path}: garbled row {ln!r}")
        try:
            s, cell, on, off = int(parts[0]), parts[1], float(parts[2]) * 1e-6, float(parts[3]) * 1e-6
        except ValueError:
            raise ValueError(f"{path}: garbled row {ln!r}") from None
        if cell not in CF_CELLS + ["total"] or not (math.isfinite(on) and math.isfinite(off)):
            raise ValueError(f"{path}: garbled row {ln!r}")
        if cell in data.setdefault(s, {}):
            raise ValueError(f"{path}: seed {s} holds {cell} twice")
        data[s][cell] = (on, off)
    out = {}
    for s, d in data.items():
        if sorted(d) != sorted(CF_CELLS + ["total"]):
            raise ValueError(f"{path}: seed {s} does not hold every cell once")
        out[s] = CfDie({c: d[c][0] for c in CF_CELLS}, {c: d[c][1] for c in CF_CELLS}, d["total"][0], d["total"][1])
    return out


def run_corner_cf(corner, corner_name, v_out, seeds=SEEDS, name="dac"):
    """Bench dac on idac_cf at one corner; returns (CfResult, {0: nominal CfDie, seed: CfDie})."""
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    cpu0 = cpu_children_s()
    cells_text = Path(corner.netlist).read_text()
    if ".subckt idac_cf " not in cells_text.lower():
        raise ValueError("the cells netlist holds no idac_cf subcircuit")
    top0 = cf_top_lines(v_out)
    lib0, cells = ammeters(cells_text)
    nodes, on_volts = _nominal_on(corner, lib0, top0, cells, folder, name, cells_text, v_out)
    nodesets = cf_nodesets(nodes, on_volts)
    dice, worst, pg_lift = {}, 0.0, float("nan")
    for s in (0,) + tuple(seeds):
        if s == 0:
            lib, top = lib0, top0
        else:
            text, _ = mismatch.apply(cells_text, s, top_text=top0)
            lib, top = mismatch.split_top(text)
            lib, _ = ammeters(lib)
        reads = []
        for i, st in enumerate(CF_STATES):
            extra = ["v(xd.pg)-v(xd.pbias)"] if (s == 0 and st == CF_ALL_ON) else []
            deck = cf_deck(corner.header, lib, top, corner.vdd, st, nodesets[i], cells, extra)
            (folder / f"{name}_s{s}_{i}.sp").write_text(deck)
            log = spice.run(f"{name}_s{s}_{i}.sp", folder, f"{name}_s{s}_{i}.log")
            reads.append(read_cf_op(log, cells, extra))
            if extra:
                pg_lift = reads[-1][2][0] * 1e6
        die = CfDie(reads[0][1], reads[1][1], reads[0][0], reads[1][0])
        lsb = die.lsb()
        for st, r in zip(CF_STATES, reads):
            err = abs(r[0] - die.current(*st)) / lsb
            worst = max(worst, err)
            if err > CF_CHECK_TOL_LSB:
                raise RuntimeError(f"bench dac: seed {s}: the direct operating point at code {st} differs from the "
                                   f"composition by {err:.3f} LSB (limit {CF_CHECK_TOL_LSB}): superposition broke")
        dice[s] = die
    nominal = dice.pop(0)
    res = cf_figures(dice, nominal, worst)
    res.pg_lift_uv = pg_lift
    res.cpu_s = cpu_children_s() - cpu0
    write_cf_csv(folder / f"dac_cf_{corner_name}.csv", {0: nominal, **dice},
                 f"bench dac (egal/dacbench.py), idac_cf, corner {corner_name}, iout held at {v_out} V; seed 0 the "
                 f"nominal netlist; currents in uA, each cell all on and all off")
    return res, {0: nominal, **dice}


# ---- the merged idac_cf of a loop deck, against the block ---------------------------------------------------------
#
# A deck without mismatch (bench loop's) needs only the cells that its run moves: egal.idacgen.merged_netlist makes the
# others one cell of their summed fins for each group that holds one level. merge_check compares its operating points
# with idac_cf's own (the sign-off command's cells netlist) at codes within the window, nominal, iout held at the
# corner's itune voltage; a difference above MERGE_TOL_LSB fails.

MERGE_TOL_LSB = 0.01
MERGE_WINDOW = (20, 44)                                   # the fine cells that move
MERGE_FIXED = {0: 0, 1: 1, 2: 1, 3: 1, 4: 0, 5: 0}        # the coarse legs held (c = 14)
MERGE_CODES = ((14, 20), (14, 30), (14, 43), (14, 44))


def state_guess(nodes, vdd, v_pbias, v_out, c, f):
    """A .nodeset for one state (c, f) of idac_cf or of a merged netlist: start_guess's rules, with the drain node of
    every cell (or group) that is off at 1 mV. A group named on is on, one named off is off."""
    out = []
    for n in nodes:
        m = re.fullmatch(r"m([cf])(\d+|on|off)", n)
        if m:
            kind, lab = m.groups()
            if lab in ("on", "off"):
                on = lab == "on"
            elif kind == "f":
                on = int(lab) < f
            else:
                on = bool((c >> int(lab)) & 1)
            out.append(f"v(xd.{n})={(v_out + 0.002) if on else CF_NODESET_OFF_V:.4f}")
        else:
            out.append(start_guess([n], vdd, v_pbias, v_out)[len(".nodeset "):])
    return ".nodeset " + " ".join(out)


def _merge_op(corner, folder, name, lib, subckt, state, v_pbias, v_out):
    nodes = internal_nodes(lib, subckt)
    lines = " ".join([f"cl{j}" for j in reversed(range(CF_NC))] + [f"fl{k}" for k in reversed(range(CF_NF))])
    top = "\n".join([f"xd {lines} bf o vdd 0 {subckt}", "vs o h 0", f"vh h 0 dc {float(v_out):.4f}"])
    deck = cf_deck(corner.header, lib, top, corner.vdd, state, state_guess(nodes, corner.vdd, v_pbias, v_out, *state), [])
    (folder / f"{name}.sp").write_text(deck)
    log = spice.run(f"{name}.sp", folder, f"{name}.log")
    return read_cf_op(log, [])[0]


def merge_check(corner, v_out, f_lo=MERGE_WINDOW[0], f_hi=MERGE_WINDOW[1], coarse_fixed=None, codes=MERGE_CODES,
                name="merge"):
    """[(code, I full, I merged)] (A) at each code; raises when a code lies outside the window or the held legs, or
    when a difference exceeds MERGE_TOL_LSB of the fine LSB (read from the block at (0, 0) and (0, 63))."""
    from . import idacgen
    coarse_fixed = dict(MERGE_FIXED if coarse_fixed is None else coarse_fixed)
    for c, f in codes:
        if not f_lo <= f <= f_hi or any(((c >> j) & 1) != v for j, v in coarse_fixed.items()):
            raise ValueError(f"merge_check: code {(c, f)} leaves the window {f_lo} .. {f_hi} or the held legs")
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    cells = Path(corner.netlist).read_text()
    if ".subckt idac_cf " not in cells.lower():
        raise ValueError("the cells netlist holds no idac_cf subcircuit")
    merged = idacgen.merged_netlist(f_lo, f_hi, coarse_fixed)
    vpb = reference_voltage(corner, cells, folder, name)
    i0 = _merge_op(corner, folder, f"{name}_lsb0", cells, "idac_cf", (0, 0), vpb, v_out)
    i63 = _merge_op(corner, folder, f"{name}_lsb63", cells, "idac_cf", (0, CF_TOP_F), vpb, v_out)
    lsb = (i63 - i0) / CF_TOP_F
    if not lsb > 0:
        raise RuntimeError(f"bench dac_merge: the fine LSB is {lsb!r}")
    out = []
    for c, f in codes:
        a = _merge_op(corner, folder, f"{name}_full_{c}_{f}", cells, "idac_cf", (c, f), vpb, v_out)
        b = _merge_op(corner, folder, f"{name}_merged_{c}_{f}", merged, idacgen.MERGED_NAME, (c, f), vpb, v_out)
        if abs(b - a) > MERGE_TOL_LSB * lsb:
            raise RuntimeError(f"bench dac_merge: at code {(c, f)} the merged netlist gives {b * 1e6:.5f} uA against "
                               f"the block's {a * 1e6:.5f} uA ({(b - a) / lsb:+.4f} LSB, limit {MERGE_TOL_LSB})")
        out.append(((c, f), a, b))
    return out, lsb

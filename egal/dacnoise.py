"""The idac's output current and its noise of EGAL, for the phase-domain model (bench model).

dac_noise: .noise of the idac's output current at a code into a DC source at the ring's itune voltage
(a 0 V sense source in series; a measurement fixture), its code bits from DC levels (static logic
levels) with 2.0 fF of wire each, and its DC output current at that code and at given others (from
which bench model takes the oscillator's current gain).

Units (DacNoise): v_out in V; f in Hz; s_i in A^2/Hz (one-sided); current_a in A, by code; cpu_s in s.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design, spice
from .corner import _bits, cpu_children_s
from .ringnoise import read_noise_table

__all__ = ["DacNoise", "dac_noise"]


@dataclass
class DacNoise:
    """The idac's output current noise density s_i (A^2/Hz) at f (Hz), at `code`, into v_out (V);
    current_a: dict code -> DC output current (A) into the same voltage."""

    code: int
    v_out: float
    f: np.ndarray
    s_i: np.ndarray
    current_a: dict
    cpu_s: float = 0.0


def dac_noise(corner, code, v_out, codes=(), *, name="dacnoise"):
    """.noise of the idac's output current at `code` into a DC source at v_out (the ring's itune
    voltage), and the DC output current at `code` and at each of `codes`. Returns a DacNoise."""
    v_out = float(v_out)
    if not 0.05 < v_out < float(corner.vdd):
        raise ValueError(f"v_out {v_out!r} V outside the idac's range")
    all_codes = [int(code)] + [int(c) for c in codes if int(c) != int(code)]
    nb = design.DAC_BITS
    for c in all_codes:
        _bits(c, nb, "code")
    sources = "\n".join(f"vc{k} c{k} 0 dc 0" for k in reversed(range(nb)))
    ctl = ["set wr_singlescale", "set wr_vecnames", "set numdgt=10"]

    def set_code(c):
        return [f"alter vc{k} dc = {bit * float(corner.vdd):.4f}"
                for k, bit in zip(reversed(range(nb)), _bits(c, nb, "code"))]

    # the noise first (its spectrum is then plot noise1), then the currents
    ctl += set_code(int(code))
    ctl += ["noise v(nout) vho dec 5 1e5 1e10", "setplot noise1", f"wrdata {name}.txt all", "destroy all"]
    for c in all_codes:
        ctl += set_code(c) + ["op", "print i(vsense)"]
    deck = corner.top(f"model bench: idac output current and its noise, code {code}", parents=()) + f"""
* the idac with its code bits from DC levels (static logic levels) and 2.0 fF of wire each; iout
* held at the ring's itune voltage through a 0 V sense source (ideal: a measurement fixture)
Vdd vdd 0 {{vdd}}
{sources}
""" + "\n".join(f"Cw_c{k} c{k} 0 {{2.0f*wire_scale*cap_scale}}" for k in range(nb)) + f"""
xidac {' '.join(f"c{k}" for k in reversed(range(nb)))} 0 iout vdd 0 idac
vsense iout ho 0
vho ho 0 dc {v_out:.6f} ac 1
Hs nout 0 vsense 1
.control
{chr(10).join(ctl)}
.endc
.end
"""
    return _run(corner, deck, name, int(code), all_codes, v_out)


def _run(corner, deck, name, code, labels, v_out):
    """Run a noise deck that prints i(vsense) once for each of labels (the codes, in order) and writes the noise
    table {name}.txt; returns its DacNoise. Raises on a failed run, a missing or out-of-range current, or a noise
    density that is not above 0."""
    import re
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    cpu0 = cpu_children_s()
    log = spice.run(f"{name}.sp", folder, f"{name}.log")
    cpu = cpu_children_s() - cpu0
    vals = re.findall(r"^\s*i\(vsense\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(vals) != len(labels):
        raise RuntimeError(f"{name}: found {len(vals)} printed currents, expected {len(labels)}")
    # the current flows from the idac through vsense into vho: positive i(vsense)
    current = {c: float(v) for c, v in zip(labels, vals)}
    for c, i in current.items():
        if not 1e-6 < i < 5e-3:
            raise RuntimeError(f"{name}: code {c} gives {i!r} A, not a DAC current")
    f, total, _ = read_noise_table(folder / f"{name}.txt")
    (folder / f"{name}.txt").unlink()
    s = total ** 2
    if not np.all(s > 0):
        raise RuntimeError(f"{name}: zero noise density")
    return DacNoise(code=int(code), v_out=v_out, f=f, s_i=s, current_a=current, cpu_s=cpu)


def dac_noise_cf(corner, cf, v_out, *, name="dacnoise_cf"):
    """.noise of idac_cf's output current at (c, f) = cf into a DC source at v_out, as dac_noise does for the idac:
    its 69 code lines from DC levels (active low) with 2.0 fF of wire each, bias_fast at 0, the operating point from
    egal.dacbench's start guess (docs/notes/dac-coarse-fine.md). Returns a DacNoise whose code is 64 c + f."""
    from . import dacbench
    v_out = float(v_out)
    if not 0.05 < v_out < float(corner.vdd):
        raise ValueError(f"v_out {v_out!r} V outside the idac's range")
    c, f = (int(x) for x in cf)
    lv = dacbench.cf_line_levels(c, f, float(corner.vdd))
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    cells = Path(corner.netlist).read_text()
    if ".subckt idac_cf " not in cells.lower():
        raise ValueError("the cells netlist holds no idac_cf subcircuit")
    vpb = dacbench.reference_voltage(corner, cells, folder, name)
    ns = dacbench.state_guess(dacbench.internal_nodes(cells, "idac_cf"), corner.vdd, vpb, v_out, c, f)
    lines = " ".join([f"cl{j}" for j in reversed(range(dacbench.CF_NC))] +
                     [f"fl{k}" for k in reversed(range(dacbench.CF_NF))])
    deck = corner.top(f"bench dac_noise: idac_cf output current and its noise, code {(c, f)}", parents=()) + f"""
* idac_cf with its code lines from DC levels (static logic levels) and 2.0 fF of wire each; iout held at the ring's
* itune voltage through a 0 V sense source (ideal: a measurement fixture)
Vdd vdd 0 {{vdd}}
Vbf bf 0 0
{chr(10).join(f"v{n} {n} 0 dc {v:.4f}" for n, v in lv.items())}
{chr(10).join(f"Cw_{n} {n} 0 {{2.0f*wire_scale*cap_scale}}" for n in lv)}
xd {lines} bf iout vdd 0 idac_cf
vsense iout ho 0
vho ho 0 dc {v_out:.6f} ac 1
Hs nout 0 vsense 1
{ns}
.options itl1=500 itl2=500
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
op
print i(vsense)
noise v(nout) vho dec 5 1e5 1e10
setplot noise1
wrdata {name}.txt all
.endc
.end
"""
    return _run(corner, deck, name, 64 * c + f, [64 * c + f], v_out)

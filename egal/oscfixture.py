"""The oscillator fixture of EGAL's block measurements (egal.ringisf, egal.supply, egal.dacstep)
and the idac's filtered gate bias that starts it.

Fixture of the oscillator (_osc_fixture, a netlist fragment): the loop's idac -> dco -> d2s, the d2s
output loaded with 1.0 fF of wire, the link's 5 fF and a kit INVx4_ASAP7_75t_R (as bench dco), the band
and code bits tied to the rails (static logic levels), started from bench dco's balanced state (every
ring node at 0.20 V, osc_p at 0.21 V; BALANCED_IC) with `uic`. The idac's filtered mirror gate (node pg,
whose low-pass holds it for tens of microseconds, blocks/idac.sp) starts at its operating point, which
idac_gate_bias solves first: a uic start would leave its capacitor empty and the mirror off.
Trap integration at a 1 ps maximum step (TSTEP); the ISF was checked against a halved step once
(docs/notes/model-isf-step.md). RING_NODES: the ring's six nodes, which egal.ringisf records and
egal.ringnoise holds.

idac_gate_bias: the operating point (V) of pg at the corner, from one .op of the idac alone, its code
bits low and its output into a DC source at 0.40 V. Units: voltages in V, wire and load capacitances in
fF (scaled by wire_scale and cap_scale).
"""

from pathlib import Path

from . import design, spice
from .corner import _bits

__all__ = ["idac_gate_bias"]

RING_NODES = ("osc_p", "osc_n", "xdco.a1p", "xdco.a1n", "xdco.a2p", "xdco.a2n")
TSTEP = "1p"
BALANCED_IC = (".ic v(osc_p)=0.21 v(osc_n)=0.20 v(xdco.a1p)=0.20 v(xdco.a1n)=0.20 "
               "v(xdco.a2p)=0.20 v(xdco.a2n)=0.20")


def _osc_fixture(band, code, pg_v, vdd_v, vdd_node="vdd", link_out_f=0.15e-15):
    """idac -> dco -> d2s -> link load, band and code bits tied to vdd_node or 0; the idac's
    filtered mirror gate starts at pg_v (V, from idac_gate_bias) and the supply node at vdd_v (V): a
    uic start takes every node without an .ic at 0 V, so the filter capacitor between pg and vdd would
    start charged to pg_v and lift pg to vdd_v + pg_v when the supply comes up. link_out_f (F, times
    wire_scale and cap_scale): the wire on the link INVx4's output, 0.15 fF (a local net's, bench model's
    fixtures) unless the caller gives another (bench loop's DAC steps: egal.loopdeck.LINK_OUT_F)."""
    link_out_f = float(link_out_f)
    if not 0 < link_out_f < 1e-12:
        raise ValueError(f"link_out_f {link_out_f!r} F is not a wire load")
    b = ["vdd" if x else "0" for x in _bits(band, design.BAND_BITS, "band")]
    c = ["vdd" if x else "0" for x in _bits(code, design.DAC_BITS, "code")]
    pg_v, vdd_v = float(pg_v), float(vdd_v)
    if not 0.3 < vdd_v < 1.2:
        raise ValueError(f"vdd_v {vdd_v!r} V is not a supply of this kit")
    if not 0.05 < pg_v < vdd_v:
        raise ValueError(f"pg_v {pg_v!r} V is not a mirror gate bias")
    return f"""* oscillator fixture: idac -> dco -> d2s -> 1 fF + 5 fF + INVx4 (bench dco's load)
xidac {' '.join(c)} 0 itune vdd 0 idac
xdco osc_p osc_n {' '.join(b)} itune 0 dco
xd2s osc_p osc_n clk vdd 0 d2s
Cw_clk clk 0 {{1.0f*wire_scale*cap_scale}}
Cl_link clk 0 {{5f*wire_scale*cap_scale}}
xl 0 vdd clk clk_b INVx4_ASAP7_75t_R
* the wire on the INVx4's output (the net to the link's next stage)
Cw_clkb clk_b 0 {{{link_out_f:.3g}*wire_scale*cap_scale}}
{BALANCED_IC}
* the idac's filtered mirror gate and the diode node that feeds it at their operating point (the
* filter holds pg for microseconds; the two differ by the gates' leakage through Rf, some 15 uV), and the
* supply node at the supply, so that the filter capacitor starts with its operating-point charge
.ic v(xidac.pg)={pg_v:.6f} v(xidac.pbias)={pg_v:.6f} v({vdd_node})={vdd_v:.6f}
"""


def idac_gate_bias(corner, *, name="idacbias"):
    """Operating point (V) of the idac's filtered mirror gate pg at this corner: the idac alone, its
    code bits low, iout into a DC source at 0.40 V (pg is set by the reference branch alone: the
    legs' gates draw no DC current but leakage). One .op, a fraction of a CPU-second."""
    nb = design.DAC_BITS
    codes = " ".join(f"c{k}" for k in reversed(range(nb)))
    deck = corner.top("model bench: the idac's filtered gate bias", parents=()) + f"""
Vdd vdd 0 {{vdd}}
""" + "\n".join(f"vc{k} c{k} 0 dc 0" for k in reversed(range(nb))) + f"""
xidac {codes} 0 iout vdd 0 idac
vho iout 0 dc 0.40
.control
op
print v(xidac.pg)
.endc
.end
"""
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = spice.run(f"{name}.sp", folder, f"{name}.log")
    import re
    vals = re.findall(r"^\s*v\(xidac\.pg\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(vals) != 1:
        raise RuntimeError(f"{name}: found {len(vals)} printed values of v(xidac.pg), expected 1")
    pg = float(vals[0])
    if not 0.05 < pg < float(corner.vdd):
        raise RuntimeError(f"{name}: pg = {pg!r} V is not a mirror gate bias at vdd {corner.vdd}")
    return pg

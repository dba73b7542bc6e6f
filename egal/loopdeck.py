"""The closed-loop transistor deck of bench loop: its writer, its reader and the per-cycle analysis.

The deck (closed_loop_deck) holds egal_analog as transistors and the logic (egal_ctrl inside the
simulation wrapper benches/egal_cosim.sv) through ngspice's d_cosim running Icarus. Between the two
halves every signal passes through a kit cell with real edges:

  logic outputs:  d_cosim (its outputs switch design.LOGIC_OUT_DELAY_S after the clk_ref edge at its pin,
                  the logic's output delay as its flow constrains it: every output is the Q of a flop;
                  d_cosim delays its reset values at time 0 as much, so every bit is low until then)
                  -> dac_bridge (20 ps edges) -> BUFx2_ASAP7_75t_R -> the net, for every output
                  that reaches egal_analog (band, dac and trim): it drives the port, and egal_analog
                  carries the stated 2.0 fF logic-to-analog wire load on it. The outputs that reach no
                  analog block are observed at the bridge's output node (o_NAME) with no kit cell and no
                  load: the status bits and the gear, which go to the register block and the SoC's
                  logic. They are not nets of the analog half, and each kit cell costs device
                  evaluations in every time step of the run (docs/notes/loop-cost.md).
  tied outputs:   an output to egal_analog that the bench names in `tied` (closed_loop_deck) drives no kit
                  BUFx2: a kit tie cell (TIEHIx1_ASAP7_75t_R or TIELOx1_ASAP7_75t_R) gives the port the
                  level the logic holds on it, and the logic's bit is observed at o_NAME like a status
                  bit. The bench names only bits that the logic holds at one level from its first output
                  on (egal.loopbench.tied_outputs), and check_tied fails the run if the logic's bit leaves
                  that level at any saved point from then on (read every reference cycle too). With the
                  bit at one level, the BUFx2 is a static driver: its output holds the rail through its
                  on output devices, as the tie cell's holds it through its one, and the port carries the
                  same 2.0 fF of egal_analog's wire; what differs is the source impedance of that static
                  level (the tie cell's one two-fin device against the BUFx2's two three-fin devices),
                  seen only through what the analog side couples into the net, and the first
                  LOGIC_OUT_DELAY_S of the run, before the logic's first output reaches the pin (the
                  bridge holds every bit low until then; the tie cell gives its level from time 0, and
                  the open-loop placement run does the same, egal.loopbench.LoopBench.open_deck).
  logic inputs:   the analog net (duty_hi, fb, early, clk_ref) -> BUFx2_ASAP7_75t_R -> adc_bridge (one
                  threshold at vdd/2) -> d_cosim.

Every net of the interface carries the stated 0.15 fF of a local net (LOCAL_WIRE_F): the output of each
kit input cell (into the logic) and the logic's output into each kit output cell; the link INVx4's output,
the net to the link's next block, carries the stated 1.0 fF of a net that joins two blocks (LINK_OUT_F).
The reference comes from a pulse source through 100 ohm with 25 ps 20-80% edges. clk_out drives the
link: 5 fF of wire and a kit INVx4_ASAP7_75t_R. The analog half has its own supply source Vdda (its
current is the power figure); the kit cells of the interface and the link load have Vddl at the same
voltage. Only the vectors that the analysis reads are saved (.save), so the run does not hold every node.

The reader (read_record) takes the wrdata file back; per_cycle() turns it into one row a reference
cycle: the time of the reference edge at the detector, the phase error at the detector's pins
(t_fb - t_ref at vdd/2 of the rising edges of egal_analog's clk_ref and fb: positive = the feedback
lags), and the DAC code and gear read half a reference period after that edge. figures() gives the
bench's figures from that record. Units: seconds, volts, amperes, watts unless a name says otherwise.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design, measure, power, spice

__all__ = [
    "Port",
    "Wrapper",
    "WRAPPER",
    "REF_RISE_S",
    "LOCAL_WIRE_F",
    "LINK_OUT_F",
    "closed_loop_deck",
    "record_vectors",
    "supply_vectors",
    "read_record",
    "CycleRecord",
    "per_cycle",
    "Figures",
    "figures",
    "write_cycles_csv",
    "place_delay",
    "history_codes",
    "history_frequencies",
    "model_points",
    "check_cosim_log",
    "TIE_CELLS",
    "tie_lines",
    "check_tied",
]

REF_RISE_S = 25e-12 / 0.6       # 0-100% ramp of a linear edge that takes 25 ps from 20% to 80%
REF_SOURCE_OHM = 100.0          # the reference's source impedance (page of blocks and ports)
LOGIC_WIRE_F = 2.0e-15          # stated wire load of a net between the logic and an analog block
LINK_WIRE_F = 5.0e-15           # stated wire of clk_out to the link
LOCAL_WIRE_F = 0.15e-15         # stated wire load of a local net: here the nets of the interface that join a
                                # kit cell to the logic (a kit input cell's output, the logic's output into
                                # its kit cell) (docs/notes/loop-interface-loads.md)
LINK_OUT_F = 1.0e-15            # wire load of the link INVx4's output: the net from the link's input cell to
                                # the link's next block, 1.0 fF as the specification states for a net that joins
                                # two blocks. With a local net's 0.15 fF that output was so light (the kit cell's
                                # extracted drains have no junction area) that at the fast corner, at a 4 ps step,
                                # Newton's iterates on the cell, which no device limiting bounds, ran to tens of
                                # volts and beyond until the devices' currents overflowed to NaN: the "timestep
                                # too small" of bench loop's fast corner (scratch runs of 2026-12-21 with a
                                # checking build of the device model, docs/notes/loop-fast-step.md)


TIE_CELLS = {1: ("TIEHIx1_ASAP7_75t_R", "H"), 0: ("TIELOx1_ASAP7_75t_R", "L")}   # level: (kit cell, its pin)
BRIDGE_EDGE_S = 20e-12          # the dac_bridge's output edges (t_rise, t_fall)


@dataclass(frozen=True)
class Port:
    """One bit of the wrapper's port. name: the net in the deck (an egal_analog port name where the bit
    reaches the analog half); to_analog: True where the bit is a pin of egal_analog."""

    name: str
    to_analog: bool = True


@dataclass(frozen=True)
class Wrapper:
    """The d_cosim wrapper's vectors, each most significant bit first (d_cosim matches a bracket
    list to the port bits from the most significant bit down)."""

    inputs: tuple
    outputs: tuple


def _bus(prefix, width, to_analog=True):
    return tuple(Port(f"{prefix}{k}", to_analog) for k in reversed(range(width)))


# benches/egal_cosim.sv: din = {duty_hi, fb, early, clk_ref};
# dout = {bias_fast, gear[1:0], dcc_done, cal_fail, lol, lock, trim[TRIM_BITS-1:0], band[3:0], dac[DAC_BITS-1:0]}
# (27 bits at DAC_BITS = 10, TRIM_BITS = 6)
WRAPPER = Wrapper(
    inputs=(
        Port("duty_hi"),
        Port("fb"),
        Port("early"),
        Port("clk_ref"),
    ),
    outputs=(Port("bias_fast", False), Port("gear1", False), Port("gear0", False), Port("dcc_done", False), Port("cal_fail", False),
             Port("lol", False), Port("lock", False))
    + _bus("trim", design.TRIM_BITS)
    + _bus("band", design.BAND_BITS)
    + _bus("dac", design.DAC_BITS),
)


def _spice_path(p):
    p = Path(p)
    if not p.is_file():
        raise ValueError(f"missing file {p}")
    return str(p.resolve())


def _tied_names(tied, wrapper=WRAPPER):
    """The names of the tied outputs (see closed_loop_deck's tied) in the wrapper's order, checked: each an
    output that reaches egal_analog, each level 0 or 1. Raises ValueError otherwise."""
    if tied is None:
        return []
    if not isinstance(tied, dict):
        raise ValueError(f"tied must be a dict of output name to level, got {tied!r}")
    analog = [p.name for p in wrapper.outputs if p.to_analog]
    bad = [n for n in tied if n not in analog]
    if bad:
        raise ValueError(f"tied names {bad} are not logic outputs that reach egal_analog")
    for n, v in tied.items():
        if isinstance(v, bool) or v not in (0, 1):
            raise ValueError(f"tied level of {n} must be 0 or 1, got {v!r}")
    return [n for n in analog if n in tied]


def tie_lines(tied, vdd, wrapper=WRAPPER):
    """The deck lines of the tied outputs (closed_loop_deck's tied): a kit tie cell on each port, on the
    interface's supply vddl, and an .ic that starts each port at its level (uic would start it at 0 V and
    leave the tie cell's one device to charge it: band3's switch gates reached 0.73 V at 0.5 ns at the fast
    corner, scratch run of 2026-12-21, docs/notes/loop-cost.md). The open-loop placement run writes the
    same lines (egal.loopbench.LoopBench.open_deck), so that its start is the closed loop's: the tie cells
    move the ring's start from uic against ideal sources."""
    names = _tied_names(tied, wrapper)
    if not names:
        return []
    vdd = float(vdd)
    if not 0.3 < vdd < 1.2:
        raise ValueError(f"vdd {vdd!r} V is not a supply of this kit")
    lines = [f"xt_{n} 0 vddl {n} {TIE_CELLS[int(tied[n])][0]}" for n in names]
    lines.append(".ic " + " ".join(f"v({n})={int(tied[n]) * vdd:.4f}" for n in names))
    return lines


def record_vectors(wrapper=WRAPPER, tied=None):
    """The vectors that the deck saves and writes, in the record's column order (time first): the tied
    outputs' logic bits (v(o_NAME), see closed_loop_deck) after the supply's current."""
    names = {p.name for p in wrapper.outputs}
    dac = [f"dac{k}" for k in reversed(range(design.DAC_BITS))]
    gears = [g for g in ("gear1", "gear0", "gear") if g in names]
    missing = [d for d in dac if d not in names]
    if missing or not gears:
        raise ValueError(f"wrapper outputs lack {missing or 'a gear bit'}")
    if any(d in (tied or {}) for d in dac):
        raise ValueError("a DAC bit cannot be tied: the record reads the code from egal_analog's pins")
    return (["time", "v(clk_ref)", "v(fb)"] + [f"v({d})" for d in dac] + [f"v(o_{g})" for g in gears]
            + ["i(vdda)"] + [f"v(o_{n})" for n in _tied_names(tied, wrapper)])


# The options of a transient deck with BSIM-CMG devices and XSPICE bridges or d_cosim. abstol=1e-10: at
# 1e-12 the OSDI devices stall Newton (docs/notes/loop-abstol.md). xtrtol=7: the XSPICE bridges and
# d_cosim would otherwise cut trtol to 1 for the whole circuit; the step is bounded by the deck's
# maximum step anyway (checked by halving, docs/notes/loop-cost.md).
DECK_OPTIONS = "method=trap reltol=1e-3 abstol=1e-10 vntol=1e-6 xtrtol=7"


def wrapper_arg(vvp, folder):
    """The compiled wrapper as d_cosim's sim_args must name it: its path relative to the run's folder
    (ngspice runs there), so that the checkout's own path, which may hold capitals, never reaches the
    deck. ngspice lowercases a deck's text, sim_args included, and a path with a capital letter would not
    be found: the run would go on with no logic (docs/notes/loop-cosim-path-case.md). Raises ValueError
    when vvp lies outside folder or its path inside folder holds capitals."""
    if vvp is None or folder is None or str(vvp) == "" or str(folder) == "":
        raise ValueError("wrapper_arg: vvp and folder are both needed")
    vvp, folder = Path(vvp), Path(folder)
    try:
        rel = vvp.resolve().relative_to(folder.resolve())
    except ValueError:
        raise ValueError(f"the wrapper {vvp} is not inside the run folder {folder}") from None
    if str(rel) != str(rel).lower():
        raise ValueError(f"the wrapper's path {rel} in the run folder holds capitals, which ngspice lowercases")
    return str(rel)


def cosim_sim_args(vvp, plusargs):
    """d_cosim's sim_args for the wrapper vvp (a path as the deck names it: wrapper_arg) and its
    plusargs (a list of strings, name=value or name): '"vvp" "+name=value" ...'. Raises ValueError on
    a path with capitals (ngspice lowercases the deck) and on a plusarg that the deck cannot carry."""
    if str(vvp) != str(vvp).lower():
        # ngspice lowercases the deck, sim_args included: vvp would not find the file, and the run
        # would go on with no logic (docs/notes/loop-cosim-path-case.md)
        raise ValueError(f"the wrapper's path {vvp} holds capitals, which ngspice lowercases")
    if isinstance(plusargs, (str, dict)):
        raise ValueError("plusargs must be a list of strings (name=value or name)")
    for a in plusargs:
        if not isinstance(a, str) or not a or a.startswith("+") or any(c in a for c in ' "[]'):
            raise ValueError(f"bad plusarg {a!r}")
        if "=" in a and not a.split("=", 1)[1].lstrip("-").isdigit():
            # ngspice reads "=word" inside sim_args as a parameter reference and stops
            raise ValueError(f"plusarg {a!r}: a value after '=' must be a whole number in an ngspice deck")
    return " ".join(f'"{a}"' for a in [str(vvp)] + [f"+{a}" for a in plusargs])


def closed_loop_deck(*, title, header, netlist, parents, vvp, plusargs, vdd, ref_delay_s, tstop_s,
                     tstep_s, record, pg_v, wrapper=WRAPPER, div_ic=True, klu=True, control=True,
                     logic_out_s=design.LOGIC_OUT_DELAY_S, split_parent=None, tied=None):
    """Text of the closed-loop deck (see the module's docstring).

    header, netlist: the sign-off command's corner header and cell netlist; parents: the parent netlists
    (dco, div16, egal_analog), .include'd in order; vvp: the compiled wrapper as the deck names it, a
    path relative to the run's folder (wrapper_arg), never the checkout's own path; plusargs: list of the
    wrapper's settings (+name=value); vdd: the corner's supply (V, for the bridges' levels);
    ref_delay_s: delay of the reference source's first edge; tstop_s, tstep_s: stop time and maximum
    step of the transient (trap); record: the wrdata file name written in the run's folder;
    div_ic: start the divider's stages high (the state the open-loop tuning run starts from);
    klu: use the KLU solver (never for .noise; this deck has none); pg_v: the operating point (V) of
    the idac's filtered mirror gate (egal.oscfixture.idac_gate_bias), where the uic start puts it: its
    filter holds it for tens of microseconds, and a uic start would leave its capacitor empty.
    control: end the deck with the .control section that runs the transient and writes the record;
    False: no .control section (egal.spice.run_staged sends those commands, halting the run on the way).
    logic_out_s: d_cosim's output delay, the logic's from the clk_ref edge at its pin to its outputs
    (design.LOGIC_OUT_DELAY_S; every output bit switches that long after the edge).
    split_parent: None, or the path of egal_analog's netlist (one of parents): the deck then instantiates
    egal_analog's split-supply copy (egal.power.split_supply: every block's supply through a 0 V source,
    a measurement fixture) and saves each block's supply current too (supply_vectors).
    tied: None, or a dict {output name: level 0 or 1} of logic outputs to egal_analog whose port a kit tie
    cell (TIE_CELLS) drives in place of the kit BUFx2; the logic's bit goes to o_NAME, saved (record_vectors)
    for check_tied. The deck's netlists must define the tie cells (parents).
    """
    pg_v = float(pg_v)
    if not 0.05 < pg_v < 1.0:
        raise ValueError(f"pg_v {pg_v!r} V is not a mirror gate bias")
    vdd = float(vdd)
    if not 0.3 < vdd < 1.2:
        raise ValueError(f"vdd {vdd!r} V is not a supply of this kit")
    if not (tstep_s > 0 and tstop_s > 10 * tstep_s and ref_delay_s >= 0):
        raise ValueError(f"bad times: tstep {tstep_s!r}, tstop {tstop_s!r}, reference delay {ref_delay_s!r}")
    logic_out_s = float(logic_out_s)
    if not 1e-12 <= logic_out_s < design.T_REF / 2:
        raise ValueError(f"logic_out_s {logic_out_s!r} s: the logic's output delay must lie in 1 ps .. T_REF / 2")
    if not record or Path(record).name != record:
        raise ValueError(f"record must be a plain file name, got {record!r}")
    tied_names = _tied_names(tied, wrapper)
    t_ref = design.T_REF
    tr = REF_RISE_S
    pw = t_ref / 2 - tr
    lines = [f"* {title}", f".include {_spice_path(header)}", f".include {_spice_path(netlist)}"]
    lines += [f".include {_spice_path(p)}" for p in parents]
    opts = DECK_OPTIONS
    if klu:
        opts += " klu"
    lines.append(f".options {opts}")
    band = " ".join(f"band{k}" for k in reversed(range(design.BAND_BITS)))
    dac = " ".join(f"dac{k}" for k in reversed(range(design.DAC_BITS)))
    trim = " ".join(f"trim{k}" for k in reversed(range(design.TRIM_BITS)))
    top_suffix = ""
    if split_parent is not None:
        lines += ["* egal_analog with every block's supply through a 0 V source (egal.power, a measurement fixture)",
                  power.split_supply(Path(split_parent).read_text()).rstrip()]
        top_suffix = "_pw"
    lines += [
        "* The reference: a pulse through 100 ohm with 25 ps 20-80% edges (a real source impedance and edge).",
        f"Vref refsrc 0 pulse(0 {{vdd}} {ref_delay_s:.6e} {tr:.4e} {tr:.4e} {pw:.6e} {t_ref:.6e})",
        f"Rref refsrc ref {REF_SOURCE_OHM:g}",
        "* The analog half from its own source (its current is the power figure); the interface's kit",
        "* cells and the link load from Vddl at the same voltage.",
        "Vdda vdda 0 {vdd}",
        "Vddl vddl 0 {vdd}",
        "* bias_fast (the idac's fast-start switch) at 0: the switch off, its state after the start-up (the",
        "* logic's own bias_fast is observed at its bridge output o_bias_fast)",
        f"xana ref clk_out {band} {dac} {trim} 0 early fb clk_ref duty_hi vdda 0 egal_analog{top_suffix}",
        "* clk_out drives the link: 5 fF of wire and a kit INVx4, whose output carries the 1.0 fF of the net",
        "* to the link's next block (a net that joins two blocks; egal.loopdeck.LINK_OUT_F)",
        f"Clink clk_out 0 {{{LINK_WIRE_F:.3g}*wire_scale*cap_scale}}",
        "xlink 0 vddl clk_out clk_link INVx4_ASAP7_75t_R",
        f"Cw_link clk_link 0 {{{LINK_OUT_F:.3g}*wire_scale*cap_scale}}",
        "* Logic inputs, each taken from a kit cell; each cell's output is a local net into the logic.",
    ]
    digital_in = []
    for p in wrapper.inputs:
        lines.append(f"xi_{p.name} 0 vddl {p.name} i_{p.name} BUFx2_ASAP7_75t_R")
        lines.append(f"Cw_i_{p.name} i_{p.name} 0 {{{LOCAL_WIRE_F:.3g}*wire_scale*cap_scale}}")
        digital_in.append(p.name)
    ain = " ".join(f"i_{n}" for n in digital_in)
    din = " ".join(f"d_{n}" for n in digital_in)
    dout = " ".join(f"q_{p.name}" for p in wrapper.outputs)
    # an output that reaches egal_analog leaves the bridge on l_NAME for its kit BUFx2; the others, and the
    # tied outputs, are observed on the bridge's output o_NAME
    lout = " ".join(f"l_{p.name}" if p.to_analog and p.name not in tied_names else f"o_{p.name}"
                    for p in wrapper.outputs)
    sim_args = cosim_sim_args(vvp, plusargs)
    half = 0.5 * vdd
    lines += [
        f"aadc [{ain}] [{din}] adc_in",
        "* one threshold (in_low = in_high) so that no input passes through UNKNOWN",
        f".model adc_in adc_bridge in_low={half:.4f} in_high={half:.4f} rise_delay=1e-12 fall_delay=1e-12",
        f"acosim [{din}] [{dout}] null egal_logic",
        "* delay: the logic's output delay from the clk_ref edge at its pin (its flow's bound on band and dac;",
        "* every output is a flop's Q); d_cosim's default would be 1 ns (docs/notes/cosim-output-delay.md)",
        f'.model egal_logic d_cosim simulation="ivlng" delay={logic_out_s:.4e} sim_args=[{sim_args}]',
        f"adac [{dout}] [{lout}] dac_out",
        f".model dac_out dac_bridge out_low=0 out_high={vdd:.4f} out_undef={half:.4f} input_load=1e-15 "
        "t_rise=20e-12 t_fall=20e-12",
        "* Logic outputs to egal_analog, each through a kit BUFx2 with real edges into its port (which",
        "* carries the 2.0 fF logic-to-analog wire). The status bits and the gear reach no analog block:",
        "* they are observed at their bridge outputs o_NAME.",
    ]
    for p in wrapper.outputs:
        if p.to_analog and p.name not in tied_names:
            lines.append(f"xo_{p.name} 0 vddl l_{p.name} {p.name} BUFx2_ASAP7_75t_R")
            lines.append(f"Cw_l_{p.name} l_{p.name} 0 {{{LOCAL_WIRE_F:.3g}*wire_scale*cap_scale}}")
    if tied_names:
        lines += [
            "* Logic outputs that the logic holds at one level from its first output on (the trim at its reset",
            "* value, the band bits that its default and the preset share): a kit tie cell gives the port that",
            "* level. A BUFx2 whose input never moves is a static driver too, holding the rail through its on",
            "* output devices; the port keeps egal_analog's 2.0 fF of wire. The differences: the source",
            "* impedance of the static level (one two-fin device against two three-fin ones), and the run's",
            "* first LOGIC_OUT_DELAY_S, before the logic's first output reaches the pin, when the bridge holds",
            "* every bit low and the tie cell already gives its level (the open-loop placement run does the",
            "* same). The logic's bit is observed at o_NAME, and the bench fails the run if it leaves the",
            "* tied level at any saved point after that (egal.loopdeck.check_tied).",
        ]
        lines += tie_lines(tied, vdd, wrapper)
    if div_ic:
        lines.append(".ic " + " ".join(f"v(xana.xdiv.q{k})={vdd:.4f}" for k in range(1, 5)))
    # and the analog supply node at vdd: uic takes every node without an .ic at 0 V, so the filter
    # capacitor between pg and vdda would start charged to pg_v and lift pg above the supply
    # (pbias, the diode node that feeds pg through the filter's resistor, with it: they differ by the
    # gates' leakage through it, some 40 uV)
    if split_parent is None:
        lines.append(f".ic v(xana.xidac.pg)={pg_v:.6f} v(xana.xidac.pbias)={pg_v:.6f} v(vdda)={vdd:.6f}")
    else:
        # the blocks' own supply nodes behind their 0 V sources take the supply's place (an .ic on the source's
        # node itself, joined to the 0 V sources, stops ngspice with KLU: "doAnalyses: out of memory")
        supplies = " ".join(f"v(xana.vdd_{n.lower()})={vdd:.6f}"
                            for n in power.supply_instances(Path(split_parent).read_text()))
        lines.append(f".ic v(xana.xidac.pg)={pg_v:.6f} v(xana.xidac.pbias)={pg_v:.6f} {supplies}")
    vecs = record_vectors(wrapper, tied)[1:] + (supply_vectors(split_parent) if split_parent is not None else [])
    lines.append(f".save {' '.join(vecs)}")
    if not control:
        return "\n".join(lines + [".end"]) + "\n"
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"tran {tstep_s:.4e} {tstop_s:.6e} uic",
        "rusage all",
        f"wrdata {record} {' '.join(vecs)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def supply_vectors(split_parent):
    """The supply currents of egal_analog's blocks in a deck with split_parent (closed_loop_deck): one
    vector i(v.xana.vp_INSTANCE) for every block on its supply, in egal_analog's order."""
    return [f"i(v.xana.vp_{n.lower()})" for n in power.supply_instances(Path(split_parent).read_text())]


def read_record(path, wrapper=WRAPPER, tied=None):
    """The closed-loop record (wrdata) as a dict of arrays, repeated breakpoint times dropped.
    Raises on a missing file or vector (spice.read_wrdata)."""
    return spice.drop_repeated_times(spice.read_wrdata(path, record_vectors(wrapper, tied)))


def check_tied(data, vdd, tied, t_from, t_ref=design.T_REF):
    """The logic's tied outputs (closed_loop_deck's tied) against their tied levels. data: the run's vectors
    ("time", "v(clk_ref)" and "v(o_NAME)" of every tied bit); vdd: the threshold is vdd/2; t_from (s): when
    the logic's first output has reached the bridge's output (its output delay and the bridge's edge: the
    bridge holds every bit low before it). Each bit is read half a reference period after every rising
    edge of clk_ref after t_from (as per_cycle reads the code) and at every saved point from t_from on.
    Returns {name: the per-cycle levels (an int array)}. Raises RuntimeError, naming the bit, the time
    and the level, when a bit lies on the other side of vdd/2 from its tied level anywhere from t_from
    on (the run does not stand for the logic then), and ValueError on a missing vector, a record that
    ends before t_from, fewer than 2 reference edges after it, or a non-finite sample."""
    names = _tied_names(tied)
    if not names:
        raise ValueError("check_tied: no tied outputs")
    vdd, t_from = float(vdd), float(t_from)
    if not vdd > 0 or not np.isfinite(t_from):
        raise ValueError(f"check_tied: bad vdd {vdd!r} or t_from {t_from!r}")
    for name in ["time", "v(clk_ref)"] + [f"v(o_{n})" for n in names]:
        if name not in data:
            raise ValueError(f"record has no vector {name}")
    t = np.asarray(data["time"], dtype=float)
    if t.size < 2 or not np.all(np.isfinite(t)) or t[-1] <= t_from:
        raise ValueError(f"check_tied: the record ends before {t_from * 1e9:.3f} ns or is garbled")
    ref = measure.edge_times(t, data["v(clk_ref)"], vdd / 2, "rise")
    ref = ref[ref > t_from]
    if ref.size < 2:
        raise ValueError(f"check_tied: {ref.size} reference edges after {t_from * 1e9:.3f} ns")
    ts = np.minimum(ref + t_ref / 2, t[-1])
    keep = t >= t_from
    levels = {}
    for n in names:
        v = np.asarray(data[f"v(o_{n})"], dtype=float)
        if v.size != t.size or not np.all(np.isfinite(v)):
            raise ValueError(f"check_tied: the vector v(o_{n}) is garbled")
        want = int(tied[n])
        wrong = np.flatnonzero(keep & ((v > vdd / 2) != bool(want)))
        if wrong.size:
            k = int(wrong[0])
            raise RuntimeError(f"the logic moved its tied output {n} away from {want}: {v[k]:.3f} V at "
                               f"{t[k] * 1e9:.3f} ns ({wrong.size} saved points from {t_from * 1e9:.3f} ns on); "
                               "the tie cell no longer stands for it")
        levels[n] = (np.interp(ts, t, v) > vdd / 2).astype(int)
        if np.any(levels[n] != want):
            k = int(np.flatnonzero(levels[n] != want)[0])
            raise RuntimeError(f"the logic moved its tied output {n} away from {want} in the cycle of the "
                               f"reference edge at {ref[k] * 1e9:.3f} ns; the tie cell no longer stands for it")
    return levels


@dataclass
class CycleRecord:
    """One row a reference cycle: t (s, the reference edge at the detector), err (s, t_fb - t_ref),
    code (DAC code), gear (the logic's gear), all read half a reference period after the edge."""

    t: np.ndarray
    err: np.ndarray
    code: np.ndarray
    gear: np.ndarray


def per_cycle(data, vdd, t_first=0.0, t_ref=design.T_REF):
    """Per-cycle record from the run's vectors (see CycleRecord).

    data: dict with "time", "v(clk_ref)", "v(fb)", "v(dacK)" for every DAC bit and the gear bits
    ("v(o_gear1)", "v(o_gear0)"; or "v(o_gear)" for a one-bit gear); vdd: the threshold is vdd/2.
    Only reference edges after t_first count. Raises on a missing vector or fewer than 3 edges.
    """
    vdd = float(vdd)
    if not vdd > 0:
        raise ValueError(f"vdd must be > 0, got {vdd!r}")
    for name in ["time", "v(clk_ref)", "v(fb)"] + [f"v(dac{k})" for k in range(design.DAC_BITS)]:
        if name not in data:
            raise ValueError(f"record has no vector {name}")
    if "v(o_gear1)" in data and "v(o_gear0)" in data:
        gear_bits = ["v(o_gear1)", "v(o_gear0)"]
    elif "v(o_gear)" in data:
        gear_bits = ["v(o_gear)"]
    else:
        raise ValueError("record has no gear vector (v(o_gear1) and v(o_gear0))")
    t = np.asarray(data["time"], dtype=float)
    ref = measure.edge_times(t, data["v(clk_ref)"], vdd / 2, "rise")
    fb = measure.edge_times(t, data["v(fb)"], vdd / 2, "rise")
    ref = ref[ref > t_first]
    fb = fb[fb > t_first - t_ref / 2]
    if ref.size < 3 or fb.size < 3:
        raise ValueError(f"too few edges at the detector (reference {ref.size}, feedback {fb.size})")
    tr, err = measure.phase_error(ref, fb)
    ts = np.minimum(tr + t_ref / 2, t[-1])
    code = np.zeros(ts.size, dtype=int)
    for k in range(design.DAC_BITS):
        code += (np.interp(ts, t, data[f"v(dac{k})"]) > vdd / 2).astype(int) << k
    gear = np.zeros(ts.size, dtype=int)
    for name in gear_bits:
        gear = (gear << 1) | (np.interp(ts, t, data[name]) > vdd / 2).astype(int)
    return CycleRecord(tr, err, code, gear)


@dataclass
class Figures:
    """The bench's figures from one record: step_ps, phase_pp_ps, hold_cycles, gear_shifts; first (the
    index of the cycle whose decision the logic first acts on), settle_cycles (cycles from first until
    the error stays within 20% of the step from its final mean), final_ps (that mean)."""

    step_ps: float
    phase_pp_ps: float
    hold_cycles: int
    gear_shifts: int
    first: int
    settle_cycles: int
    final_ps: float


def figures(rec, preset_code, hold):
    """Figures of a CycleRecord (see Figures).

    The logic may show other codes before its presets (the register defaults, while the presets are
    written). The step is |err| at the cycle before the first cycle, after the code has shown
    preset_code, whose code differs from it (the edge whose decision moved the code first). The
    final mean and the peak-to-peak are taken over the last `hold` cycles; settled = from the cycle
    after the last one whose error lies more than 20% of the step from that mean; hold_cycles = the
    cycles of the record from there to its end. gear_shifts counts the changes of the gear from cycle
    to cycle after the first decision. Raises when the code never shows the preset, when the logic
    never moved it from there, when the record is shorter than hold + 2 cycles, or when the step is zero.
    """
    hold = int(hold)
    if hold < 2:
        raise ValueError(f"hold must be >= 2 cycles, got {hold}")
    err = np.asarray(rec.err, dtype=float)
    code = np.asarray(rec.code)
    gear = np.asarray(rec.gear)
    if not (err.size == code.size == gear.size):
        raise ValueError("record vectors differ in length")
    if err.size < hold + 2:
        raise ValueError(f"record holds {err.size} cycles, fewer than hold + 2 = {hold + 2}")
    shown = np.flatnonzero(code == int(preset_code))
    if shown.size == 0:
        raise ValueError(f"the DAC code never shows the preset {preset_code}")
    moved = np.flatnonzero((code != int(preset_code)) & (np.arange(code.size) > shown[0]))
    if moved.size == 0:
        raise ValueError("the DAC code never left its preset: the logic did not act")
    first = int(moved[0]) - 1
    step = abs(float(err[first]))
    if step == 0:
        raise ValueError("the phase error at the first decision is zero: no step")
    final = float(np.mean(err[-hold:]))
    outside = np.flatnonzero(np.abs(err - final) > 0.2 * step)
    settled_at = int(outside[-1]) + 1 if outside.size else 0
    return Figures(
        step_ps=step * 1e12,
        phase_pp_ps=float(np.ptp(err[-hold:])) * 1e12,
        hold_cycles=int(err.size - settled_at),
        gear_shifts=int(np.count_nonzero(np.diff(gear[first:]))),
        first=first,
        settle_cycles=max(settled_at - first, 0),
        final_ps=final * 1e12,
    )


def write_cycles_csv(path, rec, comment):
    """The per-cycle record as CSV (cycle, t_ns, phase_error_ps, dac_code, gear) after '# comment'."""
    with open(path, "w") as out:
        for c in str(comment).splitlines():
            out.write(f"# {c}\n")
        out.write("cycle,t_ns,phase_error_ps,dac_code,gear\n")
        for n in range(rec.t.size):
            out.write(f"{n},{rec.t[n] * 1e9:.5f},{rec.err[n] * 1e12:.3f},{rec.code[n]},{rec.gear[n]}\n")


def place_delay(e0_s, f0_hz, fp_hz, step_s, delay0_s, t_min_s):
    """Delay of the reference source that gives a phase error of step_s at the first decision.

    An open-loop run with the reference source starting at delay0_s, the ring at f0_hz until the logic's
    outputs switch to the presets (at times that follow the reference) and at fp_hz after, gave the error
    e0_s (t_fb - t_ref) at the reference edge of the first decision. Starting the reference d later moves
    the switches by d too: the ring runs d longer at f0 and the rest of its history moves by d, so the
    error becomes e0 - d * f0 / fp, modulo a feedback period N_DIV / fp. Returns the least source delay
    >= t_min_s that gives step_s. Raises on a non-positive frequency or a non-finite input.
    """
    vals = [e0_s, f0_hz, fp_hz, step_s, delay0_s, t_min_s]
    if any(v is None or not np.isfinite(float(v)) for v in vals):
        raise ValueError(f"place_delay: a missing or non-finite input in {vals!r}")
    if not (f0_hz > 0 and fp_hz > 0):
        raise ValueError(f"place_delay: frequencies must be > 0, got {f0_hz!r}, {fp_hz!r}")
    t_div = design.N_DIV / fp_hz
    base = (e0_s - step_s) * fp_hz / f0_hz
    per = t_div * fp_hz / f0_hz
    m = np.ceil((t_min_s - delay0_s - base) / per)
    return float(delay0_s + base + m * per)


def history_codes(preset_code, span, n_codes=1 << design.DAC_BITS):
    """The codes that the open-loop run of the model's tuning holds after the presets, in order: the
    preset plus span, the preset less span, the preset again (each kept within the codes)."""
    c, span = int(preset_code), int(span)
    if not 0 <= c < n_codes or span <= 0:
        raise ValueError(f"history_codes: preset {preset_code!r} or span {span!r} out of range")
    return [min(c + span, n_codes - 1), max(c - span, 0), c]


def history_frequencies(edges_s, starts_s, codes, hold_s, skip_s):
    """Frequency (Hz) of each hold of the model's tuning run: hold j starts at starts_s[j] with code
    codes[j] and lasts hold_s; its frequency is measured from the rising edges (edges_s) between
    starts_s[j] + skip_s and starts_s[j] + hold_s. Returns [(code, Hz)]. Raises when a window holds
    fewer than 3 edges or the holds overlap."""
    e = np.asarray(edges_s, dtype=float)
    if len(starts_s) != len(codes) or not len(codes):
        raise ValueError("history_frequencies: one start a code, at least one")
    if not 0 <= skip_s < hold_s:
        raise ValueError(f"history_frequencies: need 0 <= skip < hold, got {skip_s!r}, {hold_s!r}")
    st = np.asarray(starts_s, dtype=float)
    if np.any(np.diff(st) < hold_s * (1 - 1e-9)):
        raise ValueError("history_frequencies: the holds overlap")
    out = []
    for t0, c in zip(st, codes):
        w = e[(e > t0 + skip_s) & (e < t0 + hold_s)]
        if w.size < 3:
            raise ValueError(f"history_frequencies: {w.size} edges in the hold of code {c}")
        out.append((int(c), float(measure.frequency(w))))
    return out


def model_points(static_points, history, preset_band):
    """The tuning points (band, code, Hz) that the phase-domain model of bench loop runs on: the preset
    band's from the open-loop run that follows the closed loop's start and then holds codes around the
    presets (history: [(code, Hz)], at least two codes), every other band's from static_points. The
    static points of the preset band are left out: measured from an all-zero start (uic), the legs of
    the idac that have never been on start with their source nodes discharged, and the frequency there
    is some 5 MHz below the one the loop sees at the same code (docs/notes/agree-settle.md)."""
    codes = [int(c) for c, _ in history]
    if len(set(codes)) < 2 or len(set(codes)) != len(codes):
        raise ValueError(f"model_points: the history needs two or more distinct codes, got {codes}")
    out = [(int(b), int(c), float(f)) for b, c, f in static_points if int(b) != int(preset_band)]
    out += [(int(preset_band), int(c), float(f)) for c, f in history]
    return out


def check_cosim_log(text, start="egal_cosim: mode="):
    """Raise unless a closed-loop log shows the logic running: the wrapper's start line (start: the
    text it begins with; "egal_cosim: mode=" for the logic's wrapper) and none of d_cosim's signs of a
    wrapper that did not load (vvp's "Unable to open input file", "mismatched XSPICE/co-simulator" port
    counts). ngspice goes on in those cases with the logic's outputs held, and its exit code and its
    own error words do not show it."""
    if text is None:
        raise ValueError("log text: missing")
    bad = [ln.strip() for ln in text.splitlines()
           if "Unable to open input file" in ln or "mismatched XSPICE/co-simulator" in ln]
    if bad:
        raise RuntimeError("the logic did not run in d_cosim: " + "; ".join(bad[:3]))
    if start not in text:
        raise RuntimeError(f"the log has no start line of the co-simulated wrapper ({start})")

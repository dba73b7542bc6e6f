"""Power by block: a copy of a parent subcircuit whose blocks each draw their supply through a 0 V source.

split_supply() reads a parent netlist (egal_analog) and returns the text of a copy, NAME_pw, with the same
ports, in which every instance that takes the parent's supply node gets its own supply net, fed from the
parent's supply through a 0 V source Vp_INSTANCE: a measurement fixture of the bench, not part of any block
(the blocks and blocks/egal_analog.sp stay as they are). A bench instantiates the copy in place of the
parent, saves i(v.X.vp_INSTANCE) for its instance X, and gets each block's supply current; their sum is the
parent's own supply current. A block without a supply port (the dco, fed through the idac's output) draws
its power inside the block that feeds it.
"""

import re

__all__ = ["split_supply", "supply_instances", "block_power"]


def _lines(text):
    out = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and out:
            out[-1] = out[-1] + " " + raw.lstrip()[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def _subckt(text, name):
    """(header tokens, body lines) of subcircuit name in text; raises ValueError when it is missing."""
    lines, cur, found = _lines(text), None, None
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            toks = line.split()
            cur = (toks, []) if len(toks) > 1 and toks[1].lower() == name.lower() else None
        elif low.startswith(".ends"):
            if cur is not None:
                found = cur
            cur = None
        elif cur is not None:
            cur[1].append(line)
    if found is None:
        raise ValueError(f"split_supply: no subcircuit {name} in the text")
    return found


def supply_instances(text, name="egal_analog", supply="vdd"):
    """The instances of subcircuit name that take its supply node, in order (names as written)."""
    head, body = _subckt(text, name)
    if supply not in head[2:]:
        raise ValueError(f"split_supply: {name} has no port {supply}")
    out = []
    for line in body:
        toks = line.split()
        if toks and toks[0][0] in "Xx" and supply in toks[1:-1]:
            out.append(toks[0])
    if not out:
        raise ValueError(f"split_supply: no instance of {name} takes {supply}")
    return out


def split_supply(text, name="egal_analog", supply="vdd"):
    """The text of NAME_pw (module docstring). Raises ValueError when the subcircuit, its supply port or
    an instance on that supply is missing, or when the supply node reaches a device other than an
    instance (its current would not be split)."""
    head, body = _subckt(text, name)
    insts = set(supply_instances(text, name, supply))
    new = f"{head[1]}_pw"
    out = [" ".join([head[0], new] + head[2:]),
           f"* {new}: a copy of {head[1]} whose blocks each draw {supply} through a 0 V source (egal.power)"]
    for line in body:
        toks = line.split()
        if toks and toks[0] in insts:
            inst = toks[0]
            node = f"{supply}_{inst}"
            nodes = [node if t == supply else t for t in toks[1:-1]]
            out.append(f"Vp_{inst} {supply} {node} 0")
            out.append(" ".join([inst] + nodes + [toks[-1]]))
        elif toks and not toks[0].startswith("*") and supply in toks[1:]:
            raise ValueError(f"split_supply: {toks[0]} takes {supply} but is not an instance: its current would "
                             "not be split")
        else:
            out.append(line)
    out.append(f".ends {new}")
    return "\n".join(out) + "\n"


def block_power(currents, vdd):
    """Mean power (W) of each block from its 0 V source's mean current (A, the branch current of Vp_X,
    positive into the block): {instance: power}. Raises on a negative current below -1 nA (a block that
    feeds its supply) or a missing value."""
    out = {}
    for inst, i in currents.items():
        if i is None or not isinstance(i, (int, float)) or i != i:
            raise ValueError(f"block_power: no current for {inst}")
        if i < -1e-9:
            raise ValueError(f"block_power: {inst} draws {i!r} A, less than zero")
        out[inst] = float(i) * float(vdd)
    return out

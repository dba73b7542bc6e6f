"""Threshold mismatch for EGAL's benches: every transistor of a netlist gets its own delvtrand.

The specification states mismatch as a threshold offset: delvtrand of each transistor is drawn
N(0, sigma) with sigma = avt_mv_um / sqrt(nfin * 0.0705 um * L) mV (L in um; 0.0705 um is one fin's
2 * hfin + tfin; avt_mv_um is a corner parameter). ASAP7 has no mismatch models, so a bench draws the
offsets itself from fixed seeds.

A subcircuit instantiated several times must not share one offset: apply() gives every instance of a
subcircuit that holds a transistor (at any depth) its own copy of that subcircuit, named NAME__mmK, and
every transistor line in a copy (and at the top level) a `delvtrand={z * avt_mv_um * 1e-3 /
sqrt((NFIN) * 0.0705 * (L) * 1e6)}`, with z a standard normal drawn from numpy's default_rng(seed) in
the netlist's order (top-level lines first, each instance's subcircuit depth first). The expression
keeps the instance's own nfin and l (numbers or expressions, as written) and the corner's avt_mv_um, so
sigma follows the corner. Subcircuits without a transistor (a kit cell's parasitic networks) are left
shared. Transistors are the lines whose name starts with N (the BSIM-CMG devices through OSDI) and
that name an nmos_*/pmos_* model.

With the kit's BSIM-CMG cards a positive delvtrand lowers an NMOS's threshold (a scratch operating
point: 17 mV more current at 0.35 V of gate for +30 mV); the sign does not matter for a symmetric draw.

apply() returns the new text and the list of draws (Draw), which a bench can write out with its run.
"""

import math
import re
from dataclasses import dataclass

import numpy as np

__all__ = ["Draw", "sigma_mv", "apply", "split_top", "subckt_names", "subckt_of", "TOP_MARK"]

FIN_UM = 0.0705  # one fin's 2 * hfin + tfin, the specification's figure
TOP_MARK = "* ---- the top-level lines (egal.mismatch)"
_MODEL = re.compile(r"^[np]mos_\w+$", re.IGNORECASE)
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


@dataclass(frozen=True)
class Draw:
    """One transistor's draw: its instance path (x1.x2.NAME), nfin and l as written, z (a standard
    normal) and, where nfin and l are plain numbers, sigma in mV per unit avt_mv_um."""
    path: str
    nfin: str
    l: str
    z: float
    sigma_mv_per_avt: float | None


def sigma_mv(avt_mv_um, nfin, l_m):
    """The specification's sigma of delvtrand in mV: avt_mv_um / sqrt(nfin * 0.0705 um * L), L in m."""
    for name, v in (("avt_mv_um", avt_mv_um), ("nfin", nfin), ("l_m", l_m)):
        if v is None or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"sigma_mv: {name} must be a finite number, got {v!r}")
    if avt_mv_um < 0 or nfin <= 0 or l_m <= 0:
        raise ValueError(f"sigma_mv: avt_mv_um >= 0, nfin > 0 and l > 0 needed, got {avt_mv_um}, {nfin}, {l_m}")
    return avt_mv_um / math.sqrt(nfin * FIN_UM * l_m * 1e6)


def _number(s):
    """A SPICE number (20n, 2e-08, 3) as a float, or None for an expression."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", s.strip())
    if not m:
        return None
    v = float(m.group(1))
    suf = m.group(2).lower()
    if suf == "":
        return v
    if suf.startswith("meg"):
        return v * 1e6
    if suf[0] in _SUFFIX:
        return v * _SUFFIX[suf[0]]
    return None


def _join_lines(text):
    """Netlist lines with '+' continuations joined; each physical line's inline comment ('$' after a
    blank, or ';') is cut off before the join and put at the end of the joined line, as ngspice reads
    it; '*' comment lines and blank lines are kept as they are."""
    out, tails = [], []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.lstrip().startswith("*") or not line.strip():
            out.append(line)
            tails.append("")
            continue
        code, comment = _split_comment(line)
        if code.lstrip().startswith("+") and out and not out[-1].lstrip().startswith("*") and out[-1].strip():
            out[-1] = out[-1].rstrip() + " " + code.lstrip()[1:].strip()
            tails[-1] += comment
        else:
            out.append(code.rstrip())
            tails.append(comment)
    return [c + t for c, t in zip(out, tails)]


def _split_comment(line):
    """(code, inline comment): ngspice takes '$' (after a blank) and ';' as the start of a comment."""
    m = re.search(r"(\s\$|;)", line)
    if m:
        return line[:m.start()], line[m.start():]
    return line, ""


def _params(tokens):
    """The name=value pairs of a device line's tokens as a dict (names lowercased); braces kept."""
    out = {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            out[k.strip().lower()] = v.strip()
    return out


def _tokens(code):
    """Split a line's code at blanks, keeping {...} expressions whole and 'a = b' as 'a=b'."""
    code = re.sub(r"\s*=\s*", "=", code)
    toks, cur, depth = [], "", 0
    for ch in code:
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
        if ch.isspace() and depth == 0:
            if cur:
                toks.append(cur)
            cur = ""
        else:
            cur += ch
    if depth != 0:
        raise ValueError(f"unbalanced braces in netlist line: {code!r}")
    if cur:
        toks.append(cur)
    return toks


def _is_transistor(tokens):
    if not tokens or tokens[0][0] not in "Nn":
        return False
    return any(_MODEL.match(t) for t in tokens[1:] if "=" not in t)


def _parse(text):
    """{lowercased name: (header line, body lines)} of the .subckt definitions, and the other lines."""
    subs, top, cur = {}, [], None
    for line in _join_lines(text):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise ValueError(f"nested .subckt: {line.strip()!r} inside {cur[0]!r}")
            parts = line.split()
            if len(parts) < 2:
                raise ValueError(f"a .subckt line without a name: {line!r}")
            cur = (parts[1], line, [])
        elif low.startswith(".ends"):
            if cur is None:
                raise ValueError(f".ends without .subckt: {line!r}")
            name, header, body = cur
            if name.lower() in subs:
                raise ValueError(f"subcircuit {name} is defined twice")
            subs[name.lower()] = (header, body)
            cur = None
        elif cur is not None:
            cur[2].append(line)
        else:
            top.append(line)
    if cur is not None:
        raise ValueError(f"subcircuit {cur[0]} has no .ends")
    return subs, top


def subckt_names(text):
    """The names of the subcircuits that text defines (as written)."""
    subs, _ = _parse(text)
    return [h.split()[1] for h, _ in subs.values()]


def subckt_of(text, path):
    """The subcircuit that the instance at path (x1.x2..., from the top level) names in text: after
    apply(), the copy that holds that instance's own draws (e.g. "xana.xidac" -> "idac__mm7"). Raises
    ValueError when an instance of the path is not there."""
    subs, top = _parse(text)
    names = [p for p in str(path).split(".") if p]
    if not names:
        raise ValueError("subckt_of: an empty path")
    lines, found = top, None
    for i, inst in enumerate(names):
        found = None
        for line in lines:
            toks = _tokens(_split_comment(line)[0])
            if toks and toks[0].lower() == inst.lower() and toks[0][0] in "Xx":
                found = _instance_subckt(toks, subs)[0]
                break
        if found is None:
            raise ValueError(f"subckt_of: no instance {'.'.join(names[:i + 1])} in the netlist")
        lines = subs[found.lower()][1]
    return found


def _instance_subckt(tokens, subs):
    """The subcircuit an x line names: its last token that is not name=value."""
    plain = [t for t in tokens[1:] if "=" not in t]
    if not plain:
        raise ValueError(f"instance {tokens[0]} names no subcircuit")
    name = plain[-1]
    if name.lower() not in subs:
        raise ValueError(f"instance {tokens[0]} names subcircuit {name}, which is not defined")
    return name, plain


def apply(text, seed, top_text=None):
    """Give every transistor of a netlist its own delvtrand (module docstring).

    text: the netlist (subcircuit definitions, and top-level lines where top_text is None); top_text:
    the top-level lines (devices and instances of text's subcircuits), when they are kept apart. seed:
    a whole number. Returns (new text, [Draw]). The new text holds the copies and the shared
    subcircuits, then the top-level lines. Raises ValueError on a garbled netlist (unbalanced braces,
    a missing .ends, an instance of an undefined subcircuit, a transistor without nfin or l) and on
    a netlist with no transistor."""
    if text is None or not isinstance(seed, (int, np.integer)) or isinstance(seed, bool):
        raise ValueError("apply: netlist text and a whole-number seed are needed")
    subs, top = _parse(text)
    if top_text is not None:
        top = top + _join_lines(top_text)
    rng = np.random.default_rng(int(seed))
    has_dev = {}

    def holds_transistor(name, stack=()):
        key = name.lower()
        if key in has_dev:
            return has_dev[key]
        if key in stack:
            raise ValueError(f"subcircuit {name} instantiates itself")
        found = False
        for line in subs[key][1]:
            toks = _tokens(_split_comment(line)[0])
            if not toks or toks[0].startswith("*"):
                continue
            if _is_transistor(toks):
                found = True
            elif toks[0][0] in "Xx":
                found = holds_transistor(_instance_subckt(toks, subs)[0], stack + (key,)) or found
        has_dev[key] = found
        return found

    draws, copies, counter = [], [], [0]

    def device_line(line, toks, path):
        code, comment = _split_comment(line)
        p = _params(toks)
        if "delvtrand" in p:
            raise ValueError(f"transistor {path} already carries a delvtrand")
        if "nfin" not in p or "l" not in p:
            raise ValueError(f"transistor {path} has no nfin or no l: {line.strip()!r}")
        nfin, l = p["nfin"].strip("{}"), p["l"].strip("{}")
        z = float(rng.standard_normal())
        nf, lv = _number(nfin), _number(l)
        sig = sigma_mv(1.0, nf, lv) if nf is not None and lv is not None else None
        draws.append(Draw(path, nfin, l, z, sig))
        expr = f"delvtrand={{{z:.9f}*avt_mv_um*1e-3/sqrt(({nfin})*{FIN_UM}*({l})*1e6)}}"
        return f"{code.rstrip()} {expr}{comment}"

    def lines_of(body, prefix):
        out = []
        for line in body:
            toks = _tokens(_split_comment(line)[0])
            if not toks or toks[0].startswith("*") or toks[0].startswith("."):
                out.append(line)
            elif _is_transistor(toks):
                out.append(device_line(line, toks, prefix + toks[0]))
            elif toks[0][0] in "Xx":
                name, _ = _instance_subckt(toks, subs)
                if holds_transistor(name):
                    new = copy_of(name, prefix + toks[0] + ".")
                    code, comment = _split_comment(line)
                    parts = _tokens(code)
                    # the subcircuit's name is the last token that is not name=value
                    idx = max(i for i, t in enumerate(parts) if "=" not in t)
                    parts[idx] = new
                    out.append(" ".join(parts) + comment)
                else:
                    out.append(line)
            else:
                out.append(line)
        return out

    def copy_of(name, prefix):
        header, body = subs[name.lower()]
        counter[0] += 1
        new = f"{header.split()[1]}__mm{counter[0]}"
        hparts = header.split()
        hparts[1] = new
        lines = [" ".join(hparts)] + lines_of(body, prefix) + [f".ends {new}"]
        copies.append("\n".join(lines))
        return new

    new_top = lines_of(top, "")
    if not draws:
        raise ValueError("apply: the netlist holds no transistor")
    shared = [h + "\n" + "\n".join(b) + f"\n.ends {h.split()[1]}" for k, (h, b) in subs.items()
              if not has_dev.get(k, holds_transistor(h.split()[1]))]
    head = f"* threshold mismatch: seed {int(seed)}, {len(draws)} transistors, each its own offset (egal.mismatch)"
    return "\n".join([head] + shared + copies + [TOP_MARK] + new_top) + "\n", draws


def split_top(text):
    """(the subcircuits, the top-level lines) of apply()'s text, split at its TOP_MARK line."""
    if text is None or TOP_MARK not in text:
        raise ValueError("split_top: the text has no top-level mark (not apply()'s)")
    lib, top = text.split(TOP_MARK, 1)
    return lib, top.lstrip("\n")

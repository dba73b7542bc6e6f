"""Where a block measurement of EGAL runs, and the helpers that the measurements share.

Corner: the run folder (an existing directory), the corner's header ($SIGNOFF_HEADER: models,
temperature, corner parameters) and netlist ($SIGNOFF_NETLIST: the leaf blocks and the kit cells), the
supply vdd (V) and the project's root (the parent netlists of blocks/). cpu_children_s: the CPU seconds
(user + system) of this process's finished children, the ngspice runs. _bits: a code's bits, most
significant first; _ceil_ps: a time (s) rounded up to the picosecond, for a deck's stop time.

The block measurements for the phase-domain model (bench model) and bench loop, one module each:
  egal.oscfixture  the oscillator fixture (idac -> dco -> d2s -> the link's load) and the idac's
                   filtered gate bias (V)
  egal.ringisf     the ring's impulse sensitivity function (rad/C)
  egal.ringnoise   the ring's noise currents at bias points of the cycle (A^2/Hz, flicker in A^2)
  egal.dacnoise    the idac's output current (A) and its noise (A^2/Hz)
  egal.supply      the ring's frequency after a supply step (MHz per mV: above the DAC filter's
                   corner, at DC, the time constant between them)
  egal.bbpdoffset  the bbpd's decision offset (s)
  egal.dacstep     the DAC-to-ring settling after code steps (s) and the logic's delay (s)
Each function writes its own ngspice deck in the corner's folder, built from the header and netlist
and the parent netlists of blocks/, runs it through egal.spice.run (which fails on any error in the
log) and returns numbers. A failed run, a missing vector, an unparsed line or a result outside its
physical range raises (RuntimeError or ValueError): nothing returns 0 or a guess in place of a figure.
Every deck runs one ngspice thread (egal.spice.write_spiceinit) and is limited by count (stop time,
step, points), never by wall time. The oscillator's tuning sweep is egal.tuning.sweep, not here.
"""

import math
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

__all__ = ["Corner", "cpu_children_s"]

ROOT = Path(__file__).resolve().parents[1]


def cpu_children_s():
    """CPU seconds (user + system) used so far by this process's finished children (ngspice runs)."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


@dataclass(frozen=True)
class Corner:
    """Where and how to run: folder (existing run folder), header and netlist (the sign-off
    command's files), vdd (V), and the project's root (for blocks/*.sp)."""

    folder: Path
    header: Path
    netlist: Path
    vdd: float
    root: Path = ROOT

    def __post_init__(self):
        for name in ("folder", "header", "netlist"):
            if getattr(self, name) is None or str(getattr(self, name)) == "":
                raise ValueError(f"{name}: missing")
        if not Path(self.folder).is_dir():
            raise ValueError(f"folder {self.folder} is not an existing directory")
        for name in ("header", "netlist"):
            if not Path(getattr(self, name)).is_file():
                raise ValueError(f"{name} {getattr(self, name)} does not exist")
        v = float(self.vdd)
        if not (0.3 < v < 1.2):
            raise ValueError(f"vdd {self.vdd!r} V is not a plausible supply")

    def top(self, title, parents=("blocks/dco.sp",)):
        lines = [f"* {title}", f".include {Path(self.header).resolve()}",
                 f".include {Path(self.netlist).resolve()}"]
        for p in parents:
            path = Path(self.root) / p
            if not path.is_file():
                raise ValueError(f"missing parent netlist {path}")
            lines.append(f".include {path}")
        return "\n".join(lines) + "\n"


def _bits(value, width, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    if not 0 <= value < (1 << width):
        raise ValueError(f"{name} {value} outside 0..{(1 << width) - 1}")
    return [(int(value) >> k) & 1 for k in reversed(range(width))]


def _ceil_ps(t):
    return math.ceil(t * 1e12) * 1e-12

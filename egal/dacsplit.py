"""The coarse-fine split of the logic's tuning code: a stateful map from the 10-bit code K to the coarse-fine DAC's
codes (c, f) (blocks/idac_cf.sp), as the logic will hold it. It models logic that is not in the RTL yet: rtl/ and
egal/ctrl.py still drive the 10-bit code K alone.

The rule, at each K in the order the loop applies them (CoarseFine.step):

    f = K - 16 c
    while f > F_HI and c < 63:  c += 1, f -= 16
    while f < F_LO and c > 0:   c -= 1, f += 16

with the window F_LO = 8, F_HI = 55 (egal.dacbench.F_LO, F_HI). The first K after a reset (CoarseFine.reset) sets
c = clamp((K - 24) >> 4, 0, 63) instead, which puts f at 24 .. 39, the window's middle (K below 24: c = 0, f = K).
In the loop the first K is the logic's reset code 512 (c = 30, f = 32), what a coarse register reset to 30 holds.
If the rule leaves f outside 0 .. 63 it is clamped there (CoarseFine.clamps counts the times): for K in 0 .. 1023 it
cannot happen (c = 0 keeps f = K >= 0, and f > F_HI needs K - 16 c > 55, which c = 63 cannot give; the tests walk every
K from every reachable state).

Why: the loop tracks on the fine DAC, whose 63 cells are unary (a code adds one cell, monotonic whatever the
mismatch); the coarse DAC, binary and far less accurate at its carries (blocks/idac_cf.sp's header: a carry's step
may be wrong by tens of LSB), steps only where the fine code leaves the window, one coarse code with 16 fine codes the
other way. Within the window there is no coarse move, and a coarse move leaves f 16 codes inside the window's edge
(F_HI + 1 -> F_HI - 15, F_LO - 1 -> F_LO + 15), so a loop that dithers by a few codes there does not move the coarse
code back and forth (the hysteresis is the 16 codes). The current at a K therefore depends on the path that led there:
a coarse step is 16 LSB nominally (18 at the carries into legs 3, 4, 5), not exactly the 16 fine codes it replaces,
so the code where a coarse move happens steps by the coarse step less 15 fine cells, not by one LSB: on bench dac's
nominal netlists +1 LSB (+3 at those three carries), on its dice -6.4 to +17.3 LSB (egal.dice.split_steps;
tests/cases/dac_cf_*.csv of 2026-12-22 14:04 UTC). The split also reaches neither end of the DAC: the rule never moves
c above 61 (only a first K of 1016 or more sets 62), and K = 1023 reached from below is (61, 47), some 978 on the
table's code axis; K reads some 0.95 of its effective code (K = 512 from the reset is some 488), as the DAC's span,
some 1 085 LSB, is mapped onto the table's 1 023 codes.

CfSplit adds a die (egal.dacbench.CfDie) to the split: code(K) is the die's effective code at (c, f) on the tuning
table's code axis, mapped by its end points as egal.dice.effective_codes does,
c_eff = 1023 (I(c, f) - I(0, 0)) / (I(63, 63) - I(0, 0)); it is what egal.cycle.Plant(dac_split=...) reads. What the
mapping leaves out, as there: the die's gain and offset (the reference's and the base's mismatch), which move every
code of a band alike, as a corner does; and the table's own point at code 512 is the nominal binary DAC's.
"""

import numpy as np

from . import design
from .dacbench import CF_TOP_C, CF_TOP_F, F_HI, F_LO

__all__ = ["CoarseFine", "CfSplit", "cf_effective_table", "first_coarse", "F_LO", "F_HI", "C_TOP", "F_TOP", "K_TOP"]

C_TOP = CF_TOP_C                         # 63
F_TOP = CF_TOP_F                         # 63
K_TOP = (1 << design.DAC_BITS) - 1       # 1023
FINE_PER_COARSE = 16                     # the fine codes one coarse code stands for in K


def first_coarse(k):
    """The coarse code that the first K after a reset sets: clamp((K - 24) >> 4, 0, 63)."""
    return min(max((int(k) - 24) >> 4, 0), C_TOP)


class CoarseFine:
    """The split's state and rule (module docstring). step(K) -> (c, f); reset() forgets the state, so that the next
    K centres; moves counts the coarse moves after the first K (a recentring each), clamps the times f had to be
    clamped into 0 .. 63."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.c = None
        self.f = None
        self.moves = 0
        self.clamps = 0

    def step(self, k):
        if isinstance(k, bool) or int(k) != k or not 0 <= int(k) <= K_TOP:
            raise ValueError(f"CoarseFine: K must be a whole code 0..{K_TOP}, not {k!r}")
        k = int(k)
        if self.c is None:
            c = first_coarse(k)
        else:
            c = self.c
            f = k - FINE_PER_COARSE * c
            while f > F_HI and c < C_TOP:
                c += 1
                f -= FINE_PER_COARSE
            while f < F_LO and c > 0:
                c -= 1
                f += FINE_PER_COARSE
            if c != self.c:
                self.moves += 1
        f = k - FINE_PER_COARSE * c
        if not 0 <= f <= F_TOP:
            self.clamps += 1
            f = min(max(f, 0), F_TOP)
        self.c, self.f = c, f
        return c, f

    def state(self):
        """(c, f) now ((-1, -1) before the first K)."""
        return (-1, -1) if self.c is None else (self.c, self.f)


def cf_effective_table(die):
    """A die's effective code at every (c, f), a 64 x 64 array indexed [c, f]:
    1023 (I(c, f) - I(0, 0)) / (I(63, 63) - I(0, 0)) with I = die.current (egal.dacbench.CfDie)."""
    i = np.array([[die.current(c, f) for f in range(F_TOP + 1)] for c in range(C_TOP + 1)], dtype=float)
    if not np.all(np.isfinite(i)):
        raise ValueError("cf_effective_table: a current is not finite")
    span = i[C_TOP, F_TOP] - i[0, 0]
    if not span > 0:
        raise ValueError("cf_effective_table: the top code's current is not above (0, 0)'s")
    return K_TOP * (i - i[0, 0]) / span


class CfSplit:
    """The split on a die, the object egal.cycle.Plant(dac_split=...) takes: reset() at a run's start and at the
    logic's reset, code(K) the effective table code at the (c, f) that K moves the split to, state() the split's
    (c, f). table: a 64 x 64 array of effective codes indexed [c, f] (cf_effective_table), or None for the nominal
    straight line K_eff = 16 c + f scaled to the same end points, 1023 (16 c + f) / (16 * 63 + 63)."""

    def __init__(self, table=None):
        if table is None:
            c, f = np.meshgrid(np.arange(C_TOP + 1), np.arange(F_TOP + 1), indexing="ij")
            table = K_TOP * (FINE_PER_COARSE * c + f) / (FINE_PER_COARSE * C_TOP + F_TOP)
        t = np.array(table, dtype=float)
        if t.shape != (C_TOP + 1, F_TOP + 1) or not np.all(np.isfinite(t)):
            raise ValueError(f"CfSplit: the table must hold {C_TOP + 1} x {F_TOP + 1} finite effective codes, not "
                             f"an array of shape {t.shape}")
        t.setflags(write=False)
        self.table = t
        self.split = CoarseFine()

    def reset(self):
        self.split.reset()

    def code(self, k):
        c, f = self.split.step(k)
        return float(self.table[c, f])

    def state(self):
        return self.split.state()

    @property
    def moves(self):
        return self.split.moves

    @property
    def clamps(self):
        return self.split.clamps

"""EGAL measurement helpers.

egal.measure: waveform measurements (edges, frequency, phase error, ripple,
power, band overlap, settling), NumPy only.
egal.spice: running ngspice in batch mode, checking its log, and reading
`wrdata` files.
egal.design: the design constants (reference, division, bus widths).
egal.work: the work ledger of ngspice's counts and the CI's CPU gate in counted work
(docs/notes/ci-cpu-work-gate.md).
egal.meta (imported on its own): the metastability fit t_cq = t0 + tau ln(T0 / dt)
and the failure rates of a decision read directly or through a capture flop.

Every function raises ValueError on a missing, empty, non-finite, mismatched
or garbled input; egal.spice.run raises RuntimeError on a failed simulation.
"""

from . import design, measure, spice

__all__ = ["design", "measure", "spice"]

#!/usr/bin/env python3
"""Figures of bench dco from its swept points (used by benches/dco.py).

Bench dco sweeps every band at the codes in CODES through egal/tuning.py sweep(); this module checks
that the sweep is complete and turns it into the bench's figures:

    f_low_ghz = X      lowest frequency of the lowest band
    f_high_ghz = X     highest frequency of the highest band
    overlap_pct = X    least overlap of adjacent bands, bands ordered by frequency:
                       (top of the lower band - bottom of the upper band) / span of the lower band
    stalls = N         swept points where the ring did not oscillate

and writes the table dco_tuning.csv (band,code,freq_ghz,stalled; the Tuning CSV form of egal/tuning.py).

Every function raises PostError when a point of the 16 x 3 is missing, repeated, outside the sweep or
garbled (a negative or non-finite frequency, a stall with a frequency), or when fewer than two bands
have two oscillating points.
"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from egal import design, measure  # noqa: E402

BANDS = tuple(range(1 << design.BAND_BITS))
# code 0 and the top code are a band's bottom and top (the DAC is monotonic); the MSB alone, the worst
# major carry, is the middle point
CODES = (0, 1 << (design.DAC_BITS - 1), (1 << design.DAC_BITS) - 1)


class PostError(Exception):
    pass


def sweep_points():
    """The swept (band, code) points, band by band, codes increasing."""
    return [(b, c) for b in BANDS for c in CODES]


def points_from_sweep(results):
    """{(band, code): freq_hz} (0.0 for a stall) from a list of egal.tuning.Point; raises PostError."""
    if results is None:
        raise PostError("no sweep results")
    points = {}
    for p in results:
        try:
            band, code, freq, stalled = p.band, p.code, p.freq_hz, p.stalled
        except AttributeError:
            raise PostError(f"not a swept point: {p!r}") from None
        if (band, code) not in set(sweep_points()):
            raise PostError(f"point band {band} code {code} is outside the sweep")
        if (band, code) in points:
            raise PostError(f"point band {band} code {code} repeated")
        if not isinstance(freq, float) or not math.isfinite(freq) or freq < 0:
            raise PostError(f"point band {band} code {code}: bad frequency {freq!r}")
        if bool(stalled) != (freq == 0.0):
            raise PostError(f"point band {band} code {code}: stalled={stalled!r} with frequency {freq!r}")
        points[(band, code)] = freq
    missing = [bc for bc in sweep_points() if bc not in points]
    if missing:
        raise PostError(f"{len(missing)} points missing, first band {missing[0][0]} code {missing[0][1]}")
    return points


def figures(points):
    """Return (f_low_ghz, f_high_ghz, overlap_pct, stalls) from {(band, code): freq_hz}.

    A band's range is taken over its oscillating points; a band with fewer than two is left out of
    the overlap (its stalled points are counted in stalls, which fails the row anyway).
    """
    stalls = sum(1 for v in points.values() if v <= 0)
    ranges = []  # (bottom, top) in Hz of each band
    for b in BANDS:
        f = np.array([points[(b, c)] for c in CODES if points[(b, c)] > 0])
        if f.size >= 2:
            ranges.append((float(f.min()), float(f.max())))
    if len(ranges) < 2:
        raise PostError("fewer than two bands have two oscillating points")
    try:
        overlap = measure.band_overlap_pct(ranges)
    except ValueError as exc:
        raise PostError(str(exc)) from None
    f_low = min(r[0] for r in ranges) / 1e9
    f_high = max(r[1] for r in ranges) / 1e9
    return f_low, f_high, overlap, stalls


def write_csv(path, points, comment=""):
    """Write the table (Tuning CSV form); comment lines first, each after '# '."""
    out = [f"# {c}" for c in comment.splitlines() if c.strip()]
    out.append("band,code,freq_ghz,stalled")
    for b, c in sweep_points():
        v = points[(b, c)]
        out.append(f"{b},{c},{v / 1e9:.6f},{1 if v <= 0 else 0}")
    Path(path).write_text("\n".join(out) + "\n")

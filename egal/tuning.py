"""The oscillator's measured tuning: frequency against band and DAC code.

A Tuning holds measured points (band, code, frequency) of the idac -> dco -> d2s chain at one corner and
answers the frequency at any code of a measured band by linear interpolation in the code between the two
nearest measured codes (the DAC is binary weighted from one mirror, so its current is linear in the code and
the frequency is smooth and monotonic in it). Outside the measured codes of a band it extrapolates from the
two outermost points. A stalled point (frequency 0) is kept out of the interpolation and listed in `stalled`.

CSV form (what bench dco writes as dco_tuning.csv and what tests/cases holds): a header line
`band,code,freq_ghz,stalled`, then one row a point; lines starting with '#' are comments (the run and
commit that made the table).
"""

import csv
import io
from pathlib import Path

import numpy as np

from . import design

__all__ = ["Tuning"]


class Tuning:
    """Measured frequency (Hz) of each (band, code); see the module's docstring."""

    def __init__(self, points):
        """points: iterable of (band, code, freq_hz); freq_hz = 0 marks a stalled point."""
        if points is None:
            raise ValueError("tuning: no points (None)")
        table = {}
        self.stalled = []
        n_bands = 1 << design.BAND_BITS
        n_codes = 1 << design.DAC_BITS
        for item in points:
            try:
                band, code, freq = item
            except (TypeError, ValueError):
                raise ValueError(f"tuning: a point is not (band, code, freq_hz): {item!r}") from None
            if isinstance(band, bool) or isinstance(code, bool):
                raise ValueError(f"tuning: band and code must be whole numbers: {item!r}")
            if int(band) != band or int(code) != code:
                raise ValueError(f"tuning: band and code must be whole numbers: {item!r}")
            band, code, freq = int(band), int(code), float(freq)
            if not 0 <= band < n_bands:
                raise ValueError(f"tuning: band {band} outside 0..{n_bands - 1}")
            if not 0 <= code < n_codes:
                raise ValueError(f"tuning: code {code} outside 0..{n_codes - 1}")
            if not np.isfinite(freq) or freq < 0:
                raise ValueError(f"tuning: bad frequency {freq!r} at band {band} code {code}")
            if (band, code) in table or (band, code) in self.stalled:
                raise ValueError(f"tuning: point band {band} code {code} given twice")
            if freq == 0:
                self.stalled.append((band, code))
            else:
                table[(band, code)] = freq
        self._bands = {}
        for (band, code), freq in table.items():
            self._bands.setdefault(band, []).append((code, freq))
        for band in list(self._bands):
            pts = sorted(self._bands[band])
            if len(pts) < 2:
                raise ValueError(f"tuning: band {band} has fewer than two oscillating points")
            codes = np.array([p[0] for p in pts], dtype=float)
            freqs = np.array([p[1] for p in pts], dtype=float)
            self._bands[band] = (codes, freqs)
        if not self._bands:
            raise ValueError("tuning: no band has two oscillating points")

    def bands(self):
        """The measured bands, in increasing band number."""
        return sorted(self._bands)

    def codes(self, band):
        """The measured (oscillating) codes of a band, increasing."""
        return self._table(band)[0].astype(int).tolist()

    def _table(self, band):
        if band not in self._bands:
            raise ValueError(f"tuning: band {band} was not measured")
        return self._bands[band]

    def freq(self, band, code):
        """Frequency (Hz) of band at a code (a float code is allowed: the dithered mean)."""
        codes, freqs = self._table(int(band))
        code = float(code)
        if not np.isfinite(code):
            raise ValueError(f"tuning: code {code!r} is not finite")
        k = int(np.clip(np.searchsorted(codes, code), 1, codes.size - 1))
        c0, c1, f0, f1 = codes[k - 1], codes[k], freqs[k - 1], freqs[k]
        return float(f0 + (f1 - f0) * (code - c0) / (c1 - c0))

    def gain(self, band, code):
        """Local gain (Hz per code step) of band at a code, from the two measured points around it."""
        codes, freqs = self._table(int(band))
        k = int(np.clip(np.searchsorted(codes, float(code)), 1, codes.size - 1))
        return float((freqs[k] - freqs[k - 1]) / (codes[k] - codes[k - 1]))

    def range(self, band):
        """(lowest, highest) measured frequency (Hz) of a band."""
        freqs = self._table(int(band))[1]
        return float(freqs.min()), float(freqs.max())

    def code_for(self, band, f_hz):
        """The (float) code at which band runs at f_hz, by inverse interpolation; raises when the
        band's measured range does not hold f_hz or the band is not monotonic."""
        codes, freqs = self._table(int(band))
        if not np.all(np.diff(freqs) > 0):
            raise ValueError(f"tuning: band {band} is not monotonic in the code")
        if not freqs[0] <= f_hz <= freqs[-1]:
            raise ValueError(f"tuning: band {band} spans {freqs[0] / 1e9:.4f}..{freqs[-1] / 1e9:.4f} GHz, "
                             f"not {f_hz / 1e9:.4f} GHz")
        return float(np.interp(f_hz, freqs, codes))

    # ---- CSV --------------------------------------------------------------------------------
    @classmethod
    def from_csv(cls, path):
        """Read a table written by to_csv or by bench dco (band,code,freq_ghz,stalled)."""
        text = Path(path).read_text()
        return cls.from_csv_text(text)

    @classmethod
    def from_csv_text(cls, text):
        lines = [ln for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("#")]
        if not lines:
            raise ValueError("tuning csv: empty")
        rows = list(csv.reader(io.StringIO("\n".join(lines))))
        if [h.strip() for h in rows[0]] != ["band", "code", "freq_ghz", "stalled"]:
            raise ValueError(f"tuning csv: header is {rows[0]!r}, not band,code,freq_ghz,stalled")
        points = []
        for n, row in enumerate(rows[1:], 2):
            if len(row) != 4:
                raise ValueError(f"tuning csv: line {n} has {len(row)} fields, not 4: {row!r}")
            try:
                band, code, f_ghz, stalled = int(row[0]), int(row[1]), float(row[2]), int(row[3])
            except ValueError:
                raise ValueError(f"tuning csv: line {n} is garbled: {row!r}") from None
            if stalled not in (0, 1):
                raise ValueError(f"tuning csv: line {n}: stalled must be 0 or 1: {row!r}")
            if stalled and f_ghz != 0:
                raise ValueError(f"tuning csv: line {n}: a stalled point with a frequency: {row!r}")
            points.append((band, code, f_ghz * 1e9))
        return cls(points)

    def to_csv(self, path, comment=""):
        """Write the table; comment lines (the run and commit that made it) go first, each after '# '."""
        out = [f"# {c}" for c in comment.splitlines() if c.strip()]
        out.append("band,code,freq_ghz,stalled")
        rows = []
        for band, (codes, freqs) in self._bands.items():
            rows += [(band, int(c), f) for c, f in zip(codes, freqs)]
        rows += [(b, c, 0.0) for b, c in self.stalled]
        for band, code, f in sorted(rows):
            out.append(f"{band},{code},{f / 1e9:.6f},{1 if f == 0 else 0}")
        Path(path).write_text("\n".join(out) + "\n")

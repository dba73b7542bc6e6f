#!/usr/bin/env python3
"""Generate the synthetic tuning tables tests/cases/tuning_overlap_*.csv for bench logic's band-search cases.

The measured tables of bench dco overlap by some 35 % between adjacent bands; the specification promises
only 10 %. These tables stand for an oscillator at that promise: 16 bands, each measured at codes 0, 512
and 1023 as bench dco measures them (egal.tuning's CSV form), monotonic (a larger band is slower at every
code, a larger code faster in every band), each band's top 14 % above its bottom (SPAN), its mid code at
52 % of its span (MID_AT, as in the measured tables), and each pair of adjacent bands overlapping by 10 to
15 % as bench dco's overlap figure defines it (egal.measure.band_overlap_pct: the top of the slower band
less the bottom of the faster one, over the slower band's span). Band b's bottom lies 10 to 15 % of band
b + 1's span below band b + 1's top; the overlap of the pair (b, b + 1) is PATTERN[b % 3] except where a
table sets it. Each table is then scaled as a whole (which keeps every overlap) so that the 5 GHz target
lands where its case needs it:

    above_mid   band 7 at code 700: above band 7's mid code and below band 6's bottom (pair 6/7 at 10 %)
    overlap     the middle of the overlap of bands 6 and 7 (pair 6/7 at 15 %)
    mid_up_a    band 7 at code 536, 24 codes (0.29 %) above its mid code (pair 6/7 at 12.5 %)
    mid_up_b    band 7 at code 608, 96 codes (1.2 %) above its mid code (pair 6/7 at 12.5 %)
    mid_down    band 7 at code 470, 42 codes (0.5 %) below its mid code (pair 6/7 at 12.5 %)
    gap         the middle of a gap between bands 6 and 7 (pair 6/7 at -6 %: band 6's bottom 6 % of band
                7's span above band 7's top; every other pair 10 to 15 %): no band holds the target
    rail_lo     band 6 at code 9, 9 codes above its bottom rail, where band 7 holds the target some 100 codes
                below its top (pair 6/7 at 10 %): the band search's choice within an overlap
    rail_hi     band 7 at code 1014, 9 codes below its top rail, where band 6 holds the target some 90 codes
                above its bottom (pair 6/7 at 10 %)

The band step of these tables (band b's bottom some 12 % above band b + 1's) is the measured tables'; their
DAC range is narrower (14 % instead of some 20 %), so that the overlap is the specification's least.

    python3 benches/logic_tb/overlap_tables.py           write the tables into tests/cases
    python3 benches/logic_tb/overlap_tables.py --check   exit 1 when a committed table differs
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from egal import design  # noqa: E402
from egal.tuning import Tuning  # noqa: E402

N_BANDS = 1 << design.BAND_BITS
TOP = (1 << design.DAC_BITS) - 1
MID = 1 << (design.DAC_BITS - 1)
CODES = (0, MID, TOP)
SPAN = 0.14                  # a band's top over its bottom, less 1
MID_AT = 0.52                # the mid code's frequency, as a share of the band's span from its bottom
PATTERN = (0.10, 0.125, 0.15)
BASE_HZ = 2.0e9              # band 15's bottom before the scaling
PAIR = 6                     # the pair (6, 7) that each case places the target at

# name -> (overlap of the pair (6, 7), where the target lies: ("code", band, code) or ("pair_mid",))
TABLES = {
    "above_mid": (0.10, ("code", 7, 700)),
    "overlap": (0.15, ("pair_mid",)),
    "mid_up_a": (0.125, ("code", 7, 536)),
    "mid_up_b": (0.125, ("code", 7, 608)),
    "mid_down": (0.125, ("code", 7, 470)),
    "gap": (-0.06, ("pair_mid",)),
    "rail_lo": (0.10, ("code", 6, 9)),
    "rail_hi": (0.10, ("code", 7, 1014)),
}


def overlap_of_pair(b, pair_overlap):
    """The overlap (a fraction) of bands b and b + 1."""
    return pair_overlap if b == PAIR else PATTERN[b % 3]


def band_edges(pair_overlap):
    """[(bottom, mid, top)] in Hz of bands 0 .. 15 before the scaling."""
    lo = [0.0] * N_BANDS
    lo[N_BANDS - 1] = BASE_HZ
    for b in range(N_BANDS - 2, -1, -1):
        slower = lo[b + 1]
        lo[b] = slower * (1 + SPAN) - overlap_of_pair(b, pair_overlap) * slower * SPAN
    return [(f, f * (1 + MID_AT * SPAN), f * (1 + SPAN)) for f in lo]


def freq_at(edges, band, code):
    """The table's frequency (linear between its codes, as egal.tuning.Tuning reads it)."""
    f0, fm, f1 = edges[band]
    if code <= MID:
        return f0 + (fm - f0) * code / MID
    return fm + (f1 - fm) * (code - MID) / (TOP - MID)


def points(name):
    """[(band, code, freq_hz)] of a table of TABLES, scaled, each frequency on a whole kHz (as the CSV holds it)."""
    pair_overlap, where = TABLES[name]
    edges = band_edges(pair_overlap)
    if where[0] == "code":
        f_target = freq_at(edges, where[1], where[2])
    else:
        # the middle between band 6's bottom and band 7's top: of their overlap, or of the gap between them
        f_target = 0.5 * (edges[PAIR][0] + edges[PAIR + 1][2])
    k = design.F_TARGET / f_target
    return [(b, c, round(k * freq_at(edges, b, c) / 1e3) * 1e3) for b in range(N_BANDS) for c in CODES]


def table(name):
    """The Tuning of a table of TABLES (as read back from its CSV form)."""
    return Tuning.from_csv_text(text(name))


def path(name):
    return ROOT / "tests" / "cases" / f"tuning_overlap_{name}.csv"


def comment(name):
    pair_overlap, where = TABLES[name]
    place = (f"band {where[1]} at code {where[2]}" if where[0] == "code"
             else f"the middle between band {PAIR}'s bottom and band {PAIR + 1}'s top")
    return (f"generated by benches/logic_tb/overlap_tables.py (synthetic, not measured): table {name}\n"
            f"16 bands at codes 0, 512, 1023; span {SPAN:g}, mid code at {MID_AT:g} of the span; pair "
            f"{PAIR}/{PAIR + 1} overlap {pair_overlap * 100:g} %, the others 10 to 15 %\n"
            f"scaled so that 5 GHz lies at {place}\n"
            "made again by: python3 benches/logic_tb/overlap_tables.py")


def text(name):
    """The CSV text of a table (egal.tuning's form: Tuning.to_csv's lines)."""
    out = [f"# {c}" for c in comment(name).splitlines()] + ["band,code,freq_ghz,stalled"]
    out += [f"{b},{c},{f / 1e9:.6f},0" for b, c, f in points(name)]
    return "\n".join(out) + "\n"


def main(argv):
    check = "--check" in argv
    bad = 0
    for name in TABLES:
        want = text(name)
        p = path(name)
        if check:
            if not p.is_file() or p.read_text() != want:
                print(f"overlap_tables: {p} differs from what the generator writes", file=sys.stderr)
                bad += 1
        else:
            p.write_text(want)
            print(f"wrote {p}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

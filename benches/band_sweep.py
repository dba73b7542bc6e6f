#!/usr/bin/env python3
"""Band-search sweep: cold starts with the 5 GHz target moved across three bands, in the cycle model.

The logic is egal.ctrl (the bit-exact mirror of rtl/) at its register defaults, the plant egal.cycle.Plant on a
corner's tuning table (tests/cases/tuning_<corner>_<temp>c.csv at egal.cycle.TABLE_TEMP) in two forms:

    measured    the table as bench dco measured it (adjacent bands overlapping by some 35 %)
    overlap10   the same bands respaced so that every adjacent pair overlaps by exactly 10 %, the specification's
                least (egal.measure.band_overlap_pct's definition: the faster band's bottom lies 10 % of the
                slower band's span below the slower band's top); each band keeps its own curve in the code and
                only moves as a whole (respaced)

The target is moved by a frequency scale of the whole table (Plant.freq_scale): position p of n puts 5 GHz where
the unscaled table runs at f_p, f_p stepping evenly in log frequency from band b+1's mid frequency up to band b-2's
(three band steps; bands 3 .. 0 when b < 2), b being the band whose 5 GHz code lies nearest its mid code
(egal.cycle.preset_for). Each
position runs a cold start (egal.cycle.run, mode "cold", CYCLES reference cycles), noiseless, and again with bench
logic's noise (a seeded random walk of 0.5 ps rms a reference cycle on the ring, 0.285 ps rms white on the
reference, seed SEED + position). A run's figures (run_one): the retry (the band search ended its first CAL in another
band than its band steps found: the split count's choice of band b + 1 or a retry; search_figures), the search's
edges in CAL, the band and code it ended at, cal_fail, the final band's 5 GHz code's distance from its nearer rail
(margin, codes) and the largest such distance among the bands that hold 5 GHz (best_margin), and
the lock time from the first edge (egal.cycle's lock_time_s: nan when lock is not held to the end), and the same
counted from the edge that leaves BIAS, the sequencer's first state (after_bias_us: bench model's lock_cold adds it to
the bias start-up of bench bias_start, egal.biasstart.lock_from_power_up; --bias-us does the same here).

    python3 benches/band_sweep.py [--positions N] [--corner C ...] [--form F ...] [--cycles K] [--cal WORD]

prints one line a run and a summary a corner and form: positions, retries, cal_fail, not locked, the worst lock
time of all and of those that retried. --cal writes the CAL register (a 16-bit word, e.g. 0x4421; the windows of
rtl/regs.sv) before the start, for a comparison of windows. It exits non-zero when it cannot run (a missing table).
A figure of the cycle model, not of the schematic.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from egal import biasstart, ctrl, cycle, design, measure  # noqa: E402
from egal.tuning import Tuning  # noqa: E402

CORNERS = ("typical", "slow", "fast")
FORMS = ("measured", "overlap10")
BIAS = ctrl.bias_cycles(ctrl.DEFAULTS["BIAS"])   # the sequencer's first state (the idac's fast start), 2048 cycles
CYCLES = 4000 + BIAS       # reference cycles a run: BIAS, then 12.8 us for the search, the gears and the lock detector
POSITIONS = 24
SEED = 31
OSC_J, REF_J = 0.5e-12, 0.285e-12          # bench logic's noise (benches/logic_tb/cases.py)
MID = 1 << (design.DAC_BITS - 1)


def respace(tuning, overlap=0.10):
    """A Tuning with the same bands, each band's frequencies scaled as a whole so that every adjacent pair overlaps by
    `overlap` (a fraction, egal.measure.band_overlap_pct's definition); the slowest band is kept. The bands must be
    numbered 0 .. n-1 without a hole, each slower than the one before at every code (raises otherwise)."""
    if not isinstance(tuning, Tuning):
        raise ValueError("respace: tuning must be an egal.tuning.Tuning")
    if not (isinstance(overlap, float) and -1.0 < overlap < 1.0):
        raise ValueError(f"respace: overlap must be a fraction between -1 and 1, not {overlap!r}")
    bands = tuning.bands()
    if bands != list(range(len(bands))) or len(bands) < 2:
        raise ValueError(f"respace: the bands must be 0 .. n-1 (n >= 2), not {bands}")
    for b in bands[:-1]:
        if not tuning.range(b)[0] > tuning.range(b + 1)[0]:
            raise ValueError(f"respace: band {b} is not faster than band {b + 1}")
    scale = {bands[-1]: 1.0}
    for b in reversed(bands[:-1]):
        lo1, hi1 = (scale[b + 1] * f for f in tuning.range(b + 1))
        scale[b] = (hi1 - overlap * (hi1 - lo1)) / tuning.range(b)[0]
    pts = [(b, c, scale[b] * tuning.freq(b, c)) for b in bands for c in tuning.codes(b)]
    return Tuning(pts)


def table(corner, form):
    """The corner's table (egal.cycle.corner_tuning) in the form 'measured' or 'overlap10'."""
    if form not in FORMS:
        raise ValueError(f"table: form must be one of {FORMS}, not {form!r}")
    tu = cycle.corner_tuning(corner)
    return tu if form == "measured" else respace(tu, 0.10)


def positions(tuning, n):
    """n frequencies (Hz, of the unscaled table) stepping evenly in log frequency from band b+1's mid frequency to band
    b-2's, b the band nearest 5 GHz (egal.cycle.preset_for; bands 3 .. 0 when b < 2, as at slow, where b is 1); with
    their scales 5 GHz / f. Returns [(f, scale)]."""
    if not (isinstance(n, int) and n >= 2):
        raise ValueError(f"positions: n must be a whole number >= 2, not {n!r}")
    b, _ = cycle.preset_for(tuning)
    b_lo = max(b + 1, 3)
    if b_lo not in tuning.bands() or b_lo - 3 not in tuning.bands():
        raise ValueError(f"positions: band {b} needs bands {b_lo - 3} .. {b_lo}")
    lo, hi = tuning.freq(b_lo, MID), tuning.freq(b_lo - 3, MID)
    fs = np.exp(np.linspace(math.log(lo), math.log(hi), n))
    return [(float(f), float(design.F_TARGET / f)) for f in fs]


def search_figures(state, band, w_band=None):
    """(retried, cal_edges, band_found) of a run's first band search from the per-edge state and band after each edge
    (egal.cycle.Trace's arrays): the band search's 4 steps end 4 * (SETTLE + W) edges after the first CAL edge (W the
    band window, DEFAULTS' by default); retried is True when that CAL's last edge shows another band (the split
    count's second half shows band b + 1 for a while and may come back to b: that alone is no retry). Raises when the
    run never enters CAL or its first CAL does not end within the run."""
    state, band = np.asarray(state), np.asarray(band)
    if state.shape != band.shape or state.ndim != 1:
        raise ValueError("search_figures: state and band must be arrays of one length")
    w = (16 << (ctrl.DEFAULTS["CAL"] & 7)) if w_band is None else w_band
    cal = np.flatnonzero(state == ctrl.S_CAL)
    if cal.size == 0:
        raise ValueError("search_figures: the run never enters CAL")
    k0 = int(cal[0])
    after = np.flatnonzero(state[k0:] != ctrl.S_CAL)
    if after.size == 0:
        raise ValueError("search_figures: the first band search does not end within the run")
    k1 = k0 + int(after[0])                    # the first edge out of CAL
    kb = k0 + 4 * (ctrl.SETTLE + w)            # the edge after which the band steps are done
    if kb >= k1:
        raise ValueError(f"search_figures: CAL ended at edge {k1}, before the band steps' end at {kb}")
    found = int(band[kb])
    return bool(band[k1 - 1] != found), k1 - k0, found


def run_one(tuning, scale, *, noisy, seed, n_cycles=CYCLES, cal=None):
    """One cold start (CAL written with the word cal, None: the default): a dict of the run's figures (module
    docstring)."""
    p = cycle.Plant(tuning, freq_scale=scale, osc_jitter_s=OSC_J if noisy else 0.0,
                    ref_jitter_s=REF_J if noisy else 0.0)
    regs = None if cal is None else {"CAL": cal}
    tr = cycle.run(p, n_cycles=n_cycles, seed=seed, mode="cold", regs=regs)
    w_band = 16 << ((ctrl.DEFAULTS["CAL"] if cal is None else cal) & 7)
    retried, cal_edges, found = search_figures(tr.state, tr.band, w_band)
    k1 = int(np.flatnonzero(tr.state == ctrl.S_CAL)[0]) + cal_edges
    reach = reachable(tuning, scale)
    top = (1 << design.DAC_BITS) - 1
    rail = {b: min(c, top - c) for b, c in reach.items()}
    final = int(tr.band[-1])
    return dict(retried=retried, cal_edges=cal_edges, band_found=found, band=int(tr.band[k1]),
                code=int(tr.code[k1]), cal_fail=bool(tr.cal_fail[-1]), lock_us=tr.lock_time_s * 1e6,
                after_bias_us=(tr.lock_time_s - biasstart.bias_end_s(tr.state, tr.t_s)) * 1e6,
                final_band=final, margin=rail.get(final, float("nan")),
                best_margin=max(rail.values(), default=float("nan")))


def bias_arg(text):
    """{corner: t_bias_us} from 'typical=40.0,slow=66.2'; raises on a corner not in CORNERS or a bad number."""
    out = {}
    for part in text.split(","):
        name, _, val = part.partition("=")
        if name.strip() not in CORNERS:
            raise argparse.ArgumentTypeError(f"--bias-us: {name!r} is not a corner ({', '.join(CORNERS)})")
        v = float(val)
        if not (math.isfinite(v) and v > 0):
            raise argparse.ArgumentTypeError(f"--bias-us: {val!r} is not a positive time")
        out[name.strip()] = v
    return out


def reachable(tuning, scale):
    """The bands that hold 5 GHz at this scale (their 5 GHz codes)."""
    out = {}
    for b in tuning.bands():
        lo, hi = (scale * f for f in tuning.range(b))
        if lo <= design.F_TARGET <= hi:
            out[b] = tuning.code_for(b, design.F_TARGET / scale)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 benches/band_sweep.py", description=__doc__.split("\n\n")[0])
    ap.add_argument("--positions", type=int, default=POSITIONS)
    ap.add_argument("--corner", nargs="+", choices=CORNERS, default=list(CORNERS))
    ap.add_argument("--form", nargs="+", choices=FORMS, default=list(FORMS))
    ap.add_argument("--cycles", type=int, default=CYCLES)
    ap.add_argument("--cal", type=lambda t: int(t, 0), default=None, help="CAL's word (default: the register's)")
    ap.add_argument("--bias-us", type=bias_arg, default={},
                    help="bench bias_start's t_bias_us by corner, e.g. typical=40.0,slow=66.2,fast=25.6: the summary "
                         "adds the lock from the supply's rise (egal.biasstart.lock_from_power_up)")
    a = ap.parse_args(argv)
    for corner in a.corner:
        for form in a.form:
            tu = table(corner, form)
            ov = measure.band_overlap_pct([tu.range(b) for b in tu.bands()])
            rows = []
            for i, (f, s) in enumerate(positions(tu, a.positions)):
                reach = reachable(tu, s)
                for noisy in (False, True):
                    r = run_one(tu, s, noisy=noisy, seed=SEED + i, n_cycles=a.cycles, cal=a.cal)
                    rows.append(r)
                    codes = ", ".join(f"{b}: {c:.0f}" for b, c in sorted(reach.items()))
                    print(f"{corner} {form} pos {i:2d} f {f / 1e9:.4f} GHz {'noisy' if noisy else 'clean'}: "
                          f"band found {r['band_found']}, retry {int(r['retried'])}, CAL {r['cal_edges']} edges, "
                          f"start band {r['band']} code {r['code']}, lock {r['lock_us']:.2f} us "
                          f"({r['after_bias_us']:.2f} after BIAS), "
                          f"cal_fail {int(r['cal_fail'])}, final band {r['final_band']} (5 GHz in {codes}; "
                          f"{r['margin']:.0f} codes from a rail, best {r['best_margin']:.0f})",
                          flush=True)
            locks = np.array([r["lock_us"] for r in rows])
            retr = [r for r in rows if r["retried"]]
            worst = np.nanmax(locks) if np.any(np.isfinite(locks)) else float("nan")
            worst_r = max((r["lock_us"] for r in retr), default=float("nan"))
            after = np.array([r["after_bias_us"] for r in rows])
            worst_a = np.nanmax(after) if np.any(np.isfinite(after)) else float("nan")
            cal = ctrl.DEFAULTS["CAL"] if a.cal is None else a.cal
            short = np.array([r["best_margin"] - r["margin"] for r in rows])
            print(f"SUMMARY {corner} {form} CAL 0x{cal:04x} (least overlap {ov:.1f} %): {len(rows)} runs ({a.positions} positions, "
                  f"clean and noisy), retry in {len(retr)}, cal_fail {sum(r['cal_fail'] for r in rows)}, not locked "
                  f"{int(np.sum(~np.isfinite(locks)))}; lock worst {worst:.2f} us, median {np.nanmedian(locks):.2f} "
                  f"us, worst with a retry {worst_r:.2f} us, worst after BIAS {worst_a:.2f} us; "
                  f"CAL edges worst {max(r['cal_edges'] for r in rows)}; final code from a rail: least "
                  f"{np.nanmin([r['margin'] for r in rows]):.0f} codes, in another band further in "
                  f"{int(np.sum(short > 0))} runs (by at most {np.nanmax(short):.0f} codes)",
                  flush=True)
            if corner in a.bias_us:
                # the search starts at BIAS's end (bias_fast's fall after the 1 us ramp, the reset's release and
                # BIAS): the start-up is the later of that and t_bias (egal.biasstart.lock_from_power_up)
                t_off = biasstart.off_time(biasstart.RAMP_S, BIAS) * 1e6
                start = max(a.bias_us[corner], t_off)
                print(f"SUMMARY {corner} {form}: from the supply's rise (the later of t_bias {a.bias_us[corner]:.2f} us "
                      f"and BIAS's end {t_off:.2f} us, and the lock after BIAS): worst {start + worst_a:.2f} us",
                      flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

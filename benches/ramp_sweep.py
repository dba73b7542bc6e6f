#!/usr/bin/env python3
"""Ramp sweep: the ring ramped by 1 % over 10 us in the cycle model, from presets, at every corner, both signs, seeds.

The logic is egal.ctrl (the bit-exact mirror of rtl/) at its register defaults (no trim), the plant egal.cycle.Plant
on a corner's tuning table (egal.cycle.corner_tuning) with bench logic's noise (a seeded random walk of 0.5 ps rms a
reference cycle on the ring, 0.285 ps rms white on the reference), presets at the table's 5 GHz code and a +100 ps
phase step. The ring's every frequency moves by +-1 % of 5 GHz over 10 us (5 MHz/us, some ten times the tracking
gear's integral slew) from a start edge, then holds (Plant's drift_hz_per_s, drift_start_s, drift_stop_s). A run's
figures (run_one): the cycle slips from the filter's start to the end (the fb edges between two falling edges of
clk_ref not 1), the largest phase error from the filter's start, whether the tracking gear was reached during the
ramp, whether a band search started again, whether the loop ended in another band than the preset one, and whether
it ends locked (the last 256 edges).

    python3 benches/ramp_sweep.py [--corner C ...] [--start K ...] [--seeds N] [--cycles K] [--jobs J]

prints a summary a start edge (runs, slips, new searches, the worst phase error, runs that reached the tracking gear
in the ramp, runs not locked at the end) and a line a run that slipped, searched again, changed band or did not end
locked. It exits 1 when a run slipped a cycle, 2 when it cannot run. A figure of the cycle model, not of the
schematic.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from egal import ctrl, cycle, design  # noqa: E402

CORNERS = ("typical", "slow", "fast")
RAMP = 0.01 * design.F_TARGET / 10e-6      # Hz/s: 1 % of 5 GHz in 10 us
RAMP_S = 10e-6
STARTS = (8, 130, 600, 1500)               # the filter's start (presets), about the tracking gear's handover, the
                                           # lock detector's first windows, locked
CYCLES = 5000                              # edges after the start edge
OSC_J, REF_J = 0.5e-12, 0.285e-12
T = design.T_REF


def run_one(corner, sign, k0, seed, n_after=CYCLES):
    """One run (module docstring): a dict of its figures."""
    if corner not in CORNERS or sign not in (1, -1) or not (isinstance(k0, int) and k0 >= 0):
        raise ValueError(f"run_one: corner {corner!r}, sign {sign!r}, start {k0!r}")
    tu = cycle.corner_tuning(corner)
    b, c5 = cycle.preset_for(tu)
    p = cycle.Plant(tu, osc_jitter_s=OSC_J, ref_jitter_s=REF_J, drift_hz_per_s=sign * RAMP, drift_start_s=k0 * T,
                    drift_stop_s=k0 * T + RAMP_S)
    tr = cycle.run(p, n_cycles=k0 + n_after, seed=seed, mode="preset", preset_band=b, preset_code=int(round(c5)),
                   step_s=100e-12, regs={"CTRL": ctrl.CTRL_SKIP_TRIM})
    s = tr.start_index
    k1 = min(k0 + int(round(RAMP_S / T)), tr.gear.size)
    return dict(corner=corner, sign=sign, start=k0, seed=seed, slips=int(np.sum(np.diff(tr.n_fb[s:]) != 1)),
                err_max_ps=float(np.abs(tr.err_s[s:]).max() * 1e12),
                tracking_in_ramp=bool(np.any(tr.gear[k0:k1] == 3)),
                searched=bool(np.any(tr.state[s:] == ctrl.S_CAL)), band_kept=bool(tr.band[-1] == b),
                locked_end=bool(np.all(tr.lock[-256:] == 1)))


def _job(args):
    return run_one(*args)


def sweep(corners, starts, seeds, n_after=CYCLES, jobs=1):
    """[run_one's dict] over corners x signs x starts x seeds 1 .. seeds."""
    work = [(c, sg, k0, sd, n_after) for k0 in starts for c in corners for sg in (1, -1) for sd in range(1, seeds + 1)]
    if jobs > 1:
        import multiprocessing as mp
        with mp.get_context("fork").Pool(jobs) as pool:
            return pool.map(_job, work)
    return [_job(w) for w in work]


def summary(rows, k0):
    """The summary line of the runs from one start edge."""
    r = [x for x in rows if x["start"] == k0]
    return (f"SUMMARY start edge {k0}: {len(r)} runs, {sum(x['slips'] > 0 for x in r)} slipped "
            f"({sum(x['slips'] for x in r)} cycles), {sum(x['searched'] for x in r)} searched again, "
            f"{sum(not x['band_kept'] for x in r)} ended in another band, {sum(not x['locked_end'] for x in r)} not "
            f"locked at the end; the tracking gear reached in the ramp in {sum(x['tracking_in_ramp'] for x in r)}; phase error "
            f"at most {max(x['err_max_ps'] for x in r):.0f} ps")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 benches/ramp_sweep.py", description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", nargs="+", choices=CORNERS, default=list(CORNERS))
    ap.add_argument("--start", nargs="+", type=int, default=list(STARTS))
    ap.add_argument("--seeds", type=int, default=20)
    ap.add_argument("--cycles", type=int, default=CYCLES, help="edges after the start edge")
    ap.add_argument("--jobs", type=int, default=1)
    a = ap.parse_args(argv)
    if a.seeds < 1 or a.cycles < 3200 or any(k < 0 for k in a.start):
        print("ramp_sweep: cannot run: --seeds must be 1 or more, --cycles 3200 or more (the ramp's 10 us), and every "
              "--start 0 or more", file=sys.stderr)
        return 2
    rows = sweep(a.corner, a.start, a.seeds, a.cycles, a.jobs)
    for x in rows:
        if x["slips"] or x["searched"] or not x["band_kept"] or not x["locked_end"]:
            print(f"{x['corner']} {'up' if x['sign'] > 0 else 'down'} from edge {x['start']} seed {x['seed']}: "
                  f"{x['slips']} slips, phase error up to {x['err_max_ps']:.0f} ps, searched again {int(x['searched'])},"
                  f" ended in the preset band {int(x['band_kept'])}, locked at the end {int(x['locked_end'])}")
    for k0 in a.start:
        print(summary(rows, k0))
    return 1 if any(x["slips"] for x in rows) else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Design check of bench dcc's reduced deck: one mismatch seed run on the full deck and on the reduced one.

Not a sign-off bench. egal/dccbench.py's reduced deck merges the idac's legs (merged_idac, fitted to the
seed's own current by fit_merged) and leaves out the divider's second stage (reduce_library); this script
runs the same seed at the same band and DAC code, with the same search, on both decks (run_seed with
place=False: no placement, so that both run the one code) and prints, for each, the duty of clk_out after
the trim, the final trim code, the stepper's decisions, the frequency over the placement window and the
judged one, each trial's duty, then their differences, at each trial of the same code too (the counted work
of each run goes to $EGAL_WORK_LEDGER where it is set).

    python3 benches/dcc_reduce_check.py --from RUN --out DIR [--seed 1] [--band 4] [--code 427]
        [--corner typical --vdd 0.7] [--tstep-ps 1.5] [--only full|reduced]

RUN is a folder of a bench dcc run (signoff sim ... dcc: build/signoff/NAME/spec/dcc/CORNER) that holds the
sign-off command's header.spice and cells.spice; DIR, an empty or new folder for the runs. Exits non-zero
when a run fails.
"""

import argparse
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from egal import dccbench  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--from", dest="src", required=True, type=Path)
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--band", type=int, default=4)
    ap.add_argument("--code", type=int, default=427)
    ap.add_argument("--corner", default="typical")
    ap.add_argument("--vdd", type=float, default=0.7)
    ap.add_argument("--tstep-ps", type=float, default=None, help="the seeds' largest time step (default: the bench's)")
    ap.add_argument("--only", choices=("full", "reduced"), default=None, help="run one deck only")
    a = ap.parse_args(argv)
    for f in ("header.spice", "cells.spice"):
        if not (a.src / f).is_file():
            sys.exit(f"dcc_reduce_check: {a.src / f} is missing (not a bench dcc run folder)")
    out = {}
    for label, reduce in (("full", False), ("reduced", True)):
        if a.only and label != a.only:
            continue
        folder = a.out / label
        folder.mkdir(parents=True, exist_ok=True)
        for f in ("header.spice", "cells.spice"):
            shutil.copy(a.src / f, folder / f)
        bench = dccbench.DccBench(folder=folder, header=folder / "header.spice", netlist=folder / "cells.spice",
                                  vdd=a.vdd, corner=a.corner, root=ROOT, reduce=reduce,
                                  seed_tsteps=None if a.tstep_ps is None else (a.tstep_ps * 1e-12,),
                                  read_steps=False,     # the seeds' own steps: not compared here
                                  note=lambda m, lb=label: print(f"{lb}: {m}", flush=True))
        vvp = bench.stepper_vvp()
        r = bench.run_seed(a.seed, a.band, a.code, 0.9e6, vvp, place=False)
        out[label] = r
        print(f"{label}: seed {r.seed} code {r.code}: trim {r.trim} (decisions "
              f"{''.join(str(h) for _, h in r.decisions)}), duty {r.duty * 100:.4f} %, centre code "
              f"{r.duty_centre * 100:.4f} %, {r.f_place_hz / 1e9:.5f} GHz over the placement window, judged at "
              f"{r.freq_hz / 1e9:.5f} GHz, itune {r.itune_v[0]:.4f} to "
              f"{r.itune_v[1]:.4f} V" + ("" if r.merge_dv is None else
                                         f", merged offset {r.merge_dv * 1e3:.4f} mV within "
                                         f"{r.merge_worst * 100:.5f} %"), flush=True)
        print(f"{label}: trials (code: duty over its settled window) " +
              " ".join(f"{c}:{d * 100:.3f}" for c, d in r.trials), flush=True)
    if len(out) < 2:
        return
    f, rd = out["full"], out["reduced"]
    print(f"difference (reduced - full): duty {(rd.duty - f.duty) * 100:+.4f} %, trim {rd.trim - f.trim:+d}, "
          f"frequency {(rd.f_place_hz - f.f_place_hz) / 1e6:+.3f} MHz (placement window), "
          f"{(rd.freq_hz - f.freq_hz) / 1e6:+.3f} MHz (judged)")
    same = [(c, (d1 - d0) * 100) for (c, d0), (c1, d1) in zip(f.trials, rd.trials) if c == c1]
    print("difference at each trial of the same code (reduced - full): " +
          (" ".join(f"{c}:{d:+.3f} %" for c, d in same) or "none"))


if __name__ == "__main__":
    main()

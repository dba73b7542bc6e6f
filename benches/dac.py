#!/usr/bin/env python3
"""Bench dac: the tuning DAC (blocks/idac.sp) alone at DC under the stated mismatch, at one corner.

A command bench of signoff/egal.toml (cell idac): through the sign-off command it works in $SIGNOFF_DIR with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_VDD and $SIGNOFF_CORNER. egal/dacbench.py holds the deck and the
measurement (20 fixed seeds, an operating point at code 0 and at each leg's code, the transfer composed and checked).

    signoff sim signoff/egal.toml dac --corner typical

Figures (standard output): neg_steps, seeds_neg, dnl_min_lsb, dnl_max_lsb, dnl_worst_lsb, inl_worst_lsb, lsb_ua,
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from egal import biasstart, dacbench  # noqa: E402
from egal.corner import Corner  # noqa: E402


def die(message):
    print(f"dac: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def main():
    env = {k: os.environ.get(f"SIGNOFF_{k}") for k in ("DIR", "HEADER", "NETLIST", "VDD", "CORNER")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        die("run it through the sign-off command: $SIGNOFF_" + ", $SIGNOFF_".join(missing) + " not set")
    name = env["CORNER"]
    if name not in biasstart.V_OUT:
        die(f"corner {name!r} has no itune voltage here")
    try:
        corner = Corner(Path(env["DIR"]), Path(env["HEADER"]), Path(env["NETLIST"]), float(env["VDD"]))
        r, _ = dacbench.run_corner(corner, name, biasstart.V_OUT[name])
    except (RuntimeError, ValueError) as exc:
        die(str(exc))
    print(f"neg_steps = {r.neg_steps}")
    print(f"seeds_neg = {r.seeds_neg}")
    print(f"dnl_min_lsb = {r.dnl_min_lsb:.3f}")
    print(f"dnl_max_lsb = {r.dnl_max_lsb:.3f}")
    print(f"dnl_worst_lsb = {r.dnl_worst_lsb:.3f}")
    print(f"inl_worst_lsb = {r.inl_worst_lsb:.3f}")
    print(f"lsb_ua = {r.lsb_ua:.5f}")
    print(f"nominal_dnl_worst_lsb = {r.nominal_dnl_worst_lsb:.4f}")
    print(f"check_worst_lsb = {r.check_worst_lsb:.4f}")
    print(f"check_top_lsb = {r.check_top_lsb:.4f}")
    print(f"seeds = {len(dacbench.SEEDS)}")
    print(f"cpu_s = {r.cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

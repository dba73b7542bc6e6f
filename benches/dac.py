#!/usr/bin/env python3
"""Bench dac: a tuning DAC alone at DC under the stated mismatch, at one corner.

A command bench of signoff/egal.toml: through the sign-off command it works in $SIGNOFF_DIR with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_VDD and $SIGNOFF_CORNER. egal/dacbench.py holds the decks and the measurements (20 fixed
seeds and the nominal netlist).

    python3 benches/dac.py          the coarse-fine DAC, blocks/idac_cf.sp (bench dac: an operating point all on,
                                    all off and at four check codes a seed, each cell read by its own ammeter)
    python3 benches/dac.py binary   the binary DAC that the loop runs on today, blocks/idac.sp (bench dac_binary:
                                    an operating point at code 0 and at each leg's code, the transfer composed)
    python3 benches/dac.py merge    bench dac_merge: idac_cf against the merged netlist of a loop deck
                                    (egal.idacgen.merged_netlist), nominal, at codes within the window
    python3 benches/dac.py noise    bench dac_noise: .noise of both DACs' output current at the binary idac's 5 GHz
                                    code and at idac_cf's code of the same current (egal.biasstart.CODE, CF_CODE)

    signoff sim signoff/egal.toml dac --corner typical

Figures of the coarse-fine DAC (standard output): neg_steps (neg_fine + neg_coarse), seeds_neg, dnl_* and
inl_worst_lsb (the fine DAC's, in its own LSB), coarse_step_min_lsb / max, cover_min_lsb, jump_worst_lsb, lsb_ua,
check_worst_lsb, pg_lift_uv, seeds, cpu_s (egal/dacbench.py, CfResult). Those of the binary DAC: neg_steps,
seeds_neg, dnl_min_lsb, dnl_max_lsb, dnl_worst_lsb, inl_worst_lsb, lsb_ua,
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
    args = sys.argv[1:]
    if args not in ([], ["binary"], ["merge"], ["noise"]):
        die(f"unknown arguments {args}: none (the coarse-fine DAC), 'binary', 'merge' or 'noise'")
    if args == ["noise"]:
        import numpy as np
        from egal import dacnoise
        try:
            corner = Corner(Path(env["DIR"]), Path(env["HEADER"]), Path(env["NETLIST"]), float(env["VDD"]))
            nb = dacnoise.dac_noise(corner, biasstart.CODE[name], biasstart.V_OUT[name])
            nc = dacnoise.dac_noise_cf(corner, biasstart.CF_CODE[name], biasstart.V_OUT[name])
        except (RuntimeError, ValueError) as exc:
            die(str(exc))
        ib, ic = nb.current_a[nb.code], nc.current_a[nc.code]
        print(f"binary_code = {nb.code}")
        print(f"binary_ua = {ib * 1e6:.3f}")
        print(f"cf_coarse = {biasstart.CF_CODE[name][0]}")
        print(f"cf_fine = {biasstart.CF_CODE[name][1]}")
        print(f"cf_ua = {ic * 1e6:.3f}")
        for label, fx in (("100k", 1e5), ("1m", 1e6), ("10m", 1e7)):
            sb = float(np.interp(np.log10(fx), np.log10(nb.f), nb.s_i))
            sc = float(np.interp(np.log10(fx), np.log10(nc.f), nc.s_i))
            print(f"binary_{label}_a2hz = {sb:.4e}")
            print(f"cf_{label}_a2hz = {sc:.4e}")
            print(f"ratio_{label} = {sc / sb:.3f}")
        return 0
    if args == ["merge"]:
        try:
            corner = Corner(Path(env["DIR"]), Path(env["HEADER"]), Path(env["NETLIST"]), float(env["VDD"]))
            rows, lsb = dacbench.merge_check(corner, biasstart.V_OUT[name])
        except (RuntimeError, ValueError) as exc:
            die(str(exc))
        worst = max(abs(b - a) for _, a, b in rows) / lsb
        for (c, f), a, b in rows:
            print(f"# code ({c}, {f}): block {a * 1e6:.5f} uA, merged {b * 1e6:.5f} uA", flush=True)
        print(f"merge_worst_lsb = {worst:.5f}")
        print(f"merge_codes = {len(rows)}")
        print(f"lsb_ua = {lsb * 1e6:.5f}")
        return 0
    try:
        corner = Corner(Path(env["DIR"]), Path(env["HEADER"]), Path(env["NETLIST"]), float(env["VDD"]))
        if not args:
            r, _ = dacbench.run_corner_cf(corner, name, biasstart.V_OUT[name])
        else:
            r, _ = dacbench.run_corner(corner, name, biasstart.V_OUT[name])
    except (RuntimeError, ValueError) as exc:
        die(str(exc))
    if not args:
        for k in ("neg_steps", "neg_fine", "neg_coarse", "seeds_neg"):
            print(f"{k} = {getattr(r, k)}")
        for k in ("dnl_min_lsb", "dnl_max_lsb", "dnl_worst_lsb", "inl_worst_lsb", "coarse_step_min_lsb",
                  "coarse_step_max_lsb", "cover_min_lsb", "jump_worst_lsb"):
            print(f"{k} = {getattr(r, k):.3f}")
        print(f"lsb_ua = {r.lsb_ua:.5f}")
        print(f"check_worst_lsb = {r.check_worst_lsb:.4f}")
        print(f"pg_lift_uv = {r.pg_lift_uv:.1f}")
        print(f"seeds = {len(dacbench.SEEDS)}")
        print(f"cpu_s = {r.cpu_s:.1f}")
        return 0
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

#!/usr/bin/env python3
"""Bench bias_start: the idac's start-up from the supply's rise, with its fast-start switch, at one corner.

A command bench of signoff/egal.toml (cell idac and the kit's BUFx2): through the sign-off command it works in
$SIGNOFF_DIR with $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_VDD and $SIGNOFF_CORNER. egal/biasstart.py holds the
decks and the measurement (the supply's ramp, the logic's reset and bias_fast, what is read and why).

    signoff sim signoff/egal.toml bias_start --corner typical
    python3 benches/bias_start.py [--ramp-us R] [--bias-cycles N] [--code C]   (inside a sign-off run's environment)
    python3 benches/bias_start.py --dac cf ...   bench bias_start_cf: the coarse-fine idac_cf (blocks/idac_cf.sp) at
                                                 egal.biasstart.CF_CODE (--code is then 64 c + f), its LSB the fine one

Figures (standard output): t_bias_us (from the start of the supply's ramp to the output current within one LSB of
its final value for good), t_off_us (bias_fast's fall), lsb_ua, final_ua, before_off_lsb, kick_lsb, tail_lsb,
tail_tau_us, tail_rate_at_off_mhz_us (the tail's rate right after the switch opens, in MHz/us at 5 GHz),
pg_pbias_mv, cpu_s. It exits non-zero when a run fails or a figure cannot be made.
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from egal import biasstart  # noqa: E402
from egal.corner import Corner  # noqa: E402


def die(message):
    print(f"bias_start: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--ramp-us", type=float, default=biasstart.RAMP_S * 1e6)
    ap.add_argument("--bias-cycles", type=int, default=biasstart.BIAS_CYCLES)
    ap.add_argument("--code", type=int)
    ap.add_argument("--dac", choices=("binary", "cf"), default="binary")
    args = ap.parse_args(argv)
    env = {k: os.environ.get(f"SIGNOFF_{k}") for k in ("DIR", "HEADER", "NETLIST", "VDD", "CORNER")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        die("run it through the sign-off command: $SIGNOFF_" + ", $SIGNOFF_".join(missing) + " not set")
    name = env["CORNER"]
    if name not in biasstart.CODE or name not in biasstart.V_OUT:
        die(f"corner {name!r} has no 5 GHz code or itune voltage here")
    try:
        corner = Corner(Path(env["DIR"]), Path(env["HEADER"]), Path(env["NETLIST"]), float(env["VDD"]))
        if args.dac == "cf":
            cf = None if args.code is None else divmod(int(args.code), 64)
            r = biasstart.bias_start_cf(corner, name, args.bias_cycles, biasstart.V_OUT[name],
                                        ramp_s=args.ramp_us * 1e-6, cf=cf)
        else:
            r = biasstart.bias_start(corner, name, args.bias_cycles, biasstart.V_OUT[name],
                                     ramp_s=args.ramp_us * 1e-6, code=args.code)
    except (RuntimeError, ValueError) as exc:
        die(str(exc))
    print(f"t_bias_us = {r.t_bias_s * 1e6:.3f}")
    print(f"t_off_us = {r.t_off_s * 1e6:.4f}")
    print(f"ramp_us = {r.ramp_s * 1e6:.3f}")
    print(f"code = {r.code}")
    if r.cf is not None:
        print(f"coarse = {r.cf[0]}")
        print(f"fine = {r.cf[1]}")
    print(f"lsb_ua = {abs(r.lsb_a) * 1e6:.5f}")
    print(f"final_ua = {abs(r.final_a) * 1e6:.3f}")
    print(f"before_off_lsb = {r.before_off_lsb:.2f}")
    print(f"kick_lsb = {r.kick_lsb:.3f}")
    print(f"tail_lsb = {r.tail_lsb:.2f}")
    print(f"tail_tau_us = {r.tail_tau_s * 1e6:.3f}")
    if r.cf is None:
        print(f"tail_rate_at_off_mhz_us = {r.tail_rate_lsb_us(0.0) * biasstart.MHZ_PER_LSB[name]:.3f}")
    print(f"pg_pbias_mv = {r.pg_pbias_mv:.2f}")
    print(f"cpu_s = {r.cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The loop on real dice: the cycle model (egal.cycle) with each die's measured DAC transfer.

A die is the tuning DAC's current at each of its 2^DAC_BITS codes, as the DAC bench measures it under mismatch (one
fixed seed a die). The file form, one file a corner: a header line `seed,code,i_ua`, then one row a code of a seed
(every code 0 .. 2^DAC_BITS - 1 of each seed exactly once; i_ua the current into the ring's itune, uA, finite and
above 0); lines starting with '#' are comments (the run that made the file). tests/cases/dac_<corner>.csv holds the
new DAC's dice, tests/cases/dac_binary_<corner>.csv those of the binary DAC (blocks/idac.sp today: ten binary legs
of 2^k unit fins on a base leg), measured by bench dac (benches/dac_cases.py; its seed 0, the nominal netlist, is
not a die and is left out), and tests/cases/dac_stress_<corner>.csv the same DAC's dice drawn by
tests/cases/dac_stress_gen.py (binary_dice, below: a stress, not a measurement, and the files say so).

effective_codes(i_ua) maps a die's currents onto the tuning table's code axis by its two end codes:
c_eff(c) = (2^DAC_BITS - 1) (I(c) - I(0)) / (I(top) - I(0)). egal.cycle.Plant(dac_codes=...) then runs the ring at
f(band, c_eff(code)), the table's straight line between its measured codes 0, 512 and 1023 read at the die's
effective code, so that the loop meets the die's real, non-uniform steps (a carry's step, a non-monotonic code).
What the mapping leaves out: a die's offset and gain (the base leg's and the reference's mismatch), which move every
code of a band alike, as a corner does; and the table's own point at code 512 is the nominal DAC's.

binary_dice(seeds): the binary DAC's dice drawn with the spread that the stated mismatch gives (blocks/idac.sp's
header: a leg of 2^k unit fins has a current sigma of about 0.5 sqrt(2^k) LSB; the base leg of 3000 units likewise),
each leg's current lognormal with that relative sigma (a leg's current is a sum of fins' currents, each exponential
in its threshold offset in the mirror's weak inversion: it stays above 0). The same seed draws the same die at every
corner (a die's mismatch is its own); the unit current, 0.199 uA (the header's figure at typical), cancels in the
effective code.

Command line: python3 -m egal.dice [--set binary|new] ... prints, at every corner, how many of the 20 dice lock and
hold (lock asserted, and neither a drop of lock nor lol after its first assertion to the run's end) in two runs each:
presets at the table's 5 GHz code with a +100 ps phase step over PRESET_CYCLES, and a cold start through the band
search over COLD_CYCLES (lol, sticky, may be 1 from a loss before the first lock); with bench logic's noise, seeded by the die. It fails (exit 2, the cause last on standard
error) on a missing or garbled file, or one without exactly 20 dice.
"""

import csv
import io
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cycle, design

__all__ = ["read_dac_csv", "read_dac_text", "effective_codes", "binary_dice", "dac_csv_text", "dac_path",
           "die_result", "corner_dice", "N_CODES", "N_DICE", "CORNERS", "SETS", "PRESET_CYCLES", "COLD_CYCLES",
           "STEP_S", "OSC_J", "REF_J", "SIGMA_UNIT_LSB", "BASE_UNITS", "UNIT_UA"]

N_CODES = 1 << design.DAC_BITS
TOP = N_CODES - 1
N_DICE = 20
CORNERS = ("typical", "slow", "fast")
CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"
SETS = {"new": "dac_{corner}.csv", "binary": "dac_binary_{corner}.csv", "stress": "dac_stress_{corner}.csv"}
NOMINAL_SEED = 0            # bench dac's nominal netlist in its files: not a die
HEADER = ["seed", "code", "i_ua"]

# the binary DAC's stress (blocks/idac.sp's header)
SIGMA_UNIT_LSB = 0.5        # current sigma of one unit fin, LSB: a leg of n fins 0.5 sqrt(n) LSB
BASE_UNITS = 3000           # the always-on base leg, units
UNIT_UA = 0.199             # uA a unit at typical (cancels in the effective code)

# the runs of a die (the brief's measurement: presets at the 5 GHz code, a +100 ps step, 2500 cycles; a cold start
# through BIAS's 2048 cycles, the band search and the lock, with room for a retry and a hold)
PRESET_CYCLES = 2500
COLD_CYCLES = 7000
STEP_S = 100e-12
OSC_J, REF_J = 0.5e-12, 0.285e-12     # bench logic's noise (benches/logic_tb/cases.py)


# ----------------------------------------------------------------------------------------------- the file form
def read_dac_text(text, where="dac csv"):
    """{seed: numpy array of the N_CODES currents (uA), code 0 first} from the file form (module docstring);
    raises ValueError on anything else."""
    if not isinstance(text, str):
        raise ValueError(f"{where}: not text")
    lines = [(n, ln) for n, ln in enumerate(text.splitlines(), 1) if ln.strip() and not ln.lstrip().startswith("#")]
    if not lines:
        raise ValueError(f"{where}: empty")
    head = next(csv.reader(io.StringIO(lines[0][1])))
    if [h.strip() for h in head] != HEADER:
        raise ValueError(f"{where}: header is {lines[0][1]!r}, not {','.join(HEADER)}")
    got = {}
    for n, ln in lines[1:]:
        row = next(csv.reader(io.StringIO(ln)))
        if len(row) != 3:
            raise ValueError(f"{where}: line {n} has {len(row)} fields, not 3: {ln!r}")
        try:
            seed, code, i_ua = int(row[0]), int(row[1]), float(row[2])
        except ValueError:
            raise ValueError(f"{where}: line {n} is garbled: {ln!r}") from None
        if seed < 0:
            raise ValueError(f"{where}: line {n}: seed {seed} is below 0")
        if not 0 <= code < N_CODES:
            raise ValueError(f"{where}: line {n}: code {code} outside 0..{TOP}")
        if not math.isfinite(i_ua) or i_ua <= 0:
            raise ValueError(f"{where}: line {n}: current {row[2]!r} is not a finite current above 0")
        d = got.setdefault(seed, {})
        if code in d:
            raise ValueError(f"{where}: line {n}: seed {seed} code {code} given twice")
        d[code] = i_ua
    if not got:
        raise ValueError(f"{where}: no rows")
    out = {}
    for seed in sorted(got):
        d = got[seed]
        if len(d) != N_CODES:
            missing = [c for c in range(N_CODES) if c not in d]
            raise ValueError(f"{where}: seed {seed} has {len(d)} codes, not {N_CODES} (missing {missing[:5]}"
                             f"{' ...' if len(missing) > 5 else ''})")
        out[seed] = np.array([d[c] for c in range(N_CODES)], dtype=float)
    return out


def read_dac_csv(path):
    """read_dac_text of a file; a missing file raises ValueError."""
    p = Path(path)
    if not p.is_file():
        raise ValueError(f"no DAC file {p}")
    return read_dac_text(p.read_text(), str(p))


def dac_csv_text(dice, comment=""):
    """The file form of {seed: currents} (comment lines first, each after '# ')."""
    out = [f"# {c}" for c in comment.splitlines() if c.strip()]
    out.append(",".join(HEADER))
    for seed in sorted(dice):
        i = np.asarray(dice[seed], dtype=float)
        if i.shape != (N_CODES,):
            raise ValueError(f"dac csv: seed {seed} has {i.size} currents, not {N_CODES}")
        out += [f"{seed},{c},{v:.4f}" for c, v in enumerate(i)]
    return "\n".join(out) + "\n"


def dac_path(set_name, corner, folder=None):
    """The file of a set ('new' or 'binary') at a corner."""
    if set_name not in SETS:
        raise ValueError(f"no DAC set {set_name!r} (have {', '.join(SETS)})")
    if corner not in CORNERS:
        raise ValueError(f"no corner {corner!r} (have {', '.join(CORNERS)})")
    return Path(folder or CASES) / SETS[set_name].format(corner=corner)


def effective_codes(i_ua):
    """The die's effective code at each code: (N_CODES - 1) (I(c) - I(0)) / (I(top) - I(0)) (module docstring)."""
    i = np.asarray(i_ua, dtype=float)
    if i.shape != (N_CODES,) or not np.all(np.isfinite(i)):
        raise ValueError(f"effective_codes: needs {N_CODES} finite currents")
    span = i[-1] - i[0]
    if not span > 0:
        raise ValueError("effective_codes: the top code's current is not above code 0's")
    return TOP * (i - i[0]) / span


# ----------------------------------------------------------------------------------------------- the binary stress
def binary_dice(seeds, sigma_unit_lsb=SIGMA_UNIT_LSB, base_units=BASE_UNITS, unit_ua=UNIT_UA):
    """{seed: currents (uA) at every code} of the binary DAC drawn with the stated spread (module docstring): leg k
    (2^k units) and the base leg each lognormal with relative sigma sigma_unit_lsb / sqrt(units); the draws of a seed:
    numpy's default_rng(seed), the base leg first, then legs 0 .. DAC_BITS - 1."""
    out = {}
    units = np.array([base_units] + [1 << k for k in range(design.DAC_BITS)], dtype=float)
    rel = sigma_unit_lsb / np.sqrt(units)
    s = np.sqrt(np.log1p(rel ** 2))
    codes = np.arange(N_CODES)
    bits = (codes[:, None] >> np.arange(design.DAC_BITS)[None, :]) & 1
    for seed in seeds:
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
            raise ValueError(f"binary_dice: a seed must be a whole number >= 0, not {seed!r}")
        z = np.random.default_rng(seed).standard_normal(units.size)
        leg = unit_ua * units * np.exp(s * z - s ** 2 / 2)
        out[seed] = leg[0] + bits @ leg[1:]
    return out


# ----------------------------------------------------------------------------------------------- the runs
@dataclass
class DieResult:
    seed: int
    preset_ok: bool
    cold_ok: bool
    preset_lock_us: float       # first assertion of lock (nan: never)
    cold_lock_us: float
    preset_why: str
    cold_why: str
    max_dnl: float              # the die's largest step less 1, LSB of its effective code
    min_dnl: float


def lock_hold(tr):
    """(ok, first lock time in us from the run's first edge, why): lock asserted, and from its first assertion to the
    end lock stays 1 and lol does not rise (a loss of lock drops lock at once; lol is sticky, and a loss before the
    first lock, a slip or TRACK's time bound, leaves it 1 from then on)."""
    on = np.nonzero(tr.lock == 1)[0]
    if on.size == 0:
        s = max(tr.start_index, 0)
        gears = np.bincount(tr.gear[s:], minlength=4)
        slips = int(np.sum(np.diff(tr.n_fb[s:]) != 1)) if tr.n_fb.size > s + 1 else 0
        return False, float("nan"), (f"never locked (state {int(tr.state[-1])}, gear {int(tr.gear[-1])}; edges by "
                                     f"gear {gears.tolist()}; {slips} fb counts not 1)")
    k = int(on[0])
    t = float(tr.t_s[k] - tr.t_s[0]) * 1e6
    drop = np.nonzero(tr.lock[k:] == 0)[0]
    rise = np.nonzero(np.diff(tr.lol[k:]) == 1)[0]
    if drop.size or rise.size:
        at = int(k + (drop[0] if drop.size else rise[0] + 1))
        return False, t, f"locked at {t:.2f} us, lost at edge {at}"
    return True, t, ""


def die_result(tuning, seed, i_ua=None, preset_cycles=PRESET_CYCLES, cold_cycles=COLD_CYCLES):
    """Both runs of one die (i_ua None: the table's straight line, no die)."""
    eff = None if i_ua is None else effective_codes(i_ua)
    p = cycle.Plant(tuning, osc_jitter_s=OSC_J, ref_jitter_s=REF_J, dac_codes=eff)
    band, c5 = cycle.preset_for(tuning)
    tr = cycle.run(p, n_cycles=preset_cycles, seed=seed, mode="preset", preset_band=band,
                   preset_code=int(round(c5)), step_s=STEP_S)
    ok_p, t_p, why_p = lock_hold(tr)
    tr = cycle.run(p, n_cycles=cold_cycles, seed=seed, mode="cold")
    ok_c, t_c, why_c = lock_hold(tr)
    dnl = np.diff(eff) - 1 if eff is not None else np.zeros(1)
    return DieResult(seed, ok_p, ok_c, t_p, t_c, why_p, why_c, float(dnl.max()), float(dnl.min()))


def _die_job(args):
    corner, seed, i_ua, pc, cc = args
    return die_result(cycle.corner_tuning(corner), seed, i_ua, pc, cc)


def corner_dice(corner, dice, jobs=1, preset_cycles=PRESET_CYCLES, cold_cycles=COLD_CYCLES):
    """[DieResult] of every die of {seed: currents} (a value None: the table's straight line) at a corner."""
    work = [(corner, s, dice[s], preset_cycles, cold_cycles) for s in sorted(dice)]
    if jobs > 1:
        import multiprocessing as mp
        with mp.get_context("fork").Pool(jobs) as pool:
            return pool.map(_die_job, work)
    return [_die_job(w) for w in work]


# ----------------------------------------------------------------------------------------------- command line
def _main(argv=None):
    """python3 -m egal.dice: how many of the 20 dice a corner lock and hold (module docstring)."""
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m egal.dice", description=__doc__.split("\n\n")[0])
    ap.add_argument("--set", default="binary", choices=tuple(SETS),
                    help="the DAC's dice: new (tests/cases/dac_<corner>.csv), binary (dac_binary_<corner>.csv, measured) or "
                         "stress (dac_stress_<corner>.csv, generated)")
    ap.add_argument("--folder", default=None, help="where the files are (default tests/cases)")
    ap.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    ap.add_argument("--ideal", action="store_true",
                    help="the table's straight line instead of the dice (20 runs of the same noise seeds)")
    ap.add_argument("--preset-cycles", type=int, default=PRESET_CYCLES)
    ap.add_argument("--cold-cycles", type=int, default=COLD_CYCLES)
    ap.add_argument("--jobs", type=int, default=1, help="runs at once (one process each)")
    ap.add_argument("--quiet", action="store_true", help="the counts alone, no line a failed die")
    a = ap.parse_args(argv)
    sets = {}
    try:
        for corner in a.corners:                 # every file read before any run: a bad one fails at once
            path = dac_path(a.set, corner, a.folder)
            dice = read_dac_csv(path)
            dice.pop(NOMINAL_SEED, None)         # bench dac's nominal netlist: not a die
            if len(dice) != N_DICE:
                raise ValueError(f"{path}: {len(dice)} dice, not {N_DICE}")
            sets[corner] = (path, {s: None for s in dice} if a.ideal else dice)
    except ValueError as exc:
        print(f"dice: cannot run: {exc}", file=sys.stderr)
        return 2
    total_ok = 0
    for corner, (path, dice) in sets.items():
        res = corner_dice(corner, dice, a.jobs, a.preset_cycles, a.cold_cycles)
        n_p = sum(r.preset_ok for r in res)
        n_c = sum(r.cold_ok for r in res)
        n_b = sum(r.preset_ok and r.cold_ok for r in res)
        total_ok += n_b
        tp = [r.preset_lock_us for r in res if r.preset_ok]
        tc = [r.cold_lock_us for r in res if r.cold_ok]
        src = "the table's straight line (no die)" if a.ideal else path.name
        print(f"{corner}: {n_b} of {len(res)} dice lock and hold in both runs (presets at the 5 GHz code, "
              f"{STEP_S * 1e12:+.0f} ps, {a.preset_cycles} cycles: {n_p}; cold start, {a.cold_cycles} cycles: "
              f"{n_c}); lock at most {max(tp) if tp else float('nan'):.2f} / {max(tc) if tc else float('nan'):.2f} "
              f"us from the first edge; {src}")
        if not a.quiet:
            for r in res:
                if not (r.preset_ok and r.cold_ok):
                    print(f"  die {r.seed} (steps {r.min_dnl + 1:+.1f} .. {r.max_dnl + 1:+.1f} LSB): "
                          f"preset: {r.preset_why or 'ok'}; cold: {r.cold_why or 'ok'}")
    return 0


if __name__ == "__main__":
    sys.exit(_main())

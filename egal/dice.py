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

The coarse-fine DAC (blocks/idac_cf.sp), set "cf": tests/cases/dac_cf_<corner>.csv, bench dac's cells of each seed
(egal.dacbench.read_cf_csv; seed 0, the nominal netlist, left out). A die's table of effective codes at every (c, f),
c_eff = 1023 (I(c, f) - I(0, 0)) / (I(63, 63) - I(0, 0)) (egal.dacsplit.cf_effective_table), goes to the Plant through
the split of the logic's 10-bit code (egal.dacsplit.CfSplit, Plant(dac_split=...)): the logic's code K is unchanged
and the split, logic the RTL does not hold yet, turns it into (c, f). The same two runs a die, the same counting; the
corner's lines also give each die's recentrings (the split's coarse moves) after the first lock in each run, and a
failed die's steps are those of its effective code along a ramp of K from 0 to 1023 and back through the split
(split_steps). What the
mapping leaves out is what it leaves out for the other sets: a die's gain and offset. The split reaches neither end
of the DAC (egal.dacsplit), and its K = 16 c + f reads some 0.95 of the effective code (the DAC's span, some 1 085
LSB, is mapped onto the table's 1 023 codes), so the preset at the table's 5 GHz code (the same K as for the other
sets) starts some 25 codes below 5 GHz on this DAC: the loop acquires that offset.

Command line: python3 -m egal.dice [--set binary|new|stress|cf] ... prints, at every corner, how many of the 20 dice lock and
hold (lock asserted, and neither a drop of lock nor lol after its first assertion to the run's end) in two runs each:
presets at the table's 5 GHz code with a +100 ps phase step over PRESET_CYCLES, and a cold start through the band
search over COLD_CYCLES (lol, sticky, may be 1 from a loss before the first lock); with bench logic's noise, seeded by the die. It fails (exit 2, the cause last on standard
error) on a missing or garbled file, or one without exactly 20 dice. With --set cf a line a corner gives the
recentrings a die, after the first lock and over each run. With --ramp it runs instead benches/ramp_sweep.py's ramp on
every die (die_ramp: every frequency moves by 1 % of 5 GHz over 10 us from a start edge, RAMP_STARTS, both signs,
presets at the 5 GHz code, +100 ps, no trim) and prints a line a corner and start edge (slips, new searches, the band,
losses of lock after the first lock, not locked at the end, the worst phase error, with a split the recentrings after
the first lock) and one a run that slipped, searched again, changed band, lost its lock or did not end locked; its exit
status is 0 whatever the runs show (the counts are the result).
"""

import csv
import io
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cycle, dacbench, dacsplit, design

__all__ = ["read_dac_csv", "read_dac_text", "effective_codes", "binary_dice", "dac_csv_text", "dac_path",
           "die_result", "corner_dice", "read_set", "split_steps", "corner_summary", "run_moves", "N_CODES", "N_DICE", "CORNERS", "SETS", "PRESET_CYCLES", "COLD_CYCLES",
           "STEP_S", "OSC_J", "REF_J", "die_ramp", "corner_ramps", "SIGMA_UNIT_LSB", "BASE_UNITS", "UNIT_UA"]

N_CODES = 1 << design.DAC_BITS
TOP = N_CODES - 1
N_DICE = 20
CORNERS = ("typical", "slow", "fast")
CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"
SETS = {"new": "dac_{corner}.csv", "binary": "dac_binary_{corner}.csv", "stress": "dac_stress_{corner}.csv",
        "cf": "dac_cf_{corner}.csv"}
CF_SETS = ("cf",)           # the sets of the coarse-fine DAC's cells (egal.dacbench.read_cf_csv), run through the split
NOMINAL_SEED = 0            # bench dac's nominal netlist in its files: not a die
HEADER = ["seed", "code", "i_ua"]

# the binary DAC's stress (blocks/idac.sp's header)
SIGMA_UNIT_LSB = 0.5        # current sigma of one unit fin, LSB: a leg of n fins 0.5 sqrt(n) LSB
BASE_UNITS = 3000           # the always-on base leg, units
UNIT_UA = 0.199             # uA a unit at typical (cancels in the effective code)

# the runs of a die (the measurement: presets at the 5 GHz code, a +100 ps step, 2500 cycles; a cold start
# through BIAS's 2048 cycles, the band search and the lock, with room for a retry and a hold)
PRESET_CYCLES = 2500
COLD_CYCLES = 7000
STEP_S = 100e-12
OSC_J, REF_J = 0.5e-12, 0.285e-12     # bench logic's noise (benches/logic_tb/cases.py)

# the ramp (benches/ramp_sweep.py's: every frequency moves by 1 % of 5 GHz over 10 us from a start edge, then holds;
# presets at the 5 GHz code, +100 ps, no trim)
RAMP_HZ_PER_S = 0.01 * design.F_TARGET / 10e-6
RAMP_S = 10e-6
RAMP_STARTS = (8, 130, 600, 1500)
RAMP_AFTER = 5000                     # edges after the start edge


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
    """The file of a set (SETS) at a corner."""
    if set_name not in SETS:
        raise ValueError(f"no DAC set {set_name!r} (have {', '.join(SETS)})")
    if corner not in CORNERS:
        raise ValueError(f"no corner {corner!r} (have {', '.join(CORNERS)})")
    return Path(folder or CASES) / SETS[set_name].format(corner=corner)


def read_set(set_name, corner, folder=None):
    """(path, {seed: die}) of a set at a corner, the nominal seed left out: a die is the currents at every code (uA)
    for the 10-bit sets, the table of effective codes [c, f] (egal.dacsplit.cf_effective_table) for the cf set.
    Raises ValueError on a missing or garbled file, or one without exactly N_DICE dice."""
    path = dac_path(set_name, corner, folder)
    if set_name in CF_SETS:
        dice = dacbench.read_cf_csv(path)
    else:
        dice = read_dac_csv(path)
    dice.pop(NOMINAL_SEED, None)             # bench dac's nominal netlist: not a die
    if len(dice) != N_DICE:
        raise ValueError(f"{path}: {len(dice)} dice, not {N_DICE}")
    if set_name in CF_SETS:
        dice = {s: dacsplit.cf_effective_table(d) for s, d in dice.items()}
    return path, dice


def split_steps(table):
    """The steps of a cf die's effective code along a ramp of K from 0 up to 1023 and back down to 0 through the
    split (a fresh split at K = 0): [1023 up steps, 1023 down steps], each down step with its sign turned so that
    every step of a monotonic path is above 0 (LSB of the effective code)."""
    sp = dacsplit.CfSplit(table)
    up = [sp.code(k) for k in range(N_CODES)]
    dn = [sp.code(k) for k in range(TOP, -1, -1)]
    return np.concatenate([np.diff(up), -np.diff(dn)])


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
    preset_moves: int = -1      # the split's coarse moves from the first lock to the run's end (-1: no split, or
    cold_moves: int = -1        # never locked)
    preset_moves_all: int = -1  # the split's coarse moves over the whole run (-1: no split)
    cold_moves_all: int = -1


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


def run_moves(tr):
    """(coarse moves from the first lock to the end, coarse moves over the run) of a run with a split (its
    Trace.extra["dac_split"]); the first is -1 when the run never locked."""
    c = tr.extra["dac_split"][:, 0]
    total = int(np.sum(np.diff(c) != 0))
    on = np.nonzero(tr.lock == 1)[0]
    if on.size == 0:
        return -1, total
    return int(np.sum(np.diff(c[int(on[0]):]) != 0)), total


def die_result(tuning, seed, i_ua=None, preset_cycles=PRESET_CYCLES, cold_cycles=COLD_CYCLES, cf_table=None):
    """Both runs of one die (i_ua None: the table's straight line, no die; cf_table: a coarse-fine die's table of
    effective codes [c, f], run through the split, egal.dacsplit.CfSplit, instead of i_ua)."""
    if cf_table is not None and i_ua is not None:
        raise ValueError("die_result: a die is either i_ua or cf_table, not both")
    eff = None if i_ua is None else effective_codes(i_ua)
    split = None if cf_table is None else dacsplit.CfSplit(cf_table)
    p = cycle.Plant(tuning, osc_jitter_s=OSC_J, ref_jitter_s=REF_J, dac_codes=eff, dac_split=split)
    band, c5 = cycle.preset_for(tuning)
    tr = cycle.run(p, n_cycles=preset_cycles, seed=seed, mode="preset", preset_band=band,
                   preset_code=int(round(c5)), step_s=STEP_S)
    ok_p, t_p, why_p = lock_hold(tr)
    mv_p = run_moves(tr) if split is not None else (-1, -1)
    tr = cycle.run(p, n_cycles=cold_cycles, seed=seed, mode="cold")
    ok_c, t_c, why_c = lock_hold(tr)
    mv_c = run_moves(tr) if split is not None else (-1, -1)
    if eff is not None:
        dnl = np.diff(eff) - 1
    elif split is not None:
        dnl = split_steps(cf_table) - 1
    else:
        dnl = np.zeros(1)
    return DieResult(seed, ok_p, ok_c, t_p, t_c, why_p, why_c, float(dnl.max()), float(dnl.min()),
                     mv_p[0], mv_c[0], mv_p[1], mv_c[1])


def die_ramp(tuning, seed, sign, k0, i_ua=None, cf_table=None, n_after=RAMP_AFTER):
    """One ramp run of a die (benches/ramp_sweep.py's run_one on the die: the ring's every frequency moves by sign
    1 % of 5 GHz over 10 us from edge k0, presets at the 5 GHz code, +100 ps, no trim): a dict of its figures, slips
    (fb counts not 1 from the filter's start), err_max_ps, searched (a band search again), band_kept, locked_end (lock
    over the last 256 edges), held (lock_hold: locked and never lost from the first lock), and with a split moves
    (coarse moves from the first lock to the end, -1: never locked) and moves_all."""
    if sign not in (1, -1) or isinstance(k0, bool) or not isinstance(k0, int) or k0 < 0:
        raise ValueError(f"die_ramp: sign {sign!r}, start {k0!r}")
    if cf_table is not None and i_ua is not None:
        raise ValueError("die_ramp: a die is either i_ua or cf_table, not both")
    from . import ctrl
    eff = None if i_ua is None else effective_codes(i_ua)
    split = None if cf_table is None else dacsplit.CfSplit(cf_table)
    p = cycle.Plant(tuning, osc_jitter_s=OSC_J, ref_jitter_s=REF_J, dac_codes=eff, dac_split=split,
                    drift_hz_per_s=sign * RAMP_HZ_PER_S, drift_start_s=k0 * design.T_REF,
                    drift_stop_s=k0 * design.T_REF + RAMP_S)
    b, c5 = cycle.preset_for(tuning)
    tr = cycle.run(p, n_cycles=k0 + n_after, seed=seed, mode="preset", preset_band=b, preset_code=int(round(c5)),
                   step_s=STEP_S, regs={"CTRL": ctrl.CTRL_SKIP_TRIM})
    s = tr.start_index
    mv = run_moves(tr) if split is not None else (-1, -1)
    return dict(seed=seed, sign=sign, start=k0, slips=int(np.sum(np.diff(tr.n_fb[s:]) != 1)),
                err_max_ps=float(np.abs(tr.err_s[s:]).max() * 1e12),
                searched=bool(np.any(tr.state[s:] == ctrl.S_CAL)), band_kept=bool(tr.band[-1] == b),
                locked_end=bool(np.all(tr.lock[-256:] == 1)), held=lock_hold(tr)[0], moves=mv[0], moves_all=mv[1])


def _ramp_job(args):
    corner, seed, sign, k0, die, cf, n_after = args
    tu = cycle.corner_tuning(corner)
    if cf and die is not None:
        return die_ramp(tu, seed, sign, k0, cf_table=die, n_after=n_after)
    return die_ramp(tu, seed, sign, k0, i_ua=die, n_after=n_after)


def corner_ramps(corner, dice, starts=RAMP_STARTS, jobs=1, cf=False, n_after=RAMP_AFTER):
    """[die_ramp's dict] of every die at a corner, both signs, every start edge (the die's seed the noise's)."""
    work = [(corner, s, sg, k0, dice[s], cf, n_after) for k0 in starts for sg in (1, -1) for s in sorted(dice)]
    if jobs > 1:
        import multiprocessing as mp
        with mp.get_context("fork").Pool(jobs) as pool:
            return pool.map(_ramp_job, work)
    return [_ramp_job(w) for w in work]


def _die_job(args):
    corner, seed, die, pc, cc, cf = args
    if cf and die is not None:
        return die_result(cycle.corner_tuning(corner), seed, None, pc, cc, cf_table=die)
    return die_result(cycle.corner_tuning(corner), seed, die, pc, cc)


def corner_dice(corner, dice, jobs=1, preset_cycles=PRESET_CYCLES, cold_cycles=COLD_CYCLES, cf=False):
    """[DieResult] of every die of {seed: currents} (a value None: the table's straight line) at a corner; cf: the
    values are coarse-fine dice's tables of effective codes (read_set of the cf set), run through the split."""
    work = [(corner, s, dice[s], preset_cycles, cold_cycles, cf) for s in sorted(dice)]
    if jobs > 1:
        import multiprocessing as mp
        with mp.get_context("fork").Pool(jobs) as pool:
            return pool.map(_die_job, work)
    return [_die_job(w) for w in work]


def corner_summary(res):
    """The counts of a corner's [DieResult] and its worsts: n, preset, cold, both (dice that lock and hold in each run
    and in both), preset_lock_us and cold_lock_us (the latest first lock among the dice that hold; nan when none),
    and, of the dice with a split, preset_moves and cold_moves (the most coarse moves after the first lock, -1 when
    none locked or no split) with the seed that made each (the lowest seed of a tie; None when none)."""
    res = sorted(res, key=lambda r: r.seed)
    out = dict(n=len(res), preset=sum(r.preset_ok for r in res), cold=sum(r.cold_ok for r in res),
               both=sum(r.preset_ok and r.cold_ok for r in res))
    for run in ("preset", "cold"):
        t = [getattr(r, f"{run}_lock_us") for r in res if getattr(r, f"{run}_ok")]
        out[f"{run}_lock_us"] = max(t) if t else float("nan")
        worst, who = -1, None
        for r in res:
            m = getattr(r, f"{run}_moves")
            if m > worst:
                worst, who = m, r.seed
        out[f"{run}_moves"], out[f"{run}_moves_seed"] = worst, who
    return out


# ----------------------------------------------------------------------------------------------- command line
def _main(argv=None):
    """python3 -m egal.dice: how many of the 20 dice a corner lock and hold (module docstring)."""
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m egal.dice", description=__doc__.split("\n\n")[0])
    ap.add_argument("--set", default="binary", choices=tuple(SETS),
                    help="the DAC's dice: new (tests/cases/dac_<corner>.csv), binary (dac_binary_<corner>.csv, measured), "
                         "stress (dac_stress_<corner>.csv, generated) or cf (dac_cf_<corner>.csv, the coarse-fine DAC's "
                         "cells, measured, through the split)")
    ap.add_argument("--folder", default=None, help="where the files are (default tests/cases)")
    ap.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    ap.add_argument("--ideal", action="store_true",
                    help="the table's straight line instead of the dice (20 runs of the same noise seeds)")
    ap.add_argument("--preset-cycles", type=int, default=PRESET_CYCLES)
    ap.add_argument("--cold-cycles", type=int, default=COLD_CYCLES)
    ap.add_argument("--jobs", type=int, default=1, help="runs at once (one process each)")
    ap.add_argument("--quiet", action="store_true", help="the counts alone, no line a failed die")
    ap.add_argument("--ramp", action="store_true",
                    help="instead of the two runs: the 1 %% ramp over 10 us (benches/ramp_sweep.py's) on every die, "
                         "both signs, from each of --ramp-starts")
    ap.add_argument("--ramp-starts", nargs="+", type=int, default=list(RAMP_STARTS))
    ap.add_argument("--ramp-after", type=int, default=RAMP_AFTER, help="edges after the start edge")
    a = ap.parse_args(argv)
    if a.jobs < 1 or a.preset_cycles < 1 or a.cold_cycles < 1 or a.ramp_after < round(RAMP_S / design.T_REF) \
            or any(k < 0 for k in a.ramp_starts):
        print(f"dice: cannot run: --jobs and the cycles must be 1 or more, --ramp-after {round(RAMP_S / design.T_REF)} "
              f"or more (the ramp's 10 us), every --ramp-start 0 or more", file=sys.stderr)
        return 2
    sets = {}
    try:
        for corner in a.corners:                 # every file read before any run: a bad one fails at once
            path, dice = read_set(a.set, corner, a.folder)
            sets[corner] = (path, {s: None for s in dice} if a.ideal else dice)
    except ValueError as exc:
        print(f"dice: cannot run: {exc}", file=sys.stderr)
        return 2
    if a.ramp:
        return _main_ramp(a, sets)
    total_ok = 0
    for corner, (path, dice) in sets.items():
        cf = a.set in CF_SETS and not a.ideal
        res = corner_dice(corner, dice, a.jobs, a.preset_cycles, a.cold_cycles, cf=cf)
        sm = corner_summary(res)
        total_ok += sm["both"]
        src = "the table's straight line (no die)" if a.ideal else path.name + (" through the split" if cf else "")
        print(f"{corner}: {sm['both']} of {sm['n']} dice lock and hold in both runs (presets at the 5 GHz code, "
              f"{STEP_S * 1e12:+.0f} ps, {a.preset_cycles} cycles: {sm['preset']}; cold start, {a.cold_cycles} "
              f"cycles: {sm['cold']}); lock at most {sm['preset_lock_us']:.2f} / {sm['cold_lock_us']:.2f} "
              f"us from the first edge; {src}")
        if cf:
            print(f"  recentrings after the first lock (preset / cold): at most {sm['preset_moves']} (die "
                  f"{sm['preset_moves_seed']}) / {sm['cold_moves']} (die {sm['cold_moves_seed']}); a die: "
                  + ", ".join(f"{r.seed} {r.preset_moves}/{r.cold_moves}" for r in res)
                  + " (-1: never locked); over the whole runs: "
                  + ", ".join(f"{r.seed} {r.preset_moves_all}/{r.cold_moves_all}" for r in res))
        if not a.quiet:
            for r in res:
                if not (r.preset_ok and r.cold_ok):
                    print(f"  die {r.seed} (steps {r.min_dnl + 1:+.1f} .. {r.max_dnl + 1:+.1f} LSB): "
                          f"preset: {r.preset_why or 'ok'}; cold: {r.cold_why or 'ok'}")
    return 0



def _main_ramp(a, sets):
    """--ramp: a line a corner and start edge, and one a run that slipped, searched again, changed band, did not hold
    its lock from the first lock or did not end locked."""
    for corner, (path, dice) in sets.items():
        cf = a.set in CF_SETS and not a.ideal
        rows = corner_ramps(corner, dice, a.ramp_starts, a.jobs, cf, a.ramp_after)
        src = "the table's straight line (no die)" if a.ideal else path.name + (" through the split" if cf else "")
        for x in rows:
            if x["slips"] or x["searched"] or not x["band_kept"] or not x["locked_end"] or not x["held"]:
                print(f"  {corner} {'up' if x['sign'] > 0 else 'down'} from edge {x['start']} die {x['seed']}: "
                      f"{x['slips']} slips, phase error up to {x['err_max_ps']:.0f} ps, searched again "
                      f"{int(x['searched'])}, in the preset band at the end {int(x['band_kept'])}, locked at the end "
                      f"{int(x['locked_end'])}, held from the first lock {int(x['held'])}"
                      + (f", recentrings after the first lock {x['moves']}" if cf else ""))
        for k0 in a.ramp_starts:
            r = [x for x in rows if x["start"] == k0]
            mv = [x["moves"] for x in r]
            print(f"{corner} ramp 1 % over 10 us from edge {k0}: {len(r)} runs ({len(dice)} dice, both signs, "
                  f"{a.ramp_after} edges after the start), {sum(x['slips'] > 0 for x in r)} slipped, "
                  f"{sum(x['searched'] for x in r)} searched again, {sum(not x['band_kept'] for x in r)} in another "
                  f"band, {sum(not x['held'] for x in r)} lost lock after the first, {sum(not x['locked_end'] for x in r)}"
                  f" not locked at the end; phase error at most {max(x['err_max_ps'] for x in r):.0f} ps"
                  + (f"; recentrings after the first lock {min(mv)} .. {max(mv)} a run (total {sum(m for m in mv if m > 0)})"
                     if cf else "") + f"; {src}")
    return 0


if __name__ == "__main__":
    sys.exit(_main())

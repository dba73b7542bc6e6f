#!/usr/bin/env python3
"""Design sweep of blocks/dcc_trim.sp (a scratch design aid, not a sign-off bench).

Runs copies of benches/dcc_trim_check.sp in which the trim code steps through 0..63 in one
transient: the first code is held from the start through SETTLE_S (the d2s's settling from its
DC start) and one HOLD_S more, each next code for HOLD_S (eight 5 GHz periods; the code changes
at the start of its hold, through the deck's kit-buffer resistance and wire), and the last
MEAS_PERIODS periods of each hold are measured from the waveforms of in (the d2s output), out
and the dcc_trim supply current.

Usage (from the project's root or anywhere; one ngspice thread a run, at most two at once):
    python3 benches/dcc_trim_sweep.py [--corners typical,slow,...] [--seeds 1-10] [--jobs 2]
                                      [--codes 0-63] [--step 0.5p] [--folder build/dcc_trim_sweep]
Corners: typical, typical_0c, typical_105c, slow, slow_0c, fast, fast_105c (default: all seven).
--seeds: mismatch runs, one per seed: delvtrand of every transistor of d2s and dcc_trim drawn
  from numpy default_rng(seed), N(0, sigma) with sigma = avt_mv_um / sqrt(nfin * 0.0705 um * L)
  mV, in the order the devices stand in blocks/d2s.sp and then blocks/dcc_trim.sp (d2s's draws
  come first, so for a given seed d2s gets the same offsets as in the d2s mismatch note). The
  load cell copy gets none. Seed 0 means no mismatch.
Prints, for each corner and seed, the per-code table on standard error and the figures as
`name = number` lines on standard output, prefixed by corner and seed:
    duty_centre_pct    duty of out at code 32
    duty_in_pct        duty of in (the d2s output) at code 32
    range_up_ps        high time at code 0 minus high time at code 32 (the trim's reach upwards)
    range_down_ps      high time at code 32 minus high time at code 63 (its reach downwards)
    step_edge_max_ps   the largest shift of one edge (rise or fall, each from its in edge) over
                       one code step, over the whole range
    step_high_max_ps   the largest change of the high time over one code step
    step_high_min_ps   the smallest (a negative value would be a step that goes backwards)
    backwards          code steps that raise the high time (a larger code must lower it)
    power_centre_uw    dcc_trim's supply power at code 32, power_max_uw the largest over codes
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from egal import measure, spice  # noqa: E402

FIN = 5e9
PERIOD = 1 / FIN
SETTLE_S = 6e-9
HOLD_S = 8 * PERIOD
MEAS_PERIODS = 2
CENTRE = 32
NBITS = 6
PDK = Path("/opt/pdk/asap7/models/ngspice")

# name: (model file, temperature C, vdd V, res/cap scale, ring swing top vtop V)
CORNERS = {
    "typical": ("7nm_TT.pm", 25, 0.70, 1.0, 0.50),
    "typical_0c": ("7nm_TT.pm", 0, 0.70, 1.0, 0.50),
    "typical_105c": ("7nm_TT.pm", 105, 0.70, 1.0, 0.50),
    "slow": ("7nm_SS.pm", 105, 0.665, 1.2, 0.40),
    "slow_0c": ("7nm_SS.pm", 0, 0.665, 1.2, 0.40),
    "fast": ("7nm_FF.pm", 0, 0.735, 0.8, 0.60),
    "fast_105c": ("7nm_FF.pm", 105, 0.735, 0.8, 0.60),
}


# ------------------------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------------------------
_DEVICE = re.compile(r"^(N\w+)\s.*\bnfin=(\d+)", re.IGNORECASE)
_LENGTH = re.compile(r"\bl=([0-9.]+)n\b", re.IGNORECASE)


def sigma_vt_v(nfin, l_nm, avt_mv_um=1.2):
    """Threshold sigma (V) of one device: avt_mv_um / sqrt(nfin * 0.0705 um * L um) mV."""
    if not (nfin >= 1 and l_nm > 0 and avt_mv_um > 0):
        raise ValueError(f"bad device: nfin {nfin!r}, L {l_nm!r} nm, avt {avt_mv_um!r}")
    return avt_mv_um / np.sqrt(nfin * 0.0705 * l_nm * 1e-3) * 1e-3


def with_mismatch(text, rng, avt_mv_um=1.2):
    """Return a block's text with `delvtrand=` (V) appended to each N-named device line, drawn
    N(0, sigma_vt_v) from rng in the order the lines stand. Returns (text, number of devices)."""
    out, n = [], 0
    for line in text.splitlines():
        m = _DEVICE.match(line)
        if m:
            lm = _LENGTH.search(line)
            if lm is None or "delvtrand" in line.lower():
                raise ValueError(f"device line without l=..n or with a delvtrand already: {line!r}")
            line += f" delvtrand={rng.normal(0.0, sigma_vt_v(int(m.group(2)), float(lm.group(1)), avt_mv_um)):.6e}"
            n += 1
        out.append(line)
    return "\n".join(out) + "\n", n


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------
def code_bits(code):
    """Trim bits of a code, MSB first (trim5 .. trim0)."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code < 2 ** NBITS):
        raise ValueError(f"trim code must be an integer 0..{2 ** NBITS - 1}, got {code!r}")
    return [(int(code) >> k) & 1 for k in range(NBITS - 1, -1, -1)]


def trim_sources(codes, vdd, settle=SETTLE_S, hold=HOLD_S, edge=20e-12):
    """PWL sources Vt5..Vt0 (nodes st5..st0): codes[0] from time 0, code i from settle + hold * i
    on (i >= 1), each change an `edge` long ramp that ends at that time."""
    for c in codes:
        code_bits(c)
    lines = []
    for k in range(NBITS - 1, -1, -1):
        lvl = [vdd * ((c >> k) & 1) for c in codes]
        pts = [f"0 {lvl[0]:g}"]
        for i in range(1, len(codes)):
            t = settle + hold * i
            pts.append(f"{t - edge:.6e} {lvl[i - 1]:g} {t:.6e} {lvl[i]:g}")
        lines.append(f"Vt{k} st{k} 0 pwl({' '.join(pts)})")
    return "\n".join(lines) + "\n"


def window(i, settle=SETTLE_S, hold=HOLD_S, periods=MEAS_PERIODS):
    """Measurement window (s) of the i-th code of a stepped run: the last `periods` periods of its
    hold, which ends at settle + hold * (i + 1)."""
    if i < 0 or periods * PERIOD > hold:
        raise ValueError(f"bad window: code index {i!r}, {periods!r} periods in a {hold!r} s hold")
    end = settle + hold * (i + 1)
    return end - periods * PERIOD, end


def make_deck(check_text, corner, codes, includes, tstep="0.5p", settle=SETTLE_S, hold=HOLD_S):
    """The sweep deck from benches/dcc_trim_check.sp: corner lines set, the TRIM block replaced by
    stepping sources, the CONTROL block by a run that writes in, out and i(Vddt)."""
    model, temp, vdd, scale, vtop = CORNERS[corner]
    d = check_text
    for old, new in ((".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm", f".include {PDK / model}"),
                     (".temp 25", f".temp {temp}"),
                     (".param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1 avt_mv_um=1.2",
                      f".param vdd={vdd} res_scale={scale} cap_scale={scale} wire_scale=1 avt_mv_um=1.2"),
                     (".param vtop=0.5", f".param vtop={vtop}"),
                     (".tran 0.5p 9n 0 0.5p uic", f".tran {tstep} {settle + hold * len(codes):.6e} 0 {tstep} uic")):
        if d.count(old) != 1:
            raise ValueError(f"the check deck must hold {old!r} exactly once")
        d = d.replace(old, new)
    for name, path in includes.items():
        old = f".include ../blocks/{name}.sp"
        if d.count(old) != 1:
            raise ValueError(f"the check deck must hold {old!r} exactly once")
        d = d.replace(old, f".include {path}")
    d = _replace_block(d, "TRIM", trim_sources(codes, vdd, settle, hold))
    ctl = (".save v(in) v(out) i(Vddt)\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n"
           "wrdata sweep.txt v(in) v(out) i(Vddt)\n.endc\n")
    return _replace_block(d, "CONTROL", ctl)


def _replace_block(text, mark, new):
    pat = re.compile(rf"^\* {mark}-BEGIN\n.*?^\* {mark}-END\n", re.MULTILINE | re.DOTALL)
    if len(pat.findall(text)) != 1:
        raise ValueError(f"the check deck must hold one {mark}-BEGIN ... {mark}-END block")
    return pat.sub(lambda _: new, text)


# ------------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------------
def code_point(t, vin, vout, level, t0, t1):
    """Figures of one code from the window [t0, t1] (s): out's high time and period (means over
    the whole cycles that rise inside the window), duty of out and of in, and the mean delay to
    each out edge in the window from the last in edge of the same sense before it (rise, fall;
    the delay must stay below one period). Returns a dict
    with high_s, period_s, duty_pct, duty_in_pct, rise_s, fall_s. Raises ValueError when the window
    holds fewer than one whole cycle of either signal or an out edge is missing."""
    def cycles(v):
        r = measure.edge_times(t, v, level, "rise")
        f = measure.edge_times(t, v, level, "fall")
        rw = r[(r >= t0) & (r <= t1)]
        highs, pers = [], []
        for a, b in zip(rw[:-1], rw[1:]):
            ff = f[(f > a) & (f < b)]
            if ff.size != 1:
                raise ValueError(f"not one falling edge between rising edges at {a:.4e} and {b:.4e} s")
            highs.append(ff[0] - a)
            pers.append(b - a)
        if not highs:
            raise ValueError(f"fewer than one whole cycle in [{t0:.4e}, {t1:.4e}] s")
        return np.mean(highs), np.mean(pers), r, f

    h_in, p_in, ri, fi = cycles(vin)
    h_out, p_out, ro, fo = cycles(vout)

    def delay(ein, eout):
        # each out edge in the window from the last in edge of the same sense before it
        ew = eout[(eout >= t0) & (eout <= t1)]
        d = []
        for e in ew:
            before = ein[ein < e]
            if before.size == 0:
                raise ValueError(f"no in edge before the out edge at {e:.4e} s")
            d.append(e - before[-1])
        if not d:
            raise ValueError(f"no out edge in [{t0:.4e}, {t1:.4e}] s")
        return float(np.mean(d))

    return {"high_s": float(h_out), "period_s": float(p_out), "duty_pct": 100 * h_out / p_out,
            "duty_in_pct": 100 * h_in / p_in, "rise_s": delay(ri, ro), "fall_s": delay(fi, fo)}


def trim_figures(codes, high_s, rise_s, fall_s, centre=CENTRE):
    """Figures of a sweep over consecutive codes (ascending by one). high_s, rise_s, fall_s: out's
    high time and the two edge delays at each code (s). Returns a dict in ps: range_up_ps
    (high(first code) - high(centre)), range_down_ps (high(centre) - high(last code)),
    step_edge_max_ps (largest |change| of either edge delay over one step), step_high_max_ps and
    step_high_min_ps (largest and smallest decrease of the high time over one step: a larger code
    must lower the high time, so a negative step_high_min_ps is a step that goes backwards),
    backwards (the number of such steps)."""
    codes = np.asarray(codes)
    arrs = [np.asarray(a, dtype=float) for a in (high_s, rise_s, fall_s)]
    if codes.ndim != 1 or codes.size < 3 or any(a.shape != codes.shape for a in arrs):
        raise ValueError("codes, high_s, rise_s and fall_s must be 1-D, equally long, at least 3")
    if not np.all(np.isfinite(np.concatenate(arrs))):
        raise ValueError("a figure is not finite")
    if not np.all(np.diff(codes) == 1):
        raise ValueError("codes must be consecutive and ascending")
    if centre not in codes:
        raise ValueError(f"the centre code {centre} is not in the sweep")
    high, rise, fall = arrs
    ic = int(np.flatnonzero(codes == centre)[0])
    dec = -np.diff(high)                       # decrease of the high time at each step
    edge = np.maximum(np.abs(np.diff(rise)), np.abs(np.diff(fall)))
    ps = 1e12
    return {"range_up_ps": (high[0] - high[ic]) * ps, "range_down_ps": (high[ic] - high[-1]) * ps,
            "step_edge_max_ps": float(edge.max()) * ps, "step_high_max_ps": float(dec.max()) * ps,
            "step_high_min_ps": float(dec.min()) * ps, "backwards": int(np.sum(dec < 0))}


# ------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------
def run_one(corner, seed, codes, folder, tstep):
    run = Path(folder) / f"{corner}_s{seed}"
    run.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(run)
    includes = {}
    rng = np.random.default_rng(seed) if seed else None
    for name in ("d2s", "dcc_trim"):
        text = (ROOT / "blocks" / f"{name}.sp").read_text()
        if rng is not None:
            text, _ = with_mismatch(text, rng)
        (run / f"{name}.sp").write_text(text)
        includes[name] = f"{name}.sp"
    deck = make_deck((ROOT / "benches" / "dcc_trim_check.sp").read_text(), corner, codes, includes, tstep)
    (run / "sweep.sp").write_text(deck)
    spice.run("sweep.sp", run, "sweep.log")
    d = spice.read_wrdata(run / "sweep.txt", ["time", "v(in)", "v(out)", "i(vddt)"])
    vdd = CORNERS[corner][2]
    rows = []
    for i, c in enumerate(codes):
        t0, t1 = window(i)
        p = code_point(d["time"], d["v(in)"], d["v(out)"], vdd / 2, t0, t1)
        p["power_w"] = measure.mean_power(d["time"], d["i(vddt)"], vdd, t0, t1)
        p["code"] = c
        rows.append(p)
    (run / "sweep.txt").unlink()
    return corner, seed, rows


def parse_range(text):
    out = []
    for part in text.split(","):
        a, _, b = part.partition("-")
        out += list(range(int(a), int(b) + 1)) if b else [int(a)]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--seeds", default="0")
    ap.add_argument("--codes", default="0-63")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--step", default="0.5p")
    ap.add_argument("--folder", default=str(ROOT / "build" / "dcc_trim_sweep"))
    a = ap.parse_args(argv)
    corners = a.corners.split(",")
    for c in corners:
        if c not in CORNERS:
            raise SystemExit(f"unknown corner {c!r}; known: {', '.join(CORNERS)}")
    if not 1 <= a.jobs <= 2:
        raise SystemExit("--jobs must be 1 or 2 (at most two ngspice runs at once)")
    codes = parse_range(a.codes)
    code_bits(codes[0]), code_bits(codes[-1])
    jobs = [(c, s) for c in corners for s in parse_range(a.seeds)]

    def guarded(cs):
        try:
            return run_one(cs[0], cs[1], codes, a.folder, a.step)
        except (RuntimeError, ValueError) as exc:       # reported after the others
            return cs[0], cs[1], exc

    with ThreadPoolExecutor(a.jobs) as ex:
        done = list(ex.map(guarded, jobs))
    failed = []
    for corner, seed, rows in done:
        tag = f"{corner}_s{seed}"
        if isinstance(rows, Exception):
            failed.append(f"{tag}: {rows}")
            continue
        print(f"# {tag}: code duty_pct duty_in_pct high_ps rise_ps fall_ps power_uw", file=sys.stderr)
        for r in rows:
            print(f"{tag} {r['code']:2d} {r['duty_pct']:7.3f} {r['duty_in_pct']:7.3f} {r['high_s'] * 1e12:8.3f} "
                  f"{r['rise_s'] * 1e12:8.3f} {r['fall_s'] * 1e12:8.3f} {r['power_w'] * 1e6:7.2f}", file=sys.stderr)
        byc = {r["code"]: r for r in rows}
        if CENTRE in byc:
            print(f"{tag}.duty_centre_pct = {byc[CENTRE]['duty_pct']:.3f}")
            print(f"{tag}.duty_in_pct = {byc[CENTRE]['duty_in_pct']:.3f}")
            print(f"{tag}.power_centre_uw = {byc[CENTRE]['power_w'] * 1e6:.2f}")
        if len(codes) >= 3 and CENTRE in byc:
            f = trim_figures(codes, [r["high_s"] for r in rows], [r["rise_s"] for r in rows],
                             [r["fall_s"] for r in rows])
            for k, v in f.items():
                print(f"{tag}.{k} = {v:.3f}" if isinstance(v, float) else f"{tag}.{k} = {v}")
        print(f"{tag}.power_max_uw = {max(r['power_w'] for r in rows) * 1e6:.2f}")
        sys.stdout.flush()
    if failed:
        for f in failed:
            print(f"Error: run {f}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

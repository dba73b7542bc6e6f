"""Plots for the EGAL datasheet: docs/plots/dco_tuning.png, docs/plots/dco_tuning_2x.png,
docs/plots/lock.png, docs/plots/phase_noise.png and docs/plots/duty_trim.png.

`python3 -m egal.plots` (make plots) draws them from the data that the benches wrote in the last
sign-off run or design run under build/signoff/: bench dco's dco_tuning.csv at the typical corner,
0 C, stated wire loads (schematic; the rows run the bench at 0 and 105 C only), and at the slow
corner, 105 C, with the stated and the doubled wire loads (dco_tuning_2x), bench loop's
loop_cycles.csv and printed figures (command.log) at every corner (schematic, closed loop: lock.png,
from the phase step on), bench model's phase_noise.csv at the slow corner (model, an estimate), and
bench dcc's dcc_sweep.csv of each corner that has one
(schematic, the nominal trim sweep at 5.0 GHz; drawn only where a run of bench dcc, which is out of the
sign-off run, left one). Each plot names the file that it was drawn from. A missing data file of the
other plots is an error.
"""

import csv
import re
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.patches import Patch, Rectangle  # noqa: E402

from . import design  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "docs" / "plots"


def newest(*patterns):
    found = sorted((p for pat in patterns for p in ROOT.glob(pat)), key=lambda p: p.stat().st_mtime)
    if not found:
        raise FileNotFoundError(f"no file matches {' or '.join(patterns)}: run the bench first")
    return found[-1]


def shown(path):
    """A data file's path as the plots print it: from the project's root where it lies inside it."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def save(fig, out, name):
    """Lays the figure out, writes it to out (default docs/plots/NAME) and closes it. Returns the path."""
    fig.tight_layout()
    target = Path(out) if out else OUT / name
    target.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(target)
    plt.close(fig)
    return target


def rows(path):
    with open(path) as f:
        lines = [ln for ln in f if not ln.startswith("#")]
    data = list(csv.DictReader(lines))
    if not data:
        raise ValueError(f"{path}: no data rows")
    return data


def dco_tuning(path):
    data = rows(path)
    bands = sorted({int(r["band"]) for r in data})
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for b in bands:
        pts = sorted((int(r["code"]), float(r["freq_ghz"])) for r in data if int(r["band"]) == b)
        ax.plot([p[0] for p in pts], [p[1] for p in pts], marker="o", ms=3, lw=1, label=f"{b}")
    ax.axhspan(4.0, 5.0, color="0.9", zorder=0)
    ax.set_xlabel("DAC code")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("EGAL oscillator tuning by band, typical, 0 C (schematic, bench dco)", fontsize=10)
    ax.set_xlim(left=0)
    ax.legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    fig.text(0.01, 0.01, f"data: {shown(path)}", fontsize=6)
    save(fig, None, "dco_tuning.png")


def dco_tuning_2x(single, doubled, out=None):
    """docs/plots/dco_tuning_2x.png: the tuning curves of every band at the stated wire loads (solid)
    and with every wire load doubled (dashed), from bench dco's dco_tuning.csv of two runs at the same
    corner and temperature (slow, 105 C: the corner with the least top frequency). Returns the path."""
    a, b = rows(single), rows(doubled)
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    bands = sorted({int(r["band"]) for r in a} | {int(r["band"]) for r in b})
    cmap = plt.get_cmap("viridis", max(len(bands), 2))
    for i, band in enumerate(bands):
        for data, style in ((a, "-"), (b, "--")):
            pts = sorted((int(r["code"]), float(r["freq_ghz"])) for r in data if int(r["band"]) == band)
            if pts:
                ax.plot([p[0] for p in pts], [p[1] for p in pts], style, lw=1, color=cmap(i))
    ax.plot([], [], "-", color="k", lw=1, label="wire loads as stated")
    ax.plot([], [], "--", color="k", lw=1, label="wire loads doubled")
    ax.axhspan(4.0, 5.0, color="0.9", zorder=0)
    ax.axhline(5.5, color="0.5", lw=0.6, ls=":")
    ax.set_xlabel("DAC code")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("EGAL oscillator tuning, slow, 105 C, stated and doubled wire loads (schematic, bench dco)",
                 fontsize=8)
    ax.set_xlim(left=0)
    ax.legend(fontsize=7, loc="upper left")
    fig.text(0.01, 0.01, f"data: {shown(single)}, {shown(doubled)}; dotted: 5.5 GHz", fontsize=5)
    return save(fig, out, "dco_tuning_2x.png")


LOCK_CORNERS = ("typical", "slow", "fast")
LOCK_COLUMNS = ("cycle", "t_ns", "phase_error_ps", "dac_code", "gear")
LOCK_FIGURES = ("preset_code", "step_ps", "phase_pp_ps", "hold_cycles", "settle_cycles", "gear_shifts",
                "first_cycle", "run_cycles")
LOCK_PP_PS = 20.0         # ps, the held peak-to-peak that the rows lock_typical and lock_corners allow
LOCK_ZOOM_PS = 40.0       # ps, half the span of the zoomed phase-error row about the held window's mid-range
FIG_TOL_PS = 0.002        # ps, a figure recomputed from loop_cycles.csv against the one that command.log
                          # prints: both are rounded to 0.001 ps from the same value


@dataclass
class LockMarks:
    """What the lock plot marks on one corner's record (lock_marks). x: reference cycles from the step,
    one a row of the record from the step's row on; err_ps, code: that row's phase error and DAC code;
    first: the step's row in the record (egal.loopdeck.figures' first: the cycle whose decision the logic
    first acts on); shifts: (x, gear) of each row after the step whose gear differs from the row before,
    with the new gear; start_gear: the gear at the step; held: (first x, last x) of the last hold_cycles
    rows (the cycles held after settling), None when none is held; pp_window: (first x, last x) of the
    `hold` rows, over which the bench takes phase_pp_ps; pp_ps, mid_ps: their peak-to-peak and
    mid-range; step_ps, hold_cycles, settle_cycles: the bench's figures, as recomputed and checked."""

    x: np.ndarray
    err_ps: np.ndarray
    code: np.ndarray
    first: int
    shifts: list
    start_gear: int
    held: tuple
    pp_window: tuple
    hold: int
    pp_ps: float
    mid_ps: float
    step_ps: float
    hold_cycles: int
    settle_cycles: int


def lock_marks(data, printed, hold=None):
    """The step's row, the gear shifts and the held window of one corner's record of bench loop.

    data: the rows of loop_cycles.csv (dicts of strings, columns LOCK_COLUMNS, in cycle order 0, 1, ...);
    printed: the bench's printed figures (a dict with LOCK_FIGURES); hold: the cycles over which the
    bench takes its held peak-to-peak (egal.loopbench.HOLD when None). The step's row, the settling and
    the held window come from egal.loopdeck.figures on the record and the preset code, as the bench
    computed them; each figure of the bench that the record gives again (step_ps, phase_pp_ps,
    hold_cycles, settle_cycles, gear_shifts, run_cycles) must equal the printed one, and first_cycle
    (counted from the reference's first edge, which may have no row where its error reaches half a
    period) must lie at or after the step's cycle counted from the first row. Cycles from the step are
    counted from the rows' times. Raises ValueError on a missing column or figure, a garbled value, rows
    out of order, times off the reference's period, or a record that disagrees with the printed figures.
    """
    from . import loopbench, loopdeck   # the bench's own modules, imported only where a lock plot is drawn

    hold = loopbench.HOLD if hold is None else int(hold)
    if not data:
        raise ValueError("lock record: no rows")
    missing = [k for k in LOCK_COLUMNS if k not in data[0]]
    if missing:
        raise ValueError(f"lock record: missing columns {missing}")
    lost = [k for k in LOCK_FIGURES if k not in printed]
    if lost:
        raise ValueError(f"lock figures: command.log prints no {lost}")
    try:
        cyc = np.array([int(r["cycle"]) for r in data])
        t_ns = np.array([float(r["t_ns"]) for r in data])
        err_ps = np.array([float(r["phase_error_ps"]) for r in data])
        code = np.array([int(r["dac_code"]) for r in data])
        gear = np.array([int(r["gear"]) for r in data])
        fig_in = {k: float(printed[k]) for k in LOCK_FIGURES}
    except (TypeError, ValueError) as exc:
        raise ValueError(f"lock record: a garbled value ({exc})") from None
    if not np.all(np.isfinite(np.concatenate([t_ns, err_ps]))):
        raise ValueError("lock record: a time or phase error is not finite")
    n = cyc.size
    if not np.array_equal(cyc, np.arange(n)) or np.any(np.diff(t_ns) <= 0):
        raise ValueError("lock record: rows out of cycle order (cycle 0, 1, ... at rising times)")
    rec = loopdeck.CycleRecord(t_ns * 1e-9, err_ps * 1e-12, code, gear)
    fig = loopdeck.figures(rec, int(fig_in["preset_code"]), hold)
    first = fig.first
    pp = float(np.ptp(err_ps[-hold:]))
    checks = [("step_ps", abs(err_ps[first]), FIG_TOL_PS), ("phase_pp_ps", pp, FIG_TOL_PS),
              ("hold_cycles", fig.hold_cycles, 0), ("settle_cycles", fig.settle_cycles, 0),
              ("gear_shifts", fig.gear_shifts, 0), ("run_cycles", n, 0)]
    bad = [f"{k} {v:g} from the record, {fig_in[k]:g} printed" for k, v, tol in checks
           if not abs(v - fig_in[k]) <= tol + 1e-9]
    if bad:
        raise ValueError("lock record and command.log disagree: " + "; ".join(bad))
    t_ref_ns = design.T_REF * 1e9
    xf = (t_ns - t_ns[first]) / t_ref_ns
    x_all = np.round(xf).astype(int)
    if np.any(np.abs(xf - x_all) > 0.05):
        raise ValueError("lock record: row times lie off whole reference periods from the step's")
    if fig_in["first_cycle"] < x_all[first] - x_all[0]:
        raise ValueError(f"lock record: first_cycle {fig_in['first_cycle']:g} printed, but the step's row lies "
                         f"{x_all[first] - x_all[0]} cycles after the first row")
    x = x_all[first:]
    shifts = [(int(x_all[k]), int(gear[k])) for k in range(first + 1, n) if gear[k] != gear[k - 1]]
    held = None
    if fig.hold_cycles > 0:
        if n - fig.hold_cycles < first:
            raise ValueError("lock record: the held window starts before the step")
        held = (int(x_all[n - fig.hold_cycles]), int(x_all[-1]))
    tail = err_ps[-hold:]
    return LockMarks(
        x=x, err_ps=err_ps[first:], code=code[first:], first=first, shifts=shifts, start_gear=int(gear[first]),
        held=held, pp_window=(int(x_all[n - hold]), int(x_all[-1])), hold=hold, pp_ps=pp,
        mid_ps=0.5 * float(tail.max() + tail.min()), step_ps=abs(float(err_ps[first])),
        hold_cycles=fig.hold_cycles, settle_cycles=fig.settle_cycles)


def printed_figures(path):
    """The figures that a bench printed (`name = value` lines) in its command.log, as a dict of strings."""
    out = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$", line)
            if m:
                out[m.group(1)] = m.group(2)
    if not out:
        raise ValueError(f"{path}: no printed figures")
    return out


def lock_folders(run_dir, corners=LOCK_CORNERS):
    """The corner folders of one run of bench loop (run_dir: its folder spec/loop, which holds one
    folder a corner), in the order of corners. Raises when a corner's record is missing."""
    run_dir = Path(run_dir)
    folders = [run_dir / c for c in corners]
    missing = [str(f) for f in folders if not (f / "loop_cycles.csv").is_file()]
    if missing:
        raise FileNotFoundError(f"no loop_cycles.csv in {', '.join(missing)}: run bench loop at every corner")
    return folders


def read_lock(folder):
    """(corner, LockMarks) of one corner's folder of bench loop: its loop_cycles.csv (whose first comment
    line names the corner) and the figures printed in its command.log."""
    folder = Path(folder)
    path = folder / "loop_cycles.csv"
    with open(path) as f:
        first = f.readline().strip()
    m = re.match(r"^# bench loop, corner (\w+):", first)
    if not m:
        raise ValueError(f"{path}: no comment line naming the corner")
    return m.group(1), lock_marks(rows(path), printed_figures(folder / "command.log"))


def lock(folders, run=None, out=None):
    """docs/plots/lock.png: the closed loop's lock after the phase step at each corner (schematic, bench
    loop), one column a corner from its folder (loop_cycles.csv and command.log; lock_folders gives a
    run's three): the phase error at the detector (all of it, and zoomed on the held window) and the DAC
    code against reference cycles from the step, with the gear shifts (dashed, labelled with the new
    gear), the cycles held after settling (shaded) and the rows' 20 ps peak-to-peak band about the
    mid-range of the last HOLD cycles, over which the bench takes phase_pp_ps. run: the text naming the
    run that wrote the data (None: the records' folders and times). Returns the path written."""
    if not folders:
        raise ValueError("lock: no corner folder given")
    marks = [read_lock(f) for f in folders]
    ncol = len(marks)
    fig, axes = plt.subplots(3, ncol, figsize=(3.9 * ncol, 7.2), dpi=110, sharex="all", squeeze=False,
                             gridspec_kw=dict(height_ratios=[1.0, 1.0, 0.9]))
    for j in range(1, ncol):
        axes[0, j].sharey(axes[0, 0])
        axes[1, j].sharey(axes[1, 0])
    lo = min(mk.mid_ps for _, mk in marks) - LOCK_ZOOM_PS
    hi = max(mk.mid_ps for _, mk in marks) + LOCK_ZOOM_PS
    holds = {mk.hold for _, mk in marks}
    if len(holds) != 1:
        raise ValueError(f"lock: the corners' held peak-to-peak spans differ ({sorted(holds)} cycles)")
    hold = holds.pop()
    for j, (corner, mk) in enumerate(marks):
        col = axes[:, j]
        for ax in col:
            if mk.held is not None:
                ax.axvspan(mk.held[0] - 0.5, mk.held[1] + 0.5, color="0.88", lw=0, zorder=0)
            for xs, _ in mk.shifts:
                ax.axvline(xs - 0.5, color="C3", lw=0.8, ls="--", zorder=1)
        for ax in col[:2]:
            ax.axhline(0, color="0.6", lw=0.5, zorder=1)
            ax.add_patch(Rectangle((mk.pp_window[0] - 0.5, mk.mid_ps - LOCK_PP_PS / 2),
                                   mk.pp_window[1] - mk.pp_window[0] + 1, LOCK_PP_PS,
                                   facecolor="C2", alpha=0.25, edgecolor="C2", lw=0.8, zorder=2))
            ax.plot(mk.x, mk.err_ps, marker=".", ms=2.5, lw=0.7, color="C0", zorder=3)
        col[1].set_ylim(lo, hi)
        col[2].plot(mk.x, mk.code, drawstyle="steps-post", lw=0.8, color="C0")
        col[2].set_xlabel("reference cycles from the step", fontsize=8)
        col[0].set_title(f"{corner}: step {mk.step_ps:.0f} ps\nheld pp {mk.pp_ps:.2f} ps, "
                         f"{mk.hold_cycles} cycles held, settle {mk.settle_cycles} cycles", fontsize=8)
        for xs, g in [(0.5, mk.start_gear)] + mk.shifts:
            col[0].text(xs, 0.97, f" gear {g}", transform=col[0].get_xaxis_transform(), fontsize=7,
                        color="C3", ha="left", va="top")
        col[1].text(0.98, 0.04, f"held pp {mk.pp_ps:.2f} ps over the last {hold} cycles",
                    transform=col[1].transAxes, fontsize=7, ha="right", va="bottom")
        for ax in col:
            ax.tick_params(labelsize=7)
    xmax = max(mk.x[-1] for _, mk in marks) + 2
    axes[0, 0].set_xlim(-2, xmax)
    axes[0, 0].set_ylabel("phase error (ps)", fontsize=8)
    axes[1, 0].set_ylabel("phase error (ps), zoomed", fontsize=8)
    axes[2, 0].set_ylabel("DAC code", fontsize=8)
    axes[1, 0].legend(handles=[Patch(color="0.88", label="held after settling (hold_cycles)"),
                               Patch(facecolor="C2", alpha=0.4, edgecolor="C2",
                                     label=f"{LOCK_PP_PS:g} ps band (rows' held pp limit)"),
                               Line2D([], [], color="C3", lw=0.8, ls="--", label="gear shift (to the gear named)")],
                      fontsize=6, loc="upper right")
    fig.suptitle("EGAL lock after a phase step, closed loop on transistors with the logic co-simulated "
                 "(schematic, bench loop)", fontsize=9)
    if run is None:
        when = sorted(datetime.fromtimestamp((Path(f) / "loop_cycles.csv").stat().st_mtime, timezone.utc)
                      for f in folders)
        run = f"the runs of bench loop that wrote the records, {when[0]:%Y-%m-%d %H:%M} to {when[-1]:%Y-%m-%d %H:%M} UTC"
    parents = {Path(f).resolve().parent for f in folders}
    if len(parents) == 1 and len(folders) > 1:
        names = f"{shown(parents.pop())}/{{{','.join(Path(f).resolve().name for f in folders)}}}/loop_cycles.csv"
    else:
        names = ", ".join(shown(Path(f) / "loop_cycles.csv") for f in folders)
    fig.text(0.005, 0.028, f"run: {run}; data: {names} and the figures in each folder's command.log",
             fontsize=5.5)
    fig.text(0.005, 0.008, "cycle 0: the reference edge whose decision the logic first acts on (the step); "
             f"held pp: peak to peak over the last {hold} cycles (phase_pp_ps); band: {LOCK_PP_PS:g} ps about "
             "their mid-range; settle: cycles from the step until the error stays within 20% of the step "
             "from its final mean", fontsize=5.5)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    target = Path(out) if out else OUT / "lock.png"
    target.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(target)
    plt.close(fig)
    return target


def phase_noise(path, out=None):
    """docs/plots/phase_noise.png from bench model's phase_noise.csv (f_hz and L in dBc/Hz of each source
    at the output and the total): the estimate from .noise and the impulse sensitivity function (model).
    The corner is read from the file's first comment line. Returns the path written."""
    path = Path(path)
    with open(path) as f:
        first = f.readline().strip()
    if not first.startswith("#"):
        raise ValueError(f"{path}: no comment line naming the run")
    data = rows(path)
    need = ["f_hz", "ring_dbc", "dac_dbc", "ref_dbc", "limit_cycle_dbc", "total_dbc"]
    missing = [k for k in need if k not in data[0]]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")
    f = [float(r["f_hz"]) for r in data]
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for key, label, style in (("ring_dbc", "ring (ISF and .noise)", "-"), ("dac_dbc", "DAC current noise", "-"),
                              ("ref_dbc", "reference floor x N^2", "--"),
                              ("limit_cycle_dbc", "bang-bang limit cycle", ":"), ("total_dbc", "total", "-")):
        ax.semilogx(f, [float(r[key]) for r in data], style, lw=2.0 if key == "total_dbc" else 1.0,
                    color="k" if key == "total_dbc" else None, label=label)
    ax.axvspan(1e6, 1e8, color="0.93", zorder=0)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L (dBc/Hz) at 5.0 GHz")
    head = first.lstrip("# ").split(":")[0]
    corner = head.split("corner", 1)[1].strip() if "corner" in head else head
    ax.set_title(f"EGAL phase noise by source, closed loop ({corner}; model, an estimate)", fontsize=9)
    ax.set_ylim(bottom=max(-170.0, ax.get_ylim()[0]))
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.text(0.01, 0.01, f"data: {shown(path)}; shaded: the 1-100 MHz band of the jitter figure", fontsize=6)
    return save(fig, out, "phase_noise.png")


def duty_trim(paths, out=None):
    """docs/plots/duty_trim.png from bench dcc's dcc_sweep.csv of one or more corners (code, delay_rise_ps,
    delay_fall_ps, duty_pct): clk_out's duty against the trim code, and each edge's delay from the centre
    code's (schematic, nominal). The corner is read from each file's first comment line. Returns the path."""
    if not paths:
        raise ValueError("duty_trim: no dcc_sweep.csv given")
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    names = []
    for path in paths:
        path = Path(path)
        with open(path) as f:
            first = f.readline().strip()
        if not first.startswith("#") or "corner" not in first:
            raise ValueError(f"{path}: no comment line naming the corner")
        corner = first.split("corner", 1)[1].split(":")[0].strip()
        data = rows(path)
        need = ["code", "delay_rise_ps", "delay_fall_ps", "duty_pct"]
        missing = [k for k in need if k not in data[0]]
        if missing:
            raise ValueError(f"{path}: missing columns {missing}")
        code = [int(r["code"]) for r in data]
        centre = {int(r["code"]): r for r in data}.get(len(code) // 2)
        if centre is None:
            raise ValueError(f"{path}: no centre code {len(code) // 2}")
        line, = axes[0].plot(code, [float(r["duty_pct"]) for r in data], lw=1.0, label=corner)
        for key, style in (("delay_rise_ps", "-"), ("delay_fall_ps", "--")):
            axes[1].plot(code, [float(r[key]) - float(centre[key]) for r in data], style, lw=1.0,
                         color=line.get_color())
        names.append(shown(path))
    axes[0].axhspan(48, 52, color="0.93", zorder=0)
    axes[0].axhline(50, color="0.6", lw=0.5)
    axes[0].set_ylabel("clk_out duty (%)")
    axes[0].legend(fontsize=7)
    axes[1].set_ylabel("edge delay from centre (ps)")
    axes[1].set_xlabel("trim code")
    axes[0].set_title("EGAL duty against trim code at 5.0 GHz (schematic, bench dcc, nominal)", fontsize=9)
    axes[1].text(0.01, 0.02, "solid: rising edge; dashed: falling edge", transform=axes[1].transAxes, fontsize=7)
    fig.text(0.01, 0.005, "data: " + ", ".join(names) + "; shaded: 48 to 52 %", fontsize=5)
    return save(fig, out, "duty_trim.png")


def main(argv):
    OUT.mkdir(parents=True, exist_ok=True)
    dco = Path(argv[1]) if len(argv) > 1 else newest(
        "build/signoff/*/spec/dco/typical_temp_0/dco_tuning.csv",
        "build/signoff/*/spec/dco/typical_temp_0.0_wire_scale_1.0/dco_tuning.csv")
    # bench loop: argv[2] is a run's folder spec/loop (one folder a corner); else each corner's newest record
    loops = (lock_folders(Path(argv[2])) if len(argv) > 2 else
             [newest(f"build/signoff/*/spec/loop/{c}/loop_cycles.csv").parent for c in LOCK_CORNERS])
    pn = Path(argv[3]) if len(argv) > 3 else newest("build/signoff/*/spec/model/slow/phase_noise.csv")
    dco_tuning(dco.resolve())
    single = newest("build/signoff/*/spec/dco/slow_temp_105/dco_tuning.csv")
    doubled = newest("build/signoff/*/spec/dco/slow_temp_105_wire_scale_2/dco_tuning.csv")
    dco_tuning_2x(single.resolve(), doubled.resolve())
    lock([p.resolve() for p in loops])
    phase_noise(pn.resolve())
    # bench dcc's plot is drawn where a run of it left data (the sign-off run, or make dcc)
    sweeps = [newest(f"build/signoff/*/spec/dcc/{c}/dcc_sweep.csv") for c in ("typical", "slow", "fast")
              if list(ROOT.glob(f"build/signoff/*/spec/dcc/{c}/dcc_sweep.csv"))]
    if sweeps:
        duty_trim([p.resolve() for p in sweeps])
    else:
        print("plots: docs/plots/duty_trim.png not drawn: no run of bench dcc under build/signoff (make dcc)")
    print(f"plots: docs/plots/dco_tuning.png from {dco}, docs/plots/dco_tuning_2x.png from {single} and "
          f"{doubled}, docs/plots/lock.png from {', '.join(map(str, loops))}, "
          f"docs/plots/phase_noise.png from {pn}" + (f", docs/plots/duty_trim.png from {', '.join(map(str, sweeps))}" if sweeps else ""))


if __name__ == "__main__":
    main(sys.argv)

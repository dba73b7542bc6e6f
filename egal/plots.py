"""Plots for the EGAL datasheet: docs/plots/dco_tuning.png, docs/plots/dco_tuning_2x.png,
docs/plots/lock_typical.png, docs/plots/phase_noise.png and docs/plots/duty_trim.png.

`python3 -m egal.plots` (make plots) draws them from the data that the benches wrote in the last
sign-off run or design run under build/signoff/: bench dco's dco_tuning.csv at the typical corner,
0 C, stated wire loads (schematic; the rows run the bench at 0 and 105 C only), and at the slow
corner, 105 C, with the stated and the doubled wire loads (dco_tuning_2x), bench loop's
loop_cycles.csv at the typical corner (schematic, closed loop) and bench model's phase_noise.csv at
the slow corner (model, an estimate), and bench dcc's dcc_sweep.csv of each corner that has one
(schematic, the nominal trim sweep at 5.0 GHz; drawn only where a run of bench dcc, which is out of the
sign-off run, left one). Each plot names the file that it was drawn from. A missing data file of the
other plots is an error.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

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


def lock_transient(path):
    data = rows(path)
    t = [float(r["t_ns"]) for r in data]
    fig, axes = plt.subplots(3, 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    axes[0].plot(t, [float(r["phase_error_ps"]) for r in data], marker=".", ms=3, lw=0.8)
    axes[0].set_ylabel("phase error (ps)")
    axes[0].axhline(0, color="0.6", lw=0.5)
    axes[1].step(t, [int(r["dac_code"]) for r in data], where="post", lw=0.8)
    axes[1].set_ylabel("DAC code")
    axes[2].step(t, [int(r["gear"]) for r in data], where="post", lw=0.8)
    axes[2].set_ylabel("gear")
    axes[2].set_yticks([0, 1, 2, 3], ["0 acq", "1", "2", "3 track"])
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title("EGAL lock from a phase step at typical (schematic, bench loop)", fontsize=10)
    fig.text(0.01, 0.01, f"data: {shown(path)}", fontsize=6)
    save(fig, None, "lock_typical.png")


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
    loop = Path(argv[2]) if len(argv) > 2 else newest("build/signoff/*/spec/loop/typical/loop_cycles.csv")
    pn = Path(argv[3]) if len(argv) > 3 else newest("build/signoff/*/spec/model/slow/phase_noise.csv")
    dco_tuning(dco.resolve())
    single = newest("build/signoff/*/spec/dco/slow_temp_105/dco_tuning.csv")
    doubled = newest("build/signoff/*/spec/dco/slow_temp_105_wire_scale_2/dco_tuning.csv")
    dco_tuning_2x(single.resolve(), doubled.resolve())
    lock_transient(loop.resolve())
    phase_noise(pn.resolve())
    # bench dcc is out of the sign-off run (signoff/dcc.toml): its plot is drawn where a run of it left data
    sweeps = [newest(f"build/signoff/*/spec/dcc/{c}/dcc_sweep.csv") for c in ("typical", "slow", "fast")
              if list(ROOT.glob(f"build/signoff/*/spec/dcc/{c}/dcc_sweep.csv"))]
    if sweeps:
        duty_trim([p.resolve() for p in sweeps])
    else:
        print("plots: docs/plots/duty_trim.png not drawn: no run of bench dcc under build/signoff (make dcc)")
    print(f"plots: docs/plots/dco_tuning.png from {dco}, docs/plots/dco_tuning_2x.png from {single} and "
          f"{doubled}, docs/plots/lock_typical.png from {loop}, "
          f"docs/plots/phase_noise.png from {pn}" + (f", docs/plots/duty_trim.png from {', '.join(map(str, sweeps))}" if sweeps else ""))


if __name__ == "__main__":
    main(sys.argv)

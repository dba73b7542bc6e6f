#!/usr/bin/env python3
"""Bench loop: the EGAL loop closed on transistors, the logic acting through d_cosim.

A command bench of the sign-off command (one run a corner). It works in $SIGNOFF_DIR and builds
its decks from $SIGNOFF_HEADER (models, temperature, corner parameters), $SIGNOFF_NETLIST (every
leaf block and the kit cells) and the parent netlists blocks/dco.sp, blocks/div16.sp and
blocks/egal_analog.sp. Steps, all at this corner:

1. Open-loop tuning (the presets). egal_analog with static band and code levels, no reference edge,
   its clk_out loaded by the link, from the closed loop's own start (divider stages high). A binary
   search over the bands at code 128 finds the band nearest 5.0 GHz; one more code of that band gives
   the code for 5.0 GHz (interpolated) and the local gain; a run at that preset band and code gives
   the feedback edges at the detector's d pin, from the same start as the closed loop.
2. Placing the step: the reference source is delayed so that, at the detector, the feedback (its
   edge train from step 1, extended at its measured period) lags the reference by STEP_PS at the edge
   whose decision the logic first acts on.
3. The closed loop (egal.loopdeck): egal_analog as transistors, the logic through d_cosim (Icarus),
   every logic output through a kit BUFx2_ASAP7_75t_R and every logic input taken from one, the link
   load on clk_out, the reference from 100 ohm with 25 ps 20-80% edges. N_CYCLES reference cycles.

Figures (standard output, `name = number`; egal.loopdeck.figures):
  step_ps      |phase error| at the detector's pins at the edge whose decision the logic first acts on
  phase_pp_ps  peak-to-peak phase error over the last HOLD reference cycles of the run
  hold_cycles  reference cycles from settling to the end of the run; settled = the phase error stays
               within 20% of the step from its mean over the last HOLD cycles
  gear_shifts  gear changes the logic made in the run
  power_mw     mean power of egal_analog (loop and buffer; the corrector is not built yet) over the
               last HOLD cycles, from its own supply source
and, for the record: kdco_mhz_lsb, preset_band, preset_code, preset_f_ghz, settle_cycles.
The per-cycle data (phase error, DAC code, gear) goes to $SIGNOFF_DIR/loop_cycles.csv. The CPU time
of each part goes to standard error. A simulation that fails, aborts or measures nothing makes the
bench exit non-zero.
"""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from egal import design, loopdeck, measure, spice  # noqa: E402

T_REF = design.T_REF
F_TARGET = design.F_TARGET
STEP_PS = 150.0           # ps, the phase step placed at the detector (the row asks >= 100)
RST_EDGES = 3             # reference edges held in reset while the ring starts
N_CYCLES = 100            # reference cycles of the closed-loop run
HOLD = 64                 # reference cycles held after settling (the row asks >= 64)
TSTEP = 4e-12             # s, maximum time step (trap): 50 steps a 5 GHz period; checked by halving
                          # it once (docs/notes/loop-cost.md)
OPEN_NS = 3.0             # ns, length of each open-loop point of the band search and code step
OPEN_SKIP_NS = 1.0        # ns, the ring's start, left out of the frequency
PLACE_NS = 6.0            # ns, length of the open-loop run at the presets (feedback edges)
CODE_MID = 128
PLACE_REF_S = 1.0e-9      # s, start of the reference source in the open-loop run at the presets
PARENTS = ["blocks/dco.sp", "blocks/div16.sp", "blocks/egal_analog.sp"]
# The logic's first cut: its wrapper has no register defaults for the gains, so the bench passes them
# (powers of two in 1/256 LSB, from the measured gain: ACQ_PS and TRK_PS of phase a cycle).
ACQ_PS, TRK_PS, SHIFT_AFTER, FRAC_BITS = 20.0, 2.5, 4, 8
WRAPPER = loopdeck.Wrapper(
    inputs=(loopdeck.Port("fb"), loopdeck.Port("early"), loopdeck.Port("clk_ref")),
    outputs=(loopdeck.Port("gear", False),) + loopdeck._bus("band", design.BAND_BITS)
    + loopdeck._bus("dac", design.DAC_BITS),
)
# the edge (0 = first) whose decision the logic first acts on: reset over RST_EDGES edges, released at
# the next falling edge, two edges load the presets, and the third acts on the decision of the second
FIRST_ACT = RST_EDGES + 1


def die(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def note(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def env(name):
    value = os.environ.get(name)
    if not value:
        die(f"${name} is not set: run this bench through the sign-off command")
    return value


DIR = Path(env("SIGNOFF_DIR"))
HEADER = Path(env("SIGNOFF_HEADER"))
NETLIST = Path(env("SIGNOFF_NETLIST"))
VDD = float(env("SIGNOFF_VDD"))
CORNER = env("SIGNOFF_CORNER")


def run_stats(log_text):
    """(accepted time points, transient Newton iterations) from a log with `rusage all`."""
    import re
    pts = re.search(r"Accepted timepoints\s*=\s*(\d+)", log_text)
    its = re.search(r"Transient iterations\s*=\s*(\d+)", log_text)
    if not (pts and its):
        raise RuntimeError("the log holds no rusage figures (accepted time points, iterations)")
    return int(pts.group(1)), int(its.group(1))


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


# --------------------------------------------------------------------------------------------
# 1. Open-loop tuning
# --------------------------------------------------------------------------------------------
def open_deck(band, code, tstop_ns, record, ref_delay=None):
    """egal_analog with static band and code levels, from the closed loop's start. ref_delay: None
    holds the reference input low; a delay (s) feeds the closed loop's reference from that time."""
    parents = "\n".join(f".include {(ROOT / p).resolve()}" for p in PARENTS)
    band_src = "\n".join(f"Vb{k} band{k} 0 {b * VDD:.4f}" for k, b in zip(range(3, -1, -1), bits(band, 4)))
    dac_src = "\n".join(f"Vc{k} dac{k} 0 {b * VDD:.4f}" for k, b in zip(range(7, -1, -1), bits(code, 8)))
    ic = " ".join(f"v(xana.xdiv.q{k})={VDD:.4f}" for k in range(1, 5))
    if ref_delay is None:
        ref = "* the reference input is held low (no edge)\nVref ref 0 0"
    else:
        tr = loopdeck.REF_RISE_S
        ref = ("* the reference: a pulse through 100 ohm with 25 ps 20-80% edges, as in the closed loop\n"
               f"Vref refsrc 0 pulse(0 {{vdd}} {ref_delay:.6e} {tr:.4e} {tr:.4e} {T_REF / 2 - tr:.6e} {T_REF:.6e})\n"
               "Rref refsrc ref 100")
    return f"""* loop bench: open-loop tuning, band {band} code {code} ({CORNER})
.include {HEADER}
.include {NETLIST}
{parents}
.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-6 xtrtol=7 klu
* The static band and code bits are DC levels from sources: they stand for static logic levels.
* fb and clk_ref are loaded by kit BUFx2 cells, the logic's input cells.
Vdd vdd 0 {{vdd}}
{ref}
{band_src}
{dac_src}
xana ref clk_out band3 band2 band1 band0 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 early fb clk_ref vdd 0 egal_analog
xi_fb 0 vdd fb i_fb BUFx2_ASAP7_75t_R
xi_clk 0 vdd clk_ref i_clk BUFx2_ASAP7_75t_R
Clink clk_out 0 {{5f*wire_scale*cap_scale}}
xlink 0 vdd clk_out clk_link INVx4_ASAP7_75t_R
.ic {ic}
.save v(clk_out) v(fb) v(clk_ref)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {TSTEP:.4e} {tstop_ns}n uic
rusage all
wrdata {record} v(clk_out) v(fb) v(clk_ref)
.endc
.end
"""


def open_point(band, code, tstop_ns=OPEN_NS, ref_delay=None):
    """Frequency (Hz) of clk_out after OPEN_SKIP_NS, the feedback's and the detector's reference
    rising edges (s)."""
    name = f"open_b{band}_c{code}_{int(tstop_ns)}"
    deck = DIR / f"{name}.sp"
    deck.write_text(open_deck(band, code, tstop_ns, f"{name}.txt", ref_delay))
    spice.run(deck, DIR, f"{name}.log")
    data = spice.drop_repeated_times(
        spice.read_wrdata(DIR / f"{name}.txt", ["time", "v(clk_out)", "v(fb)", "v(clk_ref)"]))
    (DIR / f"{name}.txt").unlink()
    clk = measure.edge_times(data["time"], data["v(clk_out)"], VDD / 2, "rise")
    clk = clk[clk > OPEN_SKIP_NS * 1e-9]
    if clk.size < 3:
        die(f"band {band} code {code}: {clk.size} rising edges of clk_out between {OPEN_SKIP_NS} and "
            f"{tstop_ns} ns, fewer than the 3 that its frequency needs (bench dco counts stalls)")
    fb = measure.edge_times(data["time"], data["v(fb)"], VDD / 2, "rise")
    ref = measure.edge_times(data["time"], data["v(clk_ref)"], VDD / 2, "rise")
    f = measure.frequency(clk)
    note(f"open loop: band {band} code {code}: {f / 1e9:.4f} GHz")
    return f, fb, ref


def find_band():
    """Binary search (frequency falls as the band rises) for the band whose code-128 frequency is
    nearest F_TARGET. Returns (band, {band: frequency})."""
    n = 1 << design.BAND_BITS
    seen = {}

    def f_at(b):
        if b not in seen:
            seen[b] = open_point(b, CODE_MID)[0]
        return seen[b]

    lo, hi = 0, n - 1                 # invariant once tested: f(lo) >= target > f(hi)
    if f_at(lo) < F_TARGET:
        return lo, seen
    if f_at(hi) >= F_TARGET:
        return hi, seen
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if f_at(mid) >= F_TARGET:
            lo = mid
        else:
            hi = mid
    band = lo if abs(seen[lo] - F_TARGET) <= abs(seen[hi] - F_TARGET) else hi
    return band, seen


def presets():
    """Preset band and code for 5.0 GHz, the local gain (Hz per LSB), the frequency at the presets
    and the feedback edges of the run at the presets."""
    band, seen = find_band()
    f_mid = seen[band]
    other = CODE_MID - 32 if f_mid > F_TARGET else CODE_MID + 32
    f_other = open_point(band, other)[0]
    kdco = (f_mid - f_other) / (CODE_MID - other)
    if not kdco > 0:
        die(f"band {band}: frequency does not rise with the code ({f_other / 1e9:.4f} GHz at {other}, "
            f"{f_mid / 1e9:.4f} GHz at {CODE_MID})")
    code = int(round(CODE_MID + (F_TARGET - f_mid) / kdco))
    if not 0 <= code < (1 << design.DAC_BITS):
        die(f"band {band}: 5.0 GHz lies outside the codes (code {code})")
    f_preset, fb, ref = open_point(band, code, PLACE_NS, ref_delay=PLACE_REF_S)
    if fb.size < 1 or ref.size < 1:
        die(f"open loop at the presets: {fb.size} feedback and {ref.size} reference edges in {PLACE_NS} ns")
    # from the source's start to the reference edge at the detector: half the source's ramp and the refbuf
    ref_lag = ref[0] - PLACE_REF_S
    return band, code, kdco, f_preset, fb, ref_lag


def place_step(fb, f_preset, ref_lag):
    """Delay of the reference source so that the feedback lags the reference edge number FIRST_ACT
    by STEP_PS at the detector. fb: the feedback's rising edges of the open-loop run; its later
    edges are taken at its measured period N_DIV / f_preset. ref_lag: the delay from the source's
    start to the reference edge at the detector."""
    t_fb = fb[-1]
    t_div = design.N_DIV / f_preset
    delay = t_fb - STEP_PS * 1e-12 - ref_lag - FIRST_ACT * T_REF
    # the feedback edge train continues: move the target by whole feedback periods so that the
    # source's first edge comes 0.3 ns or later
    k = math.ceil((0.3e-9 - delay) / t_div)
    return delay + max(k, 0) * t_div


# --------------------------------------------------------------------------------------------
# 2. The closed loop
# --------------------------------------------------------------------------------------------
def compile_logic():
    vvp = DIR / "egal_cosim.vvp"
    sources = [str(ROOT / "benches/egal_cosim.sv")] + sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + sources, capture_output=True, text=True)
    if done.returncode != 0:
        die(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return vvp


def loop_gains(kdco):
    """The first cut's gains (see WRAPPER): powers of two in 1/256 LSB for both gears."""
    ps_per_lsb = kdco / F_TARGET * T_REF * 1e12

    def shift(target_ps):
        return int(np.clip(round(math.log2(target_ps / ps_per_lsb * 2 ** FRAC_BITS)), 0, 15))
    kp_acq, kp_trk = shift(ACQ_PS), shift(TRK_PS)
    return dict(kp_acq=kp_acq, ki_acq=max(kp_acq - 4, 0), kp_trk=kp_trk, ki_trk=max(kp_trk - 5, 0),
                shift_after=SHIFT_AFTER)


def main():
    for tool in ("ngspice", "iverilog"):
        if subprocess.run(["which", tool], capture_output=True).returncode != 0:
            die(f"{tool} is not on PATH")
    spice.write_spiceinit(DIR)
    cpu0 = cpu_children()

    band, code, kdco, f_preset, fb, ref_lag = presets()
    cpu1 = cpu_children()
    note(f"CPU of the open-loop tuning: {cpu1 - cpu0:.1f} s")
    ref_delay = place_step(fb, f_preset, ref_lag)
    settings = dict(preset_band=band, preset_dac=code, rst_edges=RST_EDGES, **loop_gains(kdco))
    note(f"presets band {band}, code {code} ({f_preset / 1e9:.4f} GHz), {kdco / 1e6:.3f} MHz/LSB; "
         f"reference delay {ref_delay * 1e9:.4f} ns; settings {settings}")
    vvp = compile_logic()

    tstop = ref_delay + N_CYCLES * T_REF
    deck = DIR / "loop_run.sp"
    deck.write_text(loopdeck.closed_loop_deck(
        title=f"loop bench: closed loop ({CORNER})", header=HEADER, netlist=NETLIST,
        parents=[ROOT / p for p in PARENTS], vvp=vvp, plusargs=settings, vdd=VDD,
        ref_delay_s=ref_delay, tstop_s=tstop, tstep_s=TSTEP, record="loop_run.txt", wrapper=WRAPPER))
    log = spice.run(deck, DIR, "loop_run.log")
    cpu2 = cpu_children()
    pts, its = run_stats(log)
    note(f"CPU of the closed loop: {cpu2 - cpu1:.1f} s ({(cpu2 - cpu1) / (tstop * 1e9):.2f} s a simulated ns; "
         f"{pts} time points, {its / pts:.2f} Newton iterations a point)")
    data = loopdeck.read_record(DIR / "loop_run.txt", WRAPPER)
    rec = loopdeck.per_cycle(data, VDD)
    if rec.t.size < HOLD + 10:
        die(f"only {rec.t.size} reference cycles have a feedback edge nearby")
    fig = loopdeck.figures(rec, code, HOLD)
    power = measure.mean_power(data["time"], data["i(vdda)"], VDD, rec.t[-HOLD], rec.t[-1]) * 1e3
    loopdeck.write_cycles_csv(DIR / "loop_cycles.csv", rec,
                              f"bench loop, corner {CORNER}: per reference cycle at the detector's pins")
    (DIR / "loop_run.txt").unlink()
    note(f"CPU of the bench's simulations: {cpu2 - cpu0:.1f} s")

    print(f"step_ps = {fig.step_ps:.3f}")
    print(f"phase_pp_ps = {fig.phase_pp_ps:.3f}")
    print(f"hold_cycles = {fig.hold_cycles}")
    print(f"gear_shifts = {fig.gear_shifts}")
    print(f"power_mw = {power:.4f}")
    print(f"kdco_mhz_lsb = {kdco / 1e6:.4f}")
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"preset_f_ghz = {f_preset / 1e9:.5f}")
    print(f"settle_cycles = {fig.settle_cycles}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        die(str(error))

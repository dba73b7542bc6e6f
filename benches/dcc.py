#!/usr/bin/env python3
"""Bench dcc: EGAL's duty-cycle corrector at 5.0 GHz, its trim searched under threshold mismatch.

A command bench of the sign-off command (one run a corner). It works in $SIGNOFF_DIR and builds every deck
from $SIGNOFF_HEADER and $SIGNOFF_NETLIST with blocks/dco.sp, blocks/div16.sp and blocks/egal_analog.sp: a
5.0 GHz clock from EGAL's own ring (idac and dco at the band and code that give 5.0 GHz at this corner, found
here) through d2s, dcc_trim and the link load, with duty_det reading clk_out on clk_ref's edge; the steps are
in egal/dccbench.py, whose docstring gives each:
  1. the band and code of 5.0 GHz on the nominal circuit (bench dco's tuning fixture at codes 0 and the top
     code of a few bands found by a search, which makes the choice of the table of all the bands);
  2. the trim sweep on the nominal circuit: every code 0..63, each edge's delay, the step and the range;
  3. ten mismatch seeds (every transistor its own delvtrand, sigma = avt_mv_um / sqrt(nfin * 0.0705 um * L)),
     each placed within 20 MHz of 5.0 GHz by its own frequency, measured in its run before the search's
     first code change (a run that is not placed ends there and the next starts at the code that the
     measured gain gives), then the trim search in the same transient (benches/dcc_stepper.sv in d_cosim:
     dcc_search's search, a decision every reference period (dccbench.STEPPER_MODE "one period", the
     auto-zeroed duty_det), read from the detector's duty_hi, never from the waveform), each decision
     checked on the record to have been taken at least dccbench.DECISION_LEAD_S after its trial's code
     reached the trim pins (clk_out's and the detector's settling), then the duty of clk_out after the
     search and the ring's frequency; then a short run of the seed's own deck at the sweep's finer step that
     reads its one-code step where its search ended (its final code and the code next to it).
The decks are reduced where that is equivalent for what the bench judges (egal/dccbench.py, "the reduced
deck"; the sweep's and the step runs' decks, whose trim is on PWL sources, hold the detector's RC network
alone, det_load_library, and no input cells); the bench fails where a condition of that equivalence does not
hold. The slow corner runs at its own steps (egal.dccbench.CORNER_TSTEPS: 5 ps and 2 ps).
Counted work (egal/work.py's ledger, reference CPU-minutes): 10.56 / 8.45 / 11.73 at typical / slow / fast
(`signoff sim signoff/egal.toml dcc --corner C -j 2`, 2026-12-22 05:04 to 05:15 UTC; the note "Bench dcc: what
failed on the way to it", section 12).
Figures (standard output), worst over the seeds where a seed gives them:
  duty_min_pct, duty_max_pct   the least and the largest duty of clk_out after trim (schematic)
  step_max_ps                  the largest edge shift of one code step: the larger of step_sweep_ps and
                               step_seeds_ps (schematic)
  samples                      the seeds run to the end
  freq_ghz                     the clock at which the seeds were judged, the one furthest from 5.0 GHz
and for the record: step_sweep_ps (the nominal trim sweep's largest step, over the whole range, at the
sweep's finer step), step_seeds_ps (the largest of the seeds' own one-code steps, each between the seed's final
code and the code next to it, read in its own short run at the sweep's step, since at the seeds' 4 ps step
clk_out's rising edge drifts and jumps by up to some 0.6 ps within a trial of constant code: the note "Bench dcc:
what failed on the way to it", failure 7), range_low_ps, range_high_ps (the high time's shift from the centre
code to code 0 and to the top code, nominal), duty_centre_min_pct, duty_centre_max_pct (the seeds' duty at the
centre code before the search), duty_in_pct (the d2s output's duty, nominal), decision_lead_min_ns (the least
time from a trial's code at the trim pins to the detector's decision on it, over the seeds), trim_min, trim_max
(the seeds' final codes), band, code.
$SIGNOFF_DIR/dcc_sweep.csv holds the nominal sweep (code, delays, duty), dcc_seeds.csv one row a seed (its
placement runs, the frequency it was placed at and judged at, its itune range, merged idac's fit and own step,
each decision's lead and the detector's average at it).
It exits non-zero when a simulation fails, a seed cannot be placed, a seed's search does not complete, a
decision was taken sooner after its code than clk_out and the detector settle, a condition of the reduced
deck's equivalence does not hold or a figure cannot be made.
"""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from egal import dccbench  # noqa: E402
from egal.corner import cpu_children_s  # noqa: E402


def say(message):
    print(f"dcc: {message}", file=sys.stderr, flush=True)


def die(message):
    print(f"dcc: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        die(f"${name} is not set: run this bench through the sign-off command")
    return value


def main():
    import shutil
    for tool in ("ngspice", "iverilog"):
        if shutil.which(tool) is None:
            die(f"{tool} is not on PATH")
    folder = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    bench = dccbench.DccBench(folder=folder, header=Path(env("SIGNOFF_HEADER")), netlist=Path(env("SIGNOFF_NETLIST")),
                              vdd=float(env("SIGNOFF_VDD")), corner=corner, root=ROOT, note=say)
    cpu0 = cpu_children_s()
    wall0 = time.time()
    band, code, gain = bench.find_code()
    cpu1 = cpu_children_s()
    pg, (i0, i1) = bench.idac_bias(bench.write_netlist(None, band), codes=(code, code + dccbench.CURRENT_SPAN))
    bench.nominal_current = (i0, i1, dccbench.CURRENT_SPAN)
    sw = bench.sweep_trim(band, code, pg)
    cpu2 = cpu_children_s()
    step, where, r_lo, r_hi = dccbench.sweep_figures(sw)
    with open(folder / "dcc_sweep.csv", "w") as f:
        f.write(f"# bench dcc, corner {corner}: the nominal trim sweep at band {band}, code {code} (schematic)\n")
        f.write("code,delay_rise_ps,delay_fall_ps,duty_pct\n")
        for k in range(len(sw.codes)):
            f.write(f"{k},{sw.delay_rise_s[k] * 1e12:.4f},{sw.delay_fall_s[k] * 1e12:.4f},{sw.duty[k] * 100:.4f}\n")
    say(f"trim sweep: step at most {step * 1e12:.3f} ps (codes {where[0]} to {where[1]}), range "
        f"{r_lo * 1e12:+.2f} / {r_hi * 1e12:+.2f} ps of high time at codes 0 / 63, d2s duty {sw.duty_in * 100:.3f} %")
    # the first seed's first guess moves by the nominal deck's own frequency error at the code (the sweep's
    # ring before its first code change, at the sweep's finer step: a guess, each seed is placed by its own)
    bench.first_move = int(round((dccbench.F_TARGET_HZ - 1.0 / sw.period_s) / gain))
    say(f"trim sweep: the nominal deck's ring at {1e-9 / sw.period_s:.5f} GHz at code {code}: the first seed's "
        f"first guess moves by {bench.first_move:+d} codes")
    vvp = bench.stepper_vvp()
    results = []
    for seed in dccbench.SEEDS:
        c0 = cpu_children_s()
        r = bench.run_seed(seed, band, code, gain, vvp)
        results.append(r)
        if r.step is None:
            raise RuntimeError(f"seed {seed}: its own one-code step was not read")
        say(f"seed {seed}: trim {r.trim}, duty {r.duty * 100:.3f} % (centre code {r.duty_centre * 100:.3f} %), "
            f"code {r.code} placed at {r.f_place_hz / 1e9:.5f} GHz, judged at {r.freq_hz / 1e9:.5f} GHz, "
            f"its own step {r.step.step_s * 1e12:.3f} ps (codes {r.step.codes[0]} to {r.step.codes[1]}), "
            f"{r.runs} run(s), decisions at least {min(c.lead for c in r.checks) * 1e9:.2f} ns after their code, "
            f"{cpu_children_s() - c0:.1f} CPU-s")
    cpu3 = cpu_children_s()
    with open(folder / "dcc_seeds.csv", "w") as f:
        f.write(f"# bench dcc, corner {corner}: one row a mismatch seed (schematic)\n")
        f.write("seed,band,code,trim,duty_pct,duty_centre_pct,freq_ghz,runs,decisions,trials,"
                "f_place_ghz,placements,itune_min_v,itune_max_v,merge_dv_mv,merge_worst_pct,"
                "step_codes,step_rise_ps,step_fall_ps,step_drift_rise_ps,step_drift_fall_ps,"
                "lead_ns,det_level_pct\n")
        for r in results:
            tr = " ".join(f"{c}:{d * 100:.3f}" for c, d in r.trials)
            pl = " ".join(f"{c}:{fp / 1e9:.5f}" for c, fp in r.placements)
            mg = ("," if r.merge_dv is None else f"{r.merge_dv * 1e3:.4f},{r.merge_worst * 100:.5f}")
            st = r.step
            f.write(f"{r.seed},{r.band},{r.code},{r.trim},{r.duty * 100:.4f},{r.duty_centre * 100:.4f},"
                    f"{r.freq_hz / 1e9:.5f},{r.runs},{''.join(str(h) for _, h in r.decisions)},"
                    f"{tr},{r.f_place_hz / 1e9:.5f},{pl},{r.itune_v[0]:.4f},{r.itune_v[1]:.4f},"
                    f"{mg},{st.codes[0]} {st.codes[1]},{st.rise_s * 1e12:.4f},{st.fall_s * 1e12:.4f},"
                    f"{st.drift_rise_s * 1e12:.4f},{st.drift_fall_s * 1e12:.4f},"
                    f"{' '.join(f'{c.lead * 1e9:.3f}' for c in r.checks)},"
                    f"{' '.join(f'{c.level * 100:+.4f}' for c in r.checks)}\n")
    say(f"CPU: 5.0 GHz code {cpu1 - cpu0:.1f} s, trim sweep {cpu2 - cpu1:.1f} s, {len(results)} seeds "
        f"{cpu3 - cpu2:.1f} s, whole bench {cpu3 - cpu0:.1f} s (ngspice and Icarus), {time.time() - wall0:.0f} s wall")
    duties = [r.duty for r in results]
    far = max(results, key=lambda r: abs(r.freq_hz - dccbench.F_TARGET_HZ))
    print(f"duty_min_pct = {min(duties) * 100:.4f}")
    print(f"duty_max_pct = {max(duties) * 100:.4f}")
    seeds_step = max(results, key=lambda r: r.step.step_s)
    step_seeds = seeds_step.step.step_s
    say(f"trim step: the nominal sweep's over the whole range {step * 1e12:.3f} ps at codes {where[0]} to "
        f"{where[1]}; the seeds' own at their final codes, at most {step_seeds * 1e12:.3f} ps (seed "
        f"{seeds_step.seed}, codes {seeds_step.step.codes[0]} to {seeds_step.step.codes[1]})")
    print(f"step_max_ps = {max(step, step_seeds) * 1e12:.4f}")
    print(f"step_sweep_ps = {step * 1e12:.4f}")
    print(f"step_seeds_ps = {step_seeds * 1e12:.4f}")
    print(f"samples = {len(results)}")
    print(f"freq_ghz = {far.freq_hz / 1e9:.5f}")
    print(f"range_low_ps = {r_lo * 1e12:.3f}")
    print(f"range_high_ps = {r_hi * 1e12:.3f}")
    print(f"duty_centre_min_pct = {min(r.duty_centre for r in results) * 100:.4f}")
    print(f"duty_centre_max_pct = {max(r.duty_centre for r in results) * 100:.4f}")
    print(f"duty_in_pct = {sw.duty_in * 100:.4f}")
    print(f"decision_lead_min_ns = {min(c.lead for r in results for c in r.checks) * 1e9:.4f}")
    print(f"trim_min = {min(r.trim for r in results)}")
    print(f"trim_max = {max(r.trim for r in results)}")
    print(f"band = {band}")
    print(f"code = {code}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as exc:
        die(str(exc))
    except Exception as exc:                    # noqa: BLE001 -- any other fault: its trace, then the cause
        import traceback
        for ln in traceback.format_exc().splitlines():
            say(ln)
        die(f"{type(exc).__name__}: {exc}")

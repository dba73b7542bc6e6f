"""Tests of egal.loopbench's stop rule for the staged closed loop (cycles_needed, next_halt) and of its
small helpers, on synthetic per-cycle records whose settling is known."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from egal import design, loopbench, loopdeck, measure  # noqa: E402

T = design.T_REF
T0 = 2.0e-9


def record(n, first=12, step=-150e-12, settle=10, preset=452, lc=4e-12):
    """n cycles: the error sits at the step until the first decision (cycle `first`), then falls linearly
    to 0 over `settle` cycles and holds a +-lc square limit cycle (zero mean over an even count); the
    code shows the preset from cycle 3 and moves after the first decision."""
    k = np.arange(n)
    err = np.where(k <= first, step, step * np.clip(1 - (k - first) / settle, 0, 1))
    err = err + np.where(k > first + settle, lc * (-1.0) ** k, 0.0)
    code = np.where(k < 3, 512, preset)
    code = np.where(k > first, preset + 1 + (k % 2), code)
    return loopdeck.CycleRecord(T0 + k * T, err, code.astype(int), np.zeros(n, dtype=int))


def test_cycles_needed_counts_settling_hold_and_margin():
    fig = loopdeck.figures(record(150), 452, 64)
    # within 20% of the 150 ps step once the linear fall has gone 0.8 of the way: 8 cycles after the first
    assert fig.first == 12 and fig.settle_cycles == 8
    assert loopbench.cycles_needed(fig, hold=64, margin=4) == 12 + 8 + 64 + 4
    assert loopbench.cycles_needed(fig) == 12 + 8 + 64 + 8       # the bench's margin: 72 held in all


@pytest.mark.parametrize("step", [-150e-12, 150e-12])
def test_next_halt_ends_a_long_enough_record_of_either_sign(step):
    # settled 8 cycles after the first decision at 12: 12 + 8 + 64 + 8 cycles with the bench's margin of
    # 8 (the default), 84 with none, 88 with 4 (a swing limit of 50 ps here, so that only the count decides)
    wide = dict(pp_max_s=50e-12)
    assert loopbench.MARGIN == 8 and loopbench.HOLD == 64
    assert loopbench.next_halt(record(92, step=step), 452, **wide) is None
    assert loopbench.next_halt(record(91, step=step), 452, **wide) is not None
    assert loopbench.next_halt(record(84, step=step), 452, margin=0, **wide) is None
    assert loopbench.next_halt(record(84, step=step), 452, margin=4, **wide) is not None
    assert loopbench.next_halt(record(88, step=step), 452, margin=4, **wide) is None
    # the record it ends on holds the 72 cycles after its settling that the bench asks (the row 64), not
    # one fewer
    assert loopdeck.figures(record(92, step=step), 452, 64).hold_cycles == 72
    # with the bench's own swing limit (16 ps, the rows' 20 less 4): an 8 ps limit cycle ends the run at
    # 92 cycles, an 18 ps one does not (the rows' 20 ps would have ended it there)
    assert loopbench.PP_STOP_S == pytest.approx(16e-12)
    assert loopbench.next_halt(record(92, step=step), 452) is None
    assert loopbench.next_halt(record(92, step=step, lc=9e-12), 452) == pytest.approx(T0 + (94 - 1 + 0.6) * T)
    assert loopbench.next_halt(record(92, step=step, lc=9e-12), 452, pp_max_s=20e-12) is None
    assert loopbench.next_halt(record(200, step=step), 452) is None


@pytest.mark.parametrize("step", [-150e-12, 150e-12])
def test_next_halt_extends_a_short_record_to_the_cycles_needed(step):
    # 76 cycles: 92 needed, so the halt is 0.6 of a period past the reference edge of cycle 91
    assert loopbench.next_halt(record(76, step=step), 452) == pytest.approx(T0 + (92 - 1 + 0.6) * T)
    assert loopbench.next_halt(record(80, step=step), 452, margin=4) == pytest.approx(T0 + (88 - 1 + 0.6) * T)
    # a slower settling needs more (hold 16, margin 30, so that the last 16 cycles of a 50-cycle record lie
    # past the fall): 20 cycles of fall settle after 16 -> 12 + 16 + 46 = 74
    t = loopbench.next_halt(record(50, step=step, settle=20), 452, hold=16, margin=30)
    assert t == pytest.approx(T0 + (74 - 1 + 0.6) * T)


def test_next_halt_adds_at_least_a_stage():
    # one cycle short: the stage still adds STAGE_MIN (2) cycles
    assert loopbench.STAGE_MIN == 2
    t = loopbench.next_halt(record(91), 452, pp_max_s=50e-12)
    assert t == pytest.approx(T0 + (91 + 2 - 1 + 0.6) * T)


def test_next_halt_waits_while_the_logic_has_not_acted_or_the_record_is_short():
    rec = record(80, first=200)               # the code still shows the preset: the logic has not acted
    assert loopbench.next_halt(rec, 452) == pytest.approx(T0 + (80 + loopbench.STAGE_MIN - 1 + 0.6) * T)
    short = record(40)
    assert loopbench.next_halt(short, 452) == pytest.approx(T0 + (40 + loopbench.STAGE_MIN - 1 + 0.6) * T)


def test_next_halt_goes_on_while_the_held_swing_is_wider_than_the_limit():
    # an overshoot of 25 ps over cycles 30 to 33 (inside the 30 ps settling band): 93 cycles hold it in
    # their last 64 (33 ps peak to peak, and settled one cycle later, as the overshoot moves the final
    # mean: 93 cycles are needed, 93 are there), 98 do not (8 ps)
    assert loopdeck.figures(_bumped(93), 452, 64).phase_pp_ps == pytest.approx(33.0)
    assert loopbench.cycles_needed(loopdeck.figures(_bumped(93), 452, 64)) == 93
    assert loopbench.next_halt(_bumped(93), 452) == pytest.approx(T0 + (93 + loopbench.STAGE_MIN - 1 + 0.6) * T)
    assert loopbench.next_halt(_bumped(97), 452) is not None
    assert loopbench.next_halt(_bumped(98), 452) is None
    # a limit given in seconds, not picoseconds: 20 ps holds the 8 ps limit cycle, 5 ps does not
    assert loopbench.next_halt(record(100), 452, pp_max_s=20e-12) is None
    assert loopbench.next_halt(record(100), 452, pp_max_s=5e-12) is not None


def test_next_halt_rejects_a_garbled_record():
    rec = record(100)
    bad = loopdeck.CycleRecord(rec.t, rec.err[:-1], rec.code, rec.gear)
    with pytest.raises(ValueError):
        loopbench.next_halt(bad, 452)
    with pytest.raises(ValueError):               # the preset never shows
        loopbench.next_halt(record(100), 300)


def test_level_source_and_bits():
    assert loopbench.bits(5, 4) == [0, 1, 0, 1]
    assert loopbench.level_source("Vb0", "band0", 1, 1, 1e-9, 0.7) == "Vb0 band0 0 0.7000"
    line = loopbench.level_source("Vb0", "band0", 0, 1, 1e-9, 0.7)
    assert line == "Vb0 band0 0 pwl(0 0.0000 1.000000e-09 0.0000 1.020000e-09 0.7000)"


def test_run_stats_reads_the_last_rusage_and_fails_without_one():
    text = "Accepted timepoints = 10\nTransient iterations = 30\nAccepted timepoints = 12\nTransient iterations = 40\n"
    assert loopbench.run_stats(text) == (12, 40)
    with pytest.raises(RuntimeError):
        loopbench.run_stats("no figures here")


# ---------------------------------------------------------------- the comparison's needs (slow settling)

@pytest.mark.parametrize("step", [-150e-12, 150e-12])
def test_next_halt_asks_for_three_settling_times_when_the_transistors_settle_slowly(step):
    # a fall over 50 cycles: within 20% (30 ps) of the final mean from cycle 52 on, 40 cycles after the
    # first decision at 12. The figures need 12 + 40 + 64 + 4 = 120 cycles (with a margin of 4); the
    # comparison (egal.measure.step_agreement) 3 x 40 from the first decision: 12 + 120 = 132
    slow = record(120, step=step, settle=50)
    fig = loopdeck.figures(slow, 452, 64)
    assert fig.settle_cycles == 40 and loopbench.cycles_needed(fig, margin=4) == 120
    assert loopbench.next_halt(slow, 452, margin=4) == pytest.approx(T0 + (132 - 1 + 0.6) * T)
    assert loopbench.comparison_cycles(slow, fig) == 132
    assert loopbench.next_halt(slow, 452) == pytest.approx(T0 + (132 - 1 + 0.6) * T)
    # at 132 cycles both are met, and the comparison then runs on the record (here against itself)
    done = record(132, step=step, settle=50)
    assert loopbench.next_halt(done, 452) is None
    fig = loopdeck.figures(done, 452, 64)
    err = done.err[fig.first:]
    agree = measure.step_agreement(err, err, err[0], 64)
    assert agree["settle_tr"] == 40 and agree["agree_settle_pct"] == 0
    # one cycle short of it, the comparison would not run
    short = record(131, step=step, settle=50)
    fig = loopdeck.figures(short, 452, 64)
    with pytest.raises(ValueError):
        measure.step_agreement(short.err[fig.first:], short.err[fig.first:], short.err[fig.first], 64)


def test_next_halt_leaves_a_fast_settling_record_to_the_figures():
    # settled 8 cycles after the first decision: the comparison needs 12 + 24, the figures 92
    rec = record(92)
    fig = loopdeck.figures(rec, 452, 64)
    assert loopbench.comparison_cycles(rec, fig) == 12 + 24
    assert loopbench.next_halt(rec, 452) is None


def test_comparison_cycles_waits_for_a_settled_record():
    # the last cycle 100 ps off (an overshoot): the transistors have not settled within the record
    rec = record(100)
    err = rec.err.copy()
    err[-1] += 100e-12
    rec = loopdeck.CycleRecord(rec.t, err, rec.code, rec.gear)
    fig = loopdeck.figures(rec, 452, 64)
    assert fig.hold_cycles == 0
    assert loopbench.comparison_cycles(rec, fig) is None
    # and fewer than `hold` cycles from the first decision: the settling cannot be counted yet
    rec = record(70)
    fig = loopdeck.figures(rec, 452, 64)
    assert loopbench.comparison_cycles(rec, fig) is None


def test_next_halt_goes_on_until_the_models_response_has_settled():
    rec = record(100)
    fig = loopdeck.figures(rec, 452, 64)
    n_tr = rec.err.size - fig.first
    same = lambda r, f: r.err[f.first:]                                        # noqa: E731
    assert loopbench.next_halt(rec, 452, model=same) is None
    # a model still 60 ps off at its last cycle (20% of 150 ps is 30): not settled, one more stage
    late = lambda r, f: np.where(np.arange(n_tr) == n_tr - 1, 60e-12, 0.0)    # noqa: E731
    t = loopbench.next_halt(rec, 452, model=late)
    assert t == pytest.approx(T0 + (100 + loopbench.STAGE_MIN - 1 + 0.6) * T)
    # a model record of another length is a slip, not a reason to go on
    with pytest.raises(ValueError):
        loopbench.next_halt(rec, 452, model=lambda r, f: r.err[f.first + 1:])


# ---------------------------------------------------------------- the failure's cause on standard error

def _bench_module():
    import importlib.util
    path = Path(__file__).resolve().parents[1] / "benches" / "egal_bench.py"
    spec = importlib.util.spec_from_file_location("egal_bench_under_test", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _quoted(stderr_text):
    """The line the sign-off command quotes for a failed command bench: the first line holding the word
    error or fatal (whole word, any case), else the last line (typed in from its behaviour)."""
    import re
    lines = [ln.strip() for ln in stderr_text.split("\n") if ln.strip()]
    hits = [ln for ln in lines if re.search(r"\berror\b|\bfatal\b", ln, re.I)]
    return (hits or lines[-1:] or ["no output"])[0]


def test_a_failed_bench_prints_its_cause_last_and_it_is_the_line_quoted(capsys):
    bench = _bench_module()
    bench.MODE[0] = "loop"
    bench.say("placement: error 1473.4 ps at edge 12")          # a progress line with the word in it
    bench.say("FATAL: nothing")
    bench.say("phase_error and errors stay as they are")
    with pytest.raises(SystemExit) as ex:
        bench.die("ngspice run of deck.sp failed (log deck.log):\n  Error: no such vector v(x)")
    assert ex.value.code == 1
    err = capsys.readouterr().err
    lines = err.strip().split("\n")
    assert lines[0] == "loop: placement: err 1473.4 ps at edge 12"
    assert lines[1] == "loop: grave: nothing"
    assert lines[2] == "loop: phase_error and errors stay as they are"
    cause = "loop: error: ngspice run of deck.sp failed (log deck.log): | Error: no such vector v(x)"
    assert lines[-1] == cause and len(lines) == 4
    assert _quoted(err) == cause


def test_the_cause_line_is_never_empty_and_progress_lines_hold_one_line():
    bench = _bench_module()
    bench.MODE[0] = "loop"
    assert bench.cause_line("") == "loop: error: no cause given"
    assert bench.progress_line("a\n  b\n") == "loop: a | b"
    assert not bench.CAUSE_WORDS.search(bench.progress_line("Error, error; fatal."))


# ---------------------------------------------------------------- the open-loop deck

TIE_STUBS = ".subckt TIEHIx1_ASAP7_75t_R VSS VDD H\n.ends\n.subckt TIELOx1_ASAP7_75t_R VSS VDD L\n.ends\n"
# the open-loop decks include a copy of the cell netlist with duty_det as its loads (det_load_netlist), so the
# stub netlist holds duty_det as blocks/duty_det.sp has it
TIE_STUBS += (Path(__file__).resolve().parents[1] / "blocks" / "duty_det.sp").read_text()


def test_open_deck_loads_the_interface_and_switches_after_the_logics_delay(tmp_path):
    lb = loopbench.LoopBench(folder=tmp_path, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", vdd=0.7,
                             corner="typical", root=Path(__file__).resolve().parents[1])
    (tmp_path / "n.spice").write_text(TIE_STUBS)
    lb._pg.append(0.4)
    lines = lb.open_deck(4, 452, 3.0, "x.txt").splitlines()
    wl = "0 {1.5e-16*wire_scale*cap_scale}"
    for ln in (f"Cw_ifb i_fb {wl}", f"Cw_iclk i_clk {wl}", "Cw_link clk_link 0 {1e-15*wire_scale*cap_scale}"):
        assert ln in lines
    # held from time 0 with no reference: static levels (band 4 = 0100, code 452 = 0111000100)
    assert "Vb2 band2 0 0.7000" in lines and "Vb3 band3 0 0.0000" in lines and "Vc9 dac9 0 0.0000" in lines
    # with the reference from 1 ns: every bit low until the logic's reset values reach the pins (its output
    # delay, 400 ps, and 25 ps of bridge and output cell), as d_cosim gives them in the closed loop; the
    # band then switches from the defaults (8 = 1000) to 4 (0100) after the logic's delay (its interface,
    # 40 ps, and its own output delay) past reference edge EDGE_BAND, less the one start-up edge of its
    # input cell
    lb.start_edges.append(1)
    assert loopbench.LOGIC_DELAY_S == pytest.approx(40e-12 + design.LOGIC_OUT_DELAY_S) == pytest.approx(440e-12)
    assert loopbench.LOGIC_SHOW_S == pytest.approx(425e-12)
    t_band = 1e-9 + (loopbench.EDGE_BAND - 1) * T + 440e-12
    lines = lb.open_deck(4, 452, 30.0, "x.txt", ref_delay=1e-9).splitlines()
    vb3 = next(ln for ln in lines if ln.startswith("Vb3 "))
    show = 425e-12
    assert vb3 == (f"Vb3 band3 0 pwl(0 0.0000 {show:.6e} 0.0000 {show + 20e-12:.6e} 0.7000 "
                   f"{t_band:.6e} 0.7000 {t_band + 20e-12:.6e} 0.0000)")
    vb2 = next(ln for ln in lines if ln.startswith("Vb2 "))
    assert vb2 == f"Vb2 band2 0 pwl(0 0.0000 {t_band:.6e} 0.0000 {t_band + 20e-12:.6e} 0.7000)"
    # code 512 (bit 9 alone) from the logic's start, 452 at the edge EDGE_CODE
    t_code = 1e-9 + (loopbench.EDGE_CODE - 1) * T + 440e-12
    vc9 = next(ln for ln in lines if ln.startswith("Vc9 "))
    assert vc9 == (f"Vc9 dac9 0 pwl(0 0.0000 {show:.6e} 0.0000 {show + 20e-12:.6e} 0.7000 "
                   f"{t_code:.6e} 0.7000 {t_code + 20e-12:.6e} 0.0000)")


def test_every_corner_starts_at_the_full_step_and_a_small_step_corner_at_three_quarters(tmp_path, monkeypatch):
    def bench(corner):
        return loopbench.LoopBench(folder=tmp_path, header=tmp_path / "h", netlist=tmp_path / "n", vdd=0.7,
                                   corner=corner, root=Path(__file__).resolve().parents[1])
    assert loopbench.TSTEP == pytest.approx(4e-12)
    assert loopbench.SMALL_STEP_CORNERS == ()
    for corner in ("typical", "slow", "fast"):
        assert bench(corner).ladder() == pytest.approx((4e-12, 3e-12, 2e-12))
    # a corner listed there would start at 3 ps, its retry at 2 ps kept
    monkeypatch.setattr(loopbench, "SMALL_STEP_CORNERS", ("fast",))
    assert bench("fast").ladder() == pytest.approx((3e-12, 2e-12))
    assert bench("slow").ladder() == pytest.approx((4e-12, 3e-12, 2e-12))


def test_next_halt_counts_on_from_the_last_cycle_when_an_early_edge_has_no_row():
    # the reference edge after the first had no feedback edge within half a period (a run at slow): the
    # record's cycles 1.. lie one period later than their count, and a halt for two more cycles must fall
    # two periods past the record's last cycle
    rec = record(100)
    t = rec.t.copy()
    t[1:] += T
    gap = loopdeck.CycleRecord(t, rec.err, rec.code, rec.gear)
    wide = dict(pp_max_s=50e-12)
    need = loopbench.next_halt(record(76), 452, **wide)
    assert need == pytest.approx(T0 + (92 - 1 + 0.6) * T)
    t76 = t[:76]
    short = loopdeck.CycleRecord(t76, rec.err[:76], rec.code[:76], rec.gear[:76])
    assert loopbench.next_halt(short, 452, **wide) == pytest.approx(t76[-1] + (92 - 76 + 0.6) * T)
    assert loopbench.next_halt(short, 452, **wide) == pytest.approx(T0 + (92 + 0.6) * T)
    assert loopbench.next_halt(gap, 452, **wide) is None


# ---------------------------------------------------------------- the staged run's count reaches N_MAX

# Stands in for `ngspice -p` in the staged run (egal.spice.run_staged): it answers its commands as
# ngspice does (stop when time > T, tran, resume, wrdata, echo, rusage, quit) and halts at the first
# time point past each stop, a quarter step on; its record holds a row at time 0 and one at the halt
# (no circuit: the per-cycle record comes from the test, loopdeck.per_cycle stood in for)
FAKE_NGSPICE = r'''#!{python}
import sys
stop, now, tstop, tstep = None, 0.0, None, None
def run_to_stop():
    global now
    if stop is not None and stop < tstop:
        now = stop + 0.25 * tstep
        print("doAnalyses: pause requested", flush=True)
    else:
        now = tstop
for line in sys.stdin:
    w = line.split()
    if not w:
        continue
    if w[:3] == ["stop", "when", "time"]:
        stop = float(w[4])
    elif w[0] == "delete":
        stop = None
    elif w[0] == "tran":
        tstep, tstop = float(w[1]), float(w[2])
        print("egal_cosim: mode=preset (a stand-in)", flush=True)
        run_to_stop()
    elif w[0] == "resume":
        run_to_stop()
    elif w[0] == "wrdata":
        with open(w[1], "w") as f:
            f.write(" ".join(["time"] + w[2:]) + "\n")
            for t in (0.0, now):
                f.write(" ".join([repr(t)] + ["0"] * len(w[2:])) + "\n")
    elif w[0] == "echo":
        print(" ".join(w[1:]), flush=True)
    elif w[0] == "rusage":
        print("Total analysis time (seconds) = 0.01", flush=True)
    elif w[0] == "quit":
        break
'''
REF_DELAY = T0 - 20e-12       # the reference source's start: cycle k's edge at the detector at T0 + k T


def _staged_closed_loop(tmp_path, monkeypatch, full, model, tied_check=None):
    """LoopBench.closed_loop through the real staged run (egal.spice.run_staged, with FAKE_NGSPICE), its
    record cut from `full` (a function of the cycle count) at each halt: the cycles whose feedback edge
    (half a period after the reference edge at most) lies before the halt; band 4, code 452. The check of
    the tied outputs (egal.loopdeck.check_tied) is replaced by tied_check (default: one that records its
    arguments in the bench's `tied_calls` and passes): the stand-in's record holds no waveforms. Returns
    (bench, data, notes)."""
    import os
    import sys as _sys
    bindir = tmp_path / "bin"
    bindir.mkdir()
    (bindir / "ngspice").write_text(FAKE_NGSPICE.replace("{python}", _sys.executable))
    (bindir / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")

    def per_cycle(data, vdd):
        n = int(np.floor((data["time"][-1] - T0) / T - 0.5 + 1e-9)) + 1
        return full(n)
    monkeypatch.setattr(loopdeck, "per_cycle", per_cycle)
    calls = []

    def passes(data, vdd, tied, t_from):
        calls.append((sorted(data), vdd, dict(tied), t_from))
        return {n: np.full(3, v) for n, v in tied.items()}
    monkeypatch.setattr(loopdeck, "check_tied", tied_check or passes)
    for f in ("h.spice", "n.spice"):
        (tmp_path / f).write_text("* stand-in\n")
    notes = []
    lb = loopbench.LoopBench(folder=tmp_path, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", vdd=0.7,
                             corner="typical", root=Path(__file__).resolve().parents[1], note=notes.append)
    lb._pg.append(0.4)
    lb.tied_calls = calls
    log, data, tstep = lb.closed_loop(4, 452, REF_DELAY, tmp_path / "egal_cosim.vvp",
                                      model_at=None if model is None else (lambda step: model))
    return lb, data, notes


def test_max_stages_reach_n_max_from_time_zero():
    # stages of STAGE_MIN cycles from time 0 reach N_MAX within the count: 110 stages, two to spare
    assert (loopbench.N_MAX, loopbench.STAGE_MIN, loopbench.MAX_STAGES) == (220, 2, 112)
    assert (loopbench.MAX_STAGES - 2) * loopbench.STAGE_MIN >= loopbench.N_MAX


def test_a_swing_that_never_holds_20_ps_runs_to_n_max_and_its_figures_miss_the_row(tmp_path, monkeypatch):
    # settled 8 cycles after the first decision, then a +-15 ps limit cycle: 30 ps peak to peak, never
    # within the rows' 20 ps (nor the bench's 16). The first halt at 88 cycles, on to the 92 that the
    # figures need, then 2 cycles a stage: 66 halts (88, 92, 94, ..., 220), and the last goes on to the
    # stop time
    wide = lambda n: record(n, lc=15e-12)                                        # noqa: E731
    lb, data, notes = _staged_closed_loop(tmp_path, monkeypatch, wide, model=None)
    counts = [int(ln.split(" with ")[1].split()[0]) for ln in notes if ln.startswith("closed loop: halted at")]
    assert counts == [88] + list(range(92, 221, 2))
    assert len(counts) == 66 > 50           # run_staged's default count of 50 would have failed the run
    assert data["time"][-1] == pytest.approx(REF_DELAY + loopbench.N_MAX * T)
    assert loopbench.reached_n_max(data, REF_DELAY)
    assert any(ln.startswith("closed loop: ran to its stop time at 220 cycles") for ln in notes)
    # at N_MAX the figures come from the whole run: held 30 ps, which misses the rows' 20 ps
    rec = loopdeck.per_cycle(data, 0.7)
    fig = loopdeck.figures(rec, 452, loopbench.HOLD)
    assert rec.t.size == 220 and fig.phase_pp_ps == pytest.approx(30.0) and fig.hold_cycles >= loopbench.HOLD
    assert fig.phase_pp_ps > 20.0


def test_the_old_count_of_halts_fails_before_n_max(tmp_path, monkeypatch):
    monkeypatch.setattr(loopbench, "MAX_STAGES", 50)
    with pytest.raises(RuntimeError, match="50 halts spent"):
        _staged_closed_loop(tmp_path, monkeypatch, lambda n: record(n, lc=15e-12), model=None)


def _late_model(r, f):
    """A model whose last cycle always lies 60 ps off (20% of the 150 ps step is 30): never settled."""
    n_tr = r.err.size - f.first
    return np.where(np.arange(n_tr) == n_tr - 1, 60e-12, 0.0)


def test_a_model_that_never_settles_runs_to_n_max_and_only_the_agreement_misses(tmp_path, monkeypatch):
    # the transistors hold 8 ps from 92 cycles on; the model never settles: the run goes on to N_MAX
    lb, data, notes = _staged_closed_loop(tmp_path, monkeypatch, record, model=_late_model)
    counts = [int(ln.split(" with ")[1].split()[0]) for ln in notes if ln.startswith("closed loop: halted at")]
    assert counts == [88] + list(range(92, 221, 2))
    assert loopbench.reached_n_max(data, REF_DELAY)
    rec = loopdeck.per_cycle(data, 0.7)
    fig = loopdeck.figures(rec, 452, loopbench.HOLD)
    assert fig.phase_pp_ps == pytest.approx(8.0) and fig.hold_cycles == 220 - 20
    # the loop's figures stand; the comparison cannot be made, and its reason is given, not raised
    lb.model_error = lambda points, band, code, r, f, d: _late_model(r, f)       # noqa: E731
    agree, why = lb.agreement_or_miss([], 4, 452, rec, fig, None, at_n_max=True)
    assert agree is None and "not settled" in why
    # short of N_MAX the stop rule said the record was enough: the same failure is raised
    with pytest.raises(ValueError, match="not settled"):
        lb.agreement_or_miss([], 4, 452, rec, fig, None, at_n_max=False)
    # a model that settles gives the comparison at N_MAX too
    lb.model_error = lambda points, band, code, r, f, d: r.err[f.first:]         # noqa: E731
    agree, why = lb.agreement_or_miss([], 4, 452, rec, fig, None, at_n_max=True)
    assert why is None and agree["agree_settle_pct"] == 0 and agree["agree_rms_pct"] == 0


def test_reached_n_max_known_answers():
    t_end = 1e-9 + 220 * T
    assert loopbench.reached_n_max({"time": np.array([0.0, t_end])}, 1e-9)
    assert not loopbench.reached_n_max({"time": np.array([0.0, t_end - 0.5 * T])}, 1e-9)
    assert not loopbench.reached_n_max({"time": np.array([0.0, t_end])}, 1e-9 + T)      # a later start
    assert loopbench.reached_n_max({"time": np.array([0.0, 1e-9 + 100 * T])}, 1e-9, n_max=100)


# ---------------------------------------------------------------- a model that settles late

def _count_at(t_halt):
    """The cycles a record holds at a halt: those whose feedback edge (within half a period of the
    reference edge at T0 + k T) lies before it."""
    return int(np.floor((t_halt - T0) / T - 0.5 + 1e-9)) + 1


@pytest.mark.parametrize("step", [-150e-12, 150e-12])
def test_next_halt_waits_for_a_slowly_decaying_model_cut_to_the_records_length(step):
    # the model's response decays as e^(-k / 50) from the step, cut to the record's length L from the
    # first decision (cycle 12): settled once its last cycle lies within 30 ps (20% of 150) of the mean of
    # its last 64, i.e. 150 e^(-(L - 1) / 50) (S - 1) <= 30 with S the mean of e^(j / 50) over j < 64:
    # L >= 81.9, so 82 cycles from the first decision, 94 in all. The transistors alone end at 92.
    tau = 50.0
    s_mean = np.mean(np.exp(np.arange(64) / tau))
    assert 1 + tau * np.log(150 * (s_mean - 1) / 30) == pytest.approx(81.89, abs=0.01)

    def decaying(r, f):
        return float(r.err[f.first]) * np.exp(-np.arange(r.err.size - f.first) / tau)
    assert loopbench.next_halt(record(92, step=step), 452) is None
    n, seen = 80, []
    while True:
        seen.append(n)
        t = loopbench.next_halt(record(n, step=step), 452, model=decaying)
        if t is None:
            break
        n = _count_at(t)
    assert seen == [80, 92, 94]
    # one cycle short (93: 81 from the first decision) it is not settled; at 94 it is
    fig = loopdeck.figures(record(93, step=step), 452, 64)
    assert not measure.settled(decaying(record(93, step=step), fig), step, 64)
    assert measure.settled(decaying(record(94, step=step), fig), step, 64)


def test_model_error_cuts_the_models_record_to_the_transistors_length(tmp_path):
    lb = loopbench.LoopBench(folder=tmp_path, header=tmp_path / "h", netlist=tmp_path / "n", vdd=0.7,
                             corner="typical", root=Path(__file__).resolve().parents[1])
    rec = record(100)
    fig = loopdeck.figures(rec, 452, 64)
    n_tr = 100 - fig.first
    asked = []

    class Trace:
        def __init__(self, n, start):
            self.err_s, self.start_index = np.arange(n) * 1e-12, start

    def fake(points, band, code, step_s, n_cycles, dac_delays, start=7):
        asked.append((step_s, n_cycles))
        return Trace(n_cycles, start)
    lb.model_trace = fake
    m = lb.model_error([], 4, 452, rec, fig, None)
    # the model is run FIRST_ACT + n_tr + 4 cycles from the transistors' signed step and taken from its
    # filter's start, as many cycles as the transistors' record holds from the first decision
    assert asked == [(pytest.approx(-150e-12), loopbench.FIRST_ACT + n_tr + 4)]
    assert m.size == n_tr and m[0] == pytest.approx(7e-12) and m[-1] == pytest.approx((7 + n_tr - 1) * 1e-12)
    # a model whose filter starts too late to give as many cycles fails
    lb.model_trace = lambda *a: fake(*a, start=loopbench.FIRST_ACT + 5)
    with pytest.raises(RuntimeError, match="cycles after its start"):
        lb.model_error([], 4, 452, rec, fig, None)


def test_model_error_of_the_cycle_model_is_the_same_response_at_every_length(tmp_path):
    # the real cycle model (no ngspice) on the typical corner's table: the placed step at the first
    # cycle, and a shorter record's model the start of a longer one's
    from egal import cycle
    tu = cycle.corner_tuning("typical")
    band, c5 = cycle.preset_for(tu)
    code = int(round(c5))
    points = [(b, int(c), tu.freq(b, int(c))) for b in tu.bands() for c in tu.codes(b)]
    lb = loopbench.LoopBench(folder=tmp_path, header=tmp_path / "h", netlist=tmp_path / "n", vdd=0.7,
                             corner="typical", root=Path(__file__).resolve().parents[1])
    out = {}
    for n in (90, 120):
        rec = record(n, preset=code)
        fig = loopdeck.figures(rec, code, 64)
        out[n] = lb.model_error(points, band, code, rec, fig, None)
        assert out[n].size == n - fig.first
        assert out[n][0] == pytest.approx(-150e-12, abs=1e-15)
    assert np.array_equal(out[90], out[120][:out[90].size])


# ---------------------------------------------------------------- an import that fails

@pytest.mark.parametrize("mode", ["loop", "model"])
def test_a_failed_import_ends_with_the_benchs_own_cause_line(tmp_path, mode):
    # numpy stood in for by a module that raises ImportError (ahead of the installed one on the path)
    import os
    import subprocess
    stub = tmp_path / "stub" / "numpy"
    stub.mkdir(parents=True)
    (stub / "__init__.py").write_text('raise ImportError("no numpy here (a stand-in)")\n')
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(tmp_path / "stub")
    bench = Path(__file__).resolve().parents[1] / "benches" / "egal_bench.py"
    done = subprocess.run([sys.executable, str(bench), mode], capture_output=True, text=True, env=env, cwd=tmp_path)
    assert done.returncode == 1 and done.stdout == ""
    last = done.stderr.strip().split("\n")[-1]
    assert last == f"{mode}: error: ImportError: no numpy here (a stand-in)"
    assert _quoted(done.stderr) == last
    # the trace before it holds the failing import, as progress lines of the mode
    assert f"{mode}: " in done.stderr.split("\n")[0] and "import numpy as np" in done.stderr


# ---------------------------------------------------------------- the detector's output in the open loop

def test_open_deck_loads_each_analog_output_as_the_closed_loop_does(tmp_path):
    root = Path(__file__).resolve().parents[1]
    for f in ("h.spice", "n.spice"):
        (tmp_path / f).write_text("* stand-in\n" + ((root / "blocks" / "duty_det.sp").read_text() if f == "n.spice" else ""))
    lb = loopbench.LoopBench(folder=tmp_path, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", vdd=0.7,
                             corner="typical", root=root)
    lb._pg.append(0.4)
    wl = "0 {1.5e-16*wire_scale*cap_scale}"
    opened = lb.open_deck(4, 452, 3.0, "x.txt").splitlines()
    closed = loopdeck.closed_loop_deck(
        title="t", header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", parents=[], vvp="x.vvp",
        plusargs=[], vdd=0.7, ref_delay_s=1e-9, tstop_s=10e-9, tstep_s=4e-12, record="r.txt", pg_v=0.4).splitlines()
    # the detector's decision: a kit input cell and a local net on its output, in both decks
    assert "xi_early 0 vddl early i_early BUFx2_ASAP7_75t_R" in opened
    assert f"Cw_iearly i_early {wl}" in opened
    assert "xi_early 0 vddl early i_early BUFx2_ASAP7_75t_R" in closed and f"Cw_i_early i_early {wl}" in closed
    # every output of egal_analog into the logic drives one kit BUFx2 in each deck, each loaded by 0.15 fF
    for deck in (opened, closed):
        bufs = [ln.split() for ln in deck if ln.startswith("xi_") and ln.endswith("BUFx2_ASAP7_75t_R")]
        assert sorted(b[3] for b in bufs) == ["clk_ref", "duty_hi", "early", "fb"]
        for b in bufs:
            assert sum(ln.startswith("Cw_") and ln.endswith(f" {b[4]} {wl}") for ln in deck) == 1, b


# ---------------------------------------------------------------- replay_halts


def _bumped(n):
    """record(n) with a 25 ps overshoot over cycles 30 to 33 (inside the 30 ps settling band)."""
    rec = record(n)
    err = rec.err.copy()
    err[30:34] += 25e-12
    return loopdeck.CycleRecord(rec.t, err, rec.code, rec.gear)


def test_replay_halts_stops_where_the_staged_run_does():
    # settled 8 cycles after the first decision (cycle 12): the first halt at 88 cycles asks for the
    # figures' cycles; at 92 next_halt finds the record enough (91 is not)
    assert loopbench.replay_halts(record(150), 452) == (92, True)
    assert loopbench.next_halt(record(91), 452) is not None
    # the overshoot keeps the held swing at 33 ps: from 93 cycles on by stages of 2 until the window
    # has passed it, at 99 (97 still holds cycle 33)
    assert loopbench.replay_halts(_bumped(150), 452) == (99, True)
    assert loopbench.next_halt(_bumped(97), 452) is not None
    assert loopbench.next_halt(_bumped(99), 452) is None


def test_replay_halts_starts_at_the_first_halt():
    # a record already enough at 80 cycles stops at its first halt; a later first halt stops there
    assert loopbench.FIRST_HALT_CYCLES == (loopbench.FIRST_ACT + loopbench.MIN_SETTLE + loopbench.HOLD
                                           + loopbench.MARGIN + 1) == 88
    assert loopbench.replay_halts(record(150, first=4, settle=4), 452, first=80) == (80, True)
    assert loopbench.replay_halts(record(150, first=4, settle=4), 452, first=100) == (100, True)


def test_replay_halts_reaches_n_max_on_a_swing_wider_than_the_limit():
    rec = record(230, lc=15e-12)          # a +-15 ps limit cycle: 30 ps peak to peak, never held
    assert loopbench.replay_halts(rec, 452) == (loopbench.N_MAX, False)
    assert loopbench.replay_halts(rec, 452, n_max=150) == (150, False)


def test_replay_halts_uses_the_model_given():
    # a model that never settles (its last cycle 60 ps off its own final mean) sends the run to N_MAX
    def unsettled(rec, fig):
        m = np.zeros(rec.err.size - fig.first)
        m[-1] = 60e-12
        return m
    assert loopbench.replay_halts(record(230), 452, model=unsettled) == (loopbench.N_MAX, False)


def test_replay_halts_rejects_a_short_or_garbled_record():
    with pytest.raises(ValueError, match="goes on to"):
        loopbench.replay_halts(_bumped(90), 452)
    rec = record(150)
    with pytest.raises(ValueError, match="differ in length"):
        loopbench.replay_halts(loopdeck.CycleRecord(rec.t, rec.err[:-1], rec.code, rec.gear), 452)


# ---------------------------------------------------------------- the tied outputs

def test_tied_outputs_are_the_trim_and_the_band_bits_the_default_and_the_preset_share():
    trims = {"trim5": 1, "trim4": 0, "trim3": 0, "trim2": 0, "trim1": 0, "trim0": 0}
    assert loopbench.TRIM_RESET == 32 and loopbench.DEFAULT_BAND == 8
    # band 9 = 1001 against the default 1000: bits 3, 2, 1 alike; bit 0 changes at the presets
    assert loopbench.tied_outputs(9) == dict({"band3": 1, "band2": 0, "band1": 0}, **trims)
    # band 4 = 0100: bits 3 and 2 change; band 8: none; band 7 = 0111: every bit changes
    assert loopbench.tied_outputs(4) == dict({"band1": 0, "band0": 0}, **trims)
    assert loopbench.tied_outputs(8) == dict({"band3": 1, "band2": 0, "band1": 0, "band0": 0}, **trims)
    assert loopbench.tied_outputs(7) == trims
    # another default or trim gives other levels (not a fixed answer)
    assert loopbench.tied_outputs(9, default_band=1, trim=5) == {
        "band2": 0, "band1": 0, "band0": 1, "trim5": 0, "trim4": 0, "trim3": 0, "trim2": 1, "trim1": 0, "trim0": 1}
    for bad in (16, -1, 1.5, True, None):
        with pytest.raises(ValueError):
            loopbench.tied_outputs(bad)
    with pytest.raises(ValueError):
        loopbench.tied_outputs(4, trim=64)


def test_the_placement_run_drives_the_tied_outputs_through_the_closed_loops_tie_cells(tmp_path):
    lb = loopbench.LoopBench(folder=tmp_path, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", vdd=0.7,
                             corner="fast", root=Path(__file__).resolve().parents[1])
    (tmp_path / "n.spice").write_text("* no tie cells: the deck takes them from the kit\n"
                                      + (Path(__file__).resolve().parents[1] / "blocks" / "duty_det.sp").read_text())
    lb._pg.append(0.4)
    lb.start_edges.append(1)
    lines = lb.open_deck(9, 477, 30.0, "x.txt", ref_delay=1e-9).splitlines()
    # band 9 = 1001: band3 (high), band2 and band1 (low) from kit tie cells that start at their levels, the
    # closed loop's lines (egal.loopdeck.tie_lines); band0 shows the default (0) and switches to the preset
    # after the logic's delay past EDGE_BAND; the trim from tie cells at its reset value
    tied = loopbench.tied_outputs(9)
    for ln in loopdeck.tie_lines(tied, 0.7):
        assert ln in lines
    assert "xt_band3 0 vddl band3 TIEHIx1_ASAP7_75t_R" in lines and "xt_trim0 0 vddl trim0 TIELOx1_ASAP7_75t_R" in lines
    assert not any(ln.startswith(("Vb3 ", "Vb2 ", "Vb1 ", "Vt")) for ln in lines)
    t_band = 1e-9 + (loopbench.EDGE_BAND - 1) * T + loopbench.LOGIC_DELAY_S
    assert f"Vb0 band0 0 pwl(0 0.0000 {t_band:.6e} 0.0000 {t_band + 20e-12:.6e} 0.7000)" in lines
    # the cells the sign-off command's netlist lacks come from the kit, in a file the deck includes
    assert f".include {(tmp_path / 'tie_cells.spice').resolve()}" in lines
    assert ".subckt TIEHIx1_ASAP7_75t_R VSS VDD H" in (tmp_path / "tie_cells.spice").read_text()
    # the static points of the band search keep their sources (no reference, no tie cells)
    lines = lb.open_deck(9, 477, 3.0, "y.txt").splitlines()
    assert "Vb3 band3 0 0.7000" in lines and "Vt5 trim5 0 0.7000" in lines and "Vt0 trim0 0 0.0000" in lines
    assert not any(ln.startswith("xt_") for ln in lines)


def test_the_closed_loop_ties_the_held_outputs_checks_them_and_fails_when_one_moved(tmp_path, monkeypatch):
    lb, data, notes = _staged_closed_loop(tmp_path, monkeypatch, lambda n: record(n), model=None)
    deck = (tmp_path / "loop_run.sp").read_text().splitlines()
    tied = loopbench.tied_outputs(4)
    for n, v in tied.items():
        assert f"xt_{n} 0 vddl {n} {'TIEHIx1_ASAP7_75t_R' if v else 'TIELOx1_ASAP7_75t_R'}" in deck
    assert "xo_band3 0 vddl l_band3 band3 BUFx2_ASAP7_75t_R" in deck
    # checked once, on the run's data (which holds the tied bits), from the logic's first output on
    assert len(lb.tied_calls) == 1
    keys, vdd, t_tied, t_from = lb.tied_calls[0]
    assert t_tied == tied and vdd == 0.7 and t_from == pytest.approx(loopbench.LOGIC_SHOW_S)
    assert all(f"v(o_{n})" in keys for n in tied)
    assert any(ln.startswith("closed loop: the logic held its 8 tied outputs") for ln in notes)

    # a logic that moved a tied output fails the closed loop (the bench then exits non-zero)
    def moved(data, vdd, tied, t_from):
        raise RuntimeError("the logic moved its tied output trim5 away from 1")
    again = tmp_path / "again"
    again.mkdir()
    with pytest.raises(RuntimeError, match="trim5"):
        _staged_closed_loop(again, monkeypatch, lambda n: record(n), model=None, tied_check=moved)


def test_tie_cells_come_from_the_netlist_or_from_the_kit(tmp_path):
    lb = loopbench.LoopBench(folder=tmp_path, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", vdd=0.7,
                             corner="typical", root=Path(__file__).resolve().parents[1])
    (tmp_path / "n.spice").write_text(".subckt TIEHIx1_ASAP7_75t_R VSS VDD H\n.ends\n"
                                      ".SUBCKT tielox1_asap7_75t_r VSS VDD L\n.ends\n")
    assert lb.tie_cell_netlists({"trim5": 1, "trim0": 0}) == []
    (tmp_path / "n.spice").write_text(".subckt TIEHIx1_ASAP7_75t_R VSS VDD H\n.ends\n")
    paths = lb.tie_cell_netlists({"trim5": 1, "trim0": 0})
    assert paths == [tmp_path / "tie_cells.spice"]
    text = paths[0].read_text()
    # the missing cell alone, as the kit holds it, its devices as the sign-off command writes them
    assert ".subckt TIELOx1_ASAP7_75t_R VSS VDD L" in text and "TIEHIx1_ASAP7_75t_R VSS" not in text
    assert any(ln.startswith("NM0 ") for ln in text.splitlines()) and " W=" not in text


ROOT = Path(__file__).resolve().parents[1]


def _det_netlist(tmp_path):
    # duty_det as blocks/duty_det.sp has it, between two other subcircuits of a cell netlist
    body = (ROOT / "blocks" / "duty_det.sp").read_text()
    p = tmp_path / "cells.spice"
    p.write_text(".subckt other a b\nR1 a b 1k\n.ends other\n" + body + "\n.subckt more a\nC1 a 0 1f\n.ends more\n")
    return p


def test_closed_loop_netlist_keeps_the_detector_at_typical(tmp_path):
    n = _det_netlist(tmp_path)
    lb = loopbench.LoopBench(folder=tmp_path, header=tmp_path / "h.spice", netlist=n, vdd=0.7,
                             corner="typical", root=ROOT, note=lambda m: None)
    assert lb.closed_loop_netlist() == n


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_closed_loop_netlist_leaves_the_detector_transistors_out(tmp_path, corner):
    n = _det_netlist(tmp_path)
    lb = loopbench.LoopBench(folder=tmp_path, header=tmp_path / "h.spice", netlist=n, vdd=0.7,
                             corner=corner, root=ROOT, note=lambda m: None)
    out = lb.closed_loop_netlist()
    assert out != n and out.parent == tmp_path
    text = out.read_text()
    det = text[text.index(".subckt duty_det"):]
    det = det[:det.index(".ends")]
    assert "nfin=" not in det                    # no transistor of the detector is left
    assert "R1 in a1" in det and "Rga a2 ga" in det and "Cg_clk clk vss" in det
    assert ".subckt other a b" in text and ".subckt more a" in text   # the other cells as they were


def test_closed_loop_netlist_fails_without_the_detector(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(".subckt other a b\nR1 a b 1k\n.ends other\n")
    lb = loopbench.LoopBench(folder=tmp_path, header=tmp_path / "h.spice", netlist=p, vdd=0.7,
                             corner="slow", root=ROOT, note=lambda m: None)
    with pytest.raises(RuntimeError):
        lb.closed_loop_netlist()


def test_closed_loop_netlist_fails_on_another_transistor_count(tmp_path):
    body = (ROOT / "blocks" / "duty_det.sp").read_text()
    first = next(l for l in body.splitlines() if l.startswith("Nmon "))
    p = tmp_path / "cells.spice"
    p.write_text(body.replace(first + "\n", ""))          # 39 transistors
    lb = loopbench.LoopBench(folder=tmp_path, header=tmp_path / "h.spice", netlist=p, vdd=0.7,
                             corner="fast", root=ROOT, note=lambda m: None)
    with pytest.raises(RuntimeError):
        lb.closed_loop_netlist()

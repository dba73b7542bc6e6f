"""Tests of egal.loopbench's stop rule for the staged closed loop (cycles_needed, next_halt) and of its
small helpers, on synthetic per-cycle records whose settling is known."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from egal import design, loopbench, loopdeck  # noqa: E402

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


@pytest.mark.parametrize("step", [-150e-12, 150e-12])
def test_next_halt_ends_a_long_enough_record_of_either_sign(step):
    assert loopbench.next_halt(record(88, step=step), 452) is None
    assert loopbench.next_halt(record(200, step=step), 452) is None


@pytest.mark.parametrize("step", [-150e-12, 150e-12])
def test_next_halt_extends_a_short_record_to_the_cycles_needed(step):
    # 80 cycles: 88 needed, so the halt is 0.6 of a period past the reference edge of cycle 87
    assert loopbench.next_halt(record(80, step=step), 452) == pytest.approx(T0 + (88 - 1 + 0.6) * T)
    # a slower settling needs more (hold 16, margin 30, so that the last 16 cycles of a 50-cycle record lie
    # past the fall): 20 cycles of fall settle after 16 -> 12 + 16 + 46 = 74
    t = loopbench.next_halt(record(50, step=step, settle=20), 452, hold=16, margin=30)
    assert t == pytest.approx(T0 + (74 - 1 + 0.6) * T)


def test_next_halt_adds_at_least_a_stage():
    # two cycles short: the stage still adds STAGE_MIN (4) cycles
    t = loopbench.next_halt(record(86), 452)
    assert t == pytest.approx(T0 + (86 + loopbench.STAGE_MIN - 1 + 0.6) * T)


def test_next_halt_waits_while_the_logic_has_not_acted_or_the_record_is_short():
    rec = record(80, first=200)               # the code still shows the preset: the logic has not acted
    assert loopbench.next_halt(rec, 452) == pytest.approx(T0 + (80 + loopbench.STAGE_MIN - 1 + 0.6) * T)
    short = record(40)
    assert loopbench.next_halt(short, 452) == pytest.approx(T0 + (40 + loopbench.STAGE_MIN - 1 + 0.6) * T)


def test_next_halt_goes_on_while_the_held_swing_is_wider_than_the_limit():
    # an overshoot of 25 ps over cycles 24 to 27 (inside the 30 ps settling band): 88 cycles hold it in
    # their last 64 (33 ps peak to peak, and settled one cycle later, as the overshoot moves the final
    # mean), 92 do not (8 ps)
    def bumped(n):
        rec = record(n)
        err = rec.err.copy()
        err[24:28] += 25e-12
        return loopdeck.CycleRecord(rec.t, err, rec.code, rec.gear)
    assert loopdeck.figures(bumped(88), 452, 64).phase_pp_ps == pytest.approx(33.0)
    assert loopbench.next_halt(bumped(88), 452) == pytest.approx(T0 + (88 + loopbench.STAGE_MIN - 1 + 0.6) * T)
    assert loopbench.next_halt(bumped(92), 452) is None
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

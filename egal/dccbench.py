"""Bench dcc's steps: the duty-cycle corrector at 5.0 GHz, its trim searched under threshold mismatch.

benches/dcc.py sequences them at one corner; this module holds the work. Every deck is built from the
sign-off command's header and cell netlist and the parent netlists blocks/dco.sp, blocks/div16.sp and
blocks/egal_analog.sp, and instantiates egal_analog itself, the block that the IP ships:

  the reference: a pulse through 100 ohm with 25 ps 20-80% edges into egal_analog's ref;
  band and code: static levels from DC sources at 0 or vdd on egal_analog's band and dac pins (the levels
    that the logic's kit-cell drivers hold while the loop is locked; egal_analog carries their 2.0 fF);
  trim: each bit from the bench's driver through a kit BUFx2_ASAP7_75t_R (real edges) into egal_analog's
    trim pins, the driver's net carrying the stated 0.15 fF of a local net;
  duty_hi, clk_ref, fb and early: each into a kit BUFx2_ASAP7_75t_R, the logic's input cell, whose output
    carries 0.15 fF; duty_hi and clk_ref go on through an adc_bridge to the driver;
  clk_out: the link, 5 fF of wire and a kit INVx4_ASAP7_75t_R whose output carries the 1.0 fF of the net to
    the link's next block (egal.loopdeck.LINK_OUT_F, as bench loop's decks load it; with a local net's
    0.15 fF the fast corner's runs stopped at 4 ps, "timestep too small": the note "Bench loop stops at the
    fast corner at a 4 ps step: timestep too small", its section on the link INVx4).
The analog half has its own supply source (Vdda), the kit cells theirs (Vddl), at the corner's vdd.

1. The band and code of 5.0 GHz (find_code), on the nominal circuit: bench dco's tuning fixture
   (egal.tuning.sweep, the same ring, idac and d2s) at codes 0 and the top code of a few bands found by a
   search (band_search: FIRST_BANDS, then the bands about the interpolated one), which takes the choice of
   the table of all sixteen bands, the band whose codes reach 5.0 GHz furthest from either end, from the two
   bands on either side of the middle code (the bench fails where the probed bands are not ordered, which
   that equivalence needs, or the chosen band does not reach 5.0 GHz between its ends); then two codes about
   the linear estimate in it, interpolated: the code of 5.0 GHz and the local gain (Hz a code).
2. The trim sweep (sweep_trim), on the nominal circuit: one transient at that band and code with the
   trim driven by PWL sources (through the kit cells) through every code 0..63, at the finer step
   SWEEP_TSTEPS; the delay from each rising and each falling edge of the d2s output (egal_analog's clk) to
   the same edge of clk_out, per code, over SWEEP_READ_S from sweep_skip(k) after the code's change (longer
   after a larger carry; egal.measure.edge_times). The duty at each code is the d2s output's duty plus the
   difference of the two delays over the period; the step of a code is the larger of the two delays'
   changes to the next code.
3. The mismatch seeds (run_seed): the same netlist with every transistor its own delvtrand
   (egal.mismatch, seeds SEEDS), the idac's filtered mirror gate started at that seed's own operating
   point (an .op of the seed's idac copy), and the trim searched in the transient by benches/dcc_stepper.sv
   in d_cosim: dcc_search's search, one decision every STEPPER_WAIT reference periods read from duty_hi (the
   detector's decision, never the waveform) at clk_ref's falling edge. Each run of a seed halts first at the
   end of CHECK_S, before the search's first code change, and measures the ring's frequency there: a run
   within PLACE_TOL_HZ of 5.0 GHz goes on to the search, any other ends and the next run starts at the code
   that the measured gain gives (next_code), at most PLACE_RUNS runs, else the bench fails. The first run's
   code: the nominal one, moved by the idac's share of the seed's error (its current against the nominal
   idac's) and by the median move that placed the seeds before it. After the search: the duty of clk_out
   over FINAL_PERIODS periods (egal.measure.duty_cycle), the ring's frequency (the rising edges of the d2s
   output over the search's last reference period and the periods after it), and each trial's duty over its
   window after the trim has settled (trial_windows; for the record). Then the seed's own one-code step where
   its search ended (seed_step): a short run of the seed's deck at the sweep's finer step (SWEEP_TSTEPS), the
   trim driven by PWL sources through the final code, the code next to it, the final code and the code next
   to it again (step_codes, seed_step_times), each edge's delay read as in the sweep (window_delays; seed_step_from). The
   bench's trim step is the larger of the nominal sweep's over the whole range and the seeds' own. Every decision
   that the stepper read is checked on the seed's record (decision_checks): the detector decided it at least
   DECISION_LEAD_S after the trial's code reached the trim pins (clk_out's and the detector's settling).
The decks are reduced where that is equivalent for what the bench judges (REDUCE; "the reduced deck" below:
the idac's legs merged into devices fitted to the seed's own current, the divider as its clock input's load; and
DET_LOAD: in the decks with the trim on PWL sources, the sweep and the step runs, the detector's RC network alone
and no input cells of the logic); the slow corner runs at its own, coarser steps (CORNER_TSTEPS);
the bench fails where a condition of that equivalence does not hold.
Units: seconds, hertz, volts unless a name says otherwise.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import design, loopdeck, measure, mismatch, spice, tuning
from .corner import _bits

__all__ = ["SEEDS", "TrimSweep", "SeedResult", "DccBench", "sweep_figures", "read_stepper_log", "stepper_times",
           "edge_delays", "merged_idac", "reduce_library", "MergeFit", "Netlist", "next_code", "placed"]

SEEDS = tuple(range(1, 11))        # fixed seeds of the mismatch draws (dcc_samples: at least 10)
F_TARGET_HZ = 5.0e9
F_LOW_HZ, F_HIGH_HZ = 4.95e9, 5.05e9   # the window of the specification's dcc_freq row
TSTEP = 4e-12                     # 50 steps a period, as bench loop (duty within 0.03 % of a 2 ps run: a scratch
                                  # check; at 5 ps a sweep stopped on the refbuf's inner node, "timestep too small")
TSTEP_AGAIN = 3e-12               # a run that stops with "timestep too small" is made again once at this step
SMALL_STEP_CORNERS = ()           # corners whose every run starts at TSTEP_AGAIN: none. At fast the sweep and every
                                  # seed stopped at 4 ps ("timestep too small") with the link INVx4's output on
                                  # 0.15 fF and ran again at 3 ps (scratch run of 2026-12-21); with its 1.0 fF
                                  # (LINK_OUT_F) they go through at 4 ps, as bench loop's do (loopbench)
REF_DELAY_S = 0.4e-9              # the reference's first edge
# The trim sweep reads one-code edge shifts of some 0.3 to 0.4 ps, so it runs at a finer step than the seeds:
# at 4 ps the rising edge's delay scattered by 0.38 ps rms from edge to edge on a fixed code (0.083 ps at 3 ps,
# 0.056 at 2, 0.026 at 1), and the sweep's largest step read 1.35 ps where a 1 ps sweep of settled codes read
# 0.41 ps; at 1.5 ps, each code held 0.55 ns and read from 0.3 ns, the largest step read 0.421 ps, each within
# 0.08 ps of the 1 ps
# sweep's (schematic, typical, full deck: scratch copies of bench dcc's sweep deck, 2026-12-21 21:15 to 21:40
# UTC; the note "Bench dcc: what failed on the way to it", failure 7).
SWEEP_TSTEPS = (1.5e-12, 1.0e-12) # the sweep's largest time step, and its retry on "timestep too small"
# Corners whose steps are their own: (the seeds' searches' TSTEP and TSTEP_AGAIN, the sweep's and the seeds' step
# runs' SWEEP_TSTEPS). At slow the edges are the slowest (clk_out's 20-80 % rise and fall some 26 / 20 ps against
# 17 / 14 at typical: blocks/duty_det.sp's header), so 5 ps there holds more steps an edge than 4 ps at typical,
# and 2 ps more than 1.5 ps. Bench dcc at slow at 5 / 2 ps against 4 / 1.5 ps (signoff sim signoff/egal.toml dcc
# --corner slow, 2026-12-22 04:31 to 04:45 UTC, against 03:48 to 04:14 UTC): duty after trim 49.777 to 50.839 %
# against 49.687 to 50.819 %, step_sweep_ps 0.761 against 0.773, step_seeds_ps 0.642 against 0.647, the judged
# frequency 4.9858 against 4.9852 GHz; at typical and fast the same steps moved the duty's ends by 0.2 % and more
# (fast: 49.225 to 50.889 % against 49.850 to 50.381 %) and the fast sweep's step to 0.583 ps from 0.324: there
# the steps stay (the note "Bench dcc: what failed on the way to it", failure 12).
CORNER_TSTEPS = {"slow": ((5e-12, 4e-12), (2.0e-12, 1.5e-12))}
# Each code k is read over SWEEP_READ_S (one or two edges of each kind) from sweep_skip(k) after its change; the
# skip grows with the carry (the trailing zeros of k: the bits that change). Scratch sweeps of the nominal deck
# at 1 ps with each code held 1.2 ns (schematic): at typical every edge of every code was within 0.05 ps of its
# settled delay 0.3 ns after the change (the worst at 0.2 ns, 0.375 ps at the carry into 32; 2026-12-21 21:21
# UTC); at slow the carries settle longer (after 0.3 ns: 0.225 ps off at 32, 0.108 at 16, 0.056 at 4; at 0.6 ns
# still 0.111 at 32, whose rising edge crept on to some 0.9 ns; 23:35 UTC), and code 0's rising delay crept
# until some 3.4 ns from the start (0.11 ps from 2.6 ns on; 23:27 UTC).
SKIP_S = 0.3e-9                   # the skip of a change of one or two bits (odd codes and codes 2 mod 4)
SKIP_CARRY_S = {2: 0.45e-9, 3: 0.45e-9, 4: 0.6e-9, 5: 0.95e-9}   # the skip by the trailing zeros of k (carries)
SWEEP_READ_S = 0.25e-9            # each code's reading window, after its skip
SWEEP_START_S = 4.0e-9            # the sweep's first code change: code 0 and the d2s's AC coupling have settled
FINAL_PERIODS = 6
# The search's pace: (reference periods a decision, the stepper's start: its first trial is the first sampling
# edge of clk_ref after this) for each detector. "one period", the pace of the detector as committed
# (blocks/duty_det.sp, auto-zeroed: its averages settle within 0.1 % of duty 0.60 to 1.24 ns after a 12 % step
# of duty that comes 0.57 ns after clk's falling edge, at every corner and both temperature ends, and the first
# decision after the step, at the next falling edge, was right at all seven points): the stepper changes the
# code STEPPER_SAMPLE_S after a falling edge and reads the decision of the next one, 2.7 ns after the change
# (clk_out itself settles within 0.3 to 0.95 ns of a change: sweep_skip), checked in every seed's run
# (decision_checks). Its start: the detector's first decision from the bench's start (uic, its averages at
# vdd/2) is taken on the first falling edge (2.0 ns) with no offset stored yet; its first auto-zero follows it
# and its first compare phase ends on the second falling edge (5.2 ns), the first decision the search may
# read. So the first trial is the first falling edge after 1.9 ns (2.5 ns; the centre code is in place from
# time 0) and is decided at 5.2 ns, after the d2s's inputs have settled (3.6 ns, CHECK_S) and the ring has
# been placed. 23.5 ns a seed. "two periods": the pace of the first detector (settling within 0.1 % in 8.2 to
# 10.5 ns; at one period seed 8 ended at code 15, 53.37 % at slow, on decisions read before that detector had
# settled: the note "Bench dcc: what failed on the way to it", failure 5), 46.7 ns a seed. The logic waits
# longer (4 << dcc_wait reference periods a decision, rtl/dcc_search.sv).
STEPPER_MODES = {"two periods": (2, 2.8e-9), "one period": (1, 1.9e-9)}
STEPPER_MODE = "one period"
STEPPER_WAIT, STEPPER_START_S = STEPPER_MODES[STEPPER_MODE]
STEPPER_SAMPLE_FALL = 1           # duty_det decides on clk_ref's falling edge (blocks/duty_det.sp) ...
STEPPER_SAMPLE_S = 0.5e-9         # ... and the stepper reads its hi this long after that edge, past hi's delay
CHECK_S = (3.6e-9, 5.2e-9)        # a seed's frequency is read over this span first, after the d2s's self-biased
                                  # inputs have settled from their start at vdd/2 (they pull the ring: seed 1 at
                                  # typical ran 4.9868 GHz over 0.6-2.2 ns, 4.9768 over 3.8-5.4 ns and 4.9763 to
                                  # 4.9779 over every 1.6 ns from there to 45 ns; a scratch run of its reduced
                                  # deck, 2026-12-21 21:48 UTC) and before the search's first code change, the
                                  # first decision (5.7 ns at the earliest, one decision a period)
PLACE_TOL_HZ = 20e6               # a seed is placed where its frequency over CHECK_S lies within this of 5.0 GHz:
                                  # two fifths of the dcc_freq row's half-window (some 22 codes at 0.9 MHz a code);
                                  # the judged frequency was -0.2 to +0.6 MHz from it in the ten seeds at typical
                                  # (schematic; signoff sim signoff/egal.toml dcc --corner typical, 2026-12-21
                                  # 22:42 to 23:02 UTC)
PLACE_RUNS = 4                    # at most this many runs of a seed to place it; the bench fails past them
# nodes started at vdd/2: the d2s's AC-coupled, self-biased input nodes (blocks/d2s.sp: each at its
# inverter's threshold, within 12 mV of vdd/2 at every corner) and the duty detector's RC averages
# (blocks/duty_det.sp: at the clock's mean and at vdd/2)
MID_NODES = ("xd2s.gp", "xd2s.gn", "xd2s.ap", "xd2s.an", "xdet.a1", "xdet.a2", "xdet.r1", "xdet.r2")
CURRENT_SPAN = 32                 # codes between the two nominal currents that give the idac's step
TRIM_SETTLE_S = SKIP_S            # a trial's duty and edges are read from this long after its code change ...
TRIAL_GUARD_S = 0.05e-9           # ... to this long before the next change (trial_windows)
# Every decision that the stepper reads is checked in the seed's own run (decision_checks): the falling edge of
# clk_ref (the detector's clk, on egal_analog's pin) on which the detector decided comes at least DECISION_LEAD_S
# after the trial's code reached the trim pins: clk_out settles within 0.95 ns of a change (the carry into bit 5,
# SKIP_CARRY_S) and the detector's averages within 0.1 % of duty 1.24 ns after a step of its input (the slowest of
# its seven points, blocks/duty_det.sp). The first trial's code is in place from time 0; its lead counts from
# the stepper's first trial. For the record, the detector's average at each decision (level): the mean of
# v(a2) - v(r2) over whole periods of clk_out in the LEVEL_WINDOW_S before the decision (in the compare phase,
# clk_ref high), over vdd: a fraction of duty, signed. At the seeds' 4 ps step it scatters by some 0.1 to 0.2 %
# of duty from trial to trial of the same code (clk_out's rising edge carries some 0.38 ps rms of integration
# error: the note "Bench dcc: what failed on the way to it", failures 7 and 10).
DET_SETTLE_S = 1.24e-9
DECISION_LEAD_S = SKIP_CARRY_S[5] + DET_SETTLE_S
LEVEL_WINDOW_S = 0.4e-9
DET_NODES = ("xana.xdet.a2", "xana.xdet.r2")   # the detector's averages (blocks/duty_det.sp: a2 of in, r2 of vdd/2)
# Each seed's own one-code step where its search ended (seed_step): the final code c and its neighbour n (c + 1,
# or c - 1 at the top code), read in a short run of the seed's deck of its own at the sweep's finer step
# (SWEEP_TSTEPS), since the seed's 4 ps transient carries some 0.38 ps rms of integration error on an edge (the
# note "Bench dcc: what failed on the way to it", failure 7): c from time 0 (not read), n from STEP_START_S,
# then c, then n again, each read over STEP_READ_S from sweep_skip after its change. The step is the mean of
# n's two reads less c's, the larger of the rising and the falling edge's: a drift that is linear in time
# cancels. At slow the delays settle from the start with a time constant of some 1 ns: in a scratch run of seed
# 4's deck at slow (band 1, DAC code 214) at a 1 ps step, the trim alternating between codes 20 and 21 held
# 1.5 ns each, code 20's rising delay read 101.20 ps at 1.9 ns against 100.44 settled, code 21's 101.32 at 3.5
# ns against 101.16 (2026-12-22 01:08 UTC). The step there, from the later holds: 0.72 / -0.53 ps (rising /
# falling); this run read 0.757 / -0.514 with its first change at 1.5 ns, 0.733 / -0.526 at 2.0 ns and 0.675 /
# -0.508 at 2.5 ns (each read over 0.3 ns, 0.25 at 2.0 ns; 1.5 ps, 01:07 to 01:10 UTC). At codes 31 and 32
# (the carry into bit 5) a code's held delays themselves moved by up to 0.16 ps from one hold to the next (the
# trim's floating plates, blocks/dcc_trim.sp): the same reading over the later holds of a 1 ps run (held 2.15
# ns each) gave 0.60 to 0.70 / -0.36 to -0.54 ps, this run 0.707 / -0.539.
# Some 12 reference CPU-s a seed (18.9 at the carry into bit 5).
STEP_START_S = 2.0e-9             # the first change, from c to n
STEP_READ_S = SWEEP_READ_S        # each hold's reading window, as the sweep's
LOCAL_WIRE_F = loopdeck.LOCAL_WIRE_F
LINK_OUT_F = loopdeck.LINK_OUT_F  # the link INVx4's output: the 1.0 fF net to the link's next block, as bench loop
LINK_WIRE_F = 5e-15
REF_SOURCE_OHM = 100.0
REF_RISE_S = loopdeck.REF_RISE_S
PARENTS = ("blocks/dco.sp", "blocks/div16.sp", "blocks/egal_analog.sp")
DUT = "egal_analog_dcc"           # egal_analog without its bang-bang detector (corrector_top)
DROPPED = ("xbbpd",)              # the instance that the bench's copy leaves out
DIVIDER = [                       # the divider's first two stages, as blocks/div16.sp joins them
    "* the divider's first two stages in place of div16 (egal.dccbench.corrector_top)",
    "xdiv1 clk dq1 dc2 vdd vss tspc_div2",
    "xdiv2 dc2 dq2 dc4 vdd vss tspc_div2",
    "Cw_dc2 dc2 vss {1.0f*wire_scale*cap_scale}",
    "Cw_dc4 dc4 vss {1.0f*wire_scale*cap_scale}",
    "Cw_dq1 dq1 vss {0.15f*wire_scale*cap_scale}",
    "Cw_dq2 dq2 vss {0.15f*wire_scale*cap_scale}",
]
TB = design.TRIM_BITS
INPUT_CELLS = ("duty_hi", "clk_ref")   # the logic's input cells on the analog half's outputs that the
                                       # bench keeps (early's and fb's drivers are left out, corrector_top)


def corrector_top(text):
    """The text of egal_analog_dcc: egal_analog (from text, the parent's netlist) with the same ports and
    the corrector's path as it is, but without its bang-bang detector (DROPPED) and with the divider's
    first two stages in place of div16 (DIVIDER). Neither is on the corrector's path: the detector takes
    clk_ref and fb and gives early, and the divider's later stages run from the second stage's output;
    each of their transistors would cost bench dcc a device evaluation in every Newton iteration of every
    seed's transient. The d2s output keeps its real load (the first stage, loaded by the second, and the
    1.0 fF of wire; the reduced deck holds the first stage's clock input alone: reduce_library); clk_ref keeps its 4.0 fF,
    refbuf and the duty detector (the bang-bang detector's clock input, about 0.2 fF, is left out with it);
    fb, early and earlyb keep their wire loads, undriven."""
    out, inside, found = [], False, set()
    lines = text.splitlines()
    for i, line in enumerate(lines):
        low = line.strip().lower()
        if low.startswith(".subckt egal_analog "):
            inside = True
            out.append(line.replace(".subckt egal_analog ", f".subckt {DUT} ", 1))
            continue
        if inside:
            if low.startswith(".ends"):
                out.append(f".ends {DUT}")
                inside = False
                continue
            name = line.split()[0].lower() if line.split() else ""
            if name in DROPPED:
                found.add(name)
                continue
            if name == "xdiv":
                if line.split()[1:] != ["clk", "fb", "vdd", "vss", "div16"]:
                    raise ValueError(f"corrector_top: the divider's line is not the one expected: {line!r}")
                found.add(name)
                out += DIVIDER
                continue
            out.append(line)
    if not out or found != set(DROPPED) | {"xdiv"}:
        raise ValueError(f"corrector_top: no egal_analog with {', '.join(DROPPED)} and xdiv in the text")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- the reduced deck
# Bench dcc judges the corrector's path (the ring's clock through d2s, dcc_trim, the link and duty_det) and
# the frequency at which it does so; it does not judge the DAC. In every transient of the bench the DAC code,
# the band code and bias_fast are DC levels. The reduced deck (REDUCE) uses that, in the bench's own copies of
# egal_analog and the dco only (the blocks are not changed):
#   - the idac's legs never switch, so their currents sum, at the ring's itune voltage, to one static current.
#     The base leg and the ten code legs (mirror, switch, code inverter and bleed of each: 42 transistors)
#     become the legs that are on at the run's code, as one switch and one mirror, and the legs that are off,
#     as one switch and one mirror with their bleeds (merged_idac): the same fins, junctions and wire loads on
#     iout and on pg as the block's, at the current density of the legs they stand for. The merged on-mirror's
#     threshold offset is fitted (fit_merged) so that it carries the seed's own current of the full idac at
#     the run's code: the seed's draws on every leg are in that current; every other transistor keeps its own
#     draw. The fast-start inverter goes (bias_fast at 0 holds fsn at vdd): Nsf's gate is on vdd. The
#     reference branch (Nswr, Nmr, Rref), the filter (Rf, Cf) and Nsf stay as drawn.
#   - the divider is not on the corrector's path: its second stage served only as the first stage's load, and
#     the first stage reaches the d2s output through its clock input alone (four 1-fin gates). Both stages and
#     the wire loads only they join go, and DIV_CLK_F holds the clock input's gates on clk (reduce_library;
#     the note "Bench dcc: what failed on the way to it", section 12: the rows moved by at most 0.035 % of duty
#     and 0.011 ps at typical and fast).
#   - on each ring node pair, the dco_band units whose switches are off at the run's band are one instance of
#     their summed units (merge_off_bands; the block is per unit exactly that); the units that are on stay.
# The conditions that make this equivalent are checked, and the bench fails where one does not hold: the
# merged idac's code is the run's code and the merged band loads' band the run's band (both checked where
# the deck is written); the merged idac's current lies within MERGE_TOL of the full idac's at every voltage
# of MERGE_CHECK_V (fit_merged); itune stays within that span through the run (check_itune).
REDUCE = True
MERGE_FIT_V = 0.40                 # the voltage on iout at which the merged device is fitted (egal.oscfixture)
MERGE_CHECK_V = (0.34, 0.40, 0.46)   # iout voltages at which merged and full idac must agree
MERGE_TOL = 2e-4                   # their largest relative difference: 0.7 LSB of the DAC at 5 GHz (0.2 uA a
                                   # unit of some 680 uA: blocks/idac.sp), some 0.6 MHz of the ring
MERGE_PROBE_DV = (-4e-3, -2e-3, 0.0, 2e-3, 4e-3)  # offsets (V) at which the fit first evaluates the merged device:
                                   # the fitted ones were -0.70 to +0.34 mV for the ten seeds at typical (the run
                                   # of PLACE_TOL_HZ's comment)
MERGE_REFINE = 3                   # at most this many corrections of the fitted offset
IDAC_PORTS = tuple(f"code{k}" for k in reversed(range(design.DAC_BITS))) + ("bias_fast", "iout", "vdd", "vss")
SECOND_STAGE = ("xdiv2", "cw_dc4", "cw_dq2")   # the divider's second stage and the wire loads only it joins
FIRST_STAGE = ("xdiv1", "cw_dc2", "cw_dq1")    # the first stage and the wire loads only it joins: in the reduced
                                               # deck its clock input's gates alone (DIV_CLK_F on clk)
DIV_CLK_F = 0.09e-15   # F, blocks/tspc_div2.sp's clock input: four 1-fin gates (Nmp2, Nmp3, Nmn3, Nmn5) at some
                       # 22.6 aF a fin (blocks/duty_det.sp's header, scratch AC runs at typical)
_GEOM = ("asej", "adej", "psej", "pdej")


def _eval_number(expr, what):
    """The value of a device parameter written as a number or an arithmetic expression of numbers
    ({3000*0.73e-15}); raises ValueError for anything else (a parameter name, a function)."""
    s = str(expr).strip().strip("{}").strip()
    n = mismatch._number(s)
    if n is not None:
        return n
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", s):
        raise ValueError(f"{what}: {expr!r} is not a number or an arithmetic expression of numbers")
    try:
        return float(eval(s, {"__builtins__": {}}, {}))   # noqa: S307 -- digits and operators only
    except Exception as exc:                               # noqa: BLE001
        raise ValueError(f"{what}: {expr!r} cannot be evaluated ({exc})") from None


def merged_idac(text, sub, name, code, dv=0.0):
    """The text of a bench-only subcircuit NAME with idac's ports (IDAC_PORTS) made from subcircuit sub of
    text (the idac or a seed's copy of it) for DAC code `code`: its legs (each a mirror with drain iout and
    gate pg, the switch at its source, the inverter that drives that switch from a code port, the bleed and
    wire loads on their nodes) merged into two: the legs that are on at this code (the base leg, whose switch
    gate is vss, and each leg whose code bit is 1) as one switch (gate vss) and one mirror, the others as one
    switch (gate vdd) and one mirror with their bleeds in parallel; each merged device of the models and
    lengths of the devices it stands for, their fins, junctions and wire loads summed. The merged on-mirror's
    delvtrand is the subcircuit parameter dv (V; the default given), which fit_merged fits to the full idac's
    current (which holds the on legs' bleeds, some 16 pA each, left out here); the other merged devices
    carry none (the off legs pass their bleeds' nanoamperes only). The
    fast-start inverter (gate bias_fast) goes, and Nsf's gate is on vdd (its level with bias_fast at 0).
    Every other line is kept as it is, with its draw. Raises ValueError where the subcircuit is not that
    structure: other ports, mirrors or switches of unequal models or lengths, a leg that is not a switch at
    vdd and a mirror, a switch gate that is neither vss nor an inverter of a code port, bleeds of unequal
    values, a kept line on a leg's node or on iout."""
    subs, _ = mismatch._parse(text)
    if sub.lower() not in subs:
        raise ValueError(f"merged_idac: no subcircuit {sub} in the text")
    header, body = subs[sub.lower()]
    ports = header.split()[2:]
    if tuple(p.lower() for p in ports) != IDAC_PORTS:
        raise ValueError(f"merged_idac: {sub} has ports {ports}, not the idac's {list(IDAC_PORTS)}")
    bits = dict(zip(IDAC_PORTS[:design.DAC_BITS], _bits(int(code), design.DAC_BITS, "code")))
    items = []
    for line in body:
        toks = mismatch._tokens(mismatch._split_comment(line)[0])
        if toks and not toks[0].startswith("*"):
            items.append((toks, line))
    trans = [(t, ln) for t, ln in items if mismatch._is_transistor(t)]
    mirrors = [(t, ln) for t, ln in trans if t[1].lower() == "iout" and t[2].lower() == "pg"]
    if not mirrors:
        raise ValueError(f"merged_idac: {sub} has no mirror with drain iout and gate pg")
    sources = [t[3].lower() for t, _ in mirrors]
    if len(set(sources)) != len(mirrors) or set(sources) & {"vdd", "vss", "iout", "pg"}:
        raise ValueError("merged_idac: each mirror must have a source node of its own")
    sw_of = {}
    for t, ln in trans:
        if t[1].lower() in sources:
            if t[1].lower() in sw_of or t[3].lower() != "vdd":
                raise ValueError(f"merged_idac: {t[0]} is not the one switch at vdd of a leg")
            sw_of[t[1].lower()] = (t, ln)
    if set(sw_of) != set(sources):
        raise ValueError("merged_idac: a mirror's source is no switch's drain")
    inv_of, on_of = {}, {}
    for src in sources:
        g = sw_of[src][0][2].lower()
        if g == "vss":
            on_of[src] = True
            continue
        inv = [(t, ln) for t, ln in trans if t[1].lower() == g]
        if len(inv) != 2 or len({t[2].lower() for t, _ in inv}) != 1 or inv[0][0][2].lower() not in bits:
            raise ValueError(f"merged_idac: switch gate {g} is not driven by one inverter from a code port")
        inv_of[src] = inv
        on_of[src] = bool(bits[inv[0][0][2].lower()])
    fast = [(t, ln) for t, ln in trans if t[2].lower() == "bias_fast"]
    fsn = {t[1].lower() for t, _ in fast}
    if len(fast) != 2 or len(fsn) != 1:
        raise ValueError("merged_idac: no fast-start inverter (two devices with gate bias_fast, one output)")
    fsn = fsn.pop()
    gates = {sw_of[s_][0][2].lower() for s_ in sources} - {"vss"}
    leg_nodes = set(sources) | gates | {fsn}
    dropped = mirrors + list(sw_of.values()) + [x for v in inv_of.values() for x in v] + fast
    drop = {id(ln) for _, ln in dropped}
    kept, bleeds, wires = [], {}, {}
    for toks, line in items:
        if id(line) in drop:
            continue
        is_t = mismatch._is_transistor(toks)
        nodes = [x.lower() for x in (toks[1:5] if is_t else toks[1:3])]
        on_leg = set(nodes) & leg_nodes
        if toks[0][0] in "Rr" and on_leg:
            src = [n_ for n_ in nodes if n_ in sources]
            if len(src) != 1 or set(nodes) != {src[0], "vdd"}:
                raise ValueError(f"merged_idac: {toks[0]} is not a bleed from a leg's source to vdd")
            bleeds[src[0]] = toks[3]
            continue
        if toks[0][0] in "Cc" and on_leg:
            node = on_leg.pop()
            if node in sources:
                wires[node] = toks[3]
            continue                                        # the wire load of a switch gate or of fsn goes too
        if "iout" in nodes:
            raise ValueError(f"merged_idac: {toks[0]} is on iout and is not a leg: {line.strip()!r}")
        if is_t and toks[2].lower() == fsn and not set(nodes[:1] + nodes[2:]) & leg_nodes:
            code_, comment = mismatch._split_comment(line)
            parts = code_.split()
            parts[2] = "vdd"                                # Nsf: its gate on vdd, as fsn is with bias_fast 0
            line = " ".join(parts) + comment
        elif on_leg:
            raise ValueError(f"merged_idac: {toks[0]} is on a leg's node: {line.strip()!r}")
        kept.append(line)

    def device(dname, d, g, s_, group, extra=""):
        toks = [t for t, _ in group]
        models = {t[5].lower() for t in toks}
        lengths = {mismatch._params(t)["l"] for t in toks}
        if len(models) != 1 or len(lengths) != 1:
            raise ValueError(f"merged_idac: {dname} would merge models {models} and lengths {lengths}")
        params = [mismatch._params(t) for t in toks]
        nfin = sum(_eval_number(p["nfin"], "nfin") for p in params)
        if abs(nfin - round(nfin)) > 1e-9:
            raise ValueError(f"merged_idac: {dname}'s fins sum to {nfin}, not a whole number")
        geom = " ".join(f"{k}={sum(_eval_number(p[k], k) for p in params):.6e}" for k in _GEOM
                        if all(k in p for p in params))
        return f"{dname} {d} {g} {s_} vdd {models.pop()} l={lengths.pop()} nfin={int(round(nfin))} {geom}{extra}"

    lines = [f".subckt {name} {' '.join(ports)} dv={float(dv):.9e}",
             f"* bench dcc's reduced idac at code {int(code)}, made from {sub} (egal.dccbench.merged_idac): its "
             f"{len(mirrors)} legs as the legs on and the legs off, each one switch and one mirror"] + kept
    for kind, on in (("n", True), ("f", False)):
        group = [s_ for s_ in sources if on_of[s_] is on]
        if not group:
            continue
        node = f"s{kind}_merged"
        lines.append(device(f"Nsw{kind}", node, "vss" if on else "vdd", "vdd", [sw_of[s_] for s_ in group]))
        lines.append(device(f"Nmo{kind}", "iout", "pg", node, [m for m in mirrors if m[0][3].lower() in group],
                            " delvtrand={dv}" if on else ""))
        if not on:
            values = {bleeds.get(s_) for s_ in group}
            if None in values or len(values) != 1:
                raise ValueError(f"merged_idac: the off legs' bleeds are {values}, not one value each")
            lines.append(f"Rbl{kind} {node} vdd {{({values.pop().strip('{}')})/{len(group)}}}")
        caps = {wires.get(s_) for s_ in group}
        if None not in caps and len(caps) == 1:
            lines.append(f"Cw_{node} {node} vss {{{len(group)}*({caps.pop().strip('{}')})}}")
        elif caps != {None}:
            raise ValueError(f"merged_idac: the legs' source wire loads are {caps}, not one value each")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def reduce_library(lib, dut, merged):
    """lib (the bench's library text) with the bench's copy of egal_analog, subcircuit dut, reduced: its
    xidac names subcircuit merged, and the divider's two stages and the wire loads only they join
    (SECOND_STAGE, FIRST_STAGE) are left out, the first stage's clock input held by DIV_CLK_F on clk. Raises
    ValueError where dut, its xidac or one of those lines is missing."""
    out, inside, found = [], False, set()
    for line in lib.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt ") and low.split()[1] == dut.lower():
            inside = True
        elif inside and low.startswith(".ends"):
            inside = False
        elif inside and low:
            name = low.split()[0]
            if name in SECOND_STAGE or name in FIRST_STAGE:
                found.add(name)
                if name == "xdiv1":
                    out += ["* the divider's clock input in place of its stages (egal.dccbench.reduce_library)",
                            f"Cdiv_clk clk vss {DIV_CLK_F:.3e}"]
                continue
            if name == "xidac":
                code, comment = mismatch._split_comment(line)
                parts = code.split()
                line = " ".join(parts[:-1] + [merged]) + comment
                found.add(name)
        out.append(line)
    want = set(SECOND_STAGE) | set(FIRST_STAGE) | {"xidac"}
    if found != want:
        raise ValueError(f"reduce_library: {dut} lacks {', '.join(sorted(want - found))}")
    return "\n".join(out) + "\n"


def merge_off_bands(lib, dco, band):
    """lib with the dco's copy, subcircuit dco, reduced for band code `band` (static in every run of the
    bench): on each ring node pair, the dco_band instances whose band bit is 0 (switches off) as one
    instance of their summed units, of the subcircuit (and so the draws) of the largest of them, its sel on
    that one's band pin. dco_band is per unit exactly that (blocks/dco_band.sp: fins, capacitors, wire
    loads and bleed all scale with units), and an off unit loads its ring node with its switch's drain
    junction and overlap only: the switches' draws move their leakage of nanoamperes into the bled internal
    node, not the ring's load. The instances that are on stay as they are. Returns (the new text, the
    number of instances merged away). Raises ValueError where dco is missing or an instance's units or band
    pin cannot be read."""
    bits = dict(zip([f"band{k}" for k in reversed(range(design.BAND_BITS))],
                    _bits(int(band), design.BAND_BITS, "band")))
    lines = lib.splitlines()
    start = next((i for i, ln in enumerate(lines) if ln.strip().lower().startswith(".subckt ")
                  and ln.split()[1].lower() == dco.lower()), None)
    if start is None:
        raise ValueError(f"merge_off_bands: no subcircuit {dco}")
    end = next(i for i in range(start, len(lines)) if lines[i].strip().lower().startswith(".ends"))
    groups, keep = {}, []
    for i in range(start + 1, end):
        toks = lines[i].split()
        if not toks or not toks[0].lower().startswith("xb") or "dco_band" not in lines[i].lower():
            keep.append(i)
            continue
        plain = [t for t in toks[1:] if "=" not in t]
        units = [t for t in toks[1:] if t.lower().startswith("units=")]
        if len(plain) != 5 or len(units) != 1 or plain[2].lower() not in bits:
            raise ValueError(f"merge_off_bands: cannot read the dco_band instance {lines[i].strip()!r}")
        u = _eval_number(units[0].split("=", 1)[1], "units")
        if bits[plain[2].lower()]:
            keep.append(i)
            continue
        groups.setdefault((plain[0].lower(), plain[1].lower()), []).append((u, i, plain))
    out = lines[:start + 1] + [lines[i] for i in keep if i < end]
    merged = 0
    for (p_, n_), members in groups.items():
        u, i, plain = max(members, key=lambda m: m[0])
        total = sum(m[0] for m in members)
        out.append(f"{lines[i].split()[0]}_off {plain[0]} {plain[1]} {plain[2]} {plain[3]} {plain[4]} "
                   f"units={int(round(total))}")
        merged += len(members) - 1
    out += lines[end:]
    return "\n".join(out) + "\n", merged


# In the decks whose trim is driven by PWL sources (the trim sweep and the seeds' own step runs) the detector
# decides nothing that the bench reads: it is clk_out's next stage only as a load, and that load is its RC
# network. So those decks hold the detector's RC network as drawn and none of its transistors (det_load_library):
# on clk_out the detector has no gate and no diffusion, only R1 into the averager (blocks/duty_det.sp, its
# port in); the averager's far end, behind Rga (80 kohm), is the preamplifier's gate, held here by DET_GATE_F; on
# clk_ref the clock inverter's and the phase gate's gates, DET_CLK_F; hi is held low through DET_HI_OHM (the
# output inverter's level). The search's decks hold the whole detector. Against the whole detector in the same
# sweep at typical each code's delays lay within 0.011 ps and each step within 0.009 ps (the note "Bench dcc:
# what failed on the way to it", failure 11).
DET_LOAD = True
DET_KEPT = ("r1", "c1", "r2", "c2", "rrt", "rrb", "c1r", "r2r", "c2r", "rga", "rgr",
            "cw_a1", "cw_a2", "cw_r1", "cw_r2", "cw_ga", "cw_gr")   # the RC network's lines, kept as drawn
DET_PORTS = ("in", "clk", "hi", "vdd", "vss")
DET_GATE_F = 6e-15     # the preamplifier's gate on ga and on gr with Cna / Cnr: "some 6 fF" (blocks/duty_det.sp)
DET_CLK_F = 0.27e-15   # the detector's load on clk: 0.27 fF of charge a period over vdd at typical (its header)
DET_HI_OHM = 1e3       # hi held at vss


def without_input_cells(top):
    """The instance lines top (write_netlist's) without the logic's input cells (xi_NAME for NAME in
    INPUT_CELLS): the decks with the trim on PWL sources have no logic to read duty_hi or clk_ref, so the
    cells are loads on the detector's hi (held there) and on clk_ref, which reaches clk_out through nothing
    (ideal supplies). Raises ValueError where one of them is missing."""
    names = {f"xi_{n}" for n in INPUT_CELLS}
    out, found = [], set()
    for ln in top.splitlines():
        name = ln.split()[0].lower() if ln.split() else ""
        if name in names:
            found.add(name)
            continue
        out.append(ln)
    if found != names:
        raise ValueError(f"without_input_cells: no {', '.join(sorted(names - found))} in the instances")
    return "\n".join(out) + "\n"


def det_load_library(lib, det):
    """lib with the subcircuit det (the bench's copy of duty_det, a seed's or the nominal) made its RC network
    alone: the lines DET_KEPT as they are, the preamplifier's gate as DET_GATE_F on ga and on gr, DET_CLK_F on
    clk and hi held at vss through DET_HI_OHM; every transistor and every other line of the subcircuit goes.
    Returns (the new text, the number of transistors left out). Raises ValueError where det is missing, has
    other ports, or lacks one of the kept lines or has it on other nodes than R1 in -> a1 and Rga a2 -> ga."""
    lines = lib.splitlines()
    start = next((i for i, ln in enumerate(lines) if ln.strip().lower().startswith(".subckt ")
                  and ln.split()[1].lower() == det.lower()), None)
    if start is None:
        raise ValueError(f"det_load_library: no subcircuit {det}")
    ports = tuple(p.lower() for p in lines[start].split()[2:] if "=" not in p)
    if ports != DET_PORTS:
        raise ValueError(f"det_load_library: {det} has ports {list(ports)}, not duty_det's {list(DET_PORTS)}")
    end = next(i for i in range(start, len(lines)) if lines[i].strip().lower().startswith(".ends"))
    kept, dropped = {}, 0
    for ln in lines[start + 1:end]:
        toks = mismatch._tokens(mismatch._split_comment(ln)[0])
        if not toks or toks[0].startswith("*"):
            continue
        if mismatch._is_transistor(toks):
            dropped += 1
        elif toks[0].lower() in DET_KEPT:
            kept[toks[0].lower()] = ln
    missing = [k for k in DET_KEPT if k not in kept]
    if missing:
        raise ValueError(f"det_load_library: {det} lacks {', '.join(missing)}")
    for name, nodes in (("r1", ["in", "a1"]), ("rga", ["a2", "ga"])):
        got = [x.lower() for x in kept[name].split()[1:3]]
        if got != nodes:
            raise ValueError(f"det_load_library: {det}'s {name} is on {got}, not {nodes}")
    body = [f"* bench dcc: {det}'s RC network alone, for the decks with the trim on PWL sources "
            f"(egal.dccbench.det_load_library): {dropped} transistors left out"]
    body += [kept[k] for k in DET_KEPT]
    body += [f"Cg_ga ga vss {DET_GATE_F:.3e}", f"Cg_gr gr vss {DET_GATE_F:.3e}", f"Cg_clk clk vss {DET_CLK_F:.3e}",
             f"Rhi hi vss {DET_HI_OHM:g}"]
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n", dropped


# ---------------------------------------------------------------- the band of 5.0 GHz
# The dco's band bits add load (blocks/dco.sp: band 0000 the fastest, 1111 the slowest), so along the bands the
# code at which a band's linear estimate gives 5.0 GHz, x(b) = (5.0 GHz - f(b, 0)) / (f(b, top) - f(b, 0)) * top,
# rises. The choice of the table of all the bands (the band whose x lies furthest from either end, the lowest
# such band on a tie, among those with f(b, 0) < 5.0 GHz < f(b, top)) is then the better of the two bands on
# either side of x = top / 2; band_search finds those two from a few probes and takes that choice between them.
FIRST_BANDS = (4, 10)             # the first probe: two bands about the middle of the range, so that the next
                                  # probe is an interpolation (the 5.0 GHz band was 4 at typical and 9 at fast
                                  # in the full tables of 2026-12-21 and 22; any pair would do, at a probe more)
BAND_PROBES = 5                   # at most this many probes (runs of bench dco's fixture); the bench fails past them


def band_position(lo, hi, top, target=F_TARGET_HZ):
    """x: the code (a real number, possibly outside 0 .. top) at which the line through (0, lo) and (top, hi),
    a band's frequencies (Hz) at code 0 and the top code, reaches target. Raises RuntimeError where either is
    not a positive finite frequency (a stalled ring) or hi is not above lo."""
    if not (math.isfinite(lo) and math.isfinite(hi) and lo > 0 and hi > lo):
        raise RuntimeError(f"band search: a band gives {lo!r} Hz at code 0 and {hi!r} Hz at code {top}, not a "
                           "rising frequency (a stalled ring or a band that does not tune): the dco rows")
    return (target - lo) / (hi - lo) * top


def band_search(probe, n_bands, top, first=FIRST_BANDS, max_probes=BAND_PROBES, target=F_TARGET_HZ):
    """The band of target (Hz) from a few probes: probe(bands) gives {band: (f at code 0, f at code top)} for a
    list of bands. First the bands first; then, until two neighbouring probed bands b, b + 1 lie on either side
    of x = top / 2 (band_position; or band 0 lies above it, or the last band below it), the two bands about the
    one whose mid-code frequency, interpolated in 1 / f along the bands through the two probed bands nearest
    target, is target. The choice between b and b + 1 is the full table's (the comment above): the larger
    margin min(x, top - x) among those with f(b, 0) < target < f(b, top), the lower band on a tie. Returns
    (band, x of that band, {probed band: (f0, f_top)}). Raises RuntimeError where the probed bands are not
    ordered (frequencies at code 0 and at the top falling, x rising, along the bands: what makes the choice
    the full table's), where neither band reaches target between its ends, or after max_probes probes."""
    if not (isinstance(n_bands, int) and n_bands >= 2 and isinstance(top, int) and top >= 1):
        raise ValueError(f"band_search: {n_bands!r} bands and top code {top!r}")
    table = {}
    ask = sorted({int(b) for b in first if 0 <= int(b) < n_bands})
    for _ in range(max_probes):
        got = probe(ask)
        if set(got) != set(ask):
            raise RuntimeError(f"band search: asked for bands {ask}, the probe gave {sorted(got)}")
        table.update({int(b): (float(v[0]), float(v[1])) for b, v in got.items()})
        bands = sorted(table)
        x = {b: band_position(*table[b], top, target) for b in bands}
        for a, b in zip(bands, bands[1:]):
            if not (table[b][0] < table[a][0] and table[b][1] < table[a][1] and x[b] > x[a]):
                raise RuntimeError(f"band search: bands {a} and {b} are not ordered (code 0: {table[a][0]:.6e}, "
                                   f"{table[b][0]:.6e} Hz; top code: {table[a][1]:.6e}, {table[b][1]:.6e} Hz): "
                                   "the search's choice would not be the full table's")
        half = top / 2
        pair = None
        if bands[0] == 0 and x[0] > half:
            pair = (0,)
        elif bands[-1] == n_bands - 1 and x[n_bands - 1] <= half:
            pair = (n_bands - 1,)
        else:
            for a in bands:
                if a + 1 in table and x[a] <= half < x[a + 1]:
                    pair = (a, a + 1)
                    break
        if pair is not None:
            best = None
            for b in pair:
                lo, hi = table[b]
                if not lo < target < hi:
                    continue
                margin = min(x[b], top - x[b])
                if best is None or margin > best[0]:
                    best = (margin, b)
            if best is None:
                raise RuntimeError(f"band search: no band reaches {target / 1e9:g} GHz between its codes 0 and "
                                   f"{top} (bands {', '.join(map(str, pair))}; the dco rows)")
            return best[1], x[best[1]], table
        # the next probe: 1 / f at mid code is near linear along the bands (the band loads add to the ring's
        # capacitance); interpolate it through the two probed bands nearest target
        near = sorted(bands, key=lambda b: abs(2.0 / (table[b][0] + table[b][1]) - 1.0 / target))[:2]
        if len(near) < 2:
            b_est = near[0] + (1 if x[near[0]] <= half else -1)
        else:
            (b1, b2) = near
            y1, y2 = (2.0 / (table[b][0] + table[b][1]) for b in (b1, b2))
            b_est = b1 + (1.0 / target - y1) * (b2 - b1) / (y2 - y1)
        lo_b = min(max(int(math.floor(b_est)), 0), n_bands - 2)
        ask = [b for b in (lo_b, lo_b + 1) if b not in table]
        if not ask:
            # the estimate falls between probed bands on one side of x = top / 2: the next band toward it (not yet
            # probed, else the pair above would have been found)
            below = [b for b in bands if x[b] <= half]
            ask = [max(below) + 1] if below else [min(bands) - 1]
    raise RuntimeError(f"band search: no pair of neighbouring bands about code {top / 2:g} in {max_probes} probes "
                       f"(probed {sorted(table)})")


@dataclass
class MergeFit:
    """The merged idac fitted at one code: code, its offset dv (V), and at each voltage v of MERGE_CHECK_V
    the full idac's current i_full and the merged device's i_merged (A)."""
    code: int
    dv: float
    v: tuple
    i_full: tuple
    i_merged: tuple

    @property
    def worst(self):
        """The largest relative difference of the merged current from the full one over the voltages."""
        return max(abs(m - f) / abs(f) for f, m in zip(self.i_full, self.i_merged))


@dataclass
class Netlist:
    """A written netlist of the bench: net (the instances file, which includes lib), lib (the subcircuits),
    text (the whole text before reduction: library and instances), draws (egal.mismatch's, empty for the
    nominal circuit), idac_sub (the subcircuit of egal_analog's own idac, full), merged (the name of the
    merged idac that the reduced library's xidac names, or None for the full deck), band (the band code whose
    off band loads the reduced library's dco merges, or None)."""
    net: Path
    lib: Path
    text: str
    draws: list
    idac_sub: str
    merged: str | None
    band: int | None = None     # the band for which the dco's off band loads are merged (None: not merged)
    net_load: Path | None = None   # the instances file whose library holds the detector's RC network alone
                                   # (det_load_library), for the decks with the trim on PWL sources; None: net


def check_itune(t, itune, lo_s, hi_s, span=MERGE_CHECK_V):
    """(least, largest) itune voltage (V) in [lo_s, hi_s]; raises RuntimeError where itune leaves the span
    over which the merged idac was checked (min(span) .. max(span)), or the window holds no sample."""
    t, itune = np.asarray(t, float), np.asarray(itune, float)
    m = (t >= lo_s) & (t <= hi_s)
    if not np.any(m):
        raise RuntimeError(f"check_itune: no itune sample in [{lo_s:.3e}, {hi_s:.3e}] s")
    a, b = float(itune[m].min()), float(itune[m].max())
    if not (min(span) <= a and b <= max(span)):
        raise RuntimeError(f"itune ran from {a:.4f} to {b:.4f} V, outside {min(span):.2f} to {max(span):.2f} V, "
                           "where the merged idac was checked against the full one")
    return a, b


def edge_delays(ref, out, max_delay):
    """For each edge of out, its delay after the latest edge of ref before it, where that delay is below
    max_delay (s): returns (times of those out edges, delays). ref, out: increasing edge times (s)."""
    ref = np.asarray(ref, float)
    out = np.asarray(out, float)
    if ref.ndim != 1 or out.ndim != 1 or np.any(np.diff(ref) <= 0) or np.any(np.diff(out) <= 0):
        raise ValueError("edge_delays: ref and out must be increasing 1-D edge times")
    if not max_delay > 0:
        raise ValueError(f"edge_delays: max_delay must be > 0, got {max_delay!r}")
    j = np.searchsorted(ref, out) - 1
    ok = j >= 0
    d = np.full(out.shape, np.inf)
    d[ok] = out[ok] - ref[j[ok]]
    keep = d < max_delay
    return out[keep], d[keep]


@dataclass
class TrimSweep:
    """The trim sweep at one corner: per code 0..63 the rising and falling edges' delays (s) from the
    d2s output to clk_out, the duty of clk_out (fraction), and the d2s output's own duty and period."""
    codes: np.ndarray
    delay_rise_s: np.ndarray
    delay_fall_s: np.ndarray
    duty: np.ndarray
    duty_in: float
    period_s: float


def sweep_figures(sw):
    """(step_max_s, the code step where it lies, range_low_s, range_high_s): the step is the larger of
    the two edges' delay changes from code k to k + 1, its maximum over the range; the range each side
    is the shift of the high time (fall delay less rise delay) from the centre code to code 0 and to
    the top code (positive: longer high time)."""
    dr, df = np.diff(sw.delay_rise_s), np.diff(sw.delay_fall_s)
    step = np.maximum(np.abs(dr), np.abs(df))
    k = int(np.argmax(step))
    high = sw.delay_fall_s - sw.delay_rise_s
    mid = len(sw.codes) // 2
    return float(step[k]), (int(sw.codes[k]), int(sw.codes[k + 1])), float(high[0] - high[mid]), \
        float(high[-1] - high[mid])


def read_stepper_log(text):
    """The stepper's decisions and result from an ngspice log: ([(bit, duty_hi)], final code). Raises
    when the start line, a decision or the result is missing, or the decisions are not TB bits MSB first."""
    if text is None:
        raise ValueError("read_stepper_log: log text missing")
    if not re.search(r"^dcc_stepper: wait=\d+ start_ps=\d+ sample_fall=[01] sample_ps=\d+ trim_bits=\d+", text, re.M):
        raise RuntimeError("the stepper did not start in d_cosim (no 'dcc_stepper: wait=' line)")
    dec = [(int(b), int(h)) for b, h in re.findall(r"^dcc_stepper: bit (\d+) duty_hi=([01])\s*$", text, re.M)]
    done = re.findall(r"^dcc_stepper: done trim=(\d+) at \d+ ps\s*$", text, re.M)
    if [b for b, _ in dec] != list(range(TB - 1, -1, -1)):
        raise RuntimeError(f"the stepper's decisions are {dec}, not one for each of bits {TB - 1}..0")
    if len(done) != 1:
        raise RuntimeError(f"the stepper printed {len(done)} results, not one")
    code = int(done[0])
    want = sum(h << b for b, h in dec)
    if code != want:
        raise RuntimeError(f"the stepper's result {code} differs from its decisions' code {want}")
    return dec, code


def stepper_times(text):
    """(the first trial, the search's end) in s, as the stepper printed them in an ngspice log (its "first
    trial at N ps" and "done ... at N ps" lines: the moments it set the first and the last code). Raises
    RuntimeError when either is missing or printed more than once, or the end is not after the start."""
    if text is None:
        raise ValueError("stepper_times: log text missing")
    first = re.findall(r"^dcc_stepper: first trial at (\d+) ps\s*$", text, re.M)
    done = re.findall(r"^dcc_stepper: done trim=\d+ at (\d+) ps\s*$", text, re.M)
    if len(first) != 1 or len(done) != 1:
        raise RuntimeError(f"the stepper printed {len(first)} first trials and {len(done)} results, not one each")
    t0, t1 = int(first[0]) * 1e-12, int(done[0]) * 1e-12
    if not t1 > t0:
        raise RuntimeError(f"the stepper's search ends at {t1:.4e} s, not after its first trial at {t0:.4e} s")
    return t0, t1


def trial_codes(decisions):
    """The trial codes of a search from its decisions [(bit, duty_hi)], MSB first: trial j is the result
    of the decisions before it with bit TB - 1 - j set (the centre code first)."""
    code, out = 0, []
    for bit, hi in decisions:
        out.append(code | (1 << bit))
        code |= (hi << bit)
    return out


@dataclass
class SeedResult:
    """One mismatch seed: the band and code it ran at, the stepper's decisions and final trim code, the
    duty of clk_out after the search (fraction) and at the centre code before it, the frequency (Hz)."""
    seed: int
    band: int
    code: int
    decisions: list
    trim: int
    duty: float
    duty_centre: float
    freq_hz: float
    runs: int = 1
    notes: list = field(default_factory=list)
    trials: list = field(default_factory=list)        # (code, duty) of each trial, its window's last part
    f_place_hz: float = float("nan")                  # the frequency over CHECK_S of the run that was searched
    placements: list = field(default_factory=list)    # (code, frequency over CHECK_S) of each run
    itune_v: tuple = (float("nan"), float("nan"))     # least and largest itune in the searched run (V)
    merge_dv: float | None = None                     # the merged idac's fitted offset (V); None: full deck
    merge_worst: float | None = None                  # its largest relative current difference in the check
    step: "SeedStep | None" = None                    # the seed's own one-code step at its final code (seed_step)
    checks: list = field(default_factory=list)        # DecisionCheck of each decision read (decision_checks)


@dataclass
class SeedStep:
    """A seed's own one-code step where its search ended: codes (c, n), the final code and its neighbour; rise_s
    and fall_s, the mean of n's two edge delays less c's (s; signed), each edge; drift_rise_s and drift_fall_s,
    n's second read less its first (s, the settling left over the run; for the record)."""
    codes: tuple
    rise_s: float
    fall_s: float
    drift_rise_s: float
    drift_fall_s: float

    @property
    def step_s(self):
        """The larger of the two edges' shifts (s, positive)."""
        return max(abs(self.rise_s), abs(self.fall_s))


def step_codes(trim):
    """The two codes of a seed's own one-code step, the final code first: (trim, trim + 1), or (trim, trim - 1)
    at the top code."""
    trim, top = int(trim), (1 << TB) - 1
    if not 0 <= trim <= top:
        raise ValueError(f"step_codes: trim code {trim} is not one of 0 .. {top}")
    return (trim, trim + 1) if trim < top else (trim, trim - 1)


def seed_step_times(c, n):
    """The run that reads the step between codes c and n = c +- 1 (the final code first): (trim, windows, tstop),
    trim the [(time s, code)] of the PWL drivers (c from 0, n from STEP_START_S, then c, then n), windows the
    three reading windows (lo, hi) of n, c and n, tstop the run's end. Each hold after a change is sweep_skip of
    the larger code (the carry's bits, the same both ways) and STEP_READ_S."""
    c, n = int(c), int(n)
    if abs(c - n) != 1 or min(c, n) < 0 or max(c, n) >= (1 << TB):
        raise ValueError(f"seed_step_times: codes {c} and {n} are not neighbouring trim codes")
    skip = sweep_skip(max(c, n))
    hold = skip + STEP_READ_S
    t1 = STEP_START_S
    trim = [(0.0, c), (t1, n), (t1 + hold, c), (t1 + 2 * hold, n)]
    windows = [(t1 + j * hold + skip, t1 + (j + 1) * hold) for j in range(3)]
    return trim, windows, t1 + 3 * hold


def window_delays(data, vdd, windows, period_window):
    """The mean delay (s) from the d2s output's (egal_analog's clk) rising and falling edges to clk_out's over
    each window (lo, hi) of a record (data: read_wrdata's dict): [(rise, fall)], one a window; the period that
    bounds a delay (0.8 of it) is the d2s output's over period_window. Raises RuntimeError where a window holds
    no edge of either kind, KeyError where a vector is missing."""
    t, h = data["time"], vdd / 2
    ri, fi = (measure.edge_times(t, data["v(xana.clk)"], h, e) for e in ("rise", "fall"))
    ro, fo = (measure.edge_times(t, data["v(clk_out)"], h, e) for e in ("rise", "fall"))
    lo_p, hi_p = period_window
    period = 1.0 / measure.frequency(ri[(ri >= lo_p) & (ri < hi_p)])
    tr, dr = edge_delays(ri, ro, 0.8 * period)
    tf, df = edge_delays(fi, fo, 0.8 * period)
    out = []
    for lo, hi in windows:
        a, b = dr[(tr >= lo) & (tr < hi)], df[(tf >= lo) & (tf < hi)]
        if a.size == 0 or b.size == 0:
            raise RuntimeError(f"{a.size} rising and {b.size} falling edges of clk_out in {lo:.4e} to {hi:.4e} s")
        out.append((float(a.mean()), float(b.mean())))
    return out


def seed_step_from(data, vdd, codes, windows):
    """The SeedStep of a step run's record (data: read_wrdata's dict; codes (c, n); windows, seed_step_times's:
    n, c, n): the mean of n's two delays less c's, each edge; the period that bounds a delay is the d2s
    output's over the 1 ns before the first window."""
    if len(windows) != 3:
        raise ValueError(f"seed_step_from: {len(windows)} windows, not three (n, c, n)")
    (ra, fa), (rb, fb), (rc, fc) = window_delays(data, vdd, windows, (windows[0][0] - 1.0e-9, windows[0][0]))
    return SeedStep(tuple(int(x) for x in codes), (ra + rc) / 2 - rb, (fa + fc) / 2 - fb, rc - ra, fc - fa)


class DccBench:
    """Bench dcc at one corner: folder (the run folder), header and netlist (the sign-off command's
    files), vdd (V), corner's name, root (the project), note (a function taking a progress line)."""

    def __init__(self, *, folder, header, netlist, vdd, corner, root, note=print, reduce=REDUCE, seed_tsteps=None,
                 read_steps=True, det_load=DET_LOAD):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.reduce = bool(reduce)      # the reduced deck (merged idac legs, no second divider stage)
        self.det_load = bool(det_load)  # the sweep's and the step runs' decks with the detector's RC network alone
        self.read_steps = bool(read_steps)   # each seed's own one-code step (seed_step); False: a design check's
        # a design check's own time steps for the seeds (benches/dcc_reduce_check.py); None: the bench's
        self.seed_tsteps = None if seed_tsteps is None else tuple(float(x) for x in seed_tsteps)
        self.vdd, self.corner, self.root, self.note = float(vdd), str(corner), Path(root), note
        for p in (self.header, self.netlist):
            if not p.is_file():
                raise ValueError(f"missing file {p}")
        if not self.folder.is_dir():
            raise ValueError(f"folder {self.folder} is not an existing directory")
        texts = [self.netlist.read_text()]
        for p in PARENTS:
            path = self.root / p
            if not path.is_file():
                raise ValueError(f"missing parent netlist {path}")
            texts.append(path.read_text())
        self.library = "\n".join(texts + [corrector_top((self.root / "blocks" / "egal_analog.sp").read_text())])
        self.nominal_current = None   # (i at the 5 GHz code, i at that code + CURRENT_SPAN, CURRENT_SPAN), nominal
        self.placed_moves = []        # for each seed placed so far: its placed code less its first guess's
        self.first_move = 0           # the move of the first seed's first guess, before any seed is placed
                                      # (benches/dcc.py: from the nominal sweep's frequency)
        spice.write_spiceinit(self.folder)

    # ---------------------------------------------------------------- 1. the 5.0 GHz band and code
    def find_code(self):
        """(band, code, gain Hz a code) of 5.0 GHz on the nominal circuit (module docstring, step 1): the band by
        band_search, each probe one run of bench dco's fixture at codes 0 and the top code of the bands it asks
        for, then two codes about the linear estimate in that band, interpolated."""
        top = (1 << design.DAC_BITS) - 1
        runs = []

        def probe(bands):
            pts = [(b, c) for b in bands for c in (0, top)]
            res = tuning.sweep(pts, self.folder, self.header, self.netlist, self.vdd,
                               name=f"dcc_bands{len(runs) + 1}", n_periods=2)
            runs.append(tuple(bands))
            f = {(p.band, p.code): p.freq_hz for p in res}
            return {b: (f[(b, 0)], f[(b, top)]) for b in bands}

        band, c0, table = band_search(probe, 1 << design.BAND_BITS, top)
        self.note("5.0 GHz band search: " + "; ".join(
            f"run {i + 1}: bands {', '.join(map(str, r))}" for i, r in enumerate(runs)) + " -> " + ", ".join(
            f"band {b} {table[b][0] / 1e9:.4f} to {table[b][1] / 1e9:.4f} GHz" for b in sorted(table))
            + f": band {band}, 5.0 GHz at code {c0:.1f} of {top}")
        ca, cb = max(0, int(round(c0)) - 32), min(top, int(round(c0)) + 32)
        res = tuning.sweep([(band, ca), (band, cb)], self.folder, self.header, self.netlist, self.vdd,
                           name="dcc_codes", n_periods=4)
        fa, fb = res[0].freq_hz, res[1].freq_hz
        if not (fa > 0 and fb > fa):
            raise RuntimeError(f"band {band}: codes {ca} and {cb} give {fa} and {fb} Hz, not rising")
        gain = (fb - fa) / (cb - ca)
        code = int(round(ca + (F_TARGET_HZ - fa) / gain))
        if not 0 <= code <= top:
            raise RuntimeError(f"band {band}: the 5.0 GHz code {code} lies outside the DAC's range")
        self.note(f"5.0 GHz: band {band}, code {code} (codes {ca}, {cb}: {fa / 1e9:.5f}, {fb / 1e9:.5f} GHz; "
                  f"{gain / 1e6:.3f} MHz a code)")
        return band, code, gain

    # ---------------------------------------------------------------- the deck
    def _instances(self):
        """The top-level instances (each drawn its own mismatch): egal_analog and the kit cells."""
        b = " ".join(f"b{k}" for k in reversed(range(design.BAND_BITS)))
        c = " ".join(f"c{k}" for k in reversed(range(design.DAC_BITS)))
        t = " ".join(f"trim{k}" for k in reversed(range(TB)))
        # bias_fast at 0: the idac's fast-start switch off, the logic's state after its start-up
        lines = [f"xana ref clk_out {b} {c} {t} 0 early fb clk_ref duty_hi vdda 0 {DUT}",
                 "xlink 0 vddl clk_out clk_link INVx4_ASAP7_75t_R"]
        lines += [f"xi_{n} 0 vddl {n} i_{n} BUFx2_ASAP7_75t_R" for n in INPUT_CELLS]
        lines += [f"xo_trim{k} 0 vddl l_trim{k} trim{k} BUFx2_ASAP7_75t_R" for k in reversed(range(TB))]
        return "\n".join(lines) + "\n"

    def netlist_text(self, seed):
        """The library and the top-level instances, with every transistor its own delvtrand when seed is
        a whole number (egal.mismatch.apply), as they are for seed None. Returns (library text, instances
        text, draws): the library holds every subcircuit (a seed's copies too), the instances text the
        top-level lines that instantiate them."""
        if seed is None:
            return self.library + "\n", self._instances(), []
        text, draws = mismatch.apply(self.library, int(seed), top_text=self._instances())
        lib, top = mismatch.split_top(text)
        return lib, top, draws

    def idac_bias(self, netl, codes=()):
        """The operating point of this netlist's own idac (the copy that egal_analog's xidac names): the
        filtered mirror gate pg (V) with the code bits low and iout into 0.40 V (egal.oscfixture.idac_gate_bias),
        and, for each code of codes, the output current (A) of another instance at that code into 0.40 V
        (with its own pg at its operating point). Every idac's bias_fast is at 0, as in every running deck
        (the fast-start switch off). Returns (pg, [currents])."""
        sub = netl.idac_sub
        nb = design.DAC_BITS
        bits = " ".join(f"c{k}" for k in reversed(range(nb)))
        name = netl.net.stem + "_bias"
        # the subcircuits alone (NAME_lib.sp, beside the instances file): the bias deck holds the idac only
        lines = [f"* bench dcc: the idac's filtered gate bias and output current ({netl.net.stem})",
                 f".include {self.header.resolve()}", f".include {netl.lib.resolve()}",
                 "Vdd vdd 0 {vdd}"] + [f"vc{k} c{k} 0 dc 0" for k in reversed(range(nb))] + \
                [f"xbias {bits} 0 iout vdd 0 {sub}", "vho iout 0 dc 0.40"]
        for j, c in enumerate(codes):
            lv = _bits(int(c), nb, "code")
            lines += [f"vq{j}_{k} q{j}_{k} 0 dc {self.vdd if x else 0:g}" for k, x in zip(reversed(range(nb)), lv)]
            lines += [f"xcur{j} " + " ".join(f"q{j}_{k}" for k in reversed(range(nb))) + f" 0 io{j} vdd 0 {sub}",
                      f"vio{j} io{j} 0 dc 0.40"]
        lines += [".control", "op", "print v(xbias.pg)"] + [f"print i(vio{j})" for j in range(len(codes))] + \
                 [".endc", ".end"]
        (self.folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
        log = spice.run(f"{name}.sp", self.folder, f"{name}.log")
        vals = re.findall(r"^\s*v\(xbias\.pg\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if len(vals) != 1:
            raise RuntimeError(f"{name}: {len(vals)} printed values of v(xbias.pg), expected 1")
        pg = float(vals[0])
        if not 0.05 < pg < self.vdd:
            raise RuntimeError(f"{name}: pg = {pg!r} V is not a mirror gate bias at vdd {self.vdd}")
        cur = []
        for j in range(len(codes)):
            v = re.findall(rf"^\s*i\(vio{j}\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
            if len(v) != 1:
                raise RuntimeError(f"{name}: {len(v)} printed values of i(vio{j}), expected 1")
            cur.append(float(v[0]))
        return pg, cur

    def _op_currents(self, name, lines, sources):
        """Run an .op deck (lines: its circuit) in the run folder and return the current (A) through each
        of the named voltage sources, as ngspice prints it; raises where one is missing or not finite."""
        deck = lines + [".control", "op"] + [f"print i({v})" for v in sources] + [".endc", ".end"]
        (self.folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
        log = spice.run(f"{name}.sp", self.folder, f"{name}.log")
        out = []
        for v in sources:
            found = re.findall(rf"^\s*i\({re.escape(v)}\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
            if len(found) != 1 or not math.isfinite(float(found[0])):
                raise RuntimeError(f"{name}: {len(found)} printed values of i({v}), expected 1 finite one")
            out.append(float(found[0]))
        return out

    def fit_merged(self, netl, code, pg=None):
        """The merged idac of netl (merged_idac of its own idac copy) fitted at DAC code `code`: the offset dv
        at which its current into MERGE_FIT_V equals that of netl's full idac at that code (both with their
        own pg at their operating point, bias_fast at 0): first from the merged device at MERGE_PROBE_DV (a
        quadratic in the logarithm of the current), then corrected at most MERGE_REFINE times from the check
        itself; the check is both at every voltage of MERGE_CHECK_V. Returns a MergeFit; raises RuntimeError
        where the merged current is not within MERGE_TOL of the full one at every voltage of the check. pg (V):
        the full idac's gate bias (idac_bias), where known: every instance's pg and pbias, and the merged legs'
        source nodes (at vdd less a switch's drop), start the operating point there (.nodeset); without it the
        off legs' merged source node, held by its bleed alone, sent the operating point at fast through gmin
        and source stepping, some 2,000 iterations against some 270 (bench dcc at fast, 2026-12-21 23:08 UTC)."""
        nb = design.DAC_BITS
        code = int(code)
        levels = _bits(code, nb, "code")
        bits = " ".join(f"q{k}" for k in reversed(range(nb)))
        head = [f"* bench dcc: the merged idac of {netl.net.stem} fitted at code {code}",
                f".include {self.header.resolve()}", f".include {netl.lib.resolve()}",
                merged_idac(netl.text, netl.idac_sub, netl.merged, code, 0.0).rstrip(), "Vdd vdd 0 {vdd}"] + \
            [f"vq{k} q{k} 0 dc {self.vdd if x else 0:g}" for k, x in zip(reversed(range(nb)), levels)]
        name = f"{netl.net.stem}_fit{code}"
        merged_text = merged_idac(netl.text, netl.idac_sub, netl.merged, code, 0.0)

        def nodeset(full, merged):
            if pg is None:
                return []
            nodes = [f"v({x}.{n})={float(pg):.6f}" for x in full + merged for n in ("pg", "pbias")]
            nodes += [f"v({x}.{n})={self.vdd:.6f}" for x in merged for n in ("sn_merged", "sf_merged")
                      if f" {n} " in merged_text]
            return [".nodeset " + " ".join(nodes)]

        # 1. the full idac and the merged device at each probe offset, iout at MERGE_FIT_V
        lines = head + [f"xf {bits} 0 iof vdd 0 {netl.idac_sub}", f"vf iof 0 dc {MERGE_FIT_V:g}"]
        for j, d in enumerate(MERGE_PROBE_DV):
            lines += [f"xm{j} {bits} 0 iom{j} vdd 0 {netl.merged} dv={d:.6e}", f"vm{j} iom{j} 0 dc {MERGE_FIT_V:g}"]
        lines += nodeset(["xf"], [f"xm{j}" for j in range(len(MERGE_PROBE_DV))])
        cur = self._op_currents(name + "_probe", lines, ["vf"] + [f"vm{j}" for j in range(len(MERGE_PROBE_DV))])
        if min(cur) <= 0:
            raise RuntimeError(f"{name}: a current out of iout is not positive: {cur}")
        target = math.log(cur[0])
        poly = np.polyfit(MERGE_PROBE_DV, np.log(cur[1:]), 2)
        roots = [r.real for r in np.roots(poly - np.array([0, 0, target])) if abs(r.imag) < 1e-12
                 and min(MERGE_PROBE_DV) <= r.real <= max(MERGE_PROBE_DV)]
        if len(roots) != 1:
            raise RuntimeError(f"{name}: the merged device does not carry the full idac's {cur[0] * 1e6:.3f} uA "
                               f"at one offset within {min(MERGE_PROBE_DV)} to {max(MERGE_PROBE_DV)} V")
        dv = roots[0]
        slope = np.polyval(np.polyder(poly), dv)
        # 2. the check at each voltage of MERGE_CHECK_V, the offset corrected from the check at MERGE_FIT_V
        k_fit = MERGE_CHECK_V.index(MERGE_FIT_V)
        for attempt in range(MERGE_REFINE + 1):
            lines = list(head)
            for j, v in enumerate(MERGE_CHECK_V):
                lines += [f"xf{j} {bits} 0 iof{j} vdd 0 {netl.idac_sub}", f"vf{j} iof{j} 0 dc {v:g}",
                          f"xm{j} {bits} 0 iom{j} vdd 0 {netl.merged} dv={dv:.9e}", f"vm{j} iom{j} 0 dc {v:g}"]
            n = len(MERGE_CHECK_V)
            lines += nodeset([f"xf{j}" for j in range(n)], [f"xm{j}" for j in range(n)])
            cur = self._op_currents(name, lines, [f"vf{j}" for j in range(n)] + [f"vm{j}" for j in range(n)])
            fit = MergeFit(code, float(dv), tuple(MERGE_CHECK_V), tuple(cur[:n]), tuple(cur[n:]))
            err = math.log(fit.i_merged[k_fit] / fit.i_full[k_fit])
            if abs(err) <= MERGE_TOL / 10 or attempt == MERGE_REFINE:
                break
            dv -= err / slope
        if fit.worst > MERGE_TOL:
            raise RuntimeError(f"{name}: the merged idac's current differs from the full idac's by "
                               f"{fit.worst * 100:.4f} % within {min(MERGE_CHECK_V)} to {max(MERGE_CHECK_V)} V, "
                               f"more than {MERGE_TOL * 100:.3f} %: the reduced deck is not equivalent here")
        return fit

    def deck(self, *, title, netl, band, code, pg_v, tstop, record, fit=None, trim=None, sim_args=None,
             control=True, tstep=TSTEP, det_load=False):
        """The transient deck and the vectors it saves: netl, the Netlist; fit, the MergeFit of its merged idac
        at this code (the reduced deck: it must be fitted at this very code; None for the full deck); trim is
        a list of (time s, code) for PWL drivers (the sweep), or None with sim_args for the stepper in d_cosim;
        control: end with the .control section that runs the transient and writes the record (False: for
        egal.spice.run_staged); det_load: the netlist with the detector's RC network alone (netl.net_load: a deck
        with the trim on PWL sources only)."""
        vdd = self.vdd
        t_ref = design.T_REF
        tr = REF_RISE_S / 0.6
        pw = t_ref / 2 - tr
        if det_load and (netl.net_load is None or trim is None):
            raise ValueError(f"{title}: the detector's RC network alone needs its netlist and the trim on PWL sources")
        net = netl.net_load if det_load else netl.net
        lines = [f"* {title}", f".include {self.header.resolve()}", f".include {net.resolve()}"]
        if netl.merged is not None:
            if fit is None or int(fit.code) != int(code):
                raise RuntimeError(f"{title}: the merged idac is fitted at code "
                                   f"{None if fit is None else fit.code}, the deck runs code {code}: not equivalent")
            lines += [f"* the reduced idac at code {fit.code}: its current within {fit.worst * 100:.4f} % of the full "
                      f"idac's from {min(fit.v):g} to {max(fit.v):g} V (egal.dccbench.fit_merged)",
                      merged_idac(netl.text, netl.idac_sub, netl.merged, fit.code, fit.dv).rstrip()]
        elif fit is not None:
            raise ValueError(f"{title}: a MergeFit for a full deck")
        if netl.band is not None and int(netl.band) != int(band):
            raise RuntimeError(f"{title}: the dco's band loads are merged for band {netl.band}, the deck runs band "
                               f"{band}: not equivalent")
        lines += [f".options {loopdeck.DECK_OPTIONS} klu",
                 "* the reference: a pulse through 100 ohm with 25 ps 20-80% edges",
                 f"Vref refsrc 0 pulse(0 {{vdd}} {REF_DELAY_S:.4e} {tr:.4e} {tr:.4e} {pw:.6e} {t_ref:.6e})",
                 f"Rref refsrc ref {REF_SOURCE_OHM:g}",
                 "Vdda vdda 0 {vdd}", "Vddl vddl 0 {vdd}",
                 "* static band and code levels (the logic's drivers hold them while locked)"]
        lines += [f"vb{k} b{k} 0 {vdd if x else 0:g}" for k, x in zip(reversed(range(design.BAND_BITS)),
                                                                       _bits(band, design.BAND_BITS, "band"))]
        lines += [f"vc{k} c{k} 0 {vdd if x else 0:g}" for k, x in zip(reversed(range(design.DAC_BITS)),
                                                                       _bits(code, design.DAC_BITS, "code"))]
        lines += [f"Clink clk_out 0 {{{LINK_WIRE_F:.3g}*wire_scale*cap_scale}}",
                  f"Cw_link clk_link 0 {{{LINK_OUT_F:.3g}*wire_scale*cap_scale}}"]
        if not det_load:   # the decks with the trim on PWL sources have no logic and so no input cells
            lines += [f"Cw_i_{n} i_{n} 0 {{{LOCAL_WIRE_F:.3g}*wire_scale*cap_scale}}" for n in INPUT_CELLS]
        lines += [f"Cw_l_trim{k} l_trim{k} 0 {{{LOCAL_WIRE_F:.3g}*wire_scale*cap_scale}}" for k in reversed(range(TB))]
        if trim is not None:
            lines.append("* the trim bits from PWL drivers (0 or vdd, 20 ps edges) into the kit cells")
            for k in reversed(range(TB)):
                pts, last = [], None
                for t, c in trim:
                    v = vdd if (int(c) >> k) & 1 else 0.0
                    if last is None:
                        pts.append((0.0, v))
                    elif v != last:
                        pts += [(t, last), (t + 20e-12, v)]
                    last = v
                lines.append(f"vt{k} l_trim{k} 0 pwl(" + " ".join(f"{a:.6e} {b:.4f}" for a, b in pts) + ")")
        else:
            if sim_args is None:
                raise ValueError("deck: the stepper needs sim_args")
            half = 0.5 * vdd
            dout = " ".join(["q_done"] + [f"q_trim{k}" for k in reversed(range(TB))])
            lout = " ".join(["o_done"] + [f"l_trim{k}" for k in reversed(range(TB))])
            lines += ["* the trim stepper (benches/dcc_stepper.sv) in d_cosim, fed through the logic's input cells",
                      "aadc [i_duty_hi i_clk_ref] [d_duty_hi d_clk_ref] adc_in",
                      f".model adc_in adc_bridge in_low={half:.4f} in_high={half:.4f} rise_delay=1e-12 fall_delay=1e-12",
                      f"astep [d_duty_hi d_clk_ref] [{dout}] null stepper",
                      f'.model stepper d_cosim simulation="ivlng" delay=1e-11 sim_args=[{sim_args}]',
                      f"adac [{dout}] [{lout}] dac_out",
                      f".model dac_out dac_bridge out_low=0 out_high={vdd:.4f} out_undef={half:.4f} "
                      "input_load=1e-15 t_rise=20e-12 t_fall=20e-12",
                      "Cw_o_done o_done 0 1e-15"]
        lines += ["* the instances (egal_analog and the kit cells) are in the netlist file, with their draws",
                  *([] if netl.merged is not None else [f".ic v(xana.dq1)={vdd:.4f} v(xana.dq2)={vdd:.4f}"]),
                  ".ic v(xana.osc_p)=0.21 v(xana.osc_n)=0.20 v(xana.xdco.a1p)=0.20 v(xana.xdco.a1n)=0.20 "
                  "v(xana.xdco.a2p)=0.20 v(xana.xdco.a2n)=0.20",
                  f".ic v(xana.xidac.pg)={pg_v:.6f} v(xana.xidac.pbias)={pg_v:.6f} v(vdda)={vdd:.6f} v(vddl)={vdd:.6f}",
                  "* the d2s's self-biased inputs and the duty detector's averages start at mid-supply, where they",
                  "* settle (their time constants, 1.8 ns and more, would otherwise hold the search's start back)",
                  ".ic " + " ".join(f"v(xana.{n})={vdd / 2:.4f}" for n in MID_NODES)]
        vecs = ["v(clk_out)", "v(xana.clk)", "v(clk_ref)", "v(duty_hi)"] + [f"v(trim{k})" for k in reversed(range(TB))] \
            + ["i(vdda)", "v(xana.itune)"] + [f"v({n})" for n in DET_NODES]
        lines.append(f".save {' '.join(vecs)}")
        if control:
            lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                      f"tran {tstep:.3e} {tstop:.6e} uic", f"wrdata {record} {' '.join(vecs)}", "rusage all", ".endc"]
        lines.append(".end")
        return "\n".join(lines) + "\n", ["time"] + vecs

    def write_netlist(self, seed, band=None):
        """Write the netlist (library and instances; mismatched for a seed) into the run folder as two
        files, NAME_lib.sp (the subcircuits) and NAME_net.sp (the library's .include and the instances);
        with REDUCE (self.reduce) the library's copy of egal_analog is reduced (reduce_library: its xidac
        names the merged idac, which each deck defines from its MergeFit) and, for band `band` (needed then),
        the dco's copy (merge_off_bands); with DET_LOAD (self.det_load) a second pair of files, NAME_load_lib.sp
        and NAME_load_net.sp, holds the same with the detector's RC network alone (det_load_library), for the
        decks with the trim on PWL sources. Returns a Netlist."""
        lib, top, draws = self.netlist_text(seed)
        name = "dcc_nominal" if seed is None else f"dcc_seed{int(seed)}"
        text = lib + top
        idac_sub = mismatch.subckt_of(text, "xana.xidac")
        merged = f"idacm_{name}"
        if self.reduce:
            if band is None:
                raise ValueError("write_netlist: the reduced deck needs the band")
            lib = reduce_library(lib, mismatch.subckt_of(text, "xana"), merged)
            lib, _ = merge_off_bands(lib, mismatch.subckt_of(text, "xana.xdco"), band)
        lib_path = self.folder / f"{name}_lib.sp"
        lib_path.write_text(lib)
        path = self.folder / f"{name}_net.sp"
        path.write_text(f".include {lib_path.resolve()}\n" + top)
        load_path = None
        if self.det_load:
            # the decks with the trim on PWL sources hold the detector's RC network alone (det_load_library)
            lib_load, _ = det_load_library(lib, mismatch.subckt_of(text, "xana.xdet"))
            lib_load_path = self.folder / f"{name}_load_lib.sp"
            lib_load_path.write_text(lib_load)
            load_path = self.folder / f"{name}_load_net.sp"
            load_path.write_text(f".include {lib_load_path.resolve()}\n" + without_input_cells(top))
        return Netlist(path, lib_path, text, draws, idac_sub, merged if self.reduce else None,
                       int(band) if self.reduce else None, load_path)

    # ---------------------------------------------------------------- 2. the trim sweep
    def sweep_trim(self, band, code, pg_v):
        """The trim sweep on the nominal circuit (module docstring, step 2): a TrimSweep. The reduced deck's
        merged idac is fitted at the sweep's code; itune must stay within its check's span."""
        netl = self.write_netlist(None, band)
        fit = self.fit_merged(netl, code, pg_v) if self.reduce else None
        n = 1 << TB
        # code k from times[k]; code 0 from the start, read from times[0]; the sweep ends at times[-1]
        times = sweep_times()
        trim = [(0.0, 0)] + [(times[k], k) for k in range(1, n)]
        tstop = times[-1]
        sweep_steps = self.sweep_tsteps()
        for tstep in sweep_steps:
            deck, vecs = self.deck(title=f"bench dcc: trim sweep ({self.corner})", netl=netl, band=band,
                                   code=code, pg_v=pg_v, tstop=tstop, record="dcc_sweep.txt", fit=fit, trim=trim,
                                   tstep=tstep, det_load=self.det_load)
            (self.folder / "dcc_sweep.sp").write_text(deck)
            try:
                spice.run("dcc_sweep.sp", self.folder, "dcc_sweep.log")
                break
            except RuntimeError as exc:
                if "timestep too small" not in str(exc).lower() or tstep == sweep_steps[-1]:
                    raise
                self.note(f"trim sweep: timestep too small at {tstep * 1e12:g} ps, again at {sweep_steps[-1] * 1e12:g} ps")
        data = spice.drop_repeated_times(spice.read_wrdata(self.folder / "dcc_sweep.txt", vecs))
        (self.folder / "dcc_sweep.txt").unlink()
        if self.reduce:
            check_itune(data["time"], data["v(xana.itune)"], CHECK_S[0], data["time"][-1])
        if len(times) != n + 1:
            raise RuntimeError(f"trim sweep: {len(times)} times, not {n + 1}")
        return self.trim_sweep_from(data, times)

    def trim_sweep_from(self, data, times):
        """The TrimSweep of a sweep record (data: read_wrdata's dict; times: as sweep_times gives them, one
        more than the codes: code k from times[k], read from sweep_skip(k) after it; code 0 from the start,
        read from times[0]; the last, the sweep's end)."""
        t, h = data["time"], self.vdd / 2
        n = len(times) - 1
        if n < 2:
            raise ValueError(f"trim_sweep_from: {len(times)} times, not a sweep")
        ri, fi = (measure.edge_times(t, data["v(xana.clk)"], h, e) for e in ("rise", "fall"))
        ro, fo = (measure.edge_times(t, data["v(clk_out)"], h, e) for e in ("rise", "fall"))
        period = 1.0 / measure.frequency(ri[(ri > SWEEP_START_S - 2e-9) & (ri < SWEEP_START_S)])
        tr, dr = edge_delays(ri, ro, 0.8 * period)
        tf, df = edge_delays(fi, fo, 0.8 * period)
        duty_in, _ = measure.duty_cycle(t, data["v(xana.clk)"], h, SWEEP_START_S - 2e-9, SWEEP_START_S)
        rise, fall = np.empty(n), np.empty(n)
        for k in range(n):
            # code 0 holds from the start (read after the d2s has settled), code k from times[k]
            lo = times[0] if k == 0 else times[k] + sweep_skip(k)
            hi = times[k + 1]
            a, b = dr[(tr >= lo) & (tr < hi)], df[(tf >= lo) & (tf < hi)]
            if a.size == 0 or b.size == 0:
                raise RuntimeError(f"trim sweep: code {k} has {a.size} rising and {b.size} falling edges of clk_out "
                                   "in its window")
            rise[k], fall[k] = a.mean(), b.mean()
        duty = duty_in + (fall - rise) / period
        return TrimSweep(np.arange(n), rise, fall, duty, float(duty_in), float(period))

    # ---------------------------------------------------------------- 3. a mismatch seed
    def stepper_vvp(self):
        """The trim stepper compiled for d_cosim in the run folder; returns its path."""
        import subprocess
        vvp = self.folder / "dcc_stepper.vvp"
        src = self.root / "benches" / "dcc_stepper.sv"
        done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(src)], capture_output=True, text=True)
        if done.returncode != 0:
            raise RuntimeError(f"iverilog failed on {src}:\n{done.stdout}{done.stderr}")
        return vvp

    def tsteps(self):
        """The largest time steps that a run tries in turn: TSTEP then TSTEP_AGAIN, or TSTEP_AGAIN alone at
        SMALL_STEP_CORNERS; a design check's own steps where it gave them (seed_tsteps)."""
        if self.seed_tsteps:
            return self.seed_tsteps
        if self.corner in CORNER_TSTEPS:
            return CORNER_TSTEPS[self.corner][0]
        return (TSTEP_AGAIN,) if self.corner in SMALL_STEP_CORNERS else (TSTEP, TSTEP_AGAIN)

    def sweep_tsteps(self):
        """The sweep's and the seeds' step runs' largest time steps, tried in turn: SWEEP_TSTEPS, or the
        corner's own (CORNER_TSTEPS)."""
        return CORNER_TSTEPS[self.corner][1] if self.corner in CORNER_TSTEPS else SWEEP_TSTEPS

    def seed_times(self):
        """(the first trial, the search's end, the run's stop) of a seed's transient (s): the first trial
        STEPPER_SAMPLE_S after the first sampling edge of the reference after STEPPER_START_S, a decision
        every STEPPER_WAIT periods, then FINAL_PERIODS periods of the ring and a margin."""
        t_ref = design.T_REF
        edge0 = REF_DELAY_S + (t_ref / 2 if STEPPER_SAMPLE_FALL else 0.0)
        k = math.ceil((STEPPER_START_S - edge0) / t_ref)
        first = edge0 + k * t_ref + STEPPER_SAMPLE_S
        end = first + TB * STEPPER_WAIT * t_ref
        stop = end + 0.3e-9 + (FINAL_PERIODS + 1.5) / F_TARGET_HZ
        return first, end, stop

    def run_seed(self, seed, band, code, gain, vvp, place=True):
        """One mismatch seed (module docstring, step 3): a SeedResult. Each run of the seed's transient halts
        first at the end of CHECK_S, before the search's first code change: the ring's frequency over CHECK_S
        is measured there. A run placed within PLACE_TOL_HZ of 5.0 GHz goes on to the search; any other ends
        there, and the next starts at the code that the measured gain gives (next_code). A seed not placed
        within PLACE_RUNS runs fails the bench. place=False (a design comparison, not the bench): one run at
        code itself (no first guess, no placement), its frequency over CHECK_S recorded."""
        netl = self.write_netlist(seed, band)
        pg, (i_seed,) = self.idac_bias(netl, codes=(code,))
        code0, shift = code, 0
        if self.nominal_current is not None and place:
            # the first guess: the code at which the nominal idac gives this seed's current (the idac's share
            # of the seed's frequency error); the runs below place the seed by its measured frequency
            i0, i1, dc = self.nominal_current
            shift = int(round((i_seed - i0) / ((i1 - i0) / dc)))
            code -= shift
        # and the move that placed the seeds before it (their median; for the first seed, first_move): the code
        # found by bench dco's fixture gives 5.0 GHz there, and this deck's loads move the ring by some tens of
        # MHz from it
        learned = (int(round(float(np.median(self.placed_moves)))) if self.placed_moves else int(self.first_move)) \
            if place else 0
        base, guess = code, code + learned
        self.note(f"seed {seed}: its idac gives {i_seed * 1e6:.3f} uA at code {code0}, its first run "
                  f"is at code {guess} (the idac's share {-shift if self.nominal_current else 0:+d}, the seeds "
                  f"before {learned:+d})")
        code = guess
        first, end, stop = self.seed_times()
        args = loopdeck.cosim_sim_args(loopdeck.wrapper_arg(vvp, self.folder),
                                       [f"wait={STEPPER_WAIT}", f"start_ps={int(round(STEPPER_START_S * 1e12))}",
                                        f"sample_fall={STEPPER_SAMPLE_FALL}",
                                        f"sample_ps={int(round(STEPPER_SAMPLE_S * 1e12))}"])
        notes, tried = [], []
        tstep = self.tsteps()[0]
        top = (1 << design.DAC_BITS) - 1
        runs = 0
        while True:
            if not 0 <= code <= top:
                raise RuntimeError(f"seed {seed}: placing it asks for code {code}, outside the DAC's range "
                                   f"(runs so far: {_tried_text(tried)})")
            fit = self.fit_merged(netl, code, pg) if self.reduce else None
            runs += 1
            name = f"dcc_seed{seed}" + ("" if runs == 1 else f"_run{runs}")
            deck, vecs = self.deck(title=f"bench dcc: seed {seed} ({self.corner})", netl=netl, band=band,
                                   code=code, pg_v=pg, tstop=stop, record=f"{name}.txt", fit=fit, sim_args=args,
                                   control=False, tstep=tstep)
            (self.folder / f"{name}.sp").write_text(deck)
            seen = {}

            def check(data):
                seen["f"] = check_frequency(data["time"], data["v(xana.clk)"], self.vdd / 2)
                return stop if placed(seen["f"]) or not place else None

            try:
                log, data = spice.run_staged(f"{name}.sp", self.folder, f"{name}.log", tstep=tstep, tstop=stop,
                                             first_stop=CHECK_S[1], record=f"{name}.txt", vectors=vecs[1:],
                                             next_stop=check, max_stages=2)
            except RuntimeError as exc:
                again = self.tsteps()[-1]
                if "timestep too small" not in str(exc).lower() or tstep == again:
                    raise
                notes.append(f"timestep too small at {tstep * 1e12:g} ps: again at {again * 1e12:g} ps")
                self.note(f"seed {seed}: timestep too small at {tstep * 1e12:g} ps, again at {again * 1e12:g} ps")
                tstep = again
                continue
            (self.folder / f"{name}.txt").unlink()
            if "f" not in seen:
                raise RuntimeError(f"seed {seed}: run {runs} ended before its frequency was measured")
            tried.append((code, seen["f"]))
            if place and not placed(seen["f"]):
                if len(tried) >= PLACE_RUNS:
                    raise RuntimeError(f"seed {seed}: not placed within {PLACE_TOL_HZ / 1e6:g} MHz of 5.0 GHz in "
                                       f"{PLACE_RUNS} runs ({_tried_text(tried)})")
                new = next_code(tried, gain)
                notes.append(f"{seen['f'] / 1e9:.5f} GHz at code {code}: run again at code {new}")
                self.note(f"seed {seed}: {seen['f'] / 1e9:.5f} GHz at code {code} over {CHECK_S[0] * 1e9:g}-"
                          f"{CHECK_S[1] * 1e9:g} ns, not within {PLACE_TOL_HZ / 1e6:g} MHz of 5.0 GHz: again at code {new}")
                code = new
                continue
            break
        if place:
            self.placed_moves.append(code - base)
        loopdeck.check_cosim_log(log, start="dcc_stepper: wait=")
        dec, trim = read_stepper_log(log)
        # the stepper's own times of its first and last code (the reference's edges reach it through refbuf
        # and the logic's input cell, some 0.08 ns after the source's: seed_times gives the source's)
        t_first, t_end = stepper_times(log)
        if abs(t_first - first) > 0.25e-9 or abs((t_end - t_first) - (end - first)) > 0.05e-9:
            raise RuntimeError(f"seed {seed}: the stepper ran from {t_first:.4e} to {t_end:.4e} s, the bench's "
                               f"timing from {first:.4e} to {end:.4e} s")
        t, h = data["time"], self.vdd / 2
        if t[-1] < stop * (1 - 1e-9):
            raise RuntimeError(f"seed {seed}: the search's run ended at {t[-1]:.4e} s, before {stop:.4e} s")
        itune = check_itune(t, data["v(xana.itune)"], CHECK_S[0], t[-1], (0.0, self.vdd) if not self.reduce
                            else MERGE_CHECK_V)
        levels = [int(data[f"v(trim{k})"][-1] > h) for k in reversed(range(TB))]
        pins = int("".join(map(str, levels)), 2)
        if pins != trim:
            raise RuntimeError(f"seed {seed}: the trim pins hold {pins} at the end, the stepper {trim}")
        # the duty after the search, from TRIM_SETTLE_S after the last code change (clk_out has settled)
        duty, n = measure.duty_cycle(t, data["v(clk_out)"], h, t_end + TRIM_SETTLE_S, t[-1])
        if n < FINAL_PERIODS:
            raise RuntimeError(f"seed {seed}: {n} periods of clk_out after the search, fewer than {FINAL_PERIODS}")
        # the clock at which the seed was judged: the ring's, on the d2s output (egal_analog's clk, ahead of
        # the trim) over the last reference period of the search and the periods after it. clk_out's own
        # edges over the last periods alone move with the last code change as the trim settles (some
        # 1 ps over 1.4 ns read 4.949 GHz on a ring at 4.9523: the note "Bench dcc: what failed on the way
        # to it", failure 6)
        rc = measure.edge_times(t, data["v(xana.clk)"], h, "rise")
        f = measure.frequency(rc[rc >= t_end - design.T_REF])
        # each trial's duty, for the record, over its window after the trim has settled; the seed's one-code
        # step is not read from this run: at the seeds' 4 ps step clk_out's rising edge drifts and jumps by up
        # to some 0.6 ps within a trial of constant code (the note "Bench dcc: what failed on the way to it",
        # failure 7), so seed_step reads it in a run of its own at the sweep's step
        trials = []
        for c, (lo, hi_t) in zip(trial_codes(dec), trial_windows(t_first)):
            d, _ = measure.duty_cycle(t, data["v(clk_out)"], h, lo, hi_t)
            trials.append((c, d))
        dc = trials[0][1]               # the centre code, read before the first decision
        checks = decision_checks(data, self.vdd, dec, t_first)
        step = self.seed_step(seed, netl, band, code, pg, fit, trim) if self.read_steps else None
        return SeedResult(seed, band, code, dec, trim, duty, dc, f, runs, notes, trials, seen["f"],
                          list(tried), itune, None if fit is None else fit.dv, None if fit is None else fit.worst,
                          step, checks)

    def seed_step(self, seed, netl, band, code, pg, fit, trim):
        """The seed's own one-code step where its search ended (module docstring, step 3): a short run of the
        seed's deck (netl, at its placed band and DAC code, with its merged idac's fit) at the sweep's step
        (SWEEP_TSTEPS, its retry on "timestep too small" too), the trim driven by PWL sources through the kit
        cells through the final code, its neighbour, the final code and the neighbour again (step_codes,
        seed_step_times).
        Returns a SeedStep; itune must stay within the merged idac's checked span."""
        codes = step_codes(trim)
        pwl, windows, tstop = seed_step_times(*codes)
        name = f"dcc_seed{seed}_step"
        sweep_steps = self.sweep_tsteps()
        for tstep in sweep_steps:
            deck, vecs = self.deck(title=f"bench dcc: seed {seed}'s own step at codes {codes[0]} and {codes[1]} "
                                   f"({self.corner})", netl=netl, band=band, code=code, pg_v=pg, tstop=tstop,
                                   record=f"{name}.txt", fit=fit, trim=pwl, tstep=tstep,
                                   det_load=self.det_load)
            (self.folder / f"{name}.sp").write_text(deck)
            try:
                spice.run(f"{name}.sp", self.folder, f"{name}.log")
                break
            except RuntimeError as exc:
                if "timestep too small" not in str(exc).lower() or tstep == sweep_steps[-1]:
                    raise
                self.note(f"seed {seed}'s step: timestep too small at {tstep * 1e12:g} ps, again at "
                          f"{sweep_steps[-1] * 1e12:g} ps")
        data = spice.drop_repeated_times(spice.read_wrdata(self.folder / f"{name}.txt", vecs))
        (self.folder / f"{name}.txt").unlink()
        if data["time"][-1] < tstop * (1 - 1e-9):
            raise RuntimeError(f"seed {seed}'s step: the run ended at {data['time'][-1]:.4e} s, before {tstop:.4e} s")
        check_itune(data["time"], data["v(xana.itune)"], windows[0][0], data["time"][-1],
                    MERGE_CHECK_V if self.reduce else (0.0, self.vdd))
        return seed_step_from(data, self.vdd, codes, windows)


def sweep_skip(k):
    """How long (s) after the change to code k (k >= 1) the trim sweep starts reading it: SKIP_S, or
    SKIP_CARRY_S by the number of trailing zeros of k (the carry's bits), for the larger carries."""
    k = int(k)
    if not 1 <= k < (1 << TB):
        raise ValueError(f"sweep_skip: code {k} is not one of 1 .. {(1 << TB) - 1}")
    tz = (k & -k).bit_length() - 1
    return SKIP_CARRY_S.get(tz, SKIP_S)


def sweep_times():
    """The times (s) of the trim sweep: a list of 2^TB + 1, element k (k >= 1) the change to code k, element 0
    the start of code 0's reading window (code 0 holds from time 0), the last the sweep's end. Code k is read
    from times[k] + sweep_skip(k) to times[k + 1]; code 0 from times[0] to times[1] = SWEEP_START_S."""
    out = [SWEEP_START_S - SKIP_S - SWEEP_READ_S, SWEEP_START_S]
    for k in range(1, 1 << TB):
        out.append(out[-1] + sweep_skip(k) + SWEEP_READ_S)
    return out


def _tried_text(tried):
    return ", ".join(f"code {c}: {f / 1e9:.5f} GHz" for c, f in tried) or "none"


def placed(f_hz):
    """Whether a seed measured at f_hz (Hz) is placed: within PLACE_TOL_HZ of 5.0 GHz (a finite number)."""
    return bool(math.isfinite(f_hz) and abs(f_hz - F_TARGET_HZ) <= PLACE_TOL_HZ)


def check_frequency(t, clk, level):
    """The ring's frequency (Hz) from the rising edges of the d2s output clk within CHECK_S."""
    e = measure.edge_times(t, clk, level, "rise")
    e = e[(e >= CHECK_S[0]) & (e <= CHECK_S[1])]
    if e.size < 3:
        raise RuntimeError(f"{e.size} rising edges of the d2s output in {CHECK_S[0]:.2e}-{CHECK_S[1]:.2e} s: "
                           "no frequency to place the seed by")
    return measure.frequency(e)


def next_code(tried, gain):
    """The code of a seed's next run from its runs so far, tried = [(code, measured frequency Hz)], and the
    nominal circuit's measured local gain (Hz a code): the last code moved by (5.0 GHz - its frequency) over
    the seed's own gain where two runs at different codes give one within half to twice the nominal gain,
    else over the nominal gain. Raises ValueError on an empty list or a gain that is not positive."""
    if not tried:
        raise ValueError("next_code: no run to move from")
    if not (isinstance(gain, (int, float)) and math.isfinite(gain) and gain > 0):
        raise ValueError(f"next_code: the gain must be a positive number of Hz a code, got {gain!r}")
    (c1, f1) = tried[-1]
    g = gain
    for c0, f0 in reversed(tried[:-1]):
        if c0 != c1:
            own = (f1 - f0) / (c1 - c0)
            if 0.5 * gain <= own <= 2 * gain:
                g = own
            break
    step = (F_TARGET_HZ - f1) / g
    new = int(round(c1 + step))
    if new == c1:
        new = c1 + (1 if step > 0 else -1)
    return new


@dataclass
class DecisionCheck:
    """One decision that the stepper read (decision_checks): trial j, its code, the time its code reached the
    trim pins (t_change; the stepper's first trial for j = 0), the falling edge of clk_ref on which the
    detector decided (t_decision), lead = t_decision - t_change (s), and the detector's average at the
    decision (level), a fraction of duty."""
    trial: int
    code: int
    t_change: float
    t_decision: float
    lead: float
    level: float


def period_mean(t, y, edges, lo, hi):
    """The mean of y over the whole periods between the edges (s, increasing) that lie in [lo, hi]: the integral
    of y (trapezoidal, interpolated at the edges) from the first such edge to the last, over that span. Raises
    RuntimeError where fewer than two edges lie in the window."""
    t, y, e = np.asarray(t, float), np.asarray(y, float), np.asarray(edges, float)
    e = e[(e >= lo) & (e <= hi)]
    if e.size < 2:
        raise RuntimeError(f"period_mean: {e.size} edges in {lo:.4e} to {hi:.4e} s, fewer than two")
    cum = np.concatenate([[0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))])
    a, b = np.interp([e[0], e[-1]], t, cum)
    return float((b - a) / (e[-1] - e[0]))


def decision_checks(data, vdd, decisions, t_first, wait=None, need=None):
    """The decisions of a seed's search checked against its record (data: read_wrdata's dict, with v(clk_ref),
    v(clk_out), v(trim k) and the detector's DET_NODES): [DecisionCheck], one a trial. The stepper reads trial
    j's decision at t_first + (j + 1) * wait * T_REF; the detector decided on the last falling edge of clk_ref
    before that read (which must lie within half a reference period of it), and trial j's code (trial_codes)
    reached the trim pins at the latest vdd/2 crossing, among the bits that change, after the read before (j =
    0: the code is in place from time 0, counted from t_first). Raises RuntimeError where an edge or a bit's
    change is missing, or a lead is below need (DECISION_LEAD_S): a decision read on an average that had not
    settled."""
    wait = STEPPER_WAIT if wait is None else int(wait)
    need = DECISION_LEAD_S if need is None else float(need)
    t, h = np.asarray(data["time"], float), vdd / 2
    codes = trial_codes(decisions)
    if len(codes) != TB:
        raise ValueError(f"decision_checks: {len(codes)} trials, not {TB}")
    falls = measure.edge_times(t, data["v(clk_ref)"], h, "fall")
    rises_out = measure.edge_times(t, data["v(clk_out)"], h, "rise")
    diff = np.asarray(data[f"v({DET_NODES[0]})"], float) - np.asarray(data[f"v({DET_NODES[1]})"], float)
    span = wait * design.T_REF
    out = []
    for j, code in enumerate(codes):
        read = t_first + (j + 1) * span
        before = falls[(falls < read) & (falls > read - design.T_REF / 2)]
        if before.size == 0:
            raise RuntimeError(f"trial {j} (code {code}): no falling edge of clk_ref within half a reference period "
                               f"before the stepper's read at {read:.4e} s")
        t_dec = float(before[-1])
        if j == 0:
            t_c = float(t_first)
        else:
            prev, t_read = codes[j - 1], t_first + j * span
            changed = [k for k in range(TB) if ((prev ^ code) >> k) & 1]
            t_c = None
            for k in changed:
                e = measure.edge_times(t, data[f"v(trim{k})"], h, "rise" if (code >> k) & 1 else "fall")
                e = e[(e > t_read - 0.1e-9) & (e < t_read + 0.5e-9)]
                if e.size == 0:
                    raise RuntimeError(f"trial {j} (code {code}): trim bit {k} did not change within 0.5 ns of the "
                                       f"stepper's read at {t_read:.4e} s")
                t_c = float(e[0]) if t_c is None else max(t_c, float(e[0]))
        lead = t_dec - t_c
        if lead < need:
            raise RuntimeError(f"trial {j} (code {code}): decided {lead * 1e9:.3f} ns after its code reached the trim "
                               f"pins, less than the {need * 1e9:.2f} ns in which clk_out and the detector settle")
        level = period_mean(t, diff, rises_out, t_dec - LEVEL_WINDOW_S, t_dec)
        out.append(DecisionCheck(j, int(code), t_c, t_dec, lead, level / vdd))
    return out


def trial_windows(first):
    """The reading window (lo, hi) in s of each of the search's TB trials: trial j holds from its code change
    at first + j * STEPPER_WAIT * T_REF for STEPPER_WAIT reference periods; its window starts TRIM_SETTLE_S
    after the change (clk_out has settled) and ends TRIAL_GUARD_S before the next change."""
    t_ref = design.T_REF * STEPPER_WAIT
    if not TRIM_SETTLE_S + TRIAL_GUARD_S + 2.0 / F_TARGET_HZ <= t_ref:
        raise ValueError("trial_windows: a trial is too short for its settling and two periods of reading")
    return [(first + j * t_ref + TRIM_SETTLE_S, first + (j + 1) * t_ref - TRIAL_GUARD_S) for j in range(TB)]

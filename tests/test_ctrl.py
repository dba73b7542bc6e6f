"""Tests of egal/ctrl.py, the bit-exact model of the logic: against rtl/ edge by edge, and its own parts.

- the register defaults of rtl/regs.sv (its localparams D_*) equal egal.ctrl.DEFAULTS, and the parameters
  DAC_BITS and TRIM_BITS of rtl/egal_ctrl.sv equal egal/design.py;
- a recorded stimulus (from egal.cycle runs: a cold start at typical, a preset start with register writes, a
  reference stop, a reset in mid-run and a duty trim) replayed into rtl/egal_ctrl.sv in Icarus
  (tests/rtl/tb_replay.sv) gives the model's outputs and read data at every edge; so do hand-made stimuli: the
  largest gain fields at both ends of the integrator's range, and fb edges missing at the band step's bounds;
- fb_counter's synchroniser (Yosys: the first flop feeds only the second; fb_delta from the second and third),
  the count's latency and the band search's step and total time in the model;
- the band search's split count (band b at code 0 and band b + 1 at the top code: the band whose code lies further
  from its rail), its retry in the adjacent band after a rail at code 0 and at the top code, a retry that rails
  again (cal_fail) and a rail with no adjacent band (no retry), from stand-in fb stimuli, replayed into the RTL;
- the lock detector before lock (a long run marks the window, TRACK's bound of lock_n + 6 windows), the sequencer's
  answer to a long run before lock (a return to gear 2, once at a code), the acquisition's time limit at a slip and
  the fourth loss before any lock, replayed into the RTL;
- gain fields, hand-worked values, and bad inputs that must raise.
A tool that is missing makes its test fail, not skip.
"""
import re
import sys
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from egal import ctrl, cycle, design

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed: this check cannot run"
    return path


# ------------------------------------------------------------------------------------ the RTL's constants


def sv_value(expr, dac_bits, known=None):
    """(value, width) of a localparam expression of rtl/regs.sv: a sized literal, 1 << (DAC_BITS - 1) (width
    DAC_BITS), the name of a localparam already read (known: name -> (value, width)), or a concatenation of
    these."""
    known = known or {}
    expr = expr.strip()
    if expr == "1 << (DAC_BITS - 1)":
        return 1 << (dac_bits - 1), dac_bits
    m = re.fullmatch(r"\{(.*)\}", expr)
    parts = [p.strip() for p in m.group(1).split(",")] if m else [expr]
    value, total = 0, 0
    for p in parts:
        if p in known:
            v, width = known[p]
        else:
            lit = re.fullmatch(r"(\d+)'([dhb])([0-9a-fA-F_]+)", p)
            if not lit:
                raise ValueError(f"cannot read {p!r} in {expr!r}")
            width, base, digits = int(lit.group(1)), lit.group(2), lit.group(3).replace("_", "")
            v = int(digits, {"d": 10, "h": 16, "b": 2}[base])
            if v >> width:
                raise ValueError(f"{p!r} does not fit its width")
        value, total = (value << width) | v, total + width
    return value, total


def regs_defaults():
    text = (ROOT / "rtl/regs.sv").read_text()
    found = re.findall(r"localparam\s+logic\s*\[[^\]]+\]\s+D_(\w+)\s*=\s*([^;]+);", text)
    names = {"CTRL": "CTRL", "PRESET": "PRESET", "GAIN0": "GAIN0", "GAIN1": "GAIN1", "GAIN2": "GAIN2",
             "GAIN3": "GAIN3", "SHIFT": "SHIFT", "CAL": "CAL", "LOCK": "LOCK", "DCC": "DCC", "BIAS": "BIAS"}
    fields = {"BAND", "CODE"}                       # PRESET's fields, named in its concatenation
    assert {k for k, _ in found} == set(names) | fields, f"regs.sv defaults: {sorted(k for k, _ in found)}"
    known = {}
    for k, v in found:
        known["D_" + k] = sv_value(v, design.DAC_BITS, known)
    # registers that do not hold every bit keep their fields packed: put them back at their bits
    unpack = {"SHIFT": ((0, 3, 0), (3, 8, 4)), "CAL": ((0, 3, 0), (3, 3, 4), (6, 3, 8), (9, 3, 12)),
              "DCC": ((0, 3, 0), (3, 1, 4))}
    out = {}
    for k, reg in names.items():
        v = known["D_" + k][0]
        if reg in unpack:
            v = sum(((v >> lo) & ((1 << n) - 1)) << at for lo, n, at in unpack[reg])
        out[reg] = v
    return out


def test_register_defaults_match_the_rtl():
    assert regs_defaults() == ctrl.DEFAULTS


def test_sv_value_reads_and_rejects():
    assert sv_value("{5'd15, 2'd0, 5'd19, 2'd0}", 8) == ((15 << 9) | (19 << 2), 14)
    assert sv_value("16'h00A0", 8) == (0xA0, 16)
    assert sv_value("{D_B, D_C}", 10, {"D_B": (8, 4), "D_C": (512, 10)}) == (0x2200, 14)
    assert sv_value("1 << (DAC_BITS - 1)", 10) == (512, 10)
    with pytest.raises(ValueError):
        sv_value("{5'd40}", 8)             # does not fit
    with pytest.raises(ValueError):
        sv_value("D_OTHER + 1", 8)
    with pytest.raises(ValueError):
        sv_value("{D_B, D_X}", 10, {"D_B": (8, 4)})    # a name not read yet


def test_register_masks_hold_the_fields():
    """Each writable register holds exactly the bits of its fields (rtl/regs.sv's map); a write of all ones
    reads back the mask."""
    c = ctrl.Ctrl()
    c.edge(rst_n=0)
    c.edge()
    c.edge()
    want = {0x00: 0x001F, 0x01: 0x3FFF, 0x02: 0x0007, 0x07: 0x0FF7, 0x08: 0x7777, 0x0A: 0x0017, 0x09: 0xFFFF}
    for a, m in want.items():
        c.edge(we=1, addr=a, wdata=0xFFFF if a else 0x1F)
        assert c.read(a) == m, hex(a)
    assert c.read(0x0B) == 0 and ctrl.REG_MAP[0x01][1] == (1 << (design.DAC_BITS + 4)) - 1
    assert ctrl.preset_word(8, 512) == 0x2200 == ctrl.DEFAULTS["PRESET"]
    for bad in ((16, 0), (0, 1 << design.DAC_BITS), (-1, 3), (2, 1.5)):
        with pytest.raises(ValueError):
            ctrl.preset_word(*bad)


def test_period_table_and_bounds_match_the_rtl():
    """Gear 0's period: round(2^8 / n) for n = 4 .. 16 by hand (256 / 6 = 42.67 -> 43, 256 / 5 = 51.2 -> 51,
    256 / 10 = 25.6 -> 26, 256 / 14 = 18.29 -> 18), the same numbers and bounds in rtl/pi_filter.sv's table and
    localparams, and no entry outside the bounds."""
    want = [64, 51, 43, 37, 32, 28, 26, 23, 21, 20, 18, 17, 16]
    assert [ctrl.period_recip(n) for n in range(4, 17)] == want
    for bad in (3, 17, 4.0, None):
        with pytest.raises(ValueError):
            ctrl.period_recip(bad)
    text = (ROOT / "rtl/pi_filter.sv").read_text()
    table = {int(n): int(v) for n, v in re.findall(r"\(wcnt == 8'd(\d+)\)\s*\?\s*7'd(\d+)", text)}
    assert table == dict(zip(range(4, 17), want))
    m = re.search(r"localparam int PERIOD_MIN = (\d+), PERIOD_MAX = (\d+);", text)
    assert m and (int(m.group(1)), int(m.group(2))) == (ctrl.PERIOD_MIN, ctrl.PERIOD_MAX) == (4, 16)
    assert ctrl.RECIP_BITS == 8 and "localparam int RECIP_BITS = 8;" in text
    assert "(mean_prod <<< (F - RECIP_BITS))" in text
    assert ctrl.PDEV_BITS == design.DAC_BITS + 5 and "localparam int PW = DAC_BITS + 5;" in text


def test_sequencer_and_detector_constants_match_the_rtl():
    """The constants the model mirrors: ACQ_MAX (2048), RET_M (2 codes) and the fourth loss before lock in
    rtl/seq.sv, TRACK_EXTRA (6 windows) in rtl/lock_det.sv, and the band search's step numbers (the rail count 8,
    the split count 9, done 10) in rtl/band_search.sv."""
    seq = (ROOT / "rtl/seq.sv").read_text()
    assert int(re.search(r"localparam int ACQ_MAX = (\d+);", seq).group(1)) == ctrl.ACQ_MAX == 2048
    assert int(re.search(r"localparam int RET_M = (\d+);", seq).group(1)) == ctrl.RETURN_M == 2
    assert int(re.search(r"PRELOCK_LOSSES_M1 = 2'd(\d+);", seq).group(1)) == ctrl.PRELOCK_LOSSES - 1 == 3
    ld = (ROOT / "rtl/lock_det.sv").read_text()
    assert int(re.search(r"localparam int TRACK_EXTRA = (\d+);", ld).group(1)) == ctrl.TRACK_EXTRA == 6
    bs = (ROOT / "rtl/band_search.sv").read_text()
    assert "localparam int SP     = RS + 1;" in bs and "localparam int NSTEP  = SP + 1;" in bs
    assert (ctrl.RAIL_STEP, ctrl.SPLIT_STEP, ctrl.Ctrl().NSTEP) == (8, 9, 10)


def test_parameters_match_design():
    text = (ROOT / "rtl/egal_ctrl.sv").read_text()
    assert int(re.search(r"parameter\s+int\s+DAC_BITS\s*=\s*(\d+)", text).group(1)) == design.DAC_BITS
    assert int(re.search(r"parameter\s+int\s+TRIM_BITS\s*=\s*(\d+)", text).group(1)) == design.TRIM_BITS


# ------------------------------------------------------------------------------------ gains


def test_gain_step_and_fields():
    assert ctrl.gain_step(ctrl.gain_field(17)) == 1 << 16          # one code
    assert ctrl.gain_step(ctrl.gain_field(17, 2)) == 3 << 15       # 1.5 codes
    assert ctrl.gain_step(ctrl.gain_field(1, 1)) == 1              # (5 << 0) >> 2
    assert ctrl.gain_step(0) == 0 and ctrl.gain_step(ctrl.gain_field(0, 3)) == 0
    assert ctrl.gain_step(ctrl.gain_field(31)) == ctrl.gain_step(ctrl.gain_field(design.DAC_BITS + 16))   # clamped
    for bad in (-1, 128, 1.5, True, None):
        with pytest.raises(ValueError):
            ctrl.gain_step(bad)
    with pytest.raises(ValueError):
        ctrl.gain_field(32)


def test_tracking_gains_follow_the_registers():
    kp, ki = ctrl.tracking_gains()
    kp3, ki3 = ctrl.gear_gains(3)
    assert (kp, ki) == (kp3, ki3)
    word = ctrl.gain_field(17) | ctrl.gain_field(9) << 7         # kp 1 code, ki 1/256
    assert ctrl.tracking_gains({"GAIN3": word}) == (1.0, 1 / 256)
    # each acquisition gear is faster than the next one, the tracking gear the slowest
    table = ctrl.gains_table()
    assert all(table[g][0] > table[g + 1][0] and table[g][1] > table[g + 1][1] for g in range(3))
    with pytest.raises(ValueError):
        ctrl.tracking_gains({"GAIN9": 1})
    with pytest.raises(ValueError):
        ctrl.gear_gains(4)


def test_first_decisions_by_hand():
    """Preset 100, early = 1 with the gear 0 defaults (kp 32, ki 7/4): integ 101.75, 103.5, 105.25; y = 133.75,
    135.5, 137.25 with the dither's carry 0, 0.75, 0.25 gives v = 133.75, 136.25, 137.5: codes 133, 136, 137;
    then one late decision, gear 0's first sign change since the load: the integrator keeps a quarter of its move
    from the preset, 100 + 5.25 / 4 = 101.3125, then integ 99.5625, y 67.5625, v 68.0625: code 68 (without the
    unwind integ 103.5, y 71.5, code 72). The start: PRESET written at R3 shows after R3, CTRL with start at R4,
    the load at R5, the first decision at R6."""
    c = ctrl.Ctrl()
    c.edge(rst_n=0)
    c.edge()                                    # R1
    c.edge()                                    # R2: core leaves reset
    assert (c.band, c.dac) == (8, 512)
    c.edge(we=1, addr=0x01, wdata=ctrl.preset_word(5, 100))        # R3
    assert (c.band, c.dac, c.state, c.bias_fast) == (5, 100, ctrl.S_BIAS, 1)
    c.edge(we=1, addr=0x00, wdata=ctrl.CTRL_MODE_PRESET | ctrl.CTRL_START)     # R4
    assert (c.band, c.dac, c.state, c.read(0x00)) == (5, 100, ctrl.S_BIAS, 1)   # start reads 0
    c.edge(early=0)                             # R5: the load (this decision is not taken); the start ends BIAS
    assert (c.state, c.dac, c.gear, c.bias_fast) == (ctrl.S_ACQ, 100, 0, 0)
    codes = [c.edge(early=1)[-1] for _ in range(3)]                 # R6, R7, R8
    assert codes == [133, 136, 137]
    assert c.edge(early=0)[-1] == 68
    assert c.integ == int(99.5625 * 65536) and c.unw == 0
    assert c.read(0x11) == 68 and c.read(0x01) == ctrl.preset_word(5, 100) and (c.read(0x10) >> 10) & 7 == ctrl.S_ACQ


def states_after(c, n, write_at=None):
    """The sequencer's state after each of n edges (R1 ..), with one GAIN0 write (its default) at edge write_at."""
    out = []
    for k in range(1, n + 1):
        c.edge(we=int(k == write_at), addr=0x03, wdata=ctrl.DEFAULTS["GAIN0"])
        out.append(c.state)
    return out


def test_cold_start_needs_no_write():
    """With no write the sequencer stays in BIAS (bias_fast 1) for its 2048 edges from the core's release (R3 ..
    R2050), then leaves its idle state 8 edges later (at R2058) and the band search begins (band 8, the mid code); a
    write in BIAS (R6) does not restart BIAS, a write in the wait (R2054) starts the wait again (R2062); a start
    leaves BIAS at the edge after its write."""
    B = ctrl.bias_cycles(ctrl.DEFAULTS["BIAS"])
    assert B == 2048
    c = ctrl.Ctrl()
    c.edge(rst_n=0)
    st, fast = [], []
    for _ in range(B + 12):
        c.edge()
        st.append(c.state)
        fast.append(c.bias_fast)
    assert set(st[:B + 1]) == {ctrl.S_BIAS} and set(fast[:B + 1]) == {1} and set(fast[B + 1:]) == {0}
    assert st.index(ctrl.S_CAL) == B + 9 and set(st[B + 1:B + 9]) == {ctrl.S_IDLE} and (c.band, c.dac) == (8, 512)
    for write_at, cal_at in ((6, B + 9), (B + 6, B + 13)):
        c = ctrl.Ctrl()
        c.edge(rst_n=0)
        st = states_after(c, B + 16, write_at=write_at)
        assert st.index(ctrl.S_CAL) == cal_at and set(st[B + 1:cal_at]) == {ctrl.S_IDLE}, write_at
    c = ctrl.Ctrl()
    c.edge(rst_n=0)
    c.edge()
    c.edge()
    c.edge(we=1, addr=0x00, wdata=ctrl.CTRL_START)                   # R3: a cold start now
    assert c.state == ctrl.S_BIAS and c.bias_fast == 1
    c.edge()
    assert c.state == ctrl.S_CAL and c.bias_fast == 0


def test_bias_register_sets_the_first_state():
    """BIAS[2:0] = w makes the first state last 32 << w edges: written to 0 at R3 (BIAS then 32 edges from R3 on), the
    state leaves BIAS at R34; a write that shortens BIAS below the count already reached ends it at the next edge;
    the RTL gives the model's outputs at every edge (replayed below with the cold start)."""
    assert [ctrl.bias_cycles(w) for w in (0, 6, 7)] == [32, 2048, 4096]
    with pytest.raises(ValueError):
        ctrl.bias_cycles(-1)
    c = ctrl.Ctrl()
    c.edge(rst_n=0)
    st = []
    for k in range(1, 45):
        c.edge(we=int(k == 3), addr=0x02, wdata=0)
        st.append(c.state)
    assert st.index(ctrl.S_IDLE) == 33, st.index(ctrl.S_IDLE)     # after R34
    c = ctrl.Ctrl()
    c.edge(rst_n=0)
    st = []
    for k in range(1, 120):
        c.edge(we=int(k == 100), addr=0x02, wdata=0)
        st.append(c.state)
    assert st.index(ctrl.S_IDLE) == 100                            # after R101: the count (97) is past 32 - 1


def test_start_from_any_state_clears_fail():
    """Every band too fast: the search ends in FAIL (cal_fail); a start in preset mode leaves FAIL for ACQ with the
    presets and clears cal_fail."""
    c = ctrl.Ctrl()
    c.edge(rst_n=0)
    n = 0
    for k in range(4000):                                            # fb at three times the reference
        n += 3
        c.edge(n_fb=n)
        if c.state == ctrl.S_FAIL:
            break
    assert c.state == ctrl.S_FAIL and c.cal_fail == 1 and c.dac == 0
    c.edge(n_fb=n, we=1, addr=0x00, wdata=ctrl.CTRL_MODE_PRESET | ctrl.CTRL_START)
    assert c.cal_fail == 1
    c.edge(n_fb=n)
    assert (c.state, c.cal_fail, c.band, c.dac) == (ctrl.S_ACQ, 0, 8, 512)


def test_model_rejects_a_wrong_width():
    with pytest.raises(ValueError):
        ctrl.Ctrl(dac_bits=design.DAC_BITS + 2)


# ------------------------------------------------------------------------------------ replay against the RTL


def stimulus_lines(tr):
    """The trace's logic inputs as tb_replay lines (m = fb edges since the previous edge)."""
    lines, prev = [], 0
    for rst, early, n_fb, duty, we, addr, wdata in tr.inputs:
        m = 0 if not rst else int(n_fb) - prev
        assert 0 <= m <= 3 or m <= 100 and not we, f"{m} fb edges before one reference edge"
        prev = int(n_fb) if rst else 0
        lines.append(f"{rst} {early} {m} {duty} {we} {addr} {wdata}")
    return lines


def replay(tmp_path, tr, name):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    exe = tmp_path / "replay.vvp"
    c = subprocess.run([iverilog, "-g2012", "-o", str(exe), str(ROOT / "tests/rtl/tb_replay.sv"), *RTL],
                       capture_output=True, text=True, timeout=120)
    assert c.returncode == 0 and not re.search(r"error|sorry", c.stderr, re.I), c.stderr
    stim, out = tmp_path / f"{name}.stim", tmp_path / f"{name}.out"
    stim.write_text("\n".join(stimulus_lines(tr)) + "\n")
    r = subprocess.run([vvp, "-n", str(exe), f"+stim={stim}", f"+out={out}"], capture_output=True, text=True,
                       timeout=600)
    assert r.returncode == 0 and "PASS" in r.stdout and "FAIL" not in r.stdout, r.stdout[-2000:]
    rows = [tuple(map(int, ln.split())) for ln in out.read_text().splitlines()]
    assert len(rows) == len(tr.inputs)
    return rows


def compare(tr, rows):
    """Step the model on the same inputs; return the first mismatch (None when every edge agrees)."""
    c = ctrl.Ctrl()
    for k, (inp, row) in enumerate(zip(tr.inputs, rows)):
        rst, early, n_fb, duty, we, addr, wdata = (int(x) for x in inp)
        c.edge(rst_n=rst, early=early, n_fb=n_fb, duty_hi=duty, we=we, addr=addr, wdata=wdata)
        if (c.word(), c.read(addr)) != row[1:]:
            return k, (c.word(), c.read(addr)), row[1:]
    return None


TYP = cycle.corner_tuning("typical")
B = ctrl.bias_cycles(ctrl.DEFAULTS["BIAS"])   # BIAS, the sequencer's first state: 2048 edges from the core's release


def test_replay_cold_start(tmp_path):
    p = cycle.Plant(TYP, osc_jitter_s=1e-12, ref_jitter_s=0.3e-12, duty0=0.46)
    tr = cycle.run(p, n_cycles=4200, seed=5, mode="cold")
    assert tr.state.max() >= ctrl.S_TRIM, "the run did not reach the trim: the replay would miss it"
    rows = replay(tmp_path, tr, "cold")
    assert compare(tr, rows) is None, compare(tr, rows)


def test_replay_preset_with_events(tmp_path):
    p = cycle.Plant(TYP, osc_jitter_s=1e-12, ref_jitter_s=0.3e-12, duty0=0.55)
    b, c5 = cycle.preset_for(TYP)
    events = [("write", 900, 0x06, ctrl.gain_field(14) | ctrl.gain_field(7) << 7), ("ref_stop", 1300, 40),
              ("write", 1800, 0x00, 0x20), ("reset", 2500, 5), ("write", 2600, 0x07, 0x0324)]
    tr = cycle.run(p, n_cycles=3200, seed=6, mode="preset", preset_band=b, preset_code=int(c5) + 6,
                   step_s=-300e-12, events=events)
    rows = replay(tmp_path, tr, "preset")
    assert compare(tr, rows) is None, compare(tr, rows)


def test_compare_catches_a_difference(tmp_path):
    p = cycle.Plant(TYP)
    b, c5 = cycle.preset_for(TYP)
    tr = cycle.run(p, n_cycles=60, seed=1, mode="preset", preset_band=b, preset_code=int(c5), step_s=100e-12)
    rows = replay(tmp_path, tr, "short")
    bad = list(rows)
    k = 40
    bad[k] = (bad[k][0], bad[k][1] ^ 1, bad[k][2])
    assert compare(tr, bad)[0] == k


def test_replay_shortening_writes(tmp_path):
    """A register write that shortens a window ends it at the next edge (every window end compares with >=), in
    the RTL as in the model, edge by edge: the filter's gear-shift window (SHIFT, gear 1's 256 decisions to 16), the lock
    detector's window (CAL, 2048 cycles to 256, with the timer past the new end: the count is off, lock is lost),
    the trim search's wait (DCC, 512 cycles to 4) and the band search's step (CAL, 2048 + 5 cycles to 64 + 5).
    Each would have run on to its counter's wrap (hundreds to thousands of edges) with an == end."""
    p = cycle.Plant(TYP, osc_jitter_s=0.5e-12, ref_jitter_s=0.285e-12, duty0=0.45)
    b, c5 = cycle.preset_for(TYP)
    kw = dict(mode="preset", preset_band=b, preset_code=int(c5), step_s=100e-12)
    # the filter's window: gear 1's 256 decisions (gear 0 shifts on its cycle's period, at edge 27 here), then the
    # default 16 at edge k_s (runs of one length: the same noise)
    tr0 = cycle.run(p, n_cycles=400, seed=7, regs={"SHIFT": 0x0226}, **kw)
    g1 = int(np.nonzero(tr0.gear == 1)[0][0])
    k_s = g1 + 150
    assert g1 < 40 and np.all(tr0.gear[g1:k_s + 40] == 1), "gear 1 should hold through a 256-decision window"
    tr = cycle.run(p, n_cycles=400, seed=7, regs={"SHIFT": 0x0226}, events=[("write", k_s, 0x07, 0x0222)], **kw)
    shifted = np.nonzero(tr.gear > 1)[0]
    assert shifted.size and k_s < shifted[0] <= k_s + 1 + 16 * 3, \
        f"gear 2 from edge {shifted[:1]}, the write at {k_s} (expected within three 16-decision windows)"
    rows = replay(tmp_path, tr, "shift")
    assert compare(tr, rows) is None, compare(tr, rows)

    # the trim's wait and the lock window, in one run with the duty trim (DCC wait 512 first)
    regs = {"DCC": 0x0007}
    tr0 = cycle.run(p, n_cycles=2000, seed=8, regs=regs, **kw)
    k_t = int(np.nonzero(tr0.state == ctrl.S_TRIM)[0][0])
    events = [("write", k_t + 100, 0x0A, 0x0000), ("write", k_t + 130, 0x08, 0x0742),
              ("write", k_t + 600, 0x08, 0x0442)]
    tr = cycle.run(p, n_cycles=2000, seed=8, regs=regs, events=events, **kw)     # tr0 up to the first write
    assert np.array_equal(tr.words[:k_t + 101], tr0.words[:k_t + 101])
    assert np.all(tr.trim[k_t:k_t + 101] == 32), "the trim moved before its 512-cycle wait"
    assert tr.trim[k_t + 101] != 32, "the trim's wait did not end at the edge after the shortening write"
    assert np.all(tr.lock[k_t + 100:k_t + 601] == 1) and tr.lol[k_t + 599] == 0
    lol_at = np.nonzero(tr.lol[k_t + 600:] == 1)[0][:1]
    assert list(lol_at) == [2], f"lol {lol_at} edges after the lock window was shortened past its count (expected 2)"
    rows = replay(tmp_path, tr, "dcc_lock")
    assert compare(tr, rows) is None, compare(tr, rows)

    # the band search's first step: 2048 + 5 cycles, then the default 64 + 5 at edge 300 after BIAS
    tr = cycle.run(p, n_cycles=700 + B, seed=9, mode="cold", regs={"CAL": 0x0447},
                   events=[("write", 300 + B, 0x08, 0x0442)])
    assert np.all(tr.band[:301 + B] == 8)
    assert tr.band[301 + B] != 8, "the band search's step did not end at the edge after the shortening write"
    rows = replay(tmp_path, tr, "band")
    assert compare(tr, rows) is None, compare(tr, rows)


def largest_gains_inputs():
    """A hand-made stimulus: preset starts at the largest gain fields, with the integrator near the top and near
    the bottom of the 10-bit range and decisions of both signs. Returns (inputs, checks): checks maps an edge to
    the DAC code that the model must give after it (worked by hand)."""
    rows, checks = [], {}
    n_fb, prev_rst = 0, 0

    def edge(rst=1, early=0, we=0, addr=0, wdata=0):
        nonlocal n_fb, prev_rst
        # fb at the reference's rate, counted from the release (at the falling edge before R1: R1 counts none)
        n_fb = n_fb + 1 if rst and prev_rst else 0
        prev_rst = rst
        rows.append((rst, early, n_fb, 0, we, addr, wdata))

    for _ in range(4):
        edge(rst=0)
    edge()                                          # R1
    edge()                                          # R2: the core leaves reset
    start = ctrl.CTRL_MODE_PRESET | ctrl.CTRL_SKIP_TRIM | ctrl.CTRL_START
    # (gain field, preset code, decisions, the codes after them): kp = ki = 105 (e = 26, m = 1) is 5 * 2^23 each
    # (640 codes), 127 (e clamped to 26, m = 3) 7 * 2^23 each (896 codes); from 1000, +1280 codes would reach
    # 2^27 + 2^24 (IW + 2 = 28 signed bits end at 2^27): the code must clamp at 1023
    cases = [(105, 1000, [1], [1023]), (105, 1000, [0, 0], [0, 0]), (105, 20, [0], [0]), (105, 20, [1], [1023]),
             (127, 300, [1], [1023]), (127, 1000, [0], [0]), (127, 5, [0], [0]), (127, 5, [1], [1023])]
    for field, code, decisions, codes in cases:
        edge(we=1, addr=0x03, wdata=field << 7 | field)                     # GAIN0: kp = ki = field
        edge(we=1, addr=0x01, wdata=ctrl.preset_word(8, code))
        edge(we=1, addr=0x00, wdata=start)
        edge()                                                              # the load
        for e, want in zip(decisions, codes):
            edge(early=e)
            checks[len(rows) - 1] = want
        for _ in range(3):                                                  # a rail sends it to CAL
            edge(early=decisions[-1])
    return rows, checks


def test_replay_largest_gains(tmp_path):
    """The largest gain fields with the integrator near the top and the bottom, both signs: the RTL (Icarus)
    gives the model's outputs at every edge, and the model the codes worked by hand (the code clamps at 1023 or 0;
    the filter's update once wrapped negative from near the top and gave 0)."""
    rows_in, checks = largest_gains_inputs()
    c = ctrl.Ctrl()
    for k, inp in enumerate(rows_in):
        c.edge(*inp)
        if k in checks:
            assert c.dac == checks[k] and c.state == ctrl.S_ACQ, (k, c.dac, checks[k], c.state)
    tr = type("Stim", (), {"inputs": np.array(rows_in, dtype=np.int64)})()
    rows = replay(tmp_path, tr, "largest_gains")
    assert compare(tr, rows) is None, compare(tr, rows)


# ------------------------------------------------------------------------------------ fb_counter and the band step


def test_fb_counter_first_flop_feeds_only_the_second(tmp_path):
    """The synchroniser's first flop (gray_s1) drives the second flop's input and nothing else, and fb_delta is
    worked from gray_s2 and gray_s3 only (Yosys on rtl/band_search.sv's fb_counter; an assertion that fails makes
    Yosys exit non-zero). It once took gray_s1 straight into the difference and the count."""
    yosys = tool("yosys")
    script = ("read_slang {f} --top fb_counter; proc; opt_clean; "
              "select -assert-count 1 w:gray_s1 %co1 w:gray_s1 %d; "
              "select -assert-count 1 w:gray_s1 %co1 t:$dff %i; "
              "select -assert-none w:fb_delta %ci*:-$dff w:gray_s1 %i; "
              "select -assert-count 2 w:fb_delta %ci*:-$dff w:gray_s2 w:gray_s3 %u %i")
    r = subprocess.run([yosys, "-q", "-p", script.format(f=ROOT / "rtl/band_search.sv")], capture_output=True,
                       text=True, timeout=120, cwd=tmp_path)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    # the same script must fail on a counter that reads the first flop
    bad = tmp_path / "bad.sv"
    bad.write_text((ROOT / "rtl/band_search.sv").read_text().replace(
        "assign fb_delta = bin_s2 - bin_s3;", "assign fb_delta = g2b(gray_s1) - bin_s2;"))
    assert "g2b(gray_s1)" in bad.read_text()
    r = subprocess.run([yosys, "-q", "-p", script.format(f=bad)], capture_output=True, text=True, timeout=120,
                       cwd=tmp_path)
    assert r.returncode != 0


def fb_stimulus(n_edges, skip=(), rst_edges=4):
    """Cold-start inputs with fb at the reference's rate: one fb edge in the high phase before the falling edge
    before each edge from R2 on (R1 counts none: the reset is released at the falling edge before it), except
    before the edges in skip (counted from the first edge after the release, R1 = 1), which have none."""
    rows, n_fb = [], 0
    for _ in range(rst_edges):
        rows.append((0, 0, 0, 0, 0, 0, 0))
    for r in range(1, n_edges + 1):
        n_fb += 0 if r == 1 or r in skip else 1
        rows.append((1, 0, n_fb, 0, 0, 0, 0))
    return rows


def test_fb_count_latency():
    """fb_delta at rising edge k is the fb edges between the falling edges k-5/2 and k-3/2 (the synchroniser's first
    flop on the falling edge): three fb edges in the high phase after R3 (n_fb at R4 counts up to the falling edge
    before R4) reach the count (acc, which adds every edge in BIAS) after R5, not before; three in the
    high phase after R5 (n_fb at R6) after R7."""
    for at, want in ((4, [0, 0, 0, 0, 3, 3, 3, 3, 3]), (6, [0, 0, 0, 0, 0, 0, 3, 3, 3])):
        c = ctrl.Ctrl()
        for _ in range(4):
            c.edge(rst_n=0)
        acc, n_fb = [], 0
        for r in range(1, 10):                      # R1 .. R9: the sequencer is in BIAS
            n_fb += 3 if r == at else 0
            c.edge(n_fb=n_fb)
            acc.append(c.acc)
            assert c.state == ctrl.S_BIAS
        assert acc == want, (at, acc)


W_BAND = 16 << (ctrl.DEFAULTS["CAL"] & 7)              # 32: the band steps' window at the defaults
W_CODE = 16 << ((ctrl.DEFAULTS["CAL"] >> 4) & 7)       # 64: the coarse code steps'
W_RAIL = 16 << ((ctrl.DEFAULTS["CAL"] >> 12) & 7)      # 256: the rail count's


def test_band_step_counts_two_cycles_after_the_trial(tmp_path):
    """The first band step (R numbers here after BIAS's 2048 edges: R10 is R2058): the trial (band 8) is applied at R10; its count covers the fb edges between the falling
    edges R10 + 5/2 and R10 + 5/2 + 32, and the step ends at R10 + 5 + 32 = R47. With fb at the reference's rate the
    count is 32 (fast: band bit 3 kept, band 12 after R47); one fb edge missing inside the window (in the high
    phase before the falling edge before R14 or R45: skip 14 or 45) makes it 31 (bit 3 cleared, band 4); one
    missing just outside it (skip 13 or 46) changes nothing. The RTL gives the model's outputs at every edge."""
    assert W_BAND == 32
    for skip, band in ((None, 12), (14, 4), (45, 4), (13, 12), (46, 12)):
        rows = fb_stimulus(55 + B, skip=() if skip is None else (skip + B,))
        c = ctrl.Ctrl()
        bands = []
        for inp in rows:
            c.edge(*inp)
            bands.append(c.band)
        r47 = 4 + 46 + B                        # index of R47 + B (four edges in reset before R1, BIAS's B edges)
        assert bands[r47 - 1] == 8 and bands[r47] == band, (skip, bands[r47 - 1:r47 + 1], band)
        tr = type("Stim", (), {"inputs": np.array(rows, dtype=np.int64)})()
        out = replay(tmp_path, tr, f"step_{skip}")
        assert compare(tr, out) is None, (skip, compare(tr, out))


def test_band_search_time():
    """A cold start's band search with fb at the reference's rate exactly (every count is W: fast at every step)
    takes 4 * (5 + 32) band steps, 4 * (5 + 64) coarse code steps and, every coarse trial being fast, the rail count
    at code 0 (5 + 256): 685 edges from R10 (the trial of the first step applied) to its last step's end, and leaves
    CAL at the edge after, for FAIL (band 15 at code 0: no slower band to retry)."""
    rows = fb_stimulus(800 + B)
    c = ctrl.Ctrl()
    states = []
    for inp in rows:
        c.edge(*inp)
        states.append(c.state)
    r10 = 4 + 9 + B                             # R10 + B, after BIAS
    assert states[r10 - 1] == ctrl.S_IDLE and states[r10] == ctrl.S_CAL
    left = states.index(ctrl.S_FAIL)
    assert left - r10 == 4 * (5 + 32) + 4 * (5 + 64) + (5 + 256) + 1 == 686 and set(states[r10:left]) == {ctrl.S_CAL}
    assert (c.band, c.dac) == (15, 0)


# ------------------------------------------------------------------------------------ the band search's retry
sys.path.insert(0, str(ROOT / "benches" / "logic_tb"))
import overlap_tables  # noqa: E402

R10 = 4 + 9 + B             # index of the first trial's edge, R10 + B = R2058 (four edges in reset before R1, then
                            # BIAS's B edges: "R10" below names this edge)
STEP_B, STEP_C, STEP_R = 5 + W_BAND, 5 + W_CODE, 5 + W_RAIL
SEARCH = 4 * STEP_B + 4 * STEP_C          # 424: the band search and the coarse code search
STEP_S = 5 + W_RAIL                       # 261: the split count (its window is the rail count's)
END = ctrl.END                            # 62: the result's bits below the coarse ones


def closed_stimulus(rate, n_edges):
    """Cold-start inputs with fb edges from a stand-in plant: rate(c) gives the fb edges a reference cycle for the
    model's state after the edge before (its band and code, and the search's step), accumulated from half an edge;
    four edges in reset first, then n_edges + B (BIAS's B edges before the search). Returns (rows, [(state, band, dac)
    after each edge])."""
    c = ctrl.Ctrl()
    rows, after = [], []
    for _ in range(4):
        rows.append((0, 0, 0, 0, 0, 0, 0))
        c.edge(*rows[-1])
        after.append((c.state, c.band, c.dac))
    ph = 0.5
    for _ in range(n_edges + B):             # BIAS's B edges first
        ph += rate(c)
        rows.append((1, 0, int(ph), 0, 0, 0, 0))
        c.edge(*rows[-1])
        after.append((c.state, c.band, c.dac))
    return rows, after


def cal_trials(after):
    """The (band, code) trials in CAL in order, each once, and the index of the edge that left CAL."""
    trials, left = [], None
    for k, (st, b, d) in enumerate(after):
        if st == ctrl.S_CAL and (not trials or trials[-1] != (b, d)):
            trials.append((b, d))
        if k >= R10 and st != ctrl.S_CAL and after[k - 1][0] == ctrl.S_CAL:
            left = k
            break
    assert left is not None, f"the search did not leave CAL within the stimulus (trials {trials[-3:]})"
    return trials, left


def table_rate(name):
    tu = overlap_tables.table(name)
    return (lambda c: tu.freq(c.band, c.dac) * design.T_REF / design.N_DIV), tu


def replay_agrees(tmp_path, rows, name):
    tr = type("Stim", (), {"inputs": np.array(rows, dtype=np.int64)})()
    out = replay(tmp_path, tr, name)
    assert compare(tr, out) is None, (name, compare(tr, out))


def within_coarse_bound(code, c_target, slope):
    """The coarse search's bound on its result: the target's code lies between the result less END and the result
    plus 2 + e, e = 1 / (W_CODE * slope) the coarse count's resolution in codes (slope: the fb rate's relative step a
    code)."""
    return code - END < c_target < code + 2 + 1 / (W_CODE * slope)


def search_rate(band_fast, code_rate):
    """A stand-in stimulus, not a plant: in the band search (step 0..3) bands up to band_fast count fast at the mid
    code (fb at 1.05 of the reference) and the others slow (0.95: both beyond the count's 1/32); in the code search
    the rate is code_rate(band, code). It stands for the band count's wrong verdict (a band up to 1/32 slower than the
    target may count fast) followed by a code search that finds the band too slow at every code."""
    def rate(c):
        if c.state == ctrl.S_CAL and c.bs_step < 4:
            return 1.05 if c.band <= band_fast else 0.95
        return code_rate(c.band, c.dac)
    return rate


def linear_rate(c_target, slope=2e-4):
    """fb's rate against the reference a code: 1 at c_target, slope (relative) a code (the corner tables' 1.4e-4 to
    1.9e-4)."""
    return lambda code: 1 + slope * (code - c_target)


def test_coarse_search_time_and_result(tmp_path):
    """No rail near: band 6 by the band search (bands up to 6 fast), the target at code 611.3, 700.6 or 333.2 of a DAC of
    2e-4 a code: four coarse steps and no rail count, CAL left 424 edges after R10 (at the edge after the last step)
    for ACQ in band 6 with the result's low bits END (62), within the coarse bound of the target. The RTL gives the
    model's outputs at every edge."""
    for c_t in (611.3, 700.6, 333.2):
        f = linear_rate(c_t)
        rows, after = closed_stimulus(search_rate(6, lambda band, code: f(code)), SEARCH + 40)
        trials, left = cal_trials(after)
        assert [b for b, _ in trials[:4]] == [8, 4, 6, 7] and trials[4] == (6, 512), trials
        assert left - R10 == SEARCH + 1 == 425, (c_t, left - R10)
        st, b, code = after[left]
        assert (st, b) == (ctrl.S_ACQ, 6) and code & 63 == END, (c_t, after[left])
        assert within_coarse_bound(code, c_t, 2e-4), (c_t, code)
        assert len(trials) == 4 + 4 + 1, trials     # 4 band trials, 4 coarse trials (the first 6, 512), the result
        replay_agrees(tmp_path, rows, f"coarse_{c_t}")


def test_rail_counts_that_find_no_rail(tmp_path):
    """The rail counts when no rail is there. The target at code 40 (2e-4 a code) with band 7 too slow at every code
    (0.9 of the reference): every coarse trial fast, so the split count first (band 6 at code 0 for 128 cycles, band 7
    at the top code for 128: 0.992 and 0.9, counted slow: band 6 kept), then code 0 counted slow over 256 cycles, the
    result END (62): CAL ends 424 + 261 + 261 edges after R10. At code 1010 (4e-4 a code): the coarse bits above bit 6
    all 1 and 960 counted slow, the top code counted fast: 1022. At code 955: 960 counted fast (the coarse result 896),
    the top code fast: 958 (the coarse step's bit kept through the rail count). Those two end 424 + 261 edges after
    R10 (no split: the coarse result is high). In ACQ, each result within the coarse bound. The RTL agrees at every
    edge."""
    for c_t, slope, want in ((40.0, 2e-4, END), (1010.0, 4e-4, 1022), (955.0, 4e-4, 958)):
        f = linear_rate(c_t, slope)
        rows, after = closed_stimulus(search_rate(6, lambda band, code: 0.9 if band == 7 else f(code)),
                                      SEARCH + 2 * STEP_R + 40)
        trials, left = cal_trials(after)
        split = c_t < 512
        assert left - R10 == SEARCH + STEP_R + (STEP_S if split else 0) + 1, (c_t, left - R10)
        if split:
            assert trials[-4:] == [(6, 0), (7, 1023), (6, 0), (6, want)], trials     # split, rail count, result
        else:
            assert trials[-2:] == [(6, 1023), (6, want)], trials                     # the rail count, the result
        st, b, code = after[left]
        assert (st, b, code) == (ctrl.S_ACQ, 6, want) and within_coarse_bound(code, c_t, slope), after[left]
        replay_agrees(tmp_path, rows, f"rail_none_{int(c_t)}")


def test_split_takes_the_band_further_from_its_rail(tmp_path):
    """The split count, when band b's coarse result lies in its two lowest intervals (codes below 128: the target at
    most 128 + e(64) codes above b's bottom rail): band b at code 0 for the first 128 cycles of a 256-cycle window, then
    b + 1 at the top code (the switch at the edge where the step's timer reads 129), counted against 256; fast (the
    mean of the two counts at the reference's rate or above: b + 1's margin below its top at least b's above its
    bottom) takes b + 1 with a code search from 768 (3 coarse steps: its mid code was counted slow), slow keeps b.
    Bench logic's synthetic tables at 10 % overlap: rail_lo (5 GHz at band 6's code 9, band 7's 927): band 7, CAL ends
    424 + 261 + 3 * 69 + 261 + 1 edges after R10 (band 7's coarse bits above bit 6 all 1: the top count); rail_hi (band
    7's code 1014, band 6's 80): band 6, and as the coarse trial at 64 was counted (80 lies within the coarse count's
    resolution above it), either the coarse result 64, ending at 126 (its END) 424 + 261 + 1 edges after R10, or every
    coarse trial fast, when code 0 is counted next (256 cycles, slow) and the result is 62, 261 edges later. The
    split's second trial starts at the edge after the one where the timer reads 129. The RTL agrees at every edge."""
    for name, want_band in (("rail_lo", 7), ("rail_hi", 6)):
        rate, tu = table_rate(name)
        rows, after = closed_stimulus(rate, SEARCH + STEP_S + 3 * STEP_C + STEP_R + 40)
        trials, left = cal_trials(after)
        assert [b for b, _ in trials[:4]] == [8, 4, 6, 7] and trials[4] == (6, 512), trials
        k = trials.index((6, 64))
        assert trials[k + 1:k + 3] == [(6, 0), (7, 1023)], trials
        st, b, code = after[left]
        assert (st, b) == (ctrl.S_ACQ, want_band), (name, after[left])
        if want_band == 7:
            assert trials[k + 3] == (7, 768), trials
            assert left - R10 == SEARCH + STEP_S + 3 * STEP_C + STEP_R + 1, (name, left - R10)
        elif code == 126:
            assert trials[k + 3:] == [(6, 126)] and left - R10 == SEARCH + STEP_S + 1, (trials, left - R10)
        else:
            assert code == END and trials[k + 3:] == [(6, 0), (6, END)], trials
            assert left - R10 == SEARCH + STEP_S + STEP_R + 1, left - R10
        c5 = tu.code_for(want_band, design.F_TARGET)
        slope = abs(tu.freq(want_band, 1023) - tu.freq(want_band, 0)) / 1023 / design.F_TARGET
        assert within_coarse_bound(code, c5, slope), (name, code, c5)
        # the second trial: applied at the edge after the step's timer read 129 (the step's 134th edge)
        i_split = next(i for i, (s_, b_, d_) in enumerate(after) if (b_, d_) == (6, 0) and s_ == ctrl.S_CAL)
        i_two = next(i for i, (s_, b_, d_) in enumerate(after) if (b_, d_) == (7, 1023))
        assert i_two - i_split == (W_RAIL >> 1) + 2, (name, i_two - i_split)
        replay_agrees(tmp_path, rows, f"split_{name}")


def test_split_after_a_band_that_cannot_reach(tmp_path):
    """5 GHz at band 7's code 700, above band 7's mid code and below band 6's bottom (the synthetic table above_mid,
    10 % overlap): the band search ends in band 6 (band 7 counted slow at its mid code), band 6's coarse trials are all
    fast, and the split count (band 6 at code 0, fast, band 7 at the top code, far faster than the target) takes band
    7 from code 768 (the top bit known: band 7's mid code was counted slow), 3 coarse steps more: CAL ends 424 + 261 +
    3 * 69 = 892 edges after R10 (at the edge after the last step), as the retry after band 6's rail count did, in
    band 7 within the coarse bound of the 5 GHz code. The RTL gives the model's outputs at every edge."""
    rate, tu = table_rate("above_mid")
    rows, after = closed_stimulus(rate, SEARCH + STEP_S + 3 * STEP_C + 40)
    trials, left = cal_trials(after)
    assert [b for b, _ in trials[:4]] == [8, 4, 6, 7] and trials[4] == (6, 512)
    k7 = trials.index((7, 768))
    assert trials[4:k7] == [(6, 512), (6, 256), (6, 128), (6, 64), (6, 0), (7, 1023)], trials
    assert left - R10 == SEARCH + STEP_S + 3 * STEP_C + 1 == 893, left - R10
    st, b, code = after[left]
    assert (st, b) == (ctrl.S_ACQ, 7)
    c5 = tu.code_for(7, design.F_TARGET)
    slope = (tu.freq(7, 1023) - tu.freq(7, 512)) / 511 / design.F_TARGET
    assert within_coarse_bound(code, c5, slope), (code, c5)
    replay_agrees(tmp_path, rows, "split_above_mid")


def test_retry_after_a_rail_at_code_0(tmp_path):
    """The retry in the slower band after a rail at code 0 is kept for a split that kept band b within the count's
    resolution: a stand-in stimulus, not a plant. Band 6 is counted fast at its mid code and band 7 slow; band 6 runs
    at 1.002 of the reference at every code (too fast even at code 0); in the split band 7 counts 0.988 at the top code
    (their mean 0.995, counted slow: band 6 kept, as a count near the split's tie may do), and in its code search band
    7 holds the target at code 700 (2e-4 a code). Band 6's code 0 is then counted fast over 256 cycles (a rail), and the
    retry takes band 7 from code 768 (3 coarse steps): CAL ends 424 + 261 + 261 + 3 * 69 + 1 edges after R10, in band
    7 within the coarse bound. The RTL gives the model's outputs at every edge."""
    f7 = linear_rate(700.0)

    def rate(c):
        if c.state == ctrl.S_CAL and c.bs_step < 4:
            return 1.05 if c.band <= 6 else 0.95
        if c.band == 6:
            return 1.002
        return 0.988 if c.bs_step == ctrl.SPLIT_STEP else f7(c.dac)
    rows, after = closed_stimulus(rate, SEARCH + STEP_S + STEP_R + 3 * STEP_C + 40)
    trials, left = cal_trials(after)
    k7 = trials.index((7, 768))
    assert trials[4:k7] == [(6, 512), (6, 256), (6, 128), (6, 64), (6, 0), (7, 1023), (6, 0)], trials
    assert left - R10 == SEARCH + STEP_S + STEP_R + 3 * STEP_C + 1, left - R10
    st, b, code = after[left]
    assert (st, b) == (ctrl.S_ACQ, 7) and within_coarse_bound(code, 700.0, 2e-4), after[left]
    replay_agrees(tmp_path, rows, "retry_lo")


def test_retry_after_a_rail_at_the_top_code(tmp_path):
    """Band 5 counted fast at its mid code, then too slow at every code (fb at 0.97 of the reference): the coarse search
    ends at 960, the top code is counted slow over 256 cycles (a rail) and the retry takes band 4 from the mid code, all
    4 coarse steps: CAL ends 424 + 261 + 4 * 69 = 961 edges after R10, in band 4 within the coarse bound of its target
    (band 4: the target at code 511.5, 2e-4 a code). The RTL gives the model's outputs at every edge."""
    f4 = linear_rate(511.5)

    def code_rate(band, code):
        return 0.97 if band == 5 else f4(code)
    rows, after = closed_stimulus(search_rate(5, code_rate), SEARCH + STEP_R + 4 * STEP_C + 40)
    trials, left = cal_trials(after)
    # band 5's last band step and its first code step are both (5, 512): one entry
    assert trials[:8] == [(8, 512), (4, 512), (6, 512), (5, 512), (5, 768), (5, 896), (5, 960), (5, 1023)], trials
    assert trials[8] == (4, 512), trials                       # the retry's first trial
    assert left - R10 == SEARCH + STEP_R + 4 * STEP_C + 1 == 962, left - R10
    st, b, code = after[left]
    assert (st, b) == (ctrl.S_ACQ, 4) and within_coarse_bound(code, 511.5, 2e-4), after[left]
    replay_agrees(tmp_path, rows, "retry_hi")


def test_retry_that_rails_again_fails(tmp_path):
    """One retry only, and cal_fail when it rails too: 5 GHz in the middle of a gap between bands 6 and 7 (the
    synthetic table gap). Band 6's coarse trials are all fast and the split count weighs band 6's bottom against band
    7's top, equally far from the target (a tie: either verdict). Band 7 taken: it rails at the top code (its coarse
    bits above bit 6 all 1, the top code counted slow), the retry takes band 6 with all 4 coarse steps, which rails at
    code 0 (no split in a retry): FAIL 424 + 261 + 3 * 69 + 261 + 4 * 69 + 261 + 1 = 1691 edges after R10 with band 6
    at code 0. Band 6 kept: it rails at code 0, the retry takes band 7 from 768, which rails at the top: FAIL 424 + 261
    + 261 + 3 * 69 + 261 + 1 = 1415 with band 7 at 1023. A retry in the faster band that rails at code 0 (band 5 too
    slow at every code, band 4 too fast at every code): FAIL at 424 + 261 + 4 * 69 + 261 + 1 = 1223 with code 0.
    None tries a third band. The RTL gives the model's outputs."""
    rate, _tu = table_rate("gap")
    rows, after = closed_stimulus(rate, SEARCH + 3 * STEP_R + 7 * STEP_C + 40)
    trials, left = cal_trials(after)
    k = trials.index((6, 64))
    assert trials[k + 1:k + 3] == [(6, 0), (7, 1023)], trials
    if trials[k + 3] == (7, 768):            # the split took band 7
        assert left - R10 == SEARCH + STEP_S + 3 * STEP_C + STEP_R + 4 * STEP_C + STEP_R + 1 == 1691
        assert after[left] == (ctrl.S_FAIL, 6, 0) and trials[-1] == (6, 0), (left - R10, after[left], trials)
    else:                                    # the split kept band 6
        assert trials[k + 3] == (6, 0), trials
        assert left - R10 == SEARCH + STEP_S + STEP_R + 3 * STEP_C + STEP_R + 1 == 1415
        assert after[left] == (ctrl.S_FAIL, 7, 1023) and trials[-1] == (7, 1023), (left - R10, after[left])
    assert {b for b, _ in trials[4:]} == {6, 7}
    replay_agrees(tmp_path, rows, "retry_lo_fail")

    rows, after = closed_stimulus(search_rate(5, lambda band, code: 0.97 if band == 5 else 1.05),
                                  SEARCH + 2 * STEP_R + 4 * STEP_C + 40)
    trials, left = cal_trials(after)
    assert left - R10 == SEARCH + 2 * STEP_R + 4 * STEP_C + 1 == 1223 and after[left] == (ctrl.S_FAIL, 4, 0)
    assert {b for b, _ in trials[4:]} == {5, 4} and trials[-1] == (4, 0)
    replay_agrees(tmp_path, rows, "retry_hi_fail")


def test_no_neighbour_no_retry(tmp_path):
    """A rail in band 15 at code 0 (every band fast: fb at 1.01 of the reference) or in band 0 at the top code (every
    band slow: 0.9) has no band to retry: FAIL 424 + 261 + 1 = 686 edges after R10, after one rail count."""
    for r, want in ((1.01, (ctrl.S_FAIL, 15, 0)), (0.9, (ctrl.S_FAIL, 0, 1023))):
        rows, after = closed_stimulus(lambda c, r=r: r, SEARCH + STEP_R + 40)
        trials, left = cal_trials(after)
        assert left - R10 == SEARCH + STEP_R + 1 and after[left] == want, (r, left - R10, after[left])
        replay_agrees(tmp_path, rows, f"no_retry_{r}")

# ------------------------------------------------------------------------------------ lock and loss of lock
STATUS_LOL_CLR = getattr(ctrl, "STATUS_LOL_CLR", 0x08)
FORCED = ctrl.CTRL_MODE_PRESET | ctrl.CTRL_SKIP_TRIM | 0x04 | (3 << 3) | ctrl.CTRL_START   # gear 3 forced, start


def track_stimulus(n_edges, skip=(), extra=(), writes=None, early=None, rst_edges=4):
    """Inputs of a preset start with the tracking gear forced (PRESET at R3, CTRL at R4: ACQ after R5, TRACK after
    R6), fb at the reference's rate (one fb edge between two falling edges; R1 counts none), decisions alternating
    (early[r] overrides at R r). skip: edges R r whose count misses one fb edge (the fb edges between the falling
    edges before R r-1 and R r: 0), extra: edges with one fb edge more (2). writes: {R r: (addr, data)}.
    Returns the rows (index rst_edges - 1 + r is R r)."""
    writes = dict(writes or {})
    writes.setdefault(3, (0x01, ctrl.preset_word(4, 496)))
    writes.setdefault(4, (0x00, FORCED))
    rows, n_fb = [(0, 0, 0, 0, 0, 0, 0)] * rst_edges, 0
    for r in range(1, n_edges + 1):
        if r > 1:
            n_fb += 0 if r in skip else 2 if r in extra else 1
        e = (early or {}).get(r, r % 2)
        a, d = writes.get(r, (0, 0))
        rows.append((1, e, n_fb, 0, int(r in writes), a, d))
    return rows


def run_rows(rows):
    """The model on the rows: per edge (state, lock, lol, gear) after it."""
    c = ctrl.Ctrl()
    out = []
    for inp in rows:
        c.edge(*inp)
        out.append((c.state, c.lock, c.lol, c.gear))
    return np.array(out)


def r_index(r, rst_edges=4):
    return rst_edges - 1 + r


def test_slip_before_and_after_lock_and_sticky_lol(tmp_path):
    """The tracking gear forced, fb at the reference's rate. Counted from R6 (TRACK after it), the detector starts at
    R7 and lock asserts at the end of its second 256-edge window, R7 + 512 = R519; a slip judged before that is a loss
    of lock although lock is 0; lol is sticky through relocks until a write of STATUS with bit 3 (a write without
    it does nothing; a loss of lock at the same edge as the clear sets lol). All worked by hand:
    - R100: one fb edge missing (its count, fb_delta 0, is judged at R101): lock 0, lol_event after R101, lol 1 and
      ACQ after R102 (gear 0 of the filter: the forced gear 3), TRACK after R103, the detector again from R104,
      lock after R104 + 512 = R616 and not before; lol stays 1 (lock does not clear it);
    - R700, in DONE: one fb edge extra (2): lock 0 after R701, ACQ after R702, lol still 1;
    - R800: STATUS written with every bit but bit 3: lol stays 1; R900: STATUS with bit 3: lol 0 from R900 on;
    - R1000: a slip again (lol_event after R1001) and a clear write at R1002, the edge that takes it: lol 1.
    The RTL gives the model's outputs at every edge."""
    S = ctrl
    rows = track_stimulus(1100, skip={100, 1000}, extra={700},
                          writes={800: (0x10, 0xFFFF & ~STATUS_LOL_CLR), 900: (0x10, STATUS_LOL_CLR),
                                  1002: (0x10, STATUS_LOL_CLR)})
    o = run_rows(rows)
    st, lock, lol = o[:, 0], o[:, 1], o[:, 2]
    R = r_index
    assert st[R(5)] == S.S_ACQ and st[R(6)] == S.S_TRACK
    # before lock
    assert np.all(lock[:R(101)] == 0) and np.all(lol[:R(102)] == 0)
    assert lol[R(102)] == 1 and st[R(101)] == S.S_TRACK and st[R(102)] == S.S_ACQ and st[R(103)] == S.S_TRACK
    assert o[R(102), 3] == 3, "the forced gear after the return to ACQ"
    assert np.all(lock[R(102):R(616)] == 0) and lock[R(616)] == 1, np.nonzero(lock)[0][:1]
    assert st[R(617)] == S.S_DONE
    assert np.all(lol[R(102):R(800) + 1] == 1), "lol must stay 1 through the relock and a write without bit 3"
    # after lock
    assert lock[R(700)] == 1 and lock[R(701)] == 0 and st[R(702)] == S.S_ACQ
    # the clear, and a set at the clear's edge
    assert lol[R(899)] == 1 and np.all(lol[R(900):R(1002)] == 0)
    assert lock[R(1001)] == 0 and np.all(lol[R(1002):] == 1), "a loss of lock and a clear at one edge: lol is set"
    tr = type("Stim", (), {"inputs": np.array(rows, dtype=np.int64)})()
    out = replay(tmp_path, tr, "slips")
    assert compare(tr, out) is None, compare(tr, out)


def test_start_clears_lol_and_status_holds_no_bits():
    """A start clears lol; a write of bit 3 to another address (0x02, no register) does not set or clear anything;
    STATUS written without bit 3 holds nothing (it still reads the state, lol 1)."""
    rows = track_stimulus(300, skip={100}, writes={200: (0x00, FORCED), 250: (0x02, STATUS_LOL_CLR)})
    o = run_rows(rows)
    R = r_index
    assert o[R(102), 2] == 1 and o[R(200), 2] == 1 and np.all(o[R(201):, 2] == 0)
    c = ctrl.Ctrl()
    for inp in rows[:R(150) + 1]:
        c.edge(*inp)
    before = c.read(0x10)
    c.edge(*rows[R(151)][:4], we=1, addr=0x10, wdata=0xFFFF & ~STATUS_LOL_CLR)
    assert c.read(0x10) >> 2 & 3 == before >> 2 & 3 and c.lol == 1


def track_stays(st, lock):
    """Lengths of the stretches of consecutive edges after which the sequencer is in TRACK with lock 0."""
    out, n = [], 0
    for s, lk in zip(st, lock):
        if s == ctrl.S_TRACK and not lk:
            n += 1
        elif n:
            out.append(n)
            n = 0
    return out + ([n] if n else [])


@pytest.mark.parametrize("lock_word", [None, (2 << 8) | 254, (3 << 8) | 254])
def test_track_is_bounded(lock_word, tmp_path):
    """TRACK either reaches lock or returns to acquisition within lock_n + 6 windows: with fb slipping at random (one
    edge missing or extra, each with probability 1/300 an edge) and decisions at random with long runs now and then
    (the tracking gear forced: a long run before lock only marks its window), no stay in TRACK without lock lasts more
    than (lock_n + 6) * W + 2 edges (2050 at the defaults: W = 256, lock_n = 2; the LOCK and CAL words of the other
    cases: W = 64 with lock_n 2 and 3, 514 and 578), and stays of more than one window do occur. The RTL gives the
    model's outputs on the first 6000 edges of the lock_n = 3 stimulus."""
    rng = np.random.default_rng(31)
    n = 20000
    u = rng.random(n + 1)
    skip = {r for r in range(2, n + 1) if u[r] < 1 / 300}
    extra = {r for r in range(2, n + 1) if 1 / 300 <= u[r] < 2 / 300}
    early, e, r = {}, 0, 1
    while r <= n:                                    # runs of 1 to 3, and of 300 now and then
        length = 300 if rng.random() < 0.002 else int(rng.integers(1, 4))
        for j in range(r, min(r + length, n + 1)):
            early[j] = e
        e, r = 1 - e, r + length
    writes = {}
    w, lock_n = 256, 2
    if lock_word is not None:
        writes = {5: (0x09, lock_word), 6: (0x08, (2 << 8) | (4 << 4) | 2)}     # lock window 64
        w, lock_n = 64, lock_word >> 8
    bound = (lock_n + ctrl.TRACK_EXTRA) * w + 2
    rows = track_stimulus(n, skip=skip, extra=extra, writes=writes, early=early)
    o = run_rows(rows)
    stays = track_stays(o[:, 0], o[:, 1])
    assert max(stays) <= bound, (max(stays), bound)
    assert sum(s > w for s in stays) >= 3, sorted(stays)[-5:]
    assert np.any(o[:, 1] == 1), "lock never asserted: the bound was not put to the test"
    if lock_n == 3:                                  # the RTL on the first 6000 edges of one of them
        tr = type("Stim", (), {"inputs": np.array(rows[:6000], dtype=np.int64)})()
        out = replay(tmp_path, tr, "bounded")
        assert compare(tr, out) is None, compare(tr, out)


@pytest.mark.parametrize("lock_n", [2, 3])
def test_track_bound_is_reached(lock_n, tmp_path):
    """The tracking gear forced, fb at the reference's rate (no slip), decisions in runs of 300 (from R7: every 256-edge
    window holds edges of a run beyond run_max, so none is good, and before lock a long run is no event): TRACK lasts
    exactly (lock_n + 6) * 256 + 2 edges (2050 with lock_n 2, 2306 with 3), then TRACK's bound returns it to ACQ with
    lol 1, and TRACK starts again at the next edge (the forced gear: no band search, whatever the losses before lock).
    Before, the first long run (some 255 edges in) sent it back. The RTL agrees on the first 5000 edges."""
    n = 9000
    early = {r: (r - 7) // 300 % 2 for r in range(7, n + 1)}
    writes = {5: (0x09, (lock_n << 8) | 254)} if lock_n != 2 else {}
    rows = track_stimulus(n, early=early, writes=writes)
    o = run_rows(rows)
    bound = (lock_n + ctrl.TRACK_EXTRA) * 256 + 2
    stays = track_stays(o[:, 0], o[:, 1])
    assert stays[0] == bound and all(s == bound for s in stays[:-1]) and len(stays) >= 3, (stays, bound)
    assert not np.any(o[:, 1] == 1) and set(o[r_index(7):, 0]) <= {ctrl.S_TRACK, ctrl.S_ACQ}
    i = r_index(6) + bound                          # the first edge after the first stay (TRACK after R6 on)
    assert o[i, 0] == ctrl.S_ACQ and o[i, 2] == 1 and o[i + 1, 0] == ctrl.S_TRACK, o[i - 1:i + 2]
    tr = type("Stim", (), {"inputs": np.array(rows[:5000], dtype=np.int64)})()
    out = replay(tmp_path, tr, f"bound_{lock_n}")
    assert compare(tr, out) is None, compare(tr, out)


def test_long_run_before_lock_waits(tmp_path):
    """The tracking gear forced, fb at the reference's rate: decisions alternate but for a run of 601 equal decisions
    (R20 to R620). The detector starts at R7 and its windows end at R263, R519, R775, R1031 and R1287: the run is past
    run_max from R274 to R620, so the windows ending at R519 and R775 are not good, and lock asserts at the end of the
    second good window after them, R1287 (not at R519 as without the run). TRACK holds throughout and lol stays 0: a
    long run before lock is no event (before, lol_event after R274 and ACQ after R275). After lock a run of 300 (from
    R1400) is a loss of lock as before: lock 0 after R1654 (the run's 255th decision), lol 1 and ACQ after R1655. The
    RTL agrees."""
    early = {r: 0 for r in range(20, 621)}
    early.update({r: 0 for r in range(1400, 1700)})
    rows = track_stimulus(1800, early=early)
    o = run_rows(rows)
    st, lock, lol = o[:, 0], o[:, 1], o[:, 2]
    R = r_index
    assert set(st[R(6):R(1287)]) == {ctrl.S_TRACK} and np.all(lol[:R(1655)] == 0)
    assert np.all(lock[:R(1287)] == 0) and lock[R(1287)] == 1, np.nonzero(lock)[0][:1]
    assert np.all(lock[R(1287):R(1654)] == 1) and lock[R(1654)] == 0
    assert lol[R(1655)] == 1 and st[R(1655)] == ctrl.S_ACQ
    tr = type("Stim", (), {"inputs": np.array(rows, dtype=np.int64)})()
    out = replay(tmp_path, tr, "long_run_waits")
    assert compare(tr, out) is None, compare(tr, out)


def preset_stimulus(n, early, skip=(), code=496):
    """A preset start (band 4 at code, the gear not forced, no trim: ACQ after R5) with the decision of R r early(r);
    fb at the reference's rate but at the edges of skip."""
    return track_stimulus(n, skip=skip, writes={3: (0x01, ctrl.preset_word(4, code)), 4: (0x00, PRESET_START)},
                          early={r: early(r) for r in range(1, n + 1)})


def run_trace(rows):
    """The model on the rows: per edge (state, gear, lock, lol, integrator's code, ret_seen, ret_code) after it."""
    c = ctrl.Ctrl()
    out = []
    for inp in rows:
        c.edge(*inp)
        out.append((c.state, c.gear, c.lock, c.lol, c.integ >> ctrl.F_BITS, c.ret_seen, c.ret_code))
    return np.array(out)


def pattern(r):
    """Decisions in pairs (1 1 0 0 ...): gear 0's period of 4 decisions, then gears 1 and 2 settled."""
    return (r // 2) % 2


def test_long_run_before_lock_returns_to_gear_2_once_at_a_code(tmp_path):
    """The gear not forced, from presets (band 4, code 496), decisions in pairs: gear 1 after R14, 2 after R30, 3 after
    R62, TRACK after R63. A run of equal decisions from R80: past run_max at R334 (its 255th decision), so run_event
    after R334 and the filter back in gear 2 (ACQ) after R335, the integrator kept (code 494, taken as ret_code), lol 0.
    Decisions in pairs again: TRACK after R432. A second run from R450 to R749 at the same code (the integrator within
    2 codes of 494): TRACK goes on, and lock asserts at the end of the second good window after it, R1457, lol still 0.
    Again, with the integrator moved 4 codes up in gear 2 between the two runs (decisions 1 1 1 0 from R341 to R599):
    the second run (from R660) returns to gear 2 again, after R915, with ret_code the new code. The RTL agrees."""
    R = r_index
    rows = preset_stimulus(1600, lambda r: 0 if (80 <= r < 380 or 450 <= r < 750) else pattern(r))
    o = run_trace(rows)
    st, g, lock, lol = o[:, 0], o[:, 1], o[:, 2], o[:, 3]
    assert st[R(62)] == ctrl.S_ACQ and st[R(63)] == ctrl.S_TRACK and g[R(62)] == 3
    assert st[R(334)] == ctrl.S_TRACK and (st[R(335)], g[R(335)], lol[R(335)]) == (ctrl.S_ACQ, 2, 0)
    assert o[R(335), 5] == 1 and o[R(335), 6] == 494 and o[R(334), 4] == 494
    assert st[R(431)] == ctrl.S_ACQ and st[R(432)] == ctrl.S_TRACK
    assert set(st[R(432):R(1457)]) == {ctrl.S_TRACK} and np.all(lock[:R(1457)] == 0) and lock[R(1457)] == 1
    assert np.all(lol == 0)
    tr = type("Stim", (), {"inputs": np.array(rows, dtype=np.int64)})()
    out = replay(tmp_path, tr, "return_once")
    assert compare(tr, out) is None, compare(tr, out)

    def moved(r):
        if 80 <= r <= 340 or 660 <= r < 960:
            return 0
        if 340 < r < 600:
            return 0 if r % 4 == 0 else 1
        return pattern(r)
    rows = preset_stimulus(1400, moved)
    o = run_trace(rows)
    st, g = o[:, 0], o[:, 1]
    assert (st[R(335)], g[R(335)]) == (ctrl.S_ACQ, 2) and o[R(335), 6] == 494
    assert st[R(656)] == ctrl.S_TRACK and o[R(914), 4] == 498
    assert st[R(914)] == ctrl.S_TRACK and (st[R(915)], g[R(915)]) == (ctrl.S_ACQ, 2) and o[R(915), 6] == 498
    assert np.all(o[:, 3] == 0)
    tr = type("Stim", (), {"inputs": np.array(rows, dtype=np.int64)})()
    out = replay(tmp_path, tr, "return_moved")
    assert compare(tr, out) is None, compare(tr, out)


def test_fourth_loss_before_lock_starts_the_search(tmp_path):
    """The gear not forced, from presets, decisions in pairs (TRACK after R63, and again after each return) and a slip
    at R100, R250, R400 and R550 (each judged in TRACK): the first three send the loop back to ACQ in gear 0 (after
    R102, R252, R402; lol 1 from R102), the fourth, with no lock since the presets were loaded, to the band search
    (CAL after R552). With a lock between (the tracking gear forced in a second run, where no loss counts) or the
    counts cleared by a start, no search. The RTL agrees."""
    R = r_index
    rows = preset_stimulus(800, pattern, skip={100, 250, 400, 550})
    o = run_trace(rows)
    st, g, lol = o[:, 0], o[:, 1], o[:, 3]
    for r in (102, 252, 402):
        assert (st[R(r - 1)], st[R(r)], g[R(r)]) == (ctrl.S_TRACK, ctrl.S_ACQ, 0), (r, o[R(r) - 1:R(r) + 1])
    assert st[R(551)] == ctrl.S_TRACK and st[R(552)] == ctrl.S_CAL and lol[R(102)] == 1
    assert not np.any(st[R(5):R(552)] == ctrl.S_CAL)
    tr = type("Stim", (), {"inputs": np.array(rows, dtype=np.int64)})()
    out = replay(tmp_path, tr, "fourth_loss")
    assert compare(tr, out) is None, compare(tr, out)
    # a start at R300 (the presets again) clears the count: the slips at R400 and R550 are its first and second
    rows = preset_stimulus(800, pattern, skip={100, 250, 400, 550})
    rows[R(300)] = rows[R(300)][:4] + (1, 0x00, PRESET_START)
    o = run_trace(rows)
    assert not np.any(o[R(5):, 0] == ctrl.S_CAL)
    # forced, the tracking gear's slips never count (the slip tests above)
    rows = track_stimulus(800, skip={100, 250, 400, 550, 700})
    assert not np.any(run_rows(rows)[:, 0] == ctrl.S_CAL)


# ------------------------------------------------------------------------------------ the stay in ACQ
PRESET_START = ctrl.CTRL_MODE_PRESET | ctrl.CTRL_SKIP_TRIM | ctrl.CTRL_START


def acq_stimulus(code, early, n_edges, skip=()):
    """A preset start (band 4 at code, not forced: ACQ after R5) with the decision of R r early(r); fb at the
    reference's rate but at the edges of skip (one fb edge missing: a slip judged at the edge after)."""
    return track_stimulus(n_edges, skip=skip, writes={3: (0x01, ctrl.preset_word(4, code)), 4: (0x00, PRESET_START)},
                          early={r: early(r) for r in range(1, n_edges + 1)})


def test_rail_in_gear_0_is_not_acted_on(tmp_path):
    """From code 6, every decision 'slow down': gear 0's integral step (1.75 codes) takes the integrator to 0 within
    four decisions, and it stays there; ACQ holds in gear 0 (before the rail rule, the first rail sent the sequencer to
    CAL). With fb at the reference's rate (no slip: the phase held) ACQ holds past ACQ_MAX edges (before, the time
    limit started the band search 2048 edges after ACQ's entry); a slip at R3000 (one fb edge missing, judged at R3001
    and acted on at the edge after, as the sequencer takes the slip into a flop) ends it: CAL after R3002. The RTL
    agrees edge by edge."""
    n = 3200
    rows = acq_stimulus(6, lambda r: 0, n, skip={3000})
    c, rail_at, st = ctrl.Ctrl(), None, []
    for i, inp in enumerate(rows):
        c.edge(*inp)
        st.append(c.state)
        if rail_at is None and c.rail_lo:
            rail_at = i
    R = r_index
    assert st[R(5)] == ctrl.S_ACQ and rail_at is not None and rail_at <= R(10), rail_at
    left = st.index(ctrl.S_CAL, R(5))
    assert set(st[R(5):left]) == {ctrl.S_ACQ}
    assert left == R(3002), (left, R(3002))
    tr = type("Stim", (), {"inputs": np.array(rows, dtype=np.int64)})()
    out = replay(tmp_path, tr, "acq_rail0")
    assert compare(tr, out) is None, compare(tr, out)


def test_rail_in_gear_1_sends_to_cal(tmp_path):
    """From code 40: decisions in runs of two (R6 to R15); the first sign change (R8) keeps a quarter of the
    integrator's move from the preset (40 + 3.5 / 4 = 40.875 before its step), and the up change of R14 closes a
    period of gear 0's cycle of four decisions (R10 to R13, codes 71, 73, 7, 6): gear 1 after R14 with the
    integrator at their mean, 39.25 codes, then every decision 'slow down': gear 1's integral step (1/4 code) takes
    the integrator to 0 within some 160 decisions, and at the rail (in gear 1) the band search starts at once. The
    RTL agrees."""
    n = 400
    rows = acq_stimulus(40, lambda r: (r // 2) % 2 if r < 16 else 0, n)
    c, out_rows = ctrl.Ctrl(), []
    for inp in rows:
        c.edge(*inp)
        out_rows.append((c.state, c.gear, c.rail_lo, c.integ, c.dac))
    st = [o[0] for o in out_rows]
    R = r_index
    g1 = next(i for i, o in enumerate(out_rows) if o[1] == 1)
    rail = next(i for i, o in enumerate(out_rows) if i >= r_index(5) and o[2] == 1)
    assert g1 == R(14) < rail and out_rows[rail][1] == 1, (g1, rail)
    assert out_rows[g1][3] == int(39.25 * 65536), out_rows[g1][3] / 65536
    assert [out_rows[R(r)][4] for r in range(10, 14)] == [71, 73, 7, 6]
    assert st[rail] == ctrl.S_ACQ and st[rail + 1] == ctrl.S_CAL, st[rail - 1:rail + 2]
    tr = type("Stim", (), {"inputs": np.array(rows, dtype=np.int64)})()
    out = replay(tmp_path, tr, "acq_rail1")
    assert compare(tr, out) is None, compare(tr, out)


def test_gear_0_shifts_on_a_period_of_4_to_16_decisions(tmp_path):
    """From the mid code, decisions from R6: 1 1 0 0 (no predecessor at R6: the up change of R10 starts the first
    period), then periods of 3 (1 0 0), 17 (1 x8, 0 x9) and 16 (1 x8, 0 x8) decisions, each closed by the next up
    change: gear 0 holds through the first two and shifts at the up change of R46 that closes the third, with the
    integrator at that period's mean code; the RTL agrees edge by edge."""
    seq = [1, 1, 0, 0] + [1, 0, 0] + [1] * 8 + [0] * 9 + [1] * 8 + [0] * 8 + [1] + [1, 0] * 20
    rows = acq_stimulus(512, lambda r: seq[r - 6] if 0 <= r - 6 < len(seq) else 0, 80)
    c, gears, codes, integ = ctrl.Ctrl(), [], [], []
    for inp in rows:
        c.edge(*inp)
        gears.append(c.gear)
        codes.append(c.dac)
        integ.append(c.integ)
    R = r_index
    assert gears.index(1) == R(46) and all(g == 0 for g in gears[:R(46)])
    period = codes[R(30):R(46)]                        # the codes given at R30 .. R45
    assert len(period) == 16
    pc0 = integ[R(30)] >> 16                           # the integrator's code after the period's first step
    pdev = sum(x - pc0 for x in period)
    assert pc0 != period[0] and 0 < period[0] - pc0 <= 40  # the first code sits kp (32 codes) and more above it
    assert integ[R(46)] == (pc0 << 16) + ((pdev * ctrl.period_recip(16)) << (16 - ctrl.RECIP_BITS))
    assert abs(integ[R(46)] / 65536 - sum(period) / 16) < 1 / 64
    tr = type("Stim", (), {"inputs": np.array(rows, dtype=np.int64)})()
    out = replay(tmp_path, tr, "period")
    assert compare(tr, out) is None, compare(tr, out)


def test_acq_time_limit_acts_on_a_slip(tmp_path):
    """Decisions in runs of 10 at the mid code never shift gear 0 (each period of its cycle is 20 decisions, beyond
    the 16 that shift) and never reach a rail (the integrator swings by 17.5 codes). With fb at the reference's rate
    (the phase held: no slip) ACQ lasts through the 4500 edges (before: a band search 2048 edges after each entry).
    With one fb edge missing every 300 edges (R300, R600, ...; each judged at the edge after), the first slip judged
    once ACQ has lasted ACQ_MAX edges (ACQ from R5, the timer 2047 at R2053) ends it: the one of R2100, judged at
    R2101 and acted on at the edge after, CAL after R2102; the seven slips before do not. A start again (written at
    R2500: ACQ from R2501, from CAL) counts afresh: the slips of R2700 .. R4500 do not end it, the one of R4800 does:
    CAL after R4802. The RTL agrees."""
    R = r_index
    n = 4900
    rows = acq_stimulus(512, lambda r: (r // 10) % 2, n)
    st = list(run_rows(rows)[:, 0])
    assert set(st[R(5):]) == {ctrl.S_ACQ}
    skips = set(range(300, n, 300))
    rows = acq_stimulus(512, lambda r: (r // 10) % 2, n, skip=skips)
    rows[R(2500)] = rows[R(2500)][:4] + (1, 0x00, PRESET_START)
    st = list(run_rows(rows)[:, 0])
    left = st.index(ctrl.S_CAL, R(5))
    assert left == R(2102) and set(st[R(5):left]) == {ctrl.S_ACQ}, (left, R(2102))
    assert st[R(2501)] == ctrl.S_ACQ and st.index(ctrl.S_CAL, R(2501)) == R(4802)
    tr = type("Stim", (), {"inputs": np.array(rows, dtype=np.int64)})()
    out = replay(tmp_path, tr, "acq_slip")
    assert compare(tr, out) is None, compare(tr, out)


# ------------------------------------------------------------------------------------ the duty trim and the re-trim
S = ctrl


def trim_trace(duty0, offset, n, events=(), regs=None, moves=()):
    """A preset start at typical with the duty trim (cycle model, seeded noise; n = 1200 edges: lock at edge 664,
    TRIM from 665; the noise drawn depends on n)."""
    p = cycle.Plant(TYP, osc_jitter_s=0.5e-12, ref_jitter_s=0.285e-12, duty0=duty0, duty_offset=offset,
                    duty_moves=moves)
    b, c5 = cycle.preset_for(TYP)
    return cycle.run(p, n_cycles=n, seed=8, mode="preset", preset_band=b, preset_code=int(round(c5)), step_s=50e-12,
                     regs=regs, events=events)


def first(tr, state):
    return int(np.nonzero(tr.state == state)[0][0])


def replay_status(tmp_path, tr, name):
    """Replay tr into the RTL with STATUS (0x10) on the address at every edge without a write (a read has no effect),
    so that the sequencer's state (STATUS[12:10]) is compared at every edge too; returns the first mismatch."""
    inputs = np.array(tr.inputs, dtype=np.int64)
    inputs[inputs[:, 4] == 0, 5] = 0x10
    st = type("Stim", (), {"inputs": inputs})()
    return compare(st, replay(tmp_path, st, name))


def test_trim_search_six_bits(tmp_path):
    """The 6-bit search from the centre, by hand: duty 57.2% at code 32, 0.6% a code, threshold 49.59%: 32 (57.2%)
    kept, 48 (47.6%) not, 40 (52.4%) kept, 44 (50.0%) kept, 46 (48.8%) not, 45 (49.4%) not: the end 44. Each trial
    shows for W = 4 edges (the default wait, 4 << 0) from the edge that enters TRIM, dcc_done rises with the sixth
    decision (6 W = 24 edges on) and the sequencer is in DONE one edge later; lock holds. The RTL agrees edge by
    edge (with STATUS read at every edge: the sequencer's state too, in every test of this part)."""
    w = 4 << (ctrl.DEFAULTS["DCC"] & 7)
    assert w == 4
    tr = trim_trace(0.572, -0.0041, 1200)
    k0 = first(tr, S.S_TRIM)
    assert tr.state[k0 - 1] == S.S_TRACK and tr.lock[k0 - 1] == 1
    for i, code in enumerate([32, 48, 40, 44, 46, 45]):
        assert np.all(tr.trim[k0 + w * i:k0 + w * (i + 1)] == code), (i, code)
    assert np.all(tr.trim[k0 + 6 * w:] == 44)
    assert np.all(tr.dcc_done[:k0 + 6 * w] == 0) and np.all(tr.dcc_done[k0 + 6 * w:] == 1)
    assert np.all(tr.state[k0:k0 + 6 * w + 1] == S.S_TRIM) and np.all(tr.state[k0 + 6 * w + 1:] == S.S_DONE)
    assert np.all(tr.lock[k0 - 1:] == 1)
    bad = replay_status(tmp_path, tr, "trim6")
    assert bad is None, bad


RETRIM_FAST = S.DCC_RETRIM | 0x02          # a re-trim with a wait of 4 << 2 = 16 edges
WAIT32 = 3                                 # DCC's wait field for 4 << 3 = 32 edges: the re-trim tests below are
                                           # worked by hand at this wait, written at edge 30 (in ACQ, before any
                                           # trim; the default is 4 edges), which moves nothing else
SET_WAIT32 = ("write", 30, 0x0A, WAIT32)


def test_retrim_in_done_restarts_from_the_centre(tmp_path):
    """Trimmed at 51.98% at code 32 (threshold 50.22%: the end 34); at edge 900 the duty moves to 54.68% (code 34
    gives 53.48%, outside 50 +- 2%, and nothing moves: no re-trim by itself). A write of DCC at edge 960 with the
    re-trim bit and a wait of 16: at edge 961 the trim is back at 32, the sequencer in TRIM, dcc_done 0; six
    decisions of 16 edges end the search at edge 1057 (dcc_done 1), DONE at 1058, the code 39 (the moved duty's
    answer: 54.68 - 4.2 = 50.48%). The loop stays locked in the tracking gear all through and lol stays 0; the wait
    written with it holds (DCC reads 0x02: the re-trim bit is held by no register). A write of DCC without the bit
    moves nothing. The RTL agrees edge by edge."""
    moves = ((900, 0.5468),)
    tr = trim_trace(0.5198, 0.0022, 1200, moves=moves, events=[("write", 960, 0x0A, RETRIM_FAST)])
    assert tr.state[960] == S.S_DONE and tr.dcc_done[960] == 1 and np.all(tr.trim[892:961] == 34)
    assert (tr.state[961], tr.dcc_done[961], tr.trim[961]) == (S.S_TRIM, 0, 32)
    assert np.all(tr.dcc_done[961:1057] == 0) and np.all(tr.dcc_done[1057:] == 1)
    assert np.all(tr.state[961:1058] == S.S_TRIM) and np.all(tr.state[1058:] == S.S_DONE)
    assert tr.trim[961 + 16] == 48 and np.all(tr.trim[1057:] == 39)
    assert np.all(tr.lock[700:] == 1) and np.all(tr.lol == 0) and np.all(tr.gear[700:] == 3)
    c = ctrl.Ctrl()
    for inp in tr.inputs[:962]:
        c.edge(*(int(x) for x in inp))
    assert c.read(0x0A) == 0x02 and c.retrim_q == 0
    # no re-trim bit: nothing moves
    tr0 = trim_trace(0.5198, 0.0022, 1200, moves=moves, events=[("write", 960, 0x0A, 0x02)])
    assert np.all(tr0.trim[892:] == 34) and np.all(tr0.state[893:] == S.S_DONE) and np.all(tr0.dcc_done[892:] == 1)
    bad = replay_status(tmp_path, tr, "retrim_done")
    assert bad is None, bad


def test_retrim_in_trim_and_dropped_in_acq(tmp_path):
    """A re-trim written in ACQ (edge 20) is dropped: every output equals the run without it. One written in TRIM
    in mid-search (edge 735, the third trial) starts the search again from the centre at edge 736: 32 again, six
    decisions of 32 edges, dcc_done at 928 and DONE at 929, the same end 44; no DONE in between. One that comes at
    the edge where TRIM would end (dcc_done already 1) holds TRIM and starts again. The RTL agrees. The wait is 32
    edges, DCC written at edge 30 (SET_WAIT32)."""
    tr_ref = trim_trace(0.572, -0.0041, 1200, events=[SET_WAIT32])
    k0 = first(tr_ref, S.S_TRIM)
    assert k0 == 665 and tr_ref.state[20] == S.S_ACQ
    w = WAIT32 | S.DCC_RETRIM
    tr = trim_trace(0.572, -0.0041, 1200, events=[("write", 20, 0x0A, w), SET_WAIT32])
    assert np.array_equal(tr.words, tr_ref.words)
    kw = k0 + 70
    tr = trim_trace(0.572, -0.0041, 1200, events=[("write", 20, 0x0A, w), SET_WAIT32, ("write", kw, 0x0A, w)])
    assert np.array_equal(tr.words[:kw + 1], tr_ref.words[:kw + 1]) and tr.trim[kw] == 40
    assert tr.trim[kw + 1] == 32 and np.all(tr.trim[kw + 1:kw + 33] == 32) and tr.trim[kw + 33] == 48
    assert np.all(tr.dcc_done[:kw + 193] == 0) and np.all(tr.dcc_done[kw + 193:] == 1)
    assert np.all(tr.state[k0:kw + 194] == S.S_TRIM) and np.all(tr.state[kw + 194:] == S.S_DONE)
    assert tr.trim[-1] == 44 and np.all(tr.lock[k0:] == 1)
    bad = replay_status(tmp_path, tr, "retrim_trim")
    assert bad is None, bad
    # a re-trim at the edge where TRIM would end (dcc_done rose at 857, the pulse at 858): TRIM holds, the search
    # starts again at 858, DONE at 1051
    tr = trim_trace(0.572, -0.0041, 1200, events=[SET_WAIT32, ("write", k0 + 192, 0x0A, w)])
    assert tr.dcc_done[k0 + 192] == 1 and tr.state[k0 + 192] == S.S_TRIM
    assert (tr.state[k0 + 193], tr.trim[k0 + 193], tr.dcc_done[k0 + 193]) == (S.S_TRIM, 32, 0)
    assert np.all(tr.state[k0:k0 + 386] == S.S_TRIM) and np.all(tr.state[k0 + 386:] == S.S_DONE)
    bad = replay_status(tmp_path, tr, "retrim_trim_end")
    assert bad is None, bad


def test_retrim_in_track_and_with_skip_trim(tmp_path):
    """skip_trim = 1 (no trim after lock): a re-trim written in TRACK at edge 580, before lock (664), starts the search
    there (the trim leaves 32 at edge 613, in TRACK); at lock the search is still running, so the sequencer goes to
    TRIM, not DONE (skip_trim spares only the trim after lock), and to DONE when the search ends (dcc_done at 773,
    DONE at 774, the end 44). A re-trim in DONE at edge 900 runs again (TRIM at 901, DONE at 1094). Without the
    writes the trim stays at 32 and the sequencer goes to DONE at lock; a re-trim whose pulse comes at the edge
    that sees lock goes to TRIM there. The RTL agrees edge by edge. The wait is 32 edges, DCC written at
    edge 30 (SET_WAIT32)."""
    regs = {"CTRL": S.CTRL_SKIP_TRIM}
    w = WAIT32 | S.DCC_RETRIM
    tr0 = trim_trace(0.572, -0.0041, 1200, regs=regs, events=[SET_WAIT32])
    assert np.all(tr0.trim == 32) and first(tr0, S.S_DONE) == 665 and not np.any(tr0.state == S.S_TRIM)
    tr = trim_trace(0.572, -0.0041, 1200, regs=regs, events=[SET_WAIT32, ("write", 580, 0x0A, w),
                                                              ("write", 900, 0x0A, w)])
    assert tr.state[580] == S.S_TRACK and tr.lock[580] == 0
    assert tr.trim[612] == 32 and tr.trim[613] == 48 and tr.state[613] == S.S_TRACK
    assert first(tr, S.S_TRIM) == 665 and np.all(tr.state[665:774] == S.S_TRIM)
    assert np.all(tr.dcc_done[581:773] == 0) and tr.dcc_done[773] == 1 and tr.state[774] == S.S_DONE
    assert tr.trim[773] == 44
    assert tr.state[901] == S.S_TRIM and tr.trim[901] == 32 and tr.dcc_done[901] == 0
    assert np.all(tr.dcc_done[901:1093] == 0) and tr.dcc_done[1093] == 1 and tr.state[1094] == S.S_DONE
    assert tr.trim[-1] == 44 and np.all(tr.lock[664:] == 1) and np.all(tr.lol == 0)
    bad = replay_status(tmp_path, tr, "retrim_track")
    assert bad is None, bad
    # the pulse at the edge that sees lock (written at 664): TRIM and the search from there, not DONE
    tr = trim_trace(0.572, -0.0041, 1200, regs=regs, events=[SET_WAIT32, ("write", 664, 0x0A, w)])
    assert tr.state[664] == S.S_TRACK and tr.lock[664] == 1
    assert (tr.state[665], tr.dcc_done[665]) == (S.S_TRIM, 0) and tr.trim[665 + 32] == 48
    assert np.all(tr.state[665:858] == S.S_TRIM) and np.all(tr.state[858:] == S.S_DONE) and tr.trim[-1] == 44
    bad = replay_status(tmp_path, tr, "retrim_lock_edge")
    assert bad is None, bad

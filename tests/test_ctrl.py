"""Tests of egal/ctrl.py, the bit-exact model of the logic: against rtl/ edge by edge, and its own parts.

- the register defaults of rtl/regs.sv (its localparams D_*) equal egal.ctrl.DEFAULTS, and the parameters
  DAC_BITS and TRIM_BITS of rtl/egal_ctrl.sv equal egal/design.py;
- a recorded stimulus (from egal.cycle runs: a cold start at typical, a preset start with register writes, a
  reference stop, a reset in mid-run and a duty trim) replayed into rtl/egal_ctrl.sv in Icarus
  (tests/rtl/tb_replay.sv) gives the model's outputs and read data at every edge;
- gain fields, hand-worked values, and bad inputs that must raise.
A tool that is missing makes its test fail, not skip.
"""
import re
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
def sv_value(expr, dac_bits):
    """Value of a localparam expression of rtl/regs.sv: a sized literal, a concatenation of them, or
    1 << (DAC_BITS - 1)."""
    expr = expr.strip()
    if expr == "1 << (DAC_BITS - 1)":
        return 1 << (dac_bits - 1)
    m = re.fullmatch(r"\{(.*)\}", expr)
    parts = [p.strip() for p in m.group(1).split(",")] if m else [expr]
    value = 0
    for p in parts:
        lit = re.fullmatch(r"(\d+)'([dhb])([0-9a-fA-F_]+)", p)
        if not lit:
            raise ValueError(f"cannot read {p!r} in {expr!r}")
        width, base, digits = int(lit.group(1)), lit.group(2), lit.group(3).replace("_", "")
        v = int(digits, {"d": 10, "h": 16, "b": 2}[base])
        if v >> width:
            raise ValueError(f"{p!r} does not fit its width")
        value = (value << width) | v
    return value


def regs_defaults():
    text = (ROOT / "rtl/regs.sv").read_text()
    found = dict(re.findall(r"localparam\s+logic\s*\[[^\]]+\]\s+D_(\w+)\s*=\s*([^;]+);", text))
    names = {"CTRL": "CTRL", "BAND": "PRESET_BAND", "CODE": "PRESET_CODE", "GAIN0": "GAIN0", "GAIN1": "GAIN1",
             "GAIN2": "GAIN2", "GAIN3": "GAIN3", "SHIFT": "SHIFT", "CAL": "CAL", "LOCK": "LOCK", "DCC": "DCC"}
    assert set(found) == set(names), f"regs.sv defaults: {sorted(found)}"
    return {names[k]: sv_value(v, design.DAC_BITS) for k, v in found.items()}


def test_register_defaults_match_the_rtl():
    assert regs_defaults() == ctrl.DEFAULTS


def test_sv_value_reads_and_rejects():
    assert sv_value("{5'd15, 2'd0, 5'd19, 2'd0}", 8) == (15 << 9) | (19 << 2)
    assert sv_value("16'h00A0", 8) == 0xA0
    with pytest.raises(ValueError):
        sv_value("{5'd40}", 8)             # does not fit
    with pytest.raises(ValueError):
        sv_value("D_OTHER + 1", 8)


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
    then one late decision: integ 103.5, y 71.5, v 72.0: code 72."""
    c = ctrl.Ctrl()
    c.edge(rst_n=0)
    c.edge()                                    # R1
    c.edge()                                    # R2: core leaves reset
    c.edge(we=1, addr=0x00, wdata=1)            # R3: preset mode
    c.edge(we=1, addr=0x01, wdata=5)
    c.edge(we=1, addr=0x02, wdata=100)
    assert (c.band, c.dac, c.state) == (5, 100, ctrl.S_IDLE)
    for _ in range(8):
        c.edge()
    assert (c.state, c.dac) == (ctrl.S_ACQ, 100)
    codes = [c.edge(early=1)[-1] for _ in range(3)]
    assert codes == [133, 136, 137]
    assert c.edge(early=0)[-1] == 72
    assert c.read(0x11) == 72 and c.read(0x02) == 100 and (c.read(0x10) >> 10) & 7 == ctrl.S_ACQ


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

"""Tests of egal.loopdeck: the per-cycle analysis of a closed-loop record, the bench's figures, the
record's reader and the deck writer. Synthetic records with known answers; swapped edges; missing
vectors and bad input raise."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from egal import design, loopdeck as ld  # noqa: E402

PS = 1e-12
VDD = 0.7
T = design.T_REF


def square(t, rises, high):
    """0..VDD clock with 10 ps linear edges rising at `rises`, each high for `high` seconds."""
    v = np.zeros_like(t)
    for r in rises:
        v = np.maximum(v, np.clip((t - r) / (10 * PS), 0, 1) * np.clip((r + high - t) / (10 * PS) + 1, 0, 1))
    return v * VDD


def synthetic(errors, codes, gears, gear_bits=2):
    """A record with reference edges at (k + 1) * T, feedback edges at (k + 1) * T + errors[k], the
    DAC code and gear set 0.2 T after each reference edge (as the logic's outputs would be)."""
    n = len(errors)
    t = np.arange(0, (n + 1.5) * T, 2 * PS)
    ref = (np.arange(n) + 1) * T
    data = {"time": t, "v(clk_ref)": square(t, ref, T / 2), "v(fb)": square(t, ref + np.asarray(errors), T / 2)}
    k = np.clip(np.floor((t - ref[0] - 0.2 * T) / T).astype(int), -1, n - 1)
    code_t = np.where(k >= 0, np.asarray(codes)[np.maximum(k, 0)], codes[0])
    gear_t = np.where(k >= 0, np.asarray(gears)[np.maximum(k, 0)], gears[0])
    for b in range(design.DAC_BITS):
        data[f"v(dac{b})"] = ((code_t >> b) & 1) * VDD
    if gear_bits == 2:
        data["v(o_gear1)"] = ((gear_t >> 1) & 1) * VDD
        data["v(o_gear0)"] = (gear_t & 1) * VDD
    else:
        data["v(o_gear)"] = (gear_t & 1) * VDD
    return data


def test_per_cycle_known_errors_codes_and_gears():
    errors = np.array([150, 120, -80, 40, -20, 5, -5, 3]) * PS
    codes = [118, 118, 140, 101, 255, 0, 7, 128]
    gears = [0, 0, 1, 1, 2, 3, 3, 0]
    rec = ld.per_cycle(synthetic(errors, codes, gears), VDD)
    np.testing.assert_allclose(rec.t, (np.arange(8) + 1) * T + 5 * PS, atol=0.05 * PS)
    np.testing.assert_allclose(rec.err, errors, atol=0.05 * PS)
    assert rec.code.tolist() == codes
    assert rec.gear.tolist() == gears


def test_per_cycle_swapped_edges_flip_the_sign():
    errors = np.array([150, -60, 30, 10]) * PS
    data = synthetic(errors, [1, 2, 3, 4], [0, 0, 1, 1])
    data["v(clk_ref)"], data["v(fb)"] = data["v(fb)"], data["v(clk_ref)"]
    rec = ld.per_cycle(data, VDD)
    np.testing.assert_allclose(rec.err, -errors, atol=0.05 * PS)


def test_per_cycle_one_bit_gear_and_t_first():
    errors = np.array([10, 20, 30, 40, 50]) * PS
    rec = ld.per_cycle(synthetic(errors, [9] * 5, [0, 1, 1, 0, 1], gear_bits=1), VDD, t_first=1.5 * T)
    np.testing.assert_allclose(rec.err, errors[1:], atol=0.05 * PS)
    assert rec.gear.tolist() == [1, 1, 0, 1]


def test_per_cycle_missing_vector_or_edges_raises():
    data = synthetic(np.array([10, 20, 30, 40]) * PS, [1] * 4, [0] * 4)
    for name in ("v(fb)", "v(dac3)", "v(o_gear0)"):
        broken = dict(data)
        del broken[name]
        with pytest.raises(ValueError):
            ld.per_cycle(broken, VDD)
    flat = dict(data)
    flat["v(fb)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        ld.per_cycle(flat, VDD)
    with pytest.raises(ValueError):
        ld.per_cycle(data, 0.0)


def record(n=100, preset=118, step_at=4, tau=4.0):
    """A per-cycle record: the error holds 150 ps until step_at (the free-running ring), then decays
    as 150 exp(-(k - step_at) / tau) ps (0 from cycle 30) with a +-4 ps square dither on top from k = 40; the code moves
    from the cycle after step_at; gear 0, 1 from cycle 20, 3 from cycle 30."""
    k = np.arange(n)
    err = np.where(k <= step_at, 150.0, 150.0 * np.exp(-(k - step_at) / tau))
    err = np.where(k >= 30, 0.0, err)
    err = err + np.where(k >= 40, np.where(k % 2 == 0, 4.0, -4.0), 0.0)
    code = np.where(k <= step_at, preset, preset + 1 + (k % 3))
    code = np.where(k < 2, 128, code)             # the register default until the preset is written
    gear = np.where(k < 20, 0, np.where(k < 30, 1, 3))
    return ld.CycleRecord(t=(k + 1) * T, err=err * PS, code=code, gear=gear)


def test_figures_known_answer():
    fig = ld.figures(record(), 118, 64)
    assert fig.first == 4
    assert fig.step_ps == pytest.approx(150.0)
    assert fig.phase_pp_ps == pytest.approx(8.0)
    assert fig.final_ps == pytest.approx(0.0, abs=1e-6)
    # 150 exp(-j/4) <= 30 from j = 7 (150 e^-1.5 = 33.5 at j = 6; 26.1 at j = 7): cycle 11 of the record
    assert fig.settle_cycles == 7
    assert fig.hold_cycles == 100 - 11
    assert fig.gear_shifts == 2


def test_figures_gear_shifts_count_after_the_first_decision():
    rec = record()
    gear = rec.gear.copy()
    gear[1] = 2                                   # before the first decision (cycle 4): not counted
    fig = ld.figures(ld.CycleRecord(rec.t, rec.err, rec.code, gear), 118, 64)
    assert fig.gear_shifts == 2
    gear[50:] = 2                                 # 3 -> 2 at cycle 50: one more
    assert ld.figures(ld.CycleRecord(rec.t, rec.err, rec.code, gear), 118, 64).gear_shifts == 3


def test_figures_negative_step_and_unmoved_code():
    rec = record()
    neg = ld.CycleRecord(rec.t, -rec.err, rec.code, rec.gear)
    fig = ld.figures(neg, 118, 64)
    assert fig.step_ps == pytest.approx(150.0) and fig.settle_cycles == 7
    with pytest.raises(ValueError):
        ld.figures(rec, 117, 64)                  # the code never shows the preset
    still = ld.CycleRecord(rec.t, rec.err, np.where(np.arange(100) < 2, 128, 118), rec.gear)
    with pytest.raises(ValueError):
        ld.figures(still, 118, 64)                # the logic did not act
    with pytest.raises(ValueError):
        ld.figures(record(n=60), 118, 64)         # shorter than hold + 2
    short = ld.CycleRecord(rec.t, rec.err[:-1], rec.code, rec.gear)
    with pytest.raises(ValueError):
        ld.figures(short, 118, 64)


def test_read_record_missing_vector_raises(tmp_path):
    names = ld.record_vectors()
    rows = [" ".join(names[:-1])] + [" ".join(["1e-9"] * (len(names) - 1))] * 3
    path = tmp_path / "rec.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        ld.read_record(path)
    with pytest.raises(ValueError):
        ld.read_record(tmp_path / "absent.txt")


def test_closed_loop_deck_holds_the_stated_parts(tmp_path):
    files = {}
    for name in ("header.spice", "cells.spice", "dco.sp"):
        files[name] = tmp_path / name
        files[name].write_text("* stand-in\n")
    text = ld.closed_loop_deck(
        title="t", header=files["header.spice"], netlist=files["cells.spice"], parents=[files["dco.sp"]],
        vvp="egal_cosim.vvp", plusargs=["mode_preset", "preset_band=5"], vdd=0.7, ref_delay_s=1e-9,
        tstop_s=100e-9, tstep_s=4e-12, record="run.txt", pg_v=0.41)
    lines = text.splitlines()
    assert "Rref refsrc ref 100" in lines
    # 25 ps from 20% to 80% of a linear ramp is 41.7 ps from 0 to 100%
    assert any(ln.startswith("Vref refsrc 0 pulse(0 {vdd} 1.000000e-09 4.1667e-11 4.1667e-11") for ln in lines)
    # every output bit that reaches egal_analog (band, dac, trim) through a kit BUFx2; the others
    # observed at their bridge outputs with no kit cell
    n_analog = sum(p.to_analog for p in ld.WRAPPER.outputs)
    assert n_analog == design.BAND_BITS + design.DAC_BITS + design.TRIM_BITS
    assert sum(ln.startswith("xo_") and ln.endswith("BUFx2_ASAP7_75t_R") for ln in lines) == n_analog
    assert not any(ln.startswith("xn_") for ln in lines)
    assert f"xo_dac0 0 vddl l_dac0 dac0 BUFx2_ASAP7_75t_R" in lines
    assert f"xo_trim0 0 vddl l_trim0 trim0 BUFx2_ASAP7_75t_R" in lines
    # every input from egal_analog through its kit input cell, duty_hi (the duty detector's) too
    assert "xi_duty_hi 0 vddl duty_hi i_duty_hi BUFx2_ASAP7_75t_R" in lines
    assert not any("TIELO" in ln for ln in lines)
    xana = next(ln for ln in lines if ln.startswith("xana "))
    trim = " ".join(f"trim{k}" for k in reversed(range(design.TRIM_BITS)))
    assert f"{trim} 0 early fb clk_ref duty_hi vdda 0 egal_analog" in xana   # bias_fast at 0: the switch off
    assert not any(ln.startswith("xo_lock") for ln in lines)
    adac = next(ln for ln in lines if ln.startswith("adac "))
    assert "o_lock" in adac and "l_dac0" in adac and "l_lock" not in adac
    # the filtered gate of the idac starts at its operating point
    assert ".ic v(xana.xidac.pg)=0.410000 v(xana.xidac.pbias)=0.410000 v(vdda)=0.700000" in lines
    assert any(ln.startswith("aadc [i_duty_hi i_fb i_early i_clk_ref]") for ln in lines)
    assert '"+mode_preset" "+preset_band=5"' in text
    assert any(ln.startswith(f".save v(clk_ref) v(fb) v(dac{design.DAC_BITS - 1})") for ln in lines)
    assert "tran 4.0000e-12 1.000000e-07 uic" in lines
    # every net of the interface carries the stated 0.15 fF of a local net: each input cell's output and
    # the logic's output into each output cell; the link INVx4's output, the net to the link's next block,
    # the 1.0 fF of a net that joins two blocks
    assert ld.LOCAL_WIRE_F == pytest.approx(0.15e-15)
    assert ld.LINK_OUT_F == pytest.approx(1.0e-15)
    wl = "0 {1.5e-16*wire_scale*cap_scale}"
    assert "Cw_link clk_link 0 {1e-15*wire_scale*cap_scale}" in lines
    assert sum(ln.startswith("Cw_link ") for ln in lines) == 1
    for p in ld.WRAPPER.inputs:
        assert f"Cw_i_{p.name} i_{p.name} {wl}" in lines
    assert sum(ln.startswith("Cw_l_") and ln.endswith(wl) for ln in lines) == n_analog
    assert f"Cw_l_dac0 l_dac0 {wl}" in lines and not any(ln.startswith("Cw_l_lock") for ln in lines)
    # the logic's outputs switch its output delay after the clk_ref edge at its pin (d_cosim's delay)
    cosim = next(ln for ln in lines if ln.startswith(".model egal_logic d_cosim"))
    assert design.LOGIC_OUT_DELAY_S == pytest.approx(400e-12)
    assert ' delay=4.0000e-10 ' in cosim
    other = ld.closed_loop_deck(
        title="t", header=files["header.spice"], netlist=files["cells.spice"], parents=[], vvp="x",
        plusargs=[], vdd=0.7, ref_delay_s=0, tstop_s=1e-9, tstep_s=4e-12, record="r.txt", pg_v=0.41,
        logic_out_s=120e-12)
    assert ' delay=1.2000e-10 ' in next(ln for ln in other.splitlines() if ln.startswith(".model egal_logic"))
    for bad in (0.0, -300e-12, 2e-9, float("nan")):
        with pytest.raises(ValueError):
            ld.closed_loop_deck(title="t", header=files["header.spice"], netlist=files["cells.spice"],
                                parents=[], vvp="x", plusargs=[], vdd=0.7, ref_delay_s=0, tstop_s=1e-9,
                                tstep_s=4e-12, record="r.txt", pg_v=0.41, logic_out_s=bad)
    with pytest.raises(ValueError):
        ld.closed_loop_deck(title="t", header=files["header.spice"], netlist=files["cells.spice"],
                            parents=[], vvp="/x/halfB/egal_cosim.vvp", plusargs=[], vdd=0.7, ref_delay_s=0,
                            tstop_s=1e-9, tstep_s=4e-12, record="r.txt", pg_v=0.41)
    for bad in (["mode=preset"], {"preset_band": 5}, ["+rst_edges=1"], ["a b"]):
        with pytest.raises(ValueError):
            ld.closed_loop_deck(title="t", header=files["header.spice"], netlist=files["cells.spice"],
                                parents=[], vvp="x", plusargs=bad, vdd=0.7, ref_delay_s=0, tstop_s=1e-9,
                                tstep_s=4e-12, record="r.txt", pg_v=0.41)
    with pytest.raises(ValueError):
        ld.closed_loop_deck(title="t", header=tmp_path / "missing.spice", netlist=files["cells.spice"],
                            parents=[], vvp="x", plusargs=[], vdd=0.7, ref_delay_s=0, tstop_s=1e-9,
                            tstep_s=4e-12, record="r.txt", pg_v=0.41)
    with pytest.raises(ValueError):
        ld.closed_loop_deck(title="t", header=files["header.spice"], netlist=files["cells.spice"],
                            parents=[], vvp="x", plusargs=[], vdd=0.7, ref_delay_s=0, tstop_s=1e-9,
                            tstep_s=4e-12, record="sub/r.txt", pg_v=0.41)
    with pytest.raises(ValueError):          # a gate bias outside the rails
        ld.closed_loop_deck(title="t", header=files["header.spice"], netlist=files["cells.spice"],
                            parents=[], vvp="x", plusargs=[], vdd=0.7, ref_delay_s=0, tstop_s=1e-9,
                            tstep_s=4e-12, record="r.txt", pg_v=1.5)


def test_place_delay_known_answer_and_the_relation():
    f0, fp, t_div = 4.0e9, 5.0e9, 16 / 5.0e9
    # e0 = 1.0 ns at a 1 ns delay: d = (1.0 ns - 150 ps) * 5/4 = 1.0625 ns -> 2.0625 ns, less one period
    # of 3.2 ns * 5/4 = 4 ns would fall below 0.3 ns
    d = ld.place_delay(1.0e-9, f0, fp, 150e-12, 1.0e-9, 0.3e-9)
    assert d == pytest.approx(2.0625e-9, rel=1e-9)
    # the error that delay gives, e0 - (d - delay0) f0 / fp, is the step modulo a feedback period
    e = 1.0e-9 - (d - 1.0e-9) * f0 / fp
    assert np.mod(e - 150e-12 + t_div / 2, t_div) - t_div / 2 == pytest.approx(0, abs=1e-18)
    # the least delay at or above t_min: a later t_min moves it by whole periods of t_div * fp / f0
    assert ld.place_delay(1.0e-9, f0, fp, 150e-12, 1.0e-9, 2.1e-9) == pytest.approx(6.0625e-9, rel=1e-9)
    # f0 and fp swapped give another answer: (0.85 ns) * 4/5 + 1 ns = 1.68 ns
    assert ld.place_delay(1.0e-9, fp, f0, 150e-12, 1.0e-9, 0.3e-9) == pytest.approx(1.68e-9, rel=1e-9)
    # a negative step (feedback leads) asks for 300 ps more
    assert ld.place_delay(1.0e-9, f0, fp, -150e-12, 1.0e-9, 0.3e-9) == pytest.approx(2.4375e-9, rel=1e-9)


def test_place_delay_bad_input_raises():
    for args in ((None, 4e9, 5e9, 1e-10, 1e-9, 3e-10), (1e-9, 0.0, 5e9, 1e-10, 1e-9, 3e-10),
                 (1e-9, 4e9, -5e9, 1e-10, 1e-9, 3e-10), (float("nan"), 4e9, 5e9, 1e-10, 1e-9, 3e-10)):
        with pytest.raises(ValueError):
            ld.place_delay(*args)


def test_check_cosim_log():
    good = "Using KLU\negal_cosim: mode=preset preset_band=5 preset_dac=118 skip_trim=1 rst_edges=1\n"
    ld.check_cosim_log(good)
    for bad in ("/x/halfb/egal_cosim.vvp: Unable to open input file.\n" + good,
                good + "Instance: acosim   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.\n",
                "Using KLU\nNo. of Data Rows : 70\n"):
        with pytest.raises(RuntimeError):
            ld.check_cosim_log(bad)
    with pytest.raises(ValueError):
        ld.check_cosim_log(None)


def test_history_codes_and_frequencies():
    assert ld.history_codes(452, 48) == [500, 404, 452]
    assert ld.history_codes(1000, 48) == [1023, 952, 1000]            # kept within the codes
    assert ld.history_codes(20, 48) == [68, 0, 20]
    with pytest.raises(ValueError):
        ld.history_codes(452, 0)
    T = design.T_REF
    # three holds of 2 T at 5.00, 5.05 and 4.95 GHz
    starts, codes, freqs = [10e-9, 10e-9 + 2 * T, 10e-9 + 4 * T], [500, 404, 452], [5.00e9, 5.05e9, 4.95e9]
    edges = np.concatenate([t0 + np.arange(50e-12, 2 * T - 50e-12, 1 / f) for t0, f in zip(starts, freqs)])
    got = ld.history_frequencies(edges, starts, codes, 2 * T, 0.5 * T)
    assert [c for c, _ in got] == codes
    assert [f for _, f in got] == pytest.approx(freqs, rel=1e-9)
    with pytest.raises(ValueError):                                    # overlapping holds
        ld.history_frequencies(edges, [0.0, T], [1, 2], 2 * T, 0.5 * T)
    with pytest.raises(ValueError):                                    # no edges in a hold
        ld.history_frequencies(edges, [0.0], [1], 2 * T, 0.5 * T)


def test_model_points_take_the_preset_band_from_the_history():
    static = [(4, 512, 5.05e9), (4, 256, 4.82e9), (4, 452, 5.006e9), (8, 512, 3.86e9), (8, 256, 3.68e9)]
    hist = [(500, 5.048e9), (404, 4.963e9), (452, 5.0057e9)]
    pts = ld.model_points(static, hist, 4)
    assert sorted(pts) == sorted([(8, 512, 3.86e9), (8, 256, 3.68e9), (4, 500, 5.048e9), (4, 404, 4.963e9),
                                  (4, 452, 5.0057e9)])
    with pytest.raises(ValueError):
        ld.model_points(static, [(452, 5e9)], 4)                       # one code is no tuning
    with pytest.raises(ValueError):
        ld.model_points(static, [(452, 5e9), (452, 5.1e9)], 4)         # the same code twice


# ---- the wrapper's path in d_cosim: a checkout whose path holds capitals ----------------------------

def test_wrapper_arg_is_relative_to_the_run_folder(tmp_path):
    run = tmp_path / "Checkout_EGAL" / "build" / "run"
    run.mkdir(parents=True)
    vvp = run / "egal_cosim.vvp"
    vvp.write_text("")
    assert ld.wrapper_arg(vvp, run) == "egal_cosim.vvp"
    (run / "sub").mkdir()
    assert ld.wrapper_arg(run / "sub" / "egal_cosim.vvp", run) == "sub/egal_cosim.vvp"


def test_wrapper_arg_refuses_outside_capitals_and_missing(tmp_path):
    run = tmp_path / "run"
    (run / "Sub").mkdir(parents=True)
    with pytest.raises(ValueError, match="capitals"):
        ld.wrapper_arg(run / "Sub" / "egal_cosim.vvp", run)
    with pytest.raises(ValueError, match="not inside"):
        ld.wrapper_arg(tmp_path / "egal_cosim.vvp", run)
    with pytest.raises(ValueError):
        ld.wrapper_arg(None, run)
    with pytest.raises(ValueError):
        ld.wrapper_arg(run / "egal_cosim.vvp", "")


def test_cosim_sim_args_refuses_an_absolute_path_with_capitals():
    with pytest.raises(ValueError, match="capitals"):
        ld.cosim_sim_args("/home/User/egal/egal_cosim.vvp", ["mode_preset"])
    assert ld.cosim_sim_args("egal_cosim.vvp", ["mode_preset", "preset_band=5"]) == \
        '"egal_cosim.vvp" "+mode_preset" "+preset_band=5"'
    with pytest.raises(ValueError, match="whole number"):
        ld.cosim_sim_args("egal_cosim.vvp", ["preset_band=five"])


def _short_cosim_deck(sim_args, n_cycles):
    """A short deck of the wrapper in d_cosim, in the closed-loop deck's own form (loopdeck.WRAPPER's
    vectors, its adc and dac bridges, the model line with cosim_sim_args): clk_ref from a pulse through
    100 ohm, the other inputs low, every output loaded with 2 fF."""
    w = ld.WRAPPER
    ins = [p.name for p in w.inputs]
    outs = [p.name for p in w.outputs]
    t = design.T_REF
    lines = ["* egal_cosim in d_cosim from a folder whose name holds capitals",
             ".param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1 avt_mv_um=1.2",
             ".options method=trap",
             f"Vclk clks 0 pulse(0 0.7 {t / 4:.6e} 25e-12 25e-12 {t / 2 - 25e-12:.6e} {t:.6e})",
             "Rclk clks clk_ref 100", "Cclk clk_ref 0 2f"]
    lines += [f"V{n} {n} 0 0" for n in ins if n != "clk_ref"]
    lines += [f"aadc [{' '.join(ins)}] [{' '.join('d_' + n for n in ins)}] a2d",
              ".model a2d adc_bridge in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12",
              f"acosim [{' '.join('d_' + n for n in ins)}] [{' '.join('q_' + n for n in outs)}] null logic",
              f'.model logic d_cosim simulation="ivlng" delay=4e-10 sim_args=[{sim_args}]',
              f"adac [{' '.join('q_' + n for n in outs)}] [{' '.join('o_' + n for n in outs)}] d2a",
              ".model d2a dac_bridge out_low=0 out_high=0.7 out_undef=0.35 input_load=1e-15 "
              "t_rise=20e-12 t_fall=20e-12"]
    lines += [f"Cl_{n} o_{n} 0 2f" for n in outs]
    lines += [".control", f"tran 10p {n_cycles * t:.6e}",
              f"print v(o_{outs[-1]})[length(v(o_{outs[-1]}))-1]", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_short_cosim_deck_runs_from_a_folder_with_capitals(tmp_path):
    """The wrapper, compiled into a run folder under a folder whose name holds capitals, is found by
    d_cosim when the deck names it as bench loop does (wrapper_arg): the log shows the logic running."""
    import shutil
    import subprocess
    for tool in ("ngspice", "iverilog"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    root = Path(__file__).resolve().parents[1]
    run = tmp_path / "My_EGAL_Checkout" / "build" / "loop"
    run.mkdir(parents=True)
    assert str(run) != str(run).lower()
    vvp = run / "egal_cosim.vvp"
    sources = [str(root / "benches/egal_cosim.sv")] + sorted(str(p) for p in (root / "rtl").glob("*.sv"))
    c = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + sources, capture_output=True, text=True,
                       timeout=300)
    assert c.returncode == 0, c.stdout + c.stderr
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    args = ld.cosim_sim_args(ld.wrapper_arg(vvp, run), ["mode_preset", "preset_band=5", "preset_dac=100"])
    (run / "cosim.cir").write_text(_short_cosim_deck(args, 8))
    r = subprocess.run(["ngspice", "-b", "cosim.cir"], capture_output=True, text=True, timeout=600, cwd=run)
    log = r.stdout + r.stderr
    assert r.returncode == 0, log[-3000:]
    ld.check_cosim_log(log)
    assert "preset_band=5 preset_dac=100" in log, "the plusargs did not reach the wrapper"
    # the same deck naming the wrapper by its absolute path is refused before ngspice is started
    with pytest.raises(ValueError, match="capitals"):
        ld.cosim_sim_args(str(vvp), ["mode_preset"])


def test_closed_loop_deck_with_the_split_supply(tmp_path):
    """With split_parent the deck defines egal_analog's split-supply copy, instantiates it and saves every
    block's supply current (egal.power)."""
    root = Path(__file__).resolve().parents[1]
    files = {}
    for name in ("header.spice", "cells.spice"):
        files[name] = tmp_path / name
        files[name].write_text("* stand-in\n")
    parent = root / "blocks" / "egal_analog.sp"
    text = ld.closed_loop_deck(
        title="t", header=files["header.spice"], netlist=files["cells.spice"], parents=[parent],
        vvp="egal_cosim.vvp", plusargs=[], vdd=0.7, ref_delay_s=1e-9, tstop_s=100e-9, tstep_s=4e-12,
        record="run.txt", pg_v=0.41, split_parent=parent)
    lines = text.splitlines()
    assert any(ln.startswith(".subckt egal_analog_pw ") for ln in lines)
    xana = next(ln for ln in lines if ln.startswith("xana "))
    assert xana.endswith(" vdda 0 egal_analog_pw")
    save = next(ln for ln in lines if ln.startswith(".save "))
    vecs = ld.supply_vectors(parent)
    assert {"i(v.xana.vp_xidac)", "i(v.xana.vp_xtrim)", "i(v.xana.vp_xdet)"} <= set(vecs)
    assert all(v in save.split() for v in vecs)
    assert "i(vdda)" in save.split()


# ---------------------------------------------------------------- the tied outputs

TIED = {"band1": 0, "band0": 0, "trim5": 1, "trim4": 0, "trim3": 0, "trim2": 0, "trim1": 0, "trim0": 0}


def test_closed_loop_deck_puts_a_tie_cell_on_each_tied_output_and_observes_the_logics_bit(tmp_path):
    files = {}
    for name in ("header.spice", "cells.spice"):
        files[name] = tmp_path / name
        files[name].write_text("* stand-in\n")
    kw = dict(title="t", header=files["header.spice"], netlist=files["cells.spice"], parents=[], vvp="x",
              plusargs=[], vdd=0.7, ref_delay_s=1e-9, tstop_s=100e-9, tstep_s=4e-12, record="r.txt", pg_v=0.41)
    lines = ld.closed_loop_deck(tied=TIED, **kw).splitlines()
    n_analog = sum(p.to_analog for p in ld.WRAPPER.outputs)
    # the tied ports from a kit tie cell at the tied level, on the interface's supply; no BUFx2 and no
    # local wire on the logic's side of them
    assert "xt_trim5 0 vddl trim5 TIEHIx1_ASAP7_75t_R" in lines
    assert "xt_trim0 0 vddl trim0 TIELOx1_ASAP7_75t_R" in lines
    assert "xt_band1 0 vddl band1 TIELOx1_ASAP7_75t_R" in lines
    assert sum(ln.startswith("xt_") for ln in lines) == len(TIED)
    # each tied port starts at its level (uic would start it at 0 V, the tie cell then charging it)
    assert (".ic v(trim5)=0.7000 v(trim4)=0.0000 v(trim3)=0.0000 v(trim2)=0.0000 v(trim1)=0.0000 "
            "v(trim0)=0.0000 v(band1)=0.0000 v(band0)=0.0000") in lines
    assert not any(ln.startswith(("xo_trim", "xo_band1 ", "xo_band0 ", "Cw_l_trim", "Cw_l_band1 ")) for ln in lines)
    assert "xo_band3 0 vddl l_band3 band3 BUFx2_ASAP7_75t_R" in lines
    assert "xo_dac0 0 vddl l_dac0 dac0 BUFx2_ASAP7_75t_R" in lines
    assert sum(ln.startswith("xo_") and ln.endswith("BUFx2_ASAP7_75t_R") for ln in lines) == n_analog - len(TIED)
    # the logic's tied bits leave the bridge on o_NAME and are saved for the check
    adac = next(ln for ln in lines if ln.startswith("adac "))
    assert "o_trim5" in adac and "l_trim5" not in adac and "o_band1" in adac and "l_band3" in adac
    # (in the wrapper's order: trim, then band)
    save = next(ln for ln in lines if ln.startswith(".save "))
    assert save.endswith("i(vdda) v(o_trim5) v(o_trim4) v(o_trim3) v(o_trim2) v(o_trim1) v(o_trim0) v(o_band1) v(o_band0)")
    assert ld.record_vectors(tied=TIED)[-9:] == ["i(vdda)"] + [f"v(o_trim{k})" for k in range(5, -1, -1)] + [
        "v(o_band1)", "v(o_band0)"]
    # the port keeps egal_analog's pins: the same xana line as without ties
    untied = ld.closed_loop_deck(**kw).splitlines()
    assert next(ln for ln in lines if ln.startswith("xana ")) == next(ln for ln in untied if ln.startswith("xana "))
    assert not any(ln.startswith("xt_") for ln in untied)
    assert not any(ln.startswith(".ic v(trim") for ln in untied)
    for bad in ({"lock": 1}, {"dac3": 0}, {"trim5": 2}, {"trim5": True}, {"band9": 1}, ["trim5"]):
        with pytest.raises(ValueError):
            ld.closed_loop_deck(tied=bad, **kw)


def _tied_record(n_cycles=12, moves=None, t_show=0.41e-9):
    """Reference edges at (k + 1) T (from 3.2 ns); every tied bit of TIED low until t_show (the bridge holds
    each bit low until the logic's first output), its level after; moves: (name, t0, t1) where that bit
    shows the other level."""
    t = np.arange(0, (n_cycles + 1.5) * T, 4 * PS)
    ref = (np.arange(n_cycles) + 1) * T
    data = {"time": t, "v(clk_ref)": square(t, ref, T / 2)}
    for n, v in TIED.items():
        x = np.where(t >= t_show, v, 0) * VDD
        if moves and moves[0] == n:
            x = np.where((t >= moves[1]) & (t < moves[2]), (1 - v) * VDD, x)
        data[f"v(o_{n})"] = x
    return data


def test_check_tied_reads_every_cycle_and_passes_a_logic_that_holds_its_levels():
    data = _tied_record()
    levels = ld.check_tied(data, VDD, TIED, 0.425e-9)
    assert sorted(levels) == sorted(TIED)
    # one read a reference cycle after t_from: the 12 edges
    assert all(levels[n].size == 12 and np.all(levels[n] == v) for n, v in TIED.items())
    # before the logic's first output the bridge holds the bits low: not a move
    assert ld.check_tied(data, VDD, {"trim5": 1}, 0.425e-9)["trim5"].size == 12


def test_check_tied_fails_when_the_logic_moves_a_tied_output():
    # trim5 (tied high) low for one cycle from 20 ns: the run fails, naming the bit and the time
    data = _tied_record(moves=("trim5", 20e-9, 20e-9 + T))
    with pytest.raises(RuntimeError, match=r"trim5 away from 1: 0\.000 V at 20\.00"):
        ld.check_tied(data, VDD, TIED, 0.425e-9)
    # a tied-low bit that rises for 20 ps only, between two reads: caught at the saved points
    data = _tied_record(moves=("band0", 30.0e-9, 30.02e-9))
    with pytest.raises(RuntimeError, match="band0 away from 0"):
        ld.check_tied(data, VDD, TIED, 0.425e-9)
    # checked from t_from on: a check that starts before the logic's first output reaches the pin fails
    with pytest.raises(RuntimeError, match="trim5"):
        ld.check_tied(_tied_record(), VDD, TIED, 0.1e-9)


def test_check_tied_refuses_missing_or_garbled_input():
    data = _tied_record()
    for drop in ("v(o_trim0)", "v(clk_ref)", "time"):
        bad = {k: v for k, v in data.items() if k != drop}
        with pytest.raises(ValueError):
            ld.check_tied(bad, VDD, TIED, 0.425e-9)
    bad = dict(data)
    bad["v(o_band1)"] = np.where(data["time"] > 10e-9, np.nan, data["v(o_band1)"])
    with pytest.raises(ValueError):
        ld.check_tied(bad, VDD, TIED, 0.425e-9)
    with pytest.raises(ValueError):                  # a record that ends before t_from
        ld.check_tied(data, VDD, TIED, 1e-6)
    for tied in ({}, None, {"lock": 1}):
        with pytest.raises(ValueError):
            ld.check_tied(data, VDD, tied, 0.425e-9)
    with pytest.raises(ValueError):                  # no reference edges
        ld.check_tied(dict(data, **{"v(clk_ref)": np.zeros_like(data["time"])}), VDD, TIED, 0.425e-9)

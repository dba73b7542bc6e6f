"""Tests of bench model (benches/egal_bench.py): its refusal to run without its inputs or modules, its
model part on made-up block measurements, and its tuning step's choice of band in either order."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from egal import biasstart, dacnoise, design, ringisf, ringnoise
from egal.corner import Corner

ROOT = Path(__file__).resolve().parents[1]


def _bench(env_extra, tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_extra)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "egal_bench.py"), "model"],
                          capture_output=True, text=True, env=env, cwd=tmp_path)


def test_bench_fails_plainly_without_its_inputs(tmp_path):
    done = _bench({}, tmp_path)
    assert done.returncode != 0
    assert done.stdout.strip() == ""                 # no figure
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "egal_bench.py"), "nomode"],
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0 and "unknown mode" in done.stderr


def test_bench_needs_the_tuning_sweep_and_the_cycle_model(monkeypatch):
    sys.path.insert(0, str(ROOT / "benches"))
    import egal_bench
    import egal.tuning
    monkeypatch.delattr(egal.tuning, "sweep", raising=False)
    with pytest.raises(SystemExit) as exc:
        egal_bench.need_modules()
    assert exc.value.code == 1


def test_bench_model_runs_on_fake_block_measurements(monkeypatch, tmp_path):
    """bench model's model part on made-up block results (no ngspice): the typical tuning table of the cycle
    model, a cosine ISF, flat noise currents and a flat idac noise. Checks that every row's figure comes
    out, that the budget adds up in power, and that the phase-noise table is written."""
    sys.path.insert(0, str(ROOT / "benches"))
    import egal_bench
    from egal import cycle, ctrl
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_WIRE_SCALE", "1.0")
    # the handover sweep is the cycle model's own (tested there); a fixed answer keeps this test short
    monkeypatch.setattr(cycle, "sweep", lambda plant, **kw: (3, 4, [(20e-12, 0, 0.0, "made up")]))
    tu = cycle.corner_tuning("typical")
    band, code5 = cycle.preset_for(tu)
    m = 12
    x = np.arange(m) / m
    isf = ringisf.IsfResult(phase=(np.arange(24) + 0.5) / 24, h_per_c=1e14 * (np.cos(2 * np.pi * (np.arange(24) + 0.5) / 24) + 0.5),
                            q_kick=1e-16, period_s=200e-12, bias_phase=x, nodes={}, itune_v=0.39)
    rn = ringnoise.RingNoise(bias_phase=x, s_white=np.full(m, 2e-23), flicker_k=np.full((2, m), 1e-17),
                             flicker_kt=np.zeros((2, m)), devices=["a", "b"], f=np.geomspace(1e5, 1e10, 26),
                             total=np.full((m, 26), 2e-23), f_white=1e9, f_flicker=1e6)
    dn = dacnoise.DacNoise(code=int(round(code5)), v_out=0.39, f=np.geomspace(1e5, 1e10, 26), s_i=np.full(26, 1e-23),
                           current_a={int(round(code5)): 172e-6})
    # a made-up bias start-up: 30 us from the supply's rise to within one LSB
    bs = biasstart.BiasStart(code=int(round(code5)), ramp_s=1e-6, t_off_s=7.56e-6, t_bias_s=30e-6, final_a=-666e-6,
                             lsb_a=-0.2e-6, before_off_lsb=140.0, kick_lsb=-0.7, tail_lsb=139.3, tail_tau_s=6.5e-6,
                             pg_pbias_mv=16.4)
    meas = dict(tuning=tu, band=band, code5=code5, kdac=tu.gain(band, code5), isf=isf, ring_noise=rn,
                dac_noise=dn, ki=1.8e13, supply=7.9, bias_start=bs,
                supply_figs=dict(dc_mhz_per_mv=7.5, tau_us=30.4, dac_ua_per_mv=1.7))
    figs, rec, jit = egal_bench.run_model(meas, cycle, ctrl)
    # lock_cold from the supply's rise: the bias start-up and then the lock counted from the end of BIAS, which the
    # cold start reaches 2053 edges after the first edge (egal.cycle's four edges in reset, R1 and R2 before the core's
    # release, BIAS's 2048 edges R3 .. R2050, the last of which leaves it)
    assert rec["lock_release_us"] - rec["lock_after_bias_us"] == pytest.approx(2053 * design.T_REF * 1e6, abs=1e-6)
    assert figs["lock_us"] == pytest.approx(30.0 + rec["lock_after_bias_us"], abs=1e-6)
    assert 0 < rec["lock_after_bias_us"] < 20 and rec["t_bias_us"] == pytest.approx(30.0)
    assert (rec["supply_dc_mhz_per_mv"], rec["supply_tau_us"], rec["supply_dac_ua_per_mv"]) == (7.5, 30.4, 1.7)
    # a supply that could not be measured (measure_blocks leaves None): no supply figure, the other rows keep theirs
    meas_ns = dict(meas, supply=None, supply_figs=None)
    figs_ns, rec_ns, _ = egal_bench.run_model(meas_ns, cycle, ctrl)
    assert "supply_mhz_per_mv" not in figs_ns and "supply_tau_us" not in rec_ns
    assert figs_ns["jitter_ps"] == pytest.approx(figs["jitter_ps"])
    for k in ("bw_track_mhz", "peaking_db", "jitter_ps", "jitter_ring_ps", "jitter_dac_ps", "jitter_ref_ps",
              "jitter_limit_cycle_ps", "sigma_ps", "supply_mhz_per_mv"):
        assert math.isfinite(figs[k]), k
    assert figs["sweep_locked"] == 3 and figs["sweep_cases"] == 4
    parts = sum(figs[f"jitter_{k}_ps"] ** 2 for k in ("ring", "dac", "ref", "limit_cycle"))
    assert figs["jitter_ps"] ** 2 == pytest.approx(parts, rel=1e-4)
    assert 0 < figs["bw_track_mhz"] < 156.25
    text = (tmp_path / "phase_noise.csv").read_text().splitlines()
    assert text[0].startswith("# bench model, corner typical")
    assert text[1] == "f_hz,ring_dbc,dac_dbc,ref_dbc,limit_cycle_dbc,total_dbc"
    assert len(text) > 100
    # a start-up that could not be measured: no lock_cold figure (the row then fails), every other row keeps its own
    figs_nb, rec_nb, _ = egal_bench.run_model({**meas, "bias_start": None}, cycle, ctrl)
    assert "lock_us" not in figs_nb and "t_bias_us" not in rec_nb
    assert figs_nb["jitter_ps"] == pytest.approx(figs["jitter_ps"]) and figs_nb["bw_track_mhz"] == figs["bw_track_mhz"]
    # more ring noise means more jitter from the ring
    rn2 = ringnoise.RingNoise(**{**rn.__dict__, "s_white": 4 * rn.s_white})
    figs2, _, _ = egal_bench.run_model({**meas, "ring_noise": rn2}, cycle, ctrl)
    assert figs2["jitter_ring_ps"] > figs["jitter_ring_ps"]


class _FakeTuningModule:
    """Stands in for egal.tuning in bench model's tuning step: answers each point from a function."""

    def __init__(self, f_of):
        from egal import tuning as real
        self.Tuning = real.Tuning
        self.Point = real.Point
        self.f_of = f_of
        self.calls = []

    def sweep(self, points, folder, header, netlist, vdd, *, name="tuning", with_divider=False, n_periods=5,
              steps_per_period=None, code_units=None):
        self.calls.append((name, list(points)))
        # the 5 GHz band's codes at the model's own numerics, the bands at bench dco's and one period
        # (benches/egal_bench.py MODEL_SWEEP, BAND_SWEEP)
        if name == "tuning_bands":
            assert (n_periods, steps_per_period, code_units) == (1, None, None), (name, n_periods)
        else:
            assert (n_periods, steps_per_period, code_units) == (5, 64, 305), (name, n_periods)
        return [self.Point(b, c, self.f_of(b, c), 0.4, self.f_of(b, c) == 0.0) for b, c in points]


def _corner(tmp_path):
    h = tmp_path / "h.sp"
    h.write_text("* header\n")
    return Corner(tmp_path, h, h, 0.7)


@pytest.mark.parametrize("near", [3, 4])
def test_bench_tuning_picks_the_band_nearest_5ghz_either_order(tmp_path, near):
    sys.path.insert(0, str(ROOT / "benches"))
    import egal_bench
    # band `near` runs 4.99 GHz at code 512, its neighbour (the other of 3 and 4) 5.02 GHz; both near
    other = 7 - near

    def f_of(b, c):
        base = {near: 4.99e9, other: 5.02e9}.get(b, 5.0e9 * (1.2 if b < 3 else 0.8) ** abs(b - 3.5))
        return base * (1 + 0.0002 * (c - 512))
    fake = _FakeTuningModule(f_of)
    tu, band, code5, kdac, fc = egal_bench.measure_tuning(_corner(tmp_path), fake)
    assert band == near
    # 5.0 GHz lies 10.02 codes above 512 in band `near` (0.02 % of 4.99 GHz a code: 0.998 MHz)
    assert code5 == pytest.approx(512 + 0.01e9 / (4.99e9 * 0.0002), rel=1e-6)
    assert kdac == pytest.approx(4.99e9 * 0.0002, rel=1e-9)
    # five codes across the band, then two 16 apart around the 5.0 GHz code (522)
    assert [c for c, _ in fc] == [0, 255, 512, 514, 530, 767, 1023]
    # the other bands take the measured band's relative tuning
    assert tu.freq(other, 767) == pytest.approx(f_of(other, 512) * f_of(near, 767) / f_of(near, 512), rel=1e-9)


def test_bench_tuning_refuses_a_stalled_or_unreachable_band(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import egal_bench
    with pytest.raises(RuntimeError):
        egal_bench.measure_tuning(_corner(tmp_path), _FakeTuningModule(lambda b, c: 0.0 if b == 7 else 4e9 + b * 1e8))
    with pytest.raises(RuntimeError):        # every band far below 5 GHz: 5 GHz outside the measured codes
        egal_bench.measure_tuning(_corner(tmp_path), _FakeTuningModule(lambda b, c: 3e9 * (1 + 0.0002 * (c - 512))))
    with pytest.raises(RuntimeError):        # frequency falling with the code
        egal_bench.measure_tuning(_corner(tmp_path), _FakeTuningModule(lambda b, c: 5e9 * (1 - 0.0002 * (c - 512))))

"""Tests of egal/cycle.py, the phase-domain cycle model, against closed forms.

The tunings here are a linear stand-in written out (f = (8 GHz + 2 MHz * code) / (1 + 0.1 * band) over the
10-bit codes 0..1023) whose numbers give the closed forms, and egal.cycle.corner_tuning, the measured tables of
bench dco (tests/cases/tuning_<corner>_<temp>c.csv).
"""
import numpy as np
import pytest

from egal import ctrl, cycle, design
from egal.tuning import Tuning

T, N = design.T_REF, design.N_DIV


TOP = (1 << design.DAC_BITS) - 1


def linear_tuning(f0=8e9, df=2e6, a=0.1):
    pts = [(b, c, (f0 + df * c) / (1 + a * b)) for b in range(16) for c in (0, TOP)]
    return Tuning(pts)


LIN = linear_tuning()
OPEN = {"CTRL": 0b11110, "GAIN0": 0, "GAIN1": 0, "GAIN2": 0, "GAIN3": 0}   # gear 3 forced, no gains, no trim


def test_frequency_offset_is_a_phase_ramp():
    """Loop open (no gains): at a constant code the error grows by N/f - T a cycle, exactly."""
    p = cycle.Plant(LIN)
    band, code = 8, 488
    tr = cycle.run(p, n_cycles=60, seed=1, mode="preset", preset_band=band, preset_code=code, step_s=-200e-12,
                   regs=OPEN)
    s = tr.start_index
    f = LIN.freq(band, code)
    slope = np.diff(tr.err_s[s + 2:s + 40])
    assert np.allclose(slope, N / f - T, rtol=1e-6, atol=1e-16)
    # the sign: a slow oscillator (f below 5 GHz) makes the feedback lag more and more
    assert f < design.F_TARGET and slope.mean() > 0
    # the other side
    tr2 = cycle.run(p, n_cycles=60, seed=1, mode="preset", preset_band=band, preset_code=512, step_s=200e-12,
                    regs=OPEN)
    assert np.allclose(np.diff(tr2.err_s[tr2.start_index + 2:tr2.start_index + 40]), N / LIN.freq(band, 512) - T,
                       rtol=1e-6, atol=1e-16)


def test_fb_count_against_a_known_frequency():
    """Every band too slow: the logic holds band 0 at its top code in FAIL; the fb edges counted over 1000
    reference cycles are f / N * 1000 T within one."""
    p = cycle.Plant(LIN, freq_scale=0.45)
    tr = cycle.run(p, n_cycles=3400 + ctrl.bias_cycles(ctrl.DEFAULTS["BIAS"]), seed=1, mode="cold")
    assert tr.cal_fail[-1] == 1 and tr.state[-1] == ctrl.S_FAIL
    b, c = int(tr.band[-1]), int(tr.code[-1])
    assert (b, c) == (0, TOP)
    got = tr.n_fb[-1] - tr.n_fb[-1001]
    want = 0.45 * LIN.freq(b, c) / N * 1000 * T
    assert abs(got - want) <= 1.0


def test_band_search_finds_band_and_code():
    """f = (8 GHz + 2 MHz c) / (1 + 0.1 b): at the mid code 512 the slowest band fast enough for 5 GHz is band 8
    (9.024 / 1.8 = 5.013 GHz; band 9 gives 4.75); in band 8, 5 GHz is code 500.0. The coarse code search (four steps
    of 64 cycles, rtl/band_search.sv) ends at its coarse result plus 62 (the low bits 111110b): 5 GHz lies above the
    result less 62 and below the result plus 2 + e, e = 1 / (64 * 2.2e-4) = 71 codes the 64-cycle count's
    resolution (1.11 MHz a code at 5 GHz). The search leaves CAL 424 edges after it starts (no rail count)."""
    p = cycle.Plant(LIN)
    tr = cycle.run(p, n_cycles=3400, seed=1, mode="cold")
    k = np.nonzero(tr.state == ctrl.S_ACQ)[0][0]
    k0 = np.nonzero(tr.state == ctrl.S_CAL)[0][0]
    assert tr.band[k] == 8 and k - k0 == 424 + 1
    assert tr.code[k] & 63 == 62 and tr.code[k] - 62 < 500.0 < tr.code[k] + 2 + 1 / (64 * 2.2e-4), tr.code[k]


def test_open_loop_dither_mean_equals_the_integrator():
    """Tracking gear forced, kp = 0, ki = 5/16 code, decisions alternating, fb at the reference's rate (no slip,
    so the lock detector keeps the sequencer in the tracking states): the integrator alternates between c + 5/16
    and c; the mean code over 256 edges equals the integrator's mean within 1/256 code."""
    c = ctrl.Ctrl()
    c.edge(rst_n=0)
    n = 0                                       # fb locked at the reference's rate: one fb edge an edge
    c.edge(n_fb=n)
    n += 1
    c.edge(n_fb=n)
    for a, d in ((0x01, ctrl.preset_word(4, 100)), (0x06, ctrl.gain_field(15, 1) << 7),
                 (0x00, 0b11111 | ctrl.CTRL_START)):
        n += 1
        c.edge(n_fb=n, we=1, addr=a, wdata=d)
    n += 1
    c.edge(n_fb=n)
    assert c.state == ctrl.S_TRACK or c.state == ctrl.S_ACQ
    codes, integ = [], []
    for k in range(256):
        n += 1
        c.edge(n_fb=n, early=k % 2 == 0)
        codes.append(c.dac)
        integ.append(c.integ / 65536)
    assert abs(np.mean(codes) - np.mean(integ)) <= 1 / 256
    assert abs(np.mean(integ) - (100 + 5 / 32)) < 1e-9
    assert len(set(codes)) == 2                                  # it dithers


def test_limit_cycle_period_and_amplitude():
    """Noiseless, the code exactly at 5 GHz, proportional only (kp = 2 codes in a forced gear), one cycle of
    detector latency, the DAC taking effect at the edge: e[k+1] = e[k] - x s[k-1] with x the phase a cycle of
    kp codes. The limit cycle has period 2 (2 L + 1) = 6 and peak-to-peak (2 L + 1) x = 3 x."""
    c0 = 500                                         # band 8: f(500) = 9.0 / 1.8 GHz = 5 GHz exactly
    assert LIN.freq(8, c0) == pytest.approx(design.F_TARGET, rel=1e-12)
    p = cycle.Plant(LIN, dac_settle=0.0)
    regs = {"CTRL": 0b00110, "GAIN0": ctrl.gain_field(20)}      # gear 0 forced: kp 8 codes, ki 0
    tr = cycle.run(p, n_cycles=300, seed=1, mode="preset", preset_band=8, preset_code=c0, step_s=30e-12, regs=regs)
    e = tr.err_s[-120:]
    x = N / LIN.freq(8, c0 - 8) - T                  # phase a cycle with the code 8 below (the larger side)
    x2 = T - N / LIN.freq(8, c0 + 8)
    assert np.ptp(e) == pytest.approx(1.5 * (x + x2), rel=0.02)
    s = np.sign(e)
    changes = np.nonzero(np.diff(s) != 0)[0]
    period = 2 * np.mean(np.diff(changes))
    assert period == pytest.approx(6.0, abs=0.05)


def test_corner_tuning_figures():
    """The measured tables: every band at codes 0, 512 and 1023; at 5 GHz in the band preset_for picks, the step
    a code (the chord between the measured codes around it) is 0.68 MHz (slow, 105 C, code 808) to 0.93 MHz
    (fast, 0 C, code 510) in these tables, so within 0.6 .. 1.1 MHz (the 8-bit DAC's 6.8 .. 7.5 MHz fails);
    the table's points come back exactly (typical, 0 C: band 0 at code 1023 ran 7.845125 GHz)."""
    for corner in ("typical", "slow", "fast"):
        tu = cycle.corner_tuning(corner)
        assert all(tu.codes(b) == [0, 512, TOP] for b in tu.bands())
        b, c5 = cycle.preset_for(tu)
        assert 0.6e6 < tu.gain(b, c5) < 1.1e6
    assert cycle.corner_tuning("typical", 0).freq(0, TOP) == pytest.approx(7.845125e9, rel=1e-9)
    assert cycle.corner_tuning("slow").freq(0, 0) == cycle.corner_tuning("slow", 105).freq(0, 0)
    with pytest.raises(ValueError):
        cycle.corner_tuning("nokit")
    with pytest.raises(ValueError):
        cycle.corner_tuning("typical", 25)          # no table at 25 C


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        cycle.Plant(None)
    with pytest.raises(ValueError):
        cycle.Plant(LIN, latency=0)
    with pytest.raises(ValueError):
        cycle.Plant(LIN, osc_jitter_s=-1e-12)
    p = cycle.Plant(LIN)
    with pytest.raises(ValueError):
        cycle.run(p, n_cycles=10, seed=None)
    with pytest.raises(ValueError):
        cycle.run(p, n_cycles=10, seed=1, mode="warm")
    with pytest.raises(ValueError):
        cycle.run(p, n_cycles=10, seed=1, mode="preset")
    with pytest.raises(ValueError):
        cycle.run(p, n_cycles=10, seed=1, events=(("stop", 3, 4),))
    with pytest.raises(ValueError):
        cycle.run(p, n_cycles=10, seed=1, regs={"GAIN7": 0})


def test_settle_cycles_closed_form():
    e = np.r_[np.linspace(150, 0, 11), np.zeros(80)] * 1e-12       # 45 ps at index 7, 30 ps (20%) at 8
    assert cycle.settle_cycles(e, 0, 150e-12) == 8
    assert cycle.settle_cycles(e, 0, 0.0) == -1
    assert cycle.settle_cycles(e[:50], 0, 150e-12) == -1              # too short for the final mean


def test_sweep_counts_and_lists():
    """Two noiseless cases at the 5 GHz code lock; a hold limit of 0 ps turns both into listed misses."""
    p = cycle.Plant(cycle.corner_tuning("typical"))
    settles = []
    locked, ran, misses = cycle.sweep(p, steps_s=(100e-12,), code_offsets=(0,), fractions=(0.0,), n_cycles=200,
                                      settles=settles)
    assert (locked, ran, misses) == (2, 2, []) and len(settles) == 2
    locked, ran, misses = cycle.sweep(p, steps_s=(100e-12,), code_offsets=(0,), fractions=(0.0,), n_cycles=200,
                                      pp_max_s=0.0)
    assert (locked, ran) == (0, 2) and len(misses) == 2
    assert {m[0] for m in misses} == {100e-12, -100e-12} and all("held" in m[3] for m in misses)


def test_dac_bit_delays_against_the_closed_form():
    """With dac_bit_delays the ring runs, between two edges, at the code of the bits changed so far: from
    511 to 512 (nine legs off, the top one on) with the top leg on after 0.1 ns and the others off after
    0.4 ns, it runs at 511 for 0.1 ns, at 1023 (both) for 0.3 ns and at 512 after: the phase over the
    period is the sum of the three pieces. Equal delays give dac_settle's single switch."""
    d = tuple([(0.2e-9, 0.4e-9)] * 9 + [(0.1e-9, 0.3e-9)])
    p = cycle.Plant(LIN, dac_bit_delays=d)
    assert p.code_changes(511, 512) == [(0.1e-9, 1023), (0.4e-9, 512)]
    assert p.code_changes(512, 511) == [(0.2e-9, 1023), (0.3e-9, 511)]
    assert p.code_changes(5, 5) == []
    loop = cycle.Loop(p, n_cycles=3, seed=1, phi0=0.0)
    loop.advance(0)
    loop.settle(8, 511, 8)
    loop.advance(1)                                  # a whole period at 511 (the change came at edge 0)
    phi1 = loop.phi
    loop.settle(8, 512, 8)
    loop.advance(2)
    r = lambda c: LIN.freq(8, c) / N
    want = r(511) * 0.1e-9 + r(1023) * 0.3e-9 + r(512) * (T - 0.4e-9)
    assert loop.phi - phi1 == pytest.approx(want, rel=1e-12)
    # a plant with every delay at 0.3 ns and one with dac_settle = 0.3 ns run the same, from 160 ps and from 150 ps
    # (below)
    kw = dict(n_cycles=120, seed=1, mode="preset", preset_band=8, preset_code=470, step_s=160e-12)
    a = cycle.run(cycle.Plant(LIN, dac_settle=0.3e-9), **kw)
    b = cycle.run(cycle.Plant(LIN, dac_bit_delays=((0.3e-9, 0.3e-9),) * design.DAC_BITS), **kw)
    assert np.array_equal(a.code, b.code)
    assert np.allclose(a.err_s, b.err_s, rtol=0, atol=1e-18)
    # the case from 150 ps: with gear 0's mean from a table of round(2^12 / N) and the transfer at the shifts of
    # gears 1 and 2, the phase error came within 1e-21 s of the detector's threshold at cycle 67 and the two parted
    # there on their last bits; with the logic as it is the run meets no such tie, and the two agree all through
    kw["step_s"] = 150e-12
    a = cycle.run(cycle.Plant(LIN, dac_settle=0.3e-9), **kw)
    b = cycle.run(cycle.Plant(LIN, dac_bit_delays=((0.3e-9, 0.3e-9),) * design.DAC_BITS), **kw)
    assert np.array_equal(a.code, b.code) and np.array_equal(a.early, b.early)
    assert np.allclose(a.err_s, b.err_s, rtol=0, atol=1e-18)
    with pytest.raises(ValueError):
        cycle.Plant(LIN, dac_bit_delays=((0.1e-9, 0.2e-9),) * 3)              # not one pair a bit
    with pytest.raises(ValueError):
        cycle.Plant(LIN, dac_bit_delays=((0.1e-9, 4e-9),) * design.DAC_BITS)  # past a reference period


def test_the_plant_counts_the_logics_output_delay():
    """By default the new code takes effect the logic's output delay (design.LOGIC_OUT_DELAY_S) and 0.3 ns
    (the DAC and the ring) after the edge: over one period after a change from 470 to 480 the ring runs
    0.7 ns at 470 and the rest at 480."""
    p = cycle.Plant(LIN)
    assert design.LOGIC_OUT_DELAY_S == pytest.approx(400e-12)
    assert p.dac_settle == pytest.approx(design.LOGIC_OUT_DELAY_S + cycle.DAC_FOLLOW_S) == pytest.approx(0.7e-9)
    loop = cycle.Loop(p, n_cycles=3, seed=1, phi0=0.0)
    loop.advance(0)
    loop.settle(8, 470, 8)
    loop.advance(1)
    phi1 = loop.phi
    loop.settle(8, 480, 8)
    loop.advance(2)
    r = lambda c: LIN.freq(8, c) / N                # noqa: E731
    assert loop.phi - phi1 == pytest.approx(r(470) * 0.7e-9 + r(480) * (T - 0.7e-9), rel=1e-12)
    # the same run with the DAC taking effect at the edge differs
    kw = dict(n_cycles=120, seed=1, mode="preset", preset_band=8, preset_code=470, step_s=150e-12)
    a = cycle.run(p, **kw)
    b = cycle.run(cycle.Plant(LIN, dac_settle=0.7e-9), **kw)
    c = cycle.run(cycle.Plant(LIN, dac_settle=0.0), **kw)
    assert np.allclose(a.err_s, b.err_s, rtol=0, atol=1e-18)
    assert not np.allclose(a.err_s, c.err_s, rtol=0, atol=1e-15)


# ------------------------------------------------------------------------------------ the fb count and the drift
@pytest.mark.parametrize("step_s, before_rise", [(-0.8e-9, 1), (0.8e-9, 0)])
def test_fb_count_up_to_the_falling_edge(step_s, before_rise):
    """n_fb at an edge counts the fb edges since the release (at the falling edge before R1) up to the falling edge
    before it, midway between two reference edges: at exactly 5 GHz with the loop open and fb 0.8 ns before each
    reference edge (after the falling edge) the count up to the rising edge is one more; 0.8 ns after, the same."""
    p = cycle.Plant(LIN)                              # band 8, code 500: exactly 5 GHz
    tr = cycle.run(p, n_cycles=80, seed=1, mode="preset", preset_band=8, preset_code=500, step_s=step_s, regs=OPEN)
    s = tr.start_index
    assert np.allclose(tr.err_s[s:], step_s, atol=1e-15)
    fb, t = tr.fb_edges_s, tr.t_s
    t_rel = t[4] - T / 2                              # rst_edges = 4: R1 is edge 4
    for j in range(s, t.size):
        at_fall = int(np.sum((fb >= t_rel) & (fb < t[j] - T / 2)))
        at_rise = int(np.sum((fb >= t_rel) & (fb < t[j])))
        assert tr.n_fb[j] == at_fall and at_rise - at_fall == before_rise, (j, tr.n_fb[j], at_fall, at_rise)
    assert np.all(np.diff(tr.n_fb[s:]) == 1) and np.all(tr.lol == 0)


def test_drift_is_a_frequency_ramp():
    """The loop open at exactly 5 GHz, the ring drifting at D = +1 MHz/us from edge 40: the error's step a cycle is 0
    before and N / f(t) - T after, f(t) = 5 GHz + D (t - t0) at the interval's middle, so its second difference is
    -N D T / f^2 = -2.05 fs a cycle squared (the ring speeds up: the feedback leads more and more); -D turns it
    round; no drift, none."""
    t0 = 40 * T
    for d_rate, sign in ((1e12, -1), (-1e12, 1), (0.0, 0)):
        p = cycle.Plant(LIN, drift_hz_per_s=d_rate, drift_start_s=t0)
        tr = cycle.run(p, n_cycles=140, seed=1, mode="preset", preset_band=8, preset_code=500, step_s=0.0, regs=OPEN)
        k = np.arange(tr.t_s.size)
        slope = np.diff(tr.err_s)
        assert np.allclose(slope[(k[1:] > tr.start_index) & (k[1:] <= 40)], 0, atol=1e-16)
        after = (k[1:] > 41)
        f_mid = design.F_TARGET + d_rate * ((tr.t_s[:-1] + tr.t_s[1:]) / 2 - t0)
        assert np.allclose(slope[after], N / f_mid[after] - T, rtol=1e-3, atol=1e-17)
        curv = np.diff(slope[after])
        assert np.allclose(curv, -N * d_rate * T / design.F_TARGET ** 2, rtol=2e-2, atol=1e-19)
        assert np.sign(curv.mean()) == sign if sign else np.allclose(curv, 0, atol=1e-19)
    assert cycle.Plant(LIN, drift_hz_per_s=2e12, drift_start_s=1e-6).drift_hz(3e-6) == pytest.approx(4e6)
    assert cycle.Plant(LIN, drift_hz_per_s=2e12, drift_start_s=1e-6).drift_hz(0.5e-6) == 0.0


def test_drift_bad_inputs_raise():
    for bad in (dict(drift_hz_per_s=float("nan")), dict(drift_hz_per_s="1e9"), dict(drift_hz_per_s=None),
                dict(drift_start_s=-1e-9), dict(drift_start_s=float("inf")), dict(drift_hz_per_s=True),
                dict(drift_start_s=2e-6, drift_stop_s=1e-6), dict(drift_stop_s=float("nan")), dict(drift_stop_s="1")):
        with pytest.raises(ValueError):
            cycle.Plant(LIN, **bad)


def test_drift_stops_and_holds():
    """A ramp: 0 before drift_start_s, D (t - start) up to drift_stop_s, held at D (stop - start) after it; with no stop
    it goes on. The loop open at 5 GHz with a ramp of +1 MHz/us from edge 40 to edge 100: the error's step a cycle is
    N / (5 GHz + D (t - t0)) - T through the ramp and N / (5 GHz + D (t1 - t0)) - T, constant, after it."""
    q = cycle.Plant(LIN, drift_hz_per_s=5e12, drift_start_s=1e-6, drift_stop_s=3e-6)
    assert (q.drift_hz(0.5e-6), q.drift_hz(2e-6), q.drift_hz(3e-6), q.drift_hz(9e-6)) == pytest.approx(
        (0.0, 5e6, 10e6, 10e6))
    assert cycle.Plant(LIN, drift_hz_per_s=5e12, drift_start_s=1e-6).drift_hz(9e-6) == pytest.approx(40e6)
    t0, t1 = 40 * T, 100 * T
    p = cycle.Plant(LIN, drift_hz_per_s=1e12, drift_start_s=t0, drift_stop_s=t1)
    tr = cycle.run(p, n_cycles=160, seed=1, mode="preset", preset_band=8, preset_code=500, step_s=0.0, regs=OPEN)
    slope = np.diff(tr.err_s)
    k = np.arange(1, tr.t_s.size)
    f_mid = design.F_TARGET + 1e12 * (np.clip((tr.t_s[:-1] + tr.t_s[1:]) / 2, t0, t1) - t0)
    sel = (k > 41) & (k < 99)
    assert np.allclose(slope[sel], N / f_mid[sel] - T, rtol=1e-3, atol=1e-17)
    held = k > 101
    assert np.allclose(slope[held], N / (design.F_TARGET + 1e12 * (t1 - t0)) - T, rtol=1e-6, atol=1e-17)


RAMP = 0.01 * design.F_TARGET / 10e-6        # the ring 1 % in 10 us: 5 MHz/us, some 10 x the tracking gear's slew


def ramp_trace(corner, sign, k0, n=4500, seed=3):
    tu = cycle.corner_tuning(corner)
    b, c5 = cycle.preset_for(tu)
    p = cycle.Plant(tu, osc_jitter_s=0.5e-12, ref_jitter_s=0.285e-12, drift_hz_per_s=sign * RAMP, drift_start_s=k0 * T,
                    drift_stop_s=k0 * T + 10e-6)
    return cycle.run(p, n_cycles=n, seed=seed, mode="preset", preset_band=b, preset_code=int(round(c5)),
                     step_s=100e-12), b


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
@pytest.mark.parametrize("sign", [1, -1])
def test_ring_ramp_slips_no_cycle(corner, sign):
    """The ring 1 % up or down over 10 us from the filter's start (edge 8), presets at the 5 GHz code and +100 ps,
    bench logic's noise: no cycle slips from the filter's start to the end (4500 edges), the phase error stays within
    a quarter period (0.8 ns), no band search starts again (the acquisition's time limit waits while no cycle slips),
    the band stays, and the loop ends locked at the code of 5 GHz with the ramp's 50 MHz (within one code): the code
    moved the sign opposite to the ramp's by 1 % of 5 GHz over the DAC's step a code (some 50 to 60 codes). Before,
    the time limit started the search 2048 edges into the ramp and 13 to 34 cycles slipped (the note on the logic on a
    real die)."""
    tr, b = ramp_trace(corner, sign, 8)
    s = tr.start_index
    assert s == 8
    assert np.all(np.diff(tr.n_fb[s:]) == 1)
    assert np.abs(tr.err_s[s:]).max() < T / 4
    assert not np.any(tr.state[s:] == ctrl.S_CAL) and np.all(tr.band[s:] == b)
    assert np.all(tr.lock[-256:] == 1)
    tu = cycle.corner_tuning(corner)
    want = tu.code_for(b, design.F_TARGET - sign * 0.01 * design.F_TARGET)
    assert abs(tr.code[-256:].mean() - want) < 1.0
    moved = tr.code[-256:].mean() - tr.code[s:s + 64].mean()
    assert -sign * moved > 40


@pytest.mark.parametrize("k0", [130, 1500])
def test_ring_ramp_in_the_tracking_gear_slips_no_cycle(k0):
    """The same ramp (down, typical) from edge 130, where the tracking gear takes over before lock, and from edge
    1500, locked: the tracking gear cannot follow it (10 x its slew), a run beyond run_max returns the filter to gear 2
    (before lock) or is a loss of lock (after it; ACQ in gear 0), and gear 2 follows the ramp: no cycle slips, the
    phase error within a quarter period, no band search, locked at the end."""
    tr, b = ramp_trace("typical", -1, k0, n=k0 + 4500)
    s = tr.start_index
    assert np.any(tr.gear[k0:k0 + 3125] == 3)
    assert np.all(np.diff(tr.n_fb[s:]) == 1) and np.abs(tr.err_s[s:]).max() < T / 4
    assert not np.any(tr.state[s:] == ctrl.S_CAL) and np.all(tr.lock[-256:] == 1)


@pytest.mark.parametrize("frac, lost", [(0.9, False), (1.1, True)])
def test_tracking_gear_drift_limit(frac, lost):
    """The tracking gear follows a ramp of the ring up to its integral slew, ki codes a decision x K_dco at the 5 GHz
    code x f_ref (typical table, 0 C: 7/4096 x 0.934 MHz x 312.5 MHz = 499 MHz/ms), noiseless: at 0.9 of it, both
    signs, lock holds and lol stays 0 for 5000 edges of drift; at 1.1 of it the integrator falls behind, a run of
    equal decisions passes run_max and lol rises (no cycle slip yet: the run test sees it first)."""
    tu = cycle.corner_tuning("typical")
    b, c5 = cycle.preset_for(tu)
    ki = ctrl.tracking_gains()[1]
    slew = ki * tu.gain(b, c5) / T
    assert slew == pytest.approx(499e9, rel=2e-3)
    for sgn in (1, -1):
        p = cycle.Plant(tu, drift_hz_per_s=sgn * frac * slew, drift_start_s=1000 * T)
        tr = cycle.run(p, n_cycles=6000, seed=1, mode="preset", preset_band=b, preset_code=int(round(c5)),
                       step_s=50e-12, regs={"CTRL": ctrl.CTRL_SKIP_TRIM})
        assert tr.lock[1000] == 1
        assert bool(np.any(tr.lol == 1)) == lost, (frac, sgn)
        assert np.all(np.diff(tr.n_fb[1000:]) == 1)
        if not lost:
            assert np.all(tr.lock[1000:] == 1)
            # the code followed the drift: 5000 edges x frac x ki codes, the sign opposite to the drift's
            moved = tr.code[-256:].mean() - tr.code[744:1000].mean()
            assert moved == pytest.approx(-sgn * frac * ki * 5000, abs=0.6)


def test_duty_model_and_its_moves():
    """duty = duty0 - 0.6% * (trim - 32) by default (1.2 ps a code of the 200 ps period; a larger code lowers it);
    with duty_moves the duty at the centre code is each move's duty0 from its edge on, and the logic's duty_hi
    input follows at that edge: 49% (low) to edge 49, 51% (high) from edge 50, 49.8% (low) from edge 80, with the
    trim held at the centre (no trim: OPEN)."""
    p = cycle.Plant(LIN, duty0=0.49, duty_moves=((50, 0.51), (80, 0.498)))
    assert p.trim_step == 0.006 and design.TRIM_BITS == 6
    assert p.duty(32) == 0.49 and p.duty(22) == pytest.approx(0.55) and p.duty(42) == pytest.approx(0.43)
    assert [p.duty0_at(k) for k in (None, 0, 49, 50, 79, 80, 10**6)] == [0.49, 0.49, 0.49, 0.51, 0.51, 0.498, 0.498]
    tr = cycle.run(p, n_cycles=100, seed=1, mode="preset", preset_band=8, preset_code=500, step_s=0.0, regs=OPEN)
    assert np.all(tr.trim == 32)
    hi = tr.inputs[:, 3]
    assert np.all(hi[:50] == 0) and np.all(hi[50:80] == 1) and np.all(hi[80:] == 0)


def test_duty_moves_bad_inputs_raise():
    for bad in (((50, 0.5), (40, 0.5)), ((50, 0.5), (50, 0.6)), ((-1, 0.5),), ((5.0, 0.5),), ((5, float("nan")),),
                ((5, "0.5"),), ((5,),), ((True, 0.5),)):
        with pytest.raises(ValueError):
            cycle.Plant(LIN, duty_moves=bad)

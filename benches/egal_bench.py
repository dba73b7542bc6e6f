#!/usr/bin/env python3
"""EGAL command benches of the sign-off command: `model` (the phase-domain model, fed by block
simulations at this corner) and `loop` (the loop closed on transistors, and the model against it).

    python3 benches/egal_bench.py model
    python3 benches/egal_bench.py loop

Both work in $SIGNOFF_DIR and build every deck from $SIGNOFF_HEADER and $SIGNOFF_NETLIST; the work is
in egal/ (block measurements egal.tuning, egal.oscfixture, egal.ringisf, egal.ringnoise, egal.dacnoise
and egal.supply, the model egal.cycle, egal.linear and egal.noise, the loop's decks and steps
egal.loopdeck and egal.loopbench), and this script sequences it.

Bench model, one run a corner (three corners, and once more at the slow corner with wire_scale 2).
It works in $SIGNOFF_DIR and builds every deck from $SIGNOFF_HEADER and $SIGNOFF_NETLIST:

1. Block measurements at this corner (egal.tuning.sweep and the measurement modules above), all schematic:
   - tuning: every band at the band search's mid code, then five codes (the mid code +- 24 and
     +- 48) of the band nearest 5.0 GHz, through egal.tuning.sweep; the 5.0 GHz code and the
     DAC's step (Hz a code) there by interpolation. The other bands, measured at the mid code
     only, take that band's relative tuning (f(b, c) = f(b, mid) * f(b5, c) / f(b5, mid), the
     mid-code figures from the band sweep and f(b5, c) from the code sweep, whose numerics differ:
     MODEL_SWEEP, BAND_SWEEP): the cycle model's band search reads them at the mid code, where they
     are measured (to the two numerics' ratio on b5);
   - the ring's impulse sensitivity function from charge kicks in one transient, at the band
     and code of 5.0 GHz (idac and d2s attached, as in the loop);
   - the ring's noise currents from .noise at bias points of the cycle (flicker included);
   - the idac's output current noise into the ring's itune voltage, and the oscillator's current
     gain (Hz/A) from the two measured codes around the 5.0 GHz code;
   - the supply sensitivity, the ring after steps of vdd -+ 10 mV and the idac's current against vdd
     (egal.supply.bench_figures; for the record);
   - the detector's decision offset is not measured here (reason printed on stderr): the plant's
     detector offset is 0.
2. The model: the cycle model (egal.cycle, with the bit-exact logic egal.ctrl and its register
   defaults) on the measured tuning, and the linearised loop (egal.linear) with the noise model
   (egal.noise).

Figures (standard output, `name = number`). Every figure comes from the model, fed by block
simulations made at this corner in this run; the jitter figures are estimates from .noise and the
impulse sensitivity function (ngspice has no periodic noise analysis and its devices are silent in
a transient), with the bang-bang limit cycle from the noiseless cycle model:
  bw_track_mhz    -3 dB bandwidth of the jitter transfer in the tracking gear, the detector
                  linearised at the rms phase error that the model predicts (noise and limit cycle)
  peaking_db      peak of that jitter transfer
  lock_us         cold start from the supply's rise: the idac's bias start-up (egal.biasstart at this corner: the
                  supply's ramp, BIAS with the fast-start switch on, the current within one LSB of its final
                  value), then the cycle model's lock (sequencer, band search, gears, until the lock detector
                  asserts and the phase holds, with the estimated noise, seeded) counted from the end of BIAS
                  (egal.biasstart.lock_from_power_up)
  jitter_ps       rms jitter integrated from 1 to 100 MHz at the output (estimate)
  jitter_ring_ps, jitter_dac_ps, jitter_ref_ps, jitter_limit_cycle_ps   the budget by source (estimate)
  sigma_ps        the self-consistent rms phase error at the detector (estimate)
  supply_mhz_per_mv   the oscillator's supply sensitivity at the 5.0 GHz point above the DAC filter's corner
                  (schematic: vdd -+ 10 mV with pg held where a step puts it, egal.supply.bench_figures)
  sweep_locked, sweep_cases   the cycle model's handover sweep (egal.cycle.sweep, noiseless plant):
                  cases that lock, cases run; every case that does not lock goes to stderr with its cause
and for the record: lock_release_us (the cycle model's lock from the reset's release, BIAS included),
lock_after_bias_us, t_bias_us, bias_tail_lsb, bias_tail_tau_us, bias_kick_lsb (bench bias_start's figures),
supply_dc_mhz_per_mv (the same at DC: the settled reference filter, the idac's .ac
composed with the ring's current gain measured from the same start), supply_tau_us (the time constant between the two), supply_dac_ua_per_mv
(the idac's current against vdd at DC), lock_noiseless_us (the same cold start without noise, from the reset's release), kdac_mhz_code, ki_ghz_per_ma, ring_l1m_dbc, dac_l1m_dbc, ring_bound_l1m_dbc,
isf_gamma_rms, isf_gamma_dc, band5g, code5g.
$SIGNOFF_DIR/phase_noise.csv holds the offset frequency and L (dBc/Hz) of each source at the output and
the total (docs/plots/phase_noise.png is drawn from it by egal.plots). A failed or unparsed simulation,
a missing module or input, or a model that cannot give a figure makes the bench exit non-zero.

Bench loop, one run a corner (egal.loopbench, whose docstring gives each step):
1. open-loop tuning of egal_analog at static band and code levels: a binary band search at the mid
   code and one more code, giving the presets for 5.0 GHz and the local gain;
2. one open-loop placement run, which places the step (the feedback lagging the reference by 150 ps at
   the edge whose decision the logic first acts on) and then holds three codes about the presets for
   the model's tuning; one transient of DAC code steps at the presets for the model's DAC (each leg's
   delay on and off);
3. the closed loop: egal_analog as transistors, the logic (its register defaults) in d_cosim through kit
   cells (its outputs switching the logic's output delay, design.LOGIC_OUT_DELAY_S, after the clk_ref
   edge at its pin), run in stages until the record holds all that the figures and the comparison
   need: after the transistors' own settling 64 cycles, the last 64 within the rows' 20 ps, three
   transistor settling times from the first decision, and the model's response over them settled;
4. the model (egal.cycle) from the same presets and the same signed step, against the transistors.
Figures (standard output):
  step_ps      |phase error| at the detector's pins at the edge whose decision the logic first acts on
  phase_pp_ps  peak-to-peak phase error over the last 64 reference cycles of the run
  hold_cycles  reference cycles from settling to the end of the run; settled = the phase error stays
               within 20% of the step from its mean over the last 64 cycles
  gear_shifts  gear changes the logic made in the run
  power_mw     mean power of egal_analog (loop, buffer and corrector) over the last 64 cycles, from its
               own supply source; power_BLOCK_uw, for the record: each block's share over the same cycles,
               from its own 0 V source in egal_analog's split-supply copy (egal.power), which add up to it
  agree_settle_pct, agree_rms_pct   the model against the transistors, as the limits file defines them
and, for the record: kdco_mhz_lsb, preset_band, preset_code, preset_f_ghz, settle_cycles (from the
first decision), first_cycle, tstep_ps, model_settle_cycles. The per-cycle data (phase error, DAC code,
gear) goes to $SIGNOFF_DIR/loop_cycles.csv; the CPU time of each part goes to standard error. A
simulation that fails, aborts or measures nothing makes the bench exit non-zero. A closed loop that
reaches its 220 cycles (egal.loopbench.N_MAX) with the stop rule unmet prints its figures, which then
miss their rows; where the comparison cannot be made on its record, the agreement's figures are not
printed (their rows fail for want of a value) and standard error says why.

Any failure, an import's included, ends standard error with one line "MODE: error: the cause" and exits 1.
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# numpy and the project's modules: a failure to import them (a missing package, a module that does not
# load) is held here and raised in the run's own handler, so that it ends, as every other failure does,
# with the bench's cause line (die); imported as a module (the tests), it is raised at once
try:
    import numpy as np
    from egal import biasstart, dacnoise, design, linear, noise, oscfixture, ringisf, ringnoise, supply
    from egal.corner import Corner, cpu_children_s
except Exception as _exc:                       # noqa: BLE001 -- any fault of an import
    if __name__ != "__main__":
        raise
    IMPORT_FAULT = _exc
else:
    IMPORT_FAULT = None

REF_FLOOR_DBC = -150.0      # the reference's white phase-noise floor at 312.5 MHz (blocks and ports page)
N_KICKS = 24                # charge kicks of the ISF transient
Q_KICK = 0.1e-15            # C, each kick (about 2 % of the node's charge swing at typical)
LC_CYCLES = 4096            # noiseless cycle-model cycles whose tracking-gear phase error is the limit cycle
LC_SETTLE = 512             # cycles run before them (preset at the 5 GHz code, the gears shift meanwhile)
LOCK_CYCLES = 8000 + 2048   # cycles of the cold-start run: BIAS's 2048 (the idac's fast start), then 25.6 us
LOCK_HOLD = 256             # cycles after the lock that must follow it, with no cycle slip
SEED = 1
N_NODES = 6                 # ring nodes: three differential stages, each node with the same ISF and noise
# The numerics of the model's tuning sweeps (egal.tuning.sweep). The band nearest 5 GHz, whose codes
# give the 5 GHz code, the DAC's step and the ISF's point: five periods counted, a step of the expected
# period / 64 and the period guess's code term of 305 units, as the model's figures were made with (the
# figures move with that tuning's last digits: bench dco's numerics, 0.03 % in frequency, moved code5g
# by 1.6 codes and bw_track by 5 % at slow). Every band at the mid code (the band search's points):
# bench dco's (one period, 56 steps a period, 3300 units). The model's tuning of every other band is
# built from both (measure_tuning): its mid-code frequency from this band sweep times the measured
# band's code sweep over that band's own mid-code frequency from the band sweep, f(b, c) =
# f_bands(b, mid) * f_codes(c) / f_bands(band, mid); so it mixes the two numerics, and at the mid code it
# is its band-sweep figure times f_codes(mid) / f_bands(band, mid), the two numerics' ratio on the
# measured band. Note "Bench model at a fifth less CPU".
MODEL_SWEEP = dict(steps_per_period=64, code_units=305)
BAND_SWEEP = dict(n_periods=1)


MODE = ["model"]
# When a command bench exits non-zero, the sign-off command quotes the first line of its standard error
# that holds one of these words (else the last line). A failure's cause is printed last and is the only
# line that holds one; progress lines never do (progress_line).
CAUSE_WORDS = re.compile(r"\b(error|fatal)\b", re.IGNORECASE)
_PLAIN = {"error": "err", "fatal": "grave"}


def progress_line(message):
    """A progress line of standard error: the bench's mode, then the message on one line, with the words
    that the sign-off command takes for a failure's cause (CAUSE_WORDS) written as "err" and "grave"."""
    text = " | ".join(ln.strip() for ln in str(message).splitlines() if ln.strip())
    return f"{MODE[0]}: " + CAUSE_WORDS.sub(lambda m: _PLAIN[m.group(0).lower()], text)


def cause_line(message):
    """The line that states why the bench failed: "MODE: error: " and the message on one line (its lines
    joined by " | "), so that the sign-off command quotes it whole (it quotes up to 300 characters)."""
    text = " | ".join(ln.strip() for ln in str(message).splitlines() if ln.strip()) or "no cause given"
    return f"{MODE[0]}: error: {text}"


def die(message):
    """Print the cause of the failure last, on one line (cause_line), and exit 1."""
    sys.stderr.flush()
    print(cause_line(message), file=sys.stderr, flush=True)
    sys.exit(1)


def say(message):
    print(progress_line(message), file=sys.stderr, flush=True)


def env(name):
    value = os.environ.get(name)
    if not value:
        die(f"${name} is not set: run this bench through the sign-off command")
    return value


def need_modules():
    """egal.tuning.sweep, egal.cycle and egal.ctrl: the bench cannot run without them."""
    try:
        from egal import tuning
    except ImportError as exc:
        die(f"egal.tuning cannot be imported ({exc})")
    if not hasattr(tuning, "sweep"):
        die("egal.tuning.sweep is not available: the tuning sweep of the blocks cannot run")
    try:
        from egal import ctrl, cycle
    except ImportError as exc:
        die(f"egal.cycle or egal.ctrl cannot be imported ({exc}): the cycle model cannot run")
    for mod, names in ((cycle, ("Plant", "run", "sweep")), (ctrl, ("tracking_gains",))):
        for n in names:
            if not hasattr(mod, n):
                die(f"{mod.__name__}.{n} is not available")
    return tuning, cycle, ctrl


# ------------------------------------------------------------------------------------------------
# Block measurements
# ------------------------------------------------------------------------------------------------
def measure_tuning(corner, tuning):
    """Every band at the mid code, then five codes of the band nearest 5 GHz. Returns (Tuning,
    band, code5 (float), kdac (Hz a code), the five (code, f) of that band)."""
    mid = 1 << (design.DAC_BITS - 1)
    n_bands = 1 << design.BAND_BITS
    pts = tuning.sweep([(b, mid) for b in range(n_bands)], corner.folder, corner.header, corner.netlist,
                       corner.vdd, name="tuning_bands", **BAND_SWEEP)
    if len(pts) != n_bands:
        raise RuntimeError(f"tuning sweep returned {len(pts)} points for {n_bands} asked")
    f_mid = {}
    for p in pts:
        if p.stalled or not p.freq_hz > 0:
            raise RuntimeError(f"band {p.band} at code {mid} does not oscillate")
        f_mid[p.band] = p.freq_hz
        say(f"band {p.band} code {mid}: {p.freq_hz / 1e9:.4f} GHz")
    band = min(f_mid, key=lambda b: abs(f_mid[b] - design.F_TARGET))
    # five codes across the whole band (a band spans some 16 % in frequency over its codes, its
    # neighbours lie 4 to 12 % away, so the band whose mid code is nearest 5.0 GHz holds it), then two
    # codes 16 apart around the 5.0 GHz code for the local step
    top = (1 << design.DAC_BITS) - 1
    codes = [0, top // 4, mid, (3 * top) // 4, top]
    pts5 = tuning.sweep([(band, c) for c in codes], corner.folder, corner.header, corner.netlist,
                        corner.vdd, name="tuning_codes", **MODEL_SWEEP)
    fc = []
    for c, p in zip(codes, pts5):
        if p.band != band or p.code != c or p.stalled or not p.freq_hz > 0:
            raise RuntimeError(f"tuning point ({band}, {c}) came back as {p!r}")
        fc.append(p.freq_hz)
        say(f"band {band} code {c}: {p.freq_hz / 1e9:.4f} GHz")
    fc = np.array(fc)
    if not np.all(np.diff(fc) > 0):
        raise RuntimeError(f"band {band}: frequency not monotonic in the code: {fc}")
    if not fc[0] <= design.F_TARGET <= fc[-1]:
        raise RuntimeError(f"band {band} spans {fc[0] / 1e9:.4f}..{fc[-1] / 1e9:.4f} GHz over codes "
                           f"{codes[0]}..{codes[-1]}: 5.0 GHz is outside")
    c5 = int(round(float(np.interp(design.F_TARGET, fc, codes))))
    fine = [min(max(c5 - 8, 1), top - 17), 0]
    fine[1] = fine[0] + 16
    fine = [c for c in fine if c not in codes]
    if len(fine) == 2:
        ptsf = tuning.sweep([(band, c) for c in fine], corner.folder, corner.header, corner.netlist,
                            corner.vdd, name="tuning_fine", **MODEL_SWEEP)
        for c, p in zip(fine, ptsf):
            if p.band != band or p.code != c or p.stalled or not p.freq_hz > 0:
                raise RuntimeError(f"tuning point ({band}, {c}) came back as {p!r}")
            say(f"band {band} code {c}: {p.freq_hz / 1e9:.4f} GHz")
        order = np.argsort(codes + fine)
        codes = [int((codes + fine)[k]) for k in order]
        fc = np.concatenate((fc, [p.freq_hz for p in ptsf]))[order]
        if not np.all(np.diff(fc) > 0):
            raise RuntimeError(f"band {band}: frequency not monotonic in the code: {fc}")
    code5 = float(np.interp(design.F_TARGET, fc, codes))
    k = int(np.clip(np.searchsorted(fc, design.F_TARGET), 1, len(codes) - 1))
    kdac = (fc[k] - fc[k - 1]) / (codes[k] - codes[k - 1])
    # the other bands: measured at the mid code, the measured band's relative shape elsewhere
    shape = fc / f_mid[band]
    table = []
    for b in range(n_bands):
        for c, s in zip(codes, shape):
            table.append((b, c, f_mid[b] * s if b != band else fc[codes.index(c)]))
    return tuning.Tuning(table), band, code5, kdac, list(zip(codes, fc))


def measure_blocks(tuning):
    """Every block measurement at this corner; returns a dict of results and their CPU seconds."""
    corner = Corner(Path(env("SIGNOFF_DIR")), Path(env("SIGNOFF_HEADER")),
                    Path(env("SIGNOFF_NETLIST")), float(env("SIGNOFF_VDD")))
    cpu = {}
    out = {}
    t0 = cpu_children_s()
    out["tuning"], band, code5, kdac, fc = measure_tuning(corner, tuning)
    cpu["tuning"] = cpu_children_s() - t0
    out.update(band=band, code5=code5, kdac=kdac, fc=fc)
    code = int(round(code5))
    f_code = out["tuning"].freq(band, code)
    say(f"5.0 GHz at band {band}, code {code5:.2f}; {kdac / 1e6:.3f} MHz a code")

    t0 = cpu_children_s()
    # the idac's filtered mirror gate starts each uic transient at its operating point
    pg = oscfixture.idac_gate_bias(corner)
    out["pg_v"] = pg
    say(f"idac gate bias pg = {pg:.4f} V")
    isf = ringisf.isf(corner, band, code, f_code, pg, n_kicks=N_KICKS, q_kick=Q_KICK)
    cpu["isf"] = cpu_children_s() - t0
    out["isf"] = isf

    t0 = cpu_children_s()
    out["ring_noise"] = ringnoise.ring_noise(corner, band, isf.nodes, isf.bias_phase)
    cpu["ring_noise"] = cpu_children_s() - t0

    # the current gain from the two measured codes that bracket the 5 GHz code
    codes = [c for c, _ in fc]
    k = int(np.clip(np.searchsorted([f for _, f in fc], design.F_TARGET), 1, len(codes) - 1))
    c_lo, c_hi = codes[k - 1], codes[k]
    t0 = cpu_children_s()
    dn = dacnoise.dac_noise(corner, code, isf.itune_v, codes=(c_lo, c_hi))
    cpu["dac_noise"] = cpu_children_s() - t0
    di = dn.current_a[c_hi] - dn.current_a[c_lo]
    if not di > 0:
        raise RuntimeError(f"idac current does not rise from code {c_lo} to {c_hi}: {dn.current_a}")
    out["dac_noise"] = dn
    out["ki"] = (fc[k][1] - fc[k - 1][1]) / di

    # the supply (egal.supply.bench_figures): the ring from the idac's operating point (no uic start: the idac's
    # drains start where they stay) at vdd -+ 10 mV with pg held where a step puts it (above the DAC filter's
    # corner), the idac's .ac against vdd (its DC part and time constant), composed with the ring's current gain
    # measured there from the same start
    # A supply measurement that cannot be made (on the planted filter fault Cf no longer holds pg) leaves the supply
    # figures without values, so their row fails, and the other rows keep theirs (the fault must show in the jitter)
    t0 = cpu_children_s()
    try:
        sf = supply.bench_figures(corner, band, code, f_code)
    except (RuntimeError, ValueError) as exc:
        sf = None
        say(f"supply not measured, so supply_mhz_per_mv and its record figures have no value: {exc}")
    cpu["supply"] = sf["cpu_s"] if sf is not None else cpu_children_s() - t0
    out["supply"] = sf["fast_mhz_per_mv"] if sf is not None else None
    out["supply_figs"] = sf
    if sf is not None:
        say(f"supply: {sf['f_lo_hz'] / 1e9:.4f} GHz at vdd - 10 mV, {sf['f_hi_hz'] / 1e9:.4f} GHz at vdd + 10 mV")
        say(f"supply, the idac against vdd: {sf['dac_ua_per_mv']:.4f} uA/mV at DC, {sf['dac_hf_ua_per_mv']:.4f} above "
            f"the corner, tau {sf['tau_us']:.3f} us; DC {sf['dc_mhz_per_mv']:.4f} MHz/mV (itune {sf['itune_v']:.4f} V, "
            f"{sf['f_hz'] / 1e9:.4f} GHz from the idac's operating point, k_i {sf['ki_ghz_per_ma']:.4f} GHz/mA, "
            f"{sf['kdac_mhz_code']:.4f} MHz a code)")
    # the idac's start-up from the supply's rise with its fast-start switch (bench bias_start's measurement, here at
    # the 5 GHz code into the running ring's itune voltage): lock_cold counts from the supply's rise with it
    # A start-up that cannot be measured (a run that does not settle) leaves lock_cold without a figure, so that
    # row fails, and the other rows keep theirs (a planted filter fault must still show in the jitter)
    t0 = cpu_children_s()
    try:
        bs = biasstart.bias_start(corner, env("SIGNOFF_CORNER"), biasstart.BIAS_CYCLES, isf.itune_v, code=code)
    except (RuntimeError, ValueError) as exc:
        bs = None
        say(f"bias start-up not measured, so lock_us has no figure: {exc}")
    cpu["bias_start"] = cpu_children_s() - t0
    out["bias_start"] = bs
    if bs is not None:
        say(f"bias start-up: {bs.t_bias_s * 1e6:.2f} us from the supply's rise to within 1 LSB (switch open at "
            f"{bs.t_off_s * 1e6:.2f} us, tail {bs.tail_lsb:.1f} LSB, {bs.tail_tau_s * 1e6:.2f} us)")
    say("detector offset: not measured in this bench (0 in the plant): its bisection from both "
        "previous decisions (egal.bbpdoffset.detector_offset, 15 transients of the bbpd with refbuf and "
        "kit loads) took 181 CPU-s at typical, more than half of this bench's budget; it shifts the "
        "locked phase only, not the bandwidth or the jitter")
    out["cpu"] = cpu
    return out


# ------------------------------------------------------------------------------------------------
# The model
# ------------------------------------------------------------------------------------------------
def limit_cycle(cycle, plant, band, code):
    """The noiseless cycle model's phase error in the tracking gear (s), LC_CYCLES values."""
    tr = cycle.run(plant, n_cycles=LC_SETTLE + LC_CYCLES, seed=SEED, mode="preset", preset_band=band,
                   preset_code=code, step_s=0.0)
    err = tr.err_s[-LC_CYCLES:]
    gear = tr.gear[-LC_CYCLES:]
    if np.any(gear != gear.max()) or tr.start_index < 0:
        raise RuntimeError("limit cycle: the cycle model is not in its last gear all through the window")
    if np.ptp(err) > design.T_REF / 4:
        raise RuntimeError(f"limit cycle: the noiseless loop does not hold ({np.ptp(err) * 1e12:.1f} ps pp)")
    return err


def run_model(meas, cycle, ctrl):
    tuning, band, code5, kdac = meas["tuning"], meas["band"], meas["code5"], meas["kdac"]
    isf, rn, dn = meas["isf"], meas["ring_noise"], meas["dac_noise"]
    f0 = design.F_TARGET
    figs, rec = {}, {}

    # ring: the ISF on the bias phases of the noise, and the coefficients
    h = isf.on_grid(rn.bias_phase.size)
    aw, afl = noise.ring_coefficients(h, rn.s_white, rn.flicker_k, N_NODES, rn.flicker_kt,
                                      2 * math.pi * meas["ki"])
    q_max = dn.current_a[dn.code] / (2 * 3 * f0)         # the node's charge swing, I / (2 N f)
    hf = isf.on_grid(240)
    rec["isf_gamma_rms"] = float(np.sqrt(np.mean(hf ** 2)) * q_max)
    rec["isf_gamma_dc"] = float(np.mean(hf) * q_max)
    say(f"ISF: q_max {q_max * 1e15:.2f} fC (I / 6 f0), kick {Q_KICK / q_max * 100:.1f} % of it")

    kp, ki = ctrl.tracking_gains()
    loop = linear.Loop(kp=kp, ki=ki, kdac_hz=kdac, latency=1)
    say(f"tracking gear: kp {kp:g}, ki {ki:g} codes a decision; one code moves the phase "
        f"{loop.g_s * 1e12:.3f} ps a cycle")

    plant0 = cycle.Plant(tuning=tuning, latency=1)
    lc = limit_cycle(cycle, plant0, band, int(round(code5)))
    src = noise.Sources(f0=f0, ring_aw=aw, ring_afl=afl, dac_f=dn.f, dac_s=dn.s_i,
                        ki_hz_per_a=meas["ki"], ref_floor_dbc=REF_FLOOR_DBC, lc_err_s=lc)
    sigma, kbb = linear.solve_sigma(loop, lambda k: noise.error_variance(src, loop, k), src.lc_rms_s)
    figs["bw_track_mhz"] = linear.bandwidth_hz(loop, kbb) / 1e6
    figs["peaking_db"] = linear.peaking_db(loop, kbb)
    jit, f, out = noise.budget(src, loop, kbb)
    figs["jitter_ps"] = jit["total"] * 1e12
    for k in ("ring", "dac", "ref", "limit_cycle"):
        figs[f"jitter_{k}_ps"] = jit[k] * 1e12
    figs["sigma_ps"] = sigma * 1e12
    say(f"limit cycle: {src.lc_rms_s * 1e12:.3f} ps rms (noiseless cycle model), "
        f"closed form {linear.limit_cycle_rms(loop) * 1e12:.3f} ps")

    free = noise.free_running(src, np.array([1e6]))
    rec["ring_l1m_dbc"] = float(noise.lin_to_db(free["ring"])[0])
    rec["dac_l1m_dbc"] = float(noise.lin_to_db(free["dac"])[0])
    p_ring = dn.current_a[dn.code] * float(env("SIGNOFF_VDD"))      # the ring's current from the supply
    kt = 1.380649e-23 * (float(env("SIGNOFF_TEMP")) + 273.15)
    rec["ring_bound_l1m_dbc"] = 10 * math.log10(7.33 * kt / p_ring * (f0 / 1e6) ** 2)

    # the phase-noise table, 10 kHz to just below F_REF / 2
    fg = noise.offset_grid(1e4, design.F_REF * 0.48, 400)
    cl = noise.closed_loop(src, loop, kbb, fg)
    with open(Path(env("SIGNOFF_DIR")) / "phase_noise.csv", "w") as fh:
        fh.write(f"# bench model, corner {env('SIGNOFF_CORNER')}, wire_scale {env('SIGNOFF_WIRE_SCALE')}: "
                 "phase noise at the output by source, an estimate from .noise and the impulse sensitivity "
                 "function (model)\n")
        fh.write("f_hz,ring_dbc,dac_dbc,ref_dbc,limit_cycle_dbc,total_dbc\n")
        for n, fr in enumerate(fg):
            vals = [cl[k][n] for k in ("ring", "dac", "ref", "limit_cycle", "total")]
            fh.write(f"{fr:.6e}," + ",".join(f"{10 * math.log10(max(v, 1e-300)):.3f}" for v in vals) + "\n")

    # lock from cold start with the estimated noise: the ring's and the DAC's random walk over a
    # reference period, and the reference's white floor sampled at F_REF
    osc_jit = math.sqrt((aw + meas["ki"] ** 2 * float(dn.s_i[np.argmin(abs(dn.f - 1e7))]) / 2)
                        * design.T_REF) / f0
    ref_jit = math.sqrt(2 * 10 ** (REF_FLOOR_DBC / 10) * design.F_REF / 2) / (2 * math.pi * design.F_REF)
    plant = cycle.Plant(tuning=tuning, latency=1, osc_jitter_s=osc_jit, ref_jitter_s=ref_jit)
    say(f"cycle model noise: ring and DAC {osc_jit * 1e12:.3f} ps a reference cycle (random walk), "
        f"reference {ref_jit * 1e12:.3f} ps (white)")
    tr = cycle.run(plant, n_cycles=LOCK_CYCLES, seed=SEED, mode="cold")
    lock = tr.lock_time_s
    bias_end = biasstart.bias_end_s(tr.state, tr.t_s)
    if not math.isfinite(lock):
        say(f"cold start: no lock within {LOCK_CYCLES} cycles ({LOCK_CYCLES * design.T_REF * 1e6:.1f} us); "
            f"final state {int(tr.state[-1])}, gear {int(tr.gear[-1])}, cal_fail {int(tr.cal_fail[-1])}")
    else:
        after = np.flatnonzero(tr.t_s - tr.t_s[0] >= lock)
        slips = np.abs(np.diff(tr.err_s[after])) > design.T_REF / 4
        if after.size < LOCK_HOLD or slips.any():
            say(f"cold start: lock at {lock * 1e6:.2f} us but the phase does not hold after it "
                f"({after.size} cycles, {int(slips.sum())} slips)")
            lock = float("nan")
    bs = meas["bias_start"]
    if math.isfinite(lock):
        # from the supply's rise: the bias start-up (the later of the DAC within 1 LSB and BIAS's end), then the
        # loop's lock counted from the end of BIAS; no figure when the start-up was not measured
        if bs is not None:
            figs["lock_us"] = biasstart.lock_from_power_up(bs.t_bias_s, bs.t_off_s, lock, bias_end) * 1e6
        rec["lock_release_us"] = lock * 1e6
        rec["lock_after_bias_us"] = (lock - bias_end) * 1e6
    if bs is not None:
        rec.update(t_bias_us=bs.t_bias_s * 1e6, bias_tail_lsb=bs.tail_lsb, bias_tail_tau_us=bs.tail_tau_s * 1e6,
                   bias_kick_lsb=bs.kick_lsb)
    # for the record: the same cold start with a noiseless plant
    tr0 = cycle.run(plant0, n_cycles=LOCK_CYCLES, seed=SEED, mode="cold")
    if math.isfinite(tr0.lock_time_s):
        rec["lock_noiseless_us"] = tr0.lock_time_s * 1e6
    else:
        say(f"cold start, noiseless plant: no lock within {LOCK_CYCLES} cycles")

    # the handover sweep, noiseless plant
    locked, ran, misses = cycle.sweep(plant0)
    figs["sweep_locked"] = locked
    figs["sweep_cases"] = ran
    for m in misses:
        say(f"sweep case not locked: step {m[0] * 1e12:+.0f} ps, code offset {m[1]:+d}, fraction {m[2]}: {m[3]}")

    rec.update(kdac_mhz_code=kdac / 1e6, ki_ghz_per_ma=meas["ki"] / 1e12, band5g=band, code5g=code5)
    sf = meas["supply_figs"]
    if sf is not None:                  # no figure when the supply was not measured (measure_blocks says why)
        figs["supply_mhz_per_mv"] = meas["supply"]
        rec.update(supply_dc_mhz_per_mv=sf["dc_mhz_per_mv"], supply_tau_us=sf["tau_us"],
                   supply_dac_ua_per_mv=sf["dac_ua_per_mv"])
    return figs, rec, jit


def model():
    tuning, cycle, ctrl = need_modules()
    for tool in ("ngspice",):
        if subprocess.run(["which", tool], capture_output=True).returncode != 0:
            die(f"{tool} is not on PATH")
    cpu_py0 = time.process_time()
    meas = measure_blocks(tuning)
    t_model = time.process_time()
    figs, rec, _ = run_model(meas, cycle, ctrl)
    cpu_model = time.process_time() - t_model
    for k, v in meas["cpu"].items():
        say(f"CPU of {k}: {v:.1f} s (ngspice)")
    say(f"CPU of the model (Python): {cpu_model:.1f} s; whole bench: "
        f"{cpu_children_s() + time.process_time() - cpu_py0:.1f} s")
    for k in ("bw_track_mhz", "peaking_db", "lock_us", "jitter_ps", "jitter_ring_ps", "jitter_dac_ps",
              "jitter_ref_ps", "jitter_limit_cycle_ps", "sigma_ps", "supply_mhz_per_mv",
              "sweep_locked", "sweep_cases"):
        if k in figs:
            v = figs[k]
            print(f"{k} = {v}" if isinstance(v, (int, np.integer)) else f"{k} = {v:.4f}")
    for k, v in rec.items():
        print(f"{k} = {v}" if isinstance(v, (int, np.integer)) else f"{k} = {v:.4f}")


def loop():
    """Bench loop (the module's docstring): sequences egal.loopbench at this corner."""
    from egal import loopbench, loopdeck
    for tool in ("ngspice", "iverilog"):
        if subprocess.run(["which", tool], capture_output=True).returncode != 0:
            die(f"{tool} is not on PATH")
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    lb = loopbench.LoopBench(folder=folder, header=Path(env("SIGNOFF_HEADER")), netlist=Path(env("SIGNOFF_NETLIST")),
                             vdd=vdd, corner=corner, root=ROOT, note=say)
    from egal import spice
    spice.write_spiceinit(folder)
    cpu0 = cpu_children_s()

    band, code, kdco, points = lb.presets()
    ref_delay, f_preset, f_default, held, place_tstep = lb.place_step(band, code)
    if code not in [c for b, c, f in points]:
        points.append((band, code, f_preset))
    # the model's ring runs at the register defaults before the presets: a second code of that band
    if loopbench.DEFAULT_BAND != band:
        d_band, d_code, span = loopbench.DEFAULT_BAND, loopbench.DEFAULT_CODE, loopbench.CODE_SPAN
        points += [(d_band, d_code, f_default), (d_band, d_code - span, lb.open_point(d_band, d_code - span))]
    static = list(points)
    # the model's tuning: the preset band from the holds after the presets (loopdeck.model_points); its
    # DAC: every leg's measured delay (dac_response)
    points = loopdeck.model_points(static, held, band)
    dac_delays = lb.dac_response(band, code, place_tstep)
    cpu1 = cpu_children_s()
    say(f"CPU of the open-loop tuning, the placement and the DAC steps: {cpu1 - cpu0:.1f} s")
    say(f"presets band {band}, code {code} ({f_preset / 1e9:.4f} GHz), {kdco / 1e6:.3f} MHz/LSB; "
        f"reference delay {ref_delay * 1e9:.4f} ns")
    vvp = lb.compile_logic()

    # the model's tuning at each step the closed loop is run at: the ring's frequency moves with the step
    # (docs/notes/loop-cost.md), so the holds come from the closed loop's own step; those of the
    # placement run where it ran at that step, else the holds are run again at it before the closed loop
    # (its staged run goes on until the model's response over the same cycles has settled, which the
    # comparison needs, so the model must be the one the comparison uses)
    tuned = {place_tstep: points}

    def model_at(step):
        if not any(abs(step - s) < 1e-15 for s in tuned):
            say(f"the closed loop runs at {step * 1e12:g} ps and the placement run ran at {place_tstep * 1e12:g} "
                "ps: its holds are run again at the closed loop's step for the model")
            tuned[step] = loopdeck.model_points(
                static, lb.held_points(lb.placement_run(band, code, (step,), "_model"), band), band)
        pts_at = next(v for s, v in tuned.items() if abs(step - s) < 1e-15)
        return lambda rec, fig: lb.model_error(pts_at, band, code, rec, fig, dac_delays)

    log, data, tstep = lb.closed_loop(band, code, ref_delay, vvp, model_at=model_at)
    points = next(v for s, v in tuned.items() if abs(tstep - s) < 1e-15)
    cpu2 = cpu_children_s()
    pts, its = loopbench.run_stats(log)
    t_sim = float(data["time"][-1])
    say(f"CPU of the closed loop (with any holds run again at its step): {cpu2 - cpu1:.1f} s for "
        f"{t_sim * 1e9:.1f} ns at {tstep * 1e12:g} ps (the last attempt: {pts} time points, {its / pts:.2f} "
        "Newton iterations a point)")
    rec = loopdeck.per_cycle(data, vdd)
    if rec.t.size < loopbench.HOLD + 10:
        die(f"only {rec.t.size} reference cycles have a feedback edge nearby")
    fig = loopdeck.figures(rec, code, loopbench.HOLD)
    from egal import measure
    ref_all = measure.edge_times(data["time"], data["v(clk_ref)"], vdd / 2, "rise")
    ref_all = ref_all[ref_all > ref_delay]
    k_first = int(round((rec.t[fig.first] - ref_all[0]) / loopbench.T_REF))
    if k_first != lb.logic_edges()[2]:
        say(f"the logic first acted on the decision of edge {k_first}, not {lb.logic_edges()[2]} as placed")
    hold = loopbench.HOLD
    power = measure.mean_power(data["time"], data["i(vdda)"], vdd, rec.t[-hold], rec.t[-1]) * 1e3
    # power by block over the same cycles, from each block's 0 V supply source (egal.power): positive into
    # the block, so the source's own sign is turned round for mean_power
    split = ROOT / "blocks" / "egal_analog.sp"
    by_block = {}
    for vec in loopdeck.supply_vectors(split):
        inst = vec[len("i(v.xana.vp_"):-1]
        by_block[inst] = measure.mean_power(data["time"], -data[vec], vdd, rec.t[-hold], rec.t[-1]) * 1e3
    total_blocks = sum(by_block.values())
    det_load = corner in loopbench.DET_LOAD_CORNERS
    if det_load:
        say(f"power at {corner}: the closed loop holds duty_det as its RC network and loads alone "
            "(egal.loopbench.DET_LOAD_CORNERS), so power_mw and power_det_uw here are for the record, not the "
            "detector's; the power row is judged at typical, where the loop holds the whole detector")
    if not abs(total_blocks - power) <= 1e-3 * power + 1e-6:
        die(f"the blocks' supply currents add up to {total_blocks:.6f} mW, the supply's to {power:.6f} mW")
    with open(folder / "power_by_block.csv", "w") as f:
        f.write(f"# bench loop, corner {corner}: mean power of each block of egal_analog over the held cycles "
                "(schematic); the dco draws its current through the idac"
                + ("; duty_det as its RC network alone (egal.loopbench.DET_LOAD_CORNERS)" if det_load else "")
                + "\n")
        f.write("block,power_mw\n")
        for inst, pw in by_block.items():
            f.write(f"{inst},{pw:.6f}\n")
    loopdeck.write_cycles_csv(folder / "loop_cycles.csv", rec,
                              f"bench loop, corner {corner}: per reference cycle at the detector's pins")
    (folder / "loop_run.txt").unlink()
    say(f"CPU of the bench's simulations: {cpu2 - cpu0:.1f} s")

    print(f"step_ps = {fig.step_ps:.3f}")
    print(f"phase_pp_ps = {fig.phase_pp_ps:.3f}")
    print(f"hold_cycles = {fig.hold_cycles}")
    print(f"gear_shifts = {fig.gear_shifts}")
    print(f"power_mw = {power:.4f}")
    for inst, pw in by_block.items():
        print(f"power_{inst[1:]}_uw = {pw * 1e3:.3f}")
    print(f"kdco_mhz_lsb = {kdco / 1e6:.4f}")
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"preset_f_ghz = {f_preset / 1e9:.5f}")
    print(f"settle_cycles = {fig.settle_cycles}")
    print(f"first_cycle = {k_first}")
    print(f"run_cycles = {rec.t.size}")
    print(f"tstep_ps = {tstep * 1e12:g}")
    agree, why = lb.agreement_or_miss(points, band, code, rec, fig, dac_delays,
                                      loopbench.reached_n_max(data, ref_delay))
    if agree is None:
        # the run reached N_MAX with the stop rule unmet: its figures stand, the agreement's rows miss
        say(f"no comparison with the model on this run of {loopbench.N_MAX} cycles ({why}): "
            "agree_settle_pct, agree_rms_pct and model_settle_cycles are not printed")
        return
    say(f"model against transistors: settle {agree['settle_model']} and {agree['settle_tr']} cycles")
    print(f"agree_settle_pct = {agree['agree_settle_pct']:.3f}")
    print(f"agree_rms_pct = {agree['agree_rms_pct']:.3f}")
    print(f"model_settle_cycles = {agree['settle_model']}")


def main(mode):
    MODE[0] = mode
    if mode == "model":
        model()
    elif mode == "loop":
        loop()
    else:
        die(f"unknown mode {mode!r} (known: model, loop)")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        die("usage: egal_bench.py model|loop")
    if sys.argv[1] in ("model", "loop"):
        MODE[0] = sys.argv[1]
    try:
        if IMPORT_FAULT is not None:
            raise IMPORT_FAULT
        main(sys.argv[1])
    except (RuntimeError, ValueError) as exc:
        die(str(exc))
    except Exception as exc:                    # noqa: BLE001 -- any other fault: its trace, then the cause
        import traceback
        for ln in traceback.format_exc().splitlines():
            say(ln)
        die(f"{type(exc).__name__}: {exc}")

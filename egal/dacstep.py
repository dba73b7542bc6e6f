"""The DAC-to-ring settling of EGAL after DAC code steps, and the logic's delay, for bench loop's model.

dac_step_response: the idac's output current and the ring's period after DAC code steps, in one
transient of the oscillator fixture (egal.oscfixture) with a 0 V sense source between the idac's iout
and the ring's itune, the code bits from sources with 20 ps ramps onto 2.0 fF of wire each: each code
bit turned on and off alone (the delay of each leg, both ways) and steps of the size the loop makes (a
gear-0 flip and a few codes). The same deck holds the logic's path apart from the ring (the reference
through refbuf and the bbpd, kit input and output cells into a code pin's load) for the logic's
delay (logic_delay). step_delay, phase_step and ring_lag are its analyses of the waveforms.

Units: delays, lags and times in s (DacResponse.ring_fit_ps in ps); currents in A; frequencies in
Hz; codes as whole numbers; cpu_s in s.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design, loopdeck, measure, spice
from .corner import _bits, _ceil_ps, cpu_children_s
from .oscfixture import _osc_fixture

__all__ = ["step_delay", "phase_step", "DacStep", "DacResponse", "dac_step_response"]


def step_delay(t, x, t_step, hold, level_window, pre=0.0):
    """Integral delay (s) of a step of x at t_step: D = integral over [t_step, t_step + hold] of
    (1 - g) less the integral of g over [t_step - pre, t_step], g = (x - x0) / (x1 - x0), where x0 is
    the mean of x over the level_window that ends at t_step - pre and x1 its mean over the last
    level_window of the hold. pre > 0 is for a signal smoothed by a symmetric average of width 2 pre,
    which starts to move pre before the step and keeps the integral delay of the signal before it.
    For a response that starts after a pure delay t0 and then settles as one time constant tau,
    D = t0 + tau (less tau exp(-(hold - t0) / tau), the part cut off by the hold). t: sample times (s),
    increasing; x: samples (any unit). Raises when the windows hold no samples or the step is zero."""
    t, x = measure._wave(t, x, "x")
    t_step, hold, w, pre = float(t_step), float(hold), float(level_window), float(pre)
    if not (hold > 0 and 0 < w < hold and 0 <= pre < hold):
        raise ValueError(f"step_delay: need hold > level_window > 0 and 0 <= pre < hold, got {hold!r}, {w!r}, {pre!r}")
    a = (t >= t_step - pre - w) & (t <= t_step - pre)
    b = (t >= t_step + hold - w) & (t <= t_step + hold)
    if np.count_nonzero(a) < 2 or np.count_nonzero(b) < 2:
        raise ValueError(f"step_delay: the level windows around {t_step!r} s hold too few samples")
    x0, x1 = float(np.mean(x[a])), float(np.mean(x[b]))
    if x1 == x0:
        raise ValueError(f"step_delay: no step at {t_step!r} s")
    lo, hi = t_step - pre, t_step + hold
    s = (t > lo) & (t < hi)
    ts = np.concatenate(([lo], t[s], [hi]))
    if pre > 0 and not np.any(ts == t_step):
        ts = np.sort(np.concatenate((ts, [t_step])))
    g = (np.interp(ts, t, x) - x0) / (x1 - x0)
    y = np.where(ts >= t_step, 1.0 - g, -g)
    # the integrand jumps by 1 at t_step: integrate the two sides apart
    k = int(np.searchsorted(ts, t_step))
    left = float(np.trapezoid(-g[:k + 1], ts[:k + 1])) if k > 0 else 0.0
    right = float(np.trapezoid(y[k:], ts[k:]))
    return left + right


def phase_step(cross, t_step, hold, fit_window, at=(0.1e-9, 0.3e-9, 1e-9, 3e-9)):
    """A frequency step of a clock read edge by edge. cross: the times (s) of its zero crossings, both
    ways (half a cycle apart); the frequency before the step (f0) and after it (f1) are line fits of
    the phase (half a cycle a crossing) over fit_window before t_step and over the last fit_window of
    the hold. Returns (f0, f1, delay, fractions): delay (s) = the phase the clock lags a clock that
    stepped to f1 at t_step, over f1 - f0 (the same integral delay as step_delay); fractions: for each
    time in `at` after t_step, (f - f0) / (f1 - f0) of the period (crossing n to n + 2) whose middle
    is nearest that time (a period averages the response over itself: some 0.2 ns here)."""
    c = np.asarray(cross, dtype=float)
    if c.ndim != 1 or c.size < 8 or np.any(np.diff(c) <= 0):
        raise ValueError("phase_step: needs increasing crossing times")
    t_step, hold, w = float(t_step), float(hold), float(fit_window)
    ph = 0.5 * np.arange(c.size)
    a = (c > t_step - w) & (c < t_step)
    b = (c > t_step + hold - w) & (c < t_step + hold)
    if np.count_nonzero(a) < 4 or np.count_nonzero(b) < 4:
        raise ValueError(f"phase_step: too few crossings in the fit windows around {t_step!r} s")
    pa = np.polyfit(c[a] - t_step, ph[a], 1)
    pb = np.polyfit(c[b] - t_step, ph[b], 1)
    f0, f1 = float(pa[0]), float(pb[0])
    if f1 == f0:
        raise ValueError(f"phase_step: no frequency step at {t_step!r} s")
    delay = float((pa[1] - pb[1]) / (f1 - f0))
    mid = 0.5 * (c[:-2] + c[2:])
    fp = 1.0 / (c[2:] - c[:-2])
    fr = {}
    for tq in at:
        k = int(np.argmin(np.abs(mid - (t_step + tq))))
        fr[float(tq)] = float((fp[k] - f0) / (f1 - f0))
    return f0, f1, delay, fr


def ring_lag(t, current, cross, taus=(0.0, 5e-12, 10e-12, 20e-12, 40e-12, 80e-12, 160e-12)):
    """The ring's lag (s) behind its supply current: for each tau in taus the current (on the uniform
    grid t, already averaged over a ring period) goes through a first-order low-pass of time constant
    tau, and the phase at the zero crossings (half a cycle each) is fitted, by linear least squares, as
    phi0 + a t + b * integral of the filtered current + c * integral of its square (a frequency
    quadratic in the current); the tau of
    the least rms phase residual is returned with that residual (in cycles), refined by a parabola
    through its neighbours. Returns (tau_s, rms_cycles)."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(current, dtype=float)
    c = np.asarray(cross, dtype=float)
    if t.ndim != 1 or t.size != i.size or t.size < 10 or c.size < 10:
        raise ValueError("ring_lag: needs a current on a grid and crossing times")
    dt = float(np.median(np.diff(t)))
    c = c[(c > t[0]) & (c < t[-1])]
    ph = 0.5 * np.arange(c.size)
    rms = []
    for tau in taus:
        if tau > 0:
            a = math.exp(-dt / tau)
            y = np.empty_like(i)
            acc = i[0]
            for k in range(i.size):            # first-order low-pass, one pole
                acc = a * acc + (1.0 - a) * i[k]
                y[k] = acc
        else:
            y = i
        y = y - np.mean(y)
        cols = [np.ones(c.size), c - c[0]]
        for q in (y, y * y):
            j = np.concatenate(([0.0], np.cumsum(0.5 * (q[1:] + q[:-1]) * dt)))
            cols.append(np.interp(c, t, j) - np.interp(c[0], t, j))
        m = np.column_stack(cols)
        m = m / np.maximum(np.abs(m).max(axis=0), 1e-300)      # columns of one scale (seconds against amperes)
        coef, *_ = np.linalg.lstsq(m, ph, rcond=None)
        rms.append(float(np.sqrt(np.mean((m @ coef - ph) ** 2))))
    k = int(np.argmin(rms))
    tau = float(taus[k])
    if 0 < k < len(taus) - 1:
        x0, x1, x2 = taus[k - 1], taus[k], taus[k + 1]
        y0, y1, y2 = rms[k - 1], rms[k], rms[k + 1]
        den = (x0 - x1) * (x0 - x2) * (x1 - x2)
        aa = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / den
        bb = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / den
        if aa > 0:
            tau = float(min(max(-bb / (2 * aa), x0), x2))
    return tau, rms[k]


@dataclass
class DacStep:
    """One code step of dac_step_response: from_code, to_code; t_s (the code pins' ramp start); the
    ring's f0_hz, f1_hz and its integral delay ring_delay_s (phase_step) and the fractions of the new
    frequency after 0.1, 0.3, 1 and 3 ns; the idac's output current step current_step_a and its
    integral delay current_delay_s (step_delay of the current averaged over one ring period)."""

    from_code: int
    to_code: int
    t_s: float
    f0_hz: float
    f1_hz: float
    ring_delay_s: float
    fractions: dict
    current_step_a: float
    current_delay_s: float


@dataclass
class DacResponse:
    """dac_step_response's result. bit_on_s[k], bit_off_s[k]: the integral delay (s) of the idac's
    output current when code bit k alone turns on or off, from the code pin's ramp start (step_delay
    over bit_hold_s); bit_step_a[k]: that leg's current (mean of the two ways); measured_bits: the bits
    measured one by one (the others take the values of the lowest of them, see dac_step_response);
    steps: the loop-size steps (DacStep); ring_lag_s: the ring's first-order lag behind its current and
    ring_fit_ps the rms phase residual of that fit over the loop-size steps (ring_lag); logic_delay_s:
    from a reference edge at the detector to the start of a code pin's ramp in this fixture = the logic's
    input cell (logic_in_s, clk_ref to its output, vdd/2 to vdd/2) + the logic's own output delay
    (logic_port_s: design.LOGIC_OUT_DELAY_S, from its clk_ref pin to its output ports, as its flow
    constrains it; not simulated here) + 2 ps (the two bridges of the closed loop, 1 ps each) + its
    output cell (logic_out_s: rising, falling; from the bridge ramp's middle to the pin's vdd/2), the
    bridge's ramp taken to start at the event, as this fixture's code ramps do; cpu_s: the run's CPU time."""

    band: int
    code: int
    bit_on_s: np.ndarray
    bit_off_s: np.ndarray
    bit_step_a: np.ndarray
    measured_bits: tuple
    steps: list
    ring_lag_s: float
    ring_fit_ps: float
    logic_delay_s: float
    logic_in_s: float
    logic_out_s: tuple
    logic_port_s: float
    bit_hold_s: float
    step_hold_s: float
    tstep_s: float
    cpu_s: float = 0.0

    def plant_delays(self, logic_delay_s=None):
        """((on, off) of bit 0, ..., of the top bit) in seconds from the reference edge at the detector,
        as egal.cycle.Plant's dac_bit_delays takes them: the logic's delay (logic_delay_s; None: the one
        measured here) + the leg's delay + the ring's lag."""
        logic = self.logic_delay_s if logic_delay_s is None else float(logic_delay_s)
        extra = logic + max(self.ring_lag_s, 0.0)
        return tuple((extra + float(on), extra + float(off)) for on, off in zip(self.bit_on_s, self.bit_off_s))


BRIDGES_S = 2e-12           # s: the closed loop's two bridges between its kit cells and d_cosim, 1 ps each


def logic_delay(d_in_s, d_out_s, port_s=None):
    """The logic's delay (s) from a reference edge at the detector to a code pin's ramp: its input cell on
    clk_ref (d_in_s), its own output delay (port_s; None: design.LOGIC_OUT_DELAY_S, the flow's bound from
    the edge at its clk_ref pin to its output ports: the closed loop's d_cosim switches its outputs that
    late), the two bridges (BRIDGES_S) and its output cell (d_out_s: its rising and falling delays, their
    mean). Raises on a negative or non-finite delay, or no output delay."""
    port = design.LOGIC_OUT_DELAY_S if port_s is None else port_s
    outs = np.asarray(d_out_s, dtype=float).ravel()
    vals = [float(d_in_s), float(port)] + outs.tolist()
    if outs.size == 0 or not all(np.isfinite(v) and v >= 0 for v in vals):
        raise ValueError(f"logic_delay: bad delays in {d_in_s!r}, {d_out_s!r}, {port!r}")
    return float(d_in_s) + float(port) + BRIDGES_S + float(np.mean(outs))


LEVEL_WINDOW_S = 0.5e-9     # s: the window of each level (the current's mean, the ring's phase fit)
DAC_LOOP_STEPS = (66, 4)       # codes: gear 0's flip (2 kp + ki of the default gains) and gear 2's (2 kp)


def dac_step_response(corner, band, code, pg_v, *, loop_steps=DAC_LOOP_STEPS, measured_bits=(9, 8, 7, 6, 5, 4),
                      bit_hold_ns=1.6, step_hold_ns=3.2, start_ns=1.2, tstep=4e-12, edge_s=20e-12,
                      name="dacstep"):
    """The DAC-to-ring settling at (band, code), in one transient of the oscillator fixture with a 0 V
    sense source between the idac's iout and the ring's itune (a measurement fixture: it reads the
    current and changes nothing). The code bits come from sources with edge_s ramps, the logic's output
    edge as the loop bench's open-loop decks give it, onto 2.0 fF of wire each (egal_analog's load on
    them); band bits tied to the rails. From start_ns (the ring's start from the balanced state):
      1. the loop-size steps: code -> code + s -> code for each s in loop_steps, each held step_hold_ns;
         the ring's zero crossings give f0, f1, its integral delay and the fractions of the new
         frequency after 0.1, 0.3, 1 and 3 ns (phase_step); the sense current its own delay (step_delay).
      2. each bit in measured_bits turned over alone (code ^ 2^k) and back, each held bit_hold_ns: the
         integral delay of the current both ways (on and off). Bits below the lowest measured one take
         its values: their legs (1 to 8 unit fins against some 3500 on) step the current by 0.2 to 1.6
         uA, within the run's own spread on a 700 uA current, and their share of any code step the
         loop makes is small.
    3. the ring's lag behind its current over the loop-size steps (ring_lag).
    4. the logic's delay from a reference edge at the detector to a code pin (DacResponse.logic_delay_s):
       its interface cells from a copy of the closed loop's reference path and kit cells beside the ring,
       and its own output delay (design.LOGIC_OUT_DELAY_S, from its flow's constraint) between them.
    The current is averaged over one ring period (its ripple) before step_delay; each level (the current's
    mean, the ring's phase fit) is taken over LEVEL_WINDOW_S, the new one at the end of the hold.
    Trap integration at tstep (the loop's 4 ps; again at three quarters of it, then at half of it, when
    a run stops with "timestep too small"; tstep_s says which step made the figures). One ngspice run,
    some 15 to 30 CPU-s at typical and slow. Returns a DacResponse."""
    nb = design.DAC_BITS
    _bits(code, nb, "code")
    bits = tuple(int(k) for k in measured_bits)
    if not bits or any(not 0 <= k < nb for k in bits) or len(set(bits)) != len(bits):
        raise ValueError(f"measured_bits must be distinct bits 0..{nb - 1}, got {measured_bits!r}")
    for s_ in loop_steps:
        _bits(int(code) + int(s_), nb, "code + loop step")
    t = float(start_ns) * 1e-9
    h_s, h_b = float(step_hold_ns) * 1e-9, float(bit_hold_ns) * 1e-9
    sched = []                                           # (t, code) of each change
    loops, bit_t = [], []
    for s_ in loop_steps:
        loops.append((t, int(code), int(code) + int(s_)))
        sched.append((t, int(code) + int(s_)))
        loops.append((t + h_s, int(code) + int(s_), int(code)))
        sched.append((t + h_s, int(code)))
        t += 2 * h_s
    for k in bits:
        bit_t.append((k, t, t + h_b))
        sched += [(t, int(code) ^ (1 << k)), (t + h_b, int(code))]
        t += 2 * h_b
    tstop = _ceil_ps(t + 0.4e-9)           # a margin past the last hold for the current's average
    vdd = float(corner.vdd)
    src = []
    for k in reversed(range(nb)):
        pts = [f"0 {((int(code) >> k) & 1) * vdd:.4f}"]
        prev = int(code)
        for ts, c in sched:
            a, b = (prev >> k) & 1, (c >> k) & 1
            if a != b:
                pts += [f"{ts:.6e} {a * vdd:.4f}", f"{ts + edge_s:.6e} {b * vdd:.4f}"]
            prev = c
        src.append(f"Vc{k} c{k} 0 pwl({' '.join(pts)})")
        src.append(f"Cw_c{k} c{k} 0 {{2.0f*wire_scale*cap_scale}}")
    # the link INVx4's output as bench loop's decks load it (egal.loopdeck.LINK_OUT_F: the net to the link's
    # next block)
    fix = _osc_fixture(band, 0, pg_v, vdd, link_out_f=loopdeck.LINK_OUT_F)
    # the same fixture with its code bits on the sources and the sense source in iout
    fix = fix.replace("xidac " + " ".join(["0"] * nb) + " 0 itune vdd 0 idac",
                      "xidac " + " ".join(f"c{k}" for k in reversed(range(nb))) + " 0 iout vdd 0 idac\n"
                      "* the idac's output current, read through a 0 V source (a measurement fixture)\n"
                      "vsense iout itune 0")
    if "vsense iout itune 0" not in fix:
        raise RuntimeError("dac_step_response: the oscillator fixture's idac line was not found")
    record = f"{name}.txt"
    vecs = ["i(vsense)", "v(osc_p)", "v(osc_n)", "v(ckr)", "v(i_ckr)", "v(lo)", "v(pin)"]
    tr = 25e-12 / 0.6                                  # 0-100 % of a 25 ps 20-80 % edge
    t_lo = 0.6e-9
    deck = corner.top(f"model bench: DAC code steps at band {band}, code {code}") + f"""
.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-6 klu
Vdd vdd 0 {{vdd}}
* the code bits: sources with {edge_s * 1e12:g} ps ramps (static logic levels between the steps)
{chr(10).join(src)}
{fix}
* the logic's path, apart from the ring: the reference through 100 ohm, the refbuf and the clk_ref net as
* egal_analog has them (below: the wire, the bbpd's and the duty detector's clock inputs), the logic's input cell (a kit BUFx2) on it; and a
* logic output: a {edge_s * 1e12:g} ps ramp (the bridge's edge) through the kit BUFx2 into a code pin's load (2 fF
* of wire and a copy of the idac's code inverter, 2 + 2 fins)
Vref refs 0 pulse(0 {{vdd}} 0.3n {tr:.4e} {tr:.4e} {1.6e-9 - tr:.6e} 3.2n)
Rref refs ref 100
xrb ref ckr vdd 0 refbuf
* clk_ref as egal_analog has it: 4.0 fF of wire (refbuf to bbpd and to duty_det, on to the logic) and
* the duty detector's clock input, 0.3 fF (its charge, 0.19 to 0.26 fF, blocks/duty_det.sp, rounded up)
Cw_ckr ckr 0 {{4.0f*wire_scale*cap_scale}}
Cdet_ckr ckr 0 {{0.3f*cap_scale}}
Vd_pd dpd 0 0
xpd ckr dpd qpd qbpd vdd 0 bbpd
Cw_q qpd 0 {{2.0f*wire_scale*cap_scale}}
Cw_qb qbpd 0 {{0.15f*wire_scale*cap_scale}}
xi_ckr 0 vdd ckr i_ckr BUFx2_ASAP7_75t_R
* the detector's decision (early) into its next stage, the logic's input cell (a kit BUFx2), as in the
* loop bench's decks
xi_q 0 vdd qpd i_q BUFx2_ASAP7_75t_R
* the stated 0.15 fF of a local net on the input cells' outputs (as in the loop bench's decks,
* egal.loopdeck.LOCAL_WIRE_F; the fixture above loads the link INVx4's output with egal.loopdeck.LINK_OUT_F)
Cw_ickr i_ckr 0 {{0.15f*wire_scale*cap_scale}}
Cw_iq i_q 0 {{0.15f*wire_scale*cap_scale}}
Vlo lo 0 pwl(0 0 {t_lo:.6e} 0 {t_lo + edge_s:.6e} {vdd:.4f} {t_lo + 1e-9:.6e} {vdd:.4f} {t_lo + 1e-9 + edge_s:.6e} 0)
xo_pin 0 vdd lo pin BUFx2_ASAP7_75t_R
Cw_pin pin 0 {{2.0f*wire_scale*cap_scale}}
Nrp_inv pinv pin vdd vdd pmos_rvt l=20n nfin=2 asej={{2*0.73e-15}} adej={{2*0.73e-15}} psej={{2*54e-9}} pdej={{2*54e-9}}
Nrn_inv pinv pin 0 0 nmos_rvt l=20n nfin=2 asej={{2*0.73e-15}} adej={{2*0.73e-15}} psej={{2*54e-9}} pdej={{2*54e-9}}
Cw_pinv pinv 0 {{0.15f*wire_scale*cap_scale}}
.save {' '.join(vecs)}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {tstep:.4e} {tstop:.6e} uic
wrdata {record} {' '.join(vecs)}
.endc
.end
"""
    folder = Path(corner.folder)
    spice.write_spiceinit(folder)
    cpu0 = cpu_children_s()
    # at the fast corner a 4 ps step has stopped such runs with "timestep too small" (trouble at the
    # idac's reference node; docs/notes/loop-fast-step.md): the run is made again at three quarters of
    # the step, then at half of it, as bench loop does
    ladder = (float(tstep), 0.75 * float(tstep), 0.5 * float(tstep))
    for step in ladder:
        (folder / f"{name}.sp").write_text(deck.replace(f"tran {float(tstep):.4e} ", f"tran {step:.4e} "))
        try:
            spice.run(f"{name}.sp", folder, f"{name}.log")
            break
        except RuntimeError as exc:
            if "timestep too small" not in str(exc).lower() or step == ladder[-1]:
                raise
    cpu = cpu_children_s() - cpu0
    data = spice.drop_repeated_times(spice.read_wrdata(folder / record, ["time"] + vecs))
    (folder / record).unlink()
    tt = data["time"]
    vd = data["v(osc_p)"] - data["v(osc_n)"]
    cross = np.sort(np.concatenate([measure.edge_times(tt, vd, 0.0, "rise"), measure.edge_times(tt, vd, 0.0, "fall")]))
    if cross.size < 20 or np.ptp(vd[tt > start_ns * 1e-9]) < 0.1:
        raise RuntimeError(f"{name}: the ring does not oscillate")
    period = 2.0 * float(np.median(np.diff(cross)))
    # the current on a uniform grid, averaged over one ring period
    dt = 0.5e-12
    grid = np.arange(tt[0], tt[-1], dt)
    i_g = np.interp(grid, tt, data["i(vsense)"])
    n = max(int(round(period / dt)), 1)
    i_m = np.convolve(i_g, np.ones(n) / n, mode="same")
    lw = LEVEL_WINDOW_S
    pre = 0.5 * n * dt
    steps = []
    for t_s, c_from, c_to in loops:
        f0, f1, d_ring, fr = phase_step(cross, t_s, h_s, lw)
        d_cur = step_delay(grid, i_m, t_s, h_s, lw, pre)
        a = (grid >= t_s - pre - lw) & (grid <= t_s - pre)
        b = (grid >= t_s + h_s - lw) & (grid <= t_s + h_s)
        steps.append(DacStep(from_code=c_from, to_code=c_to, t_s=t_s, f0_hz=f0, f1_hz=f1, ring_delay_s=d_ring,
                             fractions=fr, current_step_a=float(i_m[b].mean() - i_m[a].mean()),
                             current_delay_s=d_cur))
    on, off, amp = np.full(nb, np.nan), np.full(nb, np.nan), np.full(nb, np.nan)
    for k, t1, t2 in bit_t:
        d1 = step_delay(grid, i_m, t1, h_b, lw, pre)
        d2 = step_delay(grid, i_m, t2, h_b, lw, pre)
        a = (grid >= t1 - pre - lw) & (grid <= t1 - pre)
        b = (grid >= t1 + h_b - lw) & (grid <= t1 + h_b)
        turned_on = not (int(code) >> k) & 1
        on[k], off[k] = (d1, d2) if turned_on else (d2, d1)
        amp[k] = abs(float(i_m[b].mean() - i_m[a].mean()))
    low = min(bits)
    for k in range(nb):
        if k not in bits:
            on[k], off[k] = on[low], off[low]
    for k in bits:
        for what, v in (("on", on[k]), ("off", off[k])):
            if not 0 <= v < h_b:
                raise RuntimeError(f"{name}: bit {k} turning {what}: integral delay {v!r} s outside 0..{h_b!r}")
    # the logic's delay: its input cell on clk_ref, the bridges' 1 ps each, and its output cell into a pin
    half = 0.5 * vdd
    # (from the all-zero start the input cell's output rises for a few ps while it comes up: the edges
    # counted are those after the reference source's first edge at 0.3 ns)
    ck = measure.edge_times(tt, data["v(ckr)"], half, "rise")
    ck = ck[ck > 0.3e-9]
    ic = measure.edge_times(tt, data["v(i_ckr)"], half, "rise")
    ic = ic[ic > ck[0]] if ck.size else ic[:0]
    if ck.size < 1 or ic.size < 1:
        raise RuntimeError(f"{name}: the logic's input path shows no rising edge")
    d_in = float(ic[0] - ck[0])
    d_out = []
    for kind, t_half in (("rise", t_lo + 0.5 * edge_s), ("fall", t_lo + 1e-9 + 0.5 * edge_s)):
        e = measure.edge_times(tt, data["v(pin)"], half, kind)
        e = e[e > t_half - 0.1e-9]
        if e.size < 1:
            raise RuntimeError(f"{name}: the logic's output cell shows no {kind} edge")
        d_out.append(float(e[0] - t_half))
    logic = logic_delay(d_in, d_out)
    if not (0 < d_in < 100e-12 and all(0 < x < 100e-12 for x in d_out)):
        raise RuntimeError(f"{name}: kit cell delays {d_in!r}, {d_out!r} s are not plausible")
    # the ring behind its current, over the loop-size steps (every 4th grid point: 2 ps); the single-bit
    # steps of the top bits move the current by up to 15 %, too far for a frequency linear in it
    t_loop_end = loops[-1][0] + h_s if loops else bit_t[0][1]
    keep = (grid > start_ns * 1e-9) & (grid < t_loop_end)
    lag, res = ring_lag(grid[keep][::4], i_m[keep][::4], cross)
    return DacResponse(band=int(band), code=int(code), bit_on_s=on, bit_off_s=off, bit_step_a=amp,
                       measured_bits=bits, steps=steps, ring_lag_s=lag, ring_fit_ps=res * period * 1e12,
                       logic_delay_s=logic, logic_in_s=d_in, logic_out_s=tuple(d_out),
                       logic_port_s=design.LOGIC_OUT_DELAY_S,
                       bit_hold_s=h_b, step_hold_s=h_s, tstep_s=step, cpu_s=cpu)

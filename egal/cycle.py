"""Phase-domain cycle model of the EGAL loop: the bit-exact logic (egal.ctrl.Ctrl) around a plant.

One model serves bench logic, bench model and bench loop. Time advances by reference edges. The oscillator's
phase is counted in feedback cycles (one fb cycle = N_DIV oscillator cycles):

    phi(t) grows at the rate f(band, code) / N_DIV,         f from the measured tuning (egal.tuning.Tuning)

and a fb rising edge falls where phi crosses a whole number. The logic's outputs after reference edge k take
effect dac_settle_s after that edge (the DAC and the ring follow within that time), so within the interval
from t_ref[k] to t_ref[k+1] the rate is the old code's until t_ref[k] + dac_settle_s and the new code's after.
The ring's random-walk phase noise adds to phi a Gaussian step of rms osc_jitter_s * f / N_DIV over each
reference interval (osc_jitter_s: the rms of the free ring's accumulated timing error over one reference period),
spread evenly over the interval. The reference's edges are t_ref[k] = k T + ref_jitter_s * N(0, 1) (white)
+ ref_pm_s * sin(2 pi ref_pm_hz k T) (an optional sinusoidal phase modulation, for the jitter transfer).

The detector at reference edge k sees the fb edge nearest to it:

    err[k] = t_fb - t_ref[k]     (positive: the feedback lags)        early[k] = (err[k] + det_offset_s > 0)

and the logic takes early[k] at edge k + latency (latency = 1: the bbpd resolves after the edge at which it
samples, so the logic reads it at the next one). The logic also gets n_fb, the fb edges since its reset was
released, and duty_hi = (duty > 0.5 + duty_offset) with duty = duty0 - trim_step * (trim - 2^(TRIM_BITS-1))
(a larger trim code lowers the duty, the sense stated in rtl/dcc_search.sv).

run() starts with the logic in reset for rst_edges reference edges; in mode "preset" it programs the registers
as benches/egal_cosim.sv does (CTRL, PRESET_BAND, PRESET_CODE at the third to fifth edges after the release)
and places the phase so that err equals step_s at the edge where the filter starts. Events change the run at
given reference edges (see run). No random number is drawn without the seed.

review_tuning(corner) is a stand-in for a measured table: a two-parameter fit to the figures of the project's
dco bench table (the README's band 0 top and band 15 bottom at 0 C) and blocks/dco.sp's comment (band 0101 at
codes 0 / 128 / 255 at typical), used until the measured tables (tests/cases/tuning_<corner>_<temp>c.csv) exist.
"""

from dataclasses import dataclass, field

import numpy as np

from . import ctrl as ctrlmod
from . import design
from .tuning import Tuning

__all__ = ["Plant", "Trace", "run", "sweep", "review_tuning", "exact_code", "jitter_transfer", "preset_for"]

T_REF = design.T_REF
N_DIV = design.N_DIV


# ----------------------------------------------------------------------------------------------- tuning
# blocks/dco.sp, typical: band 5 runs 4.07 / 5.07 / 5.93 GHz at codes 0 / 128 / 255; README (0 C): band 0 at
# code 255 and band 15 at code 0 at each corner. The stand-in is f(b, c) = k * A(c) / (1 + a * b), A a quadratic
# through band 5's three points (times 1 + 5 a_typ), k and a per corner from the two README figures.
_REVIEW = {"typical": (9.209e9, 2.262e9), "slow": (7.345e9, 1.587e9), "fast": (11.474e9, 3.258e9)}


def review_tuning(corner):
    """A Tuning for 'typical', 'slow' or 'fast' from the review figures (see the module's docstring)."""
    if corner not in _REVIEW:
        raise ValueError(f"no review figures for corner {corner!r} (have {', '.join(_REVIEW)})")
    f_high_typ, f_low_typ = _REVIEW["typical"]
    codes5 = np.array([0.0, 128.0, 255.0])
    f5 = np.array([4.07e9, 5.07e9, 5.93e9])
    # typical: a from band 5 at code 255 against band 0 at code 255
    a_typ = (f_high_typ / f5[2] - 1.0) / 5.0
    quad = np.polyfit(codes5, f5 * (1 + 5 * a_typ), 2)          # A(c), Hz
    A = lambda c: np.polyval(quad, c)
    f_high, f_low = _REVIEW[corner]
    k = f_high / A(255.0)
    a = (k * A(0.0) / f_low - 1.0) / 15.0
    pts = []
    for b in range(1 << design.BAND_BITS):
        for c in (0, 32, 64, 96, 128, 160, 192, 224, 255):
            pts.append((b, c, float(k * A(c) / (1 + a * b))))
    return Tuning(pts)


def exact_code(tuning, band, f_hz=design.F_TARGET):
    """The (float) code at which a band runs at f_hz."""
    return tuning.code_for(band, f_hz)


def preset_for(tuning, f_hz=design.F_TARGET):
    """(band, exact code) of the band whose f_hz code lies nearest the middle of its range."""
    best = None
    mid = (1 << (design.DAC_BITS - 1))
    for b in tuning.bands():
        lo, hi = tuning.range(b)
        if lo <= f_hz <= hi:
            c = tuning.code_for(b, f_hz)
            if best is None or abs(c - mid) < abs(best[1] - mid):
                best = (b, c)
    if best is None:
        raise ValueError(f"no band reaches {f_hz / 1e9:.4f} GHz")
    return best


# ----------------------------------------------------------------------------------------------- plant
@dataclass
class Plant:
    """The loop around the logic: oscillator tuning, detector, reference and duty detector (module docstring)."""
    tuning: Tuning
    det_offset_s: float = 0.0
    latency: int = 1
    ref_jitter_s: float = 0.0
    osc_jitter_s: float = 0.0
    dac_settle_s: float = 0.3e-9
    freq_scale: float = 1.0          # multiplies every frequency of the tuning (a shifted stand-in)
    ref_pm_s: float = 0.0
    ref_pm_hz: float = 0.0
    duty0: float = 0.5
    trim_step: float = 0.015         # duty per trim code (3 ps of a 200 ps period)
    duty_offset: float = 0.0

    def __post_init__(self):
        if not isinstance(self.tuning, Tuning):
            raise ValueError("Plant: tuning must be an egal.tuning.Tuning")
        if not isinstance(self.latency, int) or self.latency < 1:
            raise ValueError(f"Plant: latency must be a whole number of cycles >= 1, not {self.latency!r}")
        for name in ("ref_jitter_s", "osc_jitter_s", "dac_settle_s", "ref_pm_s", "trim_step"):
            v = getattr(self, name)
            if not np.isfinite(v) or v < 0:
                raise ValueError(f"Plant: {name} must be finite and >= 0, not {v!r}")
        if not 0 <= self.dac_settle_s < T_REF:
            raise ValueError("Plant: dac_settle_s must lie within one reference period")
        if not np.isfinite(self.freq_scale) or self.freq_scale <= 0:
            raise ValueError("Plant: freq_scale must be > 0")

    def rate(self, band, code):
        """fb cycles a second at a band and code."""
        return self.freq_scale * self.tuning.freq(band, code) / N_DIV

    def duty(self, trim):
        return self.duty0 - self.trim_step * (trim - (1 << (design.TRIM_BITS - 1)))


@dataclass
class Trace:
    """Per reference edge that clocked the logic (arrays), and the run's figures."""
    t_s: np.ndarray
    err_s: np.ndarray
    early: np.ndarray
    code: np.ndarray
    band: np.ndarray
    gear: np.ndarray
    lock: np.ndarray
    lol: np.ndarray
    cal_fail: np.ndarray
    trim: np.ndarray
    dcc_done: np.ndarray
    state: np.ndarray
    words: np.ndarray                 # the wrapper's output vector after each edge
    n_fb: np.ndarray                  # fb edges counted up to each edge (what the logic was given)
    inputs: np.ndarray                # the logic's inputs at each edge: rst_n, early, n_fb, duty_hi, we, addr, wdata
    fb_edges_s: np.ndarray            # every fb rising edge time
    start_index: int                  # the edge at which the filter started (-1: never)
    lock_time_s: float = float("nan")
    settle_cycles: int = -1
    extra: dict = field(default_factory=dict)


def _events(events):
    out = []
    for ev in events:
        if not isinstance(ev, tuple) or not ev or ev[0] not in ("ref_stop", "write", "reset"):
            raise ValueError(f"event {ev!r}: expected ('ref_stop', k, n), ('write', k, addr, data) "
                             "or ('reset', k, n)")
        if ev[0] == "write" and len(ev) != 4 or ev[0] != "write" and len(ev) != 3:
            raise ValueError(f"event {ev!r} has the wrong number of fields")
        if any(not isinstance(x, int) or x < 0 for x in ev[1:]):
            raise ValueError(f"event {ev!r}: fields must be whole numbers >= 0")
        out.append(ev)
    return out


def run(plant, *, n_cycles, seed, mode="cold", preset_band=None, preset_code=None, step_s=0.0, regs=None,
        events=(), rst_edges=4, settle_frac=0.2):
    """Run the loop for n_cycles reference periods (edges 0 .. n_cycles-1) and return a Trace.

    mode "cold": band search from reset. mode "preset": the registers take preset_band and preset_code (and
    the mode bit) as the cosim wrapper writes them, and the phase is placed so that err = step_s at the edge
    where the filter starts (step_s = None: not placed). regs: register words by name (egal.ctrl.DEFAULTS' names) written at the first
    programming edge before the presets (CTRL's mode bit is added in preset mode).
    events: ('ref_stop', k, n) no reference edges for n periods from period k (the logic is not clocked, the
    ring runs on); ('write', k, addr, data) a register write at edge k; ('reset', k, n) rst_n low at edges
    k .. k+n-1.
    lock_time_s: time from the first edge to the first edge at which lock is 1 and stays 1 to the end (nan:
    never). settle_cycles: cycles from the filter's start until |err - final mean| stays within settle_frac of
    |step_s| (final mean over the last 64 edges; -1 when it never does or step_s = 0).
    """
    if not isinstance(n_cycles, int) or n_cycles < 1:
        raise ValueError("run: n_cycles must be a whole number >= 1")
    if mode not in ("cold", "preset"):
        raise ValueError(f"run: mode must be 'cold' or 'preset', not {mode!r}")
    if mode == "preset" and (preset_band is None or preset_code is None):
        raise ValueError("run: preset mode needs preset_band and preset_code")
    if seed is None:
        raise ValueError("run: a seed is needed (fixed seeds for anything random)")
    evs = _events(events)
    rng = np.random.default_rng(seed)
    regs_words = ctrlmod._regs_dict(regs)

    # register programming (the wrapper's schedule: writes at the 3rd..5th edges after the release)
    prog = []
    if regs is not None:
        for name, value in regs_words.items():
            if value != ctrlmod.DEFAULTS[name] or name == "CTRL":
                prog.append((ctrlmod.ADDR[name], value))
    if mode == "preset":
        ctrl_word = regs_words["CTRL"] | 1
        prog = [p for p in prog if p[0] != 0] + [(0x00, ctrl_word), (0x01, int(preset_band)),
                                                  (0x02, int(preset_code))]
    writes = {}
    for i, (a, d) in enumerate(prog):
        writes[rst_edges + 2 + i] = (a, d)        # edge index: release after edge rst_edges-1
    for ev in evs:
        if ev[0] == "write":
            writes[ev[1]] = (ev[2], ev[3])
    reset_edges = set(range(rst_edges))
    for ev in evs:
        if ev[0] == "reset":
            reset_edges |= set(range(ev[1], ev[1] + ev[2]))
    stopped = set()
    for ev in evs:
        if ev[0] == "ref_stop":
            stopped |= set(range(ev[1], ev[1] + ev[2]))

    # noise, drawn once for the whole run (same draws whatever the phase placement)
    ref_noise = plant.ref_jitter_s * rng.standard_normal(n_cycles)
    osc_noise = plant.osc_jitter_s * rng.standard_normal(n_cycles)
    k_all = np.arange(n_cycles)
    t_ref_all = k_all * T_REF + ref_noise
    if plant.ref_pm_s:
        t_ref_all = t_ref_all + plant.ref_pm_s * np.sin(2 * np.pi * plant.ref_pm_hz * k_all * T_REF)

    def simulate(phi0):
        c = ctrlmod.Ctrl()
        phi = phi0                       # fb cycles at t_ref_all[0]
        t_prev = t_ref_all[0]
        rate_old = plant.rate(c.band, c.dac)
        rate_new = rate_old
        released_phi = None              # phi at the last reset release
        decisions = []                   # early of each clocked edge, in order
        rec = {n: [] for n in ("t", "err", "early", "code", "band", "gear", "lock", "lol", "cal_fail", "trim",
                               "dcc_done", "state", "word", "nfb", "inputs")}
        fb_edges = []
        start_index = -1
        in_reset = True
        for k in range(n_cycles):
            t = t_ref_all[k]
            # advance the ring from t_prev to t (old rate until the settle point, new rate after)
            if k > 0:
                dt = t - t_prev
                ts = t_prev + min(plant.dac_settle_s, dt)
                noise_rate = osc_noise[k] * rate_new / dt     # timing noise as phase, spread over the interval
                segs = [(t_prev, ts, rate_old + noise_rate), (ts, t, rate_new + noise_rate)]
                for a, b, r in segs:
                    if b <= a:
                        continue
                    phi_b = phi + r * (b - a)
                    for m in range(int(np.floor(phi)) + 1, int(np.floor(phi_b)) + 1):
                        fb_edges.append(a + (m - phi) / r)
                    phi = phi_b
                rate_old = rate_new
            t_prev = t
            if k in stopped:
                continue
            # detector: the fb edge nearest to this reference edge
            frac = phi - np.floor(phi)
            r_now = rate_old
            err = (1.0 - frac) / r_now if frac >= 0.5 else -frac / r_now
            e = int(err + plant.det_offset_s > 0)
            decisions.append(e)
            early_in = decisions[-1 - plant.latency] if len(decisions) > plant.latency else 0
            rst = 0 if k in reset_edges else 1
            if rst == 0:
                in_reset = True
                released_phi = None
            elif in_reset:
                # the release falls half a period before this edge: count fb edges from there
                in_reset = False
                released_phi = phi - (T_REF / 2) * r_now
            n_fb = 0 if released_phi is None else int(np.floor(phi) - np.floor(released_phi))
            # an fb edge at or after the reference edge counts at the next edge (fb_counter's note)
            duty_hi = int(plant.duty(c.trim) > 0.5 + plant.duty_offset)
            a_d = writes.get(k)
            state_before = c.state
            c.edge(rst_n=rst, early=early_in, n_fb=n_fb, duty_hi=duty_hi,
                   we=1 if a_d else 0, addr=a_d[0] if a_d else 0, wdata=a_d[1] if a_d else 0)
            if start_index < 0 and state_before in (ctrlmod.S_IDLE, ctrlmod.S_CAL) and c.state == ctrlmod.S_ACQ:
                start_index = len(rec["t"])
            rate_new = plant.rate(c.band, c.dac)
            for n, v in (("t", t), ("err", err), ("early", e), ("code", c.dac), ("band", c.band),
                         ("gear", c.gear), ("lock", c.lock), ("lol", c.lol), ("cal_fail", c.cal_fail),
                         ("trim", c.trim), ("dcc_done", c.dcc_done), ("state", c.state), ("word", c.word()),
                         ("nfb", n_fb), ("inputs", (rst, early_in, n_fb, duty_hi, 1 if a_d else 0,
                                                   a_d[0] if a_d else 0, a_d[1] if a_d else 0))):
                rec[n].append(v)
        return rec, np.array(fb_edges), start_index

    phi0 = 0.5
    rec, fbe, start = simulate(phi0)
    if mode == "preset" and start >= 0 and step_s is not None:
        # place the step: shift the ring's starting phase (the run before the start is open loop)
        err0 = rec["err"][start]
        r = plant.rate(rec["band"][start], rec["code"][start])
        phi0 = phi0 - (step_s - err0) * r
        rec, fbe, start = simulate(phi0)

    arr = {n: np.array(v) for n, v in rec.items()}
    tr = Trace(t_s=arr["t"], err_s=arr["err"], early=arr["early"], code=arr["code"], band=arr["band"],
               gear=arr["gear"], lock=arr["lock"], lol=arr["lol"], cal_fail=arr["cal_fail"], trim=arr["trim"],
               dcc_done=arr["dcc_done"], state=arr["state"], words=arr["word"], n_fb=arr["nfb"],
               inputs=np.array(rec["inputs"], dtype=np.int64).reshape(-1, 7), fb_edges_s=fbe,
               start_index=start)
    lk = tr.lock
    if lk.size and lk[-1] == 1:
        off = np.nonzero(lk == 0)[0]
        first = 0 if off.size == 0 else off[-1] + 1
        tr.lock_time_s = float(tr.t_s[first] - tr.t_s[0])
    tr.settle_cycles = settle_cycles(tr.err_s, start, step_s or 0.0, settle_frac)
    return tr


def settle_cycles(err, start, step_s, frac=0.2, tail=64):
    """Cycles from index start until |err - mean(last tail)| stays within frac * |step_s| (-1: never)."""
    err = np.asarray(err, dtype=float)
    if start < 0 or step_s == 0 or err.size < start + tail:
        return -1
    final = err[-tail:].mean()
    out = np.abs(err[start:] - final) > frac * abs(step_s)
    bad = np.nonzero(out)[0]
    if bad.size == 0:
        return 0
    n = int(bad[-1] + 1)
    return n if n < out.size - tail else -1


# ----------------------------------------------------------------------------------------------- sweep
def sweep(plant, *, steps_s=(20e-12, 50e-12, 100e-12, 150e-12, 200e-12, 400e-12, 800e-12, 1.59e-9),
          code_offsets=tuple(range(-10, 11, 2)), fractions=(0.0, 0.25, 0.5, 0.75), n_cycles=200, seed=1,
          hold=64, pp_max_s=20e-12, regs=None):
    """The handover sweep: preset mode from the band nearest 5 GHz, codes offset from the 5 GHz code by
    code_offsets, the 5 GHz code's fraction set to each of fractions (by a small freq_scale), and phase steps of
    both signs. A case is locked when the last `hold` cycles hold err within pp_max_s peak to peak and no
    fb cycle was slipped in them. Returns (locked, run, misses, settles): misses lists (step_s, offset,
    fraction, cause); settles the settle_cycles of each locked case."""
    band, c5 = preset_for(plant.tuning)
    locked = ran = 0
    misses, settles = [], []
    for frac in fractions:
        # scale the frequencies so that the 5 GHz code of this band has the wanted fraction
        target = np.floor(c5) + frac
        scale = design.F_TARGET / plant.tuning.freq(band, target)
        p = Plant(**{**plant.__dict__, "freq_scale": plant.freq_scale * scale})
        for off in code_offsets:
            code = int(np.floor(c5)) + off
            for st in steps_s:
                for sgn in (1, -1):
                    ran += 1
                    tr = run(p, n_cycles=n_cycles, seed=seed, mode="preset", preset_band=band, preset_code=code,
                             step_s=sgn * st, regs=regs)
                    e = tr.err_s[-hold:]
                    pp = float(e.max() - e.min())
                    slips = np.abs(np.diff(tr.err_s[tr.start_index:])) > T_REF / 4
                    if pp <= pp_max_s and not slips[-hold:].any():
                        locked += 1
                        settles.append(tr.settle_cycles)
                    else:
                        cause = (f"held {pp * 1e12:.1f} ps pp over the last {hold} cycles"
                                 + (", cycle slips" if slips.any() else "") + f", gear {tr.gear[-1]}")
                        misses.append((sgn * st, off, frac, cause))
    return locked, ran, misses, settles


# ----------------------------------------------------------------------------------------------- jitter transfer
def jitter_transfer(plant, freqs_hz, *, amp_s=1e-12, n_cycles=12000, seed=1, regs=None, skip=3000):
    """|H| of the jitter transfer (reference phase to fb phase) in the tracking gear, by injecting a sinusoidal
    reference phase modulation at each frequency and correlating over the cycles after `skip`.
    Each run starts from a preset at the nearest code to 5 GHz with the gears shifting as the logic does them
    (no duty trim); the measured part must lie wholly in the tracking gear (else ValueError).
    Returns (|H| array, rms err of each run over the measured part)."""
    band, c5 = preset_for(plant.tuning)
    words = dict(ctrlmod._regs_dict(regs))
    words["CTRL"] = words["CTRL"] | (1 << 1)          # no trim
    H, rms = [], []
    for fm in freqs_hz:
        p = Plant(**{**plant.__dict__, "ref_pm_s": amp_s, "ref_pm_hz": float(fm)})
        tr = run(p, n_cycles=n_cycles, seed=seed, mode="preset", preset_band=band, preset_code=int(round(c5)),
                 step_s=None, regs=words)
        m = slice(skip, None)
        if np.any(tr.gear[m] != 3):
            raise ValueError(f"jitter_transfer: not in the tracking gear all through the measured part at "
                             f"{fm / 1e6:.2f} MHz")
        k = np.arange(tr.t_s.size)[m]
        x_out = tr.t_s[m] + tr.err_s[m] - k * T_REF          # fb edge's deviation from the grid
        x_out = x_out - x_out.mean()
        ph = np.exp(-2j * np.pi * fm * k * T_REF)
        H.append(abs(2 * np.mean(x_out * ph)) / amp_s)
        rms.append(float(np.std(tr.err_s[m])))
    return np.array(H), np.array(rms)

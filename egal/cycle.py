"""Phase-domain cycle model of the EGAL loop: the bit-exact logic (egal.ctrl.Ctrl) around a plant.

One model serves bench logic, bench model and bench loop. Time advances by reference edges. The oscillator's
phase is counted in feedback cycles (one fb cycle = N_DIV oscillator cycles):

    phi(t) grows at the rate f(band, code) / N_DIV,         f from the measured tuning (egal.tuning.Tuning)

and a fb rising edge falls where phi crosses a whole number. The logic's outputs after reference edge k take
effect dac_settle seconds after that edge, so within the interval from t_ref[k] to t_ref[k+1] the rate is the
old code's until t_ref[k] + dac_settle and the new code's after. Its default is the logic's output delay
(design.LOGIC_OUT_DELAY_S: its band and dac bits reach their ports that long after the edge) and DAC_FOLLOW_S
(0.3 ns, not measured) in which the DAC and the ring follow. With dac_bit_delays (one (on, off) pair of
seconds a code bit, bit 0 first) the code instead changes bit by bit: a bit that turns on takes effect its
`on` delay after the edge and one that turns off its `off` delay, and between those times the ring runs at the code of the bits that have changed so far (a leg that
turns off late while another turns on early gives the union of the two codes for a while: the carry's
glitch). Each delay counts from the reference edge: the logic's output delay, its interface cells and the
integral delay of that leg's current (egal.dacstep.dac_step_response's plant_delays), so the phase at the next
edge is the one of the leg's real response once it has settled within the period; the band still changes at
dac_settle.
With dac_codes (a die's measured DAC: egal.dice) the ring runs at f(band, c_eff(code)), the tuning table read at the
die's effective code of each whole code, so that the loop meets the die's real, non-uniform steps; without it, the
table's straight line between its measured codes. With dac_split (a stateful map of the logic's code, as the
coarse-fine DAC's split: egal.dacsplit.CfSplit) the loop hands the split every code in the order it applies them (the
reset code 512 when a Loop starts, then the logic's code after each edge that clocked it, the split reset again at
each edge in reset) and the ring runs at f(band, c_eff), c_eff being the split's effective table code; a run's Trace
then holds the split's state after each edge (extra["dac_split"]). drift_hz_per_s from drift_start_s (up to drift_stop_s, then held)
moves every frequency alike: a drift, or a ramp that stops.
The ring's random-walk phase noise adds to phi a Gaussian step of rms osc_jitter_s * f / N_DIV over each
reference interval (osc_jitter_s: the rms of the free ring's accumulated timing error over one reference period),
spread evenly over the interval. The reference's edges are t_ref[k] = k T + ref_jitter_s * N(0, 1) (white)
+ ref_pm_s * sin(2 pi ref_pm_hz k T) (an optional sinusoidal phase modulation, for the jitter transfer).

The detector at reference edge k sees the fb edge nearest to it:

    err[k] = t_fb - t_ref[k]     (positive: the feedback lags)        early[k] = (err[k] + det_offset_s > 0)

and the logic takes early[k] at edge k + latency (latency = 1: the bbpd resolves after the edge at which it
samples, so the logic reads it at the next one). The logic also gets n_fb, the fb edges since its reset was
released up to the falling edge of clk_ref before this rising edge (where fb_counter's first flop samples the
count; the falling edge is taken midway between the previous reference edge that clocked the logic and this
one), and duty_hi = (duty > 0.5 + duty_offset) with duty = duty0 - trim_step * (trim - 2^(TRIM_BITS-1))
(a larger trim code lowers the duty, the sense stated in rtl/dcc_search.sv; the trim in force at edge k is the
logic's after edge k - 1, and duty0 may move in mid-run: Plant.duty_moves, a temperature that moved after trim).

run() starts with the logic in reset for rst_edges reference edges; in mode "preset" it programs the registers
as benches/egal_cosim.sv does (PRESET at the third edge after the release, CTRL with mode_preset and start at
the fourth: the filter takes the presets at the fifth and decides first at the sixth) and places the phase so
that err equals step_s at the edge where the filter starts. Events change the run at given reference edges
(see run). No random number is drawn without the seed.

corner_tuning(corner) is the measured tuning table of a corner: bench dco's table (egal.tuning's CSV form) as
benches/dco_tables.py copied it to tests/cases/tuning_<corner>_<temp>c.csv (every band at codes 0, 2^(DAC_BITS-1)
and 2^DAC_BITS - 1, wire loads single), at the corner's default temperature TABLE_TEMP (typical 0 C, slow
105 C, fast 0 C: the slowest and fastest ends of the range, where the ring's step a code is smallest and
largest) or at a temperature given.
"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ctrl as ctrlmod
from . import design
from .tuning import Tuning

__all__ = ["Plant", "Trace", "Loop", "programming", "run", "sweep", "corner_tuning", "TABLE_TEMP", "exact_code", "jitter_transfer", "preset_for"]

T_REF = design.T_REF
N_DIV = design.N_DIV
DAC_FOLLOW_S = 0.3e-9     # s: after the logic's outputs switch, the DAC and the ring follow within this (not measured)


# ----------------------------------------------------------------------------------------------- tuning
TABLE_DIR = Path(__file__).resolve().parents[1] / "tests" / "cases"
TABLE_TEMP = {"typical": 0, "slow": 105, "fast": 0}


def corner_tuning(corner, temp=None):
    """The measured Tuning of 'typical', 'slow' or 'fast' at temp (C; default TABLE_TEMP[corner]) from
    tests/cases/tuning_<corner>_<temp>c.csv (see the module's docstring); raises when it is missing."""
    if corner not in TABLE_TEMP:
        raise ValueError(f"no tuning table for corner {corner!r} (have {', '.join(TABLE_TEMP)})")
    t = TABLE_TEMP[corner] if temp is None else temp
    path = TABLE_DIR / f"tuning_{corner}_{t}c.csv"
    if not path.is_file():
        raise ValueError(f"no tuning table {path}")
    return Tuning.from_csv(path)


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
    """The loop around the logic: oscillator tuning, detector, reference and duty detector (module docstring).

    dac_settle (700 ps by default: the logic's output delay, 400 ps, and DAC_FOLLOW_S) is when the band takes
    effect, with dac_bit_delays as well; in bench loop's closed loop on transistors the band pins switch some
    440 ps after the reference edge at the detector (the logic's interface cells and its output delay,
    egal.loopbench.LOGIC_DELAY_S). Bench loop's comparison does not see the difference: in mode "preset" the
    band changes once, to the presets after the edge that writes them, two edges before the filter's start
    (the filter moves only the code), and run() places the step at the filter's start (it
    shifts the ring's starting phase so that err equals step_s there), which takes up whatever phase the
    earlier switch gave. From the filter's start on, a run with dac_settle at 440 ps gives the same phase
    error and codes as one at 700 ps."""
    tuning: Tuning
    det_offset_s: float = 0.0
    latency: int = 1
    ref_jitter_s: float = 0.0
    osc_jitter_s: float = 0.0
    dac_settle: float = design.LOGIC_OUT_DELAY_S + DAC_FOLLOW_S   # seconds from a reference edge to the new
                                     # code taking effect: the logic's output delay, then the DAC and the ring
    dac_bit_delays: tuple = None     # ((on, off) seconds from the edge, for bit 0 .. the top bit) or None
    freq_scale: float = 1.0          # multiplies every frequency of the tuning (a shifted stand-in)
    ref_pm_s: float = 0.0
    ref_pm_hz: float = 0.0
    duty0: float = 0.5
    trim_step: float = 0.006         # duty per trim code (1.2 ps of a 200 ps period: dcc_trim's 0.8 to 1.5 ps)
    duty_offset: float = 0.0
    duty_moves: tuple = ()           # ((k, duty0), ...): from reference edge k on the duty at the centre code is
                                     # duty0 (edges in increasing order; before the first, the field duty0)
    drift_hz_per_s: float = 0.0      # a drift of the ring (temperature, supply): from drift_start_s on, every
    drift_start_s: float = 0.0       # frequency moves by drift_hz_per_s * (t - drift_start_s) (Hz, added),
    drift_stop_s: float = None       # up to drift_stop_s (None: no end), from where the offset holds (a ramp)
    dac_codes: object = None         # a die's DAC: the effective code at each of the 2^DAC_BITS codes (egal.dice:
                                     # effective_codes), or None (the table's straight line between its codes)
    dac_split: object = None         # a stateful map of the logic's code (module docstring; egal.dacsplit.CfSplit):
                                     # reset(), code(K) -> the effective table code, state() -> (c, f); None: no map.
                                     # A Loop resets it at its start and owns it for the run (one Loop at a time)
    supply_steps: tuple = ()         # ((t_s, dv_v), ...): supply steps of dv_v volts at t_s seconds
    supply_response: tuple = ()      # ((hz_per_v, tau_s), ...): each step moves every frequency by the sum of
                                     # dv_v * hz_per_v * (1 - exp(-(t - t_s) / tau_s)), at once where tau_s is 0
                                     # (egal.supply.SupplyResponse.plant_parts: the measured response)

    def __post_init__(self):
        if not isinstance(self.tuning, Tuning):
            raise ValueError("Plant: tuning must be an egal.tuning.Tuning")
        if not isinstance(self.latency, int) or self.latency < 1:
            raise ValueError(f"Plant: latency must be a whole number of cycles >= 1, not {self.latency!r}")
        for name in ("ref_jitter_s", "osc_jitter_s", "dac_settle", "ref_pm_s", "trim_step"):
            v = getattr(self, name)
            if not np.isfinite(v) or v < 0:
                raise ValueError(f"Plant: {name} must be finite and >= 0, not {v!r}")
        if not 0 <= self.dac_settle < T_REF:
            raise ValueError("Plant: dac_settle must lie within one reference period")
        if self.dac_bit_delays is not None:
            d = np.asarray(self.dac_bit_delays, dtype=float)
            if d.shape != (design.DAC_BITS, 2):
                raise ValueError(f"Plant: dac_bit_delays must hold {design.DAC_BITS} (on, off) pairs, "
                                 f"not an array of shape {d.shape}")
            if not np.all(np.isfinite(d)) or np.any(d < 0) or np.any(d >= T_REF):
                raise ValueError("Plant: every dac_bit_delays entry must lie in [0, T_REF)")
            self.dac_bit_delays = tuple((float(a), float(b)) for a, b in d)
        if not np.isfinite(self.freq_scale) or self.freq_scale <= 0:
            raise ValueError("Plant: freq_scale must be > 0")
        for name in ("drift_hz_per_s", "drift_start_s"):
            v = getattr(self, name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not np.isfinite(v):
                raise ValueError(f"Plant: {name} must be a finite number, not {v!r}")
        if self.drift_start_s < 0:
            raise ValueError("Plant: drift_start_s must be >= 0")
        if self.drift_stop_s is not None:
            v = self.drift_stop_s
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not np.isfinite(v) or v < self.drift_start_s:
                raise ValueError(f"Plant: drift_stop_s must be None or a time >= drift_start_s, not {v!r}")
        if self.dac_codes is not None:
            d = np.array(self.dac_codes, dtype=float)
            if d.shape != (1 << design.DAC_BITS,) or not np.all(np.isfinite(d)):
                raise ValueError(f"Plant: dac_codes must hold {1 << design.DAC_BITS} finite effective codes, not an "
                                 f"array of shape {d.shape}")
            d.setflags(write=False)
            self.dac_codes = d
        if self.dac_split is not None:
            if not all(callable(getattr(self.dac_split, m, None)) for m in ("reset", "code", "state")):
                raise ValueError("Plant: dac_split must have the methods reset(), code(K) and state()")
            if self.dac_codes is not None or self.dac_bit_delays is not None:
                raise ValueError("Plant: dac_split does not go with dac_codes or dac_bit_delays (the split's DAC has "
                                 "no bit-by-bit change of the 10-bit code)")
        self.supply_steps = _pairs(self.supply_steps, "supply_steps", lambda t, v: t >= 0)
        self.supply_response = _pairs(self.supply_response, "supply_response", lambda g, tau: tau >= 0)
        moves = tuple(tuple(m) for m in self.duty_moves)
        ks = [m[0] for m in moves]
        if (any(len(m) != 2 for m in moves) or any(isinstance(k, bool) or not isinstance(k, int) or k < 0 for k in ks)
                or ks != sorted(set(ks))
                or any(not isinstance(d, (int, float)) or not np.isfinite(d) for _, d in moves)):
            raise ValueError(f"Plant: duty_moves must be (edge, duty0) pairs at increasing whole edges >= 0, "
                             f"not {self.duty_moves!r}")
        self.duty_moves = tuple((int(k), float(d)) for k, d in moves)

    def drift_hz(self, t):
        """The drift's frequency offset (Hz, added to every frequency) at time t (seconds): a ramp from drift_start_s,
        held from drift_stop_s on."""
        if self.drift_stop_s is not None:
            t = min(t, self.drift_stop_s)
        return self.drift_hz_per_s * max(0.0, t - self.drift_start_s)

    def supply_hz(self, t):
        """The supply's frequency offset (Hz, added to every frequency) at time t (s): supply_steps through
        supply_response."""
        out = 0.0
        for t0, dv in self.supply_steps:
            if t >= t0:
                for g, tau in self.supply_response:
                    out += dv * g * (1.0 if tau == 0 else -np.expm1(-(t - t0) / tau))
        return out

    def supply_mean_hz(self, a, b):
        """The mean of supply_hz over [a, b] (s; b > a), exactly (the phase it adds over the interval)."""
        if not b > a:
            raise ValueError("Plant.supply_mean_hz: needs b > a")
        area = 0.0
        for t0, dv in self.supply_steps:
            if b <= t0:
                continue
            u0, u1 = max(a, t0) - t0, b - t0
            for g, tau in self.supply_response:
                if tau == 0:
                    area += dv * g * (u1 - u0)
                else:
                    area += dv * g * ((u1 - u0) + tau * (np.exp(-u1 / tau) - np.exp(-u0 / tau)))
        return area / (b - a)

    def rate_eff(self, band, code_eff):
        """fb cycles a second at a band and an effective table code (a float on the table's code axis)."""
        return self.freq_scale * self.tuning.freq(band, code_eff) / N_DIV

    def rate(self, band, code):
        """fb cycles a second at a band and code (with dac_codes: at the die's effective code of the whole code). With
        dac_split a code's rate depends on the split's state, which the Loop holds: this raises."""
        if self.dac_split is not None:
            raise ValueError("Plant: with dac_split the rate of a code depends on the split's state (Loop holds it)")
        if self.dac_codes is not None:
            c = int(code)
            if c != code or not 0 <= c < self.dac_codes.size:
                raise ValueError(f"Plant: with dac_codes the code must be a whole code 0..{self.dac_codes.size - 1}, "
                                 f"not {code!r}")
            code = self.dac_codes[c]
        return self.freq_scale * self.tuning.freq(band, code) / N_DIV

    def code_changes(self, old, new):
        """The bit-by-bit change from code old to code new (dac_bit_delays): [(delay_s, code from then on)],
        in increasing delay, the last one being new; [] when old == new. Bits with equal delays change
        together."""
        if self.dac_bit_delays is None:
            raise ValueError("Plant: code_changes needs dac_bit_delays")
        old, new = int(old), int(new)
        times = {}
        for k in range(design.DAC_BITS):
            a, b = (old >> k) & 1, (new >> k) & 1
            if a != b:
                times.setdefault(self.dac_bit_delays[k][0 if b else 1], []).append(k)
        out, code = [], old
        for t in sorted(times):
            for k in times[t]:
                code ^= 1 << k
            out.append((t, code))
        return out

    def duty0_at(self, k=None):
        """The duty at the centre code at reference edge k (duty0 before the first of duty_moves; k None: duty0)."""
        d = self.duty0
        if k is not None:
            for k_m, d_m in self.duty_moves:
                if k_m <= k:
                    d = d_m
        return d

    def duty(self, trim, k=None):
        """The duty of clk_out at a trim code (at reference edge k, after any of duty_moves before it)."""
        return self.duty0_at(k) - self.trim_step * (trim - (1 << (design.TRIM_BITS - 1)))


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


def _pairs(value, name, ok):
    """A tuple of (float, float) pairs from value, each finite and ok(a, b); raises ValueError otherwise."""
    try:
        pairs = tuple(tuple(x) for x in value)
    except TypeError:
        raise ValueError(f"Plant: {name} must be a sequence of pairs, not {value!r}") from None
    out = []
    for x in pairs:
        if (len(x) != 2 or any(isinstance(v, bool) or not isinstance(v, (int, float, np.floating)) for v in x)
                or not all(np.isfinite(x)) or not ok(*x)):
            raise ValueError(f"Plant: {name}: {x!r} is not a valid pair")
        out.append((float(x[0]), float(x[1])))
    return tuple(out)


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


class Loop:
    """The plant side of one run, stepped a reference edge at a time around any logic (egal.ctrl.Ctrl, or the
    RTL in a bench). For each reference edge k in turn:

        ev = loop.advance(k)          the ring runs from the previous edge to t_ref[k]: ev holds t_s, the fb
                                      edges placed on the way (fb_edges_s), stopped (no reference edge: the
                                      logic is not clocked), err_s and the decision at this edge, and the
                                      logic's inputs for this edge (rst_n, early, n_fb, duty_hi, we, addr, wdata)
        loop.settle(band, dac, trim)  the logic's outputs after the edge (not called for a stopped edge)

    n_fb counts the fb edges since the last reset release up to the falling edge before this edge (midway
    between the previous edge that clocked the logic and this one; the release falls at the falling edge before
    the first edge out of reset, so that edge gets 0); a bench that places the edges itself may count them
    itself from fb_edges_s. The plant's drift (Plant.drift_hz) is taken at the middle of each interval and held
    through it; the supply's offset (Plant.supply_hz, from supply_steps and supply_response) by its exact mean
    over the interval (Plant.supply_mean_hz), and at the edge by its value there."""

    def __init__(self, plant, *, n_cycles, seed, writes=None, reset_edges=(), stopped=(), phi0=0.5):
        self.p = plant
        rng = np.random.default_rng(seed)
        self.ref_noise = plant.ref_jitter_s * rng.standard_normal(n_cycles)
        self.osc_noise = plant.osc_jitter_s * rng.standard_normal(n_cycles)
        k_all = np.arange(n_cycles)
        self.t_ref = k_all * T_REF + self.ref_noise
        if plant.ref_pm_s:
            self.t_ref = self.t_ref + plant.ref_pm_s * np.sin(2 * np.pi * plant.ref_pm_hz * k_all * T_REF)
        self.writes = dict(writes or {})
        self.reset_edges, self.stopped = set(reset_edges), set(stopped)
        self.phi = phi0
        self.split = plant.dac_split
        if self.split is None:
            self.rate_old = self.rate_new = plant.rate(8, 1 << (design.DAC_BITS - 1))   # the reset outputs
        else:
            self.split.reset()                                    # the split's first code: the reset code
            self.rate_old = self.rate_new = plant.rate_eff(8, self.split.code(1 << (design.DAC_BITS - 1)))
        self.rst_now = 0
        self.bc_old = self.bc_new = (8, 1 << (design.DAC_BITS - 1))                # (band, code) likewise
        self.trim = 1 << (design.TRIM_BITS - 1)
        self.decisions, self.in_reset, self.t_prev = [], True, None
        self.fb_total, self.pending, self.t_clk, self.released_n = 0, [], None, None

    def advance(self, k):
        p, t = self.p, self.t_ref[k]
        fb = []
        if self.t_prev is not None:
            dt = t - self.t_prev
            ts = self.t_prev + min(p.dac_settle, dt)
            noise_rate = self.osc_noise[k] * self.rate_new / dt     # timing noise as phase, spread evenly
            noise_rate += p.drift_hz(self.t_prev + dt / 2) / N_DIV   # the drift, held through the interval
            if p.supply_steps:
                noise_rate += p.supply_mean_hz(self.t_prev, t) / N_DIV   # the supply, its mean over the interval
            if p.dac_bit_delays is None:
                segments = ((self.t_prev, ts, self.rate_old + noise_rate), (ts, t, self.rate_new + noise_rate))
            else:
                segments = self._bit_segments(ts, t, noise_rate)
            for a, b, r in segments:
                if b <= a:
                    continue
                phi_b = self.phi + r * (b - a)
                for m in range(int(np.floor(self.phi)) + 1, int(np.floor(phi_b)) + 1):
                    fb.append(a + (m - self.phi) / r)
                self.phi = phi_b
            self.rate_old = self.rate_new
        self.t_prev = t
        self.fb_total += len(fb)
        self.pending += fb
        ev = {"k": k, "t_s": t, "fb_edges_s": fb, "stopped": k in self.stopped}
        if ev["stopped"]:
            return ev
        # the fb edges up to the falling edge before this edge (one that coincides counts at the next)
        t_fall = t - T_REF / 2 if self.t_clk is None else (self.t_clk + t) / 2
        n_fall = self.fb_total - sum(1 for tf in self.pending if tf >= t_fall)
        self.pending, self.t_clk = [], t
        frac = self.phi - np.floor(self.phi)
        r_now = self.rate_old + (p.drift_hz(t) + (p.supply_hz(t) if p.supply_steps else 0.0)) / N_DIV
        err = (1.0 - frac) / r_now if frac >= 0.5 else -frac / r_now
        e = int(err + p.det_offset_s > 0)
        self.decisions.append(e)
        early_in = self.decisions[-1 - p.latency] if len(self.decisions) > p.latency else 0
        rst = 0 if k in self.reset_edges else 1
        self.rst_now = rst
        if rst == 0:
            self.in_reset, self.released_n = True, None
        elif self.in_reset:
            self.in_reset = False
            self.released_n = n_fall                 # released at the falling edge before this edge
        n_fb = 0 if self.released_n is None else n_fall - self.released_n
        duty_hi = int(p.duty(self.trim, k) > 0.5 + p.duty_offset)
        a_d = self.writes.get(k)
        ev.update(err_s=err, decision=e, rst_n=rst, early=early_in, n_fb=n_fb, duty_hi=duty_hi,
                  we=1 if a_d else 0, addr=a_d[0] if a_d else 0, wdata=a_d[1] if a_d else 0)
        return ev

    def _bit_segments(self, ts, t, noise_rate):
        """(start, end, rate) pieces of the interval from t_prev to t with dac_bit_delays: the band changes
        at ts (dac_settle after the edge, 700 ps by default, where the transistors' band pins switch at some
        440 ps: see Plant, for why bench loop's comparison is not moved by it), the code bit by bit
        (Plant.code_changes)."""
        p, t0 = self.p, self.t_prev
        (b_old, c_old), (b_new, c_new) = self.bc_old, self.bc_new
        events = [(min(d, t - t0), "code", c) for d, c in p.code_changes(c_old, c_new)]
        if b_new != b_old:
            events.append((ts - t0, "band", b_new))
        events.sort(key=lambda e: e[0])
        band, code, start, out = b_old, c_old, t0, []
        for d, what, v in events:
            out.append((start, t0 + d, p.rate(band, code) + noise_rate))
            start = t0 + d
            if what == "code":
                code = v
            else:
                band = v
        out.append((start, t, p.rate(band, code) + noise_rate))
        self.bc_old = self.bc_new
        return out

    def settle(self, band, dac, trim):
        if self.split is None:
            self.rate_new = self.p.rate(band, dac)
        else:
            if self.rst_now == 0:
                self.split.reset()                   # the logic in reset: the split too (its next code centres it)
            self.rate_new = self.p.rate_eff(band, self.split.code(dac))
        self.bc_new = (int(band), int(dac))
        self.trim = trim


def programming(mode, preset_band, preset_code, regs, events, rst_edges):
    """The register writes by edge (the wrapper's schedule: from the third edge after the release, edge
    rst_edges + 2: the registers of regs that differ from their defaults, and CTRL when regs is given; in mode
    "preset" then PRESET and last CTRL with mode_preset and start, so that the sequencer starts at the next
    edge; in mode "cold" no start: the sequencer leaves its idle state 8 edges after the last write, or after
    the release with no write), the edges in reset and the edges with no reference, for run() and the benches."""
    evs = _events(events)
    words = ctrlmod._regs_dict(regs)
    prog = []
    if regs is not None:
        for name, value in words.items():
            if value != ctrlmod.DEFAULTS[name] or name == "CTRL":
                prog.append((ctrlmod.ADDR[name], value))
    if mode == "preset":
        prog = [p for p in prog if p[0] not in (ctrlmod.ADDR["CTRL"], ctrlmod.ADDR["PRESET"])] + [
            (ctrlmod.ADDR["PRESET"], ctrlmod.preset_word(int(preset_band), int(preset_code))),
            (ctrlmod.ADDR["CTRL"], words["CTRL"] | ctrlmod.CTRL_MODE_PRESET | ctrlmod.CTRL_START)]
    writes = {rst_edges + 2 + i: ad for i, ad in enumerate(prog)}
    reset_edges, stopped = set(range(rst_edges)), set()
    for ev in evs:
        if ev[0] == "write":
            writes[ev[1]] = (ev[2], ev[3])
        elif ev[0] == "reset":
            reset_edges |= set(range(ev[1], ev[1] + ev[2]))
        else:
            stopped |= set(range(ev[1], ev[1] + ev[2]))
    return writes, reset_edges, stopped


def run(plant, *, n_cycles, seed, mode="cold", preset_band=None, preset_code=None, step_s=0.0, regs=None,
        events=(), rst_edges=4, settle_frac=0.2):
    """Run the loop for n_cycles reference periods (edges 0 .. n_cycles-1) with egal.ctrl.Ctrl as the logic
    and return a Trace.

    mode "cold": band search from reset. mode "preset": the registers take preset_band and preset_code (and
    the mode bit) as the cosim wrapper writes them, and the phase is placed so that err = step_s at the edge
    where the filter starts (step_s = None: not placed). regs: register words by name (egal.ctrl.DEFAULTS'
    names), written from the third edge after the release, before the presets.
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
    writes, reset_edges, stopped = programming(mode, preset_band, preset_code, regs, events, rst_edges)

    def simulate(phi0):
        c = ctrlmod.Ctrl()
        loop = Loop(plant, n_cycles=n_cycles, seed=seed, writes=writes, reset_edges=reset_edges,
                    stopped=stopped, phi0=phi0)
        rec = {n: [] for n in ("t", "err", "early", "code", "band", "gear", "lock", "lol", "cal_fail", "trim",
                               "dcc_done", "state", "word", "nfb", "inputs", "split")}
        fb_edges = []
        start_index = -1
        rate_start = None
        for k in range(n_cycles):
            ev = loop.advance(k)
            fb_edges += ev["fb_edges_s"]
            if ev["stopped"]:
                continue
            inp = (ev["rst_n"], ev["early"], ev["n_fb"], ev["duty_hi"], ev["we"], ev["addr"], ev["wdata"])
            state_before = c.state
            c.edge(*inp)
            loop.settle(c.band, c.dac, c.trim)
            if start_index < 0 and state_before in (ctrlmod.S_BIAS, ctrlmod.S_IDLE, ctrlmod.S_CAL) and c.state == ctrlmod.S_ACQ:
                start_index = len(rec["t"])
                rate_start = loop.rate_new
            if plant.dac_split is not None:
                rec["split"].append(tuple(plant.dac_split.state()))
            for n, v in (("t", ev["t_s"]), ("err", ev["err_s"]), ("early", ev["decision"]), ("code", c.dac),
                         ("band", c.band), ("gear", c.gear), ("lock", c.lock), ("lol", c.lol),
                         ("cal_fail", c.cal_fail), ("trim", c.trim), ("dcc_done", c.dcc_done), ("state", c.state),
                         ("word", c.word()), ("nfb", ev["n_fb"]), ("inputs", inp)):
                rec[n].append(v)
        return rec, np.array(fb_edges), start_index, rate_start

    phi0 = 0.5
    rec, fbe, start, r_start = simulate(phi0)
    if mode == "preset" and start >= 0 and step_s is not None:
        # place the step: shift the ring's starting phase (the run before the start is open loop)
        err0 = rec["err"][start]
        if plant.dac_split is None:
            r = plant.rate(rec["band"][start], rec["code"][start])
        else:
            r = r_start                      # the split's rate after that edge, as the Loop applied it
        phi0 = phi0 - (step_s - err0) * r
        rec, fbe, start, _ = simulate(phi0)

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
    tr.extra["phi0"] = phi0
    if plant.dac_split is not None:
        tr.extra["dac_split"] = np.array(rec["split"], dtype=np.int64).reshape(-1, 2)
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
          code_offsets=tuple(range(-80, 81, 16)), fractions=(0.0, 0.25, 0.5, 0.75), n_cycles=200, seed=1,
          hold=64, pp_max_s=20e-12, regs=None, settles=None):
    """The handover sweep: preset mode from the band nearest 5 GHz, codes offset from the 5 GHz code by
    code_offsets, the 5 GHz code's fraction set to each of fractions (by a small freq_scale), and phase steps of
    both signs. A case is locked when the last `hold` cycles hold err within pp_max_s peak to peak and no
    fb cycle was slipped in them. Returns (locked, run, misses): misses lists (step_s, offset, fraction,
    cause). A list passed as settles gets the settle_cycles of each locked case."""
    band, c5 = preset_for(plant.tuning)
    locked = ran = 0
    misses = []
    if settles is None:
        settles = []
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
    return locked, ran, misses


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


# ----------------------------------------------------------------------------------------------- command line
def _main(argv=None):
    """python3 -m egal.cycle sweep|transfer CORNER [OSC_JITTER_PS]: the handover sweep or the tracking gear's
    jitter transfer at a corner's measured tuning table, with seeded noise (the figures of docs/notes/logic-gains.md)."""
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m egal.cycle", description=_main.__doc__)
    ap.add_argument("what", choices=("sweep", "transfer"))
    ap.add_argument("corner", choices=tuple(TABLE_TEMP))
    ap.add_argument("osc_ps", nargs="?", type=float, default=1.0)
    ap.add_argument("--cycles", type=int, default=250)
    ap.add_argument("--temp", type=int, default=None, help="the table's temperature (C)")
    a = ap.parse_args(argv)
    p = Plant(corner_tuning(a.corner, a.temp), osc_jitter_s=a.osc_ps * 1e-12, ref_jitter_s=0.285e-12)
    if a.what == "sweep":
        settles = []
        locked, ran, misses = sweep(p, n_cycles=a.cycles, settles=settles)
        s = np.array(settles)
        print(f"{a.corner}: locked {locked} of {ran} (osc {a.osc_ps} ps, {a.cycles} cycles); settle cycles of the "
              f"locked: median {np.median(s):.0f}, 90th percentile {np.percentile(s, 90):.0f}, max {s.max()}")
        for m in misses:
            print(f"  miss: step {m[0] * 1e12:+.0f} ps, preset {m[1]:+d} codes, fraction {m[2]:.2f}: {m[3]}")
        # the settle aim: +-150 ps at the nearest codes, noiseless
        b, c5 = preset_for(p.tuning)
        out, g3 = [], []
        for frac in (0.0, 0.25, 0.5, 0.75):
            scale = design.F_TARGET / p.tuning.freq(b, np.floor(c5) + frac)
            q = Plant(p.tuning, freq_scale=scale)
            for off in (0, 1):
                for sg in (1, -1):
                    tr = run(q, n_cycles=160, seed=2, mode="preset", preset_band=b,
                             preset_code=int(np.floor(c5)) + off, step_s=sg * 150e-12)
                    out.append(tr.settle_cycles)
                    k3 = np.nonzero(tr.gear[tr.start_index:] == 3)[0]
                    g3.append(int(k3[0]) if k3.size else -1)
        out, g3 = np.array(out), np.array(g3)
        print(f"  settle from +-150 ps at the two codes around 5 GHz, noiseless: {out.tolist()} (median "
              f"{np.median(out):.1f}, within 15 cycles: {int(np.sum((out >= 0) & (out <= 15)))} of {out.size})")
        print(f"  cycles from the start to the tracking gear in those runs: {g3.tolist()} (median {np.median(g3):.1f}, "
              f"max {g3.max()})")
    else:
        fs = np.array([0.5, 1, 1.5, 2, 3, 4, 5, 6, 8, 10, 14]) * 1e6
        Hs, rs = [], []
        for seed in (3, 4, 5):
            H, rms = jitter_transfer(p, fs, amp_s=2e-12, n_cycles=25000, seed=seed)
            Hs.append(H)
            rs.append(rms)
        db = 20 * np.log10(np.mean(Hs, axis=0))
        sigma = float(np.mean(rs))
        i = np.nonzero(db < -3)[0]
        bw = float("nan")
        if i.size and i[0] > 0:
            j = i[0]
            bw = float(np.exp(np.interp(-3, [db[j], db[j - 1]], [np.log(fs[j]), np.log(fs[j - 1])])))
        print(f"{a.corner}: osc {a.osc_ps} ps: rms err {sigma * 1e12:.2f} ps (K_bb = sqrt(2/pi)/sigma = "
              f"{np.sqrt(2 / np.pi) / sigma * 1e-12:.3f} /ps), -3 dB {bw / 1e6:.2f} MHz, peak {db.max():.2f} dB")
        print("  |H| dB: " + " ".join(f"{f / 1e6:g} MHz {d:+.2f}" for f, d in zip(fs, db)))


if __name__ == "__main__":
    _main()

"""The cases of bench logic: the logic's loops closed around the cycle model (egal.cycle), each with the outcome
expected of it written here, before it runs.

A case is a plant (egal.cycle.Plant on a corner's tuning), a start (cold, or preset band and code with a phase
step), events (egal.cycle.run's), a number of reference cycles, and expect(rec) -> list of the expectations that
failed (empty: the case passed). rec holds the per-edge record of the run (numpy arrays: k, err_s, band, dac, trim,
gear, lock, lol, cal_fail, dcc_done, state, nfb: the fb edges counted since the reset's release up to the falling
edge before each edge, what fb_counter's first flop took there) and the plant. On top of its expectations every
case is compared edge by edge with egal.ctrl (any difference fails it).

A cycle slip, from the record: the fb edges between two falling edges of clk_ref (nfb[i] - nfb[i-1]) are not 1.
The logic judges that count at edge i + 1 (fb_counter's latency), in the state after edge i; a slip judged in
TRACK, TRIM or DONE must drop lock at that edge (lock[i + 1] = 0), raise the sticky lol one edge later
(lol[i + 2] = 1) and send the sequencer back to acquisition (state[i + 2] ACQ, or CAL at a rail).

The tunings: egal.cycle.corner_tuning, bench dco's measured tables of each corner (tests/cases/tuning_*.csv), and
for the band-search cases the synthetic tables of benches/logic_tb/overlap_tables.py (tests/cases/tuning_overlap_*.csv:
adjacent bands overlapping by 10 to 15 %, the specification's least, with 5 GHz placed where each case needs it).
Noise: a seeded random walk of 0.5 ps rms a reference cycle on the ring and 0.285 ps rms of white jitter on the
reference (the specification's -150 dBc/Hz floor at 312.5 MHz over the Nyquist band), so the cases run with the
kind of noise the loop will see.
"""

from dataclasses import dataclass, field

import numpy as np

from egal import ctrl, cycle, design
from egal.tuning import Tuning

T = design.T_REF
OSC_J, REF_J = 0.5e-12, 0.285e-12
TUNING = {c: cycle.corner_tuning(c) for c in ("typical", "slow", "fast")}
OVERLAP = {n: Tuning.from_csv(cycle.TABLE_DIR / f"tuning_overlap_{n}.csv")
           for n in ("above_mid", "overlap", "mid_up_a", "mid_up_b", "mid_down", "gap")}
OFF_1P5 = 80      # codes: about 1.5 % in frequency at the 10-bit step (0.7 .. 0.93 MHz a code at 5 GHz)


@dataclass
class Case:
    name: str
    plant: cycle.Plant
    n_cycles: int
    mode: str = "cold"
    preset_band: int = None
    preset_code: int = None
    step_s: float = None
    events: tuple = ()
    expect: object = None           # function(rec) -> list of failed expectations
    expects_cal_fail: bool = False
    seed: int = 1
    about: str = ""
    regs: dict = field(default=None)


def plant(corner, **kw):
    tuning = OVERLAP[corner[len("overlap_"):]] if corner.startswith("overlap_") else TUNING[corner]
    return cycle.Plant(tuning, osc_jitter_s=kw.pop("osc", OSC_J), ref_jitter_s=REF_J, **kw)


# ------------------------------------------------------------------------------------------------ checks
def held(rec, n=64, pp_max=20e-12):
    e = rec["err_s"][-n:]
    pp = float(e.max() - e.min())
    return [] if pp <= pp_max else [f"phase not held: {pp * 1e12:.1f} ps peak to peak over the last {n} cycles"]


def ends_locked(rec, n=64):
    bad = []
    if not np.all(rec["lock"][-n:] == 1):
        bad.append(f"lock is not 1 through the last {n} cycles")
    if rec["lol"][-1] != 0:
        bad.append("lol is 1 at the end")
    if np.any(rec["cal_fail"] == 1):
        bad.append("cal_fail was raised")
    return bad


def in_tracking(rec, n=64):
    return [] if np.all(rec["gear"][-n:] == 3) else [f"not in the tracking gear through the last {n} cycles"]


def expected_band(tuning, scale=1.0):
    """The band the search must end in: the slowest band fast enough at the mid code (bands are monotonic)."""
    mid = 1 << (design.DAC_BITS - 1)
    fast = [b for b in tuning.bands() if scale * tuning.freq(b, mid) >= design.F_TARGET]
    return max(fast) if fast else 0


def cold_expect(corner):
    def expect(rec):
        bad = ends_locked(rec, 256) + held(rec) + in_tracking(rec)
        tu = TUNING[corner]
        b_exp = expected_band(tu)
        # within one band of the exact answer: the band steps' count resolves 1/32 near a band's edge
        if abs(int(rec["band"][-1]) - b_exp) > 1:
            bad.append(f"band {rec['band'][-1]}, expected {b_exp} (+-1)")
        return bad + code_lock_trim(rec, tu, int(rec["band"][-1]))
    return expect


def code_lock_trim(rec, tuning, band, scale=1.0):
    """The end of a cold start: the mean code over the last 256 cycles within one code of the band's 5 GHz code (of the
    table scaled in frequency by scale, the plant's freq_scale), lock by the specification's 20 us, the duty trim
    done."""
    bad = []
    c5 = tuning.code_for(band, design.F_TARGET / scale)
    mean_code = rec["dac"][-256:].mean()
    if abs(mean_code - c5) > 1.0:
        bad.append(f"mean code {mean_code:.2f} over the last 256 cycles, 5 GHz code {c5:.2f}")
    t_lock = rec["lock_time_s"]
    if not t_lock <= 20e-6:
        bad.append(f"lock at {t_lock * 1e6:.2f} us, the specification's limit is 20 us")
    if rec["dcc_done"][-1] != 1:
        bad.append("the duty trim did not end")
    return bad


def band_expect(table, band, scale=1.0):
    """A cold start on a synthetic overlap table (scaled in frequency by scale) that must end locked in the given band
    (the one the search must end in: it holds 5 GHz), at a mean code within one code of its 5 GHz code, by the
    specification's 20 us."""
    def expect(rec):
        bad = ends_locked(rec, 256) + held(rec) + in_tracking(rec)
        got = int(rec["band"][-1])
        if got != band:
            bad.append(f"band {got}, expected {band}")
        rest = code_lock_trim(rec, OVERLAP[table], band, scale)
        if got != band:           # the code is judged in the band that holds the target only
            rest = [b for b in rest if not b.startswith("mean code")]
        return bad + rest
    return expect


def preset_expect(rec):
    return held(rec) + in_tracking(rec)


def ref_stop_expect(k_stop, k_clear):
    def expect(rec):
        bad = []
        idx = rec["k"]
        before = rec["lock"][idx < k_stop]
        if not before.size or before[-1] != 1:
            bad.append("not locked before the reference stopped")
        if np.any(rec["lol"][idx < k_stop] == 1):
            bad.append("lol rose before the reference stopped")
        after = idx >= k_stop
        if not np.any(rec["lol"][after] == 1):
            bad.append("no loss of lock after the reference stopped")
        if rec["lock"][idx == k_clear][0] != 1:
            bad.append(f"not locked again when lol is cleared (edge {k_clear})")
        return bad + lol_sticky(rec, k_clear) + ends_locked(rec) + held(rec)
    return expect


LOCKED_STATES = (ctrl.S_TRACK, ctrl.S_TRIM, ctrl.S_DONE)


def judged_slips(rec):
    """Indexes i (into the record) of the slips that the logic judges in TRACK, TRIM or DONE (module docstring)."""
    n = np.asarray(rec["nfb"], dtype=np.int64)
    d = np.diff(n)                                  # d[i - 1]: the fb edges between the falling edges before i-1, i
    i = np.arange(1, n.size)
    st = np.asarray(rec["state"])
    sel = (d != 1) & (i + 2 < n.size) & np.isin(st[i], LOCKED_STATES) & (d >= 0)
    return i[sel]


def slips_seen(rec):
    """Every judged slip drops lock at once, raises lol an edge later and leaves for acquisition."""
    bad = []
    for i in judged_slips(rec):
        if rec["lock"][i + 1] != 0 or rec["lol"][i + 2] != 1 or rec["state"][i + 2] not in (ctrl.S_ACQ, ctrl.S_CAL):
            bad.append(f"a slip at edge {rec['k'][i]} (state {rec['state'][i]}): lock {rec['lock'][i + 1]} after "
                       f"the next edge, lol {rec['lol'][i + 2]} and state {rec['state'][i + 2]} after the one after")
    return bad[:3] + ([f"... {len(bad) - 3} more"] if len(bad) > 3 else [])


def lol_sticky(rec, clear_at=None):
    """lol, once 1, stays 1 to the end (or up to the STATUS clear written at edge clear_at, and is 0 from that edge
    on: the write clears it at its own edge)."""
    lol, k = np.asarray(rec["lol"]), np.asarray(rec["k"])
    on = np.nonzero(lol == 1)[0]
    if on.size == 0:
        return ["lol never rose"]
    first = on[0]
    if clear_at is None:
        return [] if np.all(lol[first:] == 1) else [f"lol fell after edge {k[first]} with no clear"]
    bad = []
    if not np.all(lol[first:][k[first:] < clear_at] == 1):
        bad.append(f"lol fell between edge {k[first]} and the clear written at edge {clear_at}")
    if not np.all(lol[k >= clear_at] == 0):
        bad.append(f"lol is not 0 from the clear written at edge {clear_at} on")
    return bad


def slip_forced_expect(min_slips):
    def expect(rec):
        bad = []
        n = judged_slips(rec).size
        if n < min_slips:
            bad.append(f"{n} slips judged in the tracking states, expected {min_slips} or more (the loop cannot "
                       "pull in with the tracking gear forced)")
        bad += slips_seen(rec) + lol_sticky(rec)
        if np.any(rec["lock"] == 1):
            bad.append(f"lock was 1 on {int(np.sum(rec['lock'] == 1))} edges while the loop slipped")
        return bad
    return expect


def drift_code(rec, tol, tail=256):
    """The mean code over the last `tail` edges is within tol of the code that runs at 5 GHz with the drift of the
    middle of that stretch (the tuning's exact code at 5 GHz minus the drift: the drift was applied, with its sign)."""
    p = rec["plant"]
    t_mid = (rec["k"][-1] - tail / 2) * T
    want = p.tuning.code_for(int(rec["band"][-1]), (design.F_TARGET - p.drift_hz(t_mid)) / p.freq_scale)
    got = float(rec["dac"][-tail:].mean())
    return [] if abs(got - want) <= tol else [f"mean code {got:.2f} over the last {tail} edges, the drifted 5 GHz "
                                              f"code {want:.2f} (+-{tol})"]


def drift_slow_expect(k_drift):
    def expect(rec):
        bad = []
        k = rec["k"]
        if rec["lock"][k == k_drift][0] != 1:
            bad.append(f"not locked when the drift starts (edge {k_drift})")
        if not np.all(rec["lock"][k >= k_drift] == 1):
            bad.append("lock dropped during the drift")
        if np.any(rec["lol"] == 1):
            bad.append("lol rose")
        d = np.diff(np.asarray(rec["nfb"], dtype=np.int64))
        if np.any(d[k[1:] >= k_drift] != 1):
            bad.append(f"{int(np.sum(d[k[1:] >= k_drift] != 1))} cycle slips during the drift")
        return bad + held(rec) + in_tracking(rec) + drift_code(rec, 0.5)
    return expect


def drift_fast_expect(k_drift, min_returns):
    def expect(rec):
        bad = []
        k, st, g = rec["k"], np.asarray(rec["state"]), np.asarray(rec["gear"])
        if rec["lock"][k == k_drift][0] != 1:
            bad.append(f"not locked when the drift starts (edge {k_drift})")
        # each loss of lock (a slip, or a run beyond run_max before a slip) leaves for ACQ in gear 0
        leave = np.nonzero(np.isin(st[:-1], LOCKED_STATES) & ~np.isin(st[1:], LOCKED_STATES))[0] + 1
        if leave.size < min_returns:
            bad.append(f"{leave.size} returns to acquisition, expected {min_returns} or more")
        wrong = [int(k[j]) for j in leave if st[j] != ctrl.S_ACQ or g[j] != 0]
        if wrong:
            bad.append(f"left the tracking states for another state than ACQ in gear 0 at edges {wrong[:5]}")
        return bad + slips_seen(rec) + lol_sticky(rec) + drift_code(rec, 1.5)
    return expect


def cal_fail_expect(rec):
    bad = []
    if rec["cal_fail"][-1] != 1:
        bad.append("cal_fail is not 1 at the end")
    if rec["state"][-1] != ctrl.S_FAIL:
        bad.append(f"sequencer state {rec['state'][-1]}, expected FAIL ({ctrl.S_FAIL})")
    if np.any(rec["lock"] == 1):
        bad.append("lock asserted although calibration cannot succeed")
    return bad


def duty_trim_answer(p, k=None):
    """The trim the binary search must end at: the largest code whose duty (at edge k: egal.cycle.Plant.duty) is
    still above the detector's threshold 50% + duty_offset (duty falls by trim_step a code), or 0 when none is."""
    above = [t for t in range(1 << design.TRIM_BITS) if p.duty(t, k) > 0.5 + p.duty_offset]
    return max(above) if above else 0


def duty_trim_path(p, k=None):
    """The codes that the search shows, in order, from its start at the centre code to its end (a code held over
    two steps counted once): at the step of bit j the trial is the result so far with bit j set, kept when its
    duty (at edge k) is above the threshold; the last entry is the end, duty_trim_answer."""
    thr, r, path = 0.5 + p.duty_offset, 0, []
    for j in reversed(range(design.TRIM_BITS)):
        trial = r | 1 << j
        path.append(trial)
        if p.duty(trial, k) > thr:
            r = trial
    path.append(r)
    return [path[0]] + [c for i, c in enumerate(path[1:]) if c != path[i]]


def codes_shown(trim):
    """The trim codes of a record in order, each run of equal codes once."""
    t = [int(x) for x in trim]
    return t[:1] + [c for i, c in enumerate(t[1:]) if c != t[i]]


def trim_end_checks(p, got, k=None, what="the trim"):
    """The end of a search at edge k: the code is duty_trim_answer, and its duty lies above the detector's threshold
    by at most one code step (the one-sided end: rtl/dcc_search.sv) and within the specification's 50 +- 2%."""
    bad = []
    want = duty_trim_answer(p, k)
    if got != want:
        bad.append(f"{what} ends at {got}, expected {want} (duty {p.duty(got, k) * 100:.2f}%)")
    d, thr = p.duty(got, k), 0.5 + p.duty_offset
    if not thr < d <= thr + p.trim_step * (1 + 1e-9):
        bad.append(f"{what}: duty {d * 100:.3f}% is not within one step ({p.trim_step * 100:.2f}%) above the "
                   f"detector's threshold {thr * 100:.2f}%")
    if abs(d - 0.5) > 0.02:
        bad.append(f"{what}: duty {d * 100:.2f}% outside the specification's 50 +- 2%")
    return bad


def duty_expect(rec):
    """A preset start with the trim: the search shows the binary search's trials from the centre in order
    (TRIM_BITS of them) and ends at the answer, within one step above the threshold; dcc_done, locked."""
    bad = ends_locked(rec)
    p = rec["plant"]
    if rec["dcc_done"][-1] != 1:
        bad.append("dcc_done is not 1 at the end")
    path, shown = duty_trim_path(p), codes_shown(rec["trim"])
    if shown != path:
        bad.append(f"the trim showed {shown}, the search's trials from the centre are {path}")
    return bad + trim_end_checks(p, int(rec["trim"][-1]))


def retrim_expect(k_move, k_write):
    """The duty moved at edge k_move after the first trim ended; DCC written with the re-trim bit at k_write: the
    first trim holds (dcc_done, its answer) until the write, the duty then leaves 50 +- 2%, dcc_done is 0 from the
    edge after the write until the new search ends (the search's trials from the centre at the moved duty), the
    sequencer is in TRIM meanwhile and in DONE after, lock holds and lol stays 0 from before the write to the end,
    and the code ends at the moved duty's answer."""
    def expect(rec):
        bad = ends_locked(rec)
        p, k, st = rec["plant"], rec["k"], np.asarray(rec["state"])
        before = (k >= k_move - 32) & (k <= k_write)
        if not (np.all(rec["dcc_done"][before] == 1) and np.all(st[before] == ctrl.S_DONE)):
            bad.append(f"the first trim was not done (DONE, dcc_done) from edge {k_move - 32} to the write")
        got0 = int(rec["trim"][k == k_write][0])
        if not np.all(rec["trim"][before] == got0):
            bad.append("the trim moved before the re-trim was written")
        bad += trim_end_checks(p, got0, k_move - 1, "the first trim")
        if abs(p.duty(got0, k_move) - 0.5) <= 0.02:
            bad.append(f"the duty moved to {p.duty(got0, k_move) * 100:.2f}% at the first trim's code: within 50 +- 2%, "
                       "the case shows no need of a re-trim")
        after = k > k_write
        dd = rec["dcc_done"][after]
        on = np.nonzero(dd == 1)[0]
        if dd.size == 0 or dd[0] != 0 or on.size == 0:
            bad.append("dcc_done did not drop at the edge after the re-trim write, or did not rise again")
        else:
            n_run = int(on[0])
            if not np.all(dd[on[0]:] == 1):
                bad.append("dcc_done fell again after the re-trim ended")
            wait = 4 << (ctrl.DEFAULTS["DCC"] & 7)      # the write's wait: the register default (below)
            if n_run < design.TRIM_BITS * wait:
                bad.append(f"dcc_done was 0 for {n_run} edges only: less than the search's {design.TRIM_BITS} waits")
            if not np.all(st[after][:n_run] == ctrl.S_TRIM) or st[-1] != ctrl.S_DONE:
                bad.append("the sequencer was not in TRIM while the re-trim ran and in DONE after it")
        held_from = k >= k_write - 64
        if not np.all(rec["lock"][held_from] == 1) or np.any(rec["lol"] == 1):
            bad.append("lock did not hold through the re-trim (or lol rose)")
        path, shown = duty_trim_path(p, k_write + 1), codes_shown(rec["trim"][k > k_write])
        if shown != path:
            bad.append(f"the re-trim showed {shown}, the search's trials from the centre are {path}")
        got = int(rec["trim"][-1])
        if got == got0:
            bad.append(f"the code did not follow the duty: {got} before and after the re-trim")
        return bad + trim_end_checks(p, got, int(k[-1]), "the re-trim")
    return expect


def gains_expect(k_write):
    def expect(rec):
        idx = rec["k"]
        pre = {n: rec[n][(idx < k_write) & (idx >= k_write - 200)] for n in ("err_s", "dac", "gear", "lock")}
        bad = held(pre, n=200) + in_tracking(pre, n=200)
        after = rec["dac"][-200:]
        # the tracking proportional step went from 1/2 code to 2 codes: the code now swings by 2 kp = 4
        if np.ptp(pre["dac"]) > 2:
            bad.append(f"the code swung by {np.ptp(pre['dac'])} before the write (expected at most 2)")
        if np.ptp(after) < 4:
            bad.append(f"the code swings by {np.ptp(after)} after the write (expected 4 or more)")
        bad += held(rec, n=200, pp_max=45e-12) + in_tracking(rec, n=200)
        if pre["lock"][-1] != 1:
            bad.append("not locked when the gains were written")
        if not np.all(rec["lock"][idx >= k_write] == 1):
            bad.append("lock dropped after the gain write")
        return bad
    return expect


def reset_expect(k_rst, n_rst):
    def expect(rec):
        idx = rec["k"]
        bad = []
        during = (idx >= k_rst) & (idx < k_rst + n_rst)
        if not (np.all(rec["band"][during] == 8) and np.all(rec["dac"][during] == 1 << (design.DAC_BITS - 1))):
            bad.append("outputs were not the register defaults during the reset")
        if not np.all(rec["lock"][during] == 0):
            bad.append("lock not cleared by the reset")
        return bad + held(rec) + in_tracking(rec)
    return expect


# ------------------------------------------------------------------------------------------------ the cases
def cases():
    out = []
    for corner in ("typical", "slow", "fast"):
        out.append(Case(f"cold_{corner}", plant(corner), 4900, expect=cold_expect(corner), seed=11,
                        about=f"cold start on the {corner} tuning: band and code search, gears, lock, trim"))
    b, c5 = cycle.preset_for(TUNING["typical"])
    c0 = int(round(c5))
    for sgn, nm in ((1, "plus"), (-1, "minus")):
        out.append(Case(f"freq_offset_{nm}", plant("typical"), 500, mode="preset", preset_band=b,
                        preset_code=c0 + sgn * OFF_1P5, step_s=0.0, expect=preset_expect, seed=12,
                        about=f"preset {sgn * OFF_1P5:+d} codes (about {sgn * 1.5:+.1f}% in frequency) from the "
                              "5 GHz code"))
    for sgn, nm in ((1, "plus"), (-1, "minus")):
        out.append(Case(f"phase_step_{nm}", plant("typical"), 400, mode="preset", preset_band=b, preset_code=c0,
                        step_s=sgn * 800e-12, expect=preset_expect, seed=13,
                        about=f"phase step of {sgn * 800:+d} ps at the 5 GHz code"))
    k_stop, k_clear = 1400, 2400
    out.append(Case("ref_stop", plant("typical"), 2700, mode="preset", preset_band=b, preset_code=c0, step_s=100e-12,
                    events=(("ref_stop", k_stop, 60), ("write", k_clear, 0x10, ctrl.STATUS_LOL_CLR)),
                    expect=ref_stop_expect(k_stop, k_clear), seed=14, regs={"CTRL": 2},
                    about="the reference stops for 60 periods while locked and restarts: loss of lock, relock; lol "
                          "stays 1 until STATUS bit 3 is written"))
    out.append(Case("cal_fail_slow", plant("typical", freq_scale=0.45), 3300, expect=cal_fail_expect,
                    expects_cal_fail=True, seed=15,
                    about="every band too slow (frequencies x 0.45: the fastest band tops out at 3.7 GHz)"))
    out.append(Case("cal_fail_fast", plant("typical", freq_scale=2.4), 3300, expect=cal_fail_expect,
                    expects_cal_fail=True, seed=16,
                    about="every band too fast (frequencies x 2.4: the slowest band starts at 6.1 GHz)"))
    # the trim search from both signs of duty error (12 steps of the model's 0.6% from the centre code), and near the
    # top rail of the range (the answer 62), each with its own detector offset (the design's sigma is 0.25% or less)
    st = cycle.Plant.trim_step
    for d0, off, nm, why in ((0.5 - 12 * st, 0.0037, "low", "12 steps low"), (0.5 + 12 * st, -0.0041, "high",
                             "12 steps high"), (0.5 + 30.4 * st, 0.0013, "rail", "30.4 steps high, near the top rail")):
        out.append(Case(f"duty_{nm}", plant("typical", duty0=d0, duty_offset=off), 1000, mode="preset",
                        preset_band=b, preset_code=c0, step_s=50e-12, expect=duty_expect, seed=17,
                        about=f"duty {d0 * 100:.2f}% at the centre trim ({why}), detector offset {off * 100:+.2f}%: the "
                              "search's trials from the centre, its end the largest code above the detector's "
                              "threshold, within one step above it and 50 +- 2%"))
    # a re-trim: the first trim ends some 25 edges after lock (lock near edge 667 in the cycle model, six waits of
    # the default 4 edges; the noise drawn, and with it the lock detector's windows, depend on the run's length);
    # the duty then moves by 4.5 steps (2.7%) at edge 1040, and DCC is written with the re-trim bit (and its
    # default wait) at edge 1100
    k_mv, k_rt = 1040, 1100
    out.append(Case("duty_retrim", plant("typical", duty0=0.5 + 3.3 * st, duty_offset=0.0022,
                                         duty_moves=((k_mv, 0.5 + 7.8 * st),)), 1400, mode="preset",
                    preset_band=b, preset_code=c0, step_s=50e-12, seed=17,
                    events=(("write", k_rt, 0x0A, ctrl.DEFAULTS["DCC"] | ctrl.DCC_RETRIM),),
                    expect=retrim_expect(k_mv, k_rt),
                    about=f"trimmed at a duty of {(0.5 + 3.3 * st) * 100:.2f}% at the centre code; at edge {k_mv} it "
                          f"moves by 4.5 steps (2.7%), and DCC written with the re-trim bit at edge {k_rt} runs the "
                          "search again with the loop locked: dcc_done drops, the code follows"))
    k_w = 1000
    word = ctrl.gain_field(18) | ctrl.gain_field(7, 3) << 7            # kp 2 codes, ki as the default (7/4096)
    out.append(Case("gain_write", plant("typical"), 1400, mode="preset", preset_band=b, preset_code=c0,
                    step_s=100e-12, events=(("write", k_w, 0x06, word),), expect=gains_expect(k_w), seed=18,
                    regs={"CTRL": 2},
                    about="a register write makes the tracking gear's proportional step 2 codes in mid-run: the "
                          "code swings by 4, the phase by three steps (about 3 ps), lock holds"))
    k_r, n_r = 600, 6
    prog = ((k_r + n_r + 2, 0x01, ctrl.preset_word(b, c0)),
            (k_r + n_r + 3, 0x00, ctrl.CTRL_MODE_PRESET | ctrl.CTRL_SKIP_TRIM | ctrl.CTRL_START))
    out.append(Case("reset_mid_run", plant("typical"), 1200, mode="preset", preset_band=b, preset_code=c0,
                    step_s=-100e-12,
                    events=(("reset", k_r, n_r),) + tuple(("write", k, a, d) for k, a, d in prog),
                    expect=reset_expect(k_r, n_r), seed=19, regs={"CTRL": 2},
                    about="rst_n low for 6 edges in mid-run, then the presets written again: defaults in reset, relock"))
    # the band search on tables at the specification's least overlap (10 to 15 %), 5 GHz placed by the table
    # above_mid's frequencies x 1.002 (5 GHz some 15 codes lower in band 7): unscaled, its band 6 lies within the
    # 32-cycle count's resolution of a fast verdict, and with the 2048 cycles of BIAS before the search (the ring's
    # phase at the search's start moved) it is counted slow and band 7 is taken at once: scaled, the case keeps the
    # wrong fast verdict and the retry it is here for (egal.cycle: retry at 1.001 to 1.003, seed 21)
    for name, table, band, n, about, scale in (
            ("band_above_mid", "above_mid", 7, 6500,
             "5 GHz at band 7's code 683 (the table x 1.002): above band 7's mid code, below band 6's bottom "
             "(overlap 10 %); the search at the mid code takes band 6, whose code search rails at 0 (code 0 counted "
             "fast): band 7 is retried", 1.002),
            ("band_overlap", "overlap", 6, 4300,
             "5 GHz in the middle of the overlap of bands 6 and 7 (15 %): band 6 at code 66, no retry", 1.0),
            ("band_mid_up_a", "mid_up_a", 7, 6500,
             "5 GHz 24 codes (0.29 %) above band 7's mid code: the 32-cycle band count may judge band 7 fast (then no "
             "retry) or slow (band 6, a rail at 0, band 7 retried)", 1.0),
            ("band_mid_up_b", "mid_up_b", 7, 6500,
             "5 GHz 96 codes (1.2 %) above band 7's mid code: as band_mid_up_a, the count nearer the slow side", 1.0),
            ("band_mid_down", "mid_down", 7, 4300,
             "5 GHz 42 codes (0.5 %) below band 7's mid code: band 7 is fast at its mid code, and a band that is "
             "fast is always counted fast; no retry", 1.0)):
        out.append(Case(name, plant(f"overlap_{table}", freq_scale=scale), n, expect=band_expect(table, band, scale),
                        seed=21, about=about))
    out.append(Case("band_gap", plant("overlap_gap"), 5400, expect=cal_fail_expect, expects_cal_fail=True, seed=21,
                    about="5 GHz in a gap between bands 6 and 7 (band 6's bottom above band 7's top): band 6 rails "
                          "at code 0, band 7 retried rails at the top code: cal_fail"))
    # the tracking gear forced from presets it cannot pull in: it slips, and every slip must be seen
    forced = {"CTRL": ctrl.CTRL_SKIP_TRIM | 0x04 | (3 << 3)}          # gear_force_en, gear_force = 3
    for frac, nm, seed in ((+0.003, "plus", 20), (-0.0025, "minus", 21)):
        code = int(round(TUNING["typical"].code_for(b, design.F_TARGET * (1 + frac))))
        out.append(Case(f"slip_forced_{nm}", plant("typical"), 2400, mode="preset", preset_band=b, preset_code=code,
                        step_s=0.0, regs=forced, expect=slip_forced_expect(4), seed=seed,
                        about=f"preset {code - c0:+d} codes ({frac * 100:+.2f}% in frequency), the tracking gear "
                              "forced: it cannot pull in; every slip drops lock and raises lol, lock never asserts"))
    # a drift of the ring while locked: well inside the tracking gear's integral slew, and several times it
    ki = ctrl.tracking_gains()[1]
    slew = ki * TUNING["typical"].gain(b, c5) / T                       # Hz/s: ki codes a cycle, K_dco, f_ref
    k_d = 1000
    for mult, nm, n, expect in ((0.25, "slow", 4000, drift_slow_expect(k_d)),
                                (4.0, "fast", 4000, drift_fast_expect(k_d, 2))):
        out.append(Case(f"drift_{nm}", plant("typical", drift_hz_per_s=mult * slew, drift_start_s=k_d * T), n,
                        mode="preset", preset_band=b, preset_code=c0, step_s=50e-12, regs={"CTRL": 2},
                        expect=expect, seed=22,
                        about=f"locked, then the ring drifts at {mult:g} x the tracking gear's integral slew "
                              f"({mult * slew / 1e9:.0f} MHz/ms) from edge {k_d}"))
    return out

"""Bit-exact model of the EGAL logic (rtl/egal_ctrl.sv and its modules), one clk_ref edge at a time.

Each rising edge of clk_ref computes every register's next value from the values before the edge, as the
RTL's flops do, and then takes them all at once. The arithmetic is the RTL's (integers, the same widths,
the same saturation); tests/test_ctrl.py and bench logic compare the two edge by edge. The model's registers
are named as the RTL's; those that the RTL leaves without a reset (they are loaded before they are read)
start at 0 here, which no output can show.

Inputs at an edge: rst_n (its level at the edge; rst_n = 0 is the asynchronous reset), early, n_fb (the
number of fb rising edges since rst_n last rose, up to the falling edge of clk_ref before this rising edge:
what fb_counter's first synchroniser flop took at that falling edge; it keeps only n_fb mod 16), duty_hi, and
the register port (we, addr, wdata). early at an edge is the level of the RTL's early at the falling clk_ref
edge before it: egal_ctrl takes early with a flop on the falling edge (early_q) and the filter and the lock
detector read only that flop at the rising edge, so the level after the falling edge never reaches the edge.
The benches change every input a quarter period after a rising edge, so the level at the falling edge is the
level at the rising edge too.

Loss of lock (rtl/lock_det.sv, rtl/seq.sv): a cycle slip (fb_delta != 1) or a window whose count is off, in TRACK
before lock as after it, a run longer than run_max after lock, and TRACK's bound (the (lock_n + TRACK_EXTRA)-th window
that ends without lock) drop lock and send the sequencer back to acquisition (gear 0; the band search at a rail, or
at the PRELOCK_LOSSES-th loss with no lock since the filter's last load); lol is sticky until reset, a start, or a
write of STATUS with bit 3 set (STATUS_LOL_CLR; a loss of lock at the same edge wins). Before lock a run longer than
run_max marks its window (lock waits) and is reported as run_event: the sequencer returns the filter to gear 2 (ACQ,
the integrator kept, lol untouched) unless it came back there that way since the filter's last load or return to
gear 0 with its integrator within RETURN_M codes of its code now (ret_seen, ret_code), when TRACK goes on. In ACQ the
time limit (ACQ_MAX edges) acts at a cycle slip only (acq_late: the limit passed in this stay), the slip judged at the
edge before (slip_q: CAL at the edge after the one that judged it).

Band search (rtl/band_search.sv): the band steps, the coarse code search, then, when the coarse result lies in band
b's two lowest intervals (first search, b < 15), the split count (SPLIT_STEP: band b at code 0 for half the rail
window, band b + 1 at the top code for the other half, one count: fast takes b + 1 with its top code bit known, slow
keeps b), the rail counts and the retry.

The register map and the defaults mirror rtl/regs.sv (REG_MAP, DEFAULTS); a gain field is {e[4:0], m[1:0]}
with a step of 0 for e = 0 and ((4 + m) << (e - 1)) >> 2 units of 2^-16 DAC code otherwise, (1 + m/4) *
2^(e-17) codes (gain_field, gain_step). tracking_gains(regs) and gear_gains(gear, regs) give the gains in DAC
codes a decision (floats), as the linearised model reads them.

Start-up (rtl/seq.sv): the core leaves reset two edges after rst_n rises and takes writes from the third. A
write of CTRL with START (bit 5) at edge k starts the sequencer at edge k + 1 from any state (preset mode:
the band and the filter take PRESET, the first decision at edge k + 2); with no start, the sequencer first
stays in BIAS (S_BIAS, the idac's fast start: bias_fast = 1, as from the assertion of reset on) for
bias_cycles(BIAS) edges from the core's release (2048 at the default), then leaves its idle state after 8 edges
with no write (a cold start from power-up needs no write). bias_fast is an attribute and the top bit of word(),
not a part of outputs().

Gear 0's first sign change after a load (rtl/pi_filter.sv): the integrator keeps a quarter of its move since the
load, pc0 + floor((integ - pc0) / 4) (pc0 holds the loaded code until gear 0's first up change), before that edge's
steps; unw marks that this sign change is still to come (set at a load, cleared at a gear reset and at any sign
change).

Gear shifts (rtl/pi_filter.sv): gear 0 shifts at the up change that closes a period of PERIOD_MIN to PERIOD_MAX
decisions, the integrator taking the period's mean code pc0 + pdev * period_recip(N) / 2^RECIP_BITS (a table of
round(2^8 / N); pc0 the integrator's code after the step of the period's first decision, pdev the sum of the
period's codes less pc0); gears 1 and 2 shift at the end of a settled window with the integrator keeping that
edge's step (no transfer: the filter no longer adds the proportional path's mean over the window).

Duty trim (rtl/dcc_search.sv): a binary search of the TRIM_BITS-bit code from the centre 2^(TRIM_BITS-1), one
bit a wait of 4 << DCC.wait cycles, keeping each bit while the synchronised duty_hi reads above; it ends at the
largest code read above (one-sided: within one code step above the detector's threshold). Re-trim (rtl/seq.sv):
a write of DCC with DCC_RETRIM (bit 5, held by no register: it reads 0) at edge k starts the search again from
its centre at edge k + 1 in TRACK, TRIM or DONE (DONE -> TRIM -> DONE, the loop tracking; dcc_done 0 while it
runs), and is dropped in the other states.
"""

from dataclasses import dataclass, field

from . import design

__all__ = ["Ctrl", "Regs", "REG_MAP", "DEFAULTS", "F_BITS", "gain_step", "gear_gains", "tracking_gains",
           "gains_table", "gain_field", "preset_word", "CTRL_MODE_PRESET", "CTRL_SKIP_TRIM", "CTRL_START",
           "STATUS_LOL_CLR", "DCC_RETRIM",
           "S_IDLE", "S_CAL", "S_ACQ", "S_TRACK", "S_TRIM", "S_DONE", "S_FAIL", "S_BIAS", "bias_cycles"]

F_BITS = 16              # fractional bits of the integrator
CW = 13                  # width of the window count (acc)
FB_BITS = 4              # fb_counter's Gray counter
SETTLE = 5               # band_search: edges from a trial to the count's start
NCS = 4                  # band_search: coarse code steps (bits DAC_BITS-1 .. LOWB)
LOWB = design.DAC_BITS - NCS     # band_search: the lowest code bit that a coarse step decides
RAIL_STEP = 4 + NCS      # band_search: the rail count's step
SPLIT_STEP = RAIL_STEP + 1   # band_search: the split count's step (step SPLIT_STEP + 1: done)
END = (1 << LOWB) - 2    # band_search: the result's bits below LOWB (111110b: never a rail code)
ACQ_MAX = 2048           # seq: edges in ACQ after which a cycle slip starts the band search again
TRACK_EXTRA = 6          # lock_det: TRACK lasts at most lock_n + TRACK_EXTRA windows without lock
RETURN_M = 2             # seq: a long run before lock within this many codes of the last return's is let run
PRELOCK_LOSSES = 4       # seq: the loss of lock before any lock since the filter's load that starts the search
SEQ_WAIT = 8             # seq: cycles in IDLE with no write before it starts by itself
N_GEARS = 4
PERIOD_MIN, PERIOD_MAX = 4, 16   # pi_filter: gear 0 shifts on a whole period of its limit cycle of this many decisions
RECIP_BITS = 8           # pi_filter: the period's reciprocal table holds round(2^RECIP_BITS / n)
PDEV_BITS = design.DAC_BITS + 5  # pi_filter: pdev, the sum over a period of (code - its first code), signed
UNWIND_SHIFT = 2         # pi_filter: at gear 0's first sign change after a load the integrator keeps 2^-2 of its move
CTRL_MODE_PRESET, CTRL_SKIP_TRIM, CTRL_START = 0x01, 0x02, 0x20     # CTRL's bits
STATUS_LOL_CLR = 0x08    # STATUS (0x10) written with this bit: lol clears (write one to clear)
DCC_RETRIM = 0x20        # DCC (0x0A) written with this bit: the trim search starts again (a pulse; reads 0)

S_IDLE, S_CAL, S_ACQ, S_TRACK, S_TRIM, S_DONE, S_FAIL, S_BIAS = range(8)

# address -> (name, mask of the bits the register holds); status registers hold no bits (mask 0): they are read
# from the logic's state, and a write of STATUS with STATUS_LOL_CLR clears lol (Ctrl.edge) without being held
REG_MAP = {
    0x00: ("CTRL", 0x001F), 0x01: ("PRESET", (1 << (design.DAC_BITS + 4)) - 1), 0x02: ("BIAS", 0x0007),
    0x03: ("GAIN0", 0x3FFF), 0x04: ("GAIN1", 0x3FFF), 0x05: ("GAIN2", 0x3FFF), 0x06: ("GAIN3", 0x3FFF),
    0x07: ("SHIFT", 0x0FF7), 0x08: ("CAL", 0x7777), 0x09: ("LOCK", 0xFFFF), 0x0A: ("DCC", 0x0017),
    0x10: ("STATUS", 0), 0x11: ("CODE", 0), 0x12: ("TRIM", 0),
}
ADDR = {name: a for a, (name, _) in REG_MAP.items()}


def gain_field(e, m=0):
    """The 7-bit gain field {e, m}: (1 + m/4) * 2^(e-17) DAC codes (0 when e = 0)."""
    if not (0 <= e <= 31 and 0 <= m <= 3):
        raise ValueError(f"gain field: e must be 0..31 and m 0..3, not {e!r}, {m!r}")
    return (e << 2) | m


def _gain(kp, ki):
    return (ki << 7) | kp


def preset_word(band, code):
    """The PRESET register's word: code in bits DAC_BITS-1..0, band in the four bits above."""
    if not (isinstance(band, int) and isinstance(code, int) and 0 <= band <= 15
            and 0 <= code < (1 << design.DAC_BITS)):
        raise ValueError(f"preset: band must be 0..15 and code 0..{(1 << design.DAC_BITS) - 1}, not {band!r}, {code!r}")
    return (band << design.DAC_BITS) | code


# the register defaults (rtl/regs.sv's localparams D_*)
DEFAULTS = {
    "CTRL": 0x0000,
    "PRESET": preset_word(8, 1 << (design.DAC_BITS - 1)),    # band 8, code 512 (0x2200 at 10 bits)
    "GAIN0": _gain(gain_field(22), gain_field(17, 3)),     # kp 32 codes, ki 7/4
    "GAIN1": _gain(gain_field(19, 1), gain_field(15)),   # kp 5, ki 1/4
    "GAIN2": _gain(gain_field(18), gain_field(12)),      # kp 2, ki 1/32
    "GAIN3": _gain(gain_field(15, 2), gain_field(7, 3)),    # kp 3/8, ki 7/4096 (the tracking gear)
    "SHIFT": (2 << 8) | (2 << 4) | 2,          # chg 2, net 2, windows 2^(1+2+g): 16 and 32 in gears 1, 2
    "CAL": (4 << 12) | (4 << 8) | (2 << 4) | 1,   # rail count 256, lock window 256, code window 64, band window 32
    "LOCK": (0 << 12) | (2 << 8) | 254,        # ferr_tol 0, lock_n 2, run_max 254
    "DCC": 0,                                  # wait 4 << 0 = 4 cycles, not inverted (duty_det decides each period)
    "BIAS": 6,                                 # the first state BIAS (bias_fast high) lasts 32 << 6 = 2048 cycles
}


def bias_cycles(word):
    """The reference cycles that the sequencer's first state (BIAS, bias_fast high) lasts: 32 << BIAS[2:0]."""
    if not isinstance(word, int) or isinstance(word, bool) or not 0 <= word <= 0xFFFF:
        raise ValueError(f"BIAS must be a 16-bit integer, not {word!r}")
    return 32 << (word & 7)


def gain_step(g):
    """The step (units of 2^-16 code) of a 7-bit gain field g = {e, m}, as pi_filter computes it:
    0 when e = 0, else ((4 + m) << (e - 1)) >> 2, e above DAC_BITS + 16 taken as DAC_BITS + 16."""
    if not isinstance(g, int) or isinstance(g, bool) or not 0 <= g <= 127:
        raise ValueError(f"gain field must be an integer 0..127, not {g!r}")
    e, m = min(g >> 2, design.DAC_BITS + F_BITS), g & 3
    return 0 if e == 0 else ((4 + m) << (e - 1)) >> 2


def _regs_dict(regs):
    out = dict(DEFAULTS)
    if regs is None:
        return out
    if isinstance(regs, Regs):
        return regs.as_dict()
    for name, value in dict(regs).items():
        if name not in out:
            raise ValueError(f"no register {name!r} (registers: {', '.join(out)})")
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= 0xFFFF:
            raise ValueError(f"register {name} must be a 16-bit integer, not {value!r}")
        out[name] = value & REG_MAP[ADDR[name]][1]
    return out


def gear_gains(gear, regs=None):
    """(kp, ki) of a gear in DAC codes a decision (floats) for the given registers (defaults: None)."""
    if gear not in range(N_GEARS):
        raise ValueError(f"gear must be 0..{N_GEARS - 1}, not {gear!r}")
    word = _regs_dict(regs)[f"GAIN{gear}"]
    scale = float(1 << F_BITS)
    return gain_step(word & 127) / scale, gain_step((word >> 7) & 127) / scale


def tracking_gains(regs=None):
    """(kp_lsb, ki_lsb) of the tracking gear (gear 3) in DAC codes a decision."""
    return gear_gains(N_GEARS - 1, regs)


def gains_table(regs=None):
    """[(kp, ki)] of gears 0..3 in DAC codes a decision."""
    return [gear_gains(g, regs) for g in range(N_GEARS)]


@dataclass
class Regs:
    """The writable registers by name (16-bit words as the RTL holds them)."""
    words: dict = field(default_factory=lambda: dict(DEFAULTS))

    def as_dict(self):
        return dict(self.words)

    def write(self, addr, data):
        """A register write; the status registers hold no bits (a write of STATUS with STATUS_LOL_CLR clears lol:
        Ctrl.edge does that, as the sequencer's lol is not a register of this block)."""
        if addr in REG_MAP and REG_MAP[addr][1]:
            name, mask = REG_MAP[addr]
            self.words[name] = data & mask

    def fields(self):
        w, db = self.words, design.DAC_BITS
        return dict(
            mode_preset=w["CTRL"] & 1, skip_trim=(w["CTRL"] >> 1) & 1, gear_force_en=(w["CTRL"] >> 2) & 1,
            gear_force=(w["CTRL"] >> 3) & 3, preset_band=w["PRESET"] >> db, preset_code=w["PRESET"] & ((1 << db) - 1),
            kp=[w[f"GAIN{g}"] & 127 for g in range(4)], ki=[(w[f"GAIN{g}"] >> 7) & 127 for g in range(4)],
            shift_win=w["SHIFT"] & 7, shift_net=(w["SHIFT"] >> 4) & 15, shift_chg=(w["SHIFT"] >> 8) & 15,
            band_win=w["CAL"] & 7, code_win=(w["CAL"] >> 4) & 7, lock_win=(w["CAL"] >> 8) & 7,
            rail_win=(w["CAL"] >> 12) & 7,
            run_max=w["LOCK"] & 255, lock_n=(w["LOCK"] >> 8) & 15, ferr_tol=(w["LOCK"] >> 12) & 15,
            dcc_wait=w["DCC"] & 7, dcc_invert=(w["DCC"] >> 4) & 1, bias_win=w["BIAS"] & 7,
        )


def _clamp(v, hi):
    return min(max(v, 0), hi)


def _wrap(v, bits):
    """v as a signed two's-complement number of `bits` bits (the RTL's register wraps)."""
    v &= (1 << bits) - 1
    return v - (1 << bits) if v >> (bits - 1) else v


def period_recip(n):
    """round(2^RECIP_BITS / n) (halves up) for a period of n decisions, PERIOD_MIN <= n <= PERIOD_MAX: pi_filter's
    table for gear 0's mean code over a period."""
    if not (isinstance(n, int) and PERIOD_MIN <= n <= PERIOD_MAX):
        raise ValueError(f"period_recip: n must be {PERIOD_MIN}..{PERIOD_MAX}, not {n!r}")
    return ((1 << (RECIP_BITS + 1)) // n + 1) >> 1


class Ctrl:
    """egal_ctrl, edge by edge. Attributes after each edge: band, dac, trim, gear, lock, lol, cal_fail,
    dcc_done, state (and every internal register, named as in the RTL)."""

    def __init__(self, dac_bits=design.DAC_BITS, trim_bits=design.TRIM_BITS):
        if dac_bits != design.DAC_BITS:
            raise ValueError("the model's register map is built for design.DAC_BITS")
        self.DB, self.TB = dac_bits, trim_bits
        self.IMAX = ((1 << dac_bits) - 1) << F_BITS
        self.MID = 1 << (dac_bits - 1)
        self.NSTEP = SPLIT_STEP + 1            # band_search's steps (step = NSTEP: done)
        self.reset()

    # ------------------------------------------------------------------------------------------ reset
    def reset(self):
        """rst_n low: every register at its reset value (asynchronous); the RTL's registers without a reset at 0."""
        self.rst_sync = 0                     # two bits, {s1, s0}
        self.regs = Regs()
        self.start_q, self.retrim_q = 0, 0
        f = self.regs.fields()
        self.band_q, self.dac_q = f["preset_band"], f["preset_code"]     # the output registers
        self.s1 = self.s2 = self.s3 = 0       # fb count (mod 16) through the synchroniser's two flops and a third
                                              # (s1 taken at the falling edge before each rising edge)
        self.timer, self.acc = 0, 0           # the shared window timer and count
        self.bs_step = 0                      # band_search
        self.bs_retry = 0                     # band_search: the code search under way is the retry
        self.bs_vb = 0                        # band_search: the last coarse step's bit, through the rail count
        # pi_filter
        self.integ, self.ds_err, self.gear = 0, 0, 0
        self.prev_early, self.have_prev, self.wcnt, self.net, self.chg = 0, 0, 0, 0, 0
        self.pc0, self.pdev, self.pstart = 0, 0, 0      # gear 0's period: its first code, the codes' sum less it
        self.unw = 0                          # gear 0: the first sign change since the load is still to come
        # lock_det
        self.ld_run, self.ld_bad, self.ld_good, self.lock, self.lol_event = 0, 0, 0, 0, 0
        self.ld_nwin = 0                      # windows ended without lock since the detector's enable
        self.run_event = 0                    # a run beyond run_max before lock (a pulse, as lol_event)
        # dcc_search
        self.duty_s1 = self.duty_s2 = 0
        self.trim, self.dcc_state, self.dcc_timer = 1 << (self.TB - 1), self.TB + 1, 0
        # seq
        self.state, self.lol = S_BIAS, 0
        self.acq_late = 0                     # seq: ACQ has lasted ACQ_MAX edges (a slip from then on: CAL)
        self.ret_seen, self.ret_code = 0, 0   # seq: a long run's return to gear 2 since the filter's load or its
                                              # last return to gear 0, and the integrator's code then
        self.locked_once, self.n_loss = 0, 0  # seq: lock seen since the filter's load; losses before it (2 bits)
        self.slip_q, self.ret_near_q = 0, 0   # seq: the last edge's slip and ret_near, registered
        self.bias_q = 1                       # bias_fast's flop: 1 from the assertion of reset on
        self._outputs()

    # ------------------------------------------------------------------------------------------ outputs
    def _outputs(self):
        self.band, self.dac = self.band_q, self.dac_q
        self.bias_fast = self.bias_q
        self.cal_fail = int(self.state == S_FAIL)
        self.dcc_done = int(self.dcc_state == self.TB)
        self.dcc_busy = int(self.dcc_state < self.TB)
        self.rail_lo, self.rail_hi = int(self.integ == 0), int(self.integ == self.IMAX)

    def read(self, addr):
        """reg_rdata for an address (combinational in the RTL); STATUS's bit 3 is the sticky lol."""
        if addr in REG_MAP and REG_MAP[addr][1]:
            return self.regs.words[REG_MAP[addr][0]]
        if addr == 0x10:
            return (self.gear | self.lock << 2 | self.lol << 3 | self.cal_fail << 4 | self.dcc_done << 5
                    | self.band << 6 | self.state << 10)
        if addr == 0x11:
            return self.dac
        if addr == 0x12:
            return self.trim
        return 0

    def outputs(self):
        """(gear, dcc_done, cal_fail, lol, lock, trim, band, dac) as the cosim wrapper packs them."""
        return (self.gear, self.dcc_done, self.cal_fail, self.lol, self.lock, self.trim, self.band, self.dac)

    def word(self):
        """The wrapper's output vector as an integer: {bias_fast, gear, dcc_done, cal_fail, lol, lock, trim, band,
        dac} (bias_fast is no part of outputs())."""
        g, dd, cf, ll, lk, tr, b, d = self.outputs()
        db, tb = self.DB, self.TB
        return ((((((((self.bias_fast << 2 | g) << 1 | dd) << 1 | cf) << 1 | ll) << 1 | lk) << tb | tr) << 4 | b)
                << db) | d

    # ------------------------------------------------------------------------------------------ one edge
    def edge(self, rst_n=1, early=0, n_fb=0, duty_hi=0, we=0, addr=0, wdata=0):
        """One rising edge of clk_ref with these input levels (early: its level at the falling edge before this
        edge); returns outputs()."""
        if not rst_n:
            self.reset()
            return self.outputs()
        early, duty_hi, we = int(bool(early)), int(bool(duty_hi)), int(bool(we))
        # the synchroniser's first flop took the count at the falling edge before this rising edge
        self.s1 = int(n_fb) & ((1 << FB_BITS) - 1)
        core_run = (self.rst_sync >> 1) & 1          # the core's reset was released before this edge
        # flops on the raw reset or on none: the release synchroniser and the fb count's synchroniser
        new_sync = ((self.rst_sync << 1) | 1) & 3
        # fb_counter reads the second and third flops only (the fb edges between the falling edges k-5/2 and
        # k-3/2)
        fb_delta = (self.s2 - self.s3) & ((1 << FB_BITS) - 1)
        new_s2, new_s3 = self.s1, self.s2
        if core_run:
            self._core_edge(early, fb_delta, duty_hi, we, addr, wdata)
        self.rst_sync, self.s2, self.s3 = new_sync, new_s2, new_s3
        self._outputs()
        return self.outputs()

    def _core_edge(self, early, fb_delta, duty_hi, we, addr, wdata):
        f = self.regs.fields()
        DB, TB, MID, IMAX, NSTEP = self.DB, self.TB, self.MID, self.IMAX, self.NSTEP
        top = (1 << DB) - 1
        start, retrim = self.start_q, self.retrim_q
        rail = self.rail_lo | self.rail_hi
        timer, acc = self.timer, self.acc

        # ---- band_search, combinational (state: bs_step, bs_retry, bs_vb; rtl/band_search.sv)
        st = self.state
        bs_run = st == S_CAL
        bs_done = self.bs_step == NSTEP
        bs_fail = bs_done and (self.dac_q == 0 or self.dac_q == top)
        phase = self.bs_step >= 4
        rail_step = self.bs_step == RAIL_STEP
        split_step = self.bs_step == SPLIT_STEP
        win = f["rail_win"] if (rail_step or split_step) else f["code_win"] if phase else f["band_win"]
        w = 16 << win
        fast = int(acc >= w)
        bs_step_end = bs_run and not bs_done and timer >= SETTLE - 1 + w
        bs_aclr = bs_run and not bs_done and timer == SETTLE - 1
        bs_mid = bs_run and split_step and timer == (8 << f["rail_win"]) + 1   # the split's second trial
        hi = self.dac_q >> (LOWB + 1)                   # the coarse bits above LOWB
        hi_ones = (1 << (DB - LOWB - 1)) - 1
        bs_last = bs_step_end and self.bs_step == RAIL_STEP - 1
        # the coarse result in band b's two lowest coarse intervals (first search, b + 1 a band): the split count
        bs_go_split = bs_last and hi == 0 and not self.bs_retry and self.band_q != 15
        bs_go_lo = bs_last and fast and hi == 0 and not bs_go_split     # every coarse trial fast: count code 0
        bs_go_hi = bs_last and hi == hi_ones            # the top two coarse intervals: count the top code
        bs_split_up = bs_step_end and split_step and fast       # b + 1's code lies further from its rail
        bs_split_dn = bs_step_end and split_step and not fast   # b's does
        # the rail count (at code 0 or the top code) finds a rail: retry once in the adjacent band
        bs_rail_lo = bs_step_end and rail_step and not (self.dac_q & 1) and fast
        bs_rail_hi = bs_step_end and rail_step and (self.dac_q & 1) and not fast
        bs_to_slower = bs_rail_lo and not self.bs_retry and self.band_q != 15
        bs_to_faster = bs_rail_hi and not self.bs_retry and self.band_q != 0

        # ---- lock_det, combinational
        locked_state = st in (S_TRACK, S_TRIM, S_DONE)
        ld_en = locked_state
        ld_started = self.ld_run != 0
        ld_wlen = (16 << f["lock_win"]) - 1
        ferr_abs = abs(acc - (ld_wlen + 1))
        run_next = (min(self.ld_run + 1, 255) if early == self.prev_early else 1)
        long_run = run_next > f["run_max"]
        ld_win_end = timer >= ld_wlen
        slip = fb_delta != 1
        count_ok = ferr_abs <= f["ferr_tol"]
        # a slip, a count off, and after lock a run beyond run_max are events; before lock such a run marks the
        # window (lock waits) and is reported apart (run_event), for the sequencer to judge
        ld_base = slip or (ld_started and ((long_run and self.lock) or (ld_win_end and not count_ok)))
        ld_mark = ld_base or (ld_started and long_run)
        win_good = not ld_mark and not self.ld_bad
        ld_locks = ld_started and ld_win_end and win_good and (self.lock or self.ld_good + 1 >= f["lock_n"])
        # TRACK's bound: the (lock_n + TRACK_EXTRA)-th window that ends without lock is an event (lock_n 0 as 1)
        ld_timeout = (ld_started and ld_win_end and not self.lock and not ld_locks
                      and self.ld_nwin + 1 >= max(f["lock_n"], 1) + TRACK_EXTRA)
        ld_event = ld_en and (ld_base or ld_timeout)
        ld_run_ev = ld_en and ld_started and long_run and not self.lock and not ld_event
        ld_clr = ld_en and (not ld_started or ld_win_end)

        # ---- seq, combinational
        wait_end = st == S_IDLE and timer >= SEQ_WAIT - 1
        bias_end = st == S_BIAS and timer >= bias_cycles(f["bias_win"]) - 1
        pi_en = st == S_ACQ or locked_state
        st_next, bs_start, load_preset, load_search, gear_rst, dcc_start = st, 0, 0, 0, 0, 0
        ret_rst = 0                             # a long run before lock sends the filter back to gear 2
        integ_code = self.integ >> F_BITS
        ret_near = self.ret_near_q          # the integrator near the last return's code, an edge ago
        if start or wait_end:
            if f["mode_preset"]:
                load_preset, st_next = 1, S_ACQ
            else:
                bs_start, st_next = 1, S_CAL
        elif st == S_BIAS:
            if bias_end:
                st_next = S_IDLE
        elif st == S_CAL:
            if bs_done:
                load_search = 1
                st_next = S_FAIL if bs_fail else S_ACQ
        elif st == S_ACQ:
            if (rail and self.gear != 0) or ((self.acq_late or timer >= ACQ_MAX - 1) and self.slip_q):
                bs_start, st_next = 1, S_CAL
            elif self.gear == 3 or f["gear_force_en"]:
                st_next = S_TRACK
        elif locked_state:
            dcc_start = retrim                  # a re-trim, whatever else this edge does
            if self.lol_event:
                # a loss before any lock since the load: the PRELOCK_LOSSES-th starts the search (a target beyond
                # the band's reach slips in TRACK again and again, its integrator nowhere near a rail)
                loss_cal = not self.locked_once and not f["gear_force_en"] and self.n_loss == PRELOCK_LOSSES - 1
                if rail or loss_cal:
                    bs_start, st_next = 1, S_CAL
                else:
                    gear_rst, st_next = 1, S_ACQ
            elif self.run_event and not f["gear_force_en"] and not ret_near:
                ret_rst, st_next = 1, S_ACQ
            elif st == S_TRACK:
                if self.lock:
                    if (f["skip_trim"] or self.dcc_done) and not self.dcc_busy and not retrim:
                        st_next = S_DONE
                    else:
                        dcc_start = int(retrim or not self.dcc_busy)
                        st_next = S_TRIM
            elif st == S_TRIM:
                if self.dcc_done and not self.dcc_busy and not retrim:
                    st_next = S_DONE
            elif retrim:                        # DONE
                st_next = S_TRIM
        lol_take = locked_state and self.lol_event and not start
        lol_clr = bool(we and addr == 0x10 and wdata & STATUS_LOL_CLR)
        seq_tclr = (bs_start or (st == S_IDLE and we) or load_preset or load_search or gear_rst or ret_rst
                    or bias_end)
        n_acq_late = int(st == S_ACQ and st_next == S_ACQ and not seq_tclr
                         and (self.acq_late or timer >= ACQ_MAX - 1))
        if load_preset or load_search:
            n_locked_once, n_n_loss = 0, 0
        else:
            n_locked_once = int(self.locked_once or self.lock)
            n_n_loss = self.n_loss
            if lol_take and not self.locked_once and not f["gear_force_en"]:
                n_n_loss = (self.n_loss + 1) & 3
        if load_preset or load_search or gear_rst:
            n_ret_seen, n_ret_code = 0, self.ret_code
        elif ret_rst:
            n_ret_seen, n_ret_code = 1, integ_code
        else:
            n_ret_seen, n_ret_code = self.ret_seen, self.ret_code

        # ---- next values: seq (lol sticky: a start clears it, a loss of lock sets it, then a clear write)
        n_state = st_next
        n_lol = self.lol
        if start:
            n_lol = 0
        elif lol_take:
            n_lol = 1
        elif lol_clr:
            n_lol = 0

        # ---- the window timer and count
        n_timer = 0 if (seq_tclr or bs_step_end or ld_clr) else (timer + 1) & 0xFFF
        n_acc = ((0 if (bs_aclr or ld_clr) else acc) + fb_delta) & ((1 << CW) - 1)

        # ---- band_search: the trial band and code after this edge, and its step
        bs_band, bs_code = self.band_q, self.dac_q
        n_step, n_retry = self.bs_step, self.bs_retry
        n_vb = (1 - fast) if bs_last else self.bs_vb
        if bs_start:
            bs_band, bs_code, n_step, n_retry = 8, MID, 0, 0
        elif bs_to_slower:
            # the slower band, the code's top bit known to be 1 (its mid code was counted slow)
            bs_band, bs_code, n_step, n_retry = self.band_q + 1, MID | (MID >> 1), 5, 1
        elif bs_to_faster:
            bs_band, bs_code, n_step, n_retry = self.band_q - 1, MID, 4, 1
        elif bs_mid:
            bs_band, bs_code = self.band_q + 1, top           # the split's second half: b + 1 at the top code
        elif bs_split_up:
            bs_code, n_step = MID | (MID >> 1), 5             # band b + 1 (held), its code's top bit known
        elif bs_split_dn:
            bs_band = self.band_q - 1                         # band b again
            if self.bs_vb:
                bs_code, n_step = (1 << LOWB) | END, NSTEP    # the coarse result 64 (code 126): done
            else:
                bs_code, n_step = 0, RAIL_STEP                # every coarse trial fast: count code 0
        elif bs_step_end:
            n_step = self.bs_step + 1
            if not phase:
                i = 3 - self.bs_step
                bs_band = (bs_band & ~(1 << i)) | (fast << i)
                if i != 0:
                    bs_band |= 1 << (i - 1)
                else:
                    bs_code = MID
            elif rail_step:
                n_step = NSTEP
                if not (bs_rail_lo or bs_rail_hi):
                    bs_code = (hi << (LOWB + 1)) | (self.bs_vb << LOWB) | END     # no rail: the coarse result
            elif bs_go_split:
                bs_code, n_step = 0, SPLIT_STEP             # the split: band b at code 0 first
            elif bs_go_lo:
                bs_code = 0                                 # count code 0
            elif bs_go_hi:
                bs_code = top                               # count the top code
            elif bs_last:
                bs_code = (hi << (LOWB + 1)) | ((1 - fast) << LOWB) | END
                n_step = NSTEP                              # no rail open: done
            else:
                j = DB + 3 - self.bs_step
                bs_code = (bs_code & ~(1 << j)) | ((1 - fast) << j) | (1 << (j - 1))

        # ---- pi_filter
        kp_step = gain_step(f["kp"][self.gear])
        ki_step = gain_step(f["ki"][self.gear])
        load = load_preset | load_search
        lc = f["preset_code"] if load_preset else self.dac_q
        pi = dict(integ=self.integ, ds_err=self.ds_err, gear=self.gear, prev=self.prev_early, have=self.have_prev,
                  wcnt=self.wcnt, net=self.net, chg=self.chg, pc0=self.pc0, pdev=self.pdev, pstart=self.pstart,
                  unw=self.unw)
        pi_code = None                          # the filter's code after this edge when it gives one
        gear_new = f["gear_force"] if f["gear_force_en"] else 0
        if load:
            # pc0 keeps the loaded code until gear 0's first up change: the unwind (below) reads it
            pi.update(integ=lc << F_BITS, ds_err=0, gear=gear_new, prev=0, have=0, wcnt=0, net=0, chg=0, pstart=0,
                      pc0=lc, unw=1)
            pi_code = lc
        elif gear_rst or ret_rst:
            pi.update(gear=2 if ret_rst else gear_new, have=0, wcnt=0, net=0, chg=0, pstart=0, unw=0)
        elif pi_en:
            s = 1 if early else -1
            sign_change = bool(self.have_prev and early != self.prev_early)
            base = self.integ
            if sign_change and self.unw and self.gear == 0 and not f["gear_force_en"]:
                # gear 0's first sign change since the load: the integrator keeps a quarter of its move since
                # then (the run that ended here), pc0 + (integ - pc0) / 4 (floor), before this edge's steps
                base = (self.pc0 << F_BITS) + ((self.integ - (self.pc0 << F_BITS)) >> UNWIND_SHIFT)
            integ_next = _clamp(base + s * ki_step, IMAX)
            y = _clamp(base + s * (kp_step + ki_step), IMAX)
            v = y + self.ds_err
            pi_code = v >> F_BITS
            pi.update(integ=integ_next, ds_err=v & ((1 << F_BITS) - 1), prev=early, have=1)
            if sign_change:
                pi.update(unw=0)
            if f["gear_force_en"]:
                pi.update(gear=f["gear_force"], wcnt=0, net=0, chg=0, pstart=0)
            elif self.gear == 0:
                # gear 0 shifts at the end of a whole period of its limit cycle: at a sign change to early
                # (up) when the decisions since the one before number PERIOD_MIN .. PERIOD_MAX; the
                # integrator takes the mean code over that period, pc0 + pdev / N (reciprocal table)
                up = bool(self.have_prev and early and not self.prev_early)
                n = self.wcnt
                if up and self.pstart and PERIOD_MIN <= n <= PERIOD_MAX:
                    mean = (self.pc0 << F_BITS) + ((_wrap(self.pdev, PDEV_BITS) * period_recip(n))
                                                   << (F_BITS - RECIP_BITS))
                    pi.update(gear=1, integ=_clamp(mean, IMAX), wcnt=0, net=0, chg=0, pstart=0)
                elif up:
                    # a period starts: pc0 the integrator's code after this edge's step, pdev this code less it
                    i0 = integ_next >> F_BITS
                    pi.update(wcnt=1, net=0, chg=0, pc0=i0, pdev=pi_code - i0, pstart=1)
                else:
                    pi.update(wcnt=min(n + 1, 255), net=0, chg=0,
                              pdev=_wrap(self.pdev + pi_code - self.pc0, PDEV_BITS))
            else:
                wexp = min(f["shift_win"] + self.gear, 7)
                wlen = (2 << wexp) - 1
                net_next = self.net + s
                chg_next = min(self.chg + int(self.have_prev and early != self.prev_early), 15)
                settled = abs(net_next) <= f["shift_net"] and chg_next >= f["shift_chg"]
                if self.wcnt >= wlen:
                    if settled and self.gear != 3:
                        # the shift: the integrator keeps this edge's step (no transfer at a shift of gears 1, 2)
                        pi.update(gear=self.gear + 1)
                    pi.update(wcnt=0, net=0, chg=0)
                else:
                    pi.update(wcnt=self.wcnt + 1, net=net_next, chg=chg_next)

        # ---- lock_det
        ld = dict(run=self.ld_run, bad=self.ld_bad, good=self.ld_good, lock=self.lock,
                  lol_event=self.lol_event, nwin=self.ld_nwin, run_event=int(bool(ld_run_ev)))
        if not ld_en:
            ld.update(run=0, bad=0, good=0, lock=0, lol_event=0, nwin=0)
        elif not ld_started:
            ld.update(run=1, lol_event=int(ld_event), bad=int(ld_event))
        else:
            ld.update(run=run_next, lol_event=int(ld_event))
            if ld_event:
                ld["lock"] = 0                  # at once, whatever lock read
            elif ld_win_end:
                ld["lock"] = int(ld_locks)
            if ld_win_end:
                ld["bad"] = int(ld_mark)        # the next window starts here; a mark here marks it too
                ld["good"] = min(self.ld_good + 1, 15) if win_good else 0
                if not self.lock:
                    ld["nwin"] = min(self.ld_nwin + 1, 31)
            elif ld_mark:
                ld.update(bad=1, good=0)

        # ---- dcc_search
        dc = dict(trim=self.trim, state=self.dcc_state)
        dcc_wlen = (4 << f["dcc_wait"]) - 1
        n_dcc_timer = 0 if (dcc_start or self.dcc_timer >= dcc_wlen) else self.dcc_timer + 1
        if dcc_start:
            dc.update(trim=1 << (TB - 1), state=TB - 1)
        elif self.dcc_busy and self.dcc_timer >= dcc_wlen:
            above = self.duty_s2 ^ f["dcc_invert"]
            i = self.dcc_state
            t = (self.trim & ~(1 << i)) | (above << i)
            if i != 0:
                t |= 1 << (i - 1)
                dc["state"] = i - 1
            else:
                dc["state"] = TB
            dc["trim"] = t
        n_duty_s1, n_duty_s2 = duty_hi, self.duty_s1

        # ---- the output registers: by the state after this edge
        n_band, n_dac = self.band_q, self.dac_q
        n_start = int(bool(we and addr == 0x00 and (wdata >> 5) & 1))
        n_retrim = int(bool(we and addr == 0x0A and wdata & DCC_RETRIM))
        if we:
            self.regs.write(addr, wdata)        # takes effect after the edge (fields were read above)
        if st_next in (S_IDLE, S_BIAS):
            g = self.regs.fields()              # PRESET after this edge (a write at this edge included)
            n_band, n_dac = g["preset_band"], g["preset_code"]
        elif st_next == S_CAL:
            n_band, n_dac = bs_band, bs_code
        elif load_preset:
            n_band, n_dac = f["preset_band"], f["preset_code"]
        elif not load_search and pi_code is not None:
            n_dac = pi_code

        # ---- commit every register at once
        self.state, self.lol = n_state, n_lol
        self.timer, self.acc, self.bs_step, self.bs_retry, self.bs_vb = n_timer, n_acc, n_step, n_retry, n_vb
        self.band_q, self.dac_q = n_band, n_dac
        (self.integ, self.ds_err, self.gear, self.prev_early, self.have_prev, self.wcnt, self.net,
         self.chg) = (pi["integ"], pi["ds_err"], pi["gear"], pi["prev"], pi["have"], pi["wcnt"], pi["net"], pi["chg"])
        self.pc0, self.pdev, self.pstart, self.unw = pi["pc0"], pi["pdev"], pi["pstart"], pi["unw"]
        (self.ld_run, self.ld_bad, self.ld_good, self.lock, self.lol_event, self.ld_nwin, self.run_event) = (
            ld["run"], ld["bad"], ld["good"], ld["lock"], ld["lol_event"], ld["nwin"], ld["run_event"])
        self.acq_late, self.ret_seen, self.ret_code = n_acq_late, n_ret_seen, n_ret_code
        self.locked_once, self.n_loss = n_locked_once, n_n_loss
        self.slip_q = int(slip)
        self.ret_near_q = int(bool(self.ret_seen and abs(integ_code - self.ret_code) <= RETURN_M))
        self.trim, self.dcc_state, self.dcc_timer = dc["trim"], dc["state"], n_dcc_timer
        self.duty_s1, self.duty_s2 = n_duty_s1, n_duty_s2
        self.start_q, self.retrim_q = n_start, n_retrim
        self.bias_q = int(st_next == S_BIAS)

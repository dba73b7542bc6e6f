"""Bit-exact model of the EGAL logic (rtl/egal_ctrl.sv and its modules), one clk_ref edge at a time.

Each rising edge of clk_ref computes every register's next value from the values before the edge, as the
RTL's flops do, and then takes them all at once. The arithmetic is the RTL's (integers, the same widths,
the same saturation); tests/test_ctrl.py and bench logic compare the two edge by edge.

Inputs at an edge: rst_n (its level at the edge; rst_n = 0 is the asynchronous reset), early, n_fb (the
number of fb rising edges since rst_n last rose, up to this clk_ref edge: what fb_counter has counted),
duty_hi, and the register port (we, addr, wdata).

The register map and the defaults mirror rtl/regs.sv (REG_MAP, DEFAULTS); the gains are fields g with a
step of 0 for g = 0 and 2^(g-1) units of 2^-16 DAC code otherwise. tracking_gains(regs) and gear_gains(gear,
regs) give the gains in DAC codes a decision (floats), as the linearised model reads them.
"""

from dataclasses import dataclass, field

from . import design

__all__ = ["Ctrl", "Regs", "REG_MAP", "DEFAULTS", "F_BITS", "gain_step", "gear_gains", "tracking_gains",
           "gains_table", "gain_field", "S_IDLE", "S_CAL", "S_ACQ", "S_TRACK", "S_TRIM", "S_DONE", "S_FAIL"]

F_BITS = 16              # fractional bits of the integrator
CW = 13                  # fb counter bits
SETTLE = 4               # band_search: cycles after a trial before the count starts
SEQ_WAIT = 8             # seq: cycles in IDLE (the register-programming window)
N_GEARS = 4

S_IDLE, S_CAL, S_ACQ, S_TRACK, S_TRIM, S_DONE, S_FAIL = range(7)

# address -> (name, mask of the bits the register holds); read-only status registers have mask 0
REG_MAP = {
    0x00: ("CTRL", 0x001F), 0x01: ("PRESET_BAND", 0x000F), 0x02: ("PRESET_CODE", (1 << design.DAC_BITS) - 1),
    0x03: ("GAIN0", 0x3FFF), 0x04: ("GAIN1", 0x3FFF), 0x05: ("GAIN2", 0x3FFF), 0x06: ("GAIN3", 0x3FFF),
    0x07: ("SHIFT", 0x0FFF), 0x08: ("CAL", 0x07FF), 0x09: ("LOCK", 0xFFFF), 0x0A: ("DCC", 0x001F),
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


# the register defaults (rtl/regs.sv's localparams D_*)
DEFAULTS = {
    "CTRL": 0x0000,
    "PRESET_BAND": 8,
    "PRESET_CODE": 1 << (design.DAC_BITS - 1),
    "GAIN0": _gain(gain_field(22), gain_field(17, 3)),     # kp 32 codes, ki 7/4
    "GAIN1": _gain(gain_field(20), gain_field(15)),      # kp 8, ki 1/4
    "GAIN2": _gain(gain_field(18), gain_field(12)),      # kp 2, ki 1/32
    "GAIN3": _gain(gain_field(15, 2), gain_field(7, 3)),    # kp 3/8, ki 7/4096 (the tracking gear)
    "SHIFT": (2 << 8) | (2 << 4) | 2,          # chg 2, net 2, gear 0's window 2^(1+2) = 8
    "CAL": (4 << 8) | (4 << 4) | 2,            # lock window 256, code window 256, band window 64
    "LOCK": (1 << 12) | (2 << 8) | 254,        # ferr_tol 1, lock_n 2, run_max 254
    "DCC": 3,                                  # wait 4 << 3 = 32 cycles, not inverted
}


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
        if addr in REG_MAP and REG_MAP[addr][1]:
            name, mask = REG_MAP[addr]
            self.words[name] = data & mask

    def fields(self):
        w = self.words
        return dict(
            mode_preset=w["CTRL"] & 1, skip_trim=(w["CTRL"] >> 1) & 1, gear_force_en=(w["CTRL"] >> 2) & 1,
            gear_force=(w["CTRL"] >> 3) & 3, preset_band=w["PRESET_BAND"], preset_code=w["PRESET_CODE"],
            kp=[w[f"GAIN{g}"] & 127 for g in range(4)], ki=[(w[f"GAIN{g}"] >> 7) & 127 for g in range(4)],
            shift_win=w["SHIFT"] & 7, shift_net=(w["SHIFT"] >> 4) & 15, shift_chg=(w["SHIFT"] >> 8) & 15,
            band_win=w["CAL"] & 7, code_win=(w["CAL"] >> 4) & 7, lock_win=(w["CAL"] >> 8) & 7,
            run_max=w["LOCK"] & 255, lock_n=(w["LOCK"] >> 8) & 15, ferr_tol=(w["LOCK"] >> 12) & 15,
            dcc_wait=w["DCC"] & 7, dcc_invert=(w["DCC"] >> 4) & 1,
        )


class Ctrl:
    """egal_ctrl, edge by edge. Attributes after each edge: band, dac, trim, gear, lock, lol, cal_fail,
    dcc_done, state (and every internal register, named as in the RTL)."""

    def __init__(self, dac_bits=design.DAC_BITS, trim_bits=design.TRIM_BITS):
        if dac_bits != design.DAC_BITS:
            raise ValueError("the model's register map is built for design.DAC_BITS")
        self.DB, self.TB = dac_bits, trim_bits
        self.IMAX = ((1 << dac_bits) - 1) << F_BITS
        self.MID = 1 << (dac_bits - 1)
        self.reset()

    # ------------------------------------------------------------------------------------------ reset
    def reset(self):
        """rst_n low: every register at its reset value (asynchronous)."""
        self.rst_sync = 0                     # two bits, {s1, s0}
        self.regs = Regs()
        self.restart_q = 0
        self.s1 = self.s2 = 0                 # fb count through the two synchroniser flops
        # band_search
        self.bs_band, self.bs_code, self.bs_busy, self.bs_done, self.bs_fail = 8, self.MID, 0, 0, 0
        self.bs_phase, self.bs_idx, self.bs_timer, self.bs_c0 = 0, 3, 0, 0
        # pi_filter
        self.integ, self.ds_err, self.pi_code, self.gear = 0, 0, 0, 0
        self.prev_early, self.have_prev, self.wcnt, self.net, self.chg, self.pacc = 0, 0, 0, 0, 0, 0
        self.rail_lo, self.rail_hi = 1, 0
        self.band_q = 8
        # lock_det
        self.ld_started, self.ld_wcnt, self.ld_c0, self.ld_run = 0, 0, 0, 0
        self.ld_prev, self.ld_have, self.ld_run_bad, self.ld_good = 0, 0, 0, 0
        self.lock, self.lol_event = 0, 0
        # dcc_search
        self.duty_s1 = self.duty_s2 = 0
        self.trim, self.dcc_busy, self.dcc_done, self.dcc_idx, self.dcc_timer = 1 << (self.TB - 1), 0, 0, self.TB - 1, 0
        # seq
        self.state, self.wait_cnt, self.cal_fail, self.lol = S_IDLE, 0, 0, 0
        self._outputs()

    # ------------------------------------------------------------------------------------------ outputs
    def _outputs(self):
        f = self.regs.fields()
        if self.state == S_IDLE:
            self.band, self.dac = f["preset_band"], f["preset_code"]
        elif self.state == S_CAL:
            self.band, self.dac = self.bs_band, self.bs_code
        else:
            self.band, self.dac = self.band_q, self.pi_code

    def read(self, addr):
        """reg_rdata for an address (combinational in the RTL)."""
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
        """The wrapper's output vector as an integer: {gear, dcc_done, cal_fail, lol, lock, trim, band, dac}."""
        g, dd, cf, ll, lk, tr, b, d = self.outputs()
        db, tb = self.DB, self.TB
        return (((((((g << 1 | dd) << 1 | cf) << 1 | ll) << 1 | lk) << tb | tr) << 4 | b) << db) | d

    # ------------------------------------------------------------------------------------------ one edge
    def edge(self, rst_n=1, early=0, n_fb=0, duty_hi=0, we=0, addr=0, wdata=0):
        """One rising edge of clk_ref with these input levels; returns outputs()."""
        if not rst_n:
            self.reset()
            return self.outputs()
        early, duty_hi, we = int(bool(early)), int(bool(duty_hi)), int(bool(we))
        fb_now = int(n_fb) & ((1 << CW) - 1)
        core_run = (self.rst_sync >> 1) & 1          # the core's reset was released before this edge
        # flops on the raw reset: the release synchroniser and the fb count synchroniser
        new_sync = ((self.rst_sync << 1) | 1) & 3
        fb_cnt = self.s2                              # combinational Gray -> binary of s2
        new_s1, new_s2 = fb_now, self.s1
        if core_run:
            self._core_edge(early, fb_cnt, duty_hi, we, addr, wdata)
        self.rst_sync, self.s1, self.s2 = new_sync, new_s1, new_s2
        self._outputs()
        return self.outputs()

    def _core_edge(self, early, fb_cnt, duty_hi, we, addr, wdata):
        f = self.regs.fields()
        DB, TB, MID, IMAX = self.DB, self.TB, self.MID, self.IMAX
        mask_cw = (1 << CW) - 1
        restart = self.restart_q
        rail = self.rail_lo | self.rail_hi

        # ---- seq, combinational
        st = self.state
        wait_end = st == S_IDLE and self.wait_cnt == SEQ_WAIT - 1
        locked_state = st in (S_TRACK, S_TRIM, S_DONE)
        pi_en = st == S_ACQ or locked_state
        ld_en = locked_state
        st_next, bs_start, load_preset, load_search, gear_rst, dcc_start = st, 0, 0, 0, 0, 0
        if restart:
            st_next = S_IDLE
        elif st == S_IDLE:
            if wait_end:
                if f["mode_preset"]:
                    load_preset, st_next = 1, S_ACQ
                else:
                    bs_start, st_next = 1, S_CAL
        elif st == S_CAL:
            if self.bs_done:
                load_search = 1
                st_next = S_FAIL if self.bs_fail else S_ACQ
        elif st == S_ACQ:
            if rail:
                bs_start, st_next = 1, S_CAL
            elif self.gear == 3 or f["gear_force_en"]:
                st_next = S_TRACK
        elif locked_state:
            if self.lol_event:
                if rail:
                    bs_start, st_next = 1, S_CAL
                else:
                    gear_rst, st_next = 1, S_ACQ
            elif st == S_TRACK:
                if self.lock:
                    if f["skip_trim"] or self.dcc_done:
                        st_next = S_DONE
                    else:
                        dcc_start = int(not self.dcc_busy)
                        st_next = S_TRIM
            elif st == S_TRIM:
                if self.dcc_done and not self.dcc_busy:
                    st_next = S_DONE
        lol_take = locked_state and self.lol_event

        # ---- next values: seq
        n_state = st_next
        n_wait = self.wait_cnt + 1 if (st == S_IDLE and not wait_end and not restart and not we) else 0
        n_cal_fail = self.cal_fail
        if restart:
            n_cal_fail = 0
        elif st == S_CAL and self.bs_done and self.bs_fail:
            n_cal_fail = 1
        n_lol = self.lol
        if restart or self.lock:
            n_lol = 0
        elif lol_take:
            n_lol = 1

        # ---- band_search
        bs = dict(band=self.bs_band, code=self.bs_code, busy=self.bs_busy, done=0, fail=self.bs_fail,
                  phase=self.bs_phase, idx=self.bs_idx, timer=self.bs_timer, c0=self.bs_c0)
        if bs_start:
            bs.update(band=8, code=MID, busy=1, fail=0, phase=0, idx=3, timer=0)
        elif self.bs_busy:
            w = 16 << (f["code_win"] if self.bs_phase else f["band_win"])
            n = (fb_cnt - self.bs_c0) & mask_cw
            fast = int(n >= w)
            bs["timer"] = (self.bs_timer + 1) & 0xFFF
            if self.bs_timer == SETTLE - 1:
                bs["c0"] = fb_cnt
            if self.bs_timer == SETTLE - 1 + w:
                bs["timer"] = 0
                i = self.bs_idx
                if not self.bs_phase:
                    b = (self.bs_band & ~(1 << i)) | (fast << i)
                    if i != 0:
                        b |= 1 << (i - 1)
                        bs["idx"] = i - 1
                    else:
                        bs["phase"], bs["idx"], bs["code"] = 1, DB - 1, MID
                    bs["band"] = b
                else:
                    c = (self.bs_code & ~(1 << i)) | ((1 - fast) << i)
                    if i != 0:
                        c |= 1 << (i - 1)
                        bs["idx"] = i - 1
                    else:
                        bs["busy"], bs["done"] = 0, 1
                        upper = self.bs_code >> 1
                        top = (1 << (DB - 1)) - 1
                        bs["fail"] = int((upper == 0 and fast) or (upper == top and not fast))
                    bs["code"] = c

        # ---- pi_filter
        kp_step = gain_step(f["kp"][self.gear])
        ki_step = gain_step(f["ki"][self.gear])
        pi = dict(integ=self.integ, ds_err=self.ds_err, code=self.pi_code, gear=self.gear,
                  prev=self.prev_early, have=self.have_prev, wcnt=self.wcnt, net=self.net, chg=self.chg,
                  pacc=self.pacc, rail_lo=self.rail_lo, rail_hi=self.rail_hi)
        load = load_preset | load_search
        if load:
            lc = f["preset_code"] if load_preset else self.bs_code
            pi.update(integ=lc << F_BITS, ds_err=0, code=lc, gear=f["gear_force"] if f["gear_force_en"] else 0,
                      prev=0, have=0, wcnt=0, net=0, chg=0, pacc=0, rail_lo=int(lc == 0),
                      rail_hi=int(lc == (1 << DB) - 1))
        elif gear_rst:
            pi.update(gear=f["gear_force"] if f["gear_force_en"] else 0, have=0, wcnt=0, net=0, chg=0, pacc=0)
        elif pi_en:
            s = 1 if early else -1
            integ_next = min(max(self.integ + s * ki_step, 0), IMAX)
            y = min(max(integ_next + s * kp_step, 0), IMAX)
            v = y + self.ds_err
            pi.update(integ=integ_next, ds_err=v & ((1 << F_BITS) - 1), code=v >> F_BITS,
                      rail_lo=int(integ_next == 0), rail_hi=int(integ_next == IMAX), prev=early, have=1)
            if f["gear_force_en"]:
                pi.update(gear=f["gear_force"], wcnt=0, net=0, chg=0, pacc=0)
            else:
                wexp = min(f["shift_win"] + self.gear, 7)
                wlen = (2 << wexp) - 1
                net_next = self.net + s
                chg_next = self.chg + int(self.have_prev and early != self.prev_early)
                pacc_next = self.pacc + s * kp_step
                if self.wcnt == wlen:
                    if abs(net_next) <= f["shift_net"] and chg_next >= f["shift_chg"] and self.gear != 3:
                        # bumpless shift: the integrator takes the proportional path's mean over the window
                        ish = min(max(integ_next + (pacc_next >> (wexp + 1)), 0), IMAX)
                        pi.update(gear=self.gear + 1, integ=ish, rail_lo=int(ish == 0), rail_hi=int(ish == IMAX))
                    pi.update(wcnt=0, net=0, chg=0, pacc=0)
                else:
                    pi.update(wcnt=self.wcnt + 1, net=net_next, chg=chg_next, pacc=pacc_next)

        n_band_q = self.band_q
        if load_preset:
            n_band_q = f["preset_band"]
        elif load_search:
            n_band_q = self.bs_band

        # ---- lock_det
        ld = dict(started=self.ld_started, wcnt=self.ld_wcnt, c0=self.ld_c0, run=self.ld_run,
                  prev=self.ld_prev, have=self.ld_have, run_bad=self.ld_run_bad, good=self.ld_good,
                  lock=self.lock, lol_event=self.lol_event)
        if not ld_en:
            ld.update(started=0, wcnt=0, run=0, have=0, run_bad=0, good=0, lock=0, lol_event=0)
        elif not self.ld_started:
            ld.update(started=1, c0=fb_cnt, wcnt=0, lol_event=0, run=1, prev=early, have=1)
        else:
            W = 16 << f["lock_win"]
            n = (fb_cnt - self.ld_c0) & mask_cw
            ferr_abs = abs(n - W)
            if self.ld_have and early == self.ld_prev:
                run_next = self.ld_run if self.ld_run == 255 else self.ld_run + 1
            else:
                run_next = 1
            long_run = run_next > f["run_max"]
            win_good = ferr_abs <= f["ferr_tol"] and not self.ld_run_bad and not long_run
            ld.update(run=run_next, prev=early, have=1, lol_event=0)
            if self.ld_wcnt == W - 1:
                ld.update(wcnt=0, c0=fb_cnt, run_bad=0)
                if win_good:
                    if self.ld_good != 15:
                        ld["good"] = self.ld_good + 1
                    if self.ld_good + 1 >= f["lock_n"]:
                        ld["lock"] = 1
                else:
                    ld["good"] = 0
                    if self.lock:
                        ld["lol_event"] = 1
                    ld["lock"] = 0
            else:
                ld["wcnt"] = self.ld_wcnt + 1
                if long_run:
                    ld.update(run_bad=1, good=0, lock=0)
                    if self.lock:
                        ld["lol_event"] = 1

        # ---- dcc_search
        dc = dict(trim=self.trim, busy=self.dcc_busy, done=self.dcc_done, idx=self.dcc_idx, timer=self.dcc_timer)
        if dcc_start:
            dc.update(trim=1 << (TB - 1), busy=1, done=0, idx=TB - 1, timer=0)
        elif self.dcc_busy:
            if self.dcc_timer == (4 << f["dcc_wait"]) - 1:
                above = self.duty_s2 ^ f["dcc_invert"]
                i = self.dcc_idx
                t = (self.trim & ~(1 << i)) | (above << i)
                dc["timer"] = 0
                if i != 0:
                    t |= 1 << (i - 1)
                    dc["idx"] = i - 1
                else:
                    dc.update(busy=0, done=1)
                dc["trim"] = t
            else:
                dc["timer"] = self.dcc_timer + 1
        n_duty_s1, n_duty_s2 = duty_hi, self.duty_s1

        # ---- regs
        n_restart = int(bool(we and addr == 0x00 and (wdata >> 5) & 1))
        if we:
            self.regs.write(addr, wdata)        # takes effect after the edge (fields were read above)

        # ---- commit every register at once
        self.state, self.wait_cnt, self.cal_fail, self.lol = n_state, n_wait, n_cal_fail, n_lol
        (self.bs_band, self.bs_code, self.bs_busy, self.bs_done, self.bs_fail, self.bs_phase, self.bs_idx,
         self.bs_timer, self.bs_c0) = (bs["band"], bs["code"], bs["busy"], bs["done"], bs["fail"], bs["phase"],
                                       bs["idx"], bs["timer"], bs["c0"])
        (self.integ, self.ds_err, self.pi_code, self.gear, self.prev_early, self.have_prev, self.wcnt, self.net,
         self.chg, self.pacc, self.rail_lo, self.rail_hi) = (pi["integ"], pi["ds_err"], pi["code"], pi["gear"],
                                                             pi["prev"], pi["have"], pi["wcnt"], pi["net"], pi["chg"],
                                                             pi["pacc"], pi["rail_lo"], pi["rail_hi"])
        self.band_q = n_band_q
        (self.ld_started, self.ld_wcnt, self.ld_c0, self.ld_run, self.ld_prev, self.ld_have, self.ld_run_bad,
         self.ld_good, self.lock, self.lol_event) = (ld["started"], ld["wcnt"], ld["c0"], ld["run"], ld["prev"],
                                                     ld["have"], ld["run_bad"], ld["good"], ld["lock"],
                                                     ld["lol_event"])
        self.trim, self.dcc_busy, self.dcc_done, self.dcc_idx, self.dcc_timer = (dc["trim"], dc["busy"], dc["done"],
                                                                               dc["idx"], dc["timer"])
        self.duty_s1, self.duty_s2 = n_duty_s1, n_duty_s2
        self.restart_q = n_restart

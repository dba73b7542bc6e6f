"""cocotb test of bench logic: rtl/egal_ctrl.sv in Icarus, its loops closed around the cycle model.

For every case of cases.py, reference edge by reference edge: egal.cycle.Loop runs the ring up to the next
reference edge from the RTL's outputs and gives the fb edges on the way, the detector's decision and the
logic's inputs; this module drives them into the RTL as real edges in simulated time (clk_ref rises at each
reference edge and falls half a period later; the inputs and register writes change a quarter period after the
rising edge, as a flop's output would, so that they are stable at the falling edge too; fb rises at the times the model places, each 700 ps high), reads the RTL's outputs 1 ps
after the rising edge, hands them back to the loop, and steps egal.ctrl.Ctrl on the same inputs (the fb edges
the bench placed since the reset's release up to the falling edge before the rising edge, where fb_counter's
first flop samples the count), comparing every output bit and the register read data.

The per-case results go as JSON lines to the file named by $LOGIC_RESULTS (benches/logic.py reads them).
"""
import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cases import LOCKED_STATES, cases, judged_slips  # noqa: E402
from egal import ctrl, cycle  # noqa: E402

PS = 1e-12
FB_HIGH_PS = 700
GUARD_PS = 2          # an fb edge is kept this far from a clk_ref edge, rising or falling (no coincident edges)


def read(sig):
    v = sig.value
    if not v.is_resolvable:
        return None
    return int(v)


async def run_case(dut, case):
    writes, reset_edges, stopped = cycle.programming(case.mode, case.preset_band, case.preset_code, case.regs,
                                                     case.events, 4)
    model = ctrl.Ctrl()

    def simulate_once(phi0):
        """A pure-model pass to place the phase step (the start is open loop, so a shift places it)."""
        tr = cycle.run(case.plant, n_cycles=case.n_cycles, seed=case.seed, mode=case.mode,
                       preset_band=case.preset_band, preset_code=case.preset_code, step_s=case.step_s,
                       regs=case.regs, events=case.events)
        return tr.extra["phi0"]

    phi0 = simulate_once(0.5) if case.mode == "preset" else 0.5
    loop = cycle.Loop(case.plant, n_cycles=case.n_cycles, seed=case.seed, writes=writes, reset_edges=reset_edges,
                      stopped=stopped, phi0=phi0)
    rec = {n: [] for n in ("k", "err_s", "band", "dac", "trim", "gear", "lock", "lol", "cal_fail", "dcc_done",
                           "state", "nfb", "early_in")}
    mismatches, x_seen, first_mismatch = 0, 0, None
    t_now = int(round(float(cocotb.utils.get_sim_time("ps"))))
    t_base = t_now + 1600            # the case's time zero: one half period from now
    rst_level = 0
    n_fb_since_release = 0
    prev_edge_ps = None
    dut.rst_n.value = 0
    for k in range(case.n_cycles):
        ev = loop.advance(k)
        t_edge = t_base + int(round(ev["t_s"] / PS))
        actions = []
        # the falling edge before this rising edge, and a quarter period after the rising edge before it, where
        # the inputs change (so that they are stable at the falling edge as well as at the rising one)
        t_prev = prev_edge_ps if prev_edge_ps is not None else t_edge - 3200
        t_fall = t_prev + (t_edge - t_prev) // 2
        t_in = t_prev + (t_edge - t_prev) // 4
        if not ev["stopped"]:
            actions.append((t_in, 0, "inputs"))
            actions.append((t_fall, 0, "fall"))
        for tf in ev["fb_edges_s"]:
            tp = t_base + int(round(tf / PS))
            if abs(tp - t_prev) < GUARD_PS:               # never before the edge already passed
                tp = t_prev + GUARD_PS
            for te in (t_fall, t_edge):
                if abs(tp - te) < GUARD_PS:
                    tp = te - GUARD_PS if tp <= te else te + GUARD_PS
            actions.append((tp, 1, "fb"))
        if not ev["stopped"]:
            actions.append((t_edge, 2, "clk"))
            actions.append((t_edge + 1, 3, "read"))
        actions.sort()
        got = None
        for t_act, _, what in actions:
            t_now = int(round(float(cocotb.utils.get_sim_time("ps"))))
            if t_act > t_now:
                await Timer(t_act - t_now, unit="ps")
            if what == "inputs":
                if not ev["rst_n"] or not rst_level:
                    n_fb_since_release = 0            # in reset, or the release: counting starts here
                rst_level = ev["rst_n"]
                dut.rst_n.value = ev["rst_n"]
                dut.early.value = ev["early"]
                dut.duty_hi.value = ev["duty_hi"]
                dut.reg_we.value = ev["we"]
                dut.reg_addr.value = ev["addr"]
                dut.reg_wdata.value = ev["wdata"]
            elif what == "fall":
                dut.clk_ref.value = 0
                n_fb_at_fall = n_fb_since_release     # what fb_counter's first flop takes here
            elif what == "fb":
                dut.fb.value = 1
                if rst_level:
                    n_fb_since_release += 1
                cocotb.start_soon(fb_fall(dut))
            elif what == "clk":
                n_fb_at_edge = n_fb_at_fall
                dut.clk_ref.value = 1
                prev_edge_ps = t_edge
            else:
                got = {n: read(getattr(dut, n)) for n in ("band", "dac", "trim", "gear", "lock", "lol",
                                                           "cal_fail", "dcc_done", "bias_fast", "reg_rdata")}
        if ev["stopped"]:
            continue
        if any(v is None for v in got.values()):
            x_seen += 1
        model.edge(rst_n=ev["rst_n"], early=ev["early"], n_fb=n_fb_at_edge, duty_hi=ev["duty_hi"],
                   we=ev["we"], addr=ev["addr"], wdata=ev["wdata"])
        want = dict(band=model.band, dac=model.dac, trim=model.trim, gear=model.gear, lock=model.lock, lol=model.lol,
                    cal_fail=model.cal_fail, dcc_done=model.dcc_done, bias_fast=model.bias_fast,
                    reg_rdata=model.read(ev["addr"]))
        if got != want:
            mismatches += 1
            if first_mismatch is None:
                first_mismatch = f"edge {k}: RTL {got}, model {want}"
        band = got["band"] if got["band"] is not None else 0
        dac = got["dac"] if got["dac"] is not None else 0
        trim = got["trim"] if got["trim"] is not None else 0
        loop.settle(band, dac, trim)                  # the RTL closes the loop
        for n, v in (("k", k), ("err_s", ev["err_s"]), ("band", band), ("dac", dac), ("trim", trim),
                     ("gear", got["gear"] or 0), ("lock", got["lock"] or 0), ("lol", got["lol"] or 0),
                     ("cal_fail", got["cal_fail"] or 0), ("dcc_done", got["dcc_done"] or 0),
                     ("state", model.state), ("nfb", n_fb_at_edge), ("early_in", ev["early"])):
            rec[n].append(v)
    r = {n: np.array(v) for n, v in rec.items()}
    r["plant"] = case.plant
    lk = r["lock"]
    r["lock_time_s"] = float("nan")
    if lk.size and lk[-1] == 1:
        off = np.nonzero(lk == 0)[0]
        r["lock_time_s"] = float(r["k"][off[-1] + 1] * cycle.T_REF) if off.size else 0.0
    try:
        failed = list(case.expect(r))
    except Exception as exc:             # an outcome the check cannot even read is a failed case
        failed = [f"the case's check could not read the outcome: {type(exc).__name__}: {exc}"]
    try:                                 # for the record: slips judged in the tracking states, returns from them
        slips = int(judged_slips(r).size)
        st = r["state"]
        returns = int(np.sum(np.isin(st[:-1], LOCKED_STATES) & ~np.isin(st[1:], LOCKED_STATES)))
    except Exception as exc:
        slips = returns = None
        failed.append(f"the record's slips could not be read: {type(exc).__name__}: {exc}")
    if mismatches:
        failed.append(f"{mismatches} edges differ from egal.ctrl (first: {first_mismatch})")
    if x_seen:
        failed.append(f"{x_seen} edges with an unknown output bit")
    return dict(name=case.name, about=case.about, cycles=case.n_cycles, failed=failed,
                cal_fail_expected=case.expects_cal_fail, cal_fail_seen=int(r["cal_fail"][-1]),
                lock_time_us=r["lock_time_s"] * 1e6 if np.isfinite(r["lock_time_s"]) else None,
                final_band=int(r["band"][-1]), final_code_mean=float(r["dac"][-64:].mean()),
                final_pp_ps=float(np.ptp(r["err_s"][-64:]) * 1e12), mismatches=mismatches, slips_judged=slips,
                returns_to_acq=returns, lock_edges=int(np.sum(r["lock"] == 1)))


async def fb_fall(dut):
    await Timer(FB_HIGH_PS, unit="ps")
    dut.fb.value = 0


@cocotb.test()
async def logic_cases(dut):
    out = os.environ.get("LOGIC_RESULTS")
    assert out, "LOGIC_RESULTS is not set"
    only = os.environ.get("LOGIC_CASES")
    dut.clk_ref.value = 0
    dut.fb.value = 0
    dut.early.value = 0
    dut.duty_hi.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.rst_n.value = 1
    await Timer(10, unit="ps")
    dut.rst_n.value = 0
    await Timer(1000, unit="ps")
    with open(out, "w") as fh:
        for case in cases():
            if only and case.name not in only.split(","):
                continue
            res = await run_case(dut, case)
            fh.write(json.dumps(res) + "\n")
            fh.flush()
            dut._log.info("%s: %s", case.name, "pass" if not res["failed"] else "; ".join(res["failed"]))

"""Bench logic: the self-checking bench of the EGAL logic (the signoff command bench "logic").

1. rtl/egal_ctrl.sv in Icarus under cocotb (benches/logic_tb/test_egal_logic.py) with its loops closed around the
   cycle model, case by case (benches/logic_tb/cases.py: each case's expected outcome is written there before it
   runs), compared edge by edge with egal/ctrl.py;
2. the reset test in Icarus (tests/rtl/tb_egal_ctrl_reset.sv): every output bit of egal_ctrl known from the
   assertion of reset on, with early, fb and duty_hi unknown while reset is held.

Figures on standard output (everything else on standard error):
    failures        cases whose expectations or edge-by-edge comparison failed
    cases           cases run
    cal_fail_cases  cases in which calibration cannot succeed and the logic ended with cal_fail = 1
    x_outputs       unknown output bits seen by the reset test
The bench exits non-zero when it cannot run (a tool missing, a build or simulator failure, a case that did not
report, an unreadable reset test); a failed case is a figure, not an exit.
Run folder: $SIGNOFF_DIR (signoff sets it), else build/logic. Set LOGIC_CASES=name1,name2 to run a subset while
designing (the figure cases then says so).
"""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB_DIR = ROOT / "benches" / "logic_tb"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(TB_DIR))


def die(msg):
    print(f"bench logic: cannot run: {msg}", file=sys.stderr)
    sys.exit(2)


def main():
    for t in ("iverilog", "vvp"):
        if not shutil.which(t):
            die(f"{t} is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        die(f"cocotb is not installed ({exc}); .ci/run installs it with pip")
    from cases import cases

    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    run_dir.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        die("no rtl/*.sv")
    results = run_dir / "logic_cases.jsonl"
    if results.exists():
        results.unlink()
    t0 = time.time()
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="egal_ctrl", build_dir=str(run_dir / "sim_build"),
                     timescale=("1ps", "1ps"), always=True, log_file=str(run_dir / "build.log"))
        env = {"LOGIC_RESULTS": str(results), "PYTHONPATH": os.pathsep.join([str(ROOT), str(TB_DIR)])}
        if os.environ.get("LOGIC_CASES"):
            env["LOGIC_CASES"] = os.environ["LOGIC_CASES"]
        runner.test(test_module="test_egal_logic", hdl_toplevel="egal_ctrl", test_dir=str(TB_DIR),
                    build_dir=str(run_dir / "sim_build"), results_xml=str(run_dir / "results.xml"),
                    extra_env=env, log_file=str(run_dir / "sim.log"), seed=1)
    except Exception as exc:       # a build or simulator failure: the bench cannot run
        die(f"cocotb/Icarus failed: {exc} (see {run_dir}/build.log and sim.log)")
    xml = (run_dir / "results.xml").read_text() if (run_dir / "results.xml").exists() else ""
    if "<testcase" not in xml or "<failure" in xml or "<error" in xml:
        die(f"the cocotb test did not pass its own setup (see {run_dir}/sim.log)")

    wanted = [c.name for c in cases()]
    only = os.environ.get("LOGIC_CASES")
    if only:
        wanted = [n for n in wanted if n in only.split(",")]
    rows = [json.loads(ln) for ln in results.read_text().splitlines() if ln.strip()] if results.exists() else []
    got = [r["name"] for r in rows]
    if got != wanted:
        die(f"cases reported {got}, expected {wanted}")
    failures = 0
    cal_fail_cases = 0
    for r in rows:
        ok = not r["failed"]
        failures += 0 if ok else 1
        if r["cal_fail_expected"] and r["cal_fail_seen"] and ok:
            cal_fail_cases += 1
        lt = f"{r['lock_time_us']:.2f} us" if r["lock_time_us"] is not None else "-"
        print(f"case {r['name']:16s} {'pass' if ok else 'FAIL'}  {r['cycles']} cycles, lock at {lt}, band "
              f"{r['final_band']}, code {r['final_code_mean']:.2f}, held {r['final_pp_ps']:.1f} ps pp: {r['about']}",
              file=sys.stderr)
        for f in r["failed"]:
            print(f"    failed: {f}", file=sys.stderr)
    t_cases = time.time() - t0

    # reset test in Icarus
    tb = ROOT / "tests" / "rtl" / "tb_egal_ctrl_reset.sv"
    exe = run_dir / "reset.vvp"
    c = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(tb), *sources], capture_output=True, text=True,
                       timeout=300)
    if c.returncode != 0 or re.search(r"error|sorry", c.stderr, re.I):
        die(f"the reset test does not compile: {c.stderr[-1500:]}")
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=300, cwd=run_dir)
    m = re.search(r"^x_outputs = (\d+)$", r.stdout, re.M)
    if r.returncode != 0 or not m:
        die(f"the reset test did not report x_outputs: {r.stdout[-1500:]}")
    x_outputs = int(m.group(1))
    if "PASS" not in r.stdout:
        print(f"reset test: {r.stdout[-2000:]}", file=sys.stderr)
        failures += 1

    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    me = resource.getrusage(resource.RUSAGE_SELF)
    cpu = ru.ru_utime + ru.ru_stime + me.ru_utime + me.ru_stime
    print(f"bench logic: {len(rows)} cases in {t_cases:.0f} s wall, {cpu / 60:.2f} CPU-minutes in all",
          file=sys.stderr)
    print(f"failures = {failures}")
    print(f"cases = {len(rows)}")
    print(f"cal_fail_cases = {cal_fail_cases}")
    print(f"x_outputs = {x_outputs}")


if __name__ == "__main__":
    main()

"""Command line of egal.work, the CI's CPU gate in counted work (docs/notes/ci-cpu-work-gate.md).

    python3 -m egal.work_cli reference FILE [--folder DIR] [--tag TEXT]
        run the reference deck once and append its record to FILE
    python3 -m egal.work_cli gate --ledger L --reference R --total-cpu-s S [--budget-min 150]
                                  [--out FILE [--run RUN_FOLDER] [--checkout DIR]]
        print the work of a CI run and its parts; exit 1 when it is over the budget or cannot be counted.
        --out also writes the figures to FILE as JSON (egal.work.gate_record: the work by bench among
        them), whether the run passes or not; a run that cannot be counted leaves no FILE. --run names
        the sign-off run's folder (its report.json's sha256 goes into FILE, none if it has no report),
        --checkout the project's checkout (its commit, and whether its tracked files are unchanged).
"""

import argparse
import hashlib
import json
import subprocess
import sys
import tempfile
from pathlib import Path

from .work import BUDGET_MIN, gate, gate_record, read_ledger, read_references, reference, report


def checkout_state(folder):
    """(commit, tracked files unchanged) of the git checkout at folder, or (None, None) where git cannot
    tell (no git, not a checkout)."""
    try:
        head = subprocess.run(["git", "-C", str(folder), "rev-parse", "HEAD"], capture_output=True, text=True)
        st = subprocess.run(["git", "-C", str(folder), "status", "--porcelain", "--untracked-files=no"],
                            capture_output=True, text=True)
    except OSError:
        return None, None
    if head.returncode != 0 or st.returncode != 0 or not head.stdout.strip():
        return None, None
    return head.stdout.strip(), st.stdout.strip() == ""


def report_sha256(run_folder):
    """sha256 of RUN_FOLDER/report.json, or None when the run left none."""
    path = Path(run_folder) / "report.json"
    return hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else None


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m egal.work_cli", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("reference", help="run the reference deck once, append its record")
    r.add_argument("file")
    r.add_argument("--folder", help="run folder (default: a new one under the system's temporary folder)")
    r.add_argument("--tag", default="")
    g = sub.add_parser("gate", help="the CPU gate in reference CPU-minutes")
    g.add_argument("--ledger", required=True)
    g.add_argument("--reference", required=True)
    g.add_argument("--total-cpu-s", required=True, type=float)
    g.add_argument("--budget-min", type=float, default=BUDGET_MIN)
    g.add_argument("--out", help="write the gate's figures to this JSON file too (build/ci-work/gate.json)")
    g.add_argument("--run", help="the sign-off run's folder (build/signoff/egal), for --out")
    g.add_argument("--checkout", help="the project's checkout, for --out (its commit)")
    a = ap.parse_args(argv)
    if a.cmd == "reference":
        folder = a.folder or tempfile.mkdtemp(prefix="egal-work-ref-")
        try:
            rec = reference(a.file, folder, a.tag)
        except (RuntimeError, ValueError, OSError) as exc:
            print(f"CI work: the reference run failed: {exc}", file=sys.stderr)
            return 1
        print(f"CI work: reference deck {rec['cpu_s']:.2f} CPU-s ({rec['wall_s']:.1f} s of wall time) {a.tag}")
        return 0
    if a.out:
        Path(a.out).unlink(missing_ok=True)         # no figures of an earlier run stand for this one
    try:
        result = gate(read_ledger(a.ledger), read_references(a.reference), a.total_cpu_s, a.budget_min)
    except ValueError as exc:
        print(f"CI work: the run's work cannot be counted: {exc}", file=sys.stderr)
        return 1
    for line in report(result):
        print(f"CI work: {line}")
    if a.out:
        commit, clean = checkout_state(a.checkout) if a.checkout else (None, None)
        try:
            rec = gate_record(result, commit=commit, tree_clean=clean,
                              run_report_sha256=report_sha256(a.run) if a.run else None)
            Path(a.out).parent.mkdir(parents=True, exist_ok=True)
            Path(a.out).write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
        except OSError as exc:
            print(f"CI work: the gate's figures could not be written to {a.out}: {exc}", file=sys.stderr)
            return 1
        print(f"CI work: the figures written to {a.out}")
    if not result.passed:
        print(f"CI work: over the budget: {result.work_min:.1f} reference CPU-minutes against "
              f"{result.budget_min:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

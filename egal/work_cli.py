"""Command line of egal.work, the CI's CPU gate in counted work (docs/notes/ci-cpu-work-gate.md).

    python3 -m egal.work_cli reference FILE [--folder DIR] [--tag TEXT]
        run the reference deck once and append its record to FILE
    python3 -m egal.work_cli gate --ledger L --reference R --total-cpu-s S [--budget-min 150]
        print the work of a CI run and its parts; exit 1 when it is over the budget or cannot be counted
"""

import argparse
import sys
import tempfile

from .work import BUDGET_MIN, gate, read_ledger, read_references, reference, report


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
    try:
        result = gate(read_ledger(a.ledger), read_references(a.reference), a.total_cpu_s, a.budget_min)
    except ValueError as exc:
        print(f"CI work: the run's work cannot be counted: {exc}", file=sys.stderr)
        return 1
    for line in report(result):
        print(f"CI work: {line}")
    if not result.passed:
        print(f"CI work: over the budget: {result.work_min:.1f} reference CPU-minutes against "
              f"{result.budget_min:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

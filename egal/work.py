"""The work that a CI run does, counted rather than timed (docs/notes/ci-cpu-work-gate.md).

The CPU time of the same simulations moves by up to 2x with the machine and its load, so .ci/run's CPU
gate counts work:

1. A ledger of ngspice runs. While $EGAL_WORK_LEDGER names a file (an absolute path; .ci/run sets it),
   every ngspice process that egal starts (egal.spice.run, run_staged, egal.tuning's sweep) appends one
   line to it: the deck, the process's own CPU seconds, and ngspice's own counts of what it did (Newton
   iterations, time points accepted and rejected, the frequency points of .noise and .ac, the circuit's
   equations and its devices by kind). A batch deck is run from a copy that prints the counts
   (counted_deck); a staged run is sent the same commands at its end (count_commands). Unset, nothing
   is written or copied and the benches run as before.
   The work of a run is its device-iterations: Newton iterations plus frequency points, times the
   circuit's BSIM-CMG transistors (TRANSISTOR_MODEL), summed over the stretches between resets. Device
   evaluation is most of these decks' CPU, and this figure tracked their CPU better than iterations
   times equations (the note).
2. A reference deck (tests/cases/work_ref_ring.sp: a ring of kit inverters, one thread, fixed counts),
   timed by .ci/run in the same run (reference()), gives the machine's speed against its committed
   timing on the machine where the gate's budget was set (REF_CPU_S).
3. The gate (gate()): work = the counted ngspice work in reference CPU-s (the committed rate RATE)
   + the CPU that ngspice's counts do not cover (the flow, Icarus, Python, pytest, ngspice runs outside
   the ledger: all children's CPU less the ledger's and the reference runs') scaled by the reference
   deck's speed ratio. It passes when work <= the budget in reference CPU-minutes.
4. The work by bench (Gate.benches): each counted run's work, summed by the sign-off bench whose
   folder holds its deck (bench_of: RUN/spec/BENCH/POINT/... of a sign-off run, or
   RUN/faults/FAULT/run/spec/BENCH/POINT/... of a planted fault's run), and by the deck's point (its
   corner folder). A deck outside such a folder is summed apart ("outside"). gate_record() writes the
   gate's figures as one JSON document (.ci/run: build/ci-work/gate.json), which egal.datasheet reads
   for its table of the work by bench; it changes nothing that the gate passes or fails.

A run that cannot count or time its parts fails: a missing, empty or garbled ledger or reference file,
an ngspice run that succeeded without printing its counts, a reference run with other counts than the
committed ones, a ledger CPU above the total.

Command line (.ci/run): python3 -m egal.work_cli (its docstring).
"""

import fcntl
import json
import math
import os
import re
import resource
import statistics
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

__all__ = ["LEDGER_ENV", "ledger_path", "counted_deck", "parse_counts", "Counts", "start", "append_line",
           "read_ledger", "read_references", "reference", "units", "Gate", "gate", "children_cpu_s",
           "bench_of", "gate_record", "GATE_FILE_VERSION"]

LEDGER_ENV = "EGAL_WORK_LEDGER"
LEDGER_VERSION = 1
ROOT = Path(__file__).resolve().parents[1]
REF_DECK = ROOT / "tests" / "cases" / "work_ref_ring.sp"

# ---------------------------------------------------------------------------------------------------
# The committed figures of the gate (docs/notes/ci-cpu-work-gate.md says how each was measured).
# ---------------------------------------------------------------------------------------------------
# The reference deck's counts with ngspice 45 and the kit's TT models: a reference run that counts
# otherwise did other work, and its timing says nothing about the machine.
REF_COUNTS = {"equations": 78, "transistors": 30, "iterations": 72396, "accepted": 24012, "rejected": 0}
# CPU-s of one reference run on this machine in the state in which its CI runs printed the figures
# that the budget of 150 CPU-minutes was set against: the closed loop of bench loop at typical (115,726
# time points at 3.69 Newton iterations a point, 295 transistors) took 1222 CPU-s in the clean-clone CI
# run of 57e98cc (99.8 CPU-minutes), where it costs 6.11e-7 CPU-s a device-iteration per reference
# CPU-second: a reference run would have taken 15.9 s (rounded up, so the gate is no less strict).
REF_CPU_S = 16.0
# CPU of a device-iteration (a Newton iteration or a frequency point, times the circuit's BSIM-CMG
# transistors) per CPU-second of a reference run timed beside it, weighted by the CI's mix: the closed
# loop 6.11e-7 (some 64% of the CI's device-iterations), its open-loop runs taken at 5.57e-7 (7%),
# bench dco and bench model 5.03e-7 (29%).
CPU_PER_DEVICE_ITER = 5.75e-7
# Reference CPU-s per device-iteration: the counted work's rate.
RATE = CPU_PER_DEVICE_ITER * REF_CPU_S
BUDGET_MIN = 150.0
# The kit's transistors, as ngspice's `inventory` names their OSDI model
TRANSISTOR_MODEL = "bsimcmg_va"

# ---------------------------------------------------------------------------------------------------
# Counting in the deck
# ---------------------------------------------------------------------------------------------------
COUNT_MARK = "@@egal-work-count"     # echoed before each count: "@@egal-work-count break" or "... end"
FREQ_MARK = "@@egal-work-freq"       # echoed before each .noise or .ac command
COUNT_COMMANDS = ("rusage equations originalnz totiter traniter tranpoints accept rejected", "inventory")
# rusage's line -> field of a count
_KEYS = {
    "Circuit Equations": "equations",
    "Circuit original non-zeroes": "nonzeros",
    "Total iterations": "iterations",
    "Transient iterations": "tran_iterations",
    "Transient timepoints": "tran_points",
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
}
_KEY_LINE = re.compile(r"^\s*(" + "|".join(re.escape(k) for k in _KEYS) + r")\s*=\s*(\S+)\s*$")
# ngspice's words for a transient that it stopped (the segment's transient count then holds its iterations twice)
ABORTED = re.compile(r"timestep too small|tran simulation\(s\) aborted", re.IGNORECASE)
_ROWS_LINE = re.compile(r"^\s*No\. of Data Rows\s*:\s*(\S+)\s*$")
_INVENTORY = "Circuit Inventory"
_DEVICE_LINE = re.compile(r"^\s*(\S+):\s*(\S+)\s*$")
# control commands after which the circuit's counts start again (reset, a new or another circuit) or
# ngspice ends: the copy counts before each
_BREAK_COMMANDS = {"reset", "source", "remcirc", "setcirc"}
_END_COMMANDS = {"quit", "exit"}
# frequency-domain analyses: their points are not in ngspice's iteration count
_FREQ_COMMANDS = {"ac", "noise", "disto", "pz", "sp"}
_FREQ_CARDS = re.compile(r"^\s*\.(ac|noise|disto|pz|sp)\b", re.IGNORECASE)
_CONTROL = re.compile(r"^\s*\.control\b", re.IGNORECASE)
_ENDC = re.compile(r"^\s*\.endc\b", re.IGNORECASE)


def ledger_path():
    """The ledger file named by $EGAL_WORK_LEDGER, or None when it is unset or empty. Raises ValueError
    when it is not an absolute path (a copy of the project in another folder would write elsewhere)."""
    value = os.environ.get(LEDGER_ENV, "")
    if value == "":
        return None
    path = Path(value)
    if not path.is_absolute():
        raise ValueError(f"${LEDGER_ENV} must be an absolute path, got {value!r}")
    return path


def count_commands(kind="end"):
    """The control commands that print a count (COUNT_MARK of kind "end" or "break", then
    COUNT_COMMANDS); none while no ledger is set."""
    if ledger_path() is None:
        return []
    return [f"echo {COUNT_MARK} {kind}", *COUNT_COMMANDS]


def counted_deck(deck):
    """The deck that ngspice runs in batch mode: deck itself while no ledger is set; else a copy beside it
    (NAME.counted.sp, so that relative paths read the same) that prints ngspice's counts.

    The copy runs count_commands() before each reset, source, remcirc or setcirc of its .control section
    (after which ngspice counts from zero) and before each quit or exit and the last .endc, and echoes
    FREQ_MARK before each ac, noise, disto, pz or sp command (their frequency points are read from the
    next "No. of Data Rows" line). Every other line is kept as it is: the simulation is the same.
    Raises ValueError for a deck that cannot be counted so: one without a .control section (batch mode
    would print no inventory) or with a frequency analysis as a dot card (its points could not be told
    from a transient's)."""
    deck = Path(deck)
    if ledger_path() is None:
        return deck
    text = deck.read_text(errors="replace")
    lines = text.splitlines()
    if any(_FREQ_CARDS.match(ln) for ln in lines):
        raise ValueError(f"{deck}: a .ac/.noise (or other frequency) card cannot be counted; run it from the "
                         "control section")
    starts = [i for i, ln in enumerate(lines) if _CONTROL.match(ln)]
    last_endc = max((i for i, ln in enumerate(lines) if _ENDC.match(ln)), default=None)
    if not starts:
        raise ValueError(f"{deck}: a deck without a .control section cannot be counted")
    if last_endc is None or last_endc < starts[-1]:
        raise ValueError(f"{deck}: a .control section without its .endc")
    out = []
    inside = False
    for i, ln in enumerate(lines):
        if _CONTROL.match(ln):
            inside = True
        elif _ENDC.match(ln):
            inside = False
            if i == last_endc:
                out += count_commands("end")
        elif inside:
            words = ln.split()
            first = words[0].lower() if words else ""
            if first in _BREAK_COMMANDS:
                out += count_commands("break")
            elif first in _END_COMMANDS:
                out += count_commands("end")
            elif first in _FREQ_COMMANDS:
                out.append(f"echo {FREQ_MARK}")
        out.append(ln)
    copy = deck.with_name(f"{deck.stem}.counted{deck.suffix or '.sp'}")
    copy.write_text("\n".join(out) + "\n")
    return copy


@dataclass(frozen=True)
class Counts:
    """What ngspice counted in one process. segments: one dict a stretch between resets (equations,
    nonzeros, iterations, tran_iterations, tran_points, accepted, rejected, freq_points, transistors,
    devices: the inventory, kind -> count)."""

    segments: tuple

    def total(self, name):
        return sum(s[name] for s in self.segments)

    @property
    def device_iter(self):
        """(Newton iterations + frequency points) times the circuit's transistors, summed over the
        segments: the counted work."""
        return sum((s["iterations"] + s["freq_points"]) * s["transistors"] for s in self.segments)

    @property
    def iter_eq(self):
        """Newton iterations times the circuit's equations, summed over the segments."""
        return sum(s["iterations"] * s["equations"] for s in self.segments)

    @property
    def freq_eq(self):
        """Frequency points of .noise and .ac times the circuit's equations, summed."""
        return sum(s["freq_points"] * s["equations"] for s in self.segments)

    def as_dict(self):
        keys = list(_KEYS.values()) + ["freq_points"]
        d = {k: self.total(k) for k in keys}
        for k in ("equations", "nonzeros", "transistors"):            # the largest circuit, not a sum
            d[k] = max(s[k] for s in self.segments)
        d["devices"] = max((s["devices"] for s in self.segments), key=lambda v: sum(v.values()))
        d["segments"] = len(self.segments)
        d["device_iter"] = self.device_iter
        d["iter_eq"] = self.iter_eq
        d["freq_eq"] = self.freq_eq
        return d


def _whole(value, what):
    try:
        n = int(value)
    except ValueError:
        raise ValueError(f"{what}: {value!r} is not a whole number") from None
    if n < 0:
        raise ValueError(f"{what}: {n} is negative")
    return n


def _block(lines, start, what, aborted=False):
    """The count (one value of each key of _KEYS, and the inventory) in the lines after index start, up to
    the next marker. aborted: the segment's own output shows a transient that ngspice stopped (below)."""
    got = {}
    devices = None
    k = start
    while k < len(lines):
        ln = lines[k]
        if ln.startswith(COUNT_MARK) or ln.startswith(FREQ_MARK):
            break
        m = _KEY_LINE.match(ln)
        if m:
            key = _KEYS[m.group(1)]
            if key in got:
                break
            got[key] = _whole(m.group(2), f"{what}: {m.group(1)}")
        elif ln == _INVENTORY:
            if devices is not None:
                break
            devices = {}
            k += 1
            while k < len(lines) and (lines[k] == "" and not devices or _DEVICE_LINE.match(lines[k])):
                m = _DEVICE_LINE.match(lines[k])
                if m:
                    devices[m.group(1)] = _whole(m.group(2), f"{what}: inventory {m.group(1)}")
                k += 1
            if not devices:
                raise ValueError(f"{what}: an empty inventory")
            continue
        if len(got) == len(_KEYS) and devices is not None:
            break
        k += 1
    missing = [k for k, v in _KEYS.items() if v not in got] + ([] if devices is not None else [_INVENTORY])
    if missing:
        raise ValueError(f"{what}: no {', '.join(missing)} in the count")
    got["devices"] = devices
    got["transistors"] = devices.get(TRANSISTOR_MODEL, 0)
    # A transient that ngspice 45 aborts ("timestep too small") adds its iterations to the transient
    # count twice (bench dco's tuning sweep at slow, 0 C: 3540 transient iterations against 1776 in all,
    # 6 of them the operating point's, 2 x 1770 = 3540). The work counted is the total, which counts each
    # iteration once. So a transient count above the total is taken only from a segment whose own output
    # shows the aborted transient, and there only up to twice the total; anywhere else it is garbled.
    limit = 2 * got["iterations"] if aborted else got["iterations"]
    if got["tran_iterations"] > limit:
        raise ValueError(f"{what}: more transient iterations ({got['tran_iterations']}) than "
                         + ("twice the iterations" if aborted else "iterations (and no aborted transient before it)")
                         + f" ({got['iterations']})")
    if got["accepted"] > got["tran_points"]:
        raise ValueError(f"{what}: more accepted time points ({got['accepted']}) than time points "
                         f"({got['tran_points']})")
    if got["equations"] == 0:
        raise ValueError(f"{what}: a circuit of no equations")
    return got


def parse_counts(text):
    """ngspice's counts from a log: a Counts, or ValueError when they are missing or garbled.

    The log holds COUNT_MARK lines (counted_deck, count_commands), each followed by the output of
    COUNT_COMMANDS: each is the count of one segment (ngspice counts from zero after each), and the last
    must be the "end" one. FREQ_MARK lines add the next "No. of Data Rows" to their segment."""
    if text is None:
        raise ValueError("log text: missing")
    lines = [ln.strip() for ln in text.splitlines()]
    marks = [i for i, ln in enumerate(lines) if ln.startswith(COUNT_MARK)]
    if not marks:
        raise ValueError("no count in the log")
    kinds = [lines[i][len(COUNT_MARK):].strip() for i in marks]
    bad = [k for k in kinds if k not in ("break", "end")]
    if bad:
        raise ValueError(f"a count mark of unknown kind {bad[0]!r}")
    if kinds[-1] != "end":
        raise ValueError("the run's last count is missing (no end mark after the last break)")
    # a segment's own output: the lines between the count before it (or the log's start) and its count
    starts = [0] + [i + 1 for i in marks[:-1]]
    aborted = [any(ABORTED.search(ln) for ln in lines[a:i]) for a, i in zip(starts, marks)]
    segments = [_block(lines, i + 1, f"count {n + 1} of {len(marks)}", aborted[n]) for n, i in enumerate(marks)]
    # frequency points: each FREQ_MARK's next data-row count, in the segment that it lies in
    for s in segments:
        s["freq_points"] = 0
    for i, ln in enumerate(lines):
        if not ln.startswith(FREQ_MARK):
            continue
        seg = next((n for n, m in enumerate(marks) if m > i), None)
        if seg is None:
            raise ValueError("a frequency analysis after the run's last count")
        for ln2 in lines[i + 1:marks[seg]]:
            if ln2.startswith(FREQ_MARK):
                break
            m = _ROWS_LINE.match(ln2)
            if m:
                segments[seg]["freq_points"] += _whole(m.group(1), "No. of Data Rows")
                break
    return Counts(tuple(segments))


# ---------------------------------------------------------------------------------------------------
# The ledger
# ---------------------------------------------------------------------------------------------------
def children_cpu_s():
    """User + system CPU (s) of this process's finished and waited-for children."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def append_line(path, record):
    """Append record (a dict) as one JSON line to path: one write of the whole line under an exclusive
    lock, with O_APPEND, so that benches that run at once do not mix their lines."""
    line = (json.dumps(record, sort_keys=True) + "\n").encode()
    fd = os.open(path, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
    try:
        fcntl.flock(fd, fcntl.LOCK_EX)
        written = os.write(fd, line)
        if written != len(line):
            raise OSError(f"{path}: wrote {written} of {len(line)} bytes")
    finally:
        os.close(fd)


class _NoMeter:
    def finish(self, failed):
        return None


class _Meter:
    """One ngspice process: started before it, finished once it has been waited for (see start)."""

    def __init__(self, ledger, deck, log_path, kind):
        self.ledger, self.deck, self.log_path, self.kind = ledger, Path(deck), Path(log_path), kind
        self.cpu0, self.t0 = children_cpu_s(), time.time()
        self.log0 = self._stat()
        self.done = False

    def _stat(self):
        try:
            st = self.log_path.stat()
        except OSError:
            return None
        return (st.st_ino, st.st_size, st.st_mtime_ns)

    def finish(self, failed):
        """Write the ledger line. failed: the run has failed anyway (its caller raises). A run that did
        not fail but whose log holds no counts is written as "nocounts" and raises RuntimeError."""
        if self.done:
            return None
        self.done = True
        cpu = children_cpu_s() - self.cpu0
        counts, why = None, None
        if self._stat() is None or self._stat() == self.log0:
            why = f"the log {self.log_path} was not written"
        else:
            try:
                counts = parse_counts(self.log_path.read_text(errors="replace")).as_dict()
            except ValueError as exc:
                why = str(exc)
        status = "ok" if counts is not None else ("failed" if failed else "nocounts")
        if failed and counts is not None:
            status = "failed"
        record = {"v": LEDGER_VERSION, "deck": str(self.deck), "kind": self.kind, "status": status,
                  "cpu_s": round(cpu, 4), "wall_s": round(time.time() - self.t0, 2), "counts": counts,
                  "pid": os.getpid(), "time": round(time.time(), 1)}
        if why:
            record["why"] = why
        append_line(self.ledger, record)
        if status == "nocounts":
            raise RuntimeError(f"ngspice run of {self.deck}: no work count in its log ({why}), "
                               f"which ${LEDGER_ENV} asks for")
        return record


def start(deck, log_path, kind):
    """Call just before starting an ngspice process on deck whose output goes to log_path; call the
    returned object's finish(failed) once the process has been waited for and its log written. Without
    a ledger this does nothing. The process's CPU is the change in this process's children's CPU, so no
    other child may end in between (egal starts one ngspice at a time in a process)."""
    ledger = ledger_path()
    if ledger is None:
        return _NoMeter()
    return _Meter(ledger, deck, log_path, kind)


def _record_counts(rec, where):
    """The counts dict of a ledger or reference record, checked (ValueError when garbled)."""
    c = rec.get("counts")
    if not isinstance(c, dict):
        raise ValueError(f"{where}: no counts")
    need = list(_KEYS.values()) + ["freq_points", "segments", "transistors", "device_iter", "iter_eq", "freq_eq"]
    for k in need:
        v = c.get(k)
        if isinstance(v, bool) or not isinstance(v, int) or v < 0:
            raise ValueError(f"{where}: count {k} is {v!r}, not a whole number")
    if c["equations"] == 0 or c["segments"] == 0:
        raise ValueError(f"{where}: a count of no circuit")
    return c


def _cpu(rec, where):
    v = rec.get("cpu_s")
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
        raise ValueError(f"{where}: CPU {v!r} is not a time")
    return float(v)


def _read_jsonl(path, what):
    if path is None or str(path) == "":
        raise ValueError(f"{what}: no file named")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{what} {path} does not exist")
    out = []
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            raise ValueError(f"{what} {path}: line {n} is empty")
        try:
            rec = json.loads(line)
        except json.JSONDecodeError:
            raise ValueError(f"{what} {path}: line {n} is not a JSON record: {line[:80]!r}") from None
        if not isinstance(rec, dict) or rec.get("v") != LEDGER_VERSION:
            raise ValueError(f"{what} {path}: line {n} is not a version-{LEDGER_VERSION} record")
        out.append(rec)
    if not out:
        raise ValueError(f"{what} {path} is empty")
    return out


def read_ledger(path):
    """The ledger's records, checked: every line a record of an ngspice run with its CPU and a status of
    ok (its counts), failed (counts if its log held them) or nocounts. ValueError on a missing, empty or
    garbled file."""
    recs = _read_jsonl(path, "ledger")
    for n, rec in enumerate(recs, 1):
        where = f"ledger line {n} ({rec.get('deck')})"
        _cpu(rec, where)
        status = rec.get("status")
        if status not in ("ok", "failed", "nocounts"):
            raise ValueError(f"{where}: status {status!r}")
        if status == "ok" or (status == "failed" and rec.get("counts") is not None):
            _record_counts(rec, where)
        elif rec.get("counts") is not None:
            raise ValueError(f"{where}: counts in a record of status {status}")
    return recs


def read_references(path):
    """The reference runs' records, checked: each with its CPU and the committed counts (REF_COUNTS).
    ValueError on a missing, empty or garbled file, or on a run that counted otherwise."""
    recs = _read_jsonl(path, "reference file")
    for n, rec in enumerate(recs, 1):
        where = f"reference run {n}"
        cpu = _cpu(rec, where)
        if cpu <= 0:
            raise ValueError(f"{where}: no CPU time")
        c = _record_counts(rec, where)
        for k, v in REF_COUNTS.items():
            if c[k] != v:
                raise ValueError(f"{where}: {k} = {c[k]}, not the committed {v}: the reference deck did "
                                 "other work (another ngspice or kit?) and its time is no measure")
    return recs


def units(counts, rate=None):
    """Reference CPU-s of one ngspice process's counted work (a counts dict of the ledger): its
    device-iterations at RATE (or rate)."""
    return (RATE if rate is None else rate) * counts["device_iter"]


def _pdk_root():
    return os.environ.get("PDK_ROOT") or "/opt/pdk"


def reference(out_file, folder, tag=""):
    """Run the reference deck once in folder (made if missing) and append its record (CPU s, wall s,
    counts, tag) to out_file. Raises RuntimeError when ngspice fails or the counts are not the
    committed ones; returns the record."""
    from . import spice
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / REF_DECK.name
    deck.write_text(REF_DECK.read_text().replace("@PDK_ROOT@", _pdk_root()))
    spice.write_spiceinit(folder)
    cpu0, t0 = children_cpu_s(), time.time()
    try:
        proc = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except OSError as exc:
        raise RuntimeError(f"could not start ngspice: {exc}") from None
    cpu, wall = children_cpu_s() - cpu0, time.time() - t0
    text = proc.stdout.decode("utf-8", errors="replace")
    (folder / "work_ref_ring.log").write_text(text)
    problems = spice.check_log(text, ["tp"])
    if proc.returncode != 0:
        problems.insert(0, f"ngspice exited with code {proc.returncode}")
    if problems:
        raise RuntimeError(f"reference deck {deck} failed: " + "; ".join(problems[:5]))
    try:
        counts = parse_counts(text).as_dict()
    except ValueError as exc:
        raise RuntimeError(f"reference deck {deck}: {exc}") from None
    rec = {"v": LEDGER_VERSION, "cpu_s": round(cpu, 4), "wall_s": round(wall, 2), "counts": counts,
           "tag": str(tag), "time": round(time.time(), 1)}
    for k, v in REF_COUNTS.items():
        if counts[k] != v:
            raise RuntimeError(f"reference deck {deck}: {k} = {counts[k]}, not the committed {v}")
    append_line(out_file, rec)
    return rec


@dataclass
class Gate:
    """The gate's figures (reference CPU-s unless named otherwise)."""

    total_cpu_s: float          # CPU of all children of the CI run (bash's times)
    runs: int                   # ngspice runs in the ledger
    failed_runs: int            # of them, runs that failed (their counts used where the log held them)
    uncounted_cpu_s: float      # CPU of failed runs without counts (timed with the rest, not counted)
    ledger_cpu_s: float         # CPU of the counted runs
    counted: dict               # sums of the counted runs' counts
    counted_ref_s: float        # their work in reference CPU-s
    ref_cpu_s: list             # CPU of each reference run
    ratio: float                # median reference CPU / REF_CPU_S
    other_cpu_s: float          # total - ledger_cpu_s - reference runs
    other_ref_s: float          # other_cpu_s / ratio
    work_ref_s: float
    budget_min: float
    groups: dict = field(default_factory=dict)   # deck kind -> (runs, CPU s, counted reference CPU-s)
    # (run, fault or None, bench) of a sign-off folder, or None for decks outside one -> {"runs", "cpu_s",
    # "counted_ref_s", "uncounted_runs", "uncounted_cpu_s", "points": {point folder: counted reference CPU-s}}
    benches: dict = field(default_factory=dict)
    ref_times: list = field(default_factory=list)  # (time, tag) of each reference run that records its time

    @property
    def work_min(self):
        return self.work_ref_s / 60.0

    @property
    def passed(self):
        return self.work_min <= self.budget_min


# The folder of a deck in a sign-off run: RUN/spec/BENCH/POINT/... (`signoff run`, and `signoff sim`
# in RUN = NAME.sim.BENCH), or RUN/faults/FAULT/run/spec/BENCH/POINT/... (signoff's run of a planted
# fault: the copy of the project writes its run into the project's own run folder). POINT is the
# corner's folder, as signoff names it ("slow", "slow_temp_105_wire_scale_2").
_BENCH_DIR = re.compile(r"(?:^|/)build/signoff/(?P<run>[^/]+)/(?:faults/(?P<fault>[^/]+)/run/)?"
                        r"spec/(?P<bench>[^/]+)/(?P<point>[^/]+)/")


def bench_of(deck):
    """(run, fault or None, bench, point) of a ledger record's deck path, from the last sign-off
    folder in it (RUN/spec/BENCH/POINT/ or RUN/faults/FAULT/run/spec/BENCH/POINT/ under
    build/signoff/), or None for a deck outside such a folder."""
    found = list(_BENCH_DIR.finditer(str(deck)))
    if not found:
        return None
    m = found[-1]
    return m.group("run"), m.group("fault"), m.group("bench"), m.group("point")


def _group(rec):
    stem = Path(str(rec.get("deck"))).name
    stem = re.sub(r"\.counted(\.\w+)?$", "", stem)
    stem = re.sub(r"\.\w+$", "", stem)
    stem = re.sub(r"[_\-]?\d+$", "", stem)
    return f"{rec.get('kind')}:{stem}"


def gate(ledger, references, total_cpu_s, budget_min=BUDGET_MIN):
    """The gate's figures (a Gate) from the ledger's and the reference runs' records (read_ledger,
    read_references) and the CPU of all of the CI run's children. Raises ValueError when the run cannot
    be counted: no ledger record, a run that printed no counts, fewer than two reference runs, no
    committed reference timing, or more CPU in the ledger and the reference runs than in all."""
    if not REF_CPU_S > 0 or not RATE > 0:
        raise ValueError("no committed reference timing or rate (egal/work.py)")
    total = float(total_cpu_s)
    if not (math.isfinite(total) and total > 0):
        raise ValueError(f"total CPU {total_cpu_s!r} is not a time")
    if not ledger:
        raise ValueError("the ledger holds no ngspice run")
    nocount = [r for r in ledger if r["status"] == "nocounts"]
    if nocount:
        raise ValueError(f"{len(nocount)} ngspice runs printed no counts, the first {nocount[0].get('deck')}: "
                         f"{nocount[0].get('why')}")
    if len(references) < 2:
        raise ValueError(f"{len(references)} reference runs; the gate needs at least two (before and after)")
    sums = {k: 0 for k in ("iterations", "accepted", "rejected", "freq_points", "device_iter")}
    counted_cpu = uncounted_cpu = counted_ref = 0.0
    failed = 0
    groups, benches = {}, {}
    for r in ledger:
        cpu = float(r["cpu_s"])
        failed += r["status"] == "failed"
        place = bench_of(r.get("deck", ""))
        b = benches.setdefault(None if place is None else place[:3],
                               {"runs": 0, "cpu_s": 0.0, "counted_ref_s": 0.0, "uncounted_runs": 0,
                                "uncounted_cpu_s": 0.0, "points": {}})
        if r.get("counts") is None:
            uncounted_cpu += cpu
            b["uncounted_runs"] += 1
            b["uncounted_cpu_s"] += cpu
            continue
        u = units(r["counts"])
        counted_cpu += cpu
        counted_ref += u
        for k in sums:
            sums[k] += r["counts"][k]
        g = groups.setdefault(_group(r), [0, 0.0, 0.0])
        g[0] += 1
        g[1] += cpu
        g[2] += u
        b["runs"] += 1
        b["cpu_s"] += cpu
        b["counted_ref_s"] += u
        point = "" if place is None else place[3]
        b["points"][point] = b["points"].get(point, 0.0) + u
    ref_cpu = [float(r["cpu_s"]) for r in references]
    other = total - counted_cpu - sum(ref_cpu)
    if other < 0:
        raise ValueError(f"the ledger's ngspice CPU ({counted_cpu:.1f} s) and the reference runs' "
                         f"({sum(ref_cpu):.1f} s) exceed the CI run's total ({total:.1f} s): the ledger "
                         "is not of this run")
    ratio = statistics.median(ref_cpu) / REF_CPU_S
    ref_times = [(float(r["time"]), str(r.get("tag", ""))) for r in references
                 if isinstance(r.get("time"), (int, float)) and not isinstance(r.get("time"), bool)
                 and math.isfinite(r["time"])]
    # the sign-off runs' own benches first, then the faults' runs, then the decks outside a sign-off folder
    order = sorted(benches, key=lambda k: (k is None, k is not None and k[1] is not None,
                                           () if k is None else (k[0], k[1] or "", k[2])))
    return Gate(total_cpu_s=total, runs=len(ledger), failed_runs=failed, uncounted_cpu_s=uncounted_cpu,
                ledger_cpu_s=counted_cpu, counted=sums, counted_ref_s=counted_ref, ref_cpu_s=ref_cpu,
                ratio=ratio, other_cpu_s=other, other_ref_s=other / ratio, work_ref_s=counted_ref + other / ratio,
                budget_min=float(budget_min), groups={k: tuple(v) for k, v in sorted(groups.items())},
                benches={k: benches[k] for k in order}, ref_times=ref_times)


def report(g):
    """The gate's figures as lines of text."""
    c = g.counted
    out = [
        f"raw CPU of all children: {g.total_cpu_s / 60:.1f} CPU-minutes ({g.total_cpu_s:.0f} s)",
        f"ngspice runs in the ledger: {g.runs} ({g.failed_runs} failed, {g.uncounted_cpu_s:.1f} CPU-s of them "
        f"without counts), counted runs' CPU {g.ledger_cpu_s:.1f} s",
        f"ngspice's counts: {c['iterations']} Newton iterations, {c['accepted']} accepted and {c['rejected']} "
        f"rejected time points, {c['freq_points']} frequency points; {c['device_iter']:.5g} device-iterations "
        "(iterations and frequency points times transistors)",
        f"counted ngspice work: {c['device_iter']:.5g} x {RATE:.4g} = {g.counted_ref_s:.1f} reference CPU-s",
        "reference deck: " + ", ".join(f"{x:.2f}" for x in g.ref_cpu_s) + f" CPU-s, median "
        f"{statistics.median(g.ref_cpu_s):.2f} against the committed {REF_CPU_S:.2f}: speed ratio {g.ratio:.3f}",
        f"other CPU (all - counted ngspice - reference runs): {g.other_cpu_s:.1f} s / {g.ratio:.3f} = "
        f"{g.other_ref_s:.1f} reference CPU-s",
        f"work: {g.counted_ref_s:.1f} + {g.other_ref_s:.1f} = {g.work_ref_s:.1f} reference CPU-s = "
        f"{g.work_min:.1f} reference CPU-minutes (budget {g.budget_min:g})",
    ]
    for k, (n, cpu, u) in g.groups.items():
        out.append(f"  {k}: {n} runs, {cpu:.1f} CPU-s, {u:.1f} reference CPU-s counted, "
                   f"CPU / counted {cpu / u if u > 0 else float('nan'):.3f}")
    out.append("counted ngspice work by bench (the deck's sign-off folder):")
    several = len({k[0] for k in g.benches if k is not None}) > 1
    for k, b in g.benches.items():
        out.append(f"  {bench_name(k, several)}: {b['runs']} runs, {b['counted_ref_s'] / 60:.2f} reference CPU-minutes counted"
                   + (f", {b['uncounted_runs']} runs without counts ({b['uncounted_cpu_s']:.1f} CPU-s)"
                      if b["uncounted_runs"] else ""))
    return out


def bench_name(key, show_run=False):
    """Words for a key of Gate.benches: "bench dco", "bench dco under fault F" (and "of run R" with
    show_run, for a ledger that holds more than one sign-off run)."""
    if key is None:
        return "decks outside a sign-off run's folder"
    run, fault, bench = key
    return f"bench {bench}" + (f" under fault {fault}" if fault else "") + (f" of run {run}" if show_run else "")


GATE_FILE_VERSION = 1


def gate_record(g, commit=None, tree_clean=None, run_report_sha256=None):
    """The gate's figures as a JSON-ready dict (.ci/run writes it to build/ci-work/gate.json; egal.datasheet
    reads it): the work and its parts in reference CPU-minutes, the raw CPU, the reference timings, the
    counts, the work of each kind of deck and of each bench (with its points), the times of the first and
    last reference run, and what the caller gives: the checkout's commit, whether its tracked files were
    unchanged, and the sha256 of the sign-off run's report.json (which ties this file to that run)."""
    times = [t for t, _ in g.ref_times]
    before = [t for t, tag in g.ref_times if tag == "before"]
    return {
        "v": GATE_FILE_VERSION,
        "what": "the CI run's work gate (egal/work.py gate_record); reference CPU-minutes unless named otherwise",
        "budget_min": g.budget_min,
        "passed": g.passed,
        "work_min": g.work_ref_s / 60,
        "counted_min": g.counted_ref_s / 60,
        "other_min": g.other_ref_s / 60,
        "other_cpu_s": g.other_cpu_s,
        "raw_cpu_min": g.total_cpu_s / 60,
        "ratio": g.ratio,
        "ref_cpu_s": list(g.ref_cpu_s),
        "ref_cpu_committed_s": REF_CPU_S,
        "rate_ref_s_per_device_iter": RATE,
        "runs": g.runs,
        "failed_runs": g.failed_runs,
        "uncounted_cpu_s": g.uncounted_cpu_s,
        "counts": dict(g.counted),
        "kinds": [{"kind": k, "runs": n, "cpu_s": cpu, "counted_min": u / 60} for k, (n, cpu, u) in g.groups.items()],
        "benches": [{"run": None if k is None else k[0], "fault": None if k is None else k[1],
                     "bench": None if k is None else k[2], "runs": b["runs"], "cpu_s": b["cpu_s"],
                     "counted_min": b["counted_ref_s"] / 60, "uncounted_runs": b["uncounted_runs"],
                     "uncounted_cpu_s": b["uncounted_cpu_s"],
                     "points": {p: u / 60 for p, u in sorted(b["points"].items())}}
                    for k, b in g.benches.items()],
        "started": min(before or times) if times else None,
        "ended": max(times) if times else None,
        "commit": commit or None,
        "tree_clean": tree_clean,
        "run_report_sha256": run_report_sha256,
    }

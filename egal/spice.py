"""Running ngspice for the EGAL benches, checking its log, reading its data.

ngspice may exit 0 after an aborted or failed simulation, so run() reads the
log as well as the exit code. There is no time-out: decks limit their work by
count (stop time, step), not by seconds.
"""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import work

__all__ = ["write_spiceinit", "check_log", "run", "run_staged", "process_cpu_s", "read_wrdata",
           "drop_repeated_times"]

# Log lines that mean the run failed. "error" is matched as a whole word in
# any case, so a measure named phase_error or error_ps does not trip it.
_ERROR_PATTERNS = [
    re.compile(r"\berror\b", re.IGNORECASE),  # "Error:", "error:", "ERROR: fatal"
    re.compile(r"aborted", re.IGNORECASE),  # "simulation(s) aborted", "run simulation(s) aborted"
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"doAnalyses", re.IGNORECASE),
]
# Measure failures as ngspice 45 prints them:
#   Error: measure  tr  trig(TRIG) : out of interval
#    .meas tran tr trig v(out) val=5 rise=1 ... failed!
#   tr = failed
_MEAS_FAIL = [
    re.compile(r"^\s*Error:\s*measure\s+(\S+)", re.IGNORECASE),
    re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*\bfailed\b", re.IGNORECASE),
    re.compile(r"^\s*(\S+)\s*=\s*failed\b", re.IGNORECASE),
]
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MAX_QUOTED = 10  # log lines quoted in an error message


def write_spiceinit(folder):
    """Write folder/.spiceinit for a one-thread ngspice run with the ASAP7 OSDI models.

    Lines: `set num_threads=1`, `set ng_nomodcheck`, `set norefvalue` (no progress line a
    time point in batch runs),
    `osdi <PDK_ROOT>/asap7/models/osdi/bsimcmg.osdi` (PDK_ROOT from the
    environment, default /opt/pdk). folder must be an existing directory.
    Returns the path written.
    """
    if folder is None or str(folder) == "":
        raise ValueError("folder: missing")
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"folder {folder} is not an existing directory")
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    osdi = Path(pdk_root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    path = folder / ".spiceinit"
    path.write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {osdi}\n")
    return path


def _measure_names(must_have, label):
    if must_have is None:
        return []
    if isinstance(must_have, str):
        raise ValueError(f"{label} must be a list of measure names, not a string")
    names = [str(n).strip().lower() for n in must_have]
    if any(not n or re.search(r"\s", n) for n in names):
        raise ValueError(f"{label} holds an empty or blank-containing name: {list(must_have)!r}")
    return names


def check_log(text, must_have=(), may_fail=()):
    """Return the list of problems found in an ngspice log (empty when clean).

    A problem is a line matching "error" (whole word, any case), "aborted",
    "timestep too small" or "doAnalyses"; a failed measure line (unless the
    measure is listed in may_fail); and each name in must_have that has no
    `name = number` line or that failed. Measure names are compared in lower
    case, as ngspice prints them. The echoed "Circuit: <title>" line is not
    scanned.
    """
    if text is None:
        raise ValueError("log text: missing")
    need = _measure_names(must_have, "must_have")
    allowed = set(_measure_names(may_fail, "may_fail"))
    problems = []
    failed = set()
    for line in text.splitlines():
        if line.lstrip().startswith("Circuit:"):
            continue
        meas = None
        for pat in _MEAS_FAIL:
            m = pat.search(line)
            if m:
                meas = m.group(1).lower()
                break
        if meas is not None:
            failed.add(meas)
            if meas in allowed:
                continue
            problems.append(line.strip())
            continue
        if any(p.search(line) for p in _ERROR_PATTERNS):
            problems.append(line.strip())
    for name in need:
        if name in failed:
            problems.append(f"measure {name}: failed")
            continue
        ok = re.compile(rf"^\s*{re.escape(name)}\s*=\s*{_NUMBER}", re.IGNORECASE | re.MULTILINE)
        if not ok.search(text):
            problems.append(f"measure {name}: absent from the log")
    return problems


def run(deck, folder, log_name, must_have=(), may_fail=()):
    """Run `ngspice -b deck` in folder, write the log, and return its text.

    deck: path of the deck (a relative path is taken from folder); folder: an
    existing directory, the working directory of the run (put a .spiceinit
    there with write_spiceinit first); log_name: file name of the log inside
    folder (standard output and standard error, in order). must_have: measure
    names that must each print `name = number`; may_fail: measure names
    whose failure is tolerated (do not reuse their values). No time-out.
    Raises RuntimeError when ngspice cannot start, exits non-zero, or the log
    holds a problem (see check_log); the log is written in every case.
    """
    if folder is None or str(folder) == "":
        raise ValueError("folder: missing")
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"folder {folder} is not an existing directory")
    if deck is None or str(deck) == "":
        raise ValueError("deck: missing")
    deck_path = Path(deck)
    if not deck_path.is_absolute():
        deck_path = folder / deck_path
    if not deck_path.is_file():
        raise ValueError(f"deck {deck_path} does not exist")
    if log_name is None or str(log_name) == "" or Path(str(log_name)).name != str(log_name):
        raise ValueError(f"log_name must be a plain file name, got {log_name!r}")
    need = _measure_names(must_have, "must_have")
    allowed = _measure_names(may_fail, "may_fail")
    log_path = folder / log_name
    meter = work.start(deck_path, log_path, "batch")   # the work ledger's line ($EGAL_WORK_LEDGER)
    try:
        proc = subprocess.run(
            ["ngspice", "-b", str(work.counted_deck(deck_path).resolve())],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
        )
    except OSError as exc:
        raise RuntimeError(f"could not start ngspice: {exc}") from None
    text = proc.stdout.decode("utf-8", errors="replace")
    log_path.write_text(text)
    problems = check_log(text, need, allowed)
    if proc.returncode != 0:
        problems.insert(0, f"ngspice exited with code {proc.returncode}")
    meter.finish(failed=bool(problems))
    if problems:
        quoted = "\n  ".join(problems[:_MAX_QUOTED])
        more = len(problems) - _MAX_QUOTED
        tail = f"\n  ... and {more} more" if more > 0 else ""
        raise RuntimeError(f"ngspice run of {deck_path} failed (log {log_path}):\n  {quoted}{tail}")
    return text


# Lines that a halted transient prints in pipe mode (run_staged): expected there, and no sign of failure.
_PAUSE_LINES = re.compile(r"^\s*doAnalyses:\s*pause requested\s*$", re.IGNORECASE)
_MARK = "@@egal-staged-"


def process_cpu_s(pid):
    """User + system CPU time (s) that a running process has used so far, from /proc/PID/stat; None where
    that cannot be read (another system, a process that has ended)."""
    try:
        fields = Path(f"/proc/{int(pid)}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, ValueError, IndexError):
        return None


def run_staged(deck, folder, log_name, *, tstep, tstop, first_stop, record, vectors, next_stop,
               max_stages=50, halt_cpu=None):
    """Run one transient of deck in ngspice's pipe mode (`ngspice -p`), halting it to read the record
    and deciding from what has been simulated whether, and how far, it goes on.

    deck: a deck with no .control section (its title, circuit, .options and .save only), in folder
    (see run); the transient is `tran tstep tstop uic`, halted at the first time point past
    first_stop (`stop when time > T`). At each halt the vectors (names as ngspice takes them) are
    written to folder/record (wrdata, one scale) and read back (read_wrdata, repeated breakpoint
    times dropped); next_stop(data) returns the next halt time, which must lie beyond the last one,
    or None to end the run there. A halt at or beyond tstop ends it too (the transient is then
    complete). At the end `rusage all` is printed into the log. The run is limited by count: at most
    max_stages halts (a caller whose stages may be short passes as many as reach tstop: spent before
    it, the run fails and returns no data). halt_cpu: a list to which each halt appends (time of the record's last point,
    ngspice's CPU so far in s, or None where process_cpu_s cannot read it) before next_stop is called,
    so that the cost of each stage can be told. Returns (log text, data of the last record).

    The halts do not change the integration: ngspice pauses at an accepted time point and resumes
    from it. Raises RuntimeError when ngspice cannot start, exits, ends its output before a command
    is done, or prints a problem (check_log; the pause line of a halt is expected), or when
    next_stop goes backwards or max_stages halts are spent; the log is written in every case. An
    exception that next_stop raises stops ngspice, writes the log and is passed on.
    """
    if folder is None or str(folder) == "":
        raise ValueError("folder: missing")
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"folder {folder} is not an existing directory")
    deck_path = Path(deck) if deck else None
    if deck_path is None:
        raise ValueError("deck: missing")
    if not deck_path.is_absolute():
        deck_path = folder / deck_path
    if not deck_path.is_file():
        raise ValueError(f"deck {deck_path} does not exist")
    if re.search(r"^\s*\.control\b", deck_path.read_text(), re.IGNORECASE | re.MULTILINE):
        raise ValueError(f"deck {deck_path} holds a .control section; run_staged sends the commands")
    for name, value in (("log_name", log_name), ("record", record)):
        if value is None or str(value) == "" or Path(str(value)).name != str(value):
            raise ValueError(f"{name} must be a plain file name, got {value!r}")
    if isinstance(vectors, str) or not vectors:
        raise ValueError("vectors must be a non-empty list of vector names")
    tstep, tstop, first_stop = float(tstep), float(tstop), float(first_stop)
    if not (tstep > 0 and tstop > 10 * tstep and 0 < first_stop):
        raise ValueError(f"bad times: tstep {tstep!r}, tstop {tstop!r}, first_stop {first_stop!r}")
    if not callable(next_stop):
        raise ValueError("next_stop must be a function of the record")
    log_path = folder / log_name
    names = ["time"] + list(vectors)
    chunks = []
    meter = work.start(deck_path, log_path, "staged")   # the work ledger's line ($EGAL_WORK_LEDGER)
    try:
        proc = subprocess.Popen(["ngspice", "-p", str(deck_path.resolve())], cwd=folder,
                                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace", bufsize=1)
    except OSError as exc:
        raise RuntimeError(f"could not start ngspice: {exc}") from None
    count = [0]

    def fail(message):
        log_path.write_text("".join(chunks))
        if proc.poll() is None:
            proc.kill()
        proc.wait()
        meter.finish(failed=True)
        raise RuntimeError(f"staged ngspice run of {deck_path} failed (log {log_path}): {message}")

    def send(*commands):
        """Send commands and an echo of a mark; return ngspice's output up to the mark."""
        count[0] += 1
        mark = f"{_MARK}{count[0]}"
        try:
            proc.stdin.write("".join(c + "\n" for c in commands) + f"echo {mark}\n")
            proc.stdin.flush()
        except OSError as exc:
            fail(f"ngspice stopped reading commands ({exc})")
        out = []
        for line in proc.stdout:
            if line.strip() == mark:
                break
            out.append(line)
        else:
            chunks.extend(out)
            fail(f"ngspice's output ended before {commands[-1]!r} was done")
        text = "".join(out)
        chunks.append(text)
        problems = [p for p in check_log(text) if not _PAUSE_LINES.match(p)]
        if problems:
            fail("; ".join(problems[:_MAX_QUOTED]))
        return text

    vec = " ".join(names[1:])
    send("set wr_singlescale", "set wr_vecnames", "set numdgt=12")
    halt = min(first_stop, tstop)
    send(f"stop when time > {halt:.9e}", f"tran {tstep:.4e} {tstop:.6e} uic", f"wrdata {record} {vec}")
    for stage in range(max_stages + 1):
        data = drop_repeated_times(read_wrdata(folder / record, names))
        if halt_cpu is not None:
            halt_cpu.append((float(data["time"][-1]), process_cpu_s(proc.pid)))
        if data["time"][-1] >= tstop * (1 - 1e-9):
            break
        try:
            nxt = next_stop(data)
        except BaseException:
            # the caller's judgment of the record failed: stop ngspice and keep its log before passing it on
            log_path.write_text("".join(chunks))
            if proc.poll() is None:
                proc.kill()
            proc.wait()
            meter.finish(failed=True)
            raise
        if nxt is None:
            break
        nxt = float(nxt)
        if not nxt > halt:
            fail(f"next_stop gave {nxt!r} s, not beyond the last halt at {halt!r} s")
        if stage == max_stages:
            fail(f"{max_stages} halts spent and the run is not done")
        halt = min(nxt, tstop)
        send("delete all", f"stop when time > {halt:.9e}", "resume", f"wrdata {record} {vec}")
    send("rusage all", *work.count_commands())
    try:
        proc.stdin.write("quit\n")
        proc.stdin.close()
    except OSError:
        pass
    chunks.append(proc.stdout.read())
    code = proc.wait()
    text = "".join(chunks)
    log_path.write_text(text)
    meter.finish(failed=code != 0)
    if code != 0:
        raise RuntimeError(f"staged ngspice run of {deck_path}: ngspice exited with code {code} (log {log_path})")
    return text, data


def _is_number(s):
    try:
        float(s)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Read an ngspice `wrdata` ASCII file into a dict name -> 1-D NumPy array.

    The file must have been written with `set wr_singlescale` and
    `set wr_vecnames`: one header line of vector names (e.g. `time v(out)
    i(v1)`), then one row of numbers per time point, as many as there are
    names. names: the vector names wanted; a name is matched exactly, else
    case-insensitively (ngspice names are not case-sensitive). Raises on a
    missing or empty file, a missing or ambiguous name, a ragged,
    non-numeric or non-finite row, or a file with no data row.
    """
    if path is None or str(path) == "":
        raise ValueError("path: missing")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"wrdata file {path} does not exist")
    if names is None or isinstance(names, str):
        raise ValueError("names must be a list of vector names")
    names = list(names)
    if not names:
        raise ValueError("names: empty")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = lines[0].split()
    if _is_number(header[0]):
        raise ValueError(f"{path}: first line is numeric, not names; write it with `set wr_vecnames`")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated name in header {header!r}")
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header only, no data rows")
    data = np.empty((len(rows), len(header)))
    for r, line in enumerate(rows):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(
                f"{path}: line {r + 2} has {len(fields)} values, header has {len(header)} names"
            )
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise ValueError(f"{path}: line {r + 2} is not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise ValueError(f"{path}: line {r + 2} holds a non-finite value: {line.strip()!r}")
        data[r] = values
    out = {}
    lower = [h.lower() for h in header]
    for name in names:
        if name in header:
            col = header.index(name)
        else:
            hits = [k for k, h in enumerate(lower) if h == str(name).lower()]
            if not hits:
                raise ValueError(f"{path}: no column {name!r}; header has {header!r}")
            if len(hits) > 1:
                raise ValueError(f"{path}: name {name!r} matches several columns {header!r}")
            col = hits[0]
        out[name] = data[:, col].copy()
    return out


def drop_repeated_times(data, scale="time"):
    """Keep, of samples that share a time, the last one (ngspice repeats a time point at a breakpoint).

    data: a dict from read_wrdata holding the scale vector; returns a new dict with every vector cut
    to the kept samples. Raises when the scale is missing or goes backwards.
    """
    if scale not in data:
        raise ValueError(f"no vector {scale!r} in the data")
    t = np.asarray(data[scale], dtype=float)
    if t.size == 0:
        raise ValueError(f"vector {scale!r} is empty")
    step = np.diff(t)
    if np.any(step < 0):
        k = int(np.flatnonzero(step < 0)[0])
        raise ValueError(f"{scale} goes backwards at index {k} ({t[k]!r} then {t[k + 1]!r})")
    keep = np.append(step > 0, True)
    return {name: np.asarray(v)[keep] for name, v in data.items()}

"""Bench flow: egal_ctrl through the kit's stock OpenROAD flow, then timed at the slow and fast corners.

1. The stock flow (OpenROAD-flow-scripts in $FLOW_HOME) with flow/config.mk and flow/constraint.sdc, from
   synthesis to detailed routing and the flow's final report (extraction and its reports; no GDS), in
   build/flow/ (a fresh folder each run: nothing is reused from an earlier run). The flow reads a copy of the
   sources taken when the bench starts (rtl/ and flow/, in build/flow/src/): the flow's Makefile remakes
   synthesis and every stage after it when an RTL file or the SDC is newer than synthesis's result, and the bench
   runs make twice (up to detailed routing, then the final report), so an edit of rtl/ during a run would
   otherwise restart the second make from synthesis on the edited sources, and the run would pay for the flow
   twice. A source edited during the run is named on standard error at the end; the figures are those of the
   copy.
2. The routed design (6_final.odb) timed at the slow and at the fast corner, one corner loaded at a time, each
   in its own OpenROAD session: that corner's kit Liberty alone (the platform's own lists of the SS and FF views),
   the SDC that the flow reads (its SDC_FILE, the copy of flow/constraint.sdc) and nothing else of timing (the
   derate too is the SDC's alone), clocks propagated, parasitics extracted by OpenRCX with the platform's rules.
   The SDC must be, byte for byte, the copy that the flow took of it after synthesis and laid the design out
   with (results/.../1_2_yosys.sdc), before the sessions and after them, or the bench stops (exit 5).

Figures on standard output (everything else on standard error), each read from a report:
    clock_period_ns      clk_ref's period as each timing session reports it (both must agree), in the session's
                         time unit (report_units; ps on ASAP7) converted to ns, as are the slacks to ps
    derate_pct           the derate that the timing applied, smaller of early and late, over both sessions: the
                         worst setup path's delay as timed over the same path's (the same pins and edges) once
                         the session has taken the SDC's derate away (ratio - 1), and the worst hold path's
                         (1 - ratio); each the sum of its pins' delays from the launching clock to the data's
                         arrival, in the session's own path reports (rounded down to 0.001%, after a guard of
                         1e-4% for OpenSTA's single-precision delays: 4.9995% prints 4.999, never 5)
    setup_slack_slow_ps, hold_slack_slow_ps, setup_slack_fast_ps, hold_slack_fast_ps
                         report_worst_slack -max / -min of each session
    route_violations     the detailed router's violation report, which must agree with its log's last count
  for the record:
    area_um2             the flow's final design area (report_design_area), cells_count its cell count
                         (report_cell_usage, fill and tap cells excluded), power_typical_uw the flow's final
                         report_power at its typical corner, with OpenSTA's default activity (the flow
                         annotates none: 0.1 transitions a clock period on the data inputs, propagated)
    unconstrained_endpoints_slow, _fast   endpoints that check_setup finds unconstrained (its report must end in
                         the line that the session writes once check_setup has returned: an empty or cut report
                         fails)
    band_dac_latest_slow_ps, band_dac_earliest_slow_ps, band_dac_skew_slow_ps, and the same at fast
                         the latest arrival of any band or dac bit at its port after the clk_ref edge (clock tree,
                         the kit driving cell on clk_ref and the port's load included; late derate), the earliest
                         (early derate), and the window between them, which the SDC's two output delays bound
    cpu_s, wall_s        user + system CPU time of every child, and wall time, of this run
A report that is missing, or a line that does not parse, makes the bench exit non-zero; so does a tool that fails,
with one exception, a block whose pins do not fit on its boundary:
    when the stock flow stops in pin placement (stage 3_2_place_iop) with its error PPL-0024 (more pins than
    positions on the boundary under the flow's pin settings), the block has no pins, so nothing after can be
    placed, routed or timed. The bench then prints route_violations as the pins left without a position (the
    error's pins less its positions: each a port whose net no routing can bring to the boundary), says so on
    standard error, prints no timing figure (those rows are then missing, and fail), and exits 0.
"""
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "egal_ctrl"
PLATFORM = "asap7"
VARIANT = "base"
# the Liberty of each corner that the timing runs load, one corner a session: the lists of the kit's SS and FF
# views that the platform sets (WC_NLDM_LIB_FILES and BC_NLDM_LIB_FILES), read through the flow's Makefile with
# flow/config.mk loaded, as the flow reads them. Only flow/config.mk's own step from them to the flow's corners
# (SLOW_LIB_FILES and FAST_LIB_FILES) is bypassed, so that a slip there does not reach the judging sessions too;
# the platform sets the two lists with ?=, so a setting of them in flow/config.mk would reach both.
CORNER_LIBS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}


class ReportError(RuntimeError):
    """A report is missing, or a line of it does not parse."""


class SdcChanged(RuntimeError):
    """The SDC that the timing reads is not the one that the flow laid the design out with."""


def log(msg):
    print(f"bench flow: {msg}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------------------------ parsers
_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def parse_worst_slack(text, kind):
    """The figure of OpenSTA's report_worst_slack (kind 'max' or 'min'): its one line 'worst slack <kind> N'.
    Exactly one such line must be there, with a finite number (an unconstrained design prints INF)."""
    if kind not in ("max", "min"):
        raise ValueError(f"kind must be max or min, not {kind!r}")
    lines = [ln for ln in text.splitlines() if ln.strip().startswith("worst slack")]
    if len(lines) != 1:
        raise ReportError(f"expected one 'worst slack {kind}' line, found {len(lines)}")
    m = re.fullmatch(rf"\s*worst slack {kind} {_NUM}\s*", lines[0])
    if not m:
        raise ReportError(f"unparsed worst slack line: {lines[0]!r}")
    return float(m.group(1))


def parse_clock_period(text, clock):
    """clk's period from report_clock_properties: a line 'NAME PERIOD RISE FALL' under its header."""
    if "Clock" not in text or "Period" not in text:
        raise ReportError("no report_clock_properties header")
    found = []
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0] == clock:
            m = re.fullmatch(rf"\s*{re.escape(clock)}\s+{_NUM}\s+{_NUM}\s+{_NUM}(\s+\(propagated\))?\s*", ln)
            if not m:
                raise ReportError(f"unparsed clock line: {ln!r}")
            found.append(float(m.group(1)))
    if len(found) != 1:
        raise ReportError(f"expected one line for clock {clock}, found {len(found)}")
    return found[0]


_TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


def parse_time_unit_ns(text):
    """The session's time unit in ns, from report_units' one ' time 1ps' line."""
    m = re.findall(r"^\s*time 1(fs|ps|ns|us)\s*$", text, flags=re.M)
    if len(m) != 1:
        raise ReportError(f"expected one time unit line in report_units, found {len(m)}")
    return _TIME_UNITS_NS[m[0]]


# a line of the data-arrival part of a path in OpenSTA's full report: 'Delay Time [edge] Description'
_PATH_LINE = re.compile(rf"\s*{_NUM}\s+{_NUM}\s+(?:([\^v])\s+)?(\S.*?)\s*")
_PATH_NONPIN = (r"clock \S+ \((?:rise|fall) edge\)", r"clock source latency", r"clock network delay \((?:propagated|ideal)\)")


def parse_path_points(text, kind):
    """The pins of the one path in a full report_checks (kind 'max' or 'min', its 'Path Type'), up to its data
    arrival time: [(pin, edge, delay)], edge '^' or 'v', delay as reported. The path's clock lines and its input
    external delay (a constraint, not a delay of the design) are left out; any other line must parse."""
    if kind not in ("max", "min"):
        raise ValueError(f"kind must be max or min, not {kind!r}")
    if text.count("Startpoint:") != 1:
        raise ReportError(f"expected one path in the report, found {text.count('Startpoint:')}")
    types = re.findall(r"^Path Type: (\S+)\s*$", text, flags=re.M)
    if types != [kind]:
        raise ReportError(f"expected a path of type {kind}, found {types}")
    lines = text.splitlines()
    head = [i for i, ln in enumerate(lines) if re.fullmatch(r"\s*Delay\s+Time\s+Description\s*", ln)]
    if len(head) != 1 or head[0] + 1 >= len(lines) or not re.fullmatch(r"-{20,}", lines[head[0] + 1].strip()):
        raise ReportError("the path report has no 'Delay Time Description' header")
    points = []
    for ln in lines[head[0] + 2:]:
        if re.fullmatch(rf"\s*{_NUM}\s+data arrival time\s*", ln):
            if not points:
                raise ReportError("the path has no pin before its data arrival time")
            return points
        m = _PATH_LINE.fullmatch(ln)
        if not m:
            raise ReportError(f"unparsed line in the path report: {ln!r}")
        delay, edge, desc = float(m.group(1)), m.group(3), m.group(4)
        if edge is None:
            if not any(re.fullmatch(x, desc) for x in _PATH_NONPIN):
                raise ReportError(f"unparsed line in the path report: {ln!r}")
        elif desc != "input external delay":
            pin = re.fullmatch(r"(\S+) \(\S+\)", desc)
            if not pin:
                raise ReportError(f"unparsed pin line in the path report: {ln!r}")
            points.append((pin.group(1), edge, delay))
    raise ReportError("the path report has no data arrival time")


def path_derate(timed_text, underated_text, kind):
    """The ratio of a path's delay as timed to the same path's delay with the derate taken away: the sums of its
    pins' delays in the two reports, which must list the same pins with the same edges."""
    timed = parse_path_points(timed_text, kind)
    bare = parse_path_points(underated_text, kind)
    if [(p, e) for p, e, _ in timed] != [(p, e) for p, e, _ in bare]:
        raise ReportError("the two reports of the derate's path are not the same path")
    total = sum(d for _, _, d in bare)
    if not total >= 1.0:
        raise ReportError(f"the derate's path has {total} of delay without the derate: too little to read a ratio")
    return sum(d for _, _, d in timed) / total


# OpenSTA keeps delays in single precision: a path derated by exactly 5% was read at 1.0499998 of its bare delay
# (4.99998%: 2e-7 short, under two units of the last place of a single-precision 1.05). The figure is rounded down
# to 0.001% after this guard, five times that reading's shortfall and a fifth of the 0.0005% that would make a
# derate of 4.9995% read 5.
DERATE_GUARD_PCT = 1e-4


def floor_pct(pct):
    """A derate in percent as printed: rounded down to 0.001% after the guard for single-precision delays, so that
    a value below 5 by more than the guard never prints 5 (4.9995 prints 4.999), while 5 within the guard does."""
    return math.floor((pct + DERATE_GUARD_PCT) * 1000.0) / 1000.0


def derate_pct(late_ratio, early_ratio):
    """The derate in percent that the timing applied: the smaller of the late one on the worst setup path
    (ratio - 1) and the early one on the worst hold path (1 - ratio), rounded down to 0.001% (floor_pct)."""
    return floor_pct(min((late_ratio - 1.0) * 100.0, (1.0 - early_ratio) * 100.0))


def worst_derate(derates):
    """derate_pct over the timing sessions: the smallest of the sessions' (one a corner, at least one)."""
    if not derates:
        raise ReportError("no timing session gave a derate")
    return min(derates)


def agreed_period(periods):
    """clk_ref's period in ns, which every timing session (at least one) must report alike."""
    if not periods:
        raise ReportError("no timing session gave a clock period")
    if len(set(periods)) != 1:
        raise ReportError(f"the timing sessions read different periods of clk_ref: {periods} ns")
    return periods[0]


def parse_port_list(text):
    """Port names, one a line (the session's list of the band and dac ports); at least one, none twice."""
    names = [ln.strip() for ln in text.splitlines() if ln.strip()]
    if not names:
        raise ReportError("the list of ports is empty")
    if len(set(names)) != len(names):
        raise ReportError("a port is listed twice")
    for n in names:
        if not re.fullmatch(r"[A-Za-z_][\w]*(\[\d+\])?", n):
            raise ReportError(f"unparsed port name {n!r}")
    return names


_END_HEAD = {"max": "max_delay/setup", "min": "min_delay/hold"}


def parse_end_arrivals(text, kind):
    """Each output's arrival from report_checks -format end (kind 'max' or 'min'): {port: actual delay}. Every
    group in the report must be of that kind, and no port may be listed twice."""
    if kind not in _END_HEAD:
        raise ValueError(f"kind must be max or min, not {kind!r}")
    heads = re.findall(r"^(\S+) group \S+\s*$", text, flags=re.M)
    if not heads or any(h != _END_HEAD[kind] for h in heads):
        raise ReportError(f"expected {_END_HEAD[kind]} groups, found {heads}")
    out = {}
    for ln in text.splitlines():
        s = ln.strip()
        if (not s or re.fullmatch(r"\S+ group \S+", s) or re.fullmatch(r"Required\s+Actual", s)
                or re.fullmatch(r"Endpoint\s+Delay\s+Delay\s+Slack", s) or re.fullmatch(r"-{20,}", s)):
            continue
        m = re.fullmatch(rf"(\S+) \(output\)\s+{_NUM}\s+{_NUM}\s+{_NUM} \((?:MET|VIOLATED)\)", s)
        if not m:
            raise ReportError(f"unparsed line in the endpoint report: {ln!r}")
        if m.group(1) in out:
            raise ReportError(f"{m.group(1)} is listed twice")
        out[m.group(1)] = float(m.group(3))
    return out


def code_window(ports, late, early):
    """The latest arrival over the ports (from the max report), the earliest (from the min report), and the
    window between them, in the reports' unit. Every port must be in both reports, and nothing else."""
    for name, got in (("max", late), ("min", early)):
        if set(got) != set(ports):
            raise ReportError(f"the {name} report covers {sorted(got)}, not the ports {sorted(ports)}")
    latest, earliest = max(late.values()), min(early.values())
    return latest, earliest, latest - earliest


def parse_drc_report(text):
    """Violations in the detailed router's report (-output_drc): each is a 'violation type: T' line, then its
    indented 'srcs: ...' and 'bbox = (x, y) - (x, y) on Layer L' lines. An empty report is 0."""
    n = boxes = 0
    for ln in text.splitlines():
        s = ln.strip()
        if not s:
            continue
        if re.fullmatch(r"violation type: \S.*", s) and not ln[:1].isspace():
            n += 1
        elif ln[:1].isspace() and n > 0 and s.startswith("srcs:"):
            pass
        elif ln[:1].isspace() and n > 0 and re.fullmatch(
                rf"bbox = \({_NUM}, {_NUM}\) - \({_NUM}, {_NUM}\) on Layer \S+", s):
            boxes += 1
        else:
            raise ReportError(f"unparsed line in the router's report: {ln!r}")
    if boxes != n:
        raise ReportError(f"the router's report lists {n} violations and {boxes} boxes")
    return n


def parse_drt_log_count(text):
    """The detailed router's last 'Number of violations = N' in its log."""
    counts = re.findall(r"Number of violations = (\d+)\.?", text)
    if not counts:
        raise ReportError("no 'Number of violations' line in the detailed route log")
    return int(counts[-1])


def route_violations(drc_text, log_text):
    """The violations left after detailed routing: its report's count (parse_drc_report), which must be its log's
    last count (parse_drt_log_count)."""
    drc, drc_log = parse_drc_report(drc_text), parse_drt_log_count(log_text)
    if drc != drc_log:
        raise ReportError(f"the router's report lists {drc} violations and its log {drc_log}")
    return drc


_PPL_SLOTS = re.compile(r"^\[ERROR PPL-0024\] Number of IO pins \((\d+)\) exceeds maximum number of available "
                        r"positions \((\d+)\)\.", flags=re.M)


def parse_pin_shortfall(log_text):
    """Pin placement's stop for want of room on the boundary (its error PPL-0024, 'Number of IO pins (N) exceeds
    maximum number of available positions (M)') in a pin placement log: (N, M). None when the log holds no such
    error; exactly one such line, with N > M, otherwise."""
    m = _PPL_SLOTS.findall(log_text)
    if not m:
        return None
    if len(m) != 1:
        raise ReportError(f"pin placement's log holds {len(m)} PPL-0024 errors, not one")
    pins, slots = int(m[0][0]), int(m[0][1])
    if pins <= slots:
        raise ReportError(f"pin placement stopped with {pins} pins for {slots} positions")
    return pins, slots


def parse_power_total(text, corner):
    """Total power (W) of the report_power under 'Corner: <corner>' in the flow's final report."""
    blocks = re.split(r"^Corner: ", text, flags=re.M)
    mine = [b for b in blocks[1:] if b.split(None, 1) and b.split(None, 1)[0] == corner]
    if len(mine) != 1:
        raise ReportError(f"expected one power report for corner {corner}, found {len(mine)}")
    for ln in mine[0].splitlines():
        if ln.startswith("Total"):
            m = re.fullmatch(rf"Total\s+{_NUM}\s+{_NUM}\s+{_NUM}\s+{_NUM}\s+(\S+)\s*", ln)
            if not m:
                raise ReportError(f"unparsed power line: {ln!r}")
            return float(m.group(4))
    raise ReportError(f"no Total line in the power report of corner {corner}")


def parse_design_area(text):
    """The last 'Design area N um^2 P% utilization.' line of a log."""
    m = re.findall(rf"^Design area {_NUM} um\^2 {_NUM}% utilization\.\s*$", text, flags=re.M)
    if not m:
        raise ReportError("no 'Design area' line")
    return float(m[-1][0])


def parse_cell_usage(text):
    """Cells of the last report_cell_usage, fill and tap cells excluded: {'total': n, 'logic': n}."""
    starts = [m.end() for m in re.finditer(r"^Cell type report:.*$", text, flags=re.M)]
    if not starts:
        raise ReportError("no 'Cell type report' in the log")
    body = text[starts[-1]:]
    counts = {}
    for ln in body.splitlines()[1:]:
        if not ln.strip():
            if counts:
                break
            continue
        m = re.fullmatch(rf"\s+(\S.*?)\s+(\d+)\s+{_NUM}\s*", ln)
        if not m:
            break
        counts[m.group(1)] = int(m.group(2))
    if "Total" not in counts:
        raise ReportError("no Total in the cell type report")
    phys = sum(v for k, v in counts.items() if k.lower().startswith(("fill", "tap", "endcap", "welltie")))
    return {"total": counts["Total"], "logic": counts["Total"] - phys}


# the line that each timing session writes at the end of its check_setup report once check_setup has returned
CHECK_SETUP_DONE = "check_setup done"


def parse_unconstrained(text):
    """Unconstrained endpoints in a timing session's check_setup -verbose report: its one line 'Warning: There is 1
    unconstrained endpoint.' or 'Warning: There are N unconstrained endpoints.' (each such endpoint then listed,
    indented), 0 when it has none (check_setup then writes nothing of them). The report must end with the line
    CHECK_SETUP_DONE, which the session writes after check_setup has returned, and hold it once: without it an
    empty or cut report would read as 0. Any other line that names unconstrained endpoints must parse."""
    lines = text.rstrip().splitlines()
    if not lines or lines[-1].strip() != CHECK_SETUP_DONE:
        raise ReportError(f"the check_setup report does not end with {CHECK_SETUP_DONE!r}: empty or cut")
    if sum(ln.strip() == CHECK_SETUP_DONE for ln in lines) != 1:
        raise ReportError(f"the check_setup report holds {CHECK_SETUP_DONE!r} more than once")
    counts = []
    for ln in lines[:-1]:
        if "unconstrained endpoint" not in ln:
            continue
        m = re.fullmatch(r"Warning: There (?:is (1) unconstrained endpoint|are (\d+) unconstrained endpoints)\.\s*",
                         ln)
        if not m:
            raise ReportError(f"unparsed line in the check_setup report: {ln!r}")
        counts.append(int(m.group(1) or m.group(2)))
    if len(counts) > 1:
        raise ReportError(f"the check_setup report counts unconstrained endpoints {len(counts)} times")
    return counts[0] if counts else 0


def check_sdc_unchanged(sdc_file, layout_copy):
    """Stops the bench (SdcChanged) unless the SDC that the timing sessions read (the flow's SDC_FILE) is, byte for
    byte, the copy that the flow took of it after synthesis and laid the design out with."""
    for f in (sdc_file, layout_copy):
        if not Path(f).is_file():
            raise ReportError(f"missing SDC {f}")
    if Path(sdc_file).read_bytes() != Path(layout_copy).read_bytes():
        raise SdcChanged(f"{sdc_file} is not the SDC that the layout was made with ({layout_copy}): it was edited "
                         "after synthesis; the timing would judge the layout against constraints it was not made "
                         "for. Run the bench again with no edit of the SDC during the run")


_CODE_PORTS = r"\[get_ports \{band\[\*\] dac\[\*\]\}\]"


def sdc_code_bounds(sdc_text):
    """The SDC's bounds on band and dac at their ports, read as text: (latest, earliest) after the clk_ref edge in
    the SDC's unit, from clk_ref's period and the one set_output_delay -max and the one -min on
    [get_ports {band[*] dac[*]}] (latest = period - max output delay, earliest = -(min output delay))."""
    periods = re.findall(rf"^create_clock -name clk_ref -period {_NUM} \[get_ports clk_ref\]\s*$", sdc_text, flags=re.M)
    if len(periods) != 1:
        raise ReportError(f"expected one create_clock of clk_ref, found {len(periods)}")
    found = {}
    for kind in ("max", "min"):
        m = re.findall(rf"^set_output_delay -clock clk_ref -{kind} {_NUM} {_CODE_PORTS}\s*$", sdc_text, flags=re.M)
        if len(m) != 1:
            raise ReportError(f"expected one set_output_delay -{kind} on band and dac, found {len(m)}")
        found[kind] = float(m[0])
    others = [ln for ln in sdc_text.splitlines() if ln.startswith("set_output_delay")
              and re.search(r"band|dac", ln) and not re.search(_CODE_PORTS, ln)]
    if others:
        raise ReportError(f"another output delay names band or dac: {others[0]!r}")
    return float(periods[0]) - found["max"], -found["min"]


def parse_stage_cpu(text):
    """User + system CPU seconds of a stage from the line that the flow's time command (its TIME_CMD, run by
    scripts/flow.sh) writes at the end of each stage's log ('Elapsed time: ... CPU time: user U sys S ...'); the
    last such line if there are several."""
    m = re.findall(rf"^Elapsed time: \S+ CPU time: user {_NUM} sys {_NUM} ", text, flags=re.M)
    if not m:
        raise ReportError("no 'CPU time' line in the stage's log")
    return float(m[-1][0]) + float(m[-1][1])


def stage_cpu(logs):
    """{stage log name: CPU s} for every finished stage log in the flow's log folder, in the flow's order."""
    return {f.stem: parse_stage_cpu(f.read_text(errors="replace")) for f in sorted(logs.glob("[0-9]_*.log"))
            if not f.name.endswith(".tmp.log")}


# ------------------------------------------------------------------------------------------------ running
# the folders of the project that the flow reads (flow/config.mk: the logic's rtl/*.sv; its SDC and hooks in flow/)
SOURCES = ("rtl", "flow")


def snapshot_sources(root, dest):
    """Copies the files of root/rtl and root/flow (the folders' own files, not their subfolders) into dest/rtl and
    dest/flow, byte for byte, and returns the copy's config.mk. flow/config.mk finds the logic's sources from its
    own folder (EGAL_ROOT is its folder's parent), so the flow run from the copy reads the copy alone, and nothing
    edited in root afterwards reaches the run or makes the flow's Makefile remake a stage. dest must not exist;
    a folder with no file, rtl/ without a .sv file or flow/ without config.mk fails (ReportError)."""
    root, dest = Path(root), Path(dest)
    if dest.exists():
        raise ReportError(f"the copy of the sources {dest} exists already")
    for name in SOURCES:
        src = root / name
        files = sorted(f for f in src.iterdir() if f.is_file()) if src.is_dir() else []
        if not files:
            raise ReportError(f"no source files in {src}")
        (dest / name).mkdir(parents=True)
        for f in files:
            shutil.copyfile(f, dest / name / f.name)
    if not any((dest / "rtl").glob("*.sv")):
        raise ReportError(f"no .sv file in {root / 'rtl'}")
    config = dest / "flow" / "config.mk"
    if not config.is_file():
        raise ReportError(f"no config.mk in {root / 'flow'}")
    return config


def flow_make_args(root, work):
    """The stock flow's make arguments for a run in work: its configuration, the config.mk of a copy of root's
    sources taken now in work/src (snapshot_sources), and work as its WORK_HOME."""
    return [f"DESIGN_CONFIG={snapshot_sources(root, Path(work) / 'src')}", f"WORK_HOME={work}"]


def sources_changed(root, copy):
    """The files of root/rtl and root/flow that differ from the copy (snapshot_sources), are new or are gone, as
    paths relative to root, sorted."""
    root, copy = Path(root), Path(copy)
    out = []
    for name in SOURCES:
        now = {f.name: f for f in (root / name).iterdir() if f.is_file()} if (root / name).is_dir() else {}
        then = {f.name: f for f in (copy / name).iterdir() if f.is_file()}
        for fname in sorted(set(now) | set(then)):
            if fname not in now or fname not in then or now[fname].read_bytes() != then[fname].read_bytes():
                out.append(f"{name}/{fname}")
    return sorted(out)


def run(cmd, logfile, cwd=None, env=None, may_fail=False):
    """Runs cmd with its output in logfile; a failure stops the bench, or with may_fail is returned (False)."""
    with open(logfile, "w") as fh:
        r = subprocess.run(cmd, cwd=cwd, env=env, stdout=fh, stderr=subprocess.STDOUT)
    if r.returncode != 0 and may_fail:
        return False
    if r.returncode != 0:
        failed(cmd, logfile)
    return True


def failed(cmd, logfile):
    """Stops the bench (exit 3) after a tool failed, with the end of its log on standard error."""
    tail = Path(logfile).read_text(errors="replace").splitlines()[-30:]
    log(f"{cmd[0]} failed; the end of {logfile}:\n" + "\n".join(tail))
    raise SystemExit(3)


def make_var(flow_home, make_args, name):
    """A variable of the flow as its Makefile sets it (the platform's lists of Liberty files)."""
    r = subprocess.run(["make", "-s", "-C", str(flow_home), *make_args, f"print-{name}"],
                       capture_output=True, text=True)
    m = re.search(rf"^{name}: (.*)$", r.stdout, flags=re.M)
    if r.returncode != 0 or not m or not m.group(1).strip():
        raise ReportError(f"cannot read the flow's {name}: {r.stderr.strip()[-400:]}")
    return m.group(1).split()


STA_TCL = """\
# timing of the routed egal_ctrl at one corner, written by flow/flow.py
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_db {odb}
# the SDC that the flow reads (its SDC_FILE): clocks, budgets and the derate come from it alone
read_sdc {sdc}
set_propagated_clock [all_clocks]
source {setrc}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rcx}
# report_units takes no redirection of its own
sta::redirect_file_begin {out}/units.rpt
report_units
sta::redirect_file_end
report_clock_properties > {out}/clocks.rpt
report_worst_slack -max -digits 3 > {out}/setup.rpt
report_worst_slack -min -digits 3 > {out}/hold.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {{slew cap input net fanout}} > {out}/setup_paths.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {{slew cap input net fanout}} > {out}/hold_paths.rpt
report_tns -digits 3 > {out}/tns.rpt
check_setup -verbose > {out}/check_setup.rpt
# the line that flow/flow.py's reader requires at the report's end: without it an empty or cut report would read as 0
set fh [open {out}/check_setup.rpt a]
puts $fh "{check_setup_done}"
close $fh

# band and dac: every bit's latest and earliest arrival at its port after the clk_ref edge (one line each)
set codes [get_ports {{band[*] dac[*]}}]
set fh [open {out}/code_ports.rpt w]
foreach port $codes {{ puts $fh [get_full_name $port] }}
close $fh
report_checks -path_delay max -to $codes -group_path_count 1000 -endpoint_path_count 1 -format end -digits 3 > {out}/codes_late.rpt
report_checks -path_delay min -to $codes -group_path_count 1000 -endpoint_path_count 1 -format end -digits 3 > {out}/codes_early.rpt

# The derate in effect, read from the timing done: the worst setup path and the worst hold path, each reported
# as timed, then again, pinned to the same pins and edges, once the derate that the SDC set is taken away.
# Nothing after unset_timing_derate is judged but the ratio of the two reports of each path.
proc egal_pinned_path {{delay}} {{
  set pe [lindex [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1] 0]
  if {{$pe eq ""}} {{ error "no $delay path to read the derate from" }}
  set path [$pe path]
  set start [[$path start_path] pin]
  set pins [lreverse [$path pins]]
  set i [lsearch -exact $pins $start]
  if {{$i < 0}} {{ error "the start pin of the worst $delay path is not on it" }}
  set pins [lrange $pins $i end]
  set args [list -path_delay $delay -from [lindex $pins 0]]
  foreach pin [lrange $pins 1 end-1] {{ lappend args -through $pin }}
  lappend args -to [lindex $pins end]
  # the edge at every pin of the path, as the report of it shows them
  sta::redirect_string_begin
  report_checks {{*}}$args -format full -fields {{input}} -digits 6
  set text [sta::redirect_string_end]
  set marks {{}}
  foreach line [split $text "\\n"] {{
    if {{[string match "*data arrival time*" $line]}} break
    if {{[regexp {{^\\s*\\S+\\s+\\S+\\s+([\\^v])\\s+(\\S+)\\s+\\(}} $line -> mark name]}} {{ lappend marks [list $mark $name] }}
  }}
  set marks [lrange $marks end-[expr {{[llength $pins] - 1}}] end]
  if {{[llength $marks] != [llength $pins]}} {{ error "the worst $delay path's report has [llength $marks] pins, not [llength $pins]" }}
  set pinned [list -path_delay $delay]
  set n [llength $pins]
  for {{set k 0}} {{$k < $n}} {{incr k}} {{
    lassign [lindex $marks $k] mark name
    set pin [lindex $pins $k]
    if {{$name ne [get_full_name $pin]}} {{ error "the worst $delay path's report shows $name where the path has [get_full_name $pin]" }}
    set edge [expr {{$mark eq "^" ? "rise" : "fall"}}]
    set where [expr {{$k == 0 ? "from" : ($k == $n - 1 ? "to" : "through")}}]
    lappend pinned -${{edge}}_$where $pin
  }}
  return $pinned
}}
set late_path [egal_pinned_path max]
set early_path [egal_pinned_path min]
report_checks {{*}}$late_path -format full_clock_expanded -fields {{input}} -digits 6 > {out}/derate_late_timed.rpt
report_checks {{*}}$early_path -format full_clock_expanded -fields {{input}} -digits 6 > {out}/derate_early_timed.rpt
unset_timing_derate
report_checks {{*}}$late_path -format full_clock_expanded -fields {{input}} -digits 6 > {out}/derate_late_underated.rpt
report_checks {{*}}$early_path -format full_clock_expanded -fields {{input}} -digits 6 > {out}/derate_early_underated.rpt
exit
"""


def paths(work):
    """The flow's folders under WORK_HOME: logs, reports, results."""
    return tuple(work / kind / PLATFORM / DESIGN / VARIANT for kind in ("logs", "reports", "results"))


# the stage of the stock flow that places the block's pins (3_2_place_iop), and the stage after it
PIN_STAGE = "3_2_place_iop"
AFTER_PIN_STAGE = "3_3_place_gp"


def pin_stop(logs):
    """(pins, positions) when the flow's last stage was pin placement and it stopped with PPL-0024; else None.
    The flow's scripts/flow.sh renames a stage's log from .tmp.log to .log when the stage ends, failed or not."""
    pin_log = logs / f"{PIN_STAGE}.log"
    if not pin_log.is_file() or any(logs.glob(f"{AFTER_PIN_STAGE}*")):
        return None
    return parse_pin_shortfall(pin_log.read_text(errors="replace"))


def run_flow(flow_home, work, make_args):
    """The stock flow from synthesis to detailed routing, then its final report (6_report: extraction and
    reports) with the typical corner loaded too, for its power report. Returns None, or, when the flow stopped in
    pin placement for want of room on the block's boundary (PPL-0024), the number of pins left without a
    position."""
    logs, _, _ = paths(work)
    log("stock flow: synthesis to detailed routing")
    route = ["make", "-C", str(flow_home), *make_args, "route"]
    if not run(route, work / "make_route.log", may_fail=True):
        found = pin_stop(logs)
        if found is not None:
            pins, slots = found
            log(f"pin placement stopped (PPL-0024): {pins} pins for {slots} positions on the block's boundary; "
                f"no placement, no routing, no timing: route_violations is the {pins - slots} pins left without "
                "a position, and no slack is printed")
            return pins - slots
        failed(route, work / "make_route.log")
    log("stock flow: final report, with the typical corner loaded too for its power report, and the flow's own "
        "reports of the final design written (SKIP_REPORT_METRICS=0: its power, area and cells are read)")
    run(["make", "-C", str(flow_home), *make_args, "CORNERS=slow fast typical", "SKIP_REPORT_METRICS=0",
         str(logs / "6_report.log")],
        work / "make_report.log")
    return None


def time_and_read(flow_home, work, make_args):
    """The routed design timed at each corner, one corner loaded at a time, and every figure read from the
    reports of the flow and of those sessions. Returns the figures in print order."""
    logs, reports, results = paths(work)
    platform_dir = flow_home / "platforms" / PLATFORM
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise ReportError(f"missing {odb}")
    figs = {}
    periods = []
    derates = []
    sdc = make_var(flow_home, make_args, "SDC_FILE")
    if len(sdc) != 1 or not Path(sdc[0]).is_file():
        raise ReportError(f"the flow's SDC_FILE is not one file: {sdc}")
    # the copy of SDC_FILE that the flow's Makefile takes after synthesis and every later stage's SDC comes from
    layout_sdc = results / "1_2_yosys.sdc"
    check_sdc_unchanged(sdc[0], layout_sdc)
    for corner, libvar in CORNER_LIBS.items():
        out = work / "sta" / corner
        if out.exists():
            shutil.rmtree(out)
        out.mkdir(parents=True)
        libs = make_var(flow_home, make_args, libvar)
        tcl = out / "sta.tcl"
        tcl.write_text(STA_TCL.format(libs=" ".join(libs), odb=odb, sdc=sdc[0],
                                      setrc=platform_dir / "setRC.tcl", rcx=platform_dir / "rcx_patterns.rules",
                                      out=out, check_setup_done=CHECK_SETUP_DONE))
        log(f"timing at {corner}")
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(tcl)], out / "sta.log", cwd=out)
        unit_ns = parse_time_unit_ns(_read(out / "units.rpt"))
        unit_ps = unit_ns * 1000.0
        periods.append(parse_clock_period(_read(out / "clocks.rpt"), "clk_ref") * unit_ns)
        figs[f"setup_slack_{corner}_ps"] = parse_worst_slack(_read(out / "setup.rpt"), "max") * unit_ps
        figs[f"hold_slack_{corner}_ps"] = parse_worst_slack(_read(out / "hold.rpt"), "min") * unit_ps
        late = path_derate(_read(out / "derate_late_timed.rpt"), _read(out / "derate_late_underated.rpt"), "max")
        early = path_derate(_read(out / "derate_early_timed.rpt"), _read(out / "derate_early_underated.rpt"), "min")
        derates.append(derate_pct(late, early))
        log(f"derate at {corner}: worst setup path timed at {late:.6f} of its delay without the derate, "
            f"worst hold path at {early:.6f}")
        latest, earliest, window = code_window(parse_port_list(_read(out / "code_ports.rpt")),
                                               parse_end_arrivals(_read(out / "codes_late.rpt"), "max"),
                                               parse_end_arrivals(_read(out / "codes_early.rpt"), "min"))
        figs[f"band_dac_latest_{corner}_ps"] = latest * unit_ps
        figs[f"band_dac_earliest_{corner}_ps"] = earliest * unit_ps
        figs[f"band_dac_skew_{corner}_ps"] = window * unit_ps
        figs[f"unconstrained_endpoints_{corner}"] = parse_unconstrained(_read(out / "check_setup.rpt"))
    # again after the sessions, which read the SDC while they ran
    check_sdc_unchanged(sdc[0], layout_sdc)
    period_ns = agreed_period(periods)

    drc = route_violations(_read(reports / "5_route_drc.rpt"), _read(logs / "5_2_route.log"))

    final_log = _read(logs / "6_report.log")
    cells = parse_cell_usage(final_log)
    power_w = parse_power_total(_read(reports / "6_finish.rpt"), "typical")
    return {
        "clock_period_ns": period_ns,
        "derate_pct": worst_derate(derates),
        "setup_slack_slow_ps": figs["setup_slack_slow_ps"],
        "hold_slack_slow_ps": figs["hold_slack_slow_ps"],
        "setup_slack_fast_ps": figs["setup_slack_fast_ps"],
        "hold_slack_fast_ps": figs["hold_slack_fast_ps"],
        "route_violations": drc,
        "area_um2": parse_design_area(final_log),
        "cells_count": cells["logic"],
        "power_typical_uw": power_w * 1e6,
        "band_dac_latest_slow_ps": figs["band_dac_latest_slow_ps"],
        "band_dac_skew_slow_ps": figs["band_dac_skew_slow_ps"],
        "band_dac_earliest_slow_ps": figs["band_dac_earliest_slow_ps"],
        "band_dac_latest_fast_ps": figs["band_dac_latest_fast_ps"],
        "band_dac_skew_fast_ps": figs["band_dac_skew_fast_ps"],
        "band_dac_earliest_fast_ps": figs["band_dac_earliest_fast_ps"],
        "unconstrained_endpoints_slow": figs["unconstrained_endpoints_slow"],
        "unconstrained_endpoints_fast": figs["unconstrained_endpoints_fast"],
    }


def main():
    t0 = time.time()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        log(f"no stock flow at {flow_home} (FLOW_HOME)")
        return 2
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            log(f"{tool} is not installed")
            return 2
    work = ROOT / "build" / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    src = work / "src"
    make_args = flow_make_args(ROOT, work)
    log(f"the flow reads the copy of rtl/ and flow/ in {src}, taken now")
    unplaced = run_flow(flow_home, work, make_args)
    out = time_and_read(flow_home, work, make_args) if unplaced is None else {"route_violations": unplaced}
    edited = sources_changed(ROOT, src)
    if edited:
        log("edited during the run, not in these figures (the flow read the copy taken at the start): "
            + ", ".join(edited))
    try:
        cpu = stage_cpu(paths(work)[0])
        log("CPU s by stage (user + system, from the stages' logs; not a figure): "
            + ", ".join(f"{k} {v:.1f}" for k, v in cpu.items()) + f"; together {sum(cpu.values()):.1f}")
    except ReportError as exc:
        log(f"CPU by stage not read: {exc}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    out["cpu_s"] = ru.ru_utime + ru.ru_stime
    out["wall_s"] = time.time() - t0
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as exc:
        log(f"cannot read a report: {exc}")
        sys.exit(4)
    except SdcChanged as exc:
        log(f"stopped before judging the timing: {exc}")
        sys.exit(5)

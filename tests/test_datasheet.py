"""Tests of egal.datasheet: margins, the worst place, the strict reading of a run's table.md and values.csv and
of its bench logs, the README's markers, and a whole datasheet from the made-up run of tests/cases/datasheet/
(config.toml and limits.toml: a small configuration; run/: table.md, values.csv, report.json and the command
logs of benches loop and model; pending; readme.md). The case's figures are made up: dco_f_low misses its
upper limit at fast, 105 C (4.2 GHz against at most 4.0), lock_hold its lower one at slow (60 cycles against
at least 64); every other row is met, and duty_low is not measured."""

import hashlib
import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from egal import datasheet as ds  # noqa: E402

CASE = Path(__file__).parent / "cases" / "datasheet"
CONFIG = "tests/cases/datasheet/config.toml"


@pytest.fixture
def run(tmp_path):
    """A copy of the case's run folder, to change."""
    dest = tmp_path / "run"
    shutil.copytree(CASE / "run", dest)
    return dest


def judged_of(run_dir):
    _, rows = ds.load_config(CONFIG)
    return ds.judge(rows, ds.read_table(run_dir / "spec" / "table.md"),
                    ds.read_value_rows(run_dir / "spec" / "values.csv"))


def build(run_dir, **kw):
    args = dict(commit="abc1234", note="a test run", readme=CASE / "readme.md", config=CONFIG,
                pending=CASE / "pending")
    args.update(kw)
    return ds.build(run_dir, **args)


def replace_line(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


# ---- margins ------------------------------------------------------------------------------------
def test_margin_signs_for_upper_and_lower_limits_met_and_missed():
    # an upper limit (at most 4.0): inside is positive, outside negative
    assert ds.margin(3.7, hi=4.0) == pytest.approx((0.3, 4.0))
    assert ds.margin(4.2, hi=4.0) == pytest.approx((-0.2, 4.0))
    # a lower limit (at least 64)
    assert ds.margin(70, lo=64) == (6, 64)
    assert ds.margin(60, lo=64) == (-4, 64)
    # both: the nearer side, and which one it is
    assert ds.margin(2.0, lo=1.5, hi=9) == (0.5, 1.5)
    assert ds.margin(8.0, lo=1.5, hi=9) == (1.0, 9)
    assert ds.margin(9.5, lo=1.5, hi=9) == (-0.5, 9)
    assert ds.margin(1.0) == (None, None)
    # as % of the limit: not for a limit of 0 or a figure in dB
    assert ds.margin_pct(-0.2, 4.0, "GHz") == pytest.approx(-5.0)
    assert ds.margin_pct(-4, 64, "cycles") == pytest.approx(-6.25)
    assert ds.margin_pct(0.5, 1.0, "dB") is None
    assert ds.margin_pct(82.661, 0, "ps") is None
    # printed with the value's decimals and a sign
    assert ds.fmt_margin(0.2912000000000001, "3.7088", 4.0) == "+0.2912"
    assert ds.fmt_margin(-0.2, "4.2", 4.0) == "-0.2"
    assert ds.fmt_margin(0.0, "0.0", 0) == "+0.0"
    assert ds.fmt_pct(-6.25) == "-6.2 %" and ds.fmt_pct(None) == ""


def test_known_table_gives_known_margins(run):
    by = {j.row.name: j for j in judged_of(run)}
    # an upper-limit row missed at one place: dco_f_low, 4.2 GHz at fast, 105 C
    j = by["dco_f_low"]
    assert (j.worst.text, j.worst.where, j.status) == ("4.2", "fast temp=105", "missed")
    assert ds.margin(j.worst.value, j.row.lo, j.row.hi)[0] == pytest.approx(-0.2)
    # an upper-limit row met: peaking, 0.5 dB at fast
    j = by["peaking"]
    assert (j.worst.text, j.worst.where, j.status) == ("0.5", "fast", "met")
    assert ds.margin(j.worst.value, j.row.lo, j.row.hi)[0] == pytest.approx(0.5)
    # a lower-limit row met: dco_f_high, 5.5 GHz at slow, 105 C (not the lowest corner's 6.0)
    j = by["dco_f_high"]
    assert (j.worst.text, j.worst.where, j.status) == ("5.5", "slow temp=105", "met")
    assert ds.margin(j.worst.value, j.row.lo, j.row.hi)[0] == pytest.approx(0.5)
    # a lower-limit row missed: lock_hold, 60 cycles at slow
    j = by["lock_hold"]
    assert (j.worst.text, j.worst.where, j.status) == ("60.0", "slow", "missed")
    assert ds.margin(j.worst.value, j.row.lo, j.row.hi)[0] == pytest.approx(-4.0)
    # both limits: bw_track's nearest is slow's 2.0 above 1.5 (+0.5), not fast's 8.0 below 9 (+1.0)
    j = by["bw_track"]
    assert (j.worst.text, j.worst.where) == ("2.0", "slow")
    assert by["duty_low"].worst is None and by["duty_low"].status == "not measured"
    assert by["jitter_corners"].status == "met (stretch: gates nothing)"
    assert by["agree_rms"].source == "model against schematic"
    assert by["logic_failures"].source == "logic" and by["bw_track"].source == "model"
    assert by["power"].source == "schematic"
    # the same in the datasheet's table and the README's
    text, summary, _ = build(run)
    assert "|  | fast, 105 C | 4.2 GHz | at most 4 GHz | -0.2 GHz | -5.0 % | schematic | missed, worst |" in text
    assert "|  | slow | 60.0 cycles | at least 64 cycles | -4.0 cycles | -6.2 % | schematic | missed, worst |" in text
    assert "|  | slow, 105 C | 5.5 GHz | at least 5 GHz | +0.5 GHz | +10.0 % | schematic | met, worst |" in text
    assert "|  | fast | 0.5 dB | at most 1 dB | +0.5 dB |  | model | met, worst |" in text
    assert ("| dco_f_low | lowest frequency of the lowest band | at most 4 GHz | 4.2 GHz | fast, 105 C | -0.2 GHz "
            "| schematic | missed |") in summary
    assert ("| lock_hold | reference cycles held after settling | at least 64 cycles | 60.0 cycles | slow | "
            "-4.0 cycles | schematic | missed (on signoff/pending) |") in summary
    assert ("| duty_low | least duty cycle after trim, over mismatch samples | at least 48 % | not measured |  |  "
            "| schematic | not measured (on signoff/pending) |") in summary
    assert sum(1 for ln in summary if ln.startswith("| ") and not ln.startswith("| row ")) == 14
    # a missed row that is not on the pending list is said
    assert "Rows of this run not met and not on signoff/pending: dco_f_low." in text


# ---- the worst place ----------------------------------------------------------------------------
def test_worst_is_the_least_margin_in_either_order():
    a, b = (3.9, "fast temp=0"), (4.2, "fast temp=105")
    assert ds.worst([a, b], hi=4.0) == b and ds.worst([b, a], hi=4.0) == b
    lo_a, lo_b = (60.0, "slow"), (70.0, "fast")
    assert ds.worst([lo_a, lo_b], lo=64) == lo_a and ds.worst([lo_b, lo_a], lo=64) == lo_a
    # with both limits the nearer side decides: 2.0 is 0.5 above 1.5, 8.0 is 1.0 below 9
    c, d = (2.0, "slow"), (8.0, "fast")
    assert ds.worst([c, d], lo=1.5, hi=9) == c and ds.worst([d, c], lo=1.5, hi=9) == c
    # equal margins: the first
    e, f = (0.0, "typical temp=0"), (0.0, "slow temp=0")
    assert ds.worst([e, f], hi=0) == e and ds.worst([f, e], hi=0) == f
    with pytest.raises(ds.DatasheetError):
        ds.worst([], hi=1)


def test_worst_from_values_in_reversed_order(run):
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    head = [ln for ln in lines if ln.startswith("#") or ln.startswith("row,")]
    body = [ln for ln in lines if ln not in head]
    path.write_text("\n".join(head + body[::-1]) + "\n")
    by = {j.row.name: j for j in judged_of(run)}
    assert (by["lock_hold"].worst.where, by["dco_f_low"].worst.where) == ("slow", "fast temp=105")
    assert (by["dco_f_high"].worst.where, by["bw_track"].worst.where) == ("slow temp=105", "slow")


def test_table_whose_worst_is_not_values_worst_fails(run):
    # table.md naming the greatest dco_f_high (7.6 at fast, 105 C) as its worst: a turned sign
    table = run / "spec" / "table.md"
    replace_line(table, "| at least 5 | 5.5 | GHz | slow temp=105 |", "| at least 5 | 7.6 | GHz | fast temp=105 |")
    with pytest.raises(ds.DatasheetError, match="dco_f_high: Worst"):
        judged_of(run)


def test_table_whose_status_disagrees_with_the_margin_fails(run):
    replace_line(run / "spec" / "table.md", "| 60 | 90 | missed on the schematic |", "| 60 | 90 | met on the schematic |")
    with pytest.raises(ds.DatasheetError, match="lock_hold: status"):
        judged_of(run)


# ---- missing and garbled inputs -----------------------------------------------------------------
@pytest.mark.parametrize("old, new, match", [
    ("lock_hold,slow,60.0,cycles,schematic", "lock_hold,slow,60.0,cycles", "fields"),
    ("lock_hold,slow,60.0,cycles,schematic", "lock_hold,slow,n/a,cycles,schematic", "not a number"),
    ("lock_hold,slow,60.0,cycles,schematic", "lock_hold,slow,nan,cycles,schematic", "not finite"),
    ("lock_hold,slow,60.0,cycles,schematic", "lock_hold,slow vdd=0.7,60.0,cycles,schematic", "place"),
    ("lock_hold,slow,60.0,cycles,schematic", "lock_hold,slow,60.0,cycles,extracted", "netlist"),
    ("lock_hold,slow,60.0,cycles,schematic", "lock_hold,typical,60.0,cycles,schematic", "twice"),
    ("row,where,value,unit,netlist", "row,where,value,unit", "header"),
])
def test_garbled_values_line_fails(run, old, new, match):
    replace_line(run / "spec" / "values.csv", old, new)
    with pytest.raises(ds.DatasheetError, match=match):
        ds.read_value_rows(run / "spec" / "values.csv")


def test_values_that_disagree_with_the_table_or_the_configuration_fail(run):
    path = run / "spec" / "values.csv"
    # a row that table.md has not
    path.write_text(path.read_text() + "lock_extra,typical,1.0,cycles,schematic\n")
    with pytest.raises(ds.DatasheetError, match="lock_extra"):
        judged_of(run)
    # a unit that is not the row's
    shutil.copy(CASE / "run" / "spec" / "values.csv", path)
    replace_line(path, "lock_hold,slow,60.0,cycles,schematic", "lock_hold,slow,60.0,ps,schematic")
    with pytest.raises(ds.DatasheetError, match="unit"):
        judged_of(run)
    # a logic row that says it was simulated on transistors
    shutil.copy(CASE / "run" / "spec" / "values.csv", path)
    replace_line(path, "logic_failures,typical,0.0,cases,configured", "logic_failures,typical,0.0,cases,schematic")
    with pytest.raises(ds.DatasheetError, match="logic_failures: source logic"):
        judged_of(run)
    # a row's values gone while table.md still gives its figure
    shutil.copy(CASE / "run" / "spec" / "values.csv", path)
    path.write_text("\n".join(ln for ln in path.read_text().splitlines() if not ln.startswith("peaking,")) + "\n")
    with pytest.raises(ds.DatasheetError, match="peaking"):
        judged_of(run)


@pytest.mark.parametrize("old, new, match", [
    ("| jitter peaking (model) | at most 1 | 0.5 | dB | fast | 0.3 | 0.5 | met on the schematic |",
     "| jitter peaking (model) | at most 1 | 0.5 | dB | fast | 0.3 | met on the schematic |", "8 cells"),
    ("| jitter peaking (model) | at most 1 |", "| jitter peaking, garbled (model) | at most 1 |", "no row of the configuration"),
    ("| jitter peaking (model) | at most 1 |", "| jitter peaking (model) | at most 2 |", "limit"),
    ("| 0.5 | dB | fast |", "| 0.5 | mdB | fast |", "unit"),
    ("| Row | Limit |", "| Row | Bound |", "header"),
    ("| 2 | 4 | met on the schematic (stretch) |", "| 2 | 4 | met on the schematic |", "stretch"),
])
def test_garbled_table_line_fails(run, old, new, match):
    replace_line(run / "spec" / "table.md", old, new)
    with pytest.raises(ds.DatasheetError, match=match):
        judged_of(run)


def test_table_without_a_row_of_the_configuration_fails(run):
    path = run / "spec" / "table.md"
    path.write_text("\n".join(ln for ln in path.read_text().splitlines() if "least duty cycle" not in ln) + "\n")
    with pytest.raises(ds.DatasheetError, match="lacks rows of the configuration"):
        judged_of(run)


@pytest.mark.parametrize("gone", ["spec/values.csv", "spec/table.md", "report.json", "spec/loop/typical/command.log",
                                  "spec/model/slow/command.log"])
def test_missing_file_fails(run, gone):
    (run / gone).unlink()
    with pytest.raises(ds.DatasheetError):
        build(run)


def test_missing_model_corner_and_garbled_logs_fail(run):
    shutil.rmtree(run / "spec" / "model" / "fast")
    with pytest.raises(ds.DatasheetError, match="fast"):
        build(run)
    shutil.copytree(CASE / "run" / "spec" / "model" / "fast", run / "spec" / "model" / "fast")
    log = run / "spec" / "model" / "slow" / "command.log"
    replace_line(log, "supply_mhz_per_mv = 0.7500", "supply_mhz_per_mv = fast")
    with pytest.raises(ds.DatasheetError, match="not a number"):
        build(run)
    replace_line(log, "supply_mhz_per_mv = fast", "")
    with pytest.raises(ds.DatasheetError, match="no supply_mhz_per_mv"):
        build(run)
    shutil.copy(CASE / "run" / "spec" / "model" / "slow" / "command.log", log)
    loop = run / "spec" / "loop" / "typical" / "command.log"
    replace_line(loop, "power_det_uw = 8.000\n", "")
    with pytest.raises(ds.DatasheetError, match="power_det_uw"):
        build(run)
    shutil.copy(CASE / "run" / "spec" / "loop" / "typical" / "command.log", loop)
    replace_line(loop, "power_idac_uw = 480.000", "power_idac_uw = 960.000")
    with pytest.raises(ds.DatasheetError, match="adds up"):
        build(run)


def test_commit_is_needed_when_the_run_records_none(run, tmp_path):
    with pytest.raises(ds.DatasheetError, match="--commit"):
        build(run, commit=None, note=None)
    with pytest.raises(ds.DatasheetError, match="--run-note"):
        build(run, note=None)
    # a run that records its commit takes it, and a --commit that differs fails
    (run / "report.json").write_text('{"name": "egal", "verdict": "OPEN", "commit": "def5678"}')
    text, *_ = build(run, commit=None, note="a run")
    assert "commit def5678 (recorded by the run (report.json))" in text
    with pytest.raises(ds.DatasheetError, match="not the run's own commit"):
        build(run)
    out = tmp_path / "ds.md"
    assert ds.main(["--run", str(run), "--config", CONFIG, "--pending", str(CASE / "pending"),
                    "--commit", "abc1234", "--run-note", "x", "--out", str(out)]) == 1
    assert not out.exists()


def test_pending_line_without_reason_fails(tmp_path):
    p = tmp_path / "pending"
    p.write_text("# a comment\negal:spec:duty_low\n")
    with pytest.raises(ds.DatasheetError, match="line 2"):
        ds.read_pending(p)
    p.write_text("# only comments\n\n")
    assert ds.read_pending(p) == []


# ---- README markers -----------------------------------------------------------------------------
def test_readme_markers_replace_only_between_them():
    text = (CASE / "readme.md").read_text()
    new = ds.replace_marked(text, ["| a | b |"])
    assert "an old table line" not in new and "| a | b |" in new
    assert new.split(ds.BEGIN)[0] == text.split(ds.BEGIN)[0]
    assert new.split(ds.END)[1] == text.split(ds.END)[1]
    assert ds.replace_marked(new, ["| a | b |"]) == new


@pytest.mark.parametrize("change", ["no begin", "no end", "two begins", "two ends", "end first"])
def test_readme_markers_missing_or_doubled_fail(change):
    text = (CASE / "readme.md").read_text()
    if change == "no begin":
        text = text.replace(ds.BEGIN + "\n", "")
    elif change == "no end":
        text = text.replace(ds.END + "\n", "")
    elif change == "two begins":
        text = text.replace(ds.BEGIN, ds.BEGIN + "\n" + ds.BEGIN)
    elif change == "two ends":
        text = text + ds.END + "\n"
    else:
        text = text.replace(ds.BEGIN, "@@").replace(ds.END, ds.BEGIN).replace("@@", ds.END)
    with pytest.raises(ds.DatasheetError, match="marker"):
        ds.replace_marked(text, ["| a |"])


# ---- the whole datasheet ------------------------------------------------------------------------
def test_datasheet_from_the_case_run(run, tmp_path):
    readme = tmp_path / "README.md"
    shutil.copy(CASE / "readme.md", readme)
    out = tmp_path / "docs" / "datasheet.md"
    argv = ["--run", str(run), "--config", CONFIG, "--pending", str(CASE / "pending"), "--commit", "abc1234",
            "--run-note", "a test run of the case", "--readme", str(readme), "--out", str(out)]
    assert ds.main(argv) == 0
    text = out.read_text()
    # the header: generated, by which command, from which run and commit, the values' date
    assert ("Generated by `python3 -m egal.datasheet --run run --config tests/cases/datasheet/config.toml --pending "
            "tests/cases/datasheet/pending --commit abc1234") in text
    assert "From the sign-off run of commit abc1234 (given with --commit" in text
    assert "a test run of the case" in text and "Its values (spec/values.csv) were written 20" in text
    assert "SIGNOFF OPEN" in text
    # the run is named by its commit and time, never by its (temporary) folder
    assert str(tmp_path) not in text and str(tmp_path) not in readme.read_text()
    # the sections, in order
    heads = [ln for ln in text.splitlines() if ln.startswith("## ")]
    assert heads == ["## What EGAL is", "## Block diagram", "## Pins", "## Registers", "## Operating conditions",
                     "## Start-up sequence", "## Every row at every corner", "## Doubled wire loads",
                     "## Phase-domain model, for the record", "## Closed loop, for the record",
                     "## Power by block", "## Supply sensitivity", "## Logic through the flow",
                     "## Duty-cycle corrector", "## Work by bench", "## Plots", "## Unmet or not built"]
    assert "its opening paragraph, on two lines." in text and " ref --> refbuf --> bbpd" in text
    # pins of both halves, the register map and its source
    assert "| dac9..dac0 | 10 |" in text and "| vdd vss | 2 | the one supply |" in text
    assert "| reg_addr | input | 5 |" in text and "| dac | output | 10 |" in text
    assert "| 0x01 | PRESET | 0x3FFF | 0x2200 |" in text and "rtl/regs.sv" in text
    # corners and the start-up, lock_cold counted from the supply's rise, BIAS's 2048 cycles from the defaults
    assert "| slow | ss | 0.665 | 105 | 1.2 | 1.2 | 1 | 1.2 |" in text
    assert "lock_cold (model) counts from the supply's rise" in text and "counts from the release" not in text
    assert "2. BIAS: the idac's fast start. bias_fast stays 1 for 2048 reference cycles (6.55 us;" in text
    # power from the log (said), supply sensitivity per corner, no bench dcc, plots, every pending line
    assert "Read from spec/loop/typical/command.log" in text and "| all of egal_analog |  | 600.000 |" in text
    assert "| slow | 0.665 | 10 | 4.97 | 4.985 | 0.75 | 6.65 | 10 |" in text
    # the supply under which lock holds: in Operating conditions, each corner's vdd from the configuration, and
    # the supply sensitivity points to it
    held = text.index("### Supply while locked")
    assert text.index("## Operating conditions") < held < text.index("## Start-up sequence")
    assert "| slow | 0.665 | 0.4 / 0.2 (105 C) | 28 (105 C" in text and "| typical | 0.700 | 0.4 / 0.4 (0 C) |" in text
    assert text.index("Operating conditions, Supply while locked.") > text.index("## Supply sensitivity")
    assert "Bench dcc was not in this run" in text and "- duty_trim.png: " in text
    assert "Bench flow did not run in this run" in text
    # the model's and the loop's figures for the record, a column a corner folder in the configuration's order
    assert "| figure | typical | slow | fast |" in text
    assert "| rms phase error at the detector, ps | 2.10 | 3.10 | 1.40 |" in text
    assert ("| of it from the ring / the DAC / the reference / the limit cycle, ps | 1.33 / 1.33 / 0.00 / 0.67 | "
            "2.00 / 2.00 / 0.00 / 1.00 | 2.00 / 2.00 / 2.00 / 2.00 |") in text
    assert "| handover sweep, noiseless: cases locked / cases run | 677 / 704 | 675 / 704 | 678 / 704 |" in text
    assert "| band, code of 5.0 GHz (the tuning sweep) | 4 / 446.2 | 1 / 224 | 9 / 463 |" in text
    assert "| preset band, code (the open-loop band search at the corner) | 4 / 446 | 1 / 224 | 9 / 463 |" in text
    assert "| settling, reference cycles: transistors / model | 16 / 16 | 18 / 18 | 15 / 15 |" in text
    assert "| cycles run; time step, ps | 110 / 4 | 109 / 4 | 101 / 3 |" in text
    # made without the gate's file: it says so, in the datasheet and in the README
    assert "made without the CI gate's figures (no --work)" in text
    assert "![lock](plots/lock.png)" in text
    for key in ("egal:spec:duty_low", "egal:spec:lock_hold", "egal:faults:some_fault", "a_part_not_built"):
        assert f"| {key} | " in text
    # the README: the table between the markers, the rest kept
    new = readme.read_text()
    assert "an old table line" not in new and "Before the table." in new and "After the table." in new
    assert "an old work line" not in new and "After the work." in new and "No work figures" in new
    assert "| peaking | jitter peaking | at most 1 dB | 0.5 dB | fast | +0.5 dB | model | met |" in new
    # a row whose bench takes no corner ran once
    assert "| once (no corner: typical) | 0.0 cases | at most 0 cases | +0.0 cases |  | logic | met |" in text
    assert "| once (no corner: typical) | +0.0 cases | logic | met |" in new


DCC_LOG = """dcc: made up for tests/test_datasheet.py in the form of bench dcc's log
duty_min_pct = {low}
duty_max_pct = 50.3800
step_max_ps = 1.4600
samples = 10
freq_ghz = 4.95540
range_low_ps = 21.300
range_high_ps = -20.200
duty_centre_min_pct = 45.7500
duty_centre_max_pct = 52.3100
trim_min = 19
trim_max = 38
band = 4
code = 429
"""


def test_duty_against_trim_from_a_run_with_bench_dcc(run):
    folder = run / "spec" / "dcc" / "typical"
    folder.mkdir(parents=True)
    rows = [f"{k},{100 + k:.4f},{100 - k:.4f},{56 - 0.2 * k:.4f}" for k in range(64)]
    (folder / "dcc_sweep.csv").write_text("# bench dcc, corner typical: made up for tests/test_datasheet.py\n"
                                          "code,delay_rise_ps,delay_fall_ps,duty_pct\n" + "\n".join(rows) + "\n")
    (folder / "command.log").write_text(DCC_LOG.format(low="49.7600"))
    # the corrector's row duty_low now has a value, shown as every other row's (it is met, so no longer pending)
    (run / "spec" / "values.csv").write_text((run / "spec" / "values.csv").read_text()
                                             + "duty_low,typical,49.76,%,schematic\n")
    replace_line(run / "spec" / "table.md",
                 "| least duty cycle after trim, over mismatch samples (schematic) | at least 48 |  | % |  |  |  | not measured |",
                 "| least duty cycle after trim, over mismatch samples (schematic) | at least 48 | 49.76 | % | typical | 49.76 "
                 "| 49.76 | met on the schematic |")
    text, summary, _ = build(run)
    assert "Bench dcc was not in this run" not in text
    assert "| code | duty % at typical |" in text
    assert "| 0 | 56.00 |" in text and "| 32 | 49.60 |" in text and "| 63 | 43.40 |" in text
    assert ("| duty_low | least duty cycle after trim, over mismatch samples | at least 48 % | 49.76 % | typical | "
            "+1.76 % | schematic | met |") in summary
    assert ("| duty_low: least duty cycle after trim, over mismatch samples (schematic) | typical | 49.76 % | "
            "at least 48 % | +1.76 % | +3.7 % | schematic | met |") in text
    assert "| duty at the centre code over the seeds, least / largest, % | 45.75 / 52.31 |" in text
    assert "| trim range of the high time from the centre to codes 0 / 63, nominal, ps | +21.3 / -20.2 |" in text
    assert "| final codes over the seeds, least / largest | 19 / 38 |" in text
    # a log of another run: its duty_min_pct is not values.csv's
    (folder / "command.log").write_text(DCC_LOG.format(low="50.1100"))
    with pytest.raises(ds.DatasheetError, match="another run"):
        build(run)
    # the row's value without its bench's folder
    shutil.rmtree(run / "spec" / "dcc")
    with pytest.raises(ds.DatasheetError, match="no folder of bench dcc"):
        build(run)
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(DCC_LOG.format(low="49.7600"))
    # a garbled line, then a corner folder without its sweep
    (folder / "dcc_sweep.csv").write_text("code,delay_rise_ps,delay_fall_ps,duty_pct\n0,1,2\n")
    with pytest.raises(ds.DatasheetError, match="cannot read"):
        build(run)
    (folder / "dcc_sweep.csv").unlink()
    with pytest.raises(ds.DatasheetError, match="no sweep"):
        build(run)


def test_pins_comment_that_misses_a_pin_fails(tmp_path):
    sp = tmp_path / "egal_analog.sp"
    sp.write_text("* egal_analog\n* Ports (the blocks and ports page):\n*   ref     reference input\n*\n"
                  ".subckt egal_analog ref clk_out vdd vss\n.ends\n")
    with pytest.raises(ds.DatasheetError, match="clk_out"):
        ds.analog_pins(sp)
    sp.write_text("* egal_analog\n* Ports (the blocks and ports page):\n*   ref     reference input\n"
                  "*   clk_out  the clock\n*              to the link\n*   vdd vss  the supply\n*\n"
                  ".subckt egal_analog ref clk_out\n+ vdd vss\n.ends\n")
    sub, pins = ds.analog_pins(sp)
    assert pins[1] == ("clk_out", ["clk_out"], "the clock to the link") and pins[2][1] == ["vdd", "vss"]
    assert sub.splitlines()[1] == "+ vdd vss"


def test_supply_held_needs_each_corner_at_its_vdd():
    corners = [{"name": "typical", "vdd": 0.7}, {"name": "slow", "vdd": 0.665}, {"name": "fast", "vdd": 0.735}]
    assert "| fast | 0.735 | 0.4 / 0.2 (0 C) |" in "\n".join(ds.supply_held_lines(corners))
    with pytest.raises(ds.DatasheetError, match="no vdd of corner fast"):
        ds.supply_held_lines(corners[:2])
    corners[1]["vdd"] = 0.7
    with pytest.raises(ds.DatasheetError, match="corner slow: the configuration's vdd 0.7 V is not the 0.665 V"):
        ds.supply_held_lines(corners)


def test_first_clause():
    assert ds.first_clause("reset: at once, synchronised (by two flops). The rest.") == \
        "reset: at once, synchronised (by two flops)"
    assert ds.first_clause("decision (code up; see below); more") == "decision (code up; see below)"
    assert ds.first_clause("status (see lock_det)") == "status (see lock_det)"


# ---- the bench logs' figures for the record ----------------------------------------------------
def test_bench_log_of_another_run_fails(run):
    # bench model's log at slow printing another bw_track_mhz than values.csv's bw_track at slow
    replace_line(run / "spec" / "model" / "slow" / "command.log", "bw_track_mhz = 2.0000", "bw_track_mhz = 4.0000")
    with pytest.raises(ds.DatasheetError, match="another run"):
        build(run)
    shutil.copy(CASE / "run" / "spec" / "model" / "slow" / "command.log", run / "spec" / "model" / "slow")
    # bench loop's log at fast without the hold_cycles that values.csv gives there
    replace_line(run / "spec" / "loop" / "fast" / "command.log", "hold_cycles = 70\n", "")
    with pytest.raises(ds.DatasheetError, match="hold_cycles"):
        build(run)


def test_bench_log_without_a_figure_or_a_corner_fails(run):
    replace_line(run / "spec" / "model" / "typical" / "command.log", "sigma_ps = 2.1000\n", "")
    with pytest.raises(ds.DatasheetError, match="no line of sigma_ps"):
        build(run)
    shutil.copy(CASE / "run" / "spec" / "model" / "typical" / "command.log", run / "spec" / "model" / "typical")
    replace_line(run / "spec" / "loop" / "slow" / "command.log", "preset_code = 224", "preset_code = many")
    with pytest.raises(ds.DatasheetError, match="not a number"):
        build(run)
    # values.csv holds bench loop's rows at slow, but the run has no folder of it
    shutil.rmtree(run / "spec" / "loop" / "slow")
    with pytest.raises(ds.DatasheetError, match="no folder of the places"):
        build(run)


def test_jitter_budget_that_does_not_add_up_fails(run):
    # 2.0, 3.0, 0.0 and 1.0 ps add in power to 3.74, not the 3.0 printed: a source taken twice or dropped
    replace_line(run / "spec" / "model" / "slow" / "command.log", "jitter_dac_ps = 2.0000", "jitter_dac_ps = 3.0000")
    with pytest.raises(ds.DatasheetError, match="add up"):
        build(run)


def test_figure_that_a_bench_may_leave_out_says_so(run):
    replace_line(run / "spec" / "loop" / "fast" / "command.log", "model_settle_cycles = 15\n", "")
    text, *_ = build(run)
    assert "| settling, reference cycles: transistors / model | 16 / 16 | 18 / 18 | 15 / not printed |" in text


FLOW_LOG = """flow: made up for tests/test_datasheet.py in the form of bench flow's log
clock_period_ns = 3.2
route_violations = 0
area_um2 = 846.12
cells_count = 7731
power_typical_uw = 4880.5
band_dac_latest_slow_ps = 289.8
band_dac_skew_slow_ps = 64.8
band_dac_earliest_slow_ps = 225
band_dac_latest_fast_ps = 140.3
band_dac_skew_fast_ps = 27.1
band_dac_earliest_fast_ps = 113.2
cpu_s = 3574.2
"""


def test_flow_figures_for_the_record(run):
    folder = run / "spec" / "flow" / "typical"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(FLOW_LOG)
    text, *_ = build(run)
    assert "| figure | once (no corner: typical) |" not in text          # the case has no row of bench flow
    assert "| cells of the routed logic (the flow's final report) | 7731 |" in text
    assert "| power at typical, mW: vectorless, OpenSTA's default activity | 4.88 |" in text
    assert ("| band and dac at their ports after clk_ref, slow: earliest / latest / skew, ps | 225.0 / 289.8 / 64.8 |"
            in text)
    replace_line(folder / "command.log", "area_um2 = 846.12\n", "")
    with pytest.raises(ds.DatasheetError, match="area_um2"):
        build(run)


# ---- the work by bench ----------------------------------------------------------------------------
def gate_file(run_dir, path, monkeypatch, **change):
    """The CI gate's file of a made-up ledger of the case's run (egal.work.gate and gate_record): at 1e-6
    reference CPU-s a device-iteration, bench loop 3.0 reference CPU-minutes at typical and 1.5 at slow,
    bench model 0.5 at slow with doubled wire loads, bench dco 1.0 under fault f1 at fast, 105 C, and 0.5
    outside a sign-off folder: 6.5 counted; 330 CPU-s of other CPU at a speed ratio of 1.1 (references of
    22 CPU-s against the committed 20): 5.0 reference CPU-minutes more, 11.5 in all."""
    from egal import work
    monkeypatch.setattr(work, "REF_CPU_S", 20.0)
    monkeypatch.setattr(work, "RATE", 1e-6)

    def line(deck, device_iter, cpu):
        return {"v": 1, "deck": deck, "kind": "batch", "status": "ok", "cpu_s": cpu,
                "counts": {"iterations": 1, "accepted": 1, "rejected": 0, "freq_points": 0, "device_iter": device_iter}}

    base = "/tmp/ci9/egal/build/signoff/egal"
    ledger = [line(f"{base}/spec/loop/typical/closed.sp", 180 * 10**6, 100.0),
              line(f"{base}/spec/loop/slow/closed.sp", 90 * 10**6, 50.0),
              line(f"{base}/spec/model/slow_wire_scale_2/isf.counted.sp", 30 * 10**6, 20.0),
              line(f"{base}/faults/f1/run/spec/dco/fast_temp_105/tuning.sp", 60 * 10**6, 30.0),
              line("/tmp/elsewhere/deck.sp", 30 * 10**6, 10.0)]
    refs = [{"v": 1, "cpu_s": 22.0, "time": 1798302720.0, "tag": "before"},
            {"v": 1, "cpu_s": 22.0, "time": 1798306320.0, "tag": "after"}]
    g = work.gate(ledger, refs, 210.0 + 44.0 + 330.0)
    rec = work.gate_record(g, commit="0123456789abcdef0123456789abcdef01234567", tree_clean=True,
                           run_report_sha256=hashlib.sha256((run_dir / "report.json").read_bytes()).hexdigest())
    rec.update(change)
    path.write_text(json.dumps(rec))
    return path


def test_work_by_bench_known_answer(run, tmp_path, monkeypatch):
    gate = gate_file(run, tmp_path / "gate.json", monkeypatch)
    text, _, work_md = build(run, commit=None, note=None, work=gate)
    # the run named by the gate's commit and the time of its first reference run
    assert ("From the sign-off run of commit 0123456 (the checkout's, as the CI gate recorded it "
            "(build/ci-work/gate.json), its tracked files unchanged); the CI run (.ci/run) of 0123456, started "
            "2026-12-26 16:32 UTC.") in text
    assert "| loop | 2 | 4.50 | 69.2 % | typical 3.00; slow 1.50 |" in text
    assert "| model | 1 | 0.50 | 7.7 % | slow, wire loads 2x 0.50 |" in text
    assert "| dco, under fault f1 | 1 | 1.00 | 15.4 % | fast, 105 C 1.00 |" in text
    assert "| decks outside a sign-off run's folder | 1 | 0.50 | 7.7 % | (no corner folder) 0.50 |" in text
    assert "| all counted ngspice work | 5 | 6.50 | 100.0 % |  |" in text
    assert "Work: 6.5 counted + 5.0 other = 11.5 reference CPU-minutes, against the gate's budget of 150: within it." in text
    assert "speed ratio of 1.100" in text
    # the README's short table: the sign-off's benches, the faults together, the rest, the whole
    assert work_md[0].startswith("From the work gate of the CI run (.ci/run) of 0123456, started 2026-12-26")
    assert "| loop | 4.5 |" in work_md and "| model | 0.5 |" in work_md
    assert "| the planted faults' ngspice runs (1: f1 on dco) | 1.0 |" in work_md
    assert "| other CPU, not by bench (flow, logic, Python, pytest, signoff), scaled | 5.0 |" in work_md
    assert "| **work** (the gate: at most 150) | **11.5** |" in work_md
    # the same through the command line, into the README between its markers
    readme = tmp_path / "README.md"
    shutil.copy(CASE / "readme.md", readme)
    assert ds.main(["--run", str(run), "--config", CONFIG, "--pending", str(CASE / "pending"), "--work", str(gate),
                    "--readme", str(readme), "--out", str(tmp_path / "ds.md")]) == 0
    new = readme.read_text()
    assert "| **work** (the gate: at most 150) | **11.5** |" in new and "an old work line" not in new
    assert "--work gate.json" in (tmp_path / "ds.md").read_text() and str(tmp_path) not in new


@pytest.mark.parametrize("change, match", [
    (dict(run_report_sha256="0" * 64), "another run"),
    (dict(run_report_sha256=None), "names no sign-off run"),
    (dict(counted_min=9.0), "add up"),
    (dict(passed=False), "passed"),
    (dict(work_min="much"), "not a number"),
    (dict(v=2), "version"),
    (dict(benches=[]), "no work by bench"),
    (dict(commit="not a commit"), "commit"),
])
def test_work_file_garbled_or_of_another_run_fails(run, tmp_path, monkeypatch, change, match):
    gate = gate_file(run, tmp_path / "gate.json", monkeypatch, **change)
    with pytest.raises(ds.DatasheetError, match=match):
        build(run, work=gate)


def test_work_file_missing_unreadable_or_of_another_commit_fails(run, tmp_path, monkeypatch):
    with pytest.raises(ds.DatasheetError, match="no work file"):
        build(run, work=tmp_path / "absent.json")
    (tmp_path / "bad.json").write_text('{"v": 1, "work_min": ')
    with pytest.raises(ds.DatasheetError, match="cannot read"):
        build(run, work=tmp_path / "bad.json")
    gate = gate_file(run, tmp_path / "gate.json", monkeypatch)
    with pytest.raises(ds.DatasheetError, match="not the CI gate's commit"):
        build(run, commit="fedcba9", work=gate)
    # a bench whose corners do not add up to its work
    data = json.loads(gate.read_text())
    data["benches"][0]["points"]["typical"] += 1.0
    gate.write_text(json.dumps(data))
    with pytest.raises(ds.DatasheetError, match="points do not add up"):
        build(run, work=gate)


def test_readme_without_the_work_markers_fails(run, tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text((CASE / "readme.md").read_text().replace(ds.WORK_END + "\n", ""))
    out = tmp_path / "ds.md"
    assert ds.main(["--run", str(run), "--config", CONFIG, "--pending", str(CASE / "pending"), "--commit", "abc1234",
                    "--run-note", "x", "--readme", str(readme), "--out", str(out)]) == 1
    assert not out.exists() and "an old work line" in readme.read_text()


def test_shown_paths_name_no_temporary_folder():
    assert ds.shown_path("/tmp/ci32/egal/build/signoff/egal") == "build/signoff/egal"
    assert ds.shown_path("/tmp/ci32/egal/build/ci-work/gate.json") == "build/ci-work/gate.json"
    assert ds.shown_path(ds.ROOT / "build" / "signoff" / "egal") == "build/signoff/egal"
    assert ds.shown_path("/tmp/pytest-1/run") == "run"
    assert ds.shown_path("signoff/egal.toml") == "signoff/egal.toml"
    assert ds.shown_command(["--run", "/tmp/x/build/signoff/egal", "--commit", "abc", "--work=/tmp/x/build/g.json"]) \
        == "python3 -m egal.datasheet --run build/signoff/egal --commit abc --work=build/g.json"


def test_source_tag_with_words_after_a_comma():
    """A row's source tag may carry words after a comma ((schematic, stated mismatch)); two sources still fail, and
    a row with no tag fails."""
    from egal.datasheet import Row, source_of, DatasheetError
    r = Row(name="r1", about="steps that go backwards (schematic, stated mismatch)")
    assert source_of(r, {"schematic"}) == "schematic"
    assert source_of(Row(name="r2", about="a bandwidth (model)"), {"schematic"}) == "model"
    with pytest.raises(DatasheetError):
        source_of(Row(name="r3", about="x (schematic, a) and (logic)"), {"schematic"})
    with pytest.raises(DatasheetError):
        source_of(Row(name="r4", about="x (stated mismatch)"), {"schematic"})

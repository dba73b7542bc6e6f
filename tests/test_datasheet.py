"""Tests of egal.datasheet: margins, the worst place, the strict reading of a run's table.md and values.csv and
of its bench logs, the README's markers, and a whole datasheet from the made-up run of tests/cases/datasheet/
(config.toml and limits.toml: a small configuration; run/: table.md, values.csv, report.json and the command
logs of benches loop and model; pending; readme.md). The case's figures are made up: dco_f_low misses its
upper limit at fast, 105 C (4.2 GHz against at most 4.0), lock_hold its lower one at slow (60 cycles against
at least 64); every other row is met, and duty_low is not measured."""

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
    text, summary = build(run)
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
    with pytest.raises(ds.DatasheetError, match="--commit"):
        build(run, note=None)
    # a run that records its commit takes it, and a --commit that differs fails
    (run / "report.json").write_text('{"name": "egal", "verdict": "OPEN", "commit": "def5678"}')
    text, _ = build(run, commit=None, note="a run")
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
    assert "Generated by `python3 -m egal.datasheet --run " in text
    assert f"From the sign-off run in `{run}`: commit abc1234 (given with --commit" in text
    assert "a test run of the case" in text and "Its values (spec/values.csv) were written 20" in text
    assert "SIGNOFF OPEN" in text
    # the sections, in order
    heads = [ln for ln in text.splitlines() if ln.startswith("## ")]
    assert heads == ["## What EGAL is", "## Block diagram", "## Pins", "## Registers", "## Operating conditions",
                     "## Start-up sequence", "## Every row at every corner", "## Doubled wire loads",
                     "## Power by block", "## Supply sensitivity", "## Duty against trim code", "## Plots",
                     "## Unmet or not built"]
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
    assert "| slow | 0.665 | 10 | 4.97 | 4.985 | 0.75 |" in text
    assert "Bench dcc was not in this run" in text and "docs/plots/duty_trim.png" in text
    assert "![lock](plots/lock.png)" in text
    for key in ("egal:spec:duty_low", "egal:spec:lock_hold", "egal:faults:some_fault", "a_part_not_built"):
        assert f"| {key} | " in text
    # the README: the table between the markers, the rest kept
    new = readme.read_text()
    assert "an old table line" not in new and "Before the table." in new and "After the table." in new
    assert "| peaking | jitter peaking | at most 1 dB | 0.5 dB | fast | +0.5 dB | model | met |" in new
    # a row whose bench takes no corner ran once
    assert "| once (no corner: typical) | 0.0 cases | at most 0 cases | +0.0 cases |  | logic | met |" in text
    assert "| once (no corner: typical) | +0.0 cases | logic | met |" in new


def test_duty_against_trim_from_a_run_with_bench_dcc(run):
    folder = run / "spec" / "dcc" / "typical"
    folder.mkdir(parents=True)
    rows = [f"{k},{100 + k:.4f},{100 - k:.4f},{56 - 0.2 * k:.4f}" for k in range(64)]
    (folder / "dcc_sweep.csv").write_text("# bench dcc, corner typical: made up for tests/test_datasheet.py\n"
                                          "code,delay_rise_ps,delay_fall_ps,duty_pct\n" + "\n".join(rows) + "\n")
    text, _ = build(run)
    assert "Bench dcc was not in this run" not in text
    assert "| code | duty % at typical |" in text
    assert "| 0 | 56.00 |" in text and "| 32 | 49.60 |" in text and "| 63 | 43.40 |" in text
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


def test_first_clause():
    assert ds.first_clause("reset: at once, synchronised (by two flops). The rest.") == \
        "reset: at once, synchronised (by two flops)"
    assert ds.first_clause("decision (code up; see below); more") == "decision (code up; see below)"
    assert ds.first_clause("status (see lock_det)") == "status (see lock_det)"

"""Tests of egal.work: ngspice's counts read from a log, the counted copy of a deck, the ledger, the
reference run's checks and the gate's arithmetic (docs/notes/ci-cpu-work-gate.md)."""

import hashlib
import json
import multiprocessing
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from egal import spice, work  # noqa: E402

CASES = Path(__file__).parent / "cases"


def count_block(kind, eq=4, it=100, tran_it=90, pts=40, acc=30, rej=10, nz=6, fets=8):
    """The lines that a counted copy prints at a count mark, as ngspice 45 prints them (blank lines
    between)."""
    return (f"@@egal-work-count {kind}\nCircuit Equations = {eq}\n\nCircuit original non-zeroes = {nz}\n\n"
            f"Total iterations = {it}\n\nTransient iterations = {tran_it}\n\nTransient timepoints = {pts}\n\n"
            f"Accepted timepoints = {acc}\n\nRejected timepoints = {rej}\n\nCircuit Inventory\n\n"
            f"Capacitor: 15\nVsource: 1\nbsimcmg_va: {fets}\n\n")


# what a staged run printed at its end before the count: `rusage all` alone
RUSAGE_ALL = """Total iterations = 4829
Transient iterations = 4826
Circuit Equations = 4
Circuit original non-zeroes = 6
Transient timepoints = 2414
Accepted timepoints = 2414
Rejected timepoints = 0
"""


# ---------------------------------------------------------------- parse_counts

def test_counts_of_segments_add_and_weigh_by_their_circuit():
    log = ("No. of Data Rows : 31\n" + count_block("break", eq=10, it=100, tran_it=90, acc=30, fets=6)
           + "@@egal-work-freq\nDoing analysis\nNo. of Data Rows : 26\nNo. of Data Rows : 1\n"
           + count_block("end", eq=20, it=7, tran_it=0, pts=0, acc=0, rej=0, fets=12))
    c = work.parse_counts(log)
    assert len(c.segments) == 2
    assert c.total("iterations") == 107
    assert c.total("accepted") == 30
    # each segment's iterations (and frequency points) times its own transistors: the noise's 26
    # points lie in the second segment
    assert c.device_iter == 100 * 6 + (7 + 26) * 12
    assert c.iter_eq == 100 * 10 + 7 * 20
    assert c.freq_eq == 26 * 20
    d = c.as_dict()
    assert d["equations"] == 20 and d["transistors"] == 12 and d["segments"] == 2 and d["freq_points"] == 26
    assert d["devices"] == {"Capacitor": 15, "Vsource": 1, "bsimcmg_va": 12}


def test_counts_double_with_the_work():
    one = work.parse_counts(count_block("end", it=1000, fets=50)).as_dict()
    two = work.parse_counts(count_block("break", it=1000, fets=50) + count_block("end", it=1000, fets=50)).as_dict()
    assert two["device_iter"] == 2 * one["device_iter"] == 2 * 1000 * 50
    assert work.units(two, 1e-6) == pytest.approx(2 * work.units(one, 1e-6))
    big = work.parse_counts(count_block("end", it=1000, fets=100)).as_dict()
    assert big["device_iter"] == 2 * one["device_iter"]
    assert work.parse_counts(count_block("end", it=1000, fets=0)).as_dict()["device_iter"] == 0


def test_a_staged_log_after_its_rusage_takes_the_count():
    log = RUSAGE_ALL.replace("4829", "17") + "No. of Data Rows : 3\n" + count_block("end", it=4829, fets=30)
    d = work.parse_counts(log).as_dict()
    assert (d["iterations"], d["transistors"], d["device_iter"]) == (4829, 30, 4829 * 30)


def test_an_aborted_transient_counts_its_iterations_once():
    # ngspice 45 after "timestep too small" (bench dco's tuning sweep at slow, 0 C): the transient count holds
    # the transient's 1770 iterations twice; the work is the total's 1776
    stop = ("doAnalyses: TRAN:  Timestep too small; time = 9.0271e-10, timestep = 1.24987e-23: trouble with node "
            "\"xidac.sr\"\ntran simulation(s) aborted\n")
    log = count_block("break", it=552, tran_it=546) + stop + count_block("end", it=1776, tran_it=3540, fets=116)
    d = work.parse_counts(log).as_dict()
    assert (d["iterations"], d["tran_iterations"], d["device_iter"]) == (552 + 1776, 546 + 3540, 552 * 8 + 1776 * 116)
    # the same counts where the log shows no aborted transient, or the stop lies in another segment: garbled
    with pytest.raises(ValueError, match="no aborted transient"):
        work.parse_counts(count_block("break", it=552, tran_it=546) + count_block("end", it=1776, tran_it=3540))
    with pytest.raises(ValueError, match="no aborted transient"):
        work.parse_counts(stop + count_block("break", it=552, tran_it=546) + count_block("end", it=1776, tran_it=3540))
    # aborted, but more than twice the total
    with pytest.raises(ValueError, match="twice"):
        work.parse_counts(stop + count_block("end", it=1776, tran_it=3553))


@pytest.mark.parametrize("log", [
    "",
    "No. of Data Rows : 2414\nNote: Simulation executed from .control section\n",
    count_block("break"),                                              # the end count is missing
    count_block("end").replace("Accepted timepoints = 30\n", ""),      # a count without a key
    count_block("end").replace("Total iterations = 100", "Total iterations = 1o0"),
    count_block("end").replace("Total iterations = 100", "Total iterations = -100"),
    count_block("end", it=10, tran_it=20),                             # transient iterations above all
    count_block("end", eq=0),
    count_block("end").replace("count end", "count middle"),
    count_block("end").replace("Circuit Inventory", "Circuit"),                 # no inventory
    count_block("end").replace("bsimcmg_va: 8", "bsimcmg_va: many"),
    count_block("end").replace("Capacitor: 15\nVsource: 1\nbsimcmg_va: 8\n", ""),  # an empty inventory
    RUSAGE_ALL,                                                        # rusage without the count's mark
])
def test_missing_or_garbled_counts_fail(log):
    with pytest.raises(ValueError):
        work.parse_counts(log)
    with pytest.raises(ValueError):
        work.parse_counts(None)


# ---------------------------------------------------------------- counted_deck

DECK = """* a deck
R1 a 0 1k
.control
tran 1p 1n
alterparam x = 1
  reset
noise v(a) v1 dec 5 1 10
quit
.endc
.end
"""


def test_counted_deck_is_the_deck_without_a_ledger(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text(DECK)
    assert work.counted_deck(deck) == deck
    assert not (tmp_path / "d.counted.sp").exists()


def test_counted_deck_counts_before_each_reset_and_at_the_end(tmp_path, monkeypatch):
    monkeypatch.setenv(work.LEDGER_ENV, str(tmp_path / "ledger.jsonl"))
    deck = tmp_path / "d.sp"
    deck.write_text(DECK)
    copy = work.counted_deck(deck)
    assert copy == tmp_path / "d.counted.sp"
    lines = copy.read_text().splitlines()
    assert [ln for ln in lines if not ln.startswith(("echo @@", "rusage", "inventory"))] == DECK.splitlines()
    count = list(work.COUNT_COMMANDS)
    i = lines.index("  reset")
    assert lines[i - 3:i] == ["echo @@egal-work-count break"] + count
    i = lines.index("noise v(a) v1 dec 5 1 10")
    assert lines[i - 1] == "echo @@egal-work-freq"
    i = lines.index("quit")
    assert lines[i - 3:i] == ["echo @@egal-work-count end"] + count
    i = lines.index(".endc")
    assert lines[i - 3:i] == ["echo @@egal-work-count end"] + count


def test_decks_that_cannot_be_counted_fail(tmp_path, monkeypatch):
    monkeypatch.setenv(work.LEDGER_ENV, str(tmp_path / "ledger.jsonl"))
    deck = tmp_path / "d.sp"
    for text in ("* t\nR1 a 0 1k\n.tran 1p 1n\n.end\n",                      # no .control section
                 "* t\nR1 a 0 1k\n.noise v(a) v1 dec 5 1 10\n.control\nrun\n.endc\n.end\n",
                 "* t\nR1 a 0 1k\n.control\ntran 1p 1n\n.end\n"):             # no .endc
        deck.write_text(text)
        with pytest.raises(ValueError):
            work.counted_deck(deck)


def test_ledger_must_be_absolute(monkeypatch):
    monkeypatch.setenv(work.LEDGER_ENV, "build/ledger.jsonl")
    with pytest.raises(ValueError):
        work.ledger_path()
    monkeypatch.setenv(work.LEDGER_ENV, "")
    assert work.ledger_path() is None


# ---------------------------------------------------------------- real runs into the ledger

RC_RESET = """* rc, a reset between two transients, then a noise
.param rv=1k
V1 in 0 PWL(0 0 10p 0 11p 0.7) ac 1
R1 in out {rv}
C1 out 0 100f
.options method=trap
.control
tran 0.5p 1.2n
alterparam rv=2k
reset
tran 0.5p 1.2n
noise v(out) v1 dec 5 1e5 1e10 1
.endc
.end
"""


def _ngspice():
    if shutil.which("ngspice") is None:                # a check that can't run fails
        pytest.fail("ngspice is not on PATH: this test cannot run")


def test_batch_run_writes_its_counts_across_a_reset(tmp_path, monkeypatch):
    """The RC deck's transient takes 2414 points at its 0.5 ps step and 4829 iterations with its
    operating point (tests/cases/rc_ok.sp); the reset starts ngspice's count from zero, and the copy
    counts both transients; the noise adds 26 points (5 a decade over 5 decades) and its operating point."""
    _ngspice()
    ledger = tmp_path / "ledger.jsonl"
    monkeypatch.setenv(work.LEDGER_ENV, str(ledger))
    (tmp_path / "rc.sp").write_text(RC_RESET)
    spice.write_spiceinit(tmp_path)
    spice.run("rc.sp", tmp_path, "rc.log")
    recs = work.read_ledger(ledger)
    assert len(recs) == 1
    r = recs[0]
    assert r["status"] == "ok" and r["kind"] == "batch" and r["deck"] == str(tmp_path / "rc.sp")
    c = r["counts"]
    assert c["segments"] == 2
    assert c["accepted"] == 2 * 2414
    assert c["tran_iterations"] == 2 * 4826
    assert 2 * 4829 <= c["iterations"] <= 2 * 4829 + 10
    assert c["freq_points"] == 26 and c["equations"] == 4
    assert c["transistors"] == 0 and c["device_iter"] == 0          # no transistor: no counted work
    assert c["devices"] == {"Capacitor": 1, "Resistor": 1, "Vsource": 1}
    assert 0 <= r["cpu_s"] < 5


def test_run_without_counts_fails_and_is_written(tmp_path, monkeypatch, rates):
    """A fake ngspice that prints a clean log but no counts: the run raises and its line says so."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    fake = bindir / "ngspice"
    fake.write_text("#!/bin/sh\necho 'No. of Data Rows : 3'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}:/usr/bin:/bin")
    ledger = tmp_path / "ledger.jsonl"
    monkeypatch.setenv(work.LEDGER_ENV, str(ledger))
    (tmp_path / "rc.sp").write_text(RC_RESET)
    with pytest.raises(RuntimeError, match="no work count"):
        spice.run("rc.sp", tmp_path, "rc.log")
    (r,) = work.read_ledger(ledger)
    assert r["status"] == "nocounts" and r["counts"] is None
    with pytest.raises(ValueError, match="printed no counts"):
        work.gate([r], [_ref(20.0), _ref(20.0)], 100.0)


def _append_many(path, n):
    for k in range(n):
        work.append_line(path, {"v": 1, "k": k, "pad": "x" * 3000})


def test_appends_from_several_processes_keep_whole_lines(tmp_path):
    path = tmp_path / "ledger.jsonl"
    procs = [multiprocessing.Process(target=_append_many, args=(path, 200)) for _ in range(4)]
    for p in procs:
        p.start()
    for p in procs:
        p.join()
    lines = path.read_text().splitlines()
    assert len(lines) == 800
    assert all(json.loads(ln)["pad"] == "x" * 3000 for ln in lines)


# ---------------------------------------------------------------- ledger and reference files

def _line(cpu, device_iter, status="ok", deck="/r/dco.sp"):
    counts = {"equations": 10, "nonzeros": 6, "iterations": device_iter // 10, "tran_iterations": 0,
              "tran_points": 0, "accepted": 0, "rejected": 0, "freq_points": 0, "segments": 1,
              "transistors": 10, "device_iter": device_iter, "iter_eq": device_iter, "freq_eq": 0}
    return {"v": 1, "deck": deck, "kind": "batch", "status": status, "cpu_s": cpu,
            "counts": None if status == "nocounts" else counts}


def _ref(cpu):
    counts = {"equations": 0, "nonzeros": 0, "iterations": 0, "tran_iterations": 0, "tran_points": 0,
              "accepted": 0, "rejected": 0, "freq_points": 0, "segments": 1, "transistors": 0,
              "device_iter": 0, "iter_eq": 0, "freq_eq": 0}
    counts.update(work.REF_COUNTS)
    return {"v": 1, "cpu_s": cpu, "counts": counts}


def _write(path, recs):
    path.write_text("".join(json.dumps(r) + "\n" for r in recs))
    return path


def test_ledger_file_missing_empty_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError):
        work.read_ledger(tmp_path / "absent.jsonl")
    with pytest.raises(ValueError):
        work.read_ledger(_write(tmp_path / "empty.jsonl", []))
    good = json.dumps(_line(1.0, 100))
    for bad in (good[:-5], json.dumps({**_line(1.0, 100), "cpu_s": "fast"}),
                json.dumps({**_line(1.0, 100), "status": "maybe"}), json.dumps({**_line(1.0, 100), "v": 2}),
                json.dumps({**_line(1.0, 100), "counts": {"iter_eq": 5}}), ""):
        (tmp_path / "bad.jsonl").write_text(good + "\n" + bad + "\n")
        with pytest.raises(ValueError):
            work.read_ledger(tmp_path / "bad.jsonl")
    assert len(work.read_ledger(_write(tmp_path / "ok.jsonl", [_line(1.0, 100)] * 2))) == 2


def test_reference_file_needs_the_committed_counts(tmp_path):
    assert len(work.read_references(_write(tmp_path / "r.jsonl", [_ref(20.0), _ref(21.0)]))) == 2
    other = _ref(20.0)
    other["counts"]["iterations"] += 1
    with pytest.raises(ValueError, match="committed"):
        work.read_references(_write(tmp_path / "r.jsonl", [_ref(20.0), other]))
    with pytest.raises(ValueError):
        work.read_references(_write(tmp_path / "r.jsonl", [_ref(0.0)]))
    with pytest.raises(ValueError):
        work.read_references(tmp_path / "absent.jsonl")


def test_reference_run_checks_its_counts(tmp_path, monkeypatch):
    """The reference run on a stand-in deck (the RC deck with its count), with the committed counts
    set to its own and then to others."""
    _ngspice()
    deck = tmp_path / "ref.sp"
    deck.write_text((CASES / "rc_ok.sp").read_text().replace(
        "meas tran t63", "meas tran tp").replace(".endc", "\n".join([f"echo {work.COUNT_MARK} end",
                                                                    *work.COUNT_COMMANDS, ".endc"])))
    monkeypatch.setattr(work, "REF_DECK", deck)
    monkeypatch.setattr(work, "REF_COUNTS", {"equations": 4, "accepted": 2414})
    out = tmp_path / "refs.jsonl"
    rec = work.reference(out, tmp_path / "run", "t")
    assert rec["counts"]["accepted"] == 2414 and rec["tag"] == "t"
    assert len(work.read_references(out)) == 1
    monkeypatch.setattr(work, "REF_COUNTS", {"equations": 4, "accepted": 2415})
    with pytest.raises(RuntimeError, match="committed"):
        work.reference(out, tmp_path / "run")
    assert len(out.read_text().splitlines()) == 1


# ---------------------------------------------------------------- the gate

@pytest.fixture
def rates(monkeypatch):
    monkeypatch.setattr(work, "REF_CPU_S", 20.0)
    monkeypatch.setattr(work, "RATE", 1e-6)


def test_gate_known_answer(rates):
    """Two counted runs (1.1e8 and 5.1e7 device-iterations: 110 + 51 = 161 reference CPU-s at 1 us),
    a failed run without counts (30 CPU-s), references at 40 CPU-s
    (median) against the committed 20 (ratio 2). All children: 1000 CPU-s, of which 300 + 100 in counted
    runs and 120 in the references: 480 s of other CPU (the failed run's 30 among them), 240 reference
    CPU-s."""
    ledger = [_line(300.0, 11 * 10**7), _line(100.0, 51 * 10**6, status="failed"),
              _line(30.0, 0, status="nocounts") | {"status": "failed"}]
    g = work.gate(ledger, [_ref(39.0), _ref(40.0), _ref(41.0)], 1000.0)
    assert g.ratio == pytest.approx(2.0)
    assert g.counted_ref_s == pytest.approx(161.0)
    assert g.uncounted_cpu_s == pytest.approx(30.0)
    assert g.other_cpu_s == pytest.approx(1000 - 400 - 120)
    assert g.other_ref_s == pytest.approx(480 / 2)
    assert g.work_ref_s == pytest.approx(161 + 240)
    assert g.passed and g.failed_runs == 2
    text = "\n".join(work.report(g))
    assert "speed ratio 2.000" in text and "401.0 reference CPU-s" in text


def test_gate_counts_work_not_speed(rates):
    """The same work on a machine twice as slow: every CPU figure doubles, the work does not."""
    ledger = [_line(300.0, 10**8)]
    fast = work.gate(ledger, [_ref(20.0), _ref(20.0)], 1000.0)
    slow = work.gate([_line(600.0, 10**8)], [_ref(40.0), _ref(40.0)], 2000.0)
    assert slow.work_ref_s == pytest.approx(fast.work_ref_s)
    more = work.gate([_line(300.0, 2 * 10**8)], [_ref(20.0), _ref(20.0)], 1000.0)
    assert more.counted_ref_s == pytest.approx(2 * fast.counted_ref_s)


def test_gate_fails_over_the_budget(rates):
    g = work.gate([_line(100.0, 10**8)], [_ref(20.0), _ref(20.0)], 9100.0)
    assert g.work_min == pytest.approx((100 + 9000 - 40) / 60)
    assert not g.passed
    assert work.gate([_line(100.0, 10**8)], [_ref(20.0), _ref(20.0)], 9100.0, budget_min=160).passed


def test_gate_that_cannot_count_fails(rates, monkeypatch):
    refs = [_ref(20.0), _ref(20.0)]
    with pytest.raises(ValueError, match="no ngspice run"):
        work.gate([], refs, 1000.0)
    with pytest.raises(ValueError, match="at least two"):
        work.gate([_line(1.0, 100)], refs[:1], 1000.0)
    with pytest.raises(ValueError, match="exceed"):
        work.gate([_line(990.0, 100)], refs, 1000.0)
    for total in (0.0, float("nan"), -5.0):
        with pytest.raises(ValueError):
            work.gate([_line(1.0, 100)], refs, total)
    monkeypatch.setattr(work, "REF_CPU_S", 0.0)
    with pytest.raises(ValueError, match="committed"):
        work.gate([_line(1.0, 100)], refs, 1000.0)


def test_cli_gate_prints_and_fails(tmp_path, rates, capsys):
    from egal import work_cli
    ledger = _write(tmp_path / "l.jsonl", [_line(300.0, 10**8)])
    refs = _write(tmp_path / "r.jsonl", [_ref(20.0), _ref(22.0)])
    assert work_cli.main(["gate", "--ledger", str(ledger), "--reference", str(refs), "--total-cpu-s", "1000"]) == 0
    out = capsys.readouterr().out
    assert "work:" in out and "raw CPU of all children: 16.7 CPU-minutes" in out
    assert work_cli.main(["gate", "--ledger", str(ledger), "--reference", str(refs), "--total-cpu-s", "1000",
                          "--budget-min", "5"]) == 1
    assert "over the budget" in capsys.readouterr().err
    assert work_cli.main(["gate", "--ledger", str(tmp_path / "none"), "--reference", str(refs),
                          "--total-cpu-s", "1000"]) == 1
    assert "cannot be counted" in capsys.readouterr().err


# ---------------------------------------------------------------- the work by bench

SO = "/tmp/ci9/egal/build/signoff/egal"


def test_bench_of_names_the_sign_off_folder():
    assert work.bench_of(f"{SO}/spec/dco/slow_temp_0/tuning.counted.sp") == ("egal", None, "dco", "slow_temp_0")
    assert work.bench_of(f"{SO}/spec/model/slow_wire_scale_2/noise/ring.sp") == \
        ("egal", None, "model", "slow_wire_scale_2")
    # a planted fault's run writes into the project's own run folder
    assert work.bench_of(f"{SO}/faults/dco_latch_wide/run/spec/dco/fast_temp_105/tuning.sp") == \
        ("egal", "dco_latch_wide", "dco", "fast_temp_105")
    # signoff sim's run of one bench
    assert work.bench_of("/w/build/signoff/egal.sim.bias_start/spec/bias_start/typical/biasstart_op.sp") == \
        ("egal.sim.bias_start", None, "bias_start", "typical")
    for outside in ("/r/dco.sp", f"{SO}/spec/dco.sp", "/w/build/flow/x.sp", "", "spec/dco/slow/x.sp"):
        assert work.bench_of(outside) is None


def _ledger_by_bench():
    """Counted runs of 10, 20, 30, 40 and 50 x 1e6 device-iterations (10 to 50 reference CPU-s at 1 us): bench
    dco at slow, 0 C and at fast, 105 C, bench model at slow with doubled wire loads, bench dco under fault f1
    at slow, 0 C, a deck outside a sign-off folder; and a failed model run without counts (7 CPU-s)."""
    return [_line(1.0, 10 * 10**6, deck=f"{SO}/spec/dco/slow_temp_0/tuning.counted.sp"),
            _line(2.0, 20 * 10**6, deck=f"{SO}/spec/dco/fast_temp_105/tuning.counted.sp"),
            _line(3.0, 30 * 10**6, deck=f"{SO}/spec/model/slow_wire_scale_2/isf.sp"),
            _line(4.0, 40 * 10**6, deck=f"{SO}/faults/f1/run/spec/dco/slow_temp_0/tuning.sp"),
            _line(5.0, 50 * 10**6, deck="/tmp/other/deck.sp"),
            _line(7.0, 0, status="nocounts", deck=f"{SO}/spec/model/slow/noise.sp") | {"status": "failed"}]


def test_gate_by_bench_known_answer_in_either_order(rates):
    refs = [_ref(20.0) | {"time": 1000.0, "tag": "before"}, _ref(20.0) | {"time": 5000.0, "tag": "after"}]
    for ledger in (_ledger_by_bench(), _ledger_by_bench()[::-1]):
        g = work.gate(ledger, refs, 1000.0)
        assert g.counted_ref_s == pytest.approx(150.0)
        b = g.benches
        assert list(b) == [("egal", None, "dco"), ("egal", None, "model"), ("egal", "f1", "dco"), None]
        dco = b[("egal", None, "dco")]
        assert dco["runs"] == 2 and dco["counted_ref_s"] == pytest.approx(30.0) and dco["cpu_s"] == pytest.approx(3.0)
        assert dco["points"] == pytest.approx({"slow_temp_0": 10.0, "fast_temp_105": 20.0})
        model = b[("egal", None, "model")]
        assert model["counted_ref_s"] == pytest.approx(30.0)
        assert (model["uncounted_runs"], model["uncounted_cpu_s"]) == (1, 7.0)
        assert b[("egal", "f1", "dco")]["counted_ref_s"] == pytest.approx(40.0)
        assert b[None]["counted_ref_s"] == pytest.approx(50.0) and b[None]["points"] == pytest.approx({"": 50.0})
        assert sum(x["counted_ref_s"] for x in b.values()) == pytest.approx(g.counted_ref_s)
        text = "\n".join(work.report(g))
        assert "bench dco under fault f1: 1 runs, 0.67 reference CPU-minutes counted" in text
        assert "bench model: 1 runs, 0.50 reference CPU-minutes counted, 1 runs without counts (7.0 CPU-s)" in text
        # the file's record: minutes, the first and last reference run, what the caller gives
        rec = work.gate_record(g, commit="abc1234", tree_clean=False, run_report_sha256="f" * 64)
        assert rec["counted_min"] == pytest.approx(2.5) and rec["work_min"] == pytest.approx(g.work_min)
        assert rec["work_min"] == pytest.approx(rec["counted_min"] + rec["other_min"])
        assert (rec["started"], rec["ended"], rec["commit"], rec["tree_clean"]) == (1000.0, 5000.0, "abc1234", False)
        first = rec["benches"][0]
        assert (first["bench"], first["fault"], first["counted_min"]) == ("dco", None, pytest.approx(0.5))
        assert first["points"] == pytest.approx({"fast_temp_105": 20.0 / 60, "slow_temp_0": 10.0 / 60})
        assert rec["benches"][-1]["bench"] is None and rec["benches"][-1]["run"] is None
        json.dumps(rec)                                      # a JSON document as it stands


def test_cli_gate_writes_its_figures(tmp_path, rates, capsys):
    from egal import work_cli
    ledger = _write(tmp_path / "l.jsonl", _ledger_by_bench())
    refs = _write(tmp_path / "r.jsonl", [_ref(20.0) | {"time": 1000.0, "tag": "before"}, _ref(22.0)])
    run = tmp_path / "run"
    run.mkdir()
    (run / "report.json").write_text('{"name": "egal", "verdict": "OPEN"}\n')
    out = tmp_path / "ci-work" / "gate.json"
    argv = ["gate", "--ledger", str(ledger), "--reference", str(refs), "--total-cpu-s", "1000", "--out", str(out),
            "--run", str(run), "--checkout", str(tmp_path)]
    assert work_cli.main(argv) == 0
    rec = json.loads(out.read_text())
    assert rec["passed"] is True and rec["counted_min"] == pytest.approx(2.5)
    assert rec["run_report_sha256"] == hashlib.sha256((run / "report.json").read_bytes()).hexdigest()
    assert rec["commit"] is None and rec["tree_clean"] is None          # tmp_path is no git checkout
    assert "by bench" in capsys.readouterr().out
    # over the budget: the file is written, the gate fails as before
    assert work_cli.main(argv + ["--budget-min", "1"]) == 1
    assert json.loads(out.read_text())["passed"] is False
    assert "over the budget" in capsys.readouterr().err
    # a garbled ledger: the gate fails as before and leaves no file of an earlier run
    ledger.write_text(ledger.read_text() + "{not json\n")
    assert work_cli.main(argv) == 1
    assert "cannot be counted" in capsys.readouterr().err and not out.exists()


def test_cli_gate_records_the_checkouts_commit(tmp_path, rates):
    from egal import work_cli
    if shutil.which("git") is None:                       # a check that can't run fails
        pytest.fail("git is not on PATH: this test cannot run")
    repo = tmp_path / "repo"
    repo.mkdir()
    env = ["-c", "user.name=t", "-c", "user.email=t@t"]
    subprocess.run(["git", "init", "-q", str(repo)], check=True)
    (repo / "a.txt").write_text("a\n")
    subprocess.run(["git", "-C", str(repo), "add", "a.txt"], check=True)
    subprocess.run(["git", "-C", str(repo), *env, "commit", "-q", "-m", "t"], check=True)
    head = subprocess.run(["git", "-C", str(repo), "rev-parse", "HEAD"], capture_output=True, text=True).stdout.strip()
    assert work_cli.checkout_state(repo) == (head, True)
    (repo / "a.txt").write_text("b\n")
    assert work_cli.checkout_state(repo) == (head, False)
    assert work_cli.checkout_state(tmp_path / "absent") == (None, None)


RC_STAGED = """* rc driven by a pulse train, for the staged run
V1 in 0 pulse(0 0.7 0.5n 20p 20p 1n 2n)
R1 in out 1k
C1 out 0 100f
.options method=trap
.end
"""


def test_staged_run_writes_its_counts(tmp_path, monkeypatch):
    """A staged run halted twice and ended: one line with ngspice's counts of the whole transient; one
    stopped by its caller: a failed line without counts, and the caller's exception passes on."""
    _ngspice()
    ledger = tmp_path / "ledger.jsonl"
    monkeypatch.setenv(work.LEDGER_ENV, str(ledger))
    (tmp_path / "rc.sp").write_text(RC_STAGED)
    spice.write_spiceinit(tmp_path)
    stops = iter([4e-9, None])
    _, data = spice.run_staged("rc.sp", tmp_path, "rc.log", tstep=1e-12, tstop=10e-9, first_stop=2e-9,
                               record="rc.txt", vectors=["v(out)"], next_stop=lambda d: next(stops))
    (r,) = work.read_ledger(ledger)
    assert r["status"] == "ok" and r["kind"] == "staged"
    c = r["counts"]
    # the transient's accepted points are the record's (a halt's repeated point aside)
    assert abs(c["accepted"] - data["time"].size) <= 3 and c["iterations"] >= c["accepted"]

    def garbled(d):
        raise ValueError("the record is garbled")

    with pytest.raises(ValueError, match="garbled"):
        spice.run_staged("rc.sp", tmp_path, "rc.log", tstep=1e-12, tstop=10e-9, first_stop=2e-9,
                         record="rc.txt", vectors=["v(out)"], next_stop=garbled)
    recs = work.read_ledger(ledger)
    assert len(recs) == 2 and recs[1]["status"] == "failed" and recs[1]["counts"] is None


def test_committed_reference_deck_and_figures():
    text = work.REF_DECK.read_text()
    assert "@PDK_ROOT@/asap7/models/ngspice/7nm_TT.pm" in text
    assert f"echo {work.COUNT_MARK} end" in text and all(c in text for c in work.COUNT_COMMANDS)
    assert work.REF_COUNTS["transistors"] == text.count("\nx") * 2          # two transistors a stage
    assert work.RATE == pytest.approx(work.CPU_PER_DEVICE_ITER * work.REF_CPU_S)
    assert work.REF_CPU_S > 0 and work.BUDGET_MIN == 150

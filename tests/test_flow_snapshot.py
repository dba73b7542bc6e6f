"""Bench flow runs the stock flow on a copy of rtl/ and flow/ taken when it starts (flow/flow.py's
snapshot_sources): the copy is byte for byte, the copy's config.mk names the copy's sources alone, and an edit of
the project's sources after the copy can make no stage of a make run on the copy out of date (the flow's
Makefile remakes synthesis and all after it when an RTL file is newer than its result)."""
import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "flow.py")
fb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fb)


def _project(tmp_path):
    """A copy of the project's rtl/ and flow/ in tmp_path/proj, so that the tests may edit it."""
    proj = tmp_path / "proj"
    for name in fb.SOURCES:
        shutil.copytree(ROOT / name, proj / name, ignore=shutil.ignore_patterns("__pycache__"))
    return proj


def _make_vars(config, names):
    """The variables that a make run which includes config sets (GNU make, as the stock flow reads it)."""
    mk = config.parent / "print.mk"
    mk.write_text(f"include {config}\nprint:\n" + "".join(f"\t@echo '{n}=$({n})'\n" for n in names))
    r = subprocess.run(["make", "-s", "-f", str(mk), "print"], capture_output=True, text=True, check=True)
    mk.unlink()
    return dict(ln.split("=", 1) for ln in r.stdout.splitlines())


def test_copy_is_byte_for_byte(tmp_path):
    proj = _project(tmp_path)
    config = fb.snapshot_sources(proj, tmp_path / "src")
    assert config == tmp_path / "src" / "flow" / "config.mk"
    for name in fb.SOURCES:
        want = sorted(f.name for f in (proj / name).iterdir() if f.is_file())
        got = sorted(f.name for f in (tmp_path / "src" / name).iterdir())
        assert got == want and len(got) >= 3
        for f in want:
            assert (tmp_path / "src" / name / f).read_bytes() == (proj / name / f).read_bytes()
    assert fb.sources_changed(proj, tmp_path / "src") == []


def test_copys_config_names_the_copy_alone(tmp_path):
    proj = _project(tmp_path)
    src = tmp_path / "src"
    config = fb.snapshot_sources(proj, src)
    v = _make_vars(config, ("VERILOG_FILES", "SDC_FILE", "FASTROUTE_TCL", "POST_DETAIL_ROUTE_TCL"))
    rtl = v["VERILOG_FILES"].split()
    assert sorted(Path(f).name for f in rtl) == sorted(f.name for f in (proj / "rtl").glob("*.sv"))
    assert all(Path(f).parent == src / "rtl" for f in rtl)
    for name in ("SDC_FILE", "FASTROUTE_TCL", "POST_DETAIL_ROUTE_TCL"):
        assert Path(v[name]).parent == src / "flow" and Path(v[name]).is_file()


def test_edit_after_the_copy_neither_reaches_it_nor_restarts_make(tmp_path):
    proj = _project(tmp_path)
    src = tmp_path / "src"
    config = fb.snapshot_sources(proj, src)
    # a stand-in for synthesis: a result that depends on the RTL files, as the stock flow's does
    mk = tmp_path / "synth.mk"
    out = tmp_path / "synth.out"
    mk.write_text(f"include {config}\n{out}: $(VERILOG_FILES) $(SDC_FILE)\n\ttouch $@\n")
    subprocess.run(["make", "-s", "-f", str(mk)], check=True, capture_output=True)
    t_out = out.stat().st_mtime
    # edit a file of the project's rtl/ and its SDC, newer than the result, and add a file to rtl/
    sv = sorted((proj / "rtl").glob("*.sv"))[0]
    before = (src / "rtl" / sv.name).read_bytes()
    sv.write_text(sv.read_text() + "// edited\n")
    (proj / "flow" / "constraint.sdc").write_text("# edited\n")
    (proj / "rtl" / "zz_new.sv").write_text("module zz_new; endmodule\n")
    for f in (sv, proj / "flow" / "constraint.sdc", proj / "rtl" / "zz_new.sv"):
        os.utime(f, (t_out + 100, t_out + 100))
    assert (src / "rtl" / sv.name).read_bytes() == before
    assert not (src / "rtl" / "zz_new.sv").exists()
    q = subprocess.run(["make", "-q", "-s", "-f", str(mk)], capture_output=True)
    assert q.returncode == 0                           # up to date: nothing to remake
    assert fb.sources_changed(proj, src) == sorted(["flow/constraint.sdc", f"rtl/{sv.name}", "rtl/zz_new.sv"])
    # the same edit of the copy would restart it: the check above can see a restart
    os.utime(src / "rtl" / sv.name, (t_out + 100, t_out + 100))
    assert subprocess.run(["make", "-q", "-s", "-f", str(mk)], capture_output=True).returncode == 1


def test_missing_sources_fail(tmp_path):
    proj = _project(tmp_path)
    with pytest.raises(fb.ReportError):                 # the copy's folder exists already
        (tmp_path / "there").mkdir()
        fb.snapshot_sources(proj, tmp_path / "there")
    for f in (proj / "rtl").glob("*.sv"):
        f.rename(f.with_suffix(".txt"))
    with pytest.raises(fb.ReportError):                 # rtl/ without a .sv file
        fb.snapshot_sources(proj, tmp_path / "a")
    shutil.rmtree(proj / "rtl")
    with pytest.raises(fb.ReportError):                 # no rtl/
        fb.snapshot_sources(proj, tmp_path / "b")
    proj = _project(tmp_path / "again")
    (proj / "flow" / "config.mk").unlink()
    with pytest.raises(fb.ReportError):                 # flow/ without config.mk
        fb.snapshot_sources(proj, tmp_path / "c")


def test_the_flows_make_arguments_name_the_copy(tmp_path):
    proj = _project(tmp_path)
    work = tmp_path / "work"
    work.mkdir()
    args = fb.flow_make_args(proj, work)
    assert args == [f"DESIGN_CONFIG={work / 'src' / 'flow' / 'config.mk'}", f"WORK_HOME={work}"]
    assert (work / "src" / "rtl").is_dir()

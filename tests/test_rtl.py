"""Tests of the EGAL logic (rtl/) and of its ngspice co-simulation wrapper (benches/egal_cosim.sv).

- The self-checking Icarus benches in tests/rtl/ are compiled with `iverilog -g2012` and run
  with `vvp -n`; a test fails on a compile error (or an Icarus "sorry"), a non-zero exit, any
  line starting with FAIL, or a missing PASS line.
- rtl/ is read and synthesised by Yosys with read_slang (the cell count is printed).
- The wrapper reads its plusargs, and runs inside ngspice's d_cosim (Icarus, "ivlng"): a short
  deck (100 reference cycles) is compared cycle by cycle with the same stimulus run in Icarus
  alone.
A tool that is missing makes its test fail, not skip.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
WRAPPER = str(ROOT / "benches" / "egal_cosim.sv")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed: this check cannot run"
    return path


def bench_verdict(compile_rc, compile_err, run_rc, out):
    """Return a list of reasons the bench failed (empty when it passed)."""
    reasons = []
    if compile_rc != 0:
        reasons.append(f"compile exited {compile_rc}")
    for line in compile_err.splitlines():
        if re.search(r"\berror\b|\bsorry\b", line, re.IGNORECASE):
            reasons.append(f"compile: {line.strip()}")
    if run_rc != 0:
        reasons.append(f"vvp exited {run_rc}")
    lines = out.splitlines()
    reasons += [ln for ln in lines if ln.lstrip().startswith("FAIL")]
    if not any(ln.strip().startswith("PASS") for ln in lines):
        reasons.append("no PASS line")
    return reasons


# ---------------------------------------------------------------- the verdict itself


def test_verdict_passes_a_clean_run():
    assert bench_verdict(0, "", 0, "F: x\nPASS (3 edges checked)\n") == []


@pytest.mark.parametrize("args", [
    (0, "", 0, "FAIL: edge 3: code 1, model 2\nPASS\n"),          # a FAIL line wins over PASS
    (0, "", 0, "F: mean = 1\n"),                                  # missing PASS
    (0, "", 0, ""),                                               # empty output
    (1, "x.sv:3: syntax error\n", 0, "PASS\n"),                   # compile error
    (0, "x.sv:9: sorry: constant selects ...\n", 0, "PASS\n"),    # unsupported construct
    (0, "", 1, "PASS\n"),                                         # vvp failed
    (0, "", 0, "PA SS\n"),                                        # garbled
])


def test_verdict_fails_a_bad_run(args):
    assert bench_verdict(*args) != []


# ---------------------------------------------------------------- Icarus benches


def run_bench(tmp_path, bench, sources, plusargs=()):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    out = tmp_path / "tb.vvp"
    c = subprocess.run([iverilog, "-g2012", "-o", str(out), bench, *sources],
                       capture_output=True, text=True, timeout=120)
    if c.returncode != 0:
        return bench_verdict(c.returncode, c.stderr + c.stdout, 0, "")
    r = subprocess.run([vvp, "-n", str(out), *plusargs], capture_output=True, text=True, timeout=300,
                       cwd=tmp_path)
    print(r.stdout)
    return bench_verdict(c.returncode, c.stderr + c.stdout, r.returncode, r.stdout)


def test_tb_pi_filter(tmp_path):
    reasons = run_bench(tmp_path, str(ROOT / "tests/rtl/tb_pi_filter.sv"),
                        [str(ROOT / "rtl/pi_filter.sv")])
    assert reasons == [], "\n".join(reasons)


def test_tb_egal_ctrl_reset(tmp_path):
    reasons = run_bench(tmp_path, str(ROOT / "tests/rtl/tb_egal_ctrl_reset.sv"), RTL)
    assert reasons == [], "\n".join(reasons)


def test_tb_capture(tmp_path):
    """early that changes after the falling edge must not reach the update at the next rising edge."""
    reasons = run_bench(tmp_path, str(ROOT / "tests/rtl/tb_capture.sv"), RTL)
    assert reasons == [], "\n".join(reasons)


# ---------------------------------------------------------------- Yosys


def test_yosys_reads_and_synthesises(tmp_path):
    yosys = tool("yosys")
    files = " ".join(RTL)
    r = subprocess.run([yosys, "-p", f"read_slang {files} --top egal_ctrl; synth -top egal_ctrl; stat"],
                       capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    assert not re.search(r"^ERROR", r.stdout, re.MULTILINE), r.stdout[-3000:]
    latches = re.findall(r"Latch inferred.*|\$_DLATCH\w*", r.stdout)
    assert not latches, f"latches inferred: {latches[:5]}"
    cells = re.findall(r"^\s+(\d+)\s+cells\s*$", r.stdout, re.MULTILINE)
    assert cells, "no cell count in the Yosys statistics"
    print(f"egal_ctrl: {cells[-1]} generic cells after synth")
    assert int(cells[-1]) > 1000   # the whole controller cannot be a handful of cells


def flop_bits(stat_text):
    """Flip-flop cells ($_DFF*, $_SDFF*, $_DFFE*, ...: each one bit) in a Yosys `stat` after synth; a missing
    statistics section raises."""
    if "cells" not in stat_text:
        raise ValueError("no cell statistics in the Yosys output")
    return sum(int(n) for n, _ in re.findall(r"^\s+(\d+)\s+\$_(S?DFF\w*)\s*$", stat_text, re.MULTILINE))


def test_flop_bits_reads_a_stat():
    text = "  288 cells\n    4   $_SDFFE_PP0P_\n   78   $_AND_\n    1   $_DFF_P_\n"
    assert flop_bits(text) == 5
    with pytest.raises(ValueError):
        flop_bits("")


def test_band_search_flops(tmp_path):
    """band_search holds its step (4 bits), the retry flag (1 bit) and the last coarse step's bit through the rail
    count (1 bit), nothing more (the logic's flow counts area), and no latch."""
    yosys = tool("yosys")
    r = subprocess.run([yosys, "-p", f"read_slang {ROOT / 'rtl/band_search.sv'} --top band_search; "
                        "synth -top band_search; stat"], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    assert not re.findall(r"Latch inferred.*|\$_DLATCH\w*", r.stdout)
    stats = r.stdout[r.stdout.rindex("Printing statistics"):]
    assert flop_bits(stats) == 6, stats


def test_fb_counter_first_flop_on_the_falling_edge(tmp_path):
    """fb_counter's synchroniser: gray_s1 is a flop on clk_ref's falling edge (the count sampled half a period
    from fb's edges in lock), gray_s2 and gray_s3 flops on its rising edge, and no other clk_ref flop of the
    counter takes the falling edge (Yosys on rtl/band_search.sv; a failed assertion makes Yosys exit non-zero);
    the same script fails on a counter whose first flop takes the rising edge."""
    yosys = tool("yosys")
    script = ("read_slang {f} --top fb_counter; proc; opt_clean; "
              "select -assert-count 1 w:gray_s1 %ci1 t:$dff %i r:CLK_POLARITY=0 %i; "
              "select -assert-count 2 w:gray_s2 w:gray_s3 %u %ci1 t:$dff %i r:CLK_POLARITY=1 %i; "
              "select -assert-count 1 t:$dff r:CLK_POLARITY=0 %i")
    src = (ROOT / "rtl/band_search.sv").read_text()
    r = subprocess.run([yosys, "-q", "-p", script.format(f=ROOT / "rtl/band_search.sv")], capture_output=True,
                       text=True, timeout=120, cwd=tmp_path)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    bad = tmp_path / "rising.sv"
    bad.write_text(src.replace("always_ff @(negedge clk_ref) begin", "always_ff @(posedge clk_ref) begin"))
    assert bad.read_text() != src
    r = subprocess.run([yosys, "-q", "-p", script.format(f=bad)], capture_output=True, text=True, timeout=120,
                       cwd=tmp_path)
    assert r.returncode != 0


def test_regs_status_write_clears_lol_only_with_bit_3(tmp_path):
    """regs' lol_clr is a write of STATUS (0x10) with bit 3 set, and nothing else: every other address with bit 3,
    STATUS without it, and no write give 0 (Icarus, every address and a few data words)."""
    tb = tmp_path / "tb_lol_clr.sv"
    tb.write_text("""`timescale 1ps/1ps
module tb_lol_clr;
    logic clk = 0, rst_n = 0, we = 0;
    logic [4:0] addr = 0;
    logic [15:0] wdata = 0, rdata;
    logic lol_clr;
    integer a, d, errors = 0;
    logic [15:0] words [0:3];
    regs u (.clk_ref(clk), .rst_n(rst_n), .reg_we(we), .reg_addr(addr), .reg_wdata(wdata), .reg_rdata(rdata),
            .st_gear(2'd0), .st_lock(1'b0), .st_lol(1'b1), .st_cal_fail(1'b0), .st_dcc_done(1'b0),
            .st_band(4'd0), .st_state(3'd0), .st_code(10'd0), .st_trim(6'd0), .lol_clr(lol_clr),
            .band_n(4'd8), .dac_n(10'd512));
    initial begin
        words[0] = 16'h0008; words[1] = 16'hFFFF; words[2] = 16'hFFF7; words[3] = 16'h0000;
        for (a = 0; a < 32; a = a + 1)
            for (d = 0; d < 4; d = d + 1) begin
                addr = a[4:0]; wdata = words[d];
                we = 1'b1; #1;
                if (lol_clr !== ((a == 16) && wdata[3])) begin
                    errors = errors + 1;
                    $display("FAIL: addr %0h data %h: lol_clr %b", a, wdata, lol_clr);
                end
                we = 1'b0; #1;
                if (lol_clr !== 1'b0) begin
                    errors = errors + 1;
                    $display("FAIL: addr %0h data %h with no write: lol_clr %b", a, wdata, lol_clr);
                end
            end
        if (errors == 0) $display("PASS");
        $finish;
    end
endmodule
""")
    reasons = run_bench(tmp_path, str(tb), [str(ROOT / "rtl/regs.sv")])
    assert reasons == [], "\n".join(reasons)


def capture_depths(netlist):
    """Gates on the longest path from the net early_q to each flop's inputs in a Yosys JSON gate netlist of
    egal_ctrl, by the flop's Q net name (without its bit index): {name: gates}."""
    mod = netlist["modules"]["egal_ctrl"]
    cells = mod["cells"]
    if "early_q" not in mod["netnames"]:
        raise AssertionError("no net early_q in the netlist: no capture flop")
    loads = {}
    for name, c in cells.items():
        for pin, bits in c["connections"].items():
            if c["port_directions"][pin] != "output":
                for b in bits:
                    loads.setdefault(b, []).append(name)
    qname = {}
    bitname = {}
    for nn, info in mod["netnames"].items():
        if not nn.startswith("$"):
            for b in info["bits"]:
                bitname.setdefault(b, nn)
    for name, c in cells.items():
        if "DFF" in c["type"]:
            qb = (c["connections"].get("Q") or [None])[0]
            qname[name] = bitname.get(qb, name)
    start = mod["netnames"]["early_q"]["bits"][0]
    depth = {start: 0}
    todo = [start]
    out = {}
    while todo:
        b = todo.pop()
        for cn in loads.get(b, []):
            c = cells[cn]
            if "DFF" in c["type"]:
                key = qname[cn]
                out[key] = max(out.get(key, 0), depth[b])
                continue
            for op, bits in c["connections"].items():
                if c["port_directions"][op] == "output":
                    for ob in bits:
                        if depth.get(ob, -1) < depth[b] + 1:
                            depth[ob] = depth[b] + 1
                            todo.append(ob)
    return out


def test_capture_flop_reaches_only_short_paths(tmp_path):
    """Synthesised as the flow does (flattened, Yosys's coarse and fine steps with resource sharing, then ABC
    on simple gates), the capture flop's Q must reach the filter's and the code register's flops through a few
    gates (the selects of their 2:1 multiplexers), not through an adder (some 75 gates when the decision went
    into the integrator's sum); the lock detector's gates after it are allowed more."""
    import json
    yosys = tool("yosys")
    files = " ".join(RTL)
    script = (f"read_slang {files} --top egal_ctrl; hierarchy -check -top egal_ctrl; "
              "synth -flatten -run :fine; synth -top egal_ctrl -run fine:; opt -purge; "
              "abc -g AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT,MUX; opt_clean -purge; write_json net.json")
    r = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    d = capture_depths(json.loads((tmp_path / "net.json").read_text()))
    print(d)
    # the lock detector's flops: its own, and lock and lol_event (named after egal_ctrl's nets)
    datapath = {k: v for k, v in d.items() if not (k.startswith("u_ld.") or k in ("lock", "lol_event"))}
    for reg in ("u_pi.integ", "u_pi.ds_err", "u_pi.net", "u_pi.chg", "gear", "prev_early"):
        assert any(k == reg or k.endswith(reg) for k in datapath), f"{reg} not reached from early_q: {sorted(d)}"
    assert any("dac_q" in k or k == "dac" for k in datapath), f"the code register not reached: {sorted(d)}"
    worst = max(datapath.items(), key=lambda kv: kv[1])
    assert worst[1] <= 12, f"early_q reaches {worst[0]} through {worst[1]} gates"
    assert max(d.values()) <= 30, f"early_q's longest path: {max(d.values())} gates"


def test_capture_depths_known_answer():
    # early_q -> NOT -> AND -> flop a; early_q -> flop b; another flop's Q not reached
    net = {"modules": {"egal_ctrl": {
        "netnames": {"early_q": {"bits": [2]}, "a": {"bits": [10]}, "b": {"bits": [11]}, "c": {"bits": [12]}},
        "cells": {
            "n1": {"type": "$_NOT_", "port_directions": {"A": "input", "Y": "output"},
                   "connections": {"A": [2], "Y": [3]}},
            "g1": {"type": "$_AND_", "port_directions": {"A": "input", "B": "input", "Y": "output"},
                   "connections": {"A": [3], "B": [2], "Y": [4]}},
            "fa": {"type": "$_DFF_P_", "port_directions": {"C": "input", "D": "input", "Q": "output"},
                   "connections": {"C": [1], "D": [4], "Q": [10]}},
            "fb": {"type": "$_DFF_P_", "port_directions": {"C": "input", "D": "input", "Q": "output"},
                   "connections": {"C": [1], "D": [2], "Q": [11]}},
            "fc": {"type": "$_DFF_P_", "port_directions": {"C": "input", "D": "input", "Q": "output"},
                   "connections": {"C": [1], "D": [10], "Q": [12]}},
        }}}}
    assert capture_depths(net) == {"a": 2, "b": 0}
    del net["modules"]["egal_ctrl"]["netnames"]["early_q"]
    with pytest.raises(AssertionError):
        capture_depths(net)


# ---------------------------------------------------------------- co-simulation wrapper


def compile_wrapper(tmp_path, extra=()):
    iverilog = tool("iverilog")
    vvpfile = tmp_path / "egal_cosim.vvp"
    c = subprocess.run([iverilog, "-g2012", "-o", str(vvpfile), *extra, WRAPPER, *RTL],
                       capture_output=True, text=True, timeout=120)
    assert c.returncode == 0 and not re.search(r"error|sorry", c.stderr, re.I), c.stderr
    return vvpfile


def test_wrapper_reads_plusargs(tmp_path):
    vvpfile = compile_wrapper(tmp_path)
    vvp = tool("vvp")
    r = subprocess.run([vvp, "-n", str(vvpfile), "+mode=preset", "+preset_band=5",
                        "+preset_dac=100", "+skip_trim=1", "+rst_edges=3"],
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    assert ("egal_cosim: mode=preset preset_band=5 preset_dac=100 skip_trim=1 rst_edges=3"
            in r.stdout), r.stdout
    assert "ERROR" not in r.stdout
    d = subprocess.run([vvp, "-n", str(vvpfile)], capture_output=True, text=True, timeout=60)
    assert ("egal_cosim: mode=cold preset_band=8 preset_dac=512 skip_trim=0 rst_edges=4"
            in d.stdout), d.stdout
    bad = subprocess.run([vvp, "-n", str(vvpfile), "+mode=warm"], capture_output=True,
                         text=True, timeout=60)
    assert "ERROR" in bad.stdout, bad.stdout
    # the form for ngspice decks
    f = subprocess.run([vvp, "-n", str(vvpfile), "+mode_preset"], capture_output=True,
                       text=True, timeout=60)
    assert "egal_cosim: mode=preset" in f.stdout, f.stdout


T = 3.2e-9           # reference period
EDGE = 42e-12        # 0-100 % edge: about 25 ps 20-80 %
PLUSARGS = ["+mode_preset", "+preset_band=5", "+preset_dac=100", "+skip_trim=1", "+rst_edges=3"]
# the output vector, most significant bit first (the A-device's order)
OUTS = (["bias_fast", "gear1", "gear0", "dcc_done", "cal_fail", "lol", "lock"]
        + [f"trim{i}" for i in range(5, -1, -1)] + [f"b{i}" for i in range(3, -1, -1)]
        + [f"d{i}" for i in range(9, -1, -1)])


def early_sequence(n):
    # runs of two after the slews: periods of four decisions, on which gear 0 shifts (pi_filter)
    seq = [1] * 40 + [0] * 20 + [(k // 2) % 2 for k in range(n)]
    return seq[:n]


REF_TB = r"""`timescale 1ps/1ps
module ref_tb;
    reg [3:0] din = 4'b0000;
    wire [26:0] dout;
    egal_cosim dut(.din(din), .dout(dout));
    integer fd, k, n, v, r;
    integer seq [0:4095];
    initial begin
        fd = $fopen("early_seq.txt", "r");
        n = 0;
        while (!$feof(fd) && n < 4096) begin
            r = $fscanf(fd, "%d", v);
            if (r == 1) begin seq[n] = v; n = n + 1; end
        end
        din[1] = seq[0][0];
        for (k = 0; k < n; k = k + 1) begin
            din[0] = 1;
            #800  if (k % 2 == 0) din[2] = 1;
            #200  $display("%0d %0d", k, dout);
            #600  din[0] = 0;
            if (k + 1 < n) din[1] = seq[k+1][0];
            #800  if (k % 2 == 1) din[2] = 0;
            #800;
        end
        $finish;
    end
endmodule
"""


def cosim_deck(n, vvpname):
    seq = early_sequence(n)
    pts = [(0.0, seq[0])]
    for k in range(1, n):
        if seq[k] != seq[k - 1]:
            t = k * T - T / 2
            pts += [(t, seq[k - 1]), (t + EDGE, seq[k])]
    pwl = " ".join(f"{t:.6e} {0.7 * v:.3f}" for t, v in pts)
    dnodes = " ".join("x_" + o for o in OUTS)
    sim_args = " ".join(f'"{a}"' for a in [vvpname] + PLUSARGS)
    loads = "\n".join(f"Cl_{o} {o} 0 {{2f*cap_scale}}" for o in OUTS)
    return f"""* egal_cosim in d_cosim (Icarus): short check deck
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1 avt_mv_um=1.2
.options method=trap
Vclk clks 0 pulse(0 0.7 0 {EDGE} {EDGE} {T / 2 - EDGE} {T})
Rclk clks clk {{100*res_scale}}
Cclk clk 0 {{2f*cap_scale}}
Vear ears 0 pwl({pwl})
Rear ears e {{100*res_scale}}
Cear e 0 {{2f*cap_scale}}
Vfb fbs 0 pulse(0 0.7 {T / 4} {EDGE} {EDGE} {T - EDGE} {2 * T})
Rfb fbs f {{100*res_scale}}
Cfb f 0 {{2f*cap_scale}}
Vdh dh 0 0
* fb runs at half the reference rate here, so that a swap of fb and clk_ref is seen
aadc [dh f e clk] [x_dh x_f x_e x_clk] a2d
.model a2d adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
a1 [x_dh x_f x_e x_clk] [{dnodes}] null cosim
.model cosim d_cosim simulation="ivlng" delay=10e-12 sim_args=[{sim_args}]
adac [{dnodes}] [{' '.join(OUTS)}] d2a
.model d2a dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 input_load=1e-15 t_rise=20e-12 t_fall=20e-12)
{loads}
.control
tran 5p {n * T:.4e}
wrdata cosim_out.txt {' '.join('v(' + o + ')' for o in OUTS)}
.endc
.end
"""


def fields(word):
    """(gear, dcc_done, cal_fail, lol, lock, trim, band, dac, bias_fast) of a 27-bit output word (DAC_BITS = 10,
    TRIM_BITS = 6)."""
    return ((word >> 24) & 3, (word >> 23) & 1, (word >> 22) & 1, (word >> 21) & 1,
            (word >> 20) & 1, (word >> 14) & 63, (word >> 10) & 15, word & 1023, (word >> 26) & 1)


def test_wrapper_in_ngspice_d_cosim(tmp_path):
    ngspice, vvp, iverilog = tool("ngspice"), tool("vvp"), tool("iverilog")
    n = 100
    vvpfile = compile_wrapper(tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    (tmp_path / "early_seq.txt").write_text(" ".join(map(str, early_sequence(n))) + "\n")
    (tmp_path / "cosim.cir").write_text(cosim_deck(n, vvpfile.name))
    r = subprocess.run([ngspice, "-b", "cosim.cir"], capture_output=True, text=True,
                       timeout=600, cwd=tmp_path)
    log = r.stdout + r.stderr
    assert r.returncode == 0, log[-3000:]
    for bad in ("Error", "aborted", "timestep too small"):
        assert bad not in log, f"{bad} in the ngspice log:\n{log[-3000:]}"
    # a real loss of lock-step would show the cosim time ahead of the analog time
    for a, b in re.findall(r"XSPICE ([0-9.eE+-]+)\s+Cosim\s+([0-9.eE+-]+)", log):
        assert float(a) >= float(b), f"d_cosim ran ahead of ngspice: {a} < {b}"
    assert "egal_cosim: mode=preset preset_band=5 preset_dac=100" in log, "plusargs did not reach vvp"

    # the same stimulus in Icarus alone
    (tmp_path / "ref_tb.sv").write_text(REF_TB)
    c = subprocess.run([iverilog, "-g2012", "-o", "ref.vvp", "ref_tb.sv", WRAPPER, *RTL],
                       capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert c.returncode == 0, c.stderr
    ref_run = subprocess.run([vvp, "-n", "ref.vvp", *PLUSARGS], capture_output=True,
                             text=True, timeout=120, cwd=tmp_path)
    ref = [tuple(map(int, ln.split())) for ln in ref_run.stdout.splitlines()
           if re.fullmatch(r"\d+ \d+", ln.strip())]
    assert len(ref) == n, ref_run.stdout[-2000:]

    rows = []
    for ln in (tmp_path / "cosim_out.txt").read_text().splitlines():
        f = ln.split()
        if f and re.match(r"^[0-9.eE+-]+$", f[0]):
            rows.append([float(x) for x in f])
    assert rows, "no ngspice output"
    times = [row[0] for row in rows]
    import bisect
    seen = []
    for k, word in ref:
        i = bisect.bisect_left(times, k * T + 1.0e-9)
        assert i < len(rows), f"ngspice output ends before cycle {k}"
        bits = [1 if v > 0.35 else 0 for v in rows[i][1::2]]
        got = int("".join(map(str, bits)), 2)
        assert got == word, f"cycle {k}: ngspice {fields(got)}, Icarus {fields(word)}"
        seen.append(fields(word))
    # the run must exercise the outputs: the default presets in reset, the written presets,
    # a ramp, a gear shift, the trim at its mid code
    bands_codes = {(f[6], f[7]) for f in seen}
    assert (8, 512) in bands_codes and (5, 100) in bands_codes
    assert len({f[7] for f in seen}) > 10
    assert any(f[0] >= 1 for f in seen) and all(f[5] == 32 for f in seen)
    # bias_fast: high in reset and in BIAS, low from the preset start on (the bit's place in the vector)
    assert seen[0][8] == 1 and seen[-1][8] == 0


@pytest.mark.parametrize("plusargs", [(), ("+sample_fall=1", "+start_ps=20000", "+sample_ps=500"),
                                      ("+wait=2", "+start_ps=0", "+sample_ps=1200")])
def test_tb_dcc_stepper(tmp_path, plusargs):
    """Bench dcc's trim stepper ends on the same code as dcc_search for every threshold of the code, on
    either sampling edge, from a later start and with a longer wait."""
    reasons = run_bench(tmp_path, str(ROOT / "tests/rtl/tb_dcc_stepper.sv"),
                        [str(ROOT / "benches/dcc_stepper.sv"), str(ROOT / "rtl/dcc_search.sv")], plusargs)
    assert reasons == [], "\n".join(reasons)

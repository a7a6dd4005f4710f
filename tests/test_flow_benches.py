"""Tests of the phase generator's benches: the self-checking bench tests/tb_th_clkgen.sv on the
RTL and on copies of it with a planted output fault (each must be caught by the check that it
aims at), and the readers of benches/flow.py on synthetic reports with known answers.

The planted faults are string edits on a copy of rtl/th_clkgen.sv in pytest's tmp_path; the
product RTL is only read. Icarus Verilog (iverilog, vvp) must be on PATH: without it the tests
fail, they do not skip.
"""

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "th_clkgen.sv"
TB = ROOT / "tests" / "tb_th_clkgen.sv"

# the gate-level settings of benches/gatelevel.sh
GATE_LEVEL = {"TSAMPLE": "3.0", "TOUT": "2.0", "TASYNC": "2.5"}


def run_bench(rtl_text: str, tmp_path: Path, params=None):
    """Compiles the RTL text with the bench and runs it; returns (failures, FAIL lines)."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not on PATH: the bench cannot run"
    src = tmp_path / "th_clkgen.sv"
    src.write_text(rtl_text)
    vvp = tmp_path / "tb.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(vvp)]
    for name, value in (params or {}).items():
        cmd.append(f"-Ptb_th_clkgen.{name}={value}")
    cmd += [str(src), str(TB)]
    comp = subprocess.run(cmd, capture_output=True, text=True)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=tmp_path)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    figs = re.findall(r"^failures = (\d+)$", sim.stdout, re.M)
    assert figs, "the bench printed no failures figure:\n" + sim.stdout[-2000:]
    fails = [line for line in sim.stdout.splitlines() if line.startswith("FAIL")]
    return int(figs[-1]), fails


def edit(text: str, old: str, new: str, count: int = 1) -> str:
    assert text.count(old) == count, f"edit point not found {count} times: {old!r}"
    return text.replace(old, new)


def test_rtl_passes(tmp_path):
    failures, fails = run_bench(RTL.read_text(), tmp_path)
    assert failures == 0, fails[:10]


def test_rtl_passes_with_gate_level_settings(tmp_path):
    failures, fails = run_bench(RTL.read_text(), tmp_path, GATE_LEVEL)
    assert failures == 0, fails[:10]


@pytest.mark.parametrize("old, new", [
    # p1e becomes x for one tick of each frame (tick 7, inside the track phase)
    ("p1e  <= (tick_next >= 5'd1)  && (tick_next <= 5'd15);",
     "p1e  <= (tick_next == 5'd7) ? 1'bx : (tick_next >= 5'd1) && (tick_next <= 5'd15);"),
    # p2 floats (z) for one tick of each frame (tick 20, in the hold phase)
    ("p2   <= (tick_next >= 5'd18);",
     "p2   <= (tick_next == 5'd20) ? 1'bz : (tick_next >= 5'd18);"),
], ids=["x_on_p1e", "z_on_p2"])
def test_x_or_z_on_an_output_is_caught(tmp_path, old, new):
    failures, fails = run_bench(edit(RTL.read_text(), old, new), tmp_path)
    assert failures > 0
    assert any("X or Z on an output" in line for line in fails)


def test_x_after_release_at_gate_level_settings_is_caught(tmp_path):
    # p2 comes out of reset as x until its first clocked value: an unreset flip-flop
    text = edit(RTL.read_text(), "      p2   <= 1'b0;\n", "      p2   <= 1'bx;\n")
    failures, fails = run_bench(text, tmp_path, GATE_LEVEL)
    assert failures > 0
    assert any("X or Z on an output" in line for line in fails)


def test_late_output_edge_is_caught(tmp_path):
    # p1e changes 2 ns after its clk edge (an output that is not straight from the edge)
    text = edit(RTL.read_text(),
                "p1e  <= (tick_next >= 5'd1)  && (tick_next <= 5'd15);",
                "p1e  <= #2 (tick_next >= 5'd1)  && (tick_next <= 5'd15);")
    failures, fails = run_bench(text, tmp_path)
    assert failures > 0
    assert any("output change away from a clk rising edge" in line for line in fails)


def test_glitch_inside_the_gate_level_window_is_caught(tmp_path):
    # p1 pulses low for 0.5 ns, 0.5 ns after the edge of tick 9: inside the 2 ns window that
    # the gate-level settings allow for an output's delay, so only the once-a-period check sees it
    text = RTL.read_text()
    text = edit(text, "    output logic p1,\n", "    output wire  p1,\n")
    text = edit(text, "  assign tick_next = rst ? 5'd0 : tick + 5'd1;\n",
                "  assign tick_next = rst ? 5'd0 : tick + 5'd1;\n"
                "  logic p1_q;\n"
                "  logic glitch = 1'b0;\n"
                "  assign p1 = p1_q ^ glitch;\n"
                "  always @(posedge clk) if (tick == 5'd8) begin\n"
                "    #0.5 glitch = 1'b1;\n"
                "    #0.5 glitch = 1'b0;\n"
                "  end\n")
    text = edit(text, "      p1   <=", "      p1_q <=", count=2)
    failures, fails = run_bench(text, tmp_path, GATE_LEVEL)
    assert failures > 0
    assert any("p1 changes twice in a clk period" in line for line in fails)


def test_bad_bench_parameters_fail(tmp_path):
    failures, fails = run_bench(RTL.read_text(), tmp_path, {"TSAMPLE": "1.0", "TOUT": "2.0"})
    assert failures > 0
    assert any("bench parameters out of range" in line for line in fails)


# ---- readers of benches/flow.py ----------------------------------------------------------------

def load_flow():
    spec = importlib.util.spec_from_file_location("th_flow_bench", ROOT / "benches" / "flow.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


DRC_TWO = """violation type: Short
	srcs: net12 net13
	bbox = ( 10.2, 11.5 ) - ( 10.4, 11.7 ) on Layer met1
violation type: Metal Spacing
	srcs: net4 PIN/VPWR
	bbox = ( 20.0, 5.1 ) - ( 20.1, 5.3 ) on Layer met2
"""


def test_drc_count_matches_the_router(tmp_path):
    flow = load_flow()
    rpt, log = tmp_path / "drc.rpt", tmp_path / "route.log"
    rpt.write_text(DRC_TWO)
    log.write_text("[INFO DRT-0199]   Number of violations = 7.\n"
                   "[INFO DRT-0199]   Number of violations = 2.\n")
    assert flow.count_drc(rpt, log) == 2
    rpt.write_text("")
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.count_drc(rpt, log) == 0


@pytest.mark.parametrize("report, logline", [
    (DRC_TWO, "[INFO DRT-0199]   Number of violations = 3.\n"),    # disagrees with the log
    (DRC_TWO, "[INFO DRT-0195] Start detailed routing.\n"),        # no count in the log
    (DRC_TWO + "something the reader does not know\n",
     "[INFO DRT-0199]   Number of violations = 2.\n"),              # an unread line
])
def test_drc_unread_or_inconsistent_is_an_error(tmp_path, report, logline):
    flow = load_flow()
    rpt, log = tmp_path / "drc.rpt", tmp_path / "route.log"
    rpt.write_text(report)
    log.write_text(logline)
    with pytest.raises(flow.BenchError):
        flow.count_drc(rpt, log)


def test_drc_missing_report_is_an_error(tmp_path):
    flow = load_flow()
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.BenchError):
        flow.count_drc(tmp_path / "none.rpt", log)


def test_tagged_figures(tmp_path):
    flow = load_flow()
    text = "noise\nsta: setup_slack_ns = 0.6494\nsta: hold_slack_ns = -0.0100\n"
    got = flow.tagged_figures(text, "sta", ["setup_slack_ns", "hold_slack_ns"])
    assert got == {"setup_slack_ns": pytest.approx(0.6494), "hold_slack_ns": pytest.approx(-0.01)}
    with pytest.raises(flow.BenchError):
        flow.tagged_figures(text, "sta", ["setup_slack_ns", "max_slew_violations"])
    with pytest.raises(flow.BenchError):
        flow.tagged_figures("sta: setup_slack_ns = INF\n", "sta", ["setup_slack_ns"])


def test_netlist_instances(tmp_path):
    flow = load_flow()
    net = tmp_path / "n.v"
    net.write_text("module th_clkgen (clk);\n input clk;\n wire a;\n"
                   " sky130_fd_sc_hd__buf_4 input1 (.A(clk),\n    .X(a));\n"
                   " sky130_fd_sc_hd__dfrtp_1 \\sync[0]$_DFF_PN0_  (.CLK(a));\n"
                   "endmodule\n")
    assert flow.netlist_instances(net) == 2

#!/usr/bin/env python3
"""flow: th_clkgen (rtl/th_clkgen.sv) from RTL to GDS through the stock OpenROAD-flow-scripts
flow on sky130hd (flow/config.mk), then its figures. Run by benches/flow.sh.

Steps, each of which must finish and leave its report, or the bench exits non-zero:
  1. make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<run>/orfs NUM_CORES=2
     with TMPDIR=/tmp (yosys-abc hangs under a long TMPDIR); the run folder is $SIGNOFF_DIR,
     or build/flow/run outside signoff; its orfs/ is emptied first, so no old result is reused.
  2. DRC: the detailed router's final report (5_route_drc.rpt, one 'violation type:' entry a
     violation), checked against the router's own last 'Number of violations = N' in its log.
  3. Timing: OpenSTA (flow/sta_corner.tcl) on 6_final.odb once a corner, with that corner's
     Liberty loaded alone and parasitics extracted afresh with the kit's OpenRCX rules:
     slow = ss_100C_1v60 with max RC, fast = ff_n40C_1v95 with min RC (the flow's two corners).
  4. Cells: flow/final_counts.tcl on 6_final.odb; the count of standard cells with a signal pin
     (fill, tap and decap cells are counted apart), checked against the instances in 6_final.v.
  5. Gate-level simulation: benches/gatelevel.sh runs tests/tb_th_clkgen.sv on the synthesised
     netlist (1_2_yosys.v, yosys's output) and on the final one (6_final.v).

Figures (name = value): setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns,
hold_slack_fast_ns, drc_violations, cell_count, fill_tap_decap_count, cell_area_um2,
core_area_um2, die_area_um2, gl_synth_failures, gl_final_failures, and the STA's own checks at
each corner (check_setup_issues_*, max_slew/max_cap/max_fanout_violations_*) with their sum,
sta_issues: a slack is only as good as the constraints that reach every endpoint.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "th_clkgen"
PLATFORM = "sky130hd"

# The flow's own two corners (flow/config.mk CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES) and the
# kit's OpenRCX rules that go with each.
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "rules.openrcx.sky130A.max.calibre"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "rules.openrcx.sky130A.min.calibre"),
}

# Larger slack than this (ns, 16 periods) means that no path was timed.
SLACK_BOUND_NS = 100.0

# Stage logs that a whole run leaves (ORFS names), in order.
STAGE_LOGS = [
    "1_2_yosys.log", "2_1_floorplan.log", "2_3_floorplan_tapcell.log", "2_4_floorplan_pdn.log",
    "3_3_place_gp.log", "3_4_place_resized.log", "3_5_place_dp.log", "4_1_cts.log",
    "5_1_grt.log", "5_2_route.log", "5_3_fillcell.log", "6_report.log",
]


class BenchError(Exception):
    """A step that did not run, a missing file or a line that could not be read."""


def need_file(path: Path, what: str) -> Path:
    if not path.is_file():
        raise BenchError(f"{what}: no file {path}")
    return path


def run(cmd, log: Path, env=None, cwd=None) -> None:
    """Runs cmd with its output in log; a non-zero exit is an error."""
    with open(log, "w") as fh:
        rc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode
    if rc != 0:
        tail = log.read_text(errors="replace").splitlines()[-25:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise BenchError(f"{' '.join(str(c) for c in cmd[:3])} ... exited {rc} (log {log})")


def tagged_figures(text: str, tag: str, names) -> dict:
    """Reads the lines 'TAG: NAME = VALUE' that a Tcl script printed; every name must be there."""
    found = {}
    for m in re.finditer(rf"^{tag}: (\w+) = (\S+)$", text, re.M):
        found[m.group(1)] = m.group(2)
    out = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{tag}: no line for {name}")
        try:
            out[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{tag}: {name} = {found[name]} is not a number")
        if not math.isfinite(out[name]):
            raise BenchError(f"{tag}: {name} = {found[name]} is not a finite number")
    return out


def count_drc(report: Path, route_log: Path) -> int:
    """Violations in the router's final DRC report, checked against the router's log."""
    text = need_file(report, "drc").read_text(errors="replace")
    entries = len(re.findall(r"^\s*violation type:", text, re.M))
    # anything else in the report must belong to an entry (srcs, bbox, comment lines)
    for line in text.splitlines():
        s = line.strip()
        if s and not re.match(r"(violation type:|srcs:|bbox|comment:|cellEdge|congestion)", s):
            raise BenchError(f"drc: unread line in {report}: {s}")
    logged = re.findall(r"Number of violations = (\d+)\.",
                        need_file(route_log, "drc").read_text(errors="replace"))
    if not logged:
        raise BenchError(f"drc: the router's log {route_log} gives no 'Number of violations'")
    if int(logged[-1]) != entries:
        raise BenchError(f"drc: the report lists {entries} violations, the router's log {logged[-1]}")
    return entries


def netlist_instances(netlist: Path) -> int:
    """Instances of kit cells in a flat netlist written by OpenROAD."""
    text = need_file(netlist, "cells").read_text(errors="replace")
    return len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(", text, re.M))


def main() -> int:
    for var in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(var):
            raise BenchError(f"{var} is not set")
    for tool in ("make", "yosys", "openroad", "klayout", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found on PATH")
    flow_home = Path(os.environ["FLOW_HOME"])
    pdk_root = Path(os.environ["PDK_ROOT"])
    makefile = need_file(flow_home / "Makefile", "flow")
    lib_dir = pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    rcx_dir = pdk_root / "sky130A/libs.tech/openlane"

    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow/run").resolve()
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # 1. the flow
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2")
    run(["make", "-f", str(makefile), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
         f"WORK_HOME={work}", "NUM_CORES=2"], out / "flow.log", env=env, cwd=work)
    for name in STAGE_LOGS:
        need_file(logs / name, "flow")
    for name in ("1_2_yosys.v", "6_final.odb", "6_final.v", "6_final.gds"):
        need_file(results / name, "flow")
    print(f"flow: {DESIGN} on {PLATFORM}, run folder {work}")

    # 2. DRC
    drc = count_drc(reports / "5_route_drc.rpt", logs / "5_2_route.log")

    # 3. timing at each corner, the corner's Liberty alone
    sta_names = ["setup_slack_ns", "hold_slack_ns", "max_slew_violations",
                 "max_cap_violations", "max_fanout_violations", "check_setup_issues"]
    sta = {}
    for corner, (lib, rcx) in CORNERS.items():
        cdir = out / f"sta_{corner}"
        cdir.mkdir(exist_ok=True)
        cenv = dict(os.environ,
                    TH_ODB=str(results / "6_final.odb"),
                    TH_LIB=str(need_file(lib_dir / lib, "sta")),
                    TH_RCX=str(need_file(rcx_dir / rcx, "sta")),
                    TH_SDC=str(need_file(ROOT / "flow/constraint.sdc", "sta")),
                    TH_OUT=str(cdir), TH_CORNER=corner)
        log = cdir / "sta.log"
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow/sta_corner.tcl")],
            log, env=cenv, cwd=cdir)
        sta[corner] = tagged_figures(log.read_text(errors="replace"), "sta", sta_names)
        # OpenSTA gives a slack of about 1e21 ns where no path is constrained: no figure
        for name in ("setup_slack_ns", "hold_slack_ns"):
            if abs(sta[corner][name]) > SLACK_BOUND_NS:
                raise BenchError(f"sta {corner}: {name} = {sta[corner][name]:g}, beyond "
                                 f"{SLACK_BOUND_NS} ns: no constrained path")
        print(f"sta: {corner}: {lib} alone, parasitics from {rcx}; paths in {log}")

    # 4. cells
    clog = out / "final_counts.log"
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow/final_counts.tcl")],
        clog, env=dict(os.environ, TH_ODB=str(results / "6_final.odb")), cwd=out)
    counts = tagged_figures(clog.read_text(errors="replace"), "count",
                            ["cell_count", "fill_tap_decap_count", "cell_area_um2",
                             "core_area_um2", "die_area_um2"])
    in_netlist = netlist_instances(results / "6_final.v")
    if in_netlist != int(counts["cell_count"]):
        raise BenchError(f"cells: {int(counts['cell_count'])} in 6_final.odb with signal pins, "
                         f"{in_netlist} instances in 6_final.v")

    # 5. gate-level simulation of both netlists
    gl = {}
    for tag, netlist in (("synth", results / "1_2_yosys.v"), ("final", results / "6_final.v")):
        gdir = out / f"gl_{tag}"
        glog = out / f"gl_{tag}.log"
        run(["bash", str(ROOT / "benches/gatelevel.sh"), str(netlist), str(gdir)], glog)
        text = glog.read_text(errors="replace")
        m = re.findall(r"^failures = (\d+)$", text, re.M)
        if not m:
            raise BenchError(f"gatelevel {tag}: no failures figure in {glog}")
        gl[tag] = int(m[-1])
        for line in text.splitlines():
            if line.startswith("FAIL"):
                print(f"gl_{tag}: {line}")
        print(f"gl_{tag}: {netlist.name}, log {gdir / 'tb_gl.log'}")

    # figures
    fig = []
    for corner in CORNERS:
        fig.append((f"setup_slack_{corner}_ns", f"{sta[corner]['setup_slack_ns']:.4f}"))
        fig.append((f"hold_slack_{corner}_ns", f"{sta[corner]['hold_slack_ns']:.4f}"))
    for corner in CORNERS:
        for name in ("check_setup_issues", "max_slew_violations", "max_cap_violations",
                     "max_fanout_violations"):
            fig.append((f"{name}_{corner}", f"{int(sta[corner][name])}"))
    issues = sum(int(sta[c][n]) for c in CORNERS for n in
                 ("check_setup_issues", "max_slew_violations", "max_cap_violations",
                  "max_fanout_violations"))
    fig.append(("sta_issues", f"{issues}"))
    fig.append(("drc_violations", f"{drc}"))
    fig.append(("cell_count", f"{int(counts['cell_count'])}"))
    fig.append(("fill_tap_decap_count", f"{int(counts['fill_tap_decap_count'])}"))
    fig.append(("cell_area_um2", f"{counts['cell_area_um2']:.2f}"))
    fig.append(("core_area_um2", f"{counts['core_area_um2']:.2f}"))
    fig.append(("die_area_um2", f"{counts['die_area_um2']:.2f}"))
    fig.append(("gl_synth_failures", f"{gl['synth']}"))
    fig.append(("gl_final_failures", f"{gl['final']}"))
    for name, value in fig:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as err:
        sys.stderr.write(f"flow: {err}\n")
        sys.exit(1)

#!/usr/bin/env python3
"""alder_seq through the stock OpenROAD flow scripts (sky130hd), then OpenSTA at the
slow and fast corners on the routed design with its extracted parasitics.

    python3 flow/run_flow.py        (make flow; the signoff bench "flow")

Runs $FLOW_HOME/Makefile on flow/config.mk (SDC flow/alder_seq.sdc) from scratch into
build/flow, then one OpenROAD session on results/.../6_final.odb that reads the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty as two corners, the SDC with its 5%
derate, and results/.../6_final.spef (the flow's OpenRCX extraction) at each corner. Prints

    violations = N   the detailed router's DRC count (last DRT-0199 line of
                     logs/.../5_2_route.log; reports/.../5_route_drc.rpt must exist and
                     hold no violation when it is 0) plus the antenna violations
                     (check_antennas on 6_final.odb, nets and pins)
    slack_ns = X     the worst of setup and hold slack over both corners

and writes build/flow/alder_seq_final_pg.v (every instance, with supplies) for
tools/seq_cells.py. Exits non-zero when a step fails, a report is missing or a figure
can't be read, or when spice/seq_cells.spice no longer lists the routed cells.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
WORK = ROOT / "build" / "flow"
NAME = "alder_seq"
KIT_LIB = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBS = {"slow": KIT_LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib",
               "fast": KIT_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
RESULTS = WORK / "results/sky130hd" / NAME / "base"
REPORTS = WORK / "reports/sky130hd" / NAME / "base"
LOGS = WORK / "logs/sky130hd" / NAME / "base"
PG_NETLIST = WORK / "alder_seq_final_pg.v"

STA_TCL = """\
define_corners slow fast
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef -corner slow {spef}
read_spef -corner fast {spef}
report_parasitic_annotation -report_unannotated
foreach c {{slow fast}} {{
  report_checks -corner $c -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner $c -path_delay min -format full_clock_expanded -digits 3
  puts "alder_slack $c setup [worst_slack -corner $c -max] hold [worst_slack -corner $c -min]"
}}
check_setup -verbose
puts "alder_antenna_nets [check_antennas]"
write_verilog -include_pwr_gnd {pg}
"""


def fail(why):
    print(f"run_flow: {why}", file=sys.stderr)
    sys.exit(1)


def run(cmd, log, **kw):
    with open(log, "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, **kw)
    if r.returncode != 0:
        fail(f"{' '.join(map(str, cmd[:3]))} ... exited {r.returncode}; see {log}")


def router_drc(log, rpt):
    """The detailed router's last DRC count; rpt is 5_route_drc.rpt's text (None: missing)."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log)
    if not counts:
        raise ValueError("no DRT-0199 violation count in 5_2_route.log")
    if rpt is None:
        raise ValueError("missing 5_route_drc.rpt")
    n = int(counts[-1])
    if n == 0 and rpt.strip():
        raise ValueError("5_route_drc.rpt lists violations while the router counted 0")
    return n


def sta_figures(sta):
    """(worst slack over both corners, antenna violations) from the OpenSTA session's log."""
    if re.search(r"^(Error|\[ERROR)", sta, re.M):
        raise ValueError("OpenROAD reported an error")
    slacks = []
    for corner in CORNER_LIBS:
        m = re.search(rf"^alder_slack {corner} setup (\S+) hold (\S+)$", sta, re.M)
        if not m:
            raise ValueError(f"no slack of corner {corner}")
        for v in m.groups():
            x = float(v)  # a path-less design gives 1e30: not a figure
            if not abs(x) < 1e3:
                raise ValueError(f"corner {corner}: slack {v} is not a timed path's")
            slacks.append(x)
    nets = re.search(r"^alder_antenna_nets (\d+)$", sta, re.M)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", sta)
    if not nets or not pins:
        raise ValueError("no antenna count")
    return min(slacks), int(nets.group(1)) + int(pins[-1])


def main():
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    for lib in CORNER_LIBS.values():
        if not lib.exists():
            fail(f"missing {lib}")
    for sub in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / sub / "sky130hd" / NAME, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(FLOW_HOME), PDK_ROOT=str(PDK_ROOT))
    env.setdefault("NUM_CORES", "1")
    print("run_flow: stock flow (sky130hd) into build/flow ...", file=sys.stderr)
    run(["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
         f"WORK_HOME={WORK}", f"FLOW_HOME={FLOW_HOME}", "finish"], WORK / "flow.log", env=env)
    for f in ("6_final.odb", "6_final.spef"):
        if not (RESULTS / f).exists():
            fail(f"missing {RESULTS / f}")

    tcl = WORK / "final_sta.tcl"
    tcl.write_text(STA_TCL.format(slow=CORNER_LIBS["slow"], fast=CORNER_LIBS["fast"],
                                  odb=RESULTS / "6_final.odb", sdc=ROOT / "flow/alder_seq.sdc",
                                  spef=RESULTS / "6_final.spef", pg=PG_NETLIST))
    PG_NETLIST.unlink(missing_ok=True)
    print("run_flow: OpenSTA, slow and fast, extracted parasitics ...", file=sys.stderr)
    sta_log = WORK / "final_sta.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", tcl], sta_log, env=env)
    rpt = REPORTS / "5_route_drc.rpt"
    try:
        slack, antennas = sta_figures(sta_log.read_text())
        violations = antennas + router_drc((LOGS / "5_2_route.log").read_text(),
                                           rpt.read_text() if rpt.exists() else None)
    except (OSError, ValueError) as e:
        fail(f"{e} (see {sta_log} and {LOGS})")

    print(f"violations = {violations}")
    print(f"slack_ns = {slack:.4f}")
    sys.stdout.flush()

    if not PG_NETLIST.exists():
        fail(f"missing {PG_NETLIST}")
    r = subprocess.run([sys.executable, ROOT / "tools/seq_cells.py", "--check",
                        "--netlist", PG_NETLIST, "--out", ROOT / "spice/seq_cells.spice"])
    if r.returncode != 0:
        fail("spice/seq_cells.spice does not list the routed netlist's cells: "
             "run `make seq-cells-spice` and re-run ipd")


if __name__ == "__main__":
    main()

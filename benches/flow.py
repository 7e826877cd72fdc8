#!/usr/bin/env python3
"""Flow bench: the logic through the kit's stock OpenROAD flow (sky130hd), slack at slow and fast.

Runs OpenROAD-flow-scripts from $FLOW_HOME on rtl/ with benches/flow/config.mk, in a work folder
of its own (signoff's run folder, or build/flow), and prints the route's violations and the worst
setup and hold slack at each corner, read from the flow's own reports. The slow figures are the
worse of the ss library at 100 C and at -40 C. The flow's `make lvs` fails
as installed, so it is not run: the logic's netlist is not compared against its layout here.
"""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sahclk import flow  # noqa: E402

CONFIG = ROOT / "benches" / "flow" / "config.mk"
HOOK = ROOT / "benches" / "flow" / "corner_slack.tcl"
DESIGN = Path("sky130hd") / "sahclk_logic" / "base"

# Two threads for the router and the placer: the flow shares the machine with ngspice runs
THREADS = 2


def run_flow(work, threads=THREADS):
    """The stock flow through its final report, in a fresh work folder; its log beside it."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise RuntimeError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"SAHCLK_ROOT={ROOT}", f"POST_FINAL_REPORT_TCL={HOOK}", f"NUM_CORES={threads}", "finish"]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RuntimeError(f"the flow stopped with status {done.returncode}; see {work / 'flow.log'}")


def figures(work):
    """The bench's figures from the flow's reports in a work folder."""
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    slack = flow.corner_slack(reports / "6_corner_slack.rpt")
    final = flow.metrics(logs / "6_report.json")
    power = flow.corner_power(reports / "6_finish.rpt")
    result = {"route_violations": flow.route_violations(logs / "5_2_route.json")}
    # The slow rows take the worse of the ss library's two temperatures
    result["setup_slack_slow_ns"], result["hold_slack_slow_ns"] = flow.slowest(slack)
    result["setup_slack_fast_ns"], result["hold_slack_fast_ns"] = slack["fast"]
    for corner in flow.CORNERS:
        result[f"setup_slack_{corner}_library_ns"] = slack[corner][0]
        result[f"hold_slack_{corner}_library_ns"] = slack[corner][1]
    result["logic_area_um2"] = flow.metric(final, "finish__design__instance__area", "6_report.json")
    result["logic_cells"] = int(flow.metric(final, "finish__design__instance__count__stdcell", "6_report.json"))
    for corner in flow.CORNERS:
        result[f"logic_power_{corner}_mw"] = power[corner] * 1e3
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="work folder (default: signoff's run folder, else build/flow)")
    parser.add_argument("--reports-only", action="store_true", help="read an earlier run's reports without running the flow")
    arguments = parser.parse_args()
    folder = arguments.work or os.environ.get("SIGNOFF_DIR")
    work = Path(folder).resolve() / "flow" if folder else ROOT / "build" / "flow"
    started = time.monotonic()
    if not arguments.reports_only:
        run_flow(work)
    for name, value in figures(work).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (flow.FlowReportError, RuntimeError, OSError) as error:
        sys.exit(f"Error: {error}")

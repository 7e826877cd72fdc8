#!/usr/bin/env python3
"""Logic bench: the RTL in Icarus around the loop's plant at every corner, and the reset test."""

import argparse
import importlib.util
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "benches" / "logic"
RTL = ["gray_counter", "edge_sampler", "reference_watchdog", "sequencer", "registers", "sahclk_logic"]


def load(name):
    spec = importlib.util.spec_from_file_location(f"logic_{name}", FOLDER / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def stale_parameters(corners, root=ROOT, params=None):
    """Corners whose parameter files were measured on cells other than those in cells/ now."""
    generate, plant = load("generate"), load("plant")
    digest = generate.cells_digest(generate.cell_texts(Path(root)))
    folder = params or plant.PARAMS
    return [corner for corner in corners if plant.Parameters(corner, folder).digest != digest]


def summary(data, stale):
    """Lines to print, from the simulation's results and the corners with stale parameters."""
    if "reset" not in data or not data.get("complete"):
        raise RuntimeError("the simulation ended before every test had run")
    lines, failures = [], 0
    for corner in stale:
        lines.append(f"case {corner} parameters: FAIL measured on other cells; rerun benches/logic/generate.py")
        failures += 1
    for case in data["cases"]:
        figures = " ".join(f"{key}={value}" for key, value in case["figures"].items())
        verdict = "pass" if case["passed"] else "FAIL " + "; ".join(case["failures"])
        lines.append(f"case {case['corner']} {case['name']} at {case['fref_mhz']} MHz: {verdict} {figures}".rstrip())
        failures += not case["passed"]
    lines += [f"cases = {len(data['cases'])}", f"failures = {failures}",
              f"unknown_outputs = {len(data['reset']['unknown_outputs'])}"]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="plant corner (repeatable); default: tt, ss_hot and ff_cold")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--out", help="work folder; default: $SIGNOFF_DIR or build/logic/bench")
    arguments = parser.parse_args()
    corners = arguments.corner or ["tt", "ss_hot", "ff_cold"]
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "logic_results.json"
    results.unlink(missing_ok=True)

    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / f"{name}.sv" for name in RTL], hdl_toplevel="sahclk_logic",
                 build_dir=folder / "sim_build", timescale=("1ps", "1ps"), build_args=["-g2012"], always=True,
                 log_file=folder / "build.log")
    # cocotb hands the simulator this process's sys.path
    sys.path[:0] = [str(FOLDER), str(ROOT)]
    # The runner exits when a cocotb test fails, and the reset test fails on an unknown output;
    # the results file then says what happened, and an incomplete one is an error below
    try:
        runner.test(test_module="testbench", hdl_toplevel="sahclk_logic", build_dir=folder / "sim_build",
                    test_dir=folder, log_file=folder / "sim.log", seed=1,
                    extra_env={"LOGIC_RESULTS": str(results),
                               "LOGIC_CORNERS": " ".join(corners), "LOGIC_CASES": " ".join(arguments.case or [])})
    except SystemExit:
        pass

    if not results.exists():
        raise RuntimeError(f"the simulation wrote no results; see {folder / 'sim.log'}")
    for line in summary(json.loads(results.read_text()), stale_parameters(corners)):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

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


def summary(planned, data, stale):
    """Lines to print, from the planned cases, the simulations' results and the corners with stale parameters.

    A planned case with no result, a result that was not planned, and a run with no case at all
    are failures, so a case that never ran cannot read as a pass.
    """
    if "reset" not in data or not data.get("complete"):
        raise RuntimeError("the simulation ended before every test had run")
    if not planned:
        raise RuntimeError("no case was planned")
    lines, failures = [], 0
    for corner in stale:
        lines.append(f"case {corner} parameters: FAIL measured on other cells; rerun benches/logic/generate.py")
        failures += 1
    key = lambda case: (case["corner"], case["name"])
    results = {}
    for case in data["cases"]:
        if key(case) in results:
            raise RuntimeError(f"case {case['corner']} {case['name']} ran twice")
        results[key(case)] = case
    for entry in planned:
        case = results.pop(key(entry), None)
        if case is None:
            lines.append(f"case {entry['corner']} {entry['name']}: FAIL planned but never ran")
            failures += 1
            continue
        figures = " ".join(f"{name}={value}" for name, value in case["figures"].items())
        passed = case["passed"] and case["figures"].get("cycles", entry["limit_cycles"] + 1) <= entry["limit_cycles"]
        verdict = "pass" if passed else "FAIL " + ("; ".join(case["failures"]) or "no cycle count within its limit")
        lines.append(f"case {case['corner']} {case['name']} at {case['fref_mhz']} MHz: {verdict} {figures}".rstrip())
        failures += not passed
    for corner, name in results:
        lines.append(f"case {corner} {name}: FAIL ran but was not planned")
        failures += 1
    lines += [f"cases = {len(planned)}", f"failures = {failures}",
              f"unknown_outputs = {len(data['reset']['unknown_outputs'])}"]
    return lines


def simulate(folder, build, parameters, corners, cases, results, rtl):
    """One build of the RTL in Icarus, running its planned cases into the results file."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build_dir = folder / f"sim_build_{build}"
    runner.build(sources=sorted(Path(rtl).glob("*.sv")), hdl_toplevel="sahclk_logic", build_dir=build_dir,
                 parameters=parameters, timescale=("1ps", "1ps"), build_args=["-g2012"], always=True,
                 log_file=folder / f"build_{build}.log")
    # The runner exits when a cocotb test fails, and the reset test fails on an unknown output;
    # the results file then says what happened, and an incomplete one is an error in summary()
    try:
        runner.test(test_module="testbench", hdl_toplevel="sahclk_logic", build_dir=build_dir,
                    test_dir=folder, log_file=folder / f"sim_{build}.log", seed=1,
                    extra_env={"LOGIC_RESULTS": str(results), "LOGIC_BUILD": build,
                               "LOGIC_CORNERS": " ".join(corners), "LOGIC_CASES": " ".join(cases)})
    except SystemExit:
        pass
    if not results.exists():
        raise RuntimeError(f"the simulation wrote no results; see {folder / f'sim_{build}.log'}")
    data = json.loads(results.read_text())
    if "reset" not in data or not data.get("complete"):
        raise RuntimeError(f"the simulation of build {build} ended before every test had run")
    return data


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="plant corner (repeatable); default: tt, ss_hot and ff_cold")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL; default: rtl/")
    parser.add_argument("--out", help="work folder; default: $SIGNOFF_DIR or build/logic/bench")
    arguments = parser.parse_args()
    corners = arguments.corner or ["tt", "ss_hot", "ff_cold"]
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # cocotb hands the simulator this process's sys.path
    sys.path[:0] = [str(FOLDER), str(ROOT)]
    plan = load("plan")
    planned = [case.record() for case in plan.plan(corners, arguments.case or ())]
    planned_file = folder / "logic_planned.json"
    planned_file.unlink(missing_ok=True)
    planned_file.write_text(json.dumps(planned, indent=1))

    merged = {"cases": [], "complete": True}
    for build in sorted({case["build"] for case in planned} | {"default"}):
        results = folder / f"logic_results_{build}.json"
        results.unlink(missing_ok=True)
        data = simulate(folder, build, plan.BUILDS[build], corners, arguments.case or [], results, arguments.rtl)
        merged["cases"] += data["cases"]
        if build == "default":
            merged["reset"] = data["reset"]
    for line in summary(json.loads(planned_file.read_text()), merged, stale_parameters(corners)):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

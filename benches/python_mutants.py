#!/usr/bin/env python3
"""Runs the test suite on every single-line mutant of model/ and sahclk/ and says which the tests caught."""

import argparse
import importlib.util
import os
import re
import shutil
import signal
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MUTANTS = ROOT / "tests" / "cases" / "model_mutants.toml"
OUT = ROOT / "build" / "model-mutants"

# Everything the tests read: the code, the cells and benches they build decks from, the RTL
# they check against the model, signoff's configuration and the layout's netlist merger
TREE = ("model", "sahclk", "tests", "rtl", "cells", "benches", "signoff", "layout", "doc")

# The runner's own tests check every mutant against the tree, which the mutant has just changed,
# so they are left out of the mutated runs
OWN_TESTS = "tests/test_python_mutants.py"

MOST_JOBS = 3
BASELINE = "unmutated"

# The suite takes about 20 s, so one still running after 15 minutes has hung on its mutant
TIMEOUT = 900


# benches/ is no package, so the logic runner's loader and line replacement come by path
def _logic_mutants():
    spec = importlib.util.spec_from_file_location("logic_mutants", ROOT / "benches" / "logic" / "mutants.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


_logic = _logic_mutants()
load, mutate, MutantError = _logic.load, _logic.mutate, _logic.MutantError


def summary(output):
    """Counts of pytest's last summary line, e.g. {"failed": 1, "passed": 40}."""
    lines = re.findall(r"^=*\s*(\d+ \w+(?:, \d+ \w+)*) in [\d.]+s\b", output, re.M)
    if not lines:
        return {}
    return {word: int(count) for count, word in re.findall(r"(\d+) (\w+)", lines[-1])}


def verdict(returncode, output):
    """caught, survived or broken, with the number of failed tests, from pytest's exit status and summary.

    Only failed tests count as a catch. Errors alone (in collection or setup), a run with nothing
    passed, or any other exit status is broken: the mutant then says nothing about the tests.
    """
    counts = summary(output)
    failed = counts.get("failed", 0)
    errors = counts.get("error", 0) + counts.get("errors", 0)
    if returncode == 1 and failed:
        return "caught", failed
    if returncode == 0 and counts.get("passed", 0) and not failed and not errors:
        return "survived", 0
    return "broken", None


def copy_tree(source, work):
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    for name in TREE:
        shutil.copytree(source / name, work / name, ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))


def pytest(work):
    """The suite in a copied tree, one BLAS thread, its own temporary folder; exit status and output."""
    command = [sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", "--ignore", OWN_TESTS,
               "--basetemp", str(work / "pytest-tmp"), "tests"]
    environment = {**os.environ, "OPENBLAS_NUM_THREADS": "1", "PYTHONPATH": str(work), "PYTHONDONTWRITEBYTECODE": "1"}
    # A new session, so that a run past its time is stopped with the ngspice runs it started
    process = subprocess.Popen(command, cwd=work, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        return None, output + f"\nstopped after {TIMEOUT} s\n"
    return process.returncode, output


def judged(work):
    returncode, output = pytest(work)
    (work / "pytest.log").write_text(output)
    outcome, failed = verdict(returncode, output)
    note = "" if outcome != "broken" else ("timed out" if returncode is None else f"pytest exited {returncode}")
    return outcome, failed, note


def baseline(folder):
    """The suite on a plain copy of the tree, which must pass for any mutant to be judged.

    The mutants are copied from this copy, not from the tree, so that all of them are judged
    against the one tree that passed even while the tree is being edited.
    """
    work = folder / BASELINE
    copy_tree(ROOT, work)
    return judged(work)


def run(mutant, folder, source=None):
    """The suite on a copy of the baseline with one mutant applied: outcome, failed tests and a note."""
    work = folder / mutant["name"]
    copy_tree(source or folder / BASELINE, work)
    try:
        if not str(mutant.get("file", "")).startswith(("model/", "sahclk/")) or not (work / mutant["file"]).is_file():
            raise MutantError(f"{mutant['name']}: {mutant.get('file')} is no file of model/ or sahclk/")
        target = work / mutant["file"]
        target.write_text(mutate(target.read_text(), mutant))
    except (MutantError, KeyError) as error:
        (work / "pytest.log").write_text(f"not applied: {error}\n")
        return "broken", None, f"not applied: {error}"
    return judged(work)


def report_line(name, outcome, failed, note):
    detail = f" ({failed} failed)" if failed else (f" ({note})" if note else "")
    return f"mutant {name}: {outcome}{detail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help=f"suites run at once, 1 to {MOST_JOBS}")
    parser.add_argument("--only", action="append", metavar="NAME", help="run only this mutant (repeatable)")
    parser.add_argument("--out", default=str(OUT), help="work folder; the figures go beside it as <folder>.txt")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= MOST_JOBS:
        parser.error(f"--jobs must be 1 to {MOST_JOBS}")
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    mutants = load(MUTANTS)
    if any(mutant["name"] == BASELINE for mutant in mutants):
        raise MutantError(f"no mutant may be named {BASELINE}")
    unknown = sorted(set(arguments.only or ()) - {mutant["name"] for mutant in mutants})
    if unknown:
        raise MutantError(f"no mutant named {', '.join(unknown)}")
    mutants = [mutant for mutant in mutants if not arguments.only or mutant["name"] in arguments.only]

    # A suite that already fails would make every mutant look caught
    outcome, _, note = baseline(folder)
    if outcome != "survived":
        print(f"the tests do not pass on the tree as it is ({note or outcome}); see {folder / BASELINE / 'pytest.log'}",
              file=sys.stderr)
        return 1

    lines, outcomes = [], []
    with ThreadPoolExecutor(arguments.jobs) as pool:
        for mutant, result in zip(mutants, pool.map(lambda mutant: run(mutant, folder), mutants)):
            outcomes.append(result[0])
            lines.append(report_line(mutant["name"], *result))
            print(lines[-1], flush=True)
    totals = [f"mutants = {len(outcomes)}"] + [f"{outcome} = {outcomes.count(outcome)}"
                                               for outcome in ("caught", "survived", "broken")]
    print("\n".join(totals))
    (folder.parent / f"{folder.name}.txt").write_text("\n".join(lines + totals) + "\n")
    return 1 if "broken" in outcomes or not outcomes else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Runs the logic bench on every single-line mutant of the RTL and says which the bench caught."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MUTANTS = ROOT / "tests" / "cases" / "logic_mutants.toml"


class MutantError(ValueError):
    """A mutant that does not apply to the RTL as it is."""


def load(path=MUTANTS):
    mutants = tomllib.loads(Path(path).read_text())["mutant"]
    names = [mutant["name"] for mutant in mutants]
    if len(set(names)) != len(names):
        raise MutantError("two mutants share a name")
    return mutants


def mutate(text, mutant):
    """The file's text with the mutant's line replaced; the line must be there once, or at the occurrence named."""
    lines = text.split("\n")
    places = [index for index, line in enumerate(lines) if line == mutant["find"]]
    occurrence = mutant.get("occurrence")
    if occurrence is None and len(places) != 1:
        raise MutantError(f"{mutant['name']}: the line occurs {len(places)} times in {mutant['file']}")
    if occurrence is not None and not 1 <= occurrence <= len(places):
        raise MutantError(f"{mutant['name']}: no occurrence {occurrence} of the line in {mutant['file']}")
    if "\n" in mutant["replace"] or mutant["replace"] == mutant["find"]:
        raise MutantError(f"{mutant['name']}: the replacement is not one changed line")
    index = places[(occurrence or 1) - 1]
    lines[index] = mutant["replace"]
    return "\n".join(lines)


def verdict(output, returncode):
    """caught, survived or broken, and the failure count, from the logic bench's printed lines.

    A bench that stopped with an error, or printed no failure count, is broken: the mutant then
    says nothing about the bench.
    """
    figures = dict(re.findall(r"^(failures|unknown_outputs|cases) = (\d+)$", output, re.M))
    if returncode != 0 or set(figures) != {"failures", "unknown_outputs", "cases"} or int(figures["cases"]) == 0:
        return "broken", None
    failures = int(figures["failures"]) + int(figures["unknown_outputs"])
    return ("caught" if failures else "survived"), failures


def run(mutant, folder):
    """The bench on a copy of rtl/ with one mutant applied."""
    work = folder / mutant["name"]
    shutil.rmtree(work, ignore_errors=True)
    shutil.copytree(ROOT / "rtl", work / "rtl")
    target = work / mutant["file"]
    target.write_text(mutate(target.read_text(), mutant))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--rtl", str(work / "rtl"),
                           "--out", str(work / "bench")], capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})
    (work / "bench.log").write_text(done.stdout + done.stderr)
    return verdict(done.stdout, done.returncode)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "logic-mutants"), help="work folder")
    parser.add_argument("--jobs", type=int, default=4, help="benches run at once")
    parser.add_argument("--mutant", action="append", help="run only this mutant (repeatable)")
    arguments = parser.parse_args()
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    mutants = [mutant for mutant in load() if not arguments.mutant or mutant["name"] in arguments.mutant]
    if not mutants:
        raise MutantError("no mutant to run")
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda mutant: run(mutant, folder), mutants))
    for mutant, (outcome, failures) in zip(mutants, results):
        print(f"mutant {mutant['name']}: {outcome}" + (f" ({failures} failures)" if failures else ""))
    counts = {outcome: sum(result[0] == outcome for result in results) for outcome in ("caught", "survived", "broken")}
    print(f"mutants = {len(mutants)}")
    for outcome, count in counts.items():
        print(f"{outcome} = {count}")
    return 1 if counts["broken"] else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

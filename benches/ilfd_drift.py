#!/usr/bin/env python3
"""Injection-locked divider after calibration: its lock range once the die has moved to the other temperature end."""

import argparse
import os
import sys
from pathlib import Path

from sahclk import drift, spice


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()

    # Cells from signoff only, since the divider must be the extracted one
    if not os.environ.get("SIGNOFF_NETLIST") or not os.environ.get("SIGNOFF_DIR"):
        raise spice.SimulationError("run it through signoff, which gives $SIGNOFF_NETLIST and $SIGNOFF_DIR")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    drift.extracted_divider(netlist, spice.ROOT / "signoff" / "sahclk.toml")

    # Every case sets its own device corner, supply and temperatures, so signoff's header is not used
    chosen = drift.cases()
    results = drift.measure_all(chosen, netlist, Path(os.environ["SIGNOFF_DIR"]) / "runs")

    for case, result in zip(chosen, results):
        searched, walked = drift.temperature_label(case.searched), drift.temperature_label(case.walked)
        print(f"{case.name}_channel_ghz = {case.channel / 1e9:.4f}")
        print(f"{case.name}_code_low = {min(result['codes'])}")
        print(f"{case.name}_code_high = {max(result['codes'])}")
        for code, entry in result["codes"].items():
            label = f"{case.name}_code{code}"
            print(f"{label}_ring_free_{searched}_ghz = {entry['free_searched'] / 1e9:.4f}")
            print(f"{label}_ring_free_{walked}_ghz = {entry['free_walked'] / 1e9:.4f}")
            for word in ("low", "high"):
                print(f"{label}_{word}_ghz = {entry[word]['edge'] / 1e9:.4f}")
                print(f"{label}_{word}_held = {int(entry[word]['held'])}")
            print(f"{label}_margin_pct = {entry['margin']:.2f}")
        print(f"{case.name}_margin_pct = {result['margin'][0]:.2f}")

    # A side that held to drift.BEYOND past the channel makes the margin a bound of that size
    print(f"drift_margin_min_pct = {drift.least((result['margin'][0], case.name) for case, result in zip(chosen, results))[0]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

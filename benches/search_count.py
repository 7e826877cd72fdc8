#!/usr/bin/env python3
"""Divider search: fb from the divide-by-16 counted against the free-running divider at every trim code."""

import argparse
import os
import sys
from pathlib import Path

from sahclk import drift, search_count, spice


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="development corner (tt, ss_hot, ff_cold); default: signoff's")
    name = parser.parse_args().corner
    corner = spice.Corner(name, "search_count")

    # The drawn divider is the one the search counts
    if name is None and os.environ.get("SIGNOFF_NETLIST"):
        drift.extracted_divider(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), spice.ROOT / "signoff" / "sahclk.toml")

    figures = search_count.sweep(corner, os.environ.get("PDK_ROOT", "/opt/pdk"))
    for code, entry in sorted(figures.items()):
        print(f"* code {code}: {entry['hertz'] / 1e9:.4f} GHz, {entry['swing']:.3f} V differential peak, "
              f"{'counted' if entry['counted'] else 'miscounted'}")
    wrong = [code for code, entry in figures.items() if not entry["counted"]]
    print(f"miscounted_codes = {len(wrong)}")
    if wrong:
        print(f"* fb miscounts at codes {', '.join(map(str, sorted(wrong)))}")
    print(f"free_running_code0_ghz = {figures[0]['hertz'] / 1e9:.4f}")
    print(f"free_running_code63_ghz = {figures[63]['hertz'] / 1e9:.4f}")
    print(f"divided_highest_ghz = {search_count.divided_highest(figures) / 1e9:.4f}")
    print(f"swing_min_v = {min(entry['swing'] for entry in figures.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

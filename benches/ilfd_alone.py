#!/usr/bin/env python3
"""Injection-locked divider cell alone: its lock range at every searchable code, driven at 0.9 and 1.5 V."""

import argparse
import os
import sys

from sahclk import divider, spice

REFERENCE_ENDS = (45.8e6, 48.0e6)
SWINGS = (0.9, 1.5)


def label(value, unit):
    return f"{value:.1f}".replace(".", "p") + unit


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="development corner (tt, ss_hot, ff_cold); default: signoff's")
    name = parser.parse_args().corner

    # The cell's own configuration gives its corners no reference, and the bench needs none
    if name is None and os.environ.get("SIGNOFF_HEADER"):
        os.environ.setdefault("SIGNOFF_FREF", "nan")
    corner = spice.Corner(name, "ilfd_alone")

    # Search on the free-running cell
    measured, channels = {}, {}
    for reference in REFERENCE_ENDS:
        found = divider.search(corner, reference, measured, divider.alone_circuit)
        for code in found:
            channels.setdefault(code, 32 * reference)
        print(f"code_low_{label(reference / 1e6, 'mhz')} = {min(found)}")
        print(f"code_high_{label(reference / 1e6, 'mhz')} = {max(found)}")
    for code in (0, 63):
        if code not in measured:
            measured[code] = divider.free_running(corner, code, divider.alone_circuit)
        print(f"free_running_code{code}_ghz = {measured[code] / 1e9:.4f}")

    # Both edges at every such code and swing
    ranges, current = [], 0.0
    for code, channel in sorted(channels.items()):
        print(f"code{code}_channel_ghz = {channel / 1e9:.4f}")
        for swing in SWINGS:
            edges = []
            for side, word in ((-1, "low"), (+1, "high")):
                tag = f"code{code}_{label(swing, 'v')}_{word}"
                result = divider.walk(corner, code, swing, channel, side, tag, build=divider.alone_circuit,
                                      limits=divider.ALONE_LIMITS)
                edges += [result["edge"], result["held"]]
                current = max(current, result["current"])
                print(f"{tag}_ghz = {result['edge'] / 1e9:.4f}")
                print(f"{tag}_held = {int(result['held'])}")
            ranges.append(tuple(edges))

    # A side whose walk held to the sweep's end is a bound, and its real edge lies further out
    low, low_held, high, high_held = divider.worst(ranges)
    print(f"lock_low_ghz = {low / 1e9:.4f}")
    print(f"lock_low_held = {int(low_held)}")
    print(f"lock_high_ghz = {high / 1e9:.4f}")
    print(f"lock_high_held = {int(high_held)}")
    print(f"lock_excess_pct = {divider.lock_excess((low, high) for low, _, high, _ in ranges):.3f}")
    print(f"ilfd_current_ma = {current * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Injection-locked divider: searched codes at both reference ends and their lock edges at the tank's swing."""

import argparse
import sys

from sahclk import divider, loop, spice

REFERENCE_ENDS = (45.8e6, 48.0e6)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="development corner (tt, ss_hot, ff_cold); default: signoff's")
    corner = spice.Corner(parser.parse_args().corner, "ilfd")

    band, bands = loop.band_search(corner, ())
    swing = min(peak for _, peak in bands.values())
    print(f"tank_swing_min_v = {swing:.3f}")

    measured, codes = {}, set()
    corner_reference = corner.fref
    for reference in REFERENCE_ENDS:
        corner.fref = reference
        found, measured = loop.divider_search(corner, (), band, reachable=True, measured=measured)
        codes.update(found)
        label = f"{reference / 1e6:.1f}".replace(".", "p")
        print(f"code_low_{label}mhz = {min(found)}")
        print(f"code_high_{label}mhz = {max(found)}")
    corner.fref = corner_reference
    for code in (0, 63):
        if code not in measured:
            measured[code] = loop.free_running(corner, (), band, code)
        print(f"free_running_code{code}_ghz = {measured[code] / 1e9:.4f}")

    # Free-running frequency rises with the code, so the highest code that either search can
    # end on has the highest low edge and the lowest code the lowest high edge
    low_code, high_code = max(codes), min(codes)
    for code in (low_code, high_code):
        if code not in measured:
            measured[code] = loop.free_running(corner, (), band, code)
    low = divider.lock_edge(corner, low_code, swing, 2 * measured[low_code], -1)
    high = divider.lock_edge(corner, high_code, swing, 2 * measured[high_code], +1)
    print(f"lock_low_code = {low_code}")
    print(f"lock_high_code = {high_code}")
    print(f"lock_low_ghz = {low / 1e9:.4f}")
    print(f"lock_high_ghz = {high / 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

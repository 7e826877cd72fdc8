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

    lows, highs = [], []
    for code in sorted(codes):
        low, high = divider.lock_range(corner, code, swing)
        if low is None:
            raise divider.waveform.MeasurementError(f"the divider locks nowhere in the sweep at code {code}")
        print(f"lock_code{code}_low_ghz = {low / 1e9:.4f}")
        print(f"lock_code{code}_high_ghz = {high / 1e9:.4f}")
        lows.append(low)
        highs.append(high)
    print(f"lock_low_ghz = {max(lows) / 1e9:.4f}")
    print(f"lock_high_ghz = {min(highs) / 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Whole loop on transistors: presets from the searches, then a 30 degree reference step."""

import argparse
import sys

from sahclk import loop, spice


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="development corner (tt, ss_hot, ff_cold); default: signoff's")
    parser.add_argument("--behavioural", default="", help="blocks to run as behavioural stand-ins")
    arguments = parser.parse_args()
    behavioural = arguments.behavioural.split()
    corner = spice.Corner(arguments.corner, "loop-" + ("-".join(behavioural) or "transistors"))

    band, _ = loop.band_search(corner, behavioural)
    vctrl, slope = loop.control_voltage(corner, behavioural, band)
    trim, _ = loop.divider_search(corner, behavioural, band)
    result = loop.locked_run(corner, behavioural, band, trim, vctrl, slope)

    print(f"band = {band}")
    print(f"ilfd_code = {trim}")
    print(f"vctrl_preset_v = {result['vctrl']:.4f}")
    print(f"preset_frequency_error_pct = {result['idle_error'] * 100:.3f}")
    print(f"vctrl_end_v = {result['vctrl_end']:.4f}")
    print(f"lock_error_ps = {result['lock_error'] * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

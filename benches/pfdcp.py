#!/usr/bin/env python3
"""Detector and pump: static phase error over the control window, ripple and reference spur."""

import argparse
import os
import sys

from sahclk import loop, pump, spice


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="development corner (tt, ss_hot, ff_cold); default: signoff's")
    corner = spice.Corner(parser.parse_args().corner, "pfdcp")

    errors = pump.static_phase_error(pump.net_charge(corner))
    for volts, error in errors.items():
        print(f"phase_error_{round(volts * 100)}_ps = {error * 1e12:.2f}")
    print(f"static_phase_error_ps = {max(abs(error) for error in errors.values()) * 1e12:.2f}")

    # A mismatch sample is judged on its phase error alone
    if os.environ.get("SIGNOFF_SEED"):
        return

    band, _ = loop.band_search(corner, ())
    spurs = []
    for volts in pump.WINDOW:
        (low, _), (high, _) = loop.oscillator(corner, (), [(band, volts - 0.05), (band, volts + 0.05)], name="gain")
        kvco = (high - low) / 0.1
        amplitude = pump.ripple(corner, volts, errors[volts], pump.FILTER_NODES)
        spurs.append(pump.spur_dbc(amplitude, kvco, corner.fref))
        print(f"kvco_{round(volts * 100)}_mhz_per_v = {kvco / 1e6:.1f}")
        print(f"ripple_{round(volts * 100)}_uv = {amplitude * 1e6:.2f}")
    print(f"spur_dbc = {max(spurs):.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

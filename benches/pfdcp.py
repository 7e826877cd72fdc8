#!/usr/bin/env python3
"""Detector and pump: static phase error over the control window, pump currents, device voltages, ripple and reference spur."""

import argparse
import os
import sys

from sahclk import loop, pump, spice


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="development corner (tt, ss_hot, ff_cold); default: signoff's")
    corner = spice.Corner(parser.parse_args().corner, "pfdcp")

    charges = pump.net_charge(corner)
    errors = pump.static_phase_error(charges)
    for volts, error in errors.items():
        print(f"phase_error_{round(volts * 100)}_ps = {error * 1e12:.2f}")
    print(f"static_phase_error_ps = {max(abs(error) for error in errors.values()) * 1e12:.2f}")

    # A mismatch sample is judged on its phase error alone
    if os.environ.get("SIGNOFF_SEED"):
        return

    volts, up, down = pump.pump_currents(corner)
    print(f"pump_up_ua = {pump.current_at(volts, up, 0.85) * 1e6:.1f}")
    print(f"pump_down_ua = {pump.current_at(volts, down, 0.85) * 1e6:.1f}")
    print(f"pump_current_ua = {(pump.current_at(volts, up, 0.85) + pump.current_at(volts, down, 0.85)) / 2 * 1e6:.1f}")
    print(f"pump_mismatch_pct = {pump.mismatch_pct(up, down):.2f}")

    stress, supplies = pump.device_voltages(corner)
    print(f"pfd_supply_ma = {supplies['pfd'] * 1e3:.3f}")
    print(f"pump_supply_ma = {supplies['pump'] * 1e3:.3f}")
    for name, (peak, device, pair) in stress.items():
        print(f"largest {name} device voltage: {pair} of {device}", file=sys.stderr)
        print(f"{name}_device_voltage_max_v = {peak:.3f}")
    print(f"device_voltage_max_v = {max(peak for peak, _, _ in stress.values()):.3f}")

    band, _ = loop.band_search(corner, ())
    print(f"band = {band}")
    spurs = []
    for volts in pump.WINDOW:
        (low, _), (high, _) = loop.oscillator(corner, (), [(band, volts - 0.05), (band, volts + 0.05)], name="gain")
        kvco = (high - low) / 0.1
        null, amplitude = pump.ripple(corner, band, volts, errors[volts])
        spurs.append(pump.spur_dbc(amplitude, kvco, corner.fref))
        print(f"kvco_{round(volts * 100)}_mhz_per_v = {kvco / 1e6:.1f}")
        print(f"filter_null_{round(volts * 100)}_ps = {null * 1e12:.2f}")
        print(f"ripple_{round(volts * 100)}_uv = {amplitude * 1e6:.2f}")
    print(f"spur_dbc = {max(spurs):.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Injection-locked divider: the codes its search can select at both reference ends, and their lock ranges at the tank's least and largest swing."""

import argparse
import sys

from sahclk import divider, spice

REFERENCE_ENDS = (45.8e6, 48.0e6)

# Control voltage window of the loop
CONTROL_ENDS = (0.4, 1.3)


def label(reference):
    return f"{reference / 1e6:.1f}".replace(".", "p")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="development corner (tt, ss_hot, ff_cold); default: signoff's")
    corner = spice.Corner(parser.parse_args().corner, "ilfd")

    # Tank swing over every band and the control window
    swings = divider.tank_swings(corner, CONTROL_ENDS)
    swing = {"least": min(swings.values()), "largest": max(swings.values())}
    print(f"tank_swing_min_v = {swing['least']:.4f}")
    print(f"tank_swing_max_v = {swing['largest']:.4f}")

    # Divider search with the oscillator off and the injection gate biased
    measured, channels, searched = {}, {}, {}
    for reference in REFERENCE_ENDS:
        found = divider.search(corner, reference, measured)
        searched[reference] = sorted(found)
        for code in found:
            channels.setdefault(code, 32 * reference)
        print(f"code_low_{label(reference)}mhz = {min(found)}")
        print(f"code_high_{label(reference)}mhz = {max(found)}")
    for code in (0, 63):
        if code not in measured:
            measured[code] = divider.free_running(corner, code)
        print(f"free_running_code{code}_ghz = {measured[code] / 1e9:.4f}")

    # Both edges at every such code and swing, walked out from the channel
    names = divider.node_probes(corner.netlist, "ilfd", "xilfd", divider.CONNECTIONS)
    probes = sorted({probe for probe in names.values() if probe is not None} - set(divider.PROBES))
    ranges, voltage, current = [], 0.0, 0.0
    for code, channel in sorted(channels.items()):
        print(f"code{code}_channel_ghz = {channel / 1e9:.4f}")
        for name, volts in swing.items():
            edges = {}
            for side, word in ((-1, "low"), (+1, "high")):
                result = divider.walk(corner, code, volts, channel, side, f"walk{code}{name}{word}",
                                      probes if name == "largest" else ())
                edges[word] = result
                current = max(current, result["current"])
                if name == "largest":
                    voltage = max(voltage, divider.device_voltage_max(corner.netlist, "ilfd", names, result["table"]))
                print(f"code{code}_{name}_{word}_ghz = {result['edge'] / 1e9:.4f}")
                print(f"code{code}_{name}_{word}_held = {int(result['held'])}")
                print(f"code{code}_{name}_{word}_pct = {(result['edge'] / channel - 1) * 100:.2f}")
            ranges.append((edges["low"]["edge"], edges["low"]["held"], edges["high"]["edge"], edges["high"]["held"]))

    # Lock phase against the ring's bias current at the least swing, where the injection holds it least
    slopes = {}
    for reference, codes in searched.items():
        for code in codes:
            case = f"{label(reference)}mhz_code{code}"
            result = divider.bias_step_run(corner, code, swing["least"], 32 * reference, f"slope_{case}")
            slopes[case] = result["steps"]
            for entry in result["steps"]:
                word = "up" if entry["sign"] > 0 else "down"
                print(f"bias_slope_{case}_{word}_ps_per_pct = {entry['slope'] * 1e12:.4f}")
                print(f"bias_step_{case}_{word}_pct = {entry['percent']:.4f}")
    slope, case = divider.largest_slope(slopes)
    print(f"bias_slope_ps_per_pct = {slope * 1e12:.4f}")
    print(f"Largest bias slope at {case}")

    low, low_held, high, high_held = divider.worst(ranges)
    print(f"lock_low_ghz = {low / 1e9:.4f}")
    print(f"lock_low_held = {int(low_held)}")
    print(f"lock_high_ghz = {high / 1e9:.4f}")
    print(f"lock_high_held = {int(high_held)}")
    print(f"lock_excess_pct = {divider.lock_excess((low, high) for low, _, high, _ in ranges):.3f}")
    print(f"device_voltage_max_v = {voltage:.4f}")
    print(f"ilfd_current_ma = {current * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

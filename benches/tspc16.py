#!/usr/bin/env python3
"""Divide-by-16: division over the divide-by-2's whole free-running range, its current and device voltages."""

import argparse
import sys

import numpy as np

from sahclk import blocks, loop, spice, waveform

SWEEP = np.round(np.arange(0.4e9, 1.4e9 + 1, 0.1e9))
CURRENT_AT = 0.75e9
RATIO = 16

# The divide-by-2's outputs swing from about vdd - 0.17 V down to vdd - 1.08 V, so the bench
# drives a little less than that, 0.8 V a side
HIGH_BELOW_VDD, LOW_BELOW_VDD = 0.2, 1.0
SOURCE_RESISTANCE = 200
EDGE = 100e-12

SETTLE_PERIODS, WINDOW_PERIODS = 2, 4

# Trap integration rings for several steps after the input stage's 30 ps edges when the step is
# a fiftieth of a slow input cycle, and reads about 0.1 V of false overshoot, so the step is held
# to 20 ps
LARGEST_STEP = 20e-12

PORTS = "inp inn out vdd vss"


def counted_clock(time, clock, divided, level_divided, start):
    """The clock, or its inverse, whose rising crossings lie farther from the divided output's rising edges.

    The output edge can settle within a picosecond of an input crossing (ss_hot at 1.4 GHz). The
    input stage's bias drifts for the first tens of nanoseconds and moves the edge a few picoseconds
    across that crossing, so one period would count 15. The crossings half an input cycle away show
    only a real miscount.
    """
    edges = waveform.crossings(time, divided, level_divided, "rise")
    edges = edges[edges >= start]
    if edges.size == 0:
        raise waveform.MeasurementError(f"no divided edges after {start:.3g} s")
    distance = {}
    for sign, edge in ((1, "rise"), (-1, "fall")):
        clock_edges = waveform.crossings(time, clock, 0.0, edge)
        if clock_edges.size < 2:
            raise waveform.MeasurementError(f"the clock has fewer than two {edge} crossings")
        distance[sign] = np.min(np.abs(edges[:, None] - clock_edges[None, :]))
    sign = max(distance, key=distance.get)
    return sign * clock


def clock(name, node, corner, frequency, delay):
    period = 1 / frequency
    high, low = corner.vdd - HIGH_BELOW_VDD, corner.vdd - LOW_BELOW_VDD
    return f"V{name} {node} 0 PULSE({low:.4f} {high:.4f} {delay:.5e} {EDGE:.1e} {EDGE:.1e} {period / 2 - EDGE:.5e} {period:.5e})"


def circuit(corner, frequency):
    vdd = corner.vdd
    lines = [f"Vdd vdd 0 {vdd}", "Vdivider_supply vdd vdd_divider 0",
             clock("inp", "source_p", corner, frequency, 0), clock("inn", "source_n", corner, frequency, 0.5 / frequency),
             f"Rinp source_p inp {SOURCE_RESISTANCE}", f"Rinn source_n inn {SOURCE_RESISTANCE}",
             "Xtspc inp inn fb vdd_divider 0 tspc16",
             # Loop load: the detector's feedback input, held in reset, and the routes
             "Xpfd 0 fb 0 up upb dn dnb phase_ok vdd 0 pfd",
             "Cw_divp inp 0 10f", "Cw_divn inn 0 10f", "Cw_fb fb 0 20f"]
    preset = [(node.replace("xpll.xtspc.", "xtspc."), vdd * share) for node, share in loop.STATE["tspc16"]]
    lines.append(".ic " + " ".join(f"v({node})={volts:.4g}" for node, volts in preset))
    return lines


def runs(frequencies, corner):
    """Alter lines, largest step and stop of each run: 50 steps an input cycle and at most LARGEST_STEP, settling plus the judged periods."""
    vdd = corner.vdd
    high, low = vdd - HIGH_BELOW_VDD, vdd - LOW_BELOW_VDD
    found = []
    for frequency in frequencies:
        period = 1 / frequency
        pulse = f"{low:.4f} {high:.4f} {{}} {EDGE:.1e} {EDGE:.1e} {period / 2 - EDGE:.5e} {period:.5e}"
        alters = [f"alter @vinp[pulse] = [ {pulse.format(0)} ]", f"alter @vinn[pulse] = [ {pulse.format(f'{period / 2:.5e}')} ]"]
        stop = (SETTLE_PERIODS + WINDOW_PERIODS + 0.5) * RATIO * period
        found.append((alters, min(period / 50, LARGEST_STEP), stop))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="development corner (tt, ss_hot, ff_cold); default: signoff's")
    corner = spice.Corner(parser.parse_args().corner, "tspc16")

    connections = dict(zip(PORTS.split(), ["inp", "inn", "fb", "vdd_divider", "0"]))
    vectors = blocks.probes(corner.netlist, "tspc16", "xtspc", connections)
    probes = sorted({"v(inp)", "v(inn)", "v(fb)", "i(vdivider_supply)"} | {vector for vector in vectors.values() if vector != "0"})
    frequencies = [*SWEEP, CURRENT_AT]
    tables = blocks.transients(corner, "tspc16", circuit(corner, frequencies[0]), runs(frequencies, corner), probes)

    dividing, device_max, device = [], 0.0, None
    for frequency, table in zip(frequencies, tables):
        time, clock_wave = table["time"], table["v(inp)"] - table["v(inn)"]
        start = SETTLE_PERIODS * RATIO / frequency
        try:
            counted = counted_clock(time, clock_wave, table["v(fb)"], corner.vdd / 2, start)
            counts = blocks.division_counts(time, counted, table["v(fb)"], 0.0, corner.vdd / 2, start)
            good = blocks.divides_by(counts, RATIO) and counts.size >= WINDOW_PERIODS - 1
        except waveform.MeasurementError as error:
            counts, good = str(error), False
        print(f"* {frequency / 1e9:.3f} GHz: {'divides by 16' if good else 'fails'} ({counts})")
        if frequency in SWEEP:
            dividing.append(good)
        volts, where = blocks.device_voltage_max(corner.netlist, "tspc16", vectors, table)
        if volts > device_max:
            device_max, device = volts, f"{where} at {frequency / 1e9:.3f} GHz"
        if frequency == CURRENT_AT:
            if not good:
                raise waveform.MeasurementError(f"the divider does not divide by 16 at {CURRENT_AT / 1e9} GHz")
            edges = waveform.crossings(time, table["v(fb)"], corner.vdd / 2, "rise")
            edges = edges[edges >= start]
            current = blocks.mean(time, table["i(vdivider_supply)"], edges[0], edges[-1])

    passed = [frequency for frequency, good in zip(SWEEP, dividing) if good]
    print(f"divide_low_ghz = {min(passed) / 1e9 if passed else 99:.3f}")
    print(f"divide_high_ghz = {max(passed) / 1e9 if passed else 0:.3f}")
    print(f"divide_failures = {dividing.count(False)}")
    print(f"tspc_current_ma = {current * 1e3:.4f}")
    print(f"* largest device voltage at {device}")
    print(f"device_voltage_max_v = {device_max:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

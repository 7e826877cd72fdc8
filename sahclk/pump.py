"""Detector and pump around the control window: static phase error, ripple and the reference spur."""

import numpy as np

from . import loop, waveform

WINDOW = (0.4, 0.85, 1.3)
OFFSETS = (-30e-12, 0.0, 30e-12)
CYCLES = 3

# Stand-in for the VCO's control input on the filter's output. The oscillator bench found 3.2 to
# 6.1 pF, so 1 pF leaves more ripple than the loop has and overstates the spur.
VCTRL_LOAD = "1p"

# Inner filter nodes, precharged with the output
FILTER_NODES = ["xfilter.zero"]


def blocks(corner, hold_output):
    """PFD and pump with their bias, clocks through 200 ohm with 100 ps edges, feedback late by {delay}."""
    vdd, period = corner.vdd, 1 / corner.fref
    width = period / 2 - 100e-12
    start = period / 4
    lines = [".param delay=0", f"Vdd vdd 0 {vdd}", f"Ven en 0 {vdd}", "Vhold hold 0 0",
             f"Vreference ref_source 0 PULSE(0 {vdd} {start:.6e} 100p 100p {width:.6e} {period:.6e})",
             "Rreference ref_source ref 200",
             f"Vfeedback fb_source 0 PULSE(0 {vdd} {{{start:.6e} + delay}} 100p 100p {width:.6e} {period:.6e})",
             "Rfeedback fb_source fb 200",
             "Xbias en iref_cp iref_vco iref_ilfd iref_buf vdd 0 bias",
             "Rvco iref_vco 0 10k",
             "Rilfd iref_ilfd 0 20k", "Rbuf iref_buf 0 20k",
             "Xpfd ref fb en up upb dn dnb phase_ok vdd 0 pfd",
             "Xpump up upb dn dnb iref_cp hold vmid out vdd 0 chargepump"]
    if hold_output:
        lines.append("Vout out 0 0.85")
    else:
        lines += ["Xfilter out vctrl 0 loopfilter", f"Cvco vctrl 0 {VCTRL_LOAD}"]
    return lines, start


def net_charge(corner):
    """Net charge into a held output over one late reference cycle, for each window point and offset."""
    period = 1 / corner.fref
    lines, start = blocks(corner, hold_output=True)
    points = [(volts, offset) for volts in WINDOW for offset in OFFSETS]
    runs = [[f"alterparam delay={offset:.4e}", "reset", f"alter vout dc={volts}"] for volts, offset in points]
    stop = start + (CYCLES - 0.5) * period
    tables = loop.transients(corner, "charge", lines, runs, f"{stop:.6e}", "10p", ["i(vout)"])
    charges = {}
    for point, table in zip(points, tables):
        time, current = table["time"], -table["i(vout)"]
        begin = start + (CYCLES - 2.5) * period
        window = (time >= begin) & (time <= begin + period)
        if np.count_nonzero(window) < 10:
            raise waveform.MeasurementError(f"too few samples in the counted cycle at {point}")
        charges[point] = float(np.trapezoid(current[window], time[window]))
    return charges


def static_phase_error(charges):
    """Feedback offset at which the net charge is zero, at each window point, from a straight-line fit."""
    errors = {}
    for volts in WINDOW:
        offsets = np.array(OFFSETS)
        values = np.array([charges[volts, offset] for offset in OFFSETS])
        slope, intercept = np.polyfit(offsets, values, 1)
        if slope >= 0:
            raise waveform.MeasurementError(f"at {volts} V a later feedback edge gives no less charge: slope {slope:.3g} C/s")
        errors[volts] = -intercept / slope
    return errors


def spur_dbc(ripple_volts, kvco_hz_per_volt, reference_hz):
    """Reference spur of a sinusoidal control ripple of that amplitude, narrow-band FM."""
    if ripple_volts < 0 or kvco_hz_per_volt <= 0 or reference_hz <= 0:
        raise ValueError("ripple, gain and reference must be positive")
    index = kvco_hz_per_volt * ripple_volts / reference_hz
    return 20 * np.log10(max(index / 2, 1e-12))


def fundamental(time, value, period):
    """Amplitude of the component at 1/period over the last whole period, less a steady drift."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    window = time >= time[-1] - period
    if np.count_nonzero(window) < 16:
        raise waveform.MeasurementError("too few samples in the last period")
    grid = np.linspace(time[-1] - period, time[-1], 512, endpoint=False)
    samples = np.interp(grid, time, value)
    # The periodic part repeats after one period, so the end-to-end change is the drift alone
    drift = (value[-1] - np.interp(time[-1] - period, time, value)) / period
    samples = samples - drift * (grid - grid[0])
    component = np.sum(samples * np.exp(-2j * np.pi * (grid - grid[0]) / period)) / grid.size
    return 2 * abs(component)


def ripple(corner, volts, delay, filter_nodes):
    """Control ripple amplitude at the reference rate, the filter precharged to volts and the feedback late by delay."""
    period = 1 / corner.fref
    lines, start = blocks(corner, hold_output=False)
    lines.append(".ic " + " ".join(f"v({node})={volts}" for node in ["out", "vctrl", *filter_nodes]))
    stop = start + (CYCLES + 0.75) * period
    table = loop.transients(corner, f"ripple_{round(volts * 100)}", lines, [[f"alterparam delay={delay:.4e}", "reset"]],
                            f"{stop:.6e}", "5p", ["v(vctrl)"])[0]
    return fundamental(table["time"], table["v(vctrl)"], period)

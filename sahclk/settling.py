"""The loop's two-run form: a settling run with the oscillator and dividers behavioural, and ten cycles on transistors."""

import math

import numpy as np

from . import loop, waveform

# Feedback edge from 0 to 100 %, as the benches' clocks and near the divide-by-16's own edge.
# A tanh edge of 146 ps from 10 to 90 % gave the detector 19 to 31 fC a cycle more than the
# pump's bench at the same crossing error (ss_hot), which moved the settling tail.
FEEDBACK_EDGE = 100e-12

# Pre-step cycles, and cycles after the settled point that the settling run adds beyond the model's figure
STEP_CYCLE = 5

# Cycles at the end of a run that give the settled error and the lock error
FINAL_CYCLES = 10

# Offset of the reference in the ten transistor cycles, so that the correction's sign shows
OFFSET = 40e-12


def oscillator_divider(curve, target, control_capacitance, fast_share, time_constant, vdd, well_resistance=0.0,
                       pin_capacitance=0.0):
    """Behavioural oscillator and dividers as one subcircuit, fitted to the corner's benches.

    The excess phase x (node `excess`, in oscillator cycles) integrates the
    frequency's distance from 32 times the reference, so the node stays a few
    cycles large and the simulator's tolerances act on the error rather than on
    a growing total phase. The AC-coupled varactors make the gain step, so the
    control voltage that tunes is the wells' voltage less fast_share of its
    high-passed part. The wells hang on vctrl behind well_resistance, beside the
    pin's own capacitance.
    """
    volts, frequencies = (np.asarray(values, dtype=float) for values in curve)
    if volts.size < 2 or volts.shape != frequencies.shape or np.any(np.diff(volts) <= 0):
        raise ValueError("the tuning curve needs at least two points in rising control voltage")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("the tuning curve must rise with the control voltage")
    if not (control_capacitance > 0 and 0 <= fast_share < 1 and time_constant > 0):
        raise ValueError("control capacitance and time constant must be positive and the fast share in [0, 1)")
    if not (well_resistance >= 0 and pin_capacitance >= 0):
        raise ValueError("the wells' resistance and the pin's capacitance cannot be negative")
    table = ", ".join(f"{v:.5g}, {(f - target) / 1e6:.6g}" for v, f in zip(volts, frequencies))
    reference = target / 32
    wells = "wells" if well_resistance > 0 else "vctrl"
    feed = [f"Rwells vctrl wells {well_resistance:.6g}"] if well_resistance > 0 else []
    feed += [f"Cpin vctrl vss {pin_capacitance:.4g}"] if pin_capacitance > 0 else []
    return "\n".join([
        ".subckt oscillator_divider vctrl fb vss",
        *feed,
        f"Cinput {wells} vss {control_capacitance:.4g}",
        f"Chighpass {wells} highpass 1p",
        f"Rhighpass highpass vss {time_constant / 1e-12:.6g}",
        f"Btuning tuning vss V = v({wells}, vss) - {fast_share:.4g} * v(highpass, vss)",
        "Cexcess excess vss 1n",
        f"Bexcess vss excess I = 1e-3 * pwl(v(tuning, vss), {table})",
        f"Bfeedback fb vss V = {vdd / 2:.4g} * (1 + max(-1, min(1, {1 / (math.pi * reference * FEEDBACK_EDGE):.5g} * "
        f"sin(6.283185307 * ({reference:.9g} * time + v(excess, vss) / 32)))))",
        ".ends oscillator_divider",
    ])


def settling_deck(corner, preset, first_edge, cycles, oscillator):
    """Bias, detector, pump and filter on transistors around the behavioural oscillator and dividers.

    The bias outputs that fed the oscillator, divider and buffer are loaded
    by resistors near their mirrors' input voltage, as in the pump's bench.
    """
    vdd, period = corner.vdd, 1 / corner.fref
    enable = f"PWL(0 0 {first_edge - period / 2:.6e} 0 {first_edge - period / 2 + 100e-12:.6e} {vdd})"
    reference = loop.reference_wave(corner, first_edge, cycles, STEP_CYCLE, loop.STEP_DEGREES)
    return [oscillator,
            f"Vdd vdd 0 {vdd}", f"Vbias_en bias_en 0 {vdd}", "Vhold hold 0 0", f"Vpfd_en pfd_en 0 {enable}",
            f"Vreference ref_source 0 {reference}", "Rreference ref_source ref 200",
            "Xbias bias_en iref_cp iref_vco iref_ilfd iref_buf vdd 0 bias",
            "Rvco iref_vco 0 10k", "Rilfd iref_ilfd 0 5k", "Rbuf iref_buf 0 20k",
            "Xpfd ref fb pfd_en up upb dn dnb phase_ok vdd 0 pfd",
            "Xpump up upb dn dnb iref_cp hold vmid pump_out vdd 0 chargepump",
            "Xfilter pump_out vctrl 0 loopfilter",
            "Xoscillator vctrl fb_source 0 oscillator_divider", "Rfeedback fb_source fb 200",
            "Cw_fb fb 0 20f", "Cw_up up 0 6f", "Cw_upb upb 0 6f", "Cw_dn dn 0 6f", "Cw_dnb dnb 0 6f",
            "Cw_pump_out pump_out 0 10f", "Cw_vctrl vctrl 0 20f", "Cw_iref_cp iref_cp 0 20f",
            f".ic v(pump_out)={preset:.5g} v(vctrl)={preset:.5g} v(xfilter.zero)={preset:.5g} "
            "v(xoscillator.highpass)=0 v(xoscillator.excess)=0"]


def settling_run(corner, curve, control_capacitance, fast_share, time_constant, settle_cycles, well_resistance=0.0,
                 pin_capacitance=0.0):
    """The 30 degree step with the oscillator and dividers behavioural: edge errors and the step's figures."""
    period, target = 1 / corner.fref, 32 * corner.fref
    volts, frequencies = (np.asarray(values, dtype=float) for values in curve)
    preset = float(np.interp(target, frequencies, volts))
    first = 2 * period
    cycles = STEP_CYCLE + settle_cycles
    oscillator = oscillator_divider(curve, target, control_capacitance, fast_share, time_constant, corner.vdd,
                                    well_resistance, pin_capacitance)
    lines = settling_deck(corner, preset, first, cycles + 1, oscillator)
    stop = first + (cycles - 0.25) * period
    table = loop.transients(corner, "settling", lines, [[]], f"{stop:.6e}", "100p", ["v(ref)", "v(fb)", "v(vctrl)"])[0]
    time = table["time"]
    references = waveform.crossings(time, table["v(ref)"], corner.vdd / 2, "rise")
    feedbacks = waveform.crossings(time, table["v(fb)"], corner.vdd / 2, "rise")
    step = loop.STEP_DEGREES / 360 * period
    step_time = first + STEP_CYCLE * period + step
    result = waveform.step_response(references, feedbacks, period, step_time, step, unsettled_bound=True)
    result["lock_error"] = waveform.lock_error(references, feedbacks, period)[0]
    result["preset"] = preset
    result["table"] = table
    return result


def correction(errors, charges):
    """Whether the pump corrects the run's first phase error the right way.

    errors are feedback-minus-reference edge times, and charges the filter's
    integrating node at the same edges. A late feedback (positive error) must
    make the pump charge that node, an early one discharge it, for as long as
    the error keeps its first sign, and the error must have shrunk by then.
    """
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.size < 3 or errors.shape != charges.shape or not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise waveform.MeasurementError("the correction needs three or more finite errors, each with its node voltage")
    if abs(errors[0]) < 5e-12:
        raise waveform.MeasurementError(f"the first error is {errors[0] * 1e12:.1f} ps, too small for its correction to show")
    flipped = np.nonzero(np.sign(errors) != np.sign(errors[0]))[0]
    last = int(flipped[0]) if flipped.size else errors.size - 1
    moved = np.sign(charges[last] - charges[0]) == np.sign(errors[0])
    return bool(moved and abs(errors[last]) < abs(errors[0]))


def transistor_cycles(corner, band, trim, vctrl, slope, cycles=10):
    """Ten reference cycles of the whole loop on transistors, started in lock with the reference early by OFFSET.

    The feedback edge count must be exactly one a cycle, and the pump must
    move the filter's integrating node the way the edge errors ask.
    """
    result = loop.locked_run(corner, (), band, trim, vctrl, slope, cycles=cycles + 1, step_cycle=None, offset=OFFSET)
    table = result["table"]
    references = np.sort(result["references"])
    errors = waveform.edge_errors(references, result["feedbacks"], 1 / corner.fref)
    charges = np.interp(references, table["time"], table[f"v({loop.ZERO})"])
    result["correction_right"] = correction(errors, charges)
    result["first_error"] = float(errors[0])
    result["charge_step"] = float(charges[-1] - charges[0])
    # The loop is locked, so the tank runs at 32 times the reference
    tone = 64 * corner.fref
    for node, name in (("vctrl", "vctrl"), ("pump_out", "filter_input"), (loop.WELLS, "well")):
        result[f"{name}_ripple"] = waveform.ripple_between_edges(table["time"], table[f"v({node})"], references, tone)
    return result

#!/usr/bin/env python3
"""Loop model fitted to the blocks at one corner: bandwidth, margin, lock time, step response and power."""

import os

# The model's small matrix exponentials run a hundred times slower on a threaded BLAS
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import argparse
import math
import sys
import time
from pathlib import Path

# This script shares its name with the model package, so its own folder leaves the path
sys.path = [entry for entry in sys.path if Path(entry or ".").resolve() != Path(__file__).resolve().parent]
from dataclasses import dataclass, field

import numpy as np

from model import calibration, step
from model.loop import Loop, closed_loop_3db, phase_margin, unity_gain_frequency
from sahclk import loop as transistor_loop
from sahclk import measure, noise_budget, search, settling, spice, waveform

CHANNELS = tuple(np.round(np.linspace(45.8e6, 48.0e6, 12), -3))
LOCK_CHANNELS = (45.8e6, 46.35e6, 46.9e6, 47.45e6, 48.0e6)
N = 32

# Tuning points: dense on the bands that some channel's search can select, the ends elsewhere
DENSE = tuple(np.round(np.arange(0.3, 1.51, 0.2), 2))
SPARSE = (0.3, 1.5)
CONTROL_POINTS = (0.4, 0.85, 1.3)
PUMP_VOLTS = 0.85

# Calibration band for the divide-by-2's tank load
LOAD_BAND = 4

# The band count must not move by more than an eighth of a count while the varactor bias settles
SETTLE_TOLERANCE = 1 / 1024
SETTLE_ROUNDING = 16


@dataclass
class Fit:
    """Every block of one corner, measured and fitted."""
    corner: object
    curves: dict                 # band to step.Oscillator, settled tuning
    hold_frequency: dict         # band to frequency at the held control voltage
    control: dict                # band to {"volts", "c_control", "c_pin", "r_control", "fast_share", "tau"}
    icp_volts: np.ndarray
    icp: np.ndarray              # slope of charge against offset at lock, over icp_volts
    filter: dict
    tspc_delay: float
    currents: dict
    settle_time: float
    settle_cycles: int
    pump_current: np.ndarray = None     # DC pump current over icp_volts
    charges: np.ndarray = None          # net charge into the filter at measure.PUMP_OFFSETS, at PUMP_VOLTS
    divider: dict = field(default_factory=dict)
    measurements: dict = field(default_factory=dict)

    @property
    def hold_volts(self):
        return calibration.HOLD_SHARE * self.corner.vdd

    @property
    def wait_cycles(self):
        """Cycles from vco_en to the first band count: the logic's wait, or longer if the oscillator needs it."""
        return max(self.settle_cycles, calibration.BAND_SETTLE_CYCLES)

    def calibration_curves(self):
        return calibration.Curves(self.divider, self.curves, self.corner.vdd, self.wait_cycles,
                                  measure=lambda code: measure.divider_frequency(self.corner, code))

    def bands(self, fref):
        """Every band the band search can end on at this reference."""
        return calibration.search_bands(self.calibration_curves(), fref)

    def preset(self, fref=None):
        """Band the search ends on with every count rounded down, and the control voltage at lock there."""
        fref = fref or self.corner.fref
        band = search.lowest_code(lambda code: self.hold_frequency[code] / N / fref, calibration.BAND_WINDOW,
                                  calibration.BAND_WINDOW, calibration.BAND_BITS)
        return band, self.curves[band].volts_at(N * fref)

    def trim(self, fref=None):
        fref = fref or self.corner.fref
        curves = self.calibration_curves()
        return search.lowest_code(lambda code: curves.divider_ratio(code, fref))

    def divider_delay(self, fref):
        # The divide-by-2 follows the tank's phase within about one of its own output periods
        return self.tspc_delay + 2 / (N * fref)

    def loop(self, fref=None, band=None):
        """The small-signal loop locked at fref in band (default: the preset band)."""
        fref = fref or self.corner.fref
        band = self.preset(fref)[0] if band is None else band
        volts = self.curves[band].volts_at(N * fref)
        control = self.control[band]
        kvco = self.curves[band].gain(volts)
        at = lambda name: float(np.interp(volts, control["volts"], control[name]))
        # The control pin's own capacitance sits on vctrl beside C3
        return Loop(icp=float(np.interp(volts, self.icp_volts, self.icp)), kvco=kvco, n=N, fref=fref,
                    c1=self.filter["c1"], r2=self.filter["r2"], c2=self.filter["c2"], r3=self.filter["r3"],
                    c3=self.filter["c3"] + at("c_pin"), c_control=at("c_control"), r_control=at("r_control"),
                    kvco_fast=kvco * control["fast_share"], tau_control=at("tau"), divider_delay=self.divider_delay(fref))

    def pump(self, volts):
        """The pump's charge against edge offset, its table scaled to the DC current at volts."""
        scale = float(np.interp(volts, self.icp_volts, self.pump_current) / np.interp(PUMP_VOLTS, self.icp_volts, self.pump_current))
        return step.Pump(float(np.interp(volts, self.icp_volts, self.pump_current)), measure.PUMP_OFFSETS, self.charges * scale)

    def step(self, cycles, fref=None, band=None, degrees=30.0):
        """The cycle model's response to a reference step, on the band's measured tuning curve and the pump's charges."""
        fref = fref or self.corner.fref
        band = self.preset(fref)[0] if band is None else band
        volts = self.curves[band].volts_at(N * fref)
        return step.phase_step(self.loop(fref, band), self.curves[band], volts, cycles=cycles, step_degrees=degrees,
                               pump=self.pump(volts), rails=(0.0, self.corner.vdd))


def tuning_curve(points):
    """An oscillator curve from (volts, frequency) points, refusing one that does not rise."""
    points = sorted(points)
    volts = np.array([volts for volts, _ in points])
    frequencies = np.array([frequency for _, frequency in points])
    return step.Oscillator(volts, frequencies)


def search_bands(hold_frequency, fref):
    ratio = lambda band: hold_frequency[band] / N / fref
    return search.reachable_codes(ratio, calibration.BAND_WINDOW, calibration.BAND_WINDOW, calibration.BAND_BITS)[0]


def fit(corner):
    """Measure every block at the corner and fit the model's values."""
    timings = {}
    clock = time.monotonic()

    def lap(name):
        nonlocal clock
        now = time.monotonic()
        timings[name] = now - clock
        clock = now

    # The trim search first, so the dividers' currents are those at the code it ends on
    divider = {}

    def free_running(code):
        if code not in divider:
            divider[code] = measure.divider_frequency(corner, code)
        return divider[code]

    trim = search.lowest_code(lambda code: free_running(code) / 16 / corner.fref)
    lap("divider_search")

    hold = calibration.HOLD_SHARE * corner.vdd
    load, whole, whole_currents = measure.divider_load(corner, LOAD_BAND, hold, trim)
    lap("divider_load")

    held = measure.tank_runs(corner, "held", [(band, hold) for band in range(8)], load)
    hold_frequency = {band: frequency for band, (frequency, _) in enumerate(held)}
    if abs(hold_frequency[LOAD_BAND] / whole - 1) > 1e-3:
        raise waveform.MeasurementError(f"the reduced tank runs {hold_frequency[LOAD_BAND] / whole - 1:.2%} off the whole set")
    # Every band either search can end on, with the ring following or free-running at the trim code
    # the search leaves: the control input and the dense tuning points are measured on each
    frefs = (*CHANNELS, *LOCK_CHANNELS, corner.fref)
    selected = sorted(set().union(*(search_bands(hold_frequency, fref) for fref in frefs),
                                  calibration.held_bands(hold_frequency, divider, corner.vdd, frefs, measure=free_running)))
    lap("held")

    # A point within 50 mV of the hold point, which every curve has, would only add noise to the slope
    runs = [(band, volts) for band in range(8) for volts in (DENSE if band in selected else SPARSE) if abs(volts - hold) >= 0.05]
    tuned = measure.tank_runs(corner, "tuning", runs, load)
    points = {band: [(hold, hold_frequency[band])] for band in range(8)}
    for (band, volts), (frequency, _) in zip(runs, tuned):
        points[band].append((volts, frequency))
    curves = {band: tuning_curve(found) for band, found in points.items()}
    lap("tuning")

    control_points = [(band, volts) for band in selected for volts in CONTROL_POINTS]
    inputs = measure.control_input(corner, control_points)
    control = {}
    for band in selected:
        found = [value for (each, _), value in zip(control_points, inputs) if each == band]
        middle = float(np.median([curves[band].volts_at(N * fref) for fref in CHANNELS
                                  if band in search_bands(hold_frequency, fref)
                                  and curves[band].frequencies[0] <= N * fref <= curves[band].frequencies[-1]] or [hold]))
        well_time = max(value["r_control"] * value["c_control"][2] for value in found)
        fast = measure.step_gain(corner, band, middle, load, well_time)
        control[band] = {"volts": np.array(CONTROL_POINTS),
                         "c_control": np.array([value["c_control"][2] for value in found]),
                         "c_pin": np.array([value["c_pin"] for value in found]),
                         "r_control": np.array([value["r_control"] for value in found]),
                         "tau": np.array([value["tau"] for value in found]),
                         "fast_share": fast / curves[band].gain(middle),
                         "fast_share_ac": float(np.interp(middle, CONTROL_POINTS, [value["fast_share"] for value in found])),
                         "step_volts": middle}
    lap("control")

    charges, detector_currents = measure.pump_charges(corner, PUMP_VOLTS)
    static_offset, slope = measure.charge_slope(measure.PUMP_OFFSETS, charges)
    sweep_volts, pump_current = measure.pump_current(corner)
    ratio = pump_current / np.interp(PUMP_VOLTS, sweep_volts, pump_current)
    lap("pump")

    filter_values = measure.fit_filter(*measure.filter_ac(corner))
    delay = measure.tspc_delay(corner)
    lap("filter_delay")

    band_here = search.lowest_code(lambda code: hold_frequency[code] / N / corner.fref, calibration.BAND_WINDOW,
                                   calibration.BAND_WINDOW, calibration.BAND_BITS)
    early = measure.enable_settling(corner, band_here, load)
    start_error = early / hold_frequency[band_here] - 1
    tau_hold = float(np.interp(hold, CONTROL_POINTS, control[band_here]["tau"]))
    settle_time = measure.ENABLE_AT + tau_hold * math.log(max(abs(start_error), SETTLE_TOLERANCE) / SETTLE_TOLERANCE)
    settle_cycles = int(math.ceil(settle_time * max(CHANNELS) / SETTLE_ROUNDING) * SETTLE_ROUNDING)
    lap("enable")

    currents = {block: value for block, value in held[band_here][1].items()}
    currents.update({"ilfd": whole_currents["ilfd"], "tspc16": whole_currents["tspc16"]})
    currents.update(detector_currents)
    result = Fit(corner, curves, hold_frequency, control, sweep_volts, slope * ratio, filter_values, delay, currents,
                 settle_time, settle_cycles, pump_current=pump_current, charges=charges, divider=divider)
    result.measurements = {"divider_load": load, "power_trim": trim, "selected": selected, "enable_error": start_error, "band_here": band_here,
                           "timings": timings, "icp_middle": slope,
                           "static_offset": static_offset}
    return result


def sweep(fitted):
    """Bandwidth, -3 dB frequency, margin and control voltage at lock for every band and channel the loop can lock at."""
    rows = []
    for fref in CHANNELS:
        for band in fitted.bands(fref):
            curve = fitted.curves[band]
            if not curve.frequencies[0] <= N * fref <= curve.frequencies[-1]:
                rows.append({"fref": fref, "band": band, "vctrl": math.nan})
                continue
            loop = fitted.loop(fref, band)
            rows.append({"fref": fref, "band": band, "vctrl": curve.volts_at(N * fref), "kvco": loop.kvco,
                         "bandwidth": unity_gain_frequency(loop), "closed": closed_loop_3db(loop),
                         "margin": phase_margin(loop), "icp": loop.icp, "c_control": loop.c_control})
    return rows


def agreement(transistor, model):
    """Distance of the transistors' figure from the model's, as a share of the model's."""
    if not (math.isfinite(transistor) and math.isfinite(model)) or model <= 0:
        raise waveform.MeasurementError(f"no agreement between {transistor} and a model figure of {model}")
    return abs(transistor - model) / model


def two_runs(corner, fitted):
    """The settling run, its comparison with the model, and ten locked cycles on transistors."""
    period = 1 / corner.fref
    band, vctrl = fitted.preset()
    loop = fitted.loop()
    response = fitted.step(300)
    settle_cycles = transistor_loop.run_length(response.settling_time, period, allowance=2.0, judged=settling.FINAL_CYCLES)
    curve = fitted.curves[band]
    settled = settling.settling_run(corner, (curve.volts, curve.frequencies), loop.c_control,
                                    1 - loop.kvco_fast / loop.kvco, loop.tau_control, settle_cycles,
                                    well_resistance=loop.r_control, pin_capacitance=loop.c3 - fitted.filter["c3"])
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"model_settling_time_ns = {response.settling_time * 1e9:.2f}")
    print(f"model_overshoot_pct = {response.overshoot * 100:.2f}")
    print(f"settling_run_cycles = {settle_cycles}")
    # An unsettled run gives a lower bound on its settling time, and prints settling_run_settled = 0
    print(f"settling_run_settled = {int(settled['settled'])}")
    print(f"settling_run_settling_time_ns = {settled['settling_time'] * 1e9:.2f}")
    print(f"settling_run_overshoot_pct = {settled['overshoot'] * 100:.2f}")
    print(f"settling_run_settled_error_ps = {settled['settled_error'] * 1e12:.2f}")
    print(f"settling_run_lock_error_ps = {settled['lock_error'] * 1e12:.2f}")
    print(f"settling_error_pct = {agreement(settled['settling_time'], response.settling_time) * 100:.2f}")
    print(f"overshoot_error_pct = {agreement(settled['overshoot'], response.overshoot) * 100:.2f}")

    trim = fitted.trim()
    cycles = settling.transistor_cycles(corner, band, trim, vctrl, curve.gain(vctrl))
    print(f"ilfd_code = {trim}")
    print(f"transistor_vctrl_preset_v = {cycles['vctrl']:.4f}")
    print(f"transistor_preset_error_pct = {cycles['idle_error'] * 100:.3f}")
    print(f"transistor_first_error_ps = {cycles['first_error'] * 1e12:.2f}")
    print(f"transistor_last_error_ps = {cycles['errors'][-1] * 1e12:.2f}")
    print(f"transistor_charge_mv = {cycles['charge_step'] * 1e3:.4f}")
    # Largest over the quiet part of each reference cycle: the amplitude at twice the tank frequency and the peak-to-peak
    for name in ("vctrl", "filter_input", "well"):
        amplitude, swing = cycles[f"{name}_ripple"]
        print(f"transistor_{name}_ripple_2f0_mv = {amplitude * 1e3:.3f}")
        print(f"transistor_{name}_ripple_pp_mv = {swing * 1e3:.3f}")
    if not cycles["correction_right"]:
        raise waveform.MeasurementError("the pump moved the filter against the edge error in the transistor cycles")
    print(f"lock_error_ps = {cycles['lock_error'] * 1e12:.2f}")


def whole_loop(corner, fitted):
    """The whole loop on transistors through the step, as long as the model needs to settle, plus the judged cycles."""
    period = 1 / corner.fref
    band, vctrl = fitted.preset()
    response = fitted.step(300)
    cycles = transistor_loop.STEP_CYCLE + transistor_loop.run_length(response.settling_time, period)
    curve = fitted.curves[band]
    result = transistor_loop.locked_run(corner, (), band, fitted.trim(), vctrl, curve.gain(vctrl), cycles=cycles)
    whole = waveform.step_response(result["references"], result["feedbacks"], period, result["step_time"], result["step"])
    print(f"whole_loop_cycles = {cycles}")
    print(f"model_settling_time_ns = {response.settling_time * 1e9:.2f}")
    print(f"model_overshoot_pct = {response.overshoot * 100:.2f}")
    print(f"whole_loop_settling_time_ns = {whole['settling_time'] * 1e9:.2f}")
    print(f"whole_loop_overshoot_pct = {whole['overshoot'] * 100:.2f}")
    print(f"whole_loop_lock_error_ps = {result['lock_error'] * 1e12:.2f}")


def write_lock_sequence(path, sequences):
    """The steps of the longest locking path at each reference frequency, in reference cycles."""
    path.unlink(missing_ok=True)
    lines = ["# written by benches/model.py: the longest path from enable to lock at each channel",
             "fref_mhz step cycles"]
    for found in sequences:
        locking = [each for each in found.paths if each.park is None]
        if not locking:
            continue
        longest = max(locking, key=lambda each: each.cycles(found.settle_cycles))
        for name, cycles in longest.segments(found.settle_cycles):
            lines.append(f"{found.fref / 1e6:.2f} {name.replace(' ', '_')} {cycles:.0f}")
    path.write_text("\n".join(lines) + "\n")


def write_phase_noise(path, f, rows, reference):
    """Single-sideband phase noise (dBc/Hz) at the output by source, their sum and the crystal reference's."""
    from model import noise as model

    names = list(noise_budget.ROWS)
    total = sum(rows[name] for name in names)
    columns = [rows[name] for name in names] + [total, reference]
    with open(path, "w") as table:
        table.write("# written by benches/model.py: L(f) in dBc/Hz at the output by source\n")
        table.write(" ".join(["f_hz"] + names + ["total", "reference"]) + "\n")
        for k, frequency in enumerate(f):
            table.write(f"{frequency:.6g} " + " ".join(f"{model.ssb_dbc(column[k]):.3f}" for column in columns) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="development corner (tt, ss_hot, ff_cold); default: signoff's")
    runs = parser.add_mutually_exclusive_group()
    runs.add_argument("--loop", action="store_true", help="go on to the settling run and ten cycles on transistors")
    runs.add_argument("--whole", action="store_true", help="go on to the whole loop on transistors through the step")
    arguments = parser.parse_args()
    corner = spice.Corner(arguments.corner, "loop" if arguments.loop else "whole" if arguments.whole else "model")
    started = time.monotonic()

    fitted = fit(corner)
    if arguments.loop or arguments.whole:
        (two_runs if arguments.loop else whole_loop)(corner, fitted)
        print(f"bench_minutes = {(time.monotonic() - started) / 60:.2f}")
        return
    rows = sweep(fitted)
    with open(corner.folder / "model_sweep.txt", "w") as table:
        table.write("fref_mhz band vctrl_v kvco_mhz_per_v icp_ua c_control_pf bandwidth_mhz closed_loop_3db_mhz margin_deg\n")
        for row in rows:
            values = [row["fref"] / 1e6, row["band"], row["vctrl"], row.get("kvco", math.nan) / 1e6, row.get("icp", math.nan) * 1e6,
                      row.get("c_control", math.nan) * 1e12, row.get("bandwidth", math.nan) / 1e6, row.get("closed", math.nan) / 1e6,
                      row.get("margin", math.nan)]
            table.write(" ".join(f"{value:.4f}" for value in values) + "\n")
    locked = [row for row in rows if not math.isnan(row["vctrl"])]
    unreachable = [row for row in rows if math.isnan(row["vctrl"])]
    if not locked:
        raise waveform.MeasurementError("no band locks at any channel")

    curves = fitted.calibration_curves()
    worst, sequences = calibration.lock_time(curves, LOCK_CHANNELS, lambda band, fref: fitted.loop(fref, band),
                                             pump=fitted.pump(fitted.hold_volts))
    write_lock_sequence(corner.folder / "lock_sequence.txt", sequences)
    response = fitted.step(300)
    band, vctrl = fitted.preset()
    loop = fitted.loop()
    power = measure.supply_power(corner.vdd, fitted.currents)

    print(f"bandwidth_min_mhz = {min(row['bandwidth'] for row in locked) / 1e6:.4f}")
    print(f"bandwidth_max_mhz = {max(row['bandwidth'] for row in locked) / 1e6:.4f}")
    print(f"closed_loop_3db_min_mhz = {min(row['closed'] for row in locked) / 1e6:.4f}")
    print(f"closed_loop_3db_max_mhz = {max(row['closed'] for row in locked) / 1e6:.4f}")
    print(f"phase_margin_min_deg = {min(row['margin'] for row in locked):.2f}")
    print(f"vctrl_lock_min_v = {min(row['vctrl'] for row in locked):.4f}")
    print(f"vctrl_lock_max_v = {max(row['vctrl'] for row in locked):.4f}")
    print(f"unlockable_band_channels = {len(unreachable)}")
    print(f"lock_time_us = {worst * 1e6:.3f}")
    for found in sequences:
        print(f"lock_time_{found.fref / 1e6:.2f}_us = {found.lock_time * 1e6:.3f}".replace(".", "p", 1))
    print(f"lock_paths = {sum(len(found.paths) for found in sequences)}")
    print(f"parked_paths = {sum(path.park is not None for found in sequences for path in found.paths)}")
    for found in sequences:
        print(f"Paths at {found.describe()}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"settling_time_ns = {response.settling_time * 1e9:.2f}")
    print(f"overshoot_pct = {response.overshoot * 100:.2f}")
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"ilfd_code = {fitted.trim()}")
    print(f"power_ilfd_code = {fitted.measurements['power_trim']}")
    print(f"icp_ua = {loop.icp * 1e6:.1f}")
    print(f"icp_middle_ua = {fitted.measurements['icp_middle'] * 1e6:.1f}")
    print(f"charge_zero_offset_ps = {fitted.measurements['static_offset'] * 1e12:.2f}")
    print(f"kvco_mhz_per_v = {loop.kvco / 1e6:.2f}")
    print(f"kvco_fast_mhz_per_v = {loop.kvco_fast / 1e6:.2f}")
    print(f"control_tau_us = {loop.tau_control * 1e6:.3f}")
    print(f"fast_share_ac = {fitted.control[band]['fast_share_ac']:.4f}")
    print(f"c_control_pf = {loop.c_control * 1e12:.3f}")
    print(f"c_control_pin_pf = {(loop.c3 - fitted.filter['c3']) * 1e12:.3f}")
    print(f"r_control_kohm = {loop.r_control * 1e-3:.4f}")
    print(f"control_well_time_ns = {loop.well_time * 1e9:.3f}")
    for name, scale, unit in (("c1", 1e12, "pf"), ("r2", 1e-3, "kohm"), ("c2", 1e12, "pf"), ("r3", 1e-3, "kohm"), ("c3", 1e12, "pf")):
        print(f"{name}_{unit} = {fitted.filter[name] * scale:.4f}")
    print(f"divider_delay_ns = {loop.divider_delay * 1e9:.3f}")
    print(f"divider_load_ff = {fitted.measurements['divider_load'] * 1e15:.2f}")
    print(f"bandwidth_mhz = {unity_gain_frequency(loop) / 1e6:.4f}")
    print(f"phase_margin_deg = {phase_margin(loop):.2f}")
    print(f"vco_settle_us = {fitted.settle_time * 1e6:.3f}")
    print(f"vco_settle_wait_cycles = {fitted.settle_cycles}")
    print(f"band_wait_cycles = {fitted.wait_cycles}")
    print(f"vco_enable_error_pct = {fitted.measurements['enable_error'] * 100:.3f}")
    for block in measure.POWER_BLOCKS:
        print(f"current_{block}_ma = {fitted.currents[block] * 1e3:.4f}")

    # Random jitter is specified at the typical corner alone, and its noise runs take minutes
    if corner.name == "tt":
        print("Jitter below is an estimate from simulated device noise, since ngspice devices are silent in transient.")
        spectra = corner.folder / "phase_noise.txt"
        spectra.unlink(missing_ok=True)
        # The divider's lock phase against its bias at the code the search ends on at each channel end
        codes = {reference: fitted.trim(reference) for reference in (CHANNELS[0], CHANNELS[-1])}
        sources = noise_budget.measure(corner, band=band, vctrl=vctrl, trim=fitted.trim(), codes=codes)
        jitter = noise_budget.jitter_from_sources(sources, loop)
        write_phase_noise(spectra, *noise_budget.phase_spectra(sources, loop))
        tail, slope = sources["ring_tail"], sources["bias_slope"]
        for case, steps in slope["cases"].items():
            for entry in steps:
                word = "up" if entry["sign"] > 0 else "down"
                print(f"divider_bias_slope_{case}_{word}_ps_per_pct = {entry['slope'] * 1e12:.4f}")
        print(f"divider_bias_slope_ps_per_pct = {slope['slope'] * 1e12:.4f}")
        print(f"divider_bias_slope_swing_v = {slope['swing']:.4f}")
        print(f"divider_bias_noise_rms = {noise_budget.band_rms(tail['frequency'], tail['psd'], *noise_budget.TAIL_BAND):.4e}")
        for part, share in noise_budget.divider_bias_shares(tail).items():
            print(f"divider_bias_noise_{part}_share = {share:.4f}")
        print(f"divider_tail_current_ma = {tail['current'] * 1e3:.4f}")
        for source in ("detector_pump", "filter", "oscillator", "dividers", "bias", "divider_bias", "buffer", "reference"):
            print(f"jitter_{source}_ps = {jitter[source] * 1e12:.4f}")
        print(f"jitter_rms_ps = {jitter['total'] * 1e12:.4f}")
    for name, seconds in fitted.measurements["timings"].items():
        print(f"seconds_{name} = {seconds:.1f}")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

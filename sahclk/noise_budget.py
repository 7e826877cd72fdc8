"""Random jitter by source: the blocks' noise shaped by the loop and summed, with its command line.

An estimate from simulated device noise, since ngspice has no periodic
noise analysis and its devices are silent in transient.
"""

import argparse
import os
import sys
import time as clock

import numpy as np

from . import spice, waveform
from .isf import ISF_STEPS, TWO_PI, oscillator_isf, oscillator_sources
from .noise_fits import band_rms
from .noise_runs import (bias_noise, cell_loop, coil_noise, detector, divider_bias_slope, dividers_and_buffer,
                         filter_noise, oscillator_bias_gain, pump_noise, ring_tail_noise)
from .rawfile import NoiseError


# Phase noise of a typical 48 MHz quartz crystal oscillator with CMOS output, of the low-jitter
# grade sold for clocking data converters, in round figures for that class of part: L(f) in dBc/Hz
# at offsets in Hz
CRYSTAL = ((1e2, -105.0), (1e3, -130.0), (1e4, -145.0), (1e5, -152.0), (1e6, -155.0), (1e7, -155.0))

ROWS = ["detector_pump", "filter", "oscillator", "dividers", "bias", "divider_bias", "buffer"]

# Band over which the ring's relative bias noise is quoted, about the loop's bandwidth either side
TAIL_BAND = (10e3, 2e6)


# Jitter by source

def measure(corner, band=4, vctrl=0.85, trim=22, isf_steps=ISF_STEPS, log=print, codes=None):
    """Every noise source of the loop at one corner, from ngspice.

    codes gives the divider's searched code at each reference for its lock
    phase's slope against its bias, by default trim at the corner's own.
    """
    codes = codes or {corner.fref: trim}
    sources = {}
    for name, step in (("bias", lambda: bias_noise(corner, band, vctrl)),
                       ("pump", lambda: pump_noise(corner, vctrl)),
                       ("filter", lambda: filter_noise(corner, band, vctrl)),
                       ("detector", lambda: detector(corner)),
                       ("isf", lambda: oscillator_isf(corner, band, vctrl, sources["bias"]["vco"]["current"], steps=isf_steps)),
                       ("oscillator", lambda: oscillator_sources(corner, sources["isf"], band=band, vctrl=vctrl,
                                                                 ibias=sources["bias"]["vco"]["current"])),
                       ("coil", lambda: coil_noise(corner, 1 / sources["isf"]["period"])),
                       ("bias_gain", lambda: oscillator_bias_gain(corner, band, vctrl, sources["bias"]["vco"]["current"])),
                       ("dividers", lambda: dividers_and_buffer(corner, sources["isf"]["peak"], trim)),
                       ("ring_tail", lambda: ring_tail_noise(corner, trim)),
                       ("bias_slope", lambda: divider_bias_slope(corner, codes, 2 * sources["isf"]["peak"]))):
        begun = clock.time()
        sources[name] = step()
        log(f"# {name}: {clock.time() - begun:.0f} s")
    return sources


def oscillator_psd(f, sources):
    """Free-running phase PSD of the oscillator (rad^2/Hz) from its devices and coil, by the ISF."""
    from model import noise as model

    total = np.zeros(np.shape(f))
    for entry in sources["oscillator"].values():
        total += model.ltv_phase_psd(f, entry["sensitivity"], entry["white"], entry["flicker"])
    isf = sources["isf"]
    half = isf["grid"].size // 2
    for node, sensitivity in (("tankp", isf["tankp"]), ("tankn", np.roll(isf["tankp"], -half))):
        total += model.ltv_phase_psd(f, sensitivity, sources["coil"][node], 0.0)
    return total


def divider_bias_timing(f, sources):
    """Timing PSD (s^2/Hz) of the feedback edge from the ring's relative bias noise through the lock phase's slope."""
    from model import noise as model

    tail, slope = sources.get("ring_tail"), sources.get("bias_slope")
    if tail is None or slope is None:
        raise NoiseError("the divider's bias row needs the ring's tail noise and the lock phase's slope")
    if not np.isfinite(slope["slope"]):
        raise NoiseError(f"a lock phase slope of {slope['slope']} s per percent")
    # The slope is per percent and the density per unit of the current
    return model.log_interp(f, tail["frequency"], tail["psd"]) * (100 * slope["slope"]) ** 2


def phase_spectra(sources, loop, skew=10e-12, f=None):
    """Output phase PSD (rad^2/Hz) of each row, and of the crystal reference beside them."""
    from model import noise as model

    f = model.frequencies() if f is None else f
    fref = loop.fref
    carrier = loop.n * fref

    def spectrum(entry):
        return model.log_interp(f, entry["frequency"], entry["psd"])

    detector = sources["detector"]
    share = detector["on_time"] * fref
    pump = spectrum(sources["pump"])
    white = sources["pump"]["white"]
    # The pump's broadband noise is sampled by its on-time, its slow noise held through it
    pump_switched = model.switched(white, np.maximum(pump - white, 0), share)
    detector_timing = model.edge_timing_psd(f, detector["variance"], detector["flicker"], fref)

    dividers = sources["dividers"]["dividers"]
    buffer = sources["dividers"]["buffer"]
    bias = sources["bias"]
    pump_ratio = loop.icp / bias["cp"]["current"]
    bias_pump = spectrum(bias["cp"]) * pump_ratio ** 2 * (skew * fref) ** 2
    bias_frequency = spectrum(bias["vco"]) * sources["bias_gain"] ** 2

    rows = {
        "detector_pump": model.shaped(model.feedback_timing_gain(loop, f), detector_timing)
        + model.shaped(model.pump_gain(loop, f), pump_switched),
        "filter": model.shaped(model.control_gain(loop, f), spectrum(sources["filter"])),
        "oscillator": model.shaped(model.oscillator_gain(loop, f), oscillator_psd(f, sources)),
        "dividers": model.shaped(model.feedback_timing_gain(loop, f),
                                 model.edge_timing_psd(f, dividers["variance"], dividers["flicker"], fref)),
        "bias": model.shaped(model.pump_gain(loop, f), bias_pump) + model.shaped(model.frequency_gain(loop, f), bias_frequency),
        "divider_bias": model.shaped(model.feedback_timing_gain(loop, f), divider_bias_timing(f, sources)),
        "buffer": model.timing_to_phase(model.edge_timing_psd(f, buffer["variance"], buffer["flicker"], carrier), carrier),
    }
    offsets, levels = zip(*CRYSTAL)
    reference = model.shaped(model.reference_gain(loop, f), model.profile_psd(f, offsets, levels))
    return f, rows, reference


def jitter_from_sources(sources, loop, skew=10e-12):
    """rms jitter (s) over 10 kHz to 20 MHz of each row, their rms sum, and the crystal reference's share beside them."""
    from model import noise as model

    f, rows, reference = phase_spectra(sources, loop, skew)
    carrier = loop.n * loop.fref
    result = {name: float(model.jitter_of_psd(f, psd, carrier)) for name, psd in rows.items()}
    result["total"] = model.rms_sum(result[name] for name in ROWS)
    result["reference"] = float(model.jitter_of_psd(f, reference, carrier))
    return result


def jitter_by_source(corner, loop, **options):
    """Random jitter (s) at a corner by source, total and the crystal reference beside it, for a loop.

    options are measure's (band, vctrl, trim) and skew, the up and down
    paths' mismatch through which the bias noise reaches the pump. An
    estimate from simulated device noise: ngspice has no periodic noise
    analysis and its devices are silent in transient.
    """
    skew = options.pop("skew", 10e-12)
    return jitter_from_sources(measure(corner, **options), loop, skew)


# Development loop

class StandInLoop:
    """Third-order loop of 2.4 MHz crossover and 55 degrees, for development until the fitted loop is available.

    Pump into C1 parallel to (R2 + C2), with the zero and pole placed
    symmetrically about the crossover and no sampling delay. Icp and Kvco
    are the architecture's nominal figures.
    """

    def __init__(self, fref, crossover=2.4e6, margin=55.0, icp=1.5e-3, kvco=160e6, n=32):
        self.icp, self.kvco, self.n, self.fref = icp, kvco, n, fref
        root = np.tan(np.radians(margin)) + np.hypot(np.tan(np.radians(margin)), 1)
        omega = TWO_PI * crossover
        self.zero, self.pole = omega / root, omega * root
        self.capacitance = icp * kvco * root / (n * omega ** 2)

    def filter_impedance(self, f):
        s = 1j * TWO_PI * np.asarray(f, dtype=float)
        return (1 + s / self.zero) / (s * self.capacitance * (1 + s / self.pole))

    def open_loop(self, f):
        s = 1j * TWO_PI * np.asarray(f, dtype=float)
        return self.icp * self.filter_impedance(f) * self.kvco / (self.n * s)


# Command line

def divider_bias_shares(tail):
    """Shares of the ring's relative bias noise over TAIL_BAND by part: bias cell, the ring's reference device, the rest."""
    total = band_rms(tail["frequency"], tail["psd"], *TAIL_BAND) ** 2
    floor = 1e-30 * np.max(tail["psd"])
    return {name: band_rms(tail["frequency"], np.maximum(part, floor), *TAIL_BAND) ** 2 / total
            for name, part in tail["parts"].items()}


def describe(sources, loop):
    """Comment lines with the figures behind each row."""
    from model import noise as model

    lines = []
    detector = sources["detector"]
    lines.append(f"# pump on-time {detector['on_time'] * 1e12:.0f} ps, share {detector['on_time'] * loop.fref:.4f}")
    for label, path in (("ref", detector["reference"]), ("fb", detector["feedback"]),
                        ("divider", sources["dividers"]["dividers"]), ("buffer", sources["dividers"]["buffer"])):
        for crossing in path["crossings"]:
            node = "-".join(crossing["node"]) if isinstance(crossing["node"], tuple) else crossing["node"]
            lines.append(f"#   {label} {node}: slew {crossing['slew'] / 1e9:.1f} V/ns, "
                         f"{np.sqrt(crossing['variance']) * 1e15:.0f} fs an edge")
        lines.append(f"# {label} path: {np.sqrt(path['variance']) * 1e15:.0f} fs an edge, 1/f {path['flicker']:.3g} s^2")
    pump = sources["pump"]
    lines.append(f"# pump output noise when on: {np.sqrt(pump['white']) * 1e12:.1f} pA/rtHz white, 1/f {pump['flicker']:.3g} A^2")
    for output in ("cp", "vco"):
        bias = sources["bias"][output]
        lines.append(f"# bias {output}: {bias['current'] * 1e6:.1f} uA, {np.sqrt(bias['white']) * 1e12:.2f} pA/rtHz white, "
                     f"1/f {bias['flicker']:.3g} A^2")
    tail, slope = sources["ring_tail"], sources["bias_slope"]
    relative = band_rms(tail["frequency"], tail["psd"], *TAIL_BAND)
    shares = divider_bias_shares(tail)
    lines.append(f"# ring tails {tail['current'] * 1e3:.3f} mA from {tail['reference_current'] * 1e6:.2f} uA, relative noise "
                 f"{relative:.3e} rms over 10 kHz to 2 MHz, bias cell {shares['bias'] * 100:.0f} %, "
                 f"ring's reference device {shares['reference'] * 100:.0f} %")
    lines.append(f"# lock phase slope {slope['slope'] * 1e12:.4f} ps per % of bias current, largest at {slope['case']}, "
                 f"{slope['swing']:.3f} V differential peak")
    lines.append(f"# oscillator {1e-9 / sources['isf']['period']:.4f} GHz, tank peak {sources['isf']['peak']:.3f} V a side, "
                 f"bias gain {sources['bias_gain'] / 1e6 * 1e-6:.3f} MHz/uA")
    lines.append(f"# ISF at tankp, largest {np.max(np.abs(sources['isf']['tankp'])):.3g} rad/C, "
                 f"at the tail {np.max(np.abs(sources['isf']['tail'])):.3g} rad/C, "
                 f"at the amplitude loop's gate {np.max(np.abs(sources['isf']['gate'])):.3g} rad/C")
    offsets = np.array([1e4, 1e5, 1e6, 1e7])
    free = model.ssb_dbc(oscillator_psd(offsets, sources))
    lines.append("# free-running oscillator L(f): " + ", ".join(f"{level:.1f} dBc/Hz at {offset:.0e} Hz"
                                                             for offset, level in zip(offsets, free)))
    filter_level = model.log_interp([1e6], sources["filter"]["frequency"], sources["filter"]["psd"])[0]
    lines.append(f"# filter resistors on vctrl: {np.sqrt(filter_level) * 1e9:.2f} nV/rtHz at 1 MHz")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Random jitter by source from simulated device noise (an estimate).")
    parser.add_argument("--corner", default=None, help="development corner; signoff's when unset and its environment is there")
    parser.add_argument("--band", type=int, default=4)
    parser.add_argument("--vctrl", type=float, default=0.85)
    parser.add_argument("--trim", type=int, default=22)
    parser.add_argument("--isf-steps", type=int, default=ISF_STEPS)
    parser.add_argument("--loop", choices=["cells", "stand-in"], default="cells",
                        help="the model's Loop from the filter, pump and oscillator cells, or the 2.4 MHz stand-in")
    arguments = parser.parse_args(argv)

    corner = spice.Corner(arguments.corner, tag="noise")
    if arguments.corner is not None or not os.environ.get("SIGNOFF_HEADER"):
        corner.folder = spice.ROOT / "build" / "noise" / corner.name
    begun = clock.time()
    try:
        sources = measure(corner, arguments.band, arguments.vctrl, arguments.trim, arguments.isf_steps)
    except (spice.SimulationError, waveform.MeasurementError) as error:
        print(f"noise measurement failed: {error}", file=sys.stderr)
        return 1
    simulated = clock.time() - begun
    if arguments.loop == "stand-in":
        loop = StandInLoop(corner.fref)
        described = "the stand-in loop of 2.4 MHz crossover and 55 degrees, Icp 1.5 mA, Kvco 160 MHz/V"
    else:
        try:
            loop = cell_loop(corner, arguments.band, arguments.vctrl, sources["bias"]["vco"]["current"])
        except (spice.SimulationError, waveform.MeasurementError) as error:
            print(f"loop measurement failed: {error}", file=sys.stderr)
            return 1
        from model import loop as loopmodel

        described = (f"the model's loop from the cells: Icp {loop.icp * 1e6:.0f} uA, Kvco {loop.kvco / 1e6:.0f} MHz/V, "
                     f"R2 {loop.r2 / 1e3:.2f} kohm, C2 {loop.c2 * 1e12:.0f} pF, control input {loop.c_control * 1e12:.2f} pF; "
                     f"crossover {loopmodel.unity_gain_frequency(loop) / 1e6:.2f} MHz, margin {loopmodel.phase_margin(loop):.1f} degrees")
    result = jitter_from_sources(sources, loop)
    print("# Random jitter 10 kHz to 20 MHz, an estimate from simulated device noise (schematic): ngspice has no")
    print("# periodic noise analysis and its devices are silent in transient.")
    print(f"# Corner {corner.name}, band {arguments.band}, vctrl {arguments.vctrl} V, trim {arguments.trim}, "
          f"{simulated:.0f} s of noise simulation.")
    print(f"# Loop: {described}.")
    for name in ROWS + ["total"]:
        print(f"noise.jitter_{name}_ps = {result[name] * 1e12:.4f}")
    print(f"noise.jitter_reference_crystal_ps = {result['reference'] * 1e12:.4f}  # beside the total, not in it")
    if arguments.loop == "cells":
        stand_in = jitter_from_sources(sources, StandInLoop(corner.fref))
        print(f"# With the stand-in loop of 2.4 MHz and 55 degrees instead: total {stand_in['total'] * 1e12:.4f} ps, "
              + ", ".join(f"{name} {stand_in[name] * 1e12:.4f}" for name in ROWS))
    print("\n".join(describe(sources, loop)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Decks around the whole loop: the searches that preset it, and the locked run with its phase step."""

import re

import numpy as np

from . import search, spice, waveform

ROOT = spice.ROOT
TOP = ROOT / "cells" / "pll.spice"
MODELS = ROOT / "benches" / "dev" / "models.spice"
BLOCKS = ["bias", "pfd", "chargepump", "loopfilter", "vco", "ilfd", "tspc16", "outbuf"]
PORTS = "ref pfd_en bias_en vco_en inj_en hold b0 b1 b2 t0 t1 t2 t3 t4 t5 clkp clkn fb phase_ok pump_out vctrl vdd 0"

# Converter clock input, 0.2 pF a side plus 50 fF of wire
CONVERTER_LOAD = "250f"

# Control line during both searches, the pump's vmid
HOLD_VOLTS = 0.85

# Presets inside the blocks, as (node in the top level, share of vdd)
STATE = {
    # Outputs a little apart about the level that the divider's common-mode loop holds
    "ilfd": [("xpll.divp", 0.86), ("xpll.divn", 0.81)],
    # The toggle stages run from the divider's local rail, about 0.85 of vdd
    "tspc16": [("xpll.xtspc.vlocal", 0.85)]
              + [(f"xpll.xtspc.{node}{stage}", share) for stage in range(1, 5) for node, share in (("q", 0), ("x", 0.85), ("y", 0.85))],
    "loopfilter": [("xpll.xfilter.zero", 0)],
}

# The filter's integrating node, whose change over a run is the pump's net charge
ZERO = "xpll.xfilter.zero"

# The varactor wells, fed from vctrl inside the oscillator
WELLS = "xpll.xvco.well"

STEP_DEGREES = 30
STEP_CYCLE = 5
CYCLES = 90


def top(behavioural=()):
    """The top level, with the named blocks swapped for their behavioural stand-ins."""
    text = TOP.read_text()
    for block in behavioural:
        if block not in BLOCKS:
            raise ValueError(f"no block {block!r}; there are {', '.join(BLOCKS)}")
        text = re.sub(rf"(?m)^(X\w+ .*) {block}$", rf"\1 {block}_model", text)
    if behavioural:
        text = MODELS.read_text() + "\n" + text
    return text


def code_sources(prefix, code, width, vdd):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [f"V{prefix}{bit} {prefix}{bit} 0 {vdd * (code >> bit & 1)}" for bit in range(width)]


def flat(behavioural, blocks):
    """Only the named blocks of the top level, as instances in the deck itself, with their routes.

    The searches that preset the loop need the oscillator and dividers with
    their loads, not the detector and pump, and run twice as fast without them.
    """
    text = top(behavioural)
    body = re.search(r"(?ms)^\.subckt pll .*?$(.*?)^\.ends pll", text)[1]
    kept, nets = [], set()
    for line in body.split("\n"):
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1].removesuffix("_model") in blocks:
            kept.append(line)
            nets.update(words[1:-1])
    kept += [line for line in body.split("\n") if line.startswith("Cw_") and line.split()[1] in nets]
    models = text[:text.index(".subckt pll")]
    return models + "\n".join(re.sub(r"\bvss\b", "0", line) for line in kept), nets


def circuit(corner, behavioural, band, trim, controls, reference="0", initial=(), blocks=None):
    """The top level with its supply, reference through 200 ohm, controls, codes and load.

    With blocks, only those blocks are placed, at the top of the deck, and
    their inner nodes lose the xpll prefix.
    """
    vdd = corner.vdd
    levels = {"pfd_en": 0, "bias_en": 1, "vco_en": 1, "inj_en": 1, "hold": 0} | controls
    if blocks is None:
        lines, nets = [top(behavioural)], set(PORTS.split())
        lines += [f"Xpll {PORTS} pll"]
    else:
        text, nets = flat(behavioural, blocks)
        lines = [text]
        placed = {line.split()[0].lower() for line in text.split("\n") if line.startswith("X")}
        initial = [(node.removeprefix("xpll."), volts) for node, volts in initial]
        initial = [(node, volts) for node, volts in initial if node.split(".")[0] in (placed if "." in node else nets)]
    lines += [f"Vdd vdd 0 {vdd}"]
    if "ref" in nets:
        lines += [f"Vreference ref_source 0 {reference}", "Rreference ref_source ref 200"]
    lines += [f"V{name} {name} 0 {level if isinstance(level, str) else vdd * level}" for name, level in levels.items() if name in nets]
    lines += [line for line in code_sources("b", band, 3, vdd) + code_sources("t", trim, 6, vdd) if line.split()[1] in nets]
    if "clkp" in nets:
        lines += [f"Cconverter_p clkp 0 {CONVERTER_LOAD}", f"Cconverter_n clkn 0 {CONVERTER_LOAD}"]
    return lines + [f".ic {' '.join(f'v({node})={volts:.5g}' for node, volts in initial)}"] * bool(initial)


def state(corner, behavioural, vco=True, vctrl=None):
    """Initial conditions: a 10 mV kick for the tank, a known ring and divider state, the filter at vctrl."""
    vdd = corner.vdd
    nodes = [("xpll.tankp", vdd + 0.01), ("xpll.tankn", vdd - 0.01)] if vco else []
    for block in ("ilfd", "tspc16"):
        if block not in behavioural:
            nodes += [(node, vdd * share) for node, share in STATE[block]]
    if vctrl is not None:
        nodes += [("pump_out", vctrl), ("vctrl", vctrl)]
        if "loopfilter" not in behavioural:
            nodes += [(node, vctrl) for node, _ in STATE["loopfilter"]]
    return nodes


# Solver settings, in turn. From the divider's output presets ngspice fails its first time step in
# about one run of twenty, depending on the preset to a millivolt, and a run that fails with the
# default settings starts with source stepping or a smaller gmin. Only that failure moves on.
SOLVERS = ((), (".option gminsteps=0",), (".option gmin=1e-13",))
FIRST_STEP_FAILED = "Timestep too small; initial timepoint"


def transients(corner, name, lines, runs, stop, step, probes):
    """Several transients in one ngspice session, each after its own alter lines, as tables.

    Tables of an earlier session are removed first, so every figure comes from this run.
    """
    failures = []
    for solver in SOLVERS:
        for old in corner.folder.glob(f"{name}_*.txt") if corner.folder.exists() else []:
            old.unlink()
        body = [*lines, ".save " + " ".join(probes), ".option method=trap", *solver, spice.CONTROL]
        for index, alters in enumerate(runs):
            body += alters
            body += [f"tran {step} {stop} 0 {step}", f"wrdata {name}_{index}.txt {' '.join(probes)}", "destroy all"]
        body += ["quit", ".endc"]
        try:
            spice.run(corner, name, corner.deck(f"sahclk {name}", "\n".join(body)))
        except spice.SimulationError as error:
            log = corner.folder / f"{name}.log"
            if not (log.exists() and FIRST_STEP_FAILED in log.read_text(errors="replace")):
                raise
            failures.append(f"{' '.join(solver) or 'default solver'}: {error}")
            continue
        return [spice.read_table(corner.folder / f"{name}_{index}.txt") for index in range(len(runs))]
    raise spice.SimulationError("no solver took the first time step; " + "; ".join(failures))


def tank_frequency(table, start, prefix="xpll."):
    difference = table[f"v({prefix}tankp)"] - table[f"v({prefix}tankn)"]
    return waveform.frequency(table["time"], difference, 0.0, start=start)


def divider_frequency(table, start, prefix="xpll."):
    difference = table[f"v({prefix}divp)"] - table[f"v({prefix}divn)"]
    return waveform.frequency(table["time"], difference, 0.0, start=start)


# Blocks placed for the oscillator and divider searches
TANK = ["bias", "loopfilter", "vco", "coil", "ilfd", "tspc16", "outbuf"]


def oscillator(corner, behavioural, runs, trim=32, name="oscillator"):
    """Tank frequency and differential peak for each (band, vctrl), the pump on hold and the filter's input forced.

    The filter stays between the forced node and the oscillator, so the tank's
    second harmonic on the control line is as it is in the loop.
    """
    lines = circuit(corner, behavioural, 0, trim, {}, initial=state(corner, behavioural), blocks=TANK)
    lines.append("Vcontrol pump_out 0 0.85")
    alters = [[f"alter vcontrol dc={vctrl}"] + [f"alter vb{bit} dc={corner.vdd * (band >> bit & 1)}" for bit in range(3)]
              for band, vctrl in runs]
    tables = transients(corner, name, lines, alters, "26n", "13p", ["v(tankp)", "v(tankn)"])
    return [(tank_frequency(table, 12e-9, ""), waveform.differential_peak(table["time"], table["v(tankp)"], table["v(tankn)"], start=18e-9))
            for table in tables]


def band_search(corner, behavioural):
    """The band the three-step search ends on, counting 128 divided cycles with the control line held.

    Every band is run at the held voltage, so the frequencies and swings of all
    eight come back with the band.
    """
    bands = list(range(8))
    measured = dict(zip(bands, oscillator(corner, behavioural, [(band, HOLD_VOLTS) for band in bands], name="bands")))
    ratio = {band: frequency / 32 / corner.fref for band, (frequency, _) in measured.items()}
    return search.lowest_code(ratio.get, window=128, target=128, bits=3), measured


def control_voltage(corner, behavioural, band):
    """Control voltage that puts the band on 32 times the reference, from its tuning curve."""
    target = 32 * corner.fref
    volts = [0.3, 0.6, 0.9, 1.2, 1.5]
    frequencies = [frequency for frequency, _ in oscillator(corner, behavioural, [(band, vctrl) for vctrl in volts], name="tuning")]
    order = np.argsort(frequencies)
    if not frequencies[order[0]] <= target <= frequencies[order[-1]]:
        raise search.SearchError(f"band {band} spans {min(frequencies) / 1e9:.4f} to {max(frequencies) / 1e9:.4f} GHz, "
                                 f"and the target is {target / 1e9:.4f} GHz")
    volts, frequencies = np.asarray(volts)[order], np.asarray(frequencies)[order]
    vctrl = float(np.interp(target, frequencies, volts))
    slope = float(np.interp(vctrl, volts[:-1] + np.diff(volts) / 2, np.diff(frequencies) / np.diff(volts)))
    return vctrl, slope


# The divider's free-running runs: the start of the counted window, and the run's length. Once the
# ring starts, its common-mode loop moves vbp about 25 mV within 10 ns, and the injector gates follow
# through their bias resistors and 128 fF capacitors with a time constant of about 17 ns, so the
# ring moves by up to 3 %, up or down by the code. A count from 34 ns still read adjacent codes 0.7
# to 2.8 % apart at tt where the settled steps are 1.6 to 1.8 %. From 80 ns the count is within
# 0.06 % of the frequency at 200 to 250 ns. The sequencer itself waits four reference cycles after
# each code and then counts for 64.
DIVIDER_FREE_START, DIVIDER_FREE_STOP = 80e-9, 100e-9


def free_running(corner, behavioural, band, code):
    """Divider's free-running frequency at a trim code, with the VCO off and the injection gate biased."""
    lines = circuit(corner, behavioural, band, code, {"vco_en": 0}, initial=state(corner, behavioural, vco=False), blocks=TANK)
    lines.append(f"Vcontrol pump_out 0 {HOLD_VOLTS}")
    table = transients(corner, f"trim{code}", lines, [[]], f"{DIVIDER_FREE_STOP:.4e}", "20p", ["v(divp)", "v(divn)"])[0]
    return divider_frequency(table, DIVIDER_FREE_START, "")


def divider_search(corner, behavioural, band, reachable=False, measured=None):
    """The trim code the divider search ends on (or every code it can end on), counting 64 reference cycles."""
    measured = {} if measured is None else measured
    if "ilfd" in behavioural:
        return ([32] if reachable else 32), measured

    def ratio(code):
        if code not in measured:
            measured[code] = free_running(corner, behavioural, band, code)
        return measured[code] / 16 / corner.fref

    if reachable:
        return search.reachable_codes(ratio)[0], measured
    return search.lowest_code(ratio), measured


def reference_wave(corner, first_edge, cycles, step_cycle, step_degrees, edge=100e-12):
    """PWL reference with 100 ps edges, rising at first_edge + k periods, late by the step from step_cycle on."""
    period, vdd = 1 / corner.fref, corner.vdd
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        late = step_cycle is not None and cycle >= step_cycle
        rise = first_edge + cycle * period + (step_degrees / 360 * period if late else 0)
        for time, volts in ((rise - edge / 2, 0), (rise + edge / 2, vdd), (rise + period / 2 - edge / 2, vdd),
                            (rise + period / 2 + edge / 2, 0)):
            points.append((time, volts))
    return "PWL(" + " ".join(f"{time:.9e} {volts:.4g}" for time, volts in points) + ")"


def last_cycle_mean(time, value, period):
    """Mean of a waveform over its last period, which the tank's second harmonic on the control line averages out of."""
    window = time >= time[-1] - period
    if np.count_nonzero(window) < 2:
        raise waveform.MeasurementError("too few samples in the last period")
    return float(np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0]))


def idle_run(corner, behavioural, band, trim, vctrl, name, cycles=3.5):
    """The loop with the detector held in reset: tank frequency and feedback edges at a preset control voltage."""
    period = 1 / corner.fref
    lines = circuit(corner, behavioural, band, trim, {}, initial=state(corner, behavioural, vctrl=vctrl))
    table = transients(corner, name, lines, [[]], f"{cycles * period:.6e}", "13p", ["v(fb)", "v(xpll.tankp)", "v(xpll.tankn)"])[0]
    frequency = tank_frequency(table, 2 * period)
    feedback = waveform.crossings(table["time"], table["v(fb)"], corner.vdd / 2, "rise")
    return frequency, feedback[feedback > 1.5 * period]


def locked_run(corner, behavioural, band, trim, vctrl, slope, cycles=CYCLES, step_cycle=STEP_CYCLE, offset=0.0):
    """The loop from its presets: idle runs to trim the control voltage and find the feedback edges, then the step.

    The tuning curve is taken with the pump on hold, and in the loop the
    control line sees another impedance at the tank's second harmonic, so a
    first idle run measures the frequency at the preset and the control
    voltage is corrected by the curve's slope before the second.
    """
    period, target = 1 / corner.fref, 32 * corner.fref
    frequency, _ = idle_run(corner, behavioural, band, trim, vctrl, "idle")
    vctrl += (target - frequency) / slope
    frequency, settled = idle_run(corner, behavioural, band, trim, vctrl, "trimmed")
    if settled.size == 0:
        raise waveform.MeasurementError("the divider gave no feedback edge in the idle run")
    first = float(settled[0])

    enable = f"PWL(0 0 {first - period / 2:.6e} 0 {first - period / 2 + 100e-12:.6e} {corner.vdd})"
    reference = reference_wave(corner, first - offset, cycles, step_cycle, STEP_DEGREES)
    lines = circuit(corner, behavioural, band, trim, {"pfd_en": enable}, reference=reference,
                    initial=state(corner, behavioural, vctrl=vctrl))
    stop = first + (cycles - 0.25) * period
    probes = ["v(ref)", "v(fb)", "v(vctrl)", f"v({ZERO})", "v(pump_out)", f"v({WELLS})"]
    table = transients(corner, "locked", lines, [[]], f"{stop:.6e}", "13p", probes)[0]
    time = table["time"]
    references = waveform.crossings(time, table["v(ref)"], corner.vdd / 2, "rise")
    feedbacks = waveform.crossings(time, table["v(fb)"], corner.vdd / 2, "rise")
    worst, errors = waveform.lock_error(references, feedbacks, period)
    step_time = None if step_cycle is None else first - offset + step_cycle * period + STEP_DEGREES / 360 * period
    return {"lock_error": worst, "errors": errors, "references": references, "feedbacks": feedbacks,
            "vctrl": vctrl, "idle_error": frequency / target - 1, "vctrl_end": last_cycle_mean(time, table["v(vctrl)"], period),
            "step_time": step_time, "step": STEP_DEGREES / 360 * period, "table": table}


def run_length(settling_time, period, allowance=1.25, judged=10):
    """Reference cycles after the step: the model's settling time with an allowance, then the judged cycles."""
    if not (settling_time > 0 and period > 0):
        raise ValueError("settling time and period must be positive")
    return int(np.ceil(allowance * settling_time / period)) + judged

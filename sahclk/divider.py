"""Lock range of the injection-locked divider, driven at the tank's swing and walked out from the channel."""

import re

import numpy as np

from . import loop, waveform
from .search import reachable_codes

# The tank's parallel resistance a side, 377 ohm differential for Q = 10
TANK_RESISTANCE = 190

# Sweep limits: 8 % beyond the ends of the output range, which every searchable code must hold so
# that a search step and the drift after calibration fit inside its lock range. The rows' own
# edges are stepped on by every walk that passes them.
BEYOND_BAND = 0.08
LOWEST, HIGHEST = (1 - BEYOND_BAND) * 1.4656e9, (1 + BEYOND_BAND) * 1.536e9
ROW_EDGES = (1.4509e9, 1.5514e9)

# Output range of the loop, 32 times 45.8 and 48.0 MHz, and the divider alone's wider sweep, which
# finds the edges themselves where they lie within 15 % of the ends
BAND = (1.4656e9, 1.536e9)
ALONE_LIMITS = (0.85 * BAND[0], 1.15 * BAND[1])

# The walk holds each input for a stair and judges the end of it. The first stair starts from the
# preset ring and needs longer. Later ones start from the ring locked one step nearer the channel,
# which is how the loop reaches its input.
STEP = 0.015
SETTLE = 22e-9
STAIR = 8e-9
WINDOW = 5.5e-9

# What counts as lock over a window: the output period against twice the input's, the scatter of
# its edges about a straight line, and the least differential swing. The period tolerance leaves
# room for the lock phase still settling after a step (0.4 % a cycle at first at ff_cold's least
# swing), and an unlocked ring that slips more slowly than that is caught one stair further out.
PERIOD_TOLERANCE = 3e-3
EDGE_SCATTER = 8e-12
LEAST_SWING = 0.1

# Free-running runs for the search: the loop's window (sahclk.loop)
FREE_START, FREE_STOP = loop.DIVIDER_FREE_START, loop.DIVIDER_FREE_STOP

# Outputs a little apart about the common mode that the ring's own loop holds (10/12 of vdd), and
# the TSPC input at its own bias, as shares of vdd. Presets far from that level hold the loop's
# amplifier at a rail through the operating point, and the ring then runs fast for about 10 ns
# while the loads' gate recovers.
PRESETS = [("xpll.divp", 0.86), ("xpll.divn", 0.81)]
PRESETS += [(f"xpll.xtspc.{node}", 0.5) for node in ("gp", "gn", "ap", "an")]

# The divider alone: the bias cell's iref_ilfd at each corner into its bias port (`bias` bench on
# the cells of commit 808d528, and at the four crossings of `make crossings` on those of commit
# d5a2bca), and on each output the TSPC divider's input and the loop's 10 fF route. The TSPC input
# is 3 um of gate at 0.9 fF/um (the kit's model at tt), raised to 6 fF by its inverter's Miller
# gain (an AC run gives 6.1 fF).
ALONE_BIAS = {"tt": 63.85e-6, "ss_hot": 58.44e-6, "ff_cold": 69.31e-6,
              "ss_cold": 58.77e-6, "ff_hot_low": 65.07e-6, "ss_fast_passives": 59.59e-6, "ff_slow_passives": 68.24e-6}
TSPC_INPUT = "6f"
ROUTE = "10f"
ALONE_PORTS = "injp injn inj_en t0 t1 t2 t3 t4 t5 ibias divp divn vdd_ilfd 0"

# The same start on the output ports, which every netlist of the cell has
ALONE_PRESETS = [("divp", 0.86), ("divn", 0.81)]

# Blocks of the loop's deck that the divider runs need
BLOCKS = ["bias", "ilfd", "tspc16"]
CONNECTIONS = "tankp tankn inj_en t0 t1 t2 t3 t4 t5 iref_ilfd divp divn vdd_ilfd 0".split()

PROBES = ["v(divp)", "v(divn)", "i(vilfd)"]

# Oscillator runs for the tank's swing, from the loop's 10 mV kick. The swing peaks near 8 ns and
# then falls by about 1.5 % over the next 20 ns, so it reads that much above the loop's own runs.
# Stepping the bands within one run was tried, and read up to 11 % low 4 ns after a switch.
SWING_STOP = 12e-9
SWING_START = 8e-9


def tank_swings(corner, controls, bands=tuple(range(8)), name="swing"):
    """Differential peak of the tank for each (band, vctrl), in the deck of the loop's oscillator runs.

    The divider, its load and the output buffer are on the tank, and the
    control input is forced through the loop filter as in the loop.
    """
    vdd = corner.vdd
    runs = [(band, vctrl) for band in bands for vctrl in controls]
    lines = loop.circuit(corner, (), 0, 32, {}, initial=loop.state(corner, ()), blocks=loop.TANK)
    lines.append(f"Vcontrol pump_out 0 {loop.HOLD_VOLTS}")
    alters = [[f"alter vcontrol dc={vctrl}"] + [f"alter vb{bit} dc={vdd * (band >> bit & 1)}" for bit in range(3)]
              for band, vctrl in runs]
    tables = loop.transients(corner, name, lines, alters, f"{SWING_STOP:.4e}", "13p", ["v(tankp)", "v(tankn)"])
    return {run: waveform.differential_peak(table["time"], table["v(tankp)"], table["v(tankn)"], start=SWING_START)
            for run, table in zip(runs, tables)}


def stairs(channel, side, limits=(LOWEST, HIGHEST)):
    """Input frequencies from the channel outward in steps of STEP of it, ending on the sweep's limit.

    The rows' edges are added where the walk passes them, so that an edge
    printed at a row's limit was itself run.
    """
    if side not in (-1, 1):
        raise ValueError("side is -1 for the low edge or +1 for the high edge")
    if not limits[0] < channel < limits[1]:
        raise ValueError(f"the channel {channel / 1e9:.4f} GHz is outside the sweep")
    limit = limits[0] if side < 0 else limits[1]
    count = int(np.ceil(abs(limit / channel - 1) / STEP - 1e-9))
    frequencies = [channel * (1 + side * STEP * step) for step in range(count)] + [limit]
    rows = [row for row in ROW_EDGES if 0 < side * (row - channel) < side * (limit - channel)]
    # A row's edge takes the place of a step next to it
    frequencies = [frequency for frequency in frequencies
                   if frequency in (channel, limit) or all(abs(frequency / row - 1) > STEP / 4 for row in rows)]
    return sorted(set(frequencies + rows), key=lambda frequency: side * frequency)


def phase_points(frequencies):
    """Stair ends and the input's phase in cycles there, as PWL points, phase continuous across steps."""
    times, phases = [0.0], [0.0]
    for index, frequency in enumerate(frequencies):
        length = SETTLE if index == 0 else STAIR
        times.append(times[-1] + length)
        phases.append(phases[-1] + frequency * length)
    return times, phases


def circuit(corner, code, swing, frequencies):
    """The divider with its bias, TSPC load and routes as in the loop, injected through the tank's resistance from a stepped sine.

    The divider has a supply of its own for its current. At zero swing the
    tank sits at vdd, as it does with the oscillator off.
    """
    vdd = corner.vdd
    presets = dict(loop.state(corner, (), vco=False)) | {node: vdd * share for node, share in PRESETS}
    lines = loop.circuit(corner, (), 0, code, {}, initial=list(presets.items()), blocks=BLOCKS)
    placed = re.subn(r"(?m)^(Xilfd .*) vdd 0 ilfd$", r"\1 vdd_ilfd 0 ilfd", lines[0])
    if placed[1] != 1:
        raise waveform.MeasurementError("the loop's deck has no divider instance on vdd")
    lines[0] = placed[0]
    injection, times = stepped_sine(vdd, swing, frequencies, "tankp", "tankn")
    lines += [f"Vilfd vdd_ilfd 0 {vdd}", *injection, "Rcp iref_cp 0 20k", "Rvco iref_vco 0 10k", "Rbuf iref_buf 0 20k"]
    return lines, times


def stepped_sine(vdd, swing, frequencies, positive, negative):
    """Sources for a differential sine about vdd, stepped through the frequencies, behind the tank's resistance."""
    times, phases = phase_points(frequencies)
    points = " ".join(f"{time:.6e} {phase:.6f}" for time, phase in zip(times, phases))
    lines = [f"Vphase phase 0 PWL({points})",
             f"Btankp source_p 0 V = {vdd} + {swing / 2:.4f} * sin(2 * pi * v(phase))",
             f"Btankn source_n 0 V = {vdd} - {swing / 2:.4f} * sin(2 * pi * v(phase))",
             f"Rtankp source_p {positive} {TANK_RESISTANCE}", f"Rtankn source_n {negative} {TANK_RESISTANCE}"]
    return lines, times


def alone_bias(corner):
    """The bias cell's iref_ilfd at the corner, for the divider alone."""
    if getattr(corner, "name", None) not in ALONE_BIAS:
        raise waveform.MeasurementError(f"no bias current of the bias cell for corner {getattr(corner, 'name', None)!r}; "
                                        f"there are {', '.join(ALONE_BIAS)}")
    return ALONE_BIAS[corner.name]


def alone_circuit(corner, code, swing, frequencies, source=None):
    """The divider cell alone on bench sources, its outputs loaded as in the loop, injected like circuit().

    The bias input takes the bias cell's current at the corner from an ideal
    source unless another source line is given. Inner presets that the
    netlist lacks are left out, and the lopsided outputs still start the ring.
    """
    vdd = corner.vdd
    body = re.search(r"(?ims)^\.subckt\s+ilfd\b.*?^\.ends", corner.netlist)
    if not body:
        raise waveform.MeasurementError("no subcircuit ilfd in the netlist")
    presets = [(node, vdd * share) for node, share in ALONE_PRESETS
               if "." not in node or re.search(rf"\s{node.split('.')[1]}\s", body[0])]
    source = source or f"Iilfd 0 ibias {alone_bias(corner):.4e}"
    lines = [f"Xilfd {ALONE_PORTS} ilfd", f"Vilfd vdd_ilfd 0 {vdd}", source,
             f"Vinj_en inj_en 0 {vdd}", *loop.code_sources("t", code, 6, vdd),
             f"Ctspc_p divp 0 {TSPC_INPUT}", f"Ctspc_n divn 0 {TSPC_INPUT}",
             f"Cw_divp divp 0 {ROUTE}", f"Cw_divn divn 0 {ROUTE}"]
    injection, times = stepped_sine(vdd, swing, frequencies, "injp", "injn")
    lines += injection
    lines.append(f".ic {' '.join(f'v({node})={volts:.5g}' for node, volts in presets)}")
    return lines, times


# Route from the bias cell to the divider, as in the loop
BIAS_ROUTE = "20f"


def biased_circuit(corner, code, swing, frequencies):
    """alone_circuit fed by the bias cell's iref_ilfd instead of the ideal source, the cell on a supply of its own."""
    lines, times = alone_circuit(corner, code, swing, frequencies, "Xbias vdd iref_cp iref_vco iref_ilfd iref_buf vdd 0 bias")
    lines += [f"Vdd vdd 0 {corner.vdd}", "Vbias iref_ilfd ibias 0", f"Cw_iref_ilfd iref_ilfd 0 {BIAS_ROUTE}",
              "Rcp iref_cp 0 20k", "Rvco iref_vco 0 10k", "Rbuf iref_buf 0 20k"]
    return lines, times


# Free-running frequencies that the reference range needs at the trim's ends, 16 times 45.8 and
# 48.0 MHz
TRIM_NEEDS = {0: 16 * 45.8e6, 63: 16 * 48.0e6}


def trim_ends(corner, build=biased_circuit):
    """Free-running frequency at codes 0 and 63 and the bias current into the divider, as {code: (hz, amperes)}.

    Both codes run in one ngspice session, the second after its code sources
    are altered, so that a mismatch sample is one device set in both.
    """
    lines, _ = build(corner, 0, 0.0, [1.5e9])
    if not any(line.startswith("Vbias ") for line in lines):
        raise waveform.MeasurementError("the divider's deck has no meter on its bias input")
    alters = [[], [f"alter vt{bit} dc={corner.vdd * (63 >> bit & 1)}" for bit in range(6)]]
    step = f"{1 / 1.25e9 / 50:.3e}"
    tables = loop.transients(corner, "trim", lines, alters, f"{FREE_STOP:.4e}", step, PROBES + ["i(vbias)"])
    ends = {}
    for code, table in zip(TRIM_NEEDS, tables):
        hertz = waveform.frequency(table["time"], table["v(divp)"] - table["v(divn)"], 0.0, start=FREE_START)
        window = table["time"] >= FREE_START
        ends[code] = (hertz, float(np.mean(table["i(vbias)"][window])))
    return ends


def trim_cover(code0, code63):
    """Margins of code 0 under and code 63 over what the reference range needs, in percent of that, and the lesser.

    Raises MeasurementError on a frequency that is missing, not finite or not
    positive, or a trim whose top runs no faster than its bottom.
    """
    for code, hertz in ((0, code0), (63, code63)):
        if hertz is None or not np.isfinite(hertz) or hertz <= 0:
            raise waveform.MeasurementError(f"code {code} has no free-running frequency ({hertz})")
    if code63 <= code0:
        raise waveform.MeasurementError(f"code 63 at {code63 / 1e9:.4f} GHz is not above code 0 at {code0 / 1e9:.4f} GHz")
    low = 100 * (TRIM_NEEDS[0] - code0) / TRIM_NEEDS[0]
    high = 100 * (code63 - TRIM_NEEDS[63]) / TRIM_NEEDS[63]
    return {"code0_margin_pct": low, "code63_margin_pct": high, "cover_pct": min(low, high)}


def free_running(corner, code, build=circuit):
    """Free-running frequency at a code, with the oscillator off and the injection gate at its bias."""
    lines, _ = build(corner, code, 0.0, [1.5e9])
    step = f"{1 / 1.25e9 / 50:.3e}"
    table = loop.transients(corner, f"free{code}", lines, [[]], f"{FREE_STOP:.4e}", step, PROBES)[0]
    return waveform.frequency(table["time"], table["v(divp)"] - table["v(divn)"], 0.0, start=FREE_START)


def search(corner, reference, measured, build=None):
    """Every code the divider search can end on at a reference, measuring codes not yet in measured."""
    def ratio(code):
        if code not in measured:
            measured[code] = free_running(corner, code) if build is None else free_running(corner, code, build)
        return measured[code] / 16 / reference

    return reachable_codes(ratio)[0]


def is_locked(time, divided, frequency, start, stop):
    """Whether the divided output runs at exactly half the input, with steady edges and full swing, from start to stop.

    The edge count catches a ring that follows the input 1:1 or rings with
    extra crossings, and the fitted period any other ratio.
    """
    time, divided = np.asarray(time, dtype=float), np.asarray(divided, dtype=float)
    if not (np.isfinite(frequency) and frequency > 0 and stop > start):
        raise waveform.MeasurementError("the input frequency and the window must be positive")
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise waveform.MeasurementError(f"the waveform does not cover {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    edges = waveform.crossings(time, divided, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    expected = (stop - start) * frequency / 2
    if edges.size < 3 or abs(edges.size - expected) > 1:
        return False
    window = (time >= start) & (time <= stop)
    if (divided[window].max() - divided[window].min()) / 2 < LEAST_SWING:
        return False
    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index, edges, 1)
    scatter = np.max(np.abs(edges - (slope * index + intercept)))
    return bool(abs(slope * frequency / 2 - 1) < PERIOD_TOLERANCE and scatter < EDGE_SCATTER)


def stair_states(time, divided, frequencies, times):
    """Lock or not at the end of each stair."""
    return [is_locked(time, divided, frequency, end - WINDOW, end) for frequency, end in zip(frequencies, times[1:])]


def edge(frequencies, states):
    """The last input locked before the walk first unlocks, and whether the walk held to its end.

    A stair that locks again after an unlocked one does not count, since the
    loop reaches its input through the stairs between.
    """
    if len(states) != len(frequencies) or not states:
        raise waveform.MeasurementError("one lock state is needed for each stair")
    if not states[0]:
        raise waveform.MeasurementError(f"the divider is not locked at the channel, {frequencies[0] / 1e9:.4f} GHz")
    last = 0
    while last + 1 < len(states) and states[last + 1]:
        last += 1
    return float(frequencies[last]), last == len(states) - 1


def walk(corner, code, swing, channel, side, name, probes=(), build=circuit, limits=(LOWEST, HIGHEST)):
    """One edge at a code and swing: the frequencies, lock states, the edge, and the run's table."""
    frequencies = stairs(channel, side, limits)
    lines, times = build(corner, code, swing, frequencies)
    step = f"{1 / max(frequencies) / 50:.3e}"
    # One step past the last stair, since a stop printed to six digits can fall a hair short of it
    stop = f"{times[-1] + float(step):.6e}"
    table = loop.transients(corner, name, lines, [[]], stop, step, PROBES + list(probes))[0]
    states = stair_states(table["time"], table["v(divp)"] - table["v(divn)"], frequencies, times)
    found, held = edge(frequencies, states)
    settled = (table["time"] >= times[1] - WINDOW) & (table["time"] <= times[1])
    current = -float(np.mean(table["i(vilfd)"][settled]))
    return {"frequencies": frequencies, "states": states, "edge": found, "held": held, "current": current, "table": table}


def worst(ranges):
    """The highest low edge and the lowest high edge over (low, low_held, high, high_held) ranges, with their held flags."""
    ranges = list(ranges)
    if not ranges:
        raise waveform.MeasurementError("no lock range to judge")
    low = max(ranges, key=lambda entry: entry[0])
    high = min(ranges, key=lambda entry: entry[2])
    return low[0], low[1], high[2], high[3]


def lock_excess(ranges):
    """Smallest lock range beyond either end of BAND, in percent of that end, over (low, high) edges."""
    ranges = [(float(low), float(high)) for low, high in ranges]
    if not ranges:
        raise waveform.MeasurementError("no lock range to judge")
    for low, high in ranges:
        if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
            raise waveform.MeasurementError(f"a lock range of {low} to {high} Hz is not a range")
    return 100 * min(min((BAND[0] - low) / BAND[0], (high - BAND[1]) / BAND[1]) for low, high in ranges)


# Device terminals that the voltage rule covers, by position after the instance name
TERMINALS = {"drain": 0, "gate": 1, "source": 2}


def transistors(netlist, cell):
    """(name, drain, gate, source) of every MOS device in a subcircuit, in the subcircuit's own node names."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", netlist)
    if not found:
        raise waveform.MeasurementError(f"no subcircuit {cell} in the netlist")
    devices = []
    for line in found[1].split("\n"):
        words = line.split()
        if words and words[0][0] in "Xx" and any("fet" in word for word in words):
            model = next(index for index, word in enumerate(words) if "fet" in word)
            if model < 5:
                raise waveform.MeasurementError(f"a transistor line with too few nodes: {line}")
            devices.append((words[0], words[1], words[2], words[3]))
    if not devices:
        raise waveform.MeasurementError(f"no transistor in {cell}")
    return devices


def subcircuit_ports(netlist, cell):
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", netlist)
    if not found:
        raise waveform.MeasurementError(f"no subcircuit {cell} in the netlist")
    return found[1].split()


def node_probes(netlist, cell, instance, connections):
    """Probe names for every node of a cell's transistors, ports by what they connect to at the top."""
    ports = dict(zip(subcircuit_ports(netlist, cell), connections))
    names = {}
    for device in transistors(netlist, cell):
        for node in device[1:]:
            top = ports.get(node, f"{instance}.{node}")
            names[node] = None if top == "0" else f"v({top})"
    return names


def device_voltage_max(netlist, cell, names, table):
    """Largest voltage between any two of drain, gate and source of the cell's transistors over a run."""
    length = table["time"].size
    worst = 0.0
    for name, *nodes in transistors(netlist, cell):
        waves = []
        for node in nodes:
            probe = names.get(node)
            if probe is not None and probe not in table:
                raise waveform.MeasurementError(f"the run holds no {probe} for {name}")
            waves.append(np.zeros(length) if probe is None else table[probe])
        for first in range(3):
            for second in range(first + 1, 3):
                worst = max(worst, float(np.max(np.abs(waves[first] - waves[second]))))
    return worst


# Bias steps in lock. A bench source beside the bias cell's output steps the ring's reference
# current by SLOPE_STEP, up and back and then down, and the output edges are compared with the
# injected sine's phase before and after each step. The ring's bias node settles with about 8 ns at
# tt, and the lock phase follows within about 30 ns, so every window opens SLOPE_SETTLE after its step.
SLOPE_STEP = 0.01
SLOPE_LEVELS = (0, 1, 0, -1)
SLOPE_FIRST = 60e-9
SLOPE_SETTLE = 50e-9
SLOPE_WINDOW = 40e-9
SLOPE_RAMP = 0.5e-9

# An edge average needs this many edges, and its window's two halves must agree within the larger
# of SETTLED and SETTLED_SHARE of the shift, or the lock phase is taken as still moving
LEAST_EDGES = 8
SETTLED = 0.2e-12
SETTLED_SHARE = 0.15

SLOPE_PROBES = ["v(divp)", "v(divn)", "i(vbias)", "i(vstep)"]


def slope_windows(levels=SLOPE_LEVELS):
    """Step times and the (start, stop) window at the end of each level of the bias schedule."""
    steps, windows = [], [(SLOPE_FIRST, SLOPE_FIRST + SLOPE_WINDOW)]
    for _ in levels[1:]:
        moment = windows[-1][1]
        steps.append(moment)
        windows.append((moment + SLOPE_SETTLE, moment + SLOPE_SETTLE + SLOPE_WINDOW))
    return steps, windows


def step_wave(amount, levels, steps):
    """PWL current stepping through amount times each level, ramped over SLOPE_RAMP at each step time."""
    if len(steps) != len(levels) - 1:
        raise ValueError("one step time is needed between each two levels")
    points = [(0.0, amount * levels[0])]
    for moment, before, after in zip(steps, levels, levels[1:]):
        points += [(moment, amount * before), (moment + SLOPE_RAMP, amount * after)]
    return "PWL(" + " ".join(f"{time:.6e} {current:.6g}" for time, current in points) + ")"


def edge_offset(time, divided, frequency, start, stop):
    """Mean time of the divided output's rising edges within one output period, and the same over each half.

    The input's phase is zero at time zero, so the offset is against the
    input. The mean is taken on the circle of the output period, so edges
    near its ends do not split.
    """
    period = 2 / frequency
    edges = waveform.crossings(np.asarray(time, dtype=float), np.asarray(divided, dtype=float), 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < LEAST_EDGES:
        raise waveform.MeasurementError(f"{edges.size} output edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, "
                                        f"fewer than {LEAST_EDGES}")

    def mean(chosen):
        return float(np.angle(np.mean(np.exp(2j * np.pi * chosen / period)))) / (2 * np.pi) * period

    half = edges.size // 2
    return mean(edges), mean(edges[:half]), mean(edges[half:])


def wrapped(shift, frequency):
    """A time difference brought within half an output period of zero."""
    period = 2 / frequency
    return (shift + period / 2) % period - period / 2


def edge_shift(time, divided, frequency, before, after):
    """Shift (s) of the divided output's edges against the input from the before window to the after window.

    Both windows must be locked, and the after window's halves must agree,
    so a lock phase still settling or a slipped cycle fails.
    """
    for start, stop in (before, after):
        if not is_locked(time, divided, frequency, start, stop):
            raise waveform.MeasurementError(f"the divider is not locked from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    old, _, _ = edge_offset(time, divided, frequency, *before)
    new, first, second = edge_offset(time, divided, frequency, *after)
    shift = wrapped(new - old, frequency)
    drift = abs(wrapped(second - first, frequency))
    if drift > max(SETTLED, SETTLED_SHARE * abs(shift)):
        raise waveform.MeasurementError(f"the lock phase moves {drift * 1e12:.3f} ps within the window after "
                                        f"{after[0] * 1e9:.1f} ns")
    return shift


def window_mean(time, values, start, stop):
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 2 or not np.all(np.isfinite(values[chosen])):
        raise waveform.MeasurementError(f"no settled value from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(np.mean(values[chosen]))


def bias_slopes(table, frequency, levels=SLOPE_LEVELS):
    """Edge shift per percent of the ring's reference current (s per %) at each step away from the nominal current.

    A step back to the nominal current only sets the next step's baseline.
    The current is the bias cell's output and the step source's together,
    each averaged over the windows. Returns, for each step, its direction,
    the current's change in percent, the shift and their ratio.
    """
    time = table["time"]
    divided = table["v(divp)"] - table["v(divn)"]
    current = table["i(vbias)"] + table["i(vstep)"]
    _, windows = slope_windows(levels)
    results = []
    for index in range(1, len(levels)):
        if levels[index] == 0 or levels[index] == levels[index - 1]:
            continue
        before, after = windows[index - 1], windows[index]
        old, new = window_mean(time, current, *before), window_mean(time, current, *after)
        if not old > 0:
            raise waveform.MeasurementError(f"the ring's reference current is {old:.3g} A")
        percent = 100 * (new / old - 1)
        shift = edge_shift(time, divided, frequency, before, after)
        results.append({"sign": int(np.sign(levels[index])), "percent": percent, "shift": shift,
                        "slope": shift / percent})
    if not results:
        raise waveform.MeasurementError("the schedule holds no step")
    return results


def bias_step_run(corner, code, swing, channel, name, build=biased_circuit, step=SLOPE_STEP):
    """A locked run at one input with the ring's reference current stepped, and its slopes.

    The step's size is a share of the bias cell's nominal output, taken from
    a short locked run first, and every slope divides by the change the run
    itself shows.
    """
    steps, windows = slope_windows()
    stop = windows[-1][1]
    count = int(np.ceil((stop - SETTLE) / STAIR)) + 2
    lines, _ = build(corner, code, swing, [channel] * count)
    if not any(line.startswith("Vbias iref_ilfd ibias") for line in lines):
        raise waveform.MeasurementError("the divider's bias has no sense source to step beside")
    period = f"{1 / channel / 50:.3e}"
    first = loop.transients(corner, f"{name}_nominal", lines, [[]], f"{SLOPE_FIRST:.4e}", period, ["i(vbias)"])[0]
    nominal = window_mean(first["time"], first["i(vbias)"], SLOPE_FIRST / 2, SLOPE_FIRST)
    lines += [f"Istep 0 step_in {step_wave(step * nominal, SLOPE_LEVELS, steps)}", "Vstep step_in ibias 0"]
    table = loop.transients(corner, name, lines, [[]], f"{stop + float(period):.6e}", period, SLOPE_PROBES)[0]
    return {"current": nominal, "steps": bias_slopes(table, channel)}


def largest_slope(cases):
    """The slope of largest magnitude over {label: [step results]}, with its label."""
    found = [(entry["slope"], label) for label, steps in cases.items() for entry in steps]
    if not found:
        raise waveform.MeasurementError("no bias slope to judge")
    if not all(np.isfinite(slope) for slope, _ in found):
        raise waveform.MeasurementError("a bias slope is not a number")
    return max(found, key=lambda entry: abs(entry[0]))

"""Detector and pump around the control window: static phase error, currents, device voltages, ripple and spur."""

import re

import numpy as np

from . import loop, spice, waveform

WINDOW = (0.4, 0.85, 1.3)
OFFSETS = (-30e-12, 30e-12)
CYCLES = 3

# DC sweep of the held output for the up and down currents
SWEEP = (0.4, 1.3, 0.05)

# Blocks of the ripple run. The oscillator runs on the filter's output with its coil, bias, divide-by-2
# and output buffer, so the control line sees the varactor wells, their AC-coupled gates and the
# tank's second harmonic as in the loop. The divide-by-16 is left out so that the feedback clock can
# be driven from the bench.
RIPPLE_BLOCKS = ["bias", "pfd", "chargepump", "loopfilter", "vco", "coil", "ilfd", "outbuf"]

# Divide-by-2 trim in the ripple run, mid-range, since only its load on the tank matters there
RIPPLE_TRIM = 32


def clock(corner, delay):
    """Arguments of a PULSE source for a reference-rate clock with 100 ps edges, a quarter period plus delay after zero."""
    period = 1 / corner.fref
    return f"0 {corner.vdd} {period / 4 + delay:.6e} 1.0e-10 1.0e-10 {period / 2 - 100e-12:.6e} {period:.6e}"


def feedback_delay(corner, delay):
    """Alter line that moves the feedback clock by delay for the next run.

    The source is altered rather than a parameter with reset, because reset loads the
    circuit again and so draws the kit's mismatch again, and a mismatch sample's runs must
    share one set of devices.
    """
    return f"alter @vfeedback[pulse] = [ {clock(corner, delay)} ]"


def blocks(corner, hold_output):
    """PFD and pump on their own supplies with their bias, clocks through 200 ohm with 100 ps edges."""
    vdd, start = corner.vdd, 1 / corner.fref / 4
    lines = [f"Vdd vdd 0 {vdd}", f"Vdd_pfd vdd_pfd 0 {vdd}", f"Vdd_pump vdd_pump 0 {vdd}",
             f"Ven en 0 {vdd}", "Vhold hold 0 0",
             f"Vreference ref_source 0 PULSE({clock(corner, 0)})",
             "Rreference ref_source ref 200",
             f"Vfeedback fb_source 0 PULSE({clock(corner, 0)})",
             "Rfeedback fb_source fb 200",
             "Xbias en iref_cp iref_vco iref_ilfd iref_buf vdd 0 bias",
             "Rvco iref_vco 0 10k",
             "Rilfd iref_ilfd 0 5k", "Rbuf iref_buf 0 20k",
             "Xpfd ref fb en up upb dn dnb phase_ok vdd_pfd 0 pfd",
             "Xpump up upb dn dnb iref_cp hold vmid out vdd_pump 0 chargepump",
             # Routes between the blocks, as in the loop. Without them the bench read the charge's
             # slope near zero at 1.5 mA, with them 3.7 mA (ss_hot, smaller detector outputs).
             "Cw_fb fb 0 20f", "Cw_up up 0 6f", "Cw_upb upb 0 6f", "Cw_dn dn 0 6f", "Cw_dnb dnb 0 6f"]
    if hold_output:
        lines.append("Vout out 0 0.85")
    else:
        lines += ["Xfilter out vctrl 0 loopfilter"]
    return lines, start


def counted_cycle(corner):
    """Start and end of the reference cycle that the charge runs count, after two settling edges."""
    period = 1 / corner.fref
    begin = period / 4 + (CYCLES - 2.5) * period
    return begin, begin + period


def net_charge(corner):
    """Net charge into a held output over one late reference cycle, for each window point and offset."""
    lines, _ = blocks(corner, hold_output=True)
    points = [(volts, offset) for volts in WINDOW for offset in OFFSETS]
    runs = [[feedback_delay(corner, offset), f"alter vout dc={volts}"] for volts, offset in points]
    begin, end = counted_cycle(corner)
    stop = end + 0.05 / corner.fref
    probes = ["i(vout)", *(f"v({node})" for node in BIAS_NODES)]
    failures = []
    for solver in SOLVERS:
        # 20 ps steps: the edges are 100 ps and the detector's pulses fall on breakpoints, so the
        # charge moves by under 1 % from a 10 ps run
        try:
            tables = loop.transients(corner, "charge", [*lines, *solver], runs, f"{stop:.6e}", "20p", probes)
            for table in tables:
                within_rails(table, BIAS_NODES, corner.vdd)
        except (spice.SimulationError, waveform.MeasurementError) as error:
            failures.append(f"{' '.join(solver) or 'default solver'}: {error}")
            continue
        return {point: window_integral(table["time"], -table["i(vout)"], begin, end) for point, table in zip(points, tables)}
    raise waveform.MeasurementError("no solver gave a sound operating point; " + "; ".join(failures))


# The pump's bias nodes, which a false operating point puts outside the rails
BIAS_NODES = ("xpump.vbias_p_ref", "xpump.vbias_p", "xpump.vbias_n", "xpump.cascode_n", "xpump.cascode_p")

# Operating-point solvers of the charge runs, in turn. The kit's poly resistors lose resistance
# at tens of volts, so the solver can settle on a false point with a filtered bias node far
# outside the rails. In one mismatch sample at tt gmin stepping did (3.43 V and -2e15 V), and in
# another source stepping did (-1.42 V), so each is tried and the runs must stay in the rails.
SOLVERS = ((), (".option gminsteps=0",))

# How far a node may lie outside the rails
RAIL_MARGIN = 0.3


def within_rails(table, nodes, vdd, margin=RAIL_MARGIN):
    """Raise unless every named node stays within the rails, less a margin, over the whole run."""
    for node in nodes:
        if f"v({node})" not in table:
            raise waveform.MeasurementError(f"the run holds no v({node})")
        values = np.asarray(table[f"v({node})"], float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise waveform.MeasurementError(f"v({node}) is empty or not finite")
        low, high = float(values.min()), float(values.max())
        if low < -margin or high > vdd + margin:
            raise waveform.MeasurementError(f"v({node}) runs from {low:.3g} to {high:.3g} V, outside the rails")


def window_integral(time, value, begin, end):
    """Integral of a sampled waveform from begin to end, interpolated at both ends."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time > begin) & (time < end)
    if time.size < 2 or time[0] > begin or time[-1] < end or np.count_nonzero(inside) < 10:
        raise waveform.MeasurementError(f"the waveform does not cover {begin:.4g} to {end:.4g} s with at least 10 samples")
    grid = np.concatenate([[begin], time[inside], [end]])
    return float(np.trapezoid(np.interp(grid, time, value), grid))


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


def sweep_lines(corner):
    """The pump and its bias with a held output and its switch inputs on DC sources, the detector left out."""
    lines, _ = blocks(corner, hold_output=True)
    # The detector goes, and its feedback route with it, which would otherwise leave fb floating
    lines = [line for line in lines if not line.startswith(("Xpfd", "Vreference", "Rreference", "Vfeedback", "Rfeedback", "Cw_fb"))]
    return [*lines, "Vup up 0 0", "Vupb upb 0 0", "Vdn dn 0 0", "Vdnb dnb 0 0"]


def pump_currents(corner):
    """Up and down currents into a held output swept over the window, the switches held by DC levels."""
    vdd = corner.vdd
    body = [*sweep_lines(corner), spice.CONTROL]
    low, high, step = SWEEP
    for index, (up, down) in enumerate([(1, 0), (0, 1)]):
        body += [f"alter vup dc={vdd * up}", f"alter vupb dc={vdd * (1 - up)}",
                 f"alter vdn dc={vdd * down}", f"alter vdnb dc={vdd * (1 - down)}",
                 f"dc vout {low} {high + step / 2:.4f} {step}", f"wrdata currents_{index}.txt i(vout)", "destroy all"]
    body += ["quit", ".endc"]
    for index in range(2):
        (corner.folder / f"currents_{index}.txt").unlink(missing_ok=True)
    spice.run(corner, "currents", corner.deck("sahclk pump currents", "\n".join(body)))
    up, down = (spice.read_table(corner.folder / f"currents_{index}.txt") for index in range(2))
    volts = up["v-sweep"]
    if volts.size != down["v-sweep"].size or not np.allclose(volts, down["v-sweep"]):
        raise waveform.MeasurementError("the up and down sweeps do not share their output voltages")
    # Current flowing out of the pump into the held output is positive
    return volts, up["i(vout)"], -down["i(vout)"]


def current_at(volts, current, point):
    """Current of a sweep at one output voltage, by linear interpolation inside the sweep."""
    volts, current = np.asarray(volts, float), np.asarray(current, float)
    if volts.size < 2 or not volts[0] <= point <= volts[-1]:
        raise waveform.MeasurementError(f"the sweep does not reach {point} V")
    return float(np.interp(point, volts, current))


def mismatch_pct(up, down):
    """Worst up-to-down difference over a sweep, in percent of the mean of the two."""
    up, down = np.asarray(up, float), np.asarray(down, float)
    if up.shape != down.shape or up.size == 0:
        raise waveform.MeasurementError("up and down sweeps differ in length or are empty")
    if not (np.all(up > 0) and np.all(down > 0)):
        raise waveform.MeasurementError("a pump current is not flowing the right way")
    share = (up - down) / ((up + down) / 2) * 100
    return float(share[np.argmax(np.abs(share))])


def subcircuits(text):
    """{name: (ports, element lines as word lists)} of a SPICE text, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for line in text.split("\n"):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def transistors(netlist, instance):
    """Every kit transistor under one top-level instance line, as (path, drain, gate, source) in the deck's node names."""
    cells = subcircuits(netlist)
    words = instance.split()

    def expand(name, nodes, prefix):
        if name not in cells:
            raise waveform.MeasurementError(f"no subcircuit {name!r} in the netlist")
        ports, elements = cells[name]
        if len(ports) != len(nodes):
            raise waveform.MeasurementError(f"{prefix or name}: {len(nodes)} nodes for {len(ports)} ports")
        mapping = dict(zip(ports, nodes))
        found = []
        for element in elements:
            if element[0][0].lower() != "x":
                continue
            plain = [word.lower() for word in element if "=" not in word]
            model, inner = plain[-1], plain[1:-1]
            inner = [mapping.get(node, node if node == "0" else f"{prefix}{node}") for node in inner]
            path = f"{prefix}{element[0].lower()}"
            if model in cells:
                found += expand(model, inner, path + ".")
            elif re.search(r"__[np]fet_", model):
                found.append((path, inner[0], inner[1], inner[2]))
        return found

    model = words[-1].lower()
    return expand(model, [word.lower() for word in words[1:-1]], f"{words[0].lower()}.")


def largest_device_voltage(devices, table):
    """Largest voltage between any two of gate, drain and source over a run, with the device and its pair."""
    if not devices:
        raise waveform.MeasurementError("no transistor to check")
    time = table["time"]

    def volts(node):
        if node == "0":
            return np.zeros_like(time)
        if f"v({node})" not in table:
            raise waveform.MeasurementError(f"the run holds no v({node})")
        return table[f"v({node})"]

    worst = (-1.0, None, None)
    for path, drain, gate, source in devices:
        for pair, (first, second) in {"gd": (gate, drain), "gs": (gate, source), "ds": (drain, source)}.items():
            peak = float(np.max(np.abs(volts(first) - volts(second))))
            if peak > worst[0]:
                worst = (peak, path, pair)
    return worst


def device_voltages(corner):
    """Largest gate, drain and source voltages of the detector and of the pump, and their supply currents.

    The feedback clock is on time and the output held at each window point in turn. The
    supply currents are the means over the counted cycle at mid-window.
    """
    lines, _ = blocks(corner, hold_output=True)
    instances = {name: next(line for line in lines if line.startswith(f"X{name} ")) for name in ("pfd", "pump")}
    devices = {name: transistors(corner.netlist, line) for name, line in instances.items()}
    nodes = sorted({node for found in devices.values() for device in found for node in device[1:] if node != "0"})
    begin, end = counted_cycle(corner)
    runs = [[f"alter vout dc={volts}"] for volts in WINDOW]
    probes = ["i(vdd_pfd)", "i(vdd_pump)", *(f"v({node})" for node in nodes)]
    tables = loop.transients(corner, "stress", lines, runs, f"{end + 0.05 / corner.fref:.6e}", "10p", probes)
    worst = {name: max(largest_device_voltage(found, table) for table in tables) for name, found in devices.items()}
    middle = tables[WINDOW.index(0.85)]
    supplies = {name: -window_integral(middle["time"], middle[f"i(vdd_{name})"], begin, end) / (end - begin)
                for name in ("pfd", "pump")}
    return worst, supplies


def phasor(time, value, period, periods=2, harmonics=4):
    """Complex amplitude of the component at 1/period over the last whole periods, less an offset and a steady drift.

    The control line also carries the tank's second harmonic, tens of millivolts near 3 GHz,
    so the waveform is first averaged over a thirty-second of the period, which takes most of
    it out, and offset, drift and the first harmonics of 1/period are then fitted together.
    The phase is that of a cosine starting one span before the last sample.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    span = periods * period
    if time.size < 2 or time[-1] - time[0] < span + period / 32 or np.count_nonzero(time >= time[-1] - span) < 16 * periods:
        raise waveform.MeasurementError(f"the waveform holds fewer than {periods} whole periods with enough samples")
    width = period / 32
    grid = np.linspace(time[-1] - span - width, time[-1], 512 * periods + 16 + 1)
    step = grid[1] - grid[0]
    samples = np.interp(grid, time, value)
    taps = int(round(width / step))
    smooth = np.convolve(samples, np.ones(taps) / taps, mode="valid")
    centres = grid[taps - 1:] - (taps - 1) * step / 2
    keep = centres >= time[-1] - span - step / 2
    centres, smooth = centres[keep], smooth[keep]
    phase = 2 * np.pi * (centres - (time[-1] - span)) / period
    columns = [np.ones_like(centres), (centres - centres[0]) / period]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), smooth, rcond=None)
    # The running mean scales a tone at 1/period by sinc(1/32), which is restored
    return complex(fit[2], -fit[3]) / np.sinc(taps * step / period)


def fundamental(time, value, period, periods=2):
    """Amplitude of the component at 1/period over the last whole periods, less an offset and a steady drift."""
    return abs(phasor(time, value, period, periods))


def null_ripple(delays, charges, phasors):
    """Feedback delay at which the net charge into the filter is zero, and the ripple amplitude there.

    Charge and ripple phasor are taken as straight lines in the delay through two runs.
    """
    (first, second), (charge_first, charge_second) = delays, charges
    if first == second or charge_first == charge_second:
        raise waveform.MeasurementError("two runs at different delays with different net charges are needed")
    share = -charge_first / (charge_second - charge_first)
    null = first + share * (second - first)
    return null, abs(phasors[0] + share * (phasors[1] - phasors[0]))


def spur_dbc(ripple_volts, kvco_hz_per_volt, reference_hz):
    """Reference spur of a sinusoidal control ripple of that amplitude, narrow-band FM."""
    if ripple_volts < 0 or kvco_hz_per_volt <= 0 or reference_hz <= 0:
        raise ValueError("ripple, gain and reference must be positive")
    index = kvco_hz_per_volt * ripple_volts / reference_hz
    return 20 * np.log10(max(index / 2, 1e-12))


# Feedback delays of the two ripple runs, either side of the held-output null
RIPPLE_SPREAD = 20e-12

# Length of each ripple run in reference cycles from its preset state, the last two of them fitted.
# With one cycle ahead of the fit the preset's transient reached it (4.4 mV of ripple against
# 0.28 mV at ss_hot and 0.4 V), so two cycles go ahead. The whole bench takes about 18 minutes
# at ss_cold on one thread.
RIPPLE_CYCLES = 4
RIPPLE_FITTED = 2


def ripple_stop(fref, cycles=RIPPLE_CYCLES):
    """End of a ripple run, a whole number of reference cycles after time zero."""
    if int(cycles) != cycles or cycles < RIPPLE_FITTED + 2:
        raise ValueError(f"a ripple run needs a whole number of at least {RIPPLE_FITTED + 2} cycles, not {cycles}")
    if not fref > 0:
        raise ValueError(f"no reference frequency: {fref}")
    return cycles / fref


def ripple(corner, band, volts, delay):
    """Control ripple at the reference rate in lock, the oscillator running in band on the filter's output.

    The filter and the control line start at volts. The held-output null of the net charge
    is not the loop's, because in the loop the pump output moves during each pulse and the
    detector drives its routes. Two runs either side of it give the net charge into the
    filter over the last cycle, and the ripple is taken where that charge is zero, as the
    loop would settle. Returns that feedback delay and the ripple amplitude.
    """
    period = 1 / corner.fref
    reference = f"PULSE({clock(corner, 0)})"
    lines = loop.circuit(corner, (), band, RIPPLE_TRIM, {"pfd_en": 1}, reference=reference,
                         initial=loop.state(corner, (), vctrl=volts), blocks=RIPPLE_BLOCKS)
    lines = [re.sub(r"^(Xfilter) pump_out ", r"\1 filter_in ", line, flags=re.M) for line in lines]
    if not any(re.search(r"(?m)^Xfilter filter_in ", line) for line in lines):
        raise waveform.MeasurementError("the ripple deck has no filter instance on the pump output")
    lines += ["Vsense pump_out filter_in 0", f"Vfeedback fb_source 0 PULSE({clock(corner, 0)})", "Rfeedback fb_source fb 200"]
    delays = (delay - RIPPLE_SPREAD, delay + RIPPLE_SPREAD)
    stop = ripple_stop(corner.fref)
    # 13 ps holds 50 steps in a cycle of the tank
    tables = loop.transients(corner, f"ripple_{round(volts * 100)}", lines,
                             [[feedback_delay(corner, one)] for one in delays], f"{stop:.6e}", "13p",
                             ["v(vctrl)", "i(vsense)"])
    charges = [window_integral(table["time"], table["i(vsense)"], table["time"][-1] - period, table["time"][-1]) for table in tables]
    phasors = [phasor(table["time"], table["v(vctrl)"], period, RIPPLE_FITTED) for table in tables]
    return null_ripple(delays, charges, phasors)

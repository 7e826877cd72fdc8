"""Block measurements at one corner for the loop model."""

import numpy as np
from scipy import optimize

from model.calibration import HOLD_SHARE
from model.loop import ladder

from . import loop, pump, spice, waveform

# Tank runs leave out both dividers, which cost two thirds of every step. The divide-by-2's
# load on the tank is measured once against the whole set and put back as a capacitor a side.
TUNING_BLOCKS = ["bias", "loopfilter", "vco", "coil", "outbuf"]
TRIAL_LOAD = 60e-15

# Tank runs start from a 10 mV kick; a larger kick shifts the AC-coupled varactor gates for
# microseconds. Frequency is counted from 8 ns, when the swing is within 2 % of its final value.
TANK_RUN, TANK_START = 13e-9, 8e-9
TANK_STEP = "13p"

SUPPLIED = ["bias", "vco", "outbuf", "ilfd", "tspc16"]

# Control step of the fast-gain run: up at STEP_UP, back at STEP_DOWN, so a slow drift cancels
STEP_VOLTS = 0.04
STEP_UP, STEP_DOWN, STEP_END = 13e-9, 19e-9, 25e-9

# Edge offsets of the pump's charge runs, around the offset of zero charge
PUMP_OFFSETS = (-50e-12, 50e-12, 150e-12)

# Varactor gate nodes inside the oscillator
GATES = [f"xvco.var{side}{piece}" for side in "pn" for piece in (1, 2, 3)]
WELLS = "xvco.well"

# Band over which the control pin's capacitance is split between the pin and the wells behind their resistor
WELL_BAND = (1e6, 100e6)


def supplied(lines, blocks=SUPPLIED):
    """The same lines with each named block on its own supply, through a 0 V source named V<block>.

    The coil's centre tap feeds the oscillator's pair, so it is counted with the oscillator.
    """
    owner = {"coil": "vco"}
    changed, used = [], set()
    for line in "\n".join(lines).split("\n"):
        words = line.split()
        model = words[-1].removesuffix("_model") if words and words[0][0] in "Xx" else None
        block = owner.get(model, model)
        if block in blocks:
            words = [f"vdd_{block}" if word == "vdd" else word for word in words]
            used.add(block)
            line = " ".join(words)
        changed.append(line)
    return changed + [f"Vsupply_{block} vdd vdd_{block} 0" for block in sorted(used)]


def supply_currents(table, start, blocks):
    currents = {}
    for block in blocks:
        name = f"i(vsupply_{block})"
        if name not in table:
            raise waveform.MeasurementError(f"the run holds no {name}")
        window = table["time"] >= start
        currents[block] = float(np.trapezoid(table[name][window], table["time"][window]) /
                                (table["time"][window][-1] - table["time"][window][0]))
    return currents


def tank_lines(corner, blocks, load, band=0, control="pump_out", trim=32):
    lines = loop.circuit(corner, (), band, trim, {}, initial=loop.state(corner, ()), blocks=blocks)
    lines.append(f"Vcontrol {control} 0 0.85")
    if load > 0:
        lines += [f"Cdivider_p tankp 0 {load:.4e}", f"Cdivider_n tankn 0 {load:.4e}"]
    if "chargepump" not in blocks:
        # The pump's reference input, 20 uA at about 0.4 V
        lines.append("Rpump_reference iref_cp 0 20k")
    if "ilfd" not in blocks:
        # The divider's reference input, its diode-connected mirror device, so the bias delivers that current too
        lines.append("XMilfd_reference iref_ilfd iref_ilfd 0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 m=4 mult=4 ad=0.812 as=0.812 pd=6.18 ps=6.18")
    return supplied(lines)


def band_alters(corner, band, volts):
    return [f"alter vcontrol dc={volts:.5f}"] + [f"alter vb{bit} dc={corner.vdd * (band >> bit & 1)}" for bit in range(3)]


def tank_runs(corner, name, runs, load, blocks=TUNING_BLOCKS, trim=32):
    """Tank frequency and block supply currents for each (band, vctrl), the filter's input forced."""
    lines = tank_lines(corner, blocks, load, trim=trim)
    owners = sorted({block for block in SUPPLIED if block in blocks or (block == "vco" and "coil" in blocks)})
    probes = ["v(tankp)", "v(tankn)"] + [f"i(vsupply_{block})" for block in owners]
    tables = loop.transients(corner, name, lines, [band_alters(corner, band, volts) for band, volts in runs],
                             f"{TANK_RUN:.4e}", TANK_STEP, probes)
    return [(loop.tank_frequency(table, TANK_START, ""), supply_currents(table, TANK_START, owners)) for table in tables]


def divider_load(corner, band, volts, trim):
    """The divide-by-2's tank load as a capacitor a side, from the whole set at a trim code against the reduced one.

    The supply currents are the whole set's, so the dividers' are those at that code.
    """
    (whole, currents), = tank_runs(corner, "whole", [(band, volts)], 0.0, blocks=loop.TANK, trim=trim)
    (bare, _), (loaded, _) = [tank_runs(corner, f"trial{index}", [(band, volts)], load)[0]
                              for index, load in enumerate((0.0, TRIAL_LOAD))]
    if not bare > loaded:
        raise waveform.MeasurementError("a capacitor on the tank did not lower its frequency")
    return TRIAL_LOAD * (bare - whole) / (bare - loaded), whole, currents


def step_gain(corner, band, volts, load, well_time=0.0):
    """Oscillator gain just after a control step, before the varactor bias moves (Hz/V).

    The control input is driven directly, stepped up and back down, and the
    frequency before, between and after is compared, so a slow drift of the
    start-up cancels. Each level is held four of the wells' time constants
    longer, so that the wells have followed the pin before its window opens.
    """
    if not (np.isfinite(well_time) and 0 <= well_time < 20e-9):
        raise waveform.MeasurementError(f"a wells' time constant of {well_time} s does not fit the step run")
    lines = tank_lines(corner, ["bias", "vco", "coil", "outbuf"], load, band, control="vctrl")
    high = volts + STEP_VOLTS
    settle = 1.5e-9 + 4 * well_time
    down = STEP_DOWN + 4 * well_time
    end = STEP_END + 8 * well_time
    wave = (f"PWL(0 {volts} {STEP_UP:.4e} {volts} {STEP_UP + 50e-12:.4e} {high} {down:.4e} {high} "
            f"{down + 50e-12:.4e} {volts})")
    lines = [line if not line.startswith("Vcontrol ") else f"Vcontrol vctrl 0 {wave}" for line in lines]
    alters = [f"alter vb{bit} dc={corner.vdd * (band >> bit & 1)}" for bit in range(3)]
    table = loop.transients(corner, f"step{band}", lines, [alters], f"{end:.4e}", TANK_STEP,
                            ["v(tankp)", "v(tankn)"])[0]
    time, difference = table["time"], table["v(tankp)"] - table["v(tankn)"]
    before = waveform.frequency(time, difference, 0.0, TANK_START, STEP_UP)
    between = waveform.frequency(time, difference, 0.0, STEP_UP + settle, down)
    after = waveform.frequency(time, difference, 0.0, down + settle, end)
    return (between - (before + after) / 2) / STEP_VOLTS


def control_input(corner, points):
    """Control input at each (band, vctrl), small signal at the bias point.

    Returns, for each point, the wells' capacitance at 1, 2, 4 and 8 MHz (F),
    the pin's own capacitance and the wells' series resistance, and the share
    of a step on the wells that reaches the varactors at once and its time
    constant, from the gates' transfer.
    """
    lines = loop.circuit(corner, (), 0, 32, {}, blocks=["bias", "vco", "coil"])
    lines.append("Vcontrol vctrl 0 dc 0.85 ac 1")
    body = [*lines, spice.CONTROL]
    probes = ["i(vcontrol)", f"v({WELLS})"] + [f"v({gate})" for gate in GATES]
    for index, (band, volts) in enumerate(points):
        body += band_alters(corner, band, volts)
        body += ["ac dec 20 1k 100meg", f"wrdata {'control'}_{index}.txt {' '.join(probes)}", "destroy all"]
    body += ["quit", ".endc"]
    for old in corner.folder.glob("control_*.txt") if corner.folder.exists() else []:
        old.unlink()
    spice.run(corner, "control", corner.deck("sahclk control input", "\n".join(body)))
    found = []
    for index in range(len(points)):
        table = ac_table(corner.folder / f"control_{index}.txt")
        f = table["frequency"]
        wells = table[f"v({WELLS})"]
        c_pin, c_wells, r_control = well_split(f, -table["i(vcontrol)"], wells)
        capacitance = input_capacitance(f, -table["i(vcontrol)"] - 2j * np.pi * f * c_pin)
        transfer = 1 - np.mean([table[f"v({gate})"] for gate in GATES], axis=0) / wells
        fast, tau = step_share(f, transfer)
        found.append({"c_control": {mhz: float(np.interp(mhz * 1e6, f, capacitance)) for mhz in (1, 2, 4, 8)},
                      "c_pin": c_pin, "r_control": r_control, "fast_share": fast, "tau": tau})
    return found


def well_split(f, admittance, wells, band=WELL_BAND):
    """Pin capacitance, wells' capacitance and their series resistance from the pin's admittance.

    wells is the wells' voltage over the pin's. Over the band the admittance
    must be j w (c_pin + c_wells wells) with wells = 1 / (1 + j w r c_wells);
    wells equal to the pin's voltage leave everything on the pin's side of no
    resistor.
    """
    f, admittance, wells = np.asarray(f, float), np.asarray(admittance, complex), np.asarray(wells, complex)
    if not (f.shape == admittance.shape == wells.shape and np.all(f > 0) and np.all(np.isfinite(admittance))
            and np.all(np.isfinite(wells)) and np.all(wells != 0)):
        raise waveform.MeasurementError("the wells' split needs positive frequencies and a finite admittance and transfer at each")
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 4:
        raise waveform.MeasurementError(f"fewer than four points between {band[0]:.3g} and {band[1]:.3g} Hz")
    f, admittance, wells = f[inside], admittance[inside], wells[inside]
    omega = 2 * np.pi * f
    capacitance = admittance / (1j * omega)
    if np.max(np.abs(wells - 1)) < 1e-4:
        return 0.0, float(np.median(capacitance.real)), 0.0
    times = (1 / wells - 1) / (1j * omega)
    well_time = float(np.median(times.real))
    columns = np.column_stack([np.ones_like(wells), wells])
    stacked = np.concatenate([columns.real, columns.imag])
    (c_pin, c_wells), *_ = np.linalg.lstsq(stacked, np.concatenate([capacitance.real, capacitance.imag]), rcond=None)
    pole = np.abs(wells * (1 + 1j * omega * well_time) - 1)
    misfit = np.abs(c_pin + c_wells * wells - capacitance) / np.abs(capacitance)
    if not (well_time > 0 and c_wells > 0 and c_pin >= -0.02 * c_wells and np.max(pole) <= 0.05 and np.max(misfit) <= 0.05):
        raise waveform.MeasurementError("the control input is not a pin capacitance beside the wells behind one resistor")
    return max(float(c_pin), 0.0), float(c_wells), well_time / float(c_wells)


def input_capacitance(f, admittance):
    """Capacitance (F) of a complex admittance (S) at each frequency (Hz)."""
    f, admittance = np.asarray(f, dtype=float), np.asarray(admittance, dtype=complex)
    if f.shape != admittance.shape or np.any(f <= 0) or not np.all(np.isfinite(admittance)):
        raise waveform.MeasurementError("an input capacitance needs positive frequencies and a finite admittance at each")
    return admittance.imag / (2 * np.pi * f)


def ac_table(path):
    """A wrdata table of complex vectors, whose header names each vector twice (real, imaginary part)."""
    if not path.exists():
        raise waveform.MeasurementError(f"ngspice wrote no {path}")
    with open(path) as header:
        names = header.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise waveform.MeasurementError(f"{path} holds a line that is not numbers: {error}") from None
    pairs = len(names) - 1
    if data.shape[0] < 2 or data.shape[1] != len(names) or pairs % 2 or names[1::2] != names[2::2]:
        raise waveform.MeasurementError(f"{path} is not a table of complex vectors")
    table = {"frequency": data[:, 0]}
    for index, name in enumerate(names[1::2]):
        table[name.lower()] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return table


def step_share(f, transfer):
    """Fit u/vctrl = a + (1 - a) / (1 + j 2 pi f tau); returns a and tau."""
    f, transfer = np.asarray(f, float), np.asarray(transfer, complex)

    def misfit(parameters):
        share, log_tau = parameters
        model = share + (1 - share) / (1 + 2j * np.pi * f * np.exp(log_tau))
        difference = model - transfer
        return np.concatenate([difference.real, difference.imag])

    guess_share = float(transfer[-1].real)
    crossing = f[np.argmin(np.abs(transfer.real - (1 + guess_share) / 2))]
    fitted = optimize.least_squares(misfit, [guess_share, np.log(1 / (2 * np.pi * crossing))])
    share, log_tau = fitted.x
    if not (np.max(np.abs(misfit(fitted.x))) <= 0.05 and 0 < share <= 1):
        raise waveform.MeasurementError("the varactor gates' transfer is not a single time constant")
    return float(share), float(np.exp(log_tau))


def filter_ac(corner):
    """Input and output impedance of the loop filter cell alone, from an ngspice .ac at the corner."""
    lines = ["Xfilter in vctrl 0 loopfilter", "Vbias bias 0 0.85", "Rbias bias in 1e12", "Iin 0 in dc 0 ac 1"]
    body = [*lines, spice.CONTROL, "ac dec 20 1k 3g", "wrdata filter_ac.txt v(in) v(vctrl)", "quit", ".endc"]
    (corner.folder / "filter_ac.txt").unlink(missing_ok=True)
    spice.run(corner, "filter_ac", corner.deck("sahclk loop filter", "\n".join(body)))
    table = ac_table(corner.folder / "filter_ac.txt")
    return table["frequency"], table["v(in)"], table["v(vctrl)"]


FILTER_NAMES = ("c1", "r2", "c2", "r3", "c3")


def fit_filter(f, z_in, z_out):
    """C1, R2, C2, R3 and C3 of the third-order filter whose input and output impedances these are.

    The fit runs on the logarithm of both complex impedances, so every
    decade weighs the same, from several starts.
    """
    f = np.asarray(f, float)
    z_in, z_out = np.asarray(z_in, complex), np.asarray(z_out, complex)
    if f.size < 10 or f.shape != z_in.shape or f.shape != z_out.shape:
        raise ValueError("the filter fit needs ten or more frequencies with both impedances")
    if not (np.all(np.isfinite(z_in)) and np.all(np.isfinite(z_out))) or np.any(z_in == 0) or np.any(z_out == 0):
        raise ValueError("an impedance is zero or not finite")
    total = 1 / (2 * np.pi * f[0] * abs(z_in[0]))
    high = 1 / (2 * np.pi * f[-1] * abs(z_in[-1]))

    def misfit(logs):
        model_in, model_out = ladder(f, *np.exp(logs))
        return np.concatenate([np.log(model_in / z_in).view(float), np.log(model_out / z_out).view(float)])

    best = None
    for r2 in (300.0, 3e3, 30e3):
        for r3 in (100.0, 1e3, 10e3):
            guess = np.log([high, r2, 0.9 * total, r3, 0.05 * total])
            with np.errstate(all="ignore"):
                fitted = optimize.least_squares(misfit, guess, max_nfev=2000)
            if best is None or fitted.cost < best.cost:
                best = fitted
    with np.errstate(all="ignore"):
        worst = float(np.max(np.abs(misfit(best.x))))
    if not worst <= 0.05:
        raise waveform.MeasurementError(f"the filter does not fit a third-order ladder: {worst:.3f} off in log")
    return dict(zip(FILTER_NAMES, (float(value) for value in np.exp(best.x))))


# Blocks on the supply, each measured in its own bench run
POWER_BLOCKS = ("vco", "outbuf", "ilfd", "tspc16", "pump", "pfd", "bias")


def supply_power(vdd, currents, blocks=POWER_BLOCKS):
    """Power (W) drawn from vdd by the named blocks, each of whose supply currents (A) must be measured."""
    missing = [block for block in blocks if block not in currents]
    if missing:
        raise waveform.MeasurementError(f"no supply current measured for {', '.join(missing)}")
    values = np.array([currents[block] for block in blocks], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise waveform.MeasurementError("a block's supply current is negative or not finite")
    return float(vdd * values.sum())


def pump_charges(corner, volts):
    """Net charge into the filter over one cycle at each of the offsets, and the mean detector and pump supply currents."""
    lines, _ = pump.blocks(corner, hold_output=True)
    runs = [[pump.feedback_delay(corner, offset), f"alter vout dc={volts}"] for offset in PUMP_OFFSETS]
    begin, end = pump.counted_cycle(corner)
    probes = ["i(vout)", "i(vdd_pfd)", "i(vdd_pump)"]
    # 20 ps steps: the edges are 100 ps and the detector's pulses fall on breakpoints, so the
    # charge moves by under 1 % from a 10 ps run
    tables = loop.transients(corner, "pumpgain", lines, runs, f"{end + 0.05 / corner.fref:.6e}", "20p", probes)
    # The held output's source takes the pump's current, so charge into the filter is its integral
    charges = [pump.window_integral(table["time"], table["i(vout)"], begin, end) for table in tables]
    currents = {name: float(np.mean([-pump.window_integral(table["time"], table[f"i(vdd_{name})"], begin, end)
                                      for table in tables]) / (end - begin)) for name in ("pfd", "pump")}
    return np.array(charges), currents


def charge_slope(offsets, charges):
    """Offset of zero net charge and the charge's slope there, from a parabola through three points.

    The charge is into the filter, so it rises with the feedback edge's offset. The parabola is
    fitted in ps and fC, and its small root taken as c/q, because coefficients in seconds and
    coulombs span 20 decades and put the zero of a nearly straight table picoseconds off.
    """
    if len(offsets) != 3 or len(charges) != 3 or not np.all(np.isfinite(charges)) or not np.all(np.isfinite(offsets)):
        raise waveform.MeasurementError("the pump's slope needs three finite charges")
    picoseconds = np.asarray(offsets, dtype=float) * 1e12
    femtocoulombs = np.asarray(charges, dtype=float) * 1e15
    if np.unique(picoseconds).size != 3:
        raise waveform.MeasurementError("the pump's slope needs three distinct offsets")
    c, b, a = np.polynomial.polynomial.polyfit(picoseconds, femtocoulombs, 2)

    # Roots of a x^2 + b x + c without cancellation; a straight table has one root only
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        raise waveform.MeasurementError("the net charge does not cross zero near the measured offsets")
    q = -0.5 * (b + np.copysign(np.sqrt(discriminant), b))
    roots = [c / q] if q != 0 else []
    if a != 0 and q != 0:
        roots.append(q / a)
    margin = 100.0
    roots = [root for root in roots if picoseconds.min() - margin <= root <= picoseconds.max() + margin]
    if not roots:
        raise waveform.MeasurementError("the net charge does not cross zero near the measured offsets")
    offset = min(roots, key=lambda root: abs(root - picoseconds.mean()))
    slope = (b + 2 * a * offset) * 1e-3
    if slope <= 0:
        raise waveform.MeasurementError(f"a later feedback edge gives no more charge: slope {slope:.3g} C/s")
    return float(offset * 1e-12), float(slope)


def divider_frequency(corner, code):
    """The divide-by-2's free-running output frequency with the oscillator off and the injection gate biased."""
    lines = loop.circuit(corner, (), 0, code, {"vco_en": 0}, initial=loop.state(corner, (), vco=False),
                         blocks=["bias", "ilfd", "tspc16"])
    # The stopped tank sits at vdd through the coil
    lines += [f"Vtank_p tankp 0 {corner.vdd}", f"Vtank_n tankn 0 {corner.vdd}"]
    # Counted in the loop's window, after the ring's common-mode loop and the TSPC input have settled
    table = loop.transients(corner, f"free{code}", lines, [[]], f"{loop.DIVIDER_FREE_STOP:.4e}", "20p",
                            ["v(divp)", "v(divn)"])[0]
    return loop.divider_frequency(table, loop.DIVIDER_FREE_START, "")


def tspc_delay(corner, period=6e-9):
    """Divide-by-16 delay from a slow differential clock's edge to the output's rising edge.

    Either clock edge may be the one that toggles the first stage, so the
    clock's half period must exceed the delay.
    """
    vdd = corner.vdd
    lines = [f"Vdd vdd 0 {vdd}",
             f"Vclock_p clock_p 0 PULSE(0 {vdd} 1n 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})",
             f"Vclock_n clock_n 0 PULSE({vdd} 0 1n 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})",
             "Rclock_p clock_p inp 200", "Rclock_n clock_n inn 200",
             "Xtspc inp inn fb vdd 0 tspc16", "Cfb fb 0 20f"]
    stop = 1e-9 + 36 * period
    table = loop.transients(corner, "tspcdelay", lines, [[]], f"{stop:.4e}", "20p", ["v(inp)", "v(inn)", "v(fb)"])[0]
    time = table["time"]
    clock = waveform.crossings(time, table["v(inp)"] - table["v(inn)"], 0.0, "rise")
    clock = np.concatenate([clock, waveform.crossings(time, table["v(inp)"] - table["v(inn)"], 0.0, "fall")])
    outputs = waveform.crossings(time, table["v(fb)"], vdd / 2, "rise")
    outputs = outputs[outputs > 1e-9 + 2 * period]
    if outputs.size == 0:
        raise waveform.MeasurementError("the divide-by-16 gave no output edge")
    delays = [edge - clock[clock < edge].max() for edge in outputs]
    return float(np.median(delays))


# Window of the frequency count after vco_en rises at 1 ns, and its middle from the enable.
# The swing's build-up kicks the held control line by about 20 mV, which the filter takes back
# within 60 to 80 ns, so the window opens 80 ns after the enable, where a count would begin after
# the logic's 4-cycle settle
ENABLE_RISE = 1e-9
ENABLE_WINDOW = (ENABLE_RISE + 80e-9, ENABLE_RISE + 100e-9)
ENABLE_AT = 90e-9

# Blocks of the band search's start, and how far the held control line may sit from the pump's vmid
ENABLE_BLOCKS = ["bias", "pfd", "chargepump", "loopfilter", "vco", "coil", "outbuf"]
HOLD_TOLERANCE = 0.01

# Oscillator's ladder taps for varactor gates 1 to 3 at 1.8 V, a resistor string from vdd
LADDER_TAPS = (0.65, 1.10, 1.55)


def enable_lines(corner, band, load):
    """The loop as the band search starts it: bias_en high, vco_en rising, the pump's hold on the control line.

    The divider search has held the filter at the pump's vmid for tens of
    microseconds, so the run starts it at the hold level and the pump's hold
    keeps it there; held_control checks it over the count window.
    """
    vdd = corner.vdd
    enable = f"PWL(0 0 {ENABLE_RISE:.4e} 0 {ENABLE_RISE + 100e-12:.4e} {vdd})"
    controls = {"bias_en": 1, "vco_en": enable, "pfd_en": 0, "hold": 1}
    lines = loop.circuit(corner, (), band, 32, controls, initial=loop.state(corner, ()), blocks=ENABLE_BLOCKS)
    # The dividers are left out, so the detector's feedback input is tied low and their tank load is a capacitor
    lines += ["Vfeedback fb 0 0", f"Cdivider_p tankp 0 {load:.4e}", f"Cdivider_n tankn 0 {load:.4e}"]
    # Left to the operating point, the filter floated and the first Newton steps overflowed the varactor
    # model's cosh (tt and ss_hot), so the varactor gates also get their ladder taps as a guess
    hold = HOLD_SHARE * vdd
    lines.append(".ic " + " ".join(f"v({node})={hold:.4g}" for node in ("pump_out", "vctrl", "xfilter.zero")))
    taps = [tap * vdd / 1.8 for tap in LADDER_TAPS]
    return lines + [".nodeset " + " ".join(f"v({gate})={taps[int(gate[-1]) - 1]:.4g}" for gate in GATES)]


def held_control(table, start=ENABLE_WINDOW[0], stop=ENABLE_WINDOW[1]):
    """Mean control voltage over the count window, which must be the pump's vmid.

    The line carries about 0.1 V of the tank's second harmonic, so the means
    are compared, not the samples.
    """
    missing = [name for name in ("time", "v(vctrl)", "v(vmid)") if name not in table]
    if missing:
        raise waveform.MeasurementError(f"the run holds no {', '.join(missing)}")
    window = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(window) < 2:
        raise waveform.MeasurementError("the run holds no samples in the count window")
    vctrl, vmid = float(np.mean(table["v(vctrl)"][window])), float(np.mean(table["v(vmid)"][window]))
    if not abs(vctrl - vmid) <= HOLD_TOLERANCE:
        raise waveform.MeasurementError(f"the pump's hold left the control line at {vctrl:.4f} V, its vmid is {vmid:.4f} V")
    return vctrl


def enable_settling(corner, band, load, start=ENABLE_WINDOW[0], stop=ENABLE_WINDOW[1]):
    """Frequency shortly after vco_en rises, from the state the divider search leaves, against the settled one."""
    table = loop.transients(corner, "enable", enable_lines(corner, band, load), [[]], f"{stop:.4e}", TANK_STEP,
                            ["v(tankp)", "v(tankn)", "v(vctrl)", "v(vmid)"])[0]
    held_control(table, start, stop)
    return loop.tank_frequency(table, start, "")


def pump_current(corner):
    """Mean of the up and down currents over the window, from the pump's DC sweep."""
    volts, up, down = pump.pump_currents(corner)
    if not (np.all(up > 0) and np.all(down > 0)):
        raise waveform.MeasurementError("a pump current is not flowing the right way")
    return volts, (up + down) / 2

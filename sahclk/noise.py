"""Device noise of the blocks from ngspice: .noise at bias points taken from transients, and the oscillator's ISF.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate from simulated device noise.
"""

import argparse
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

from . import loop as loopdeck
from . import pump, spice, waveform

TWO_PI = 2 * np.pi

# Steps a cycle in the ISF runs. The kicked and reference runs share their time grid, so the
# integration's own phase error cancels, and 100 keeps the whole set near four minutes
ISF_STEPS = 100

# Noise sweep of every .noise run, two points a decade
SWEEP = "dec 2 1k 10g"

# Where the AC run reads a node's capacitance
CAPACITANCE_FREQUENCY = 100e6

# Stand-in for the oscillator's next stages on the tank during the ISF runs:
# the divider's injection coupling (under 60 fF) and the buffer's input (about 25 fF)
TANK_LOAD = "85f"


class NoiseError(spice.SimulationError):
    """A noise figure that ngspice did not give, or gave as nonsense."""


# Reading ngspice output

def read_raw(path):
    """Voltage vectors of a binary raw file of real data, by node name, with the time scale."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"ngspice wrote no {path}")
    data = path.read_bytes()
    header, found, body = data.partition(b"\nBinary:\n")
    if not found:
        raise NoiseError(f"{path} has no binary data section")
    header = header.decode(errors="replace")
    count = re.search(r"^No\. Variables:\s*(\d+)", header, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", header, re.M)
    names = re.findall(r"^\t\d+\t(\S+)\t(\S+)", header, re.M)
    if not count or not points or len(names) != int(count[1]):
        raise NoiseError(f"{path} lists {len(names)} variables and should list {count[1] if count else 'a count'}")
    if len(body) != int(points[1]) * len(names) * 8:
        raise NoiseError(f"{path} holds {len(body)} bytes of data, not {points[1]} points of {len(names)} reals")
    values = np.frombuffer(body, dtype="<f8").reshape(-1, len(names))
    table = {}
    for index, (name, kind) in enumerate(names):
        if kind == "time":
            table["time"] = values[:, index]
        elif kind == "voltage":
            table[name.lower().removeprefix("v(").removesuffix(")")] = values[:, index]
    if "time" not in table or len(table) < 2:
        raise NoiseError(f"{path} holds no time scale or no node")
    return table


def read_noise(path):
    """Columns of a wrdata file of noise spectra: frequency and each named density (V or A per root Hz)."""
    table = spice.read_table(path)
    if "frequency" not in table:
        raise NoiseError(f"{path} has no frequency column")
    for name, column in table.items():
        if not np.all(np.isfinite(column)) or np.any(column < 0):
            raise NoiseError(f"{path} holds a density of {name} that is negative or not a number")
    return table


def read_point(path):
    """Named values of a wrdata file of one operating point."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"ngspice wrote no {path}")
    lines = path.read_text().split("\n")
    names, values = lines[0].split(), lines[1].split() if len(lines) > 1 else []
    if not names or len(values) != len(names):
        raise NoiseError(f"{path} does not hold one value a name")
    point = {}
    try:
        # A complex vector is written as its real part and then its imaginary part under the same name
        for name, value in zip(names, values):
            point.setdefault(name.lower(), float(value))
    except ValueError:
        raise NoiseError(f"{path} holds a value that is not a number") from None
    return point


def white_and_flicker(f, density):
    """White level (A^2/Hz) and 1/f coefficient (A^2) of a noise density, least squares relative to the density."""
    f, power = np.asarray(f, dtype=float), np.asarray(density, dtype=float) ** 2
    if f.size < 3 or f.shape != power.shape:
        raise NoiseError("a noise density needs three or more frequencies, one value at each")
    if not (np.all(np.isfinite(power)) and np.all(power > 0)):
        raise NoiseError("a noise density is zero, negative or not a number at some frequency")
    rows = np.stack([1 / power, 1 / (f * power)], axis=1)
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones(f.size), rcond=None)
    white, flicker = max(float(white), 0.0), max(float(flicker), 0.0)
    if not white + flicker > 0:
        raise NoiseError("a noise density fits neither a white level nor a 1/f part")
    return white, flicker


# Bias points of edges

def transient(corner, name, lines, stop, step, save=None):
    """One transient with every node saved (or the named ones), as a table of node voltages."""
    saved = ".save " + " ".join(f"v({node})" for node in save) if save else ".save all"
    body = [*lines, saved, ".option method=trap", spice.CONTROL, "set filetype=binary",
            f"tran {step} {stop} 0 {step}", f"write {name}.raw", "quit", ".endc"]
    raw = corner.folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    spice.run(corner, name, corner.deck(f"sahclk {name}", "\n".join(body)))
    return read_raw(raw)


def snapshot(table, moment):
    """Every node's voltage at one moment."""
    time = table["time"]
    if not time[0] <= moment <= time[-1]:
        raise NoiseError(f"{moment:.4e} s is outside the run")
    # Inner nodes of the device models (body networks, named with #) are left to the operating point
    return {node: float(np.interp(moment, time, values)) for node, values in table.items()
            if node != "time" and "#" not in node}


def signal(table, node):
    """A node's voltage, or the difference of a (positive, negative) pair."""
    if isinstance(node, tuple):
        return table[node[0]] - table[node[1]]
    return table[node]


def path_crossings(table, path, end, span=2e-9, start=0.0):
    """Crossings along a chain of nodes that lead to one edge, walked back from the last node.

    Each node's threshold is the middle of its swing after start. The last
    node's crossing is the first after end, and every earlier node's is its
    latest before the next one's, which must come within span.
    """
    time = table["time"]
    window = time >= start
    found = []
    limit = None
    for node in reversed(path):
        value = signal(table, node)
        level = (value[window].max() + value[window].min()) / 2
        swing = value[window].max() - value[window].min()
        times = np.concatenate([waveform.crossings(time, value, level, edge) for edge in ("rise", "fall")])
        if limit is None:
            times = times[times >= end]
            if times.size == 0:
                raise NoiseError(f"{node} does not cross {level:.3f} V after {end:.4e} s")
            moment = times.min()
        else:
            times = times[(times <= limit) & (times >= limit - span)]
            if times.size == 0:
                raise NoiseError(f"{node} does not cross {level:.3f} V within {span * 1e9:.1f} ns before the next node")
            moment = times.max()
        slope = float(np.interp(moment, time[1:] - np.diff(time) / 2, np.diff(value) / np.diff(time)))
        found.append({"node": node, "time": float(moment), "slew": slope, "swing": float(swing)})
        limit = moment
    return found[::-1]


# Frozen bias points

def kit_instances(netlist):
    """Instance names (lower case) of the kit's devices in the cells."""
    return {found.lower() for found in re.findall(r"(?im)^\s*(X\S+)\s[^\n]*\bsky130_fd_pr__", netlist)}


def frozen_noise(corner, name, instances, jobs, devices=False):
    """Current noise into nodes of the instances, held at bias points, for each (state, targets) job.

    With every node held by a source, the noise of each device flows whole
    into the sources on its terminals, so a target's sense reads the short-
    circuit noise current of the devices on that node. An AC run on the
    target's source gives the node's capacitance at that bias point. Returns,
    for each job and target, the capacitance (F), the white level (A^2/Hz) and
    1/f coefficient (A^2) of the noise, and with devices those of each device.
    """
    state = jobs[0][0]
    lines, names = list(instances), {}
    inner = kit_instances(corner.netlist)
    for index, node in enumerate(sorted(state)):
        # Nodes inside the kit's resistor subcircuits stay free, or their end
        # resistances would be counted as noise sources of the outer node
        if "." in node and node.split(".")[-2] in inner:
            continue
        names[node] = f"vf{index}"
        lines.append(f"Vf{index} {node} 0 dc {state[node]:.9g} ac 0")
    # The noise run needs an input source, which nothing else uses
    lines += ["Vnoise_input noise_input 0 dc 0 ac 1", "Rnoise_input noise_input 0 1k noisy=0"]
    targets = sorted({node for _, nodes in jobs for node in nodes})
    for node in targets:
        if node not in names:
            raise NoiseError(f"no node {node} in the bias point")
        lines.append(f"Hsense_{names[node]} sense_{names[node]} 0 {names[node]} 1")

    body = [*lines, ".option sparse", spice.CONTROL]
    for index, (state, nodes) in enumerate(jobs):
        body += [f"alter {names[node]} dc={volts:.9g}" for node, volts in state.items() if node in names]
        for node in nodes:
            source = names[node]
            body += [f"alter {source} acmag=1", f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
                     f"let capacitance = abs(imag({source}#branch)) / (2 * pi * frequency)",
                     f"wrdata {name}_{index}_{source}_c.txt capacitance", f"alter {source} acmag=0", "destroy all",
                     f"noise v(sense_{source}) Vnoise_input {SWEEP} 1", "setplot noise1",
                     f"wrdata {name}_{index}_{source}.txt " + ("all" if devices else "onoise_spectrum"), "destroy all"]
    body += ["quit", ".endc"]
    for old in corner.folder.glob(f"{name}_*.txt") if corner.folder.exists() else []:
        old.unlink()
    spice.run(corner, name, corner.deck(f"sahclk {name}", "\n".join(body)))

    results = []
    for index, (_, nodes) in enumerate(jobs):
        result = {}
        for node in nodes:
            source = names[node]
            spectra = read_noise(corner.folder / f"{name}_{index}_{source}.txt")
            white, flicker = white_and_flicker(spectra["frequency"], spectra["onoise_spectrum"])
            capacitance = read_point(corner.folder / f"{name}_{index}_{source}_c.txt")["capacitance"]
            if not capacitance > 0:
                raise NoiseError(f"{node} shows no capacitance at its bias point")
            entry = {"capacitance": capacitance, "white": white, "flicker": flicker}
            if devices:
                entry["devices"] = device_parts(spectra["frequency"], spectra)
            result[node] = entry
        results.append(result)
    return results


def device_names(table):
    """Names of the whole-device noise vectors in a noise table, without their parts.

    ngspice names a MOSFET's vector onoise.m.<path> and its parts with a
    further .<part>, and a resistor's onoise_r.<path> with _<part>.
    """
    names = [name for name in table if name.startswith("onoise") and name != "onoise_spectrum"]
    return [name for name in names if not any(name.startswith(other + ".") or name.startswith(other + "_")
                                              for other in names if other != name)]


def device_parts(f, spectra):
    """White and 1/f parts of each device's whole contribution, from a per-device noise table."""
    parts = {}
    for name in device_names(spectra):
        # A device whose noise cannot reach the output reads exactly zero at every frequency
        if np.all(spectra[name] == 0):
            continue
        parts[name.removeprefix("onoise").lstrip("._")] = white_and_flicker(f, spectra[name])
    return parts


# Edge jitter

def edge_jitter(corner, name, table, instances, path, end, start=0.0):
    """Timing noise that device noise adds to the edge at the end of a path, one node at a time.

    At each node's crossing every node is held at its value then, and the
    short-circuit noise current into the node and the node's capacitance are
    read. Noise over the edge's window (swing over slew) moves the node by
    dq/C, which shifts the crossing by dv/slew. A differential pair of nodes
    shifts by (dv_p - dv_n)/(slew_p - slew_n). Returns each crossing with its
    white timing variance an edge (s^2) and 1/f timing coefficient (s^2),
    summed in "variance" and "flicker".
    """
    crossings = path_crossings(table, path, end, start=start)
    jobs = []
    for crossing in crossings:
        nodes = crossing["node"] if isinstance(crossing["node"], tuple) else (crossing["node"],)
        jobs.append((snapshot(table, crossing["time"]), nodes))
    results = frozen_noise(corner, name, instances, jobs)
    for crossing, (_, nodes), result in zip(crossings, jobs, results):
        window = crossing["swing"] / abs(crossing["slew"])
        white = sum(result[node]["white"] / result[node]["capacitance"] ** 2 for node in nodes) * window / 2
        flicker = sum(result[node]["flicker"] / result[node]["capacitance"] ** 2 for node in nodes) * window ** 2
        crossing.update(window=window, variance=white / crossing["slew"] ** 2, flicker=flicker / crossing["slew"] ** 2,
                        capacitance={node: result[node]["capacitance"] for node in nodes})
    return {"crossings": crossings, "variance": sum(c["variance"] for c in crossings),
            "flicker": sum(c["flicker"] for c in crossings)}


def instance_lines(lines, names):
    """The instance lines of the named blocks in a bench, with the bench's load capacitors."""
    found = [line for line in lines if line.split() and line.split()[0].lower() in names]
    if len(found) != len(names):
        raise NoiseError(f"the bench places {len(found)} of the instances {', '.join(names)}")
    return found + [line for line in lines if line[:1] in "Cc"]


# Detector and pump

# Nodes from each input pin to the pump switch it turns on. The up switch is a PMOS driven
# through the complement output, the down switch an NMOS driven through the true one.
REFERENCE_PATH = ["xpfd.ref_n", "xpfd.ref_buf", "xpfd.xfu.s2", "xpfd.q_up", "xpfd.xou.b1", "xpfd.xou.b2", "upb",
                  "xpump.pre_up_out", "xpump.gate_up_out"]
FEEDBACK_PATH = ["xpfd.fb_n", "xpfd.fb_buf", "xpfd.xfd.s2", "xpfd.q_dn", "xpfd.xod.a1", "xpfd.xod.a2", "dn",
                 "xpump.pre_down_out", "xpump.gate_down_out"]


def pulse_width(time, value, start):
    """Time between the first two crossings of a node's mid-swing after start."""
    window = time >= start
    level = (value[window].max() + value[window].min()) / 2
    edges = np.sort(np.concatenate([waveform.crossings(time, value, level, edge) for edge in ("rise", "fall")]))
    edges = edges[edges >= start]
    if edges.size < 2:
        raise NoiseError("the pump switch does not turn on and off after the edge")
    return float(edges[1] - edges[0])


def detector(corner):
    """Edge jitter of the detector's paths from both input pins to the pump switches, and the pump's on-time.

    The detector and pump run with their bias from the operating point, and
    the second reference and feedback edges, which arrive together, are
    judged. The operating point can leave a flip-flop set, which the first
    edges clear.
    """
    lines, first = pump.blocks(corner, hold_output=True)
    start = first + 1 / corner.fref
    table = transient(corner, "detector", lines, f"{start + 1.5e-9:.6e}", "5p")
    instances = instance_lines(lines, ["xpfd", "xpump"])
    reference = edge_jitter(corner, "detector_reference", table, instances, REFERENCE_PATH, start, start=start - 1e-9)
    feedback = edge_jitter(corner, "detector_feedback", table, instances, FEEDBACK_PATH, start, start=start - 1e-9)
    time = table["time"]
    on_time = np.mean([pulse_width(time, table["xpump.gate_up_out"], start),
                       pulse_width(time, table["xpump.gate_down_out"], start)])
    return {"reference": reference, "feedback": feedback, "on_time": float(on_time),
            "variance": reference["variance"] + feedback["variance"], "flicker": reference["flicker"] + feedback["flicker"]}


# Plain .noise runs

def spectra(corner, name, lines, output, source):
    """Output noise density and each device's part, from one .noise run on a bench with its own sources."""
    path = corner.folder / f"{name}_noise.txt"
    point = corner.folder / f"{name}_op.txt"
    path.unlink(missing_ok=True)
    point.unlink(missing_ok=True)
    body = [*lines, ".option sparse", spice.CONTROL, "op", f"wrdata {name}_op.txt all",
            f"noise {output} {source} {SWEEP} 1", "setplot noise1", f"wrdata {name}_noise.txt all", "quit", ".endc"]
    spice.run(corner, name, corner.deck(f"sahclk {name}", "\n".join(body)))
    return read_noise(path), read_point(point)


def parts_psd(table, select):
    """Noise power density (per Hz) of the devices whose names pass select, summed."""
    chosen = [name for name in device_names(table) if select(name.removeprefix("onoise").lstrip("._"))]
    if not chosen:
        raise NoiseError("no device of the selection appears in the noise table")
    return sum(table[name] ** 2 for name in chosen)


def bench_supply(corner):
    vdd = corner.vdd
    return [f"Vdd vdd 0 dc {vdd} ac 1", f"Ven en 0 {vdd}"]


def pump_noise(corner, vctrl=0.85):
    """Output current noise of the pump with both switches on, the output held at vctrl.

    The bias block feeds the pump as in the loop, and its own devices are
    left out of this figure, since the bias row counts them.
    """
    vdd = corner.vdd
    lines = bench_supply(corner) + [
        "Xbias en iref_cp iref_vco iref_ilfd iref_buf vdd 0 bias",
        "Rvco iref_vco 0 10k", "Rilfd iref_ilfd 0 20k", "Rbuf iref_buf 0 20k",
        f"Vup up 0 {vdd}", "Vupb upb 0 0", f"Vdn dn 0 {vdd}", "Vdnb dnb 0 0", "Vhold hold 0 0",
        "Xpump up upb dn dnb iref_cp hold vmid out vdd 0 chargepump",
        f"Vout out 0 {vctrl}", "Hsense sense 0 Vout 1"]
    table, _ = spectra(corner, "pump", lines, "v(sense)", "Vdd")
    f = table["frequency"]
    power = parts_psd(table, lambda device: ".xpump." in device)
    white, flicker = white_and_flicker(f, np.sqrt(power))
    return {"frequency": f, "psd": power, "white": white, "flicker": flicker}


def bias_noise(corner, band=4, vctrl=0.85):
    """Noise current of the bias outputs that feed the pump and the oscillator, with those blocks as loads."""
    vdd = corner.vdd
    lines = bench_supply(corner) + loopdeck.code_sources("b", band, 3, vdd) + [
        "Xbias en iref_cp iref_vco iref_ilfd iref_buf vdd 0 bias",
        "Rilfd iref_ilfd 0 20k", "Rbuf iref_buf 0 20k",
        "Vsense_cp iref_cp pump_bias 0", "Vsense_vco iref_vco vco_bias 0",
        "Vup up 0 0", f"Vupb upb 0 {vdd}", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}", "Vhold hold 0 0",
        "Xpump up upb dn dnb pump_bias hold vmid out vdd 0 chargepump", f"Vout out 0 {vctrl}",
        f"Vcontrol vctrl 0 {vctrl}", f"Vtankp tankp 0 {vdd}", f"Vtankn tankn 0 {vdd}",
        "Xvco tankp tankn vctrl b0 b1 b2 en en vco_bias vdd 0 vco",
        "Hsense_cp sense_cp 0 Vsense_cp 1", "Hsense_vco sense_vco 0 Vsense_vco 1"]
    result = {}
    for output in ("cp", "vco"):
        table, point = spectra(corner, f"bias_{output}", lines, f"v(sense_{output})", "Vdd")
        f = table["frequency"]
        power = parts_psd(table, lambda device: ".xbias." in device)
        white, flicker = white_and_flicker(f, np.sqrt(power))
        result[output] = {"frequency": f, "psd": power, "white": white, "flicker": flicker,
                          "current": point[f"vsense_{output}#branch"]}
    return result


def filter_noise(corner, band=4, vctrl=0.85):
    """Noise voltage on vctrl from the loop filter's resistors, with the idle pump and the oscillator's control input on it.

    A 100 H inductor sets the filter's DC level, which its capacitors leave
    open, since a large resistor leaves vctrl so loosely held that the
    varactor model's cosh overflows on the way to the operating point. At
    10 kHz it is 6 Mohm across the filter, which is noiseless and loads it by
    under 1 %.
    """
    vdd = corner.vdd
    lines = bench_supply(corner) + loopdeck.code_sources("b", band, 3, vdd) + [
        "Xbias en iref_cp iref_vco iref_ilfd iref_buf vdd 0 bias",
        "Rilfd iref_ilfd 0 20k", "Rbuf iref_buf 0 20k",
        "Vup up 0 0", f"Vupb upb 0 {vdd}", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}", "Vhold hold 0 0",
        "Xpump up upb dn dnb iref_cp hold vmid out vdd 0 chargepump",
        "Xfilter out vctrl 0 loopfilter", f"Vlevel level 0 {vctrl}", "Llevel vctrl level 100",
        f"Vtankp tankp 0 {vdd}", f"Vtankn tankn 0 {vdd}",
        "Xvco tankp tankn vctrl b0 b1 b2 en en iref_vco vdd 0 vco",
        f".nodeset v(out)={vctrl} v(vctrl)={vctrl} v(xfilter.zero)={vctrl}"]
    table, point = spectra(corner, "filter", lines, "v(vctrl)", "Vdd")
    if not abs(point["vctrl"] - vctrl) <= 0.05:
        raise NoiseError(f"the filter settled at {point['vctrl']} V, not near {vctrl} V")
    return {"frequency": table["frequency"], "psd": parts_psd(table, lambda device: ".xfilter." in device)}


def resistor_noise(corner, model="sky130_fd_pr__res_high_po", width=1, length=15.8):
    """Short-circuit noise current (A^2/Hz) and resistance of one kit resistor, for checking the noise runs."""
    lines = ["Va a 0 dc 1 ac 1", "Vb b 0 0", f"XR a b 0 {model} w={width} l={length}", "Hsense sense 0 Vb 1"]
    table, point = spectra(corner, "resistor", lines, "v(sense)", "Va")
    current = point["vb#branch"]
    if not current:
        raise NoiseError("the resistor carries no current")
    return table["frequency"], table["onoise_spectrum"] ** 2, 1 / abs(current)


# Oscillator

def oscillator_lines(corner, band, vctrl, ibias):
    """The oscillator and coil with a noiseless bias current, the control input held, and its loads on the tank."""
    vdd = corner.vdd
    return [f"Vdd vdd 0 dc {vdd} ac 1", f"Ven en 0 {vdd}", *loopdeck.code_sources("b", band, 3, vdd),
            f"Vcontrol vctrl 0 {vctrl}", f"Ibias vdd ibias {ibias:.6g}",
            "Xvco tankp tankn vctrl b0 b1 b2 en en ibias vdd 0 vco", "Xcoil tankp tankn vdd coil",
            f"Cload_p tankp 0 {TANK_LOAD}", f"Cload_n tankn 0 {TANK_LOAD}"]


def kick_wave(times, charge, width):
    """PWL current of triangular pulses, each carrying charge, centred on the given times."""
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for moment in sorted(times):
        points += [(moment - width / 2, 0.0), (moment, peak), (moment + width / 2, 0.0)]
    return "PWL(" + " ".join(f"{t:.12e} {i:.6g}" for t, i in points) + ")"


def phase_steps(reference, kicked, kicks, settle):
    """Phase step at each kick (rad), from the rising edges of a run without kicks and one with them.

    The kicked run's edges lag the reference by a delay that steps at each
    kick. The delay is averaged over the edges from settle after a kick up to
    the next kick, so the amplitude has recovered, and a later edge is a lag.
    """
    reference, kicked = np.asarray(reference, dtype=float), np.asarray(kicked, dtype=float)
    if reference.size != kicked.size:
        raise NoiseError(f"the kicked run has {kicked.size} rising edges and the reference {reference.size}")
    period = float(np.median(np.diff(reference)))
    delay = kicked - reference
    bounds = np.concatenate([[reference[0] - 1], np.sort(kicks), [reference[-1] + period]])
    levels = []
    for group in range(bounds.size - 1):
        chosen = (reference > bounds[group] + (settle if group else 0)) & (reference < bounds[group + 1])
        if np.count_nonzero(chosen) < 2:
            raise NoiseError(f"only {np.count_nonzero(chosen)} settled edges between kicks {group} and {group + 1}")
        levels.append(delay[chosen].mean())
    return -TWO_PI * np.diff(levels) / period, period


def kick_phases(edges, kicks, period):
    """Phase of each kick after the last rising edge before it, in radians."""
    edges = np.asarray(edges, dtype=float)
    phases = []
    for moment in kicks:
        before = edges[edges <= moment]
        if before.size == 0:
            raise NoiseError("a kick comes before the first edge")
        phases.append(TWO_PI * ((moment - before[-1]) / period % 1))
    return np.array(phases)


def periodic(theta, values, grid):
    """Values at scattered phases, interpolated over one period onto a grid of phases."""
    order = np.argsort(theta)
    return np.interp(grid, np.asarray(theta)[order], np.asarray(values)[order], period=TWO_PI)


def isf_runs(corner, name, lines, tank, kicks, guess, spacing=5, steps=200, charge=40e-15, start=6e-9, charges=None):
    """Impulse sensitivity (rad/C) at each kicked node from small charge kicks in one transient.

    tank is the (positive, negative) pair whose rising zero sets phase 0, and
    kicks gives the number of kicks at each node, and charges the charge of a
    node's kicks where it differs from charge. A short run finds the
    period. Kicks then come every spacing cycles plus a share of a cycle, so
    their phases spread over the cycle, and a second run with the same kick
    sources at zero charge gives the edges they are judged against. Returns
    the sensitivity of each node on a grid of as many phases as the first
    node has kicks, the period, the tank's differential peak and the first
    run's table, every node of which matches the later runs up to the first
    kick.
    """
    step = guess / steps
    width = 4 * step
    first = transient(corner, f"{name}_start", lines, f"{start + 12 * guess:.6e}", f"{step:.4e}")
    edges = waveform.crossings(first["time"], signal(first, tank), 0.0, "rise")
    if np.count_nonzero(edges > start) < 3:
        raise NoiseError("the oscillator does not run in the first run")
    period = float(np.median(np.diff(edges[edges > start])))

    times, moment = {}, start
    for node, count in kicks.items():
        times[node] = moment + period * (spacing + 1 / count) * np.arange(1, count + 1)
        moment = times[node][-1]
    stop = moment + period * (spacing + 1)
    amounts = {node: (charges or {}).get(node, charge) for node in kicks}
    runs = {}
    for run, share in (("reference", 0.0), ("kicked", 1.0)):
        sources = [f"Ikick{index} 0 {node} {kick_wave(times[node], share * amounts[node], width)}"
                   for index, node in enumerate(kicks)]
        table = transient(corner, f"{name}_{run}", lines + sources, f"{stop:.6e}", f"{step:.4e}", save=tank)
        edges = waveform.crossings(table["time"], signal(table, tank), 0.0, "rise")
        runs[run] = (table, edges[edges > start])
    table, reference = runs["reference"]
    every = np.concatenate(list(times.values()))
    found, period = phase_steps(reference, runs["kicked"][1], every, settle=period * (spacing - 2))
    found = found / np.concatenate([np.full(len(times[node]), amounts[node]) for node in kicks])
    # Each kick's phase is read from the kicked run, which earlier kicks have already moved
    theta = kick_phases(runs["kicked"][1], every, period)
    grid = np.linspace(0, TWO_PI, next(iter(kicks.values())), endpoint=False)
    result, offset = {}, 0
    for node, count in kicks.items():
        result[node] = periodic(theta[offset:offset + count], found[offset:offset + count], grid)
        offset += count
    time = first["time"]
    first_kick = min(values[0] for values in times.values())
    quiet = (time > start) & (time < first_kick)
    peak = waveform.differential_peak(time[quiet], *(first[node][quiet] for node in tank))
    return {"grid": grid, "sensitivity": result, "period": period, "peak": peak, "table": first,
            "first_kick": float(first_kick), "raw": (theta, found)}


# The amplitude loop's gate, whose noise reaches the tail through its 120 units
GATE = "xvco.agc_gate"


def oscillator_isf(corner, band=4, vctrl=0.85, ibias=50e-6, tank_kicks=20, tail_kicks=10, gate_kicks=10,
                   steps=ISF_STEPS):
    """The oscillator's sensitivity at tankp, its tail node and the amplitude loop's gate, started from a large tank difference."""
    vdd = corner.vdd
    lines = oscillator_lines(corner, band, vctrl, ibias) + [f".ic v(tankp)={vdd + 0.4} v(tankn)={vdd - 0.4}"]
    # The gate drives 120 tail units from one diode, so its kicks are a tenth of the others to stay small
    result = isf_runs(corner, "isf", lines, ("tankp", "tankn"),
                      {"tankp": tank_kicks, "xvco.tail": tail_kicks, GATE: gate_kicks},
                      1 / (32 * corner.fref), steps=steps, charges={GATE: 4e-15})
    result["tankp"], result["tail"] = result["sensitivity"]["tankp"], result["sensitivity"]["xvco.tail"]
    result["gate"] = result["sensitivity"][GATE]
    # Single-ended peak, which the dividers' tank source takes
    result["peak"] /= 2
    return result


def oscillator_sources(corner, isf, instances=("xvco",), band=4, vctrl=0.85, ibias=50e-6):
    """Device noise currents into tankp, tankn, the tail and the amplitude loop's gate at phases over one cycle of the reference run.

    Returns, for each device, its effective sensitivity (rad/C) and its white
    level and 1/f coefficient at each phase of the grid. A device between two
    sensed nodes moves the phase by the difference of their sensitivities.
    tankn's sensitivity is tankp's half a cycle later, by symmetry.
    """
    table, grid, period = isf["table"], isf["grid"], isf["period"]
    time = table["time"]
    edges = waveform.crossings(time, table["tankp"] - table["tankn"], 0.0, "rise")
    edges = edges[edges < isf["first_kick"] - 1.5 * period]
    if edges.size == 0:
        raise NoiseError("no whole cycle before the first kick")
    moments = edges[-1] + grid / TWO_PI * period
    lines = oscillator_lines(corner, band, vctrl, ibias)
    placed = instance_lines(lines, list(instances))
    nodes = ("tankp", "tankn", "xvco.tail", GATE)
    results = frozen_noise(corner, "oscillator_sources", placed, [(snapshot(table, moment), nodes) for moment in moments],
                           devices=True)
    half = grid.size // 2
    sensitivity = {"tankp": isf["tankp"], "tankn": np.roll(isf["tankp"], -half), "xvco.tail": isf["tail"],
                   GATE: isf["gate"]}
    return combine_devices([{node: result[node]["devices"] for node in nodes} for result in results], sensitivity)


def combine_devices(phases, sensitivity):
    """Each device's noise over the phases and its effective sensitivity, from the noise it sends into each node.

    phases holds, for each phase, {node: {device: (white, flicker)}}. Channel
    noise reads alike at drain and source, so a device seen at two nodes moves
    the phase by the difference of their sensitivities. A third node sees
    only the gate's own tiny current noise, which is dropped when under 1 %
    of the others.
    """
    count = len(phases)
    devices = {}
    for phase, found in enumerate(phases):
        for node, parts in found.items():
            for device, (white, flicker) in parts.items():
                levels = devices.setdefault(device, {}).setdefault(node, (np.zeros(count), np.zeros(count)))
                levels[0][phase], levels[1][phase] = white, flicker
    combined = {}
    for device, found in devices.items():
        terminals = sorted(found, key=lambda node: -found[node][0].sum())
        if len(terminals) > 2 and not found[terminals[2]][0].sum() <= 0.01 * found[terminals[1]][0].sum():
            raise NoiseError(f"{device} sends noise into {', '.join(terminals)}")
        terminals = sorted(terminals[:2])
        white, flicker = found[terminals[0]]
        combined[device] = {"nodes": terminals, "white": white, "flicker": flicker,
                            "sensitivity": sensitivity[terminals[0]]
                            - (sensitivity[terminals[1]] if len(terminals) == 2 else 0)}
    return combined


def coil_noise(corner, frequency):
    """Noise current of the coil's losses into tankp and into tankn, each held, at the oscillation frequency."""
    lines = ["Vp tankp 0 0", "Vn tankn 0 0", "Vc ctr 0 dc 0 ac 1", "Xcoil tankp tankn ctr coil",
             "Hsense_p sense_p 0 Vp 1", "Hsense_n sense_n 0 Vn 1"]
    result = {}
    for side in ("p", "n"):
        path = corner.folder / f"coil_{side}.txt"
        path.unlink(missing_ok=True)
        body = [*lines, ".option sparse", spice.CONTROL, f"noise v(sense_{side}) Vc lin 1 {frequency:.6e} {frequency:.6e}",
                "setplot noise1", f"wrdata coil_{side}.txt onoise_spectrum", "quit", ".endc"]
        spice.run(corner, f"coil_{side}", corner.deck(f"sahclk coil_{side}", "\n".join(body)))
        values = np.loadtxt(path, skiprows=1, ndmin=2)
        if values.shape[1] < 2 or not np.all(np.isfinite(values[:, -1])):
            raise NoiseError(f"{path} holds no noise density")
        result[f"tank{side}"] = float(values[0, -1] ** 2)
    return result


def oscillator_frequency(corner, name, band, vctrl, ibias, start=6e-9, steps=100):
    """Tank frequency from a short run started with a large tank difference."""
    vdd = corner.vdd
    guess = 1 / (32 * corner.fref)
    lines = oscillator_lines(corner, band, vctrl, ibias) + [f".ic v(tankp)={vdd + 0.4} v(tankn)={vdd - 0.4}"]
    table = transient(corner, name, lines, f"{start + 12 * guess:.6e}", f"{guess / steps:.4e}", save=("tankp", "tankn"))
    return waveform.frequency(table["time"], table["tankp"] - table["tankn"], 0.0, start=start)


def oscillator_bias_gain(corner, band=4, vctrl=0.85, ibias=50e-6, step=0.1):
    """Tank frequency's slope against the oscillator's bias current (Hz/A), from two short runs."""
    low = oscillator_frequency(corner, "bias_gain_low", band, vctrl, ibias * (1 - step / 2))
    high = oscillator_frequency(corner, "bias_gain_high", band, vctrl, ibias * (1 + step / 2))
    return (high - low) / (ibias * step)


def cell_loop(corner, band, vctrl, ibias, span=0.1):
    """The model's Loop with the filter cell's fitted values, the pump's current and the oscillator's gain at vctrl."""
    from model.loop import Loop
    from . import measure

    filter_values = measure.fit_filter(*measure.filter_ac(corner))
    volts, current = measure.pump_current(corner)
    control = measure.control_input(corner, [(band, vctrl)])[0]
    low = oscillator_frequency(corner, "kvco_low", band, vctrl - span / 2, ibias)
    high = oscillator_frequency(corner, "kvco_high", band, vctrl + span / 2, ibias)
    kvco = (high - low) / span
    filter_values["c3"] += control["c_pin"]
    return Loop(icp=float(np.interp(vctrl, volts, current)), kvco=kvco, n=32, fref=corner.fref, **filter_values,
                c_control=control["c_control"][2], r_control=control["r_control"], kvco_fast=kvco * control["fast_share"],
                tau_control=control["tau"])


# Dividers and output buffer

RING_PATH = [("xilfd.stage1p", "xilfd.stage1n"), ("divp", "divn")]
DIVIDER_PATH = RING_PATH + ["xtspc.gp", "xtspc.ap", "xtspc.bp", "xtspc.clk", "xtspc.y1", "xtspc.q1", "xtspc.y2",
                            "xtspc.q2", "xtspc.y3", "xtspc.q3", "xtspc.y4", "xtspc.q4", "xtspc.outb", "fb"]
BUFFER_PATH = [("xbuffer.gatep", "xbuffer.gaten"), ("clkp", "clkn")]


def dividers_and_buffer(corner, peak, trim=22, steps=200, stop=34e-9, after=8e-9):
    """Edge jitter of the feedback edge through both dividers, and of the buffer's output crossing.

    The tank is a noiseless sine at 32 times the reference with the
    oscillator's swing, since the oscillator's own noise is its own row.
    """
    vdd, frequency = corner.vdd, 32 * corner.fref
    lines = bench_supply(corner) + loopdeck.code_sources("t", trim, 6, vdd) + [
        f"Vtankp tankp 0 SIN({vdd} {peak:.4f} {frequency:.6e} 0 0 0)",
        f"Vtankn tankn 0 SIN({vdd} {peak:.4f} {frequency:.6e} 0 0 180)",
        f"Vinj inj_en 0 {vdd}",
        "Xbias en iref_cp iref_vco iref_ilfd iref_buf vdd 0 bias", "Rcp iref_cp 0 10k", "Rvco iref_vco 0 10k",
        "Xilfd tankp tankn inj_en t0 t1 t2 t3 t4 t5 iref_ilfd divp divn vdd 0 ilfd",
        "Xtspc divp divn fb vdd 0 tspc16",
        "Xbuffer tankp tankn iref_buf clkp clkn vdd 0 outbuf",
        f"Cconverter_p clkp 0 {loopdeck.CONVERTER_LOAD}", f"Cconverter_n clkn 0 {loopdeck.CONVERTER_LOAD}",
        "Cw_divp divp 0 10f", "Cw_divn divn 0 10f", "Cw_fb fb 0 20f"]
    presets = [(node.removeprefix("xpll."), vdd * share)
               for block in ("ilfd", "tspc16") for node, share in loopdeck.STATE[block]]
    lines.append(".ic " + " ".join(f"v({node})={volts:.4g}" for node, volts in presets))
    table = transient(corner, "dividers", lines, f"{stop:.6e}", f"{1 / frequency / steps:.4e}")
    time = table["time"]
    rises = waveform.crossings(time, table["fb"], vdd / 2, "rise")
    rises = rises[rises > after]
    if rises.size == 0:
        raise NoiseError("the dividers gave no feedback edge")
    divider = edge_jitter(corner, "dividers_path", table, instance_lines(lines, ["xilfd", "xtspc"]), DIVIDER_PATH,
                          rises[0] - 0.2e-9, start=4e-9)
    buffer = edge_jitter(corner, "buffer_path", table, instance_lines(lines, ["xbuffer"]), BUFFER_PATH,
                         rises[0], start=4e-9)
    return {"dividers": divider, "buffer": buffer, "fb_edge": float(rises[0])}


# Jitter by source

# Phase noise of a typical 48 MHz quartz crystal oscillator with CMOS output, of the low-jitter
# grade sold for clocking data converters, in round figures for that class of part: L(f) in dBc/Hz
# at offsets in Hz
CRYSTAL = ((1e2, -105.0), (1e3, -130.0), (1e4, -145.0), (1e5, -152.0), (1e6, -155.0), (1e7, -155.0))

ROWS = ["detector_pump", "filter", "oscillator", "dividers", "bias", "buffer"]


def measure(corner, band=4, vctrl=0.85, trim=22, isf_steps=ISF_STEPS, log=print):
    """Every noise source of the loop at one corner, from ngspice."""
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
                       ("dividers", lambda: dividers_and_buffer(corner, sources["isf"]["peak"], trim))):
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

"""Noise runs of the blocks in ngspice: .noise at bias points taken from transients, and plain .noise runs.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate from simulated device noise.
"""

import re

import numpy as np

from . import loop as loopdeck
from . import divider, pump, spice, waveform
from .noise_fits import device_parts, parts_psd, white_and_flicker
from .rawfile import NoiseError, read_noise, read_point, read_raw


# Noise sweep of every .noise run, two points a decade
SWEEP = "dec 2 1k 10g"

# Where the AC run reads a node's capacitance
CAPACITANCE_FREQUENCY = 100e6

# Stand-in for the oscillator's next stages on the tank during the ISF runs:
# the divider's injection coupling (under 60 fF) and the buffer's input (about 25 fF)
TANK_LOAD = "85f"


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
        "Rvco iref_vco 0 10k", "Rilfd iref_ilfd 0 5k", "Rbuf iref_buf 0 20k",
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
        "Rilfd iref_ilfd 0 5k", "Rbuf iref_buf 0 20k",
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
        "Rilfd iref_ilfd 0 5k", "Rbuf iref_buf 0 20k",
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



# Ring's tail current

# The pair gates are held at ground, so the pairs are off and the tails' current flows whole into
# the source that holds both tail nodes at the free ring's operating point
RING_GATES = ("xilfd.stage1p", "xilfd.stage1n", "divp", "divn")
RING_TAILS = ("xilfd.tail1", "xilfd.tail2")

# Ten points a decade, since the row integrates the density across the loop's band
TAIL_SWEEP = "dec 10 1k 1g"


def reference_devices(netlist, cell="ilfd", node="ibias"):
    """Names (lower case) of the cell's diode-connected devices on its bias node."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", netlist)
    if not found:
        raise NoiseError(f"no subcircuit {cell} in the netlist")
    names = []
    for line in found[1].split("\n"):
        words = line.lower().split()
        if len(words) > 4 and words[0][0] == "x" and words[2] == node and node in (words[1], words[3]):
            names.append(words[0])
    if not names:
        raise NoiseError(f"{cell} has no diode-connected device on {node}")
    return names


def ring_tail_lines(corner, code):
    """The bias cell feeding the divider's bias node as in the loop, the injector's bias on and the tank at rest."""
    vdd = corner.vdd
    return bench_supply(corner) + loopdeck.code_sources("t", code, 6, vdd) + [
        "Xbias en iref_cp iref_vco iref_ilfd iref_buf vdd 0 bias",
        "Rcp iref_cp 0 20k", "Rvco iref_vco 0 10k", "Rbuf iref_buf 0 20k",
        "Vbias iref_ilfd ibias 0", "Cw_iref_ilfd iref_ilfd 0 20f",
        f"Vtankp tankp 0 {vdd}", f"Vtankn tankn 0 {vdd}", f"Vinj inj_en 0 {vdd}",
        "Xilfd tankp tankn inj_en t0 t1 t2 t3 t4 t5 ibias divp divn vdd 0 ilfd",
        "Cw_divp divp 0 10f", "Cw_divn divn 0 10f"]


def ring_tail_noise(corner, code):
    """Relative noise density (1/Hz) of the ring's tail current, fed from the bias cell, at a trim code.

    The ring's reference device, both tails at the code and the injector's
    bias are in place. The tails are held at the free ring's operating
    point. Returns the density, the tails' current and the parts of the
    density from the bias cell, the ring's reference device and the rest.
    """
    lines = ring_tail_lines(corner, code)
    point_path = corner.folder / "ring_tail_free_op.txt"
    point_path.unlink(missing_ok=True)
    body = [*lines, spice.CONTROL, "op", "wrdata ring_tail_free_op.txt " + " ".join(f"v({node})" for node in RING_TAILS),
            "quit", ".endc"]
    spice.run(corner, "ring_tail_free", corner.deck("sahclk ring_tail_free", "\n".join(body)))
    free = read_point(point_path)
    volts = np.mean([free[f"v({node})"] for node in RING_TAILS])
    if not 0 < volts < corner.vdd:
        raise NoiseError(f"the free ring's tails sit at {volts} V")

    held = [f"Vgate{index} {node} 0 0" for index, node in enumerate(RING_GATES)]
    held += [f"Vtail{index} {node} tails 0" for index, node in enumerate(RING_TAILS)]
    held += [f"Vtails tails 0 dc {volts:.6g}", "Hsense sense 0 Vtails 1"]
    path = corner.folder / "ring_tail_noise.txt"
    point_path = corner.folder / "ring_tail_op.txt"
    path.unlink(missing_ok=True)
    point_path.unlink(missing_ok=True)
    body = [*lines, *held, ".option sparse", spice.CONTROL, "op", "wrdata ring_tail_op.txt all",
            f"noise v(sense) Vdd {TAIL_SWEEP} 1", "setplot noise1", "wrdata ring_tail_noise.txt all", "quit", ".endc"]
    spice.run(corner, "ring_tail", corner.deck("sahclk ring_tail", "\n".join(body)))
    table, point = read_noise(path), read_point(point_path)
    current = abs(point["vtails#branch"])
    reference = point["vbias#branch"]
    if not (current > 0 and reference > 0):
        raise NoiseError(f"the ring's tails carry {current:.3g} A from a reference of {reference:.3g} A")

    references = [f".xilfd.{name}." for name in reference_devices(corner.netlist)]
    groups = {"bias": lambda device: ".xbias." in device,
              "reference": lambda device: any(name in device + "." for name in references)}
    parts = {name: parts_psd(table, select) / current ** 2 for name, select in groups.items()}
    total = table["onoise_spectrum"] ** 2 / current ** 2
    parts["other"] = np.maximum(total - parts["bias"] - parts["reference"], 0.0)
    return {"frequency": table["frequency"], "psd": total, "current": current, "reference_current": reference,
            "tail_volts": float(volts), "parts": parts}


def divider_bias_slope(corner, codes, swing):
    """The lock phase's slope against the ring's bias current (s per %), the largest over {reference: code} and both steps."""
    cases = {}
    for reference, code in codes.items():
        label = f"{reference / 1e6:.1f}".replace(".", "p") + f"mhz_code{code}"
        cases[label] = divider.bias_step_run(corner, code, swing, 32 * reference, f"slope_{label}")["steps"]
    slope, case = divider.largest_slope(cases)
    return {"slope": slope, "case": case, "cases": cases, "swing": swing}


# Oscillator

def oscillator_lines(corner, band, vctrl, ibias):
    """The oscillator and coil with a noiseless bias current, the control input held, and its loads on the tank."""
    vdd = corner.vdd
    return [f"Vdd vdd 0 dc {vdd} ac 1", f"Ven en 0 {vdd}", *loopdeck.code_sources("b", band, 3, vdd),
            f"Vcontrol vctrl 0 {vctrl}", f"Ibias vdd ibias {ibias:.6g}",
            "Xvco tankp tankn vctrl b0 b1 b2 en en ibias vdd 0 vco", "Xcoil tankp tankn vdd coil",
            f"Cload_p tankp 0 {TANK_LOAD}", f"Cload_n tankn 0 {TANK_LOAD}"]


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

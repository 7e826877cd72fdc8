"""Figures of the bias, divide-by-16 and output buffer benches, from sampled waveforms."""

import re

import numpy as np

from .waveform import MeasurementError, _checked, crossings

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)


def transistors(netlist, cell):
    """(name, drain, gate, source) of every transistor in a cell's subcircuit."""
    text = re.sub(r"\n\+", " ", netlist)
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s(.*?)^\.ends", text)
    if not found:
        raise MeasurementError(f"the netlist has no subcircuit {cell}")
    devices = []
    for line in found[1].split("\n")[1:]:
        words = line.split("*")[0].split()
        if words and words[0][0] in "Xx" and any(TRANSISTOR.fullmatch(word) for word in words):
            if len(words) < 6:
                raise MeasurementError(f"transistor line too short: {line.strip()}")
            devices.append((words[0], words[1].lower(), words[2].lower(), words[3].lower()))
    if not devices:
        raise MeasurementError(f"the subcircuit {cell} holds no transistor")
    return devices


def ports(netlist, cell):
    text = re.sub(r"\n\+", " ", netlist)
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not found:
        raise MeasurementError(f"the netlist has no subcircuit {cell}")
    return [word.lower() for word in found[1].split() if "=" not in word]


def probes(netlist, cell, instance, connections):
    """Vector name of every transistor terminal of an instance, with its ports mapped to the nets it is placed on.

    connections maps each port to its net in the bench; ground is 0 and is not probed.
    """
    names = ports(netlist, cell)
    missing = [port for port in names if port not in connections]
    if missing:
        raise MeasurementError(f"no net given for the ports {', '.join(missing)} of {cell}")
    vectors = {}
    for _, *terminals in transistors(netlist, cell):
        for node in terminals:
            net = connections[node] if node in names else f"{instance}.{node}"
            vectors[node] = "0" if net in ("0", "gnd") else f"v({net.lower()})"
    return vectors


def device_voltage_max(netlist, cell, vectors, table):
    """Largest voltage between any two of gate, drain and source over a run, and the device that sees it."""
    worst, where = -1.0, None
    for name, drain, gate, source in transistors(netlist, cell):
        waves = []
        for node in (drain, gate, source):
            vector = vectors.get(node)
            if vector is None:
                raise MeasurementError(f"no probe for node {node} of {name}")
            if vector == "0":
                waves.append(0.0)
            elif vector in table:
                waves.append(np.asarray(table[vector], dtype=float))
            else:
                raise MeasurementError(f"the run holds no vector {vector}")
        for first, second in ((0, 1), (0, 2), (1, 2)):
            peak = float(np.max(np.abs(np.asarray(waves[first] - waves[second], dtype=float))))
            if not np.isfinite(peak):
                raise MeasurementError(f"{name} has a voltage that is not finite")
            if peak > worst:
                worst, where = peak, name
    return worst, where


def settle_time(time, value, final, tolerance=0.05, start=0.0):
    """Time from start after which value stays within tolerance of final, or None when the run ends outside.

    A value that rests off ends outside the band, so it gives None and never a
    short time.
    """
    time, value = _checked(time, value)
    if not final > 0:
        raise MeasurementError(f"the settled value {final} must be positive")
    outside = np.abs(value - final) > tolerance * final
    if outside[-1]:
        return None
    index = np.nonzero(outside)[0]
    last = time[index[-1] + 1] if index.size else time[0]
    return max(float(last) - start, 0.0)


def startup_limit(fref, constants):
    """Time that the sequencer's start-up step gives the bias outputs, StartupCycles reference cycles at fref in Hz."""
    if "StartupCycles" not in constants:
        raise MeasurementError("the RTL defines no StartupCycles")
    cycles = constants["StartupCycles"]
    if not cycles > 0:
        raise MeasurementError(f"StartupCycles is {cycles}, not positive")
    if not (np.isfinite(fref) and fref > 0):
        raise MeasurementError(f"the reference frequency {fref} is not positive")
    return cycles / fref


def slowest_start(times):
    """(output, time) of the output that comes within its tolerance last. A time of None, an output that never does, is slowest."""
    if not times:
        raise MeasurementError("no start time to pick the slowest from")
    for name, time in times.items():
        if time is not None and not (np.isfinite(time) and time >= 0):
            raise MeasurementError(f"the start time of {name} is {time}")
    never = [name for name, time in times.items() if time is None]
    if never:
        return never[0], None
    name = max(times, key=times.get)
    return name, times[name]


def start_passes(times, limit=None):
    """Whether every output came within its tolerance, and by limit (s) when one is given."""
    _, time = slowest_start(times)
    if limit is not None and not (np.isfinite(limit) and limit > 0):
        raise MeasurementError(f"the start limit {limit} is not positive")
    return time is not None and (limit is None or time <= limit)


def division_counts(time, clock, divided, level_clock, level_divided, start=0.0):
    """Clock edges in each full period of the divided output after start."""
    clock_edges = crossings(time, clock, level_clock, "rise")
    divided_edges = crossings(time, divided, level_divided, "rise")
    divided_edges = divided_edges[divided_edges >= start]
    if divided_edges.size < 3:
        raise MeasurementError(f"{divided_edges.size} divided edges after {start:.3g} s, so the divider is not running")
    if clock_edges.size < 2:
        raise MeasurementError("the clock has no edges")
    return np.diff(np.searchsorted(clock_edges, divided_edges))


def divides_by(counts, ratio):
    counts = np.asarray(counts)
    if counts.size < 2:
        raise MeasurementError("fewer than two divided periods")
    return bool(np.all(counts == ratio))


def mean(time, value, start, stop):
    """Time average of a waveform between start and stop."""
    time, value = _checked(time, value)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
    window = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(window, time, value), window) / (stop - start))


def transients(corner, name, lines, runs, probes):
    """Transients in one ngspice session, each run as (alter lines, largest step, stop), as tables."""
    from . import spice

    for old in corner.folder.glob(f"{name}_*.txt") if corner.folder.exists() else []:
        old.unlink()
    body = [*lines, ".save " + " ".join(probes), ".option method=trap", spice.CONTROL]
    for index, (alters, step, stop) in enumerate(runs):
        body += [*alters, f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {name}_{index}.txt {' '.join(probes)}",
                 "destroy all"]
    body += ["quit", ".endc"]
    spice.run(corner, name, corner.deck(f"sahclk {name}", "\n".join(body)))
    return [spice.read_table(corner.folder / f"{name}_{index}.txt") for index in range(len(runs))]

"""The oscillator's impulse sensitivity from charge kicks in transients, and its device noise at phases over a cycle."""

import numpy as np

from . import waveform
from .noise_fits import combine_devices
from .noise_runs import frozen_noise, instance_lines, oscillator_lines, signal, snapshot, transient
from .rawfile import NoiseError


TWO_PI = 2 * np.pi

# Steps a cycle in the ISF runs. The kicked and reference runs share their time grid, so the
# integration's own phase error cancels, and 100 keeps the whole set near four minutes
ISF_STEPS = 100


# Charge kicks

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


# Oscillator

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

"""Drift of the injection-locked divider after calibration, as the die moves between the temperature ends."""

import dataclasses
import re
import threading
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from . import divider, loop, spice, waveform
from .search import reachable_codes

COLD, HOT = -40, 125
REFERENCE_ENDS = (45.8e6, 48.0e6)
SUPPLIES = (1.71, 1.89)

# Device corners with the passive corners that go with them
PROCESSES = {"tt": ("typical", "typical"), "ss": ("high", "high"), "ff": ("low", "low")}

# Walks run at the least tank swing, 0.9 V differential peak, where the injection and so the lock
# range are smallest.
SWING = 0.9

# How far past the channel a side's walk goes before it stops. The margin is a bound of this size
# on a side that held to it.
BEYOND = 0.03

# ngspice runs at a time, each on one thread
WORKERS = 3


@dataclasses.dataclass(frozen=True)
class Case:
    process: str
    vdd: float
    reference: float
    searched: int
    walked: int

    @property
    def channel(self):
        return 32 * self.reference

    @property
    def name(self):
        supply = f"{self.vdd:.2f}".replace(".", "v")
        reference = f"{self.reference / 1e6:.1f}".replace(".", "p")
        return f"{self.process}_{supply}_{reference}mhz_{temperature_label(self.searched)}_to_{temperature_label(self.walked)}"


def temperature_label(temp):
    return f"m{-temp:g}c" if temp < 0 else f"{temp:g}c"


def cases():
    """Every device corner, supply, reference end and direction, in a fixed order."""
    return [Case(process, vdd, reference, searched, walked)
            for process in PROCESSES for vdd in SUPPLIES for reference in REFERENCE_ENDS
            for searched, walked in ((COLD, HOT), (HOT, COLD))]


def settings(process, vdd, temp):
    res, cap = PROCESSES[process]
    return {"process": process, "vdd": vdd, "temp": temp, "res": res, "cap": cap}


def place(process, vdd, temp):
    return f"{process}_{f'{vdd:.2f}'.replace('.', 'v')}_{temperature_label(temp)}"


def stairs(start, channel, side, beyond=BEYOND):
    """Inputs from start outward in steps of divider.STEP of it, ending BEYOND past the channel.

    A side whose end lies within a step of the start, or behind it, is the
    start alone: the ring locks there, so that edge is at least as far out.
    """
    if side not in (-1, 1):
        raise ValueError("side is -1 for the low edge or +1 for the high edge")
    if not (np.isfinite(start) and np.isfinite(channel) and start > 0 and channel > 0):
        raise waveform.MeasurementError(f"a walk from {start} Hz about a channel of {channel} Hz is not a walk")
    limit = channel * (1 + side * beyond)
    if side * (limit / start - 1) <= divider.STEP:
        return [float(start)]
    count = int(np.ceil(abs(limit / start - 1) / divider.STEP - 1e-9))
    return [start * (1 + side * divider.STEP * step) for step in range(count)] + [limit]


def walk(corner, code, start, channel, side, name, build=divider.biased_circuit):
    """One side's edge from the ring's own centre: the frequencies, lock states, the edge and whether it held."""
    frequencies = stairs(start, channel, side)
    lines, times = build(corner, code, SWING, frequencies)
    step = f"{1 / max(frequencies) / 50:.3e}"
    # One step past the last stair, since a stop printed to six digits can fall a hair short of it
    stop = f"{times[-1] + float(step):.6e}"
    table = loop.transients(corner, name, lines, [[]], stop, step, divider.PROBES)[0]
    states = divider.stair_states(table["time"], table["v(divp)"] - table["v(divn)"], frequencies, times)
    found, held = divider.edge(frequencies, states)
    return {"frequencies": frequencies, "states": states, "edge": found, "held": held}


def margin(channel, low, high):
    """The channel's distance inside the lock range from its nearer edge, in percent; negative outside."""
    values = [float(value) for value in (channel, low, high)]
    if not all(np.isfinite(values)) or not 0 < values[1] <= values[2]:
        raise waveform.MeasurementError(f"a lock range of {low} to {high} Hz is not a range")
    if values[0] <= 0:
        raise waveform.MeasurementError(f"a channel of {channel} Hz is not a frequency")
    channel, low, high = values
    return 100 * min(channel - low, high - channel) / channel


def least(margins):
    """The smallest of (margin, label) pairs."""
    margins = list(margins)
    if not margins:
        raise waveform.MeasurementError("no margin to judge")
    if not all(np.isfinite(value) for value, _ in margins):
        raise waveform.MeasurementError("a margin is not a number")
    return min(margins, key=lambda entry: entry[0])


def extracted_divider(netlist, configuration, root=spice.ROOT):
    """Check that the netlist's ilfd is the drawn cell's extracted netlist, and that it holds the bias cell.

    Raises MeasurementError, since a schematic divider would give figures
    that look right and are not the drawn cell's.
    """
    entries = [entry for entry in tomllib.loads(Path(configuration).read_text()).get("cell", []) if entry.get("name") == "ilfd"]
    if not entries or "layout" not in entries[0] or "extracted" not in entries[0]:
        raise waveform.MeasurementError(f"{configuration} gives the ilfd cell no layout and extracted netlist")
    extracted = Path(root) / entries[0]["extracted"]
    if not extracted.exists():
        raise waveform.MeasurementError(f"no extracted divider at {extracted}")
    given = elements(netlist, "ilfd")
    if given != elements(extracted.read_text(), "ilfd"):
        raise waveform.MeasurementError(f"the netlist's ilfd is not the extracted one in {extracted}")
    elements(netlist, "bias")


def elements(netlist, cell):
    """The element lines of a subcircuit, comments and blank lines left out and spacing made single."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist)
    if not found:
        raise waveform.MeasurementError(f"no subcircuit {cell} in the netlist")
    lines = [" ".join(line.split()).lower() for line in found[0].split("\n")]
    lines = [line for line in lines if line and not line.startswith("*")]
    if len(lines) < 3:
        raise waveform.MeasurementError(f"the subcircuit {cell} holds no elements")
    return sorted(lines)


class Runs:
    """Free-running runs shared between cases, and the ngspice runs held to WORKERS at a time."""

    def __init__(self, netlist, folder, workers=WORKERS):
        self.netlist, self.folder = netlist, Path(folder)
        self.pool = ThreadPoolExecutor(workers)
        self.lock = threading.Lock()
        self.corners, self.free = {}, {}

    def corner(self, process, vdd, temp):
        key = place(process, vdd, temp)
        with self.lock:
            if key not in self.corners:
                self.corners[key] = spice.Corner.anywhere(key, settings(process, vdd, temp), self.folder / key, self.netlist)
            return self.corners[key]

    def free_running(self, process, vdd, temp, code):
        corner = self.corner(process, vdd, temp)
        with self.lock:
            if (corner.name, code) not in self.free:
                self.free[corner.name, code] = self.pool.submit(divider.free_running, corner, code, divider.biased_circuit)
            future = self.free[corner.name, code]
        return future.result()

    def walks(self, case, code, start):
        """The low and the high edge's walks, run side by side.

        A side whose stairs are the start alone is not run, since the other
        side's first stair shows the ring locked there.
        """
        corner = self.corner(case.process, case.vdd, case.walked)
        reference = f"{case.reference / 1e6:.1f}".replace(".", "p")
        sides = [(side, word, stairs(start, case.channel, side)) for side, word in ((-1, "low"), (+1, "high"))]
        alone = [len(frequencies) == 1 for _, _, frequencies in sides]
        results = []
        for (side, word, frequencies), skipped in zip(sides, alone):
            if skipped and not all(alone):
                results.append({"frequencies": frequencies, "states": None, "edge": float(start), "held": True})
            else:
                results.append(self.pool.submit(walk, corner, code, start, case.channel, side, f"walk{code}_{reference}mhz_{word}"))
        return [result if isinstance(result, dict) else result.result() for result in results]

    def close(self):
        self.pool.shutdown(cancel_futures=True)


def measure(case, runs):
    """Search at one end, then both edges at every code it can end on at the other end."""
    def ratio(code):
        return runs.free_running(case.process, case.vdd, case.searched, code) / 16 / case.reference

    codes = reachable_codes(ratio)[0]
    result = {"codes": {}}
    for code in codes:
        searched = runs.free_running(case.process, case.vdd, case.searched, code)
        walked = runs.free_running(case.process, case.vdd, case.walked, code)
        start = 2 * walked
        low, high = runs.walks(case, code, start)
        result["codes"][code] = {"free_searched": searched, "free_walked": walked, "low": low, "high": high,
                                 "margin": margin(case.channel, low["edge"], high["edge"])}
    result["margin"] = least((entry["margin"], code) for code, entry in result["codes"].items())
    return result


def measure_all(chosen, netlist, folder, workers=WORKERS):
    """Every case, in the order given; the runs overlap, held to workers at a time."""
    runs = Runs(netlist, folder, workers)
    cases_pool = ThreadPoolExecutor(len(chosen))
    try:
        futures = [cases_pool.submit(measure, case, runs) for case in chosen]
        wait(futures, return_when=FIRST_EXCEPTION)
        # Raise the first failure at once, not after the cases still running
        for future in futures:
            if future.done() and future.exception() is not None:
                raise future.exception()
        return [future.result() for future in futures]
    finally:
        runs.close()
        cases_pool.shutdown(cancel_futures=True)

"""The divide-by-16 counting the free-running divider code by code, in the trim search's state."""

import copy
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import loop, waveform

RATIO = 16
CODES = 64

# The trim code steps through every code in a few sessions. Each session's first code is
# held longer, since the ring, its common-mode loop and the divide-by-16's self-biased input start
# from presets, and the count is judged from JUDGE_START on. Later codes are one step apart, so the
# ring moves 1.5 to 2.2 % at each step and its frequency is read from SETTLE after the step. That
# reading was within 0.8 % of the frequency that the divider benches read from 80 ns.
SESSIONS = 4
FIRST_HOLD = 60e-9
HOLD = 30e-9
JUDGE_START = 40e-9
SETTLE = 10e-9
CODE_EDGE = 100e-12
LARGEST_STEP = 16e-12

# Band held during the sweep. The sequencer holds band 3 for its first search and the last band for
# a rerun, and band 0 puts the most bank capacitance on the idle tank.
BAND = 0

# The logic's input on fb, beside the detector and the route
LOGIC_CELL = "sky130_fd_sc_hd__inv_1"
LOGIC_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

PROBES = ["v(divp)", "v(divn)", "v(fb)"]

# ngspice runs at a time, each on one thread. Signoff gives a bench run one core, and four at once
# slowed the loop bench that ran beside them from 12 to 16 minutes to 23 to 25.
WORKERS = 1


def schedule(codes, first=FIRST_HOLD, hold=HOLD):
    """(code, start, stop) of each code in turn, the first held for first and each later one for hold."""
    codes = list(codes)
    if not codes:
        raise ValueError("no code to hold")
    if not (first > 0 and hold > 0):
        raise ValueError("hold times must be positive")
    for code in codes:
        if not 0 <= code < CODES:
            raise ValueError(f"code {code} does not fit six bits")
    entries, start = [], 0.0
    for index, code in enumerate(codes):
        length = first if index == 0 else hold
        entries.append((code, start, start + length))
        start += length
    return entries


def trim_sources(entries, vdd, edge=CODE_EDGE):
    """PWL sources for t0 to t5, each bit moving within edge after a code's start."""
    lines = []
    for bit in range(6):
        points = []
        for index, (code, start, stop) in enumerate(entries):
            level = vdd * (code >> bit & 1)
            points += [(start + (edge if index else 0.0), level), (stop, level)]
        lines.append(f"Vt{bit} t{bit} 0 PWL(" + " ".join(f"{time:.6e} {volts:.4g}" for time, volts in points) + ")")
    return lines


def bad_spans(time, divided, fb, fb_level, start, stop, ratio=RATIO):
    """Spans from start to stop over which fb does not give exactly one rising edge for every ratio divider periods.

    Each fb period is counted against the divider's rising or falling
    crossings, whichever lie farther from its two ends, since an fb edge can
    settle within a picosecond of one kind and a count of it is then left to
    chance. fb still for more than ratio + 1 divider periods at either end
    of the span is a span too.
    """
    time = np.asarray(time, dtype=float)
    if not stop > start or time.size < 2 or time[0] > start or time[-1] < stop:
        raise waveform.MeasurementError(f"the run does not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    edges = {kind: waveform.crossings(time, divided, 0.0, kind) for kind in ("rise", "fall")}
    rising = edges["rise"][(edges["rise"] >= start) & (edges["rise"] <= stop)]
    if rising.size < 2 * ratio:
        raise waveform.MeasurementError(f"the divider gives {rising.size} rising edges from {start * 1e9:.1f} to "
                                        f"{stop * 1e9:.1f} ns, fewer than {2 * ratio}")
    marks = waveform.crossings(time, fb, fb_level, "rise")
    marks = marks[(marks >= start) & (marks <= stop)]
    if marks.size == 0:
        return [(start, stop)]

    def distance(kind, moment):
        found = edges[kind]
        return np.min(np.abs(found - moment)) if found.size else np.inf

    spans = []
    if np.count_nonzero(rising < marks[0]) > ratio + 1:
        spans.append((start, float(marks[0])))
    for first, second in zip(marks[:-1], marks[1:]):
        kind = max(("rise", "fall"), key=lambda kind: min(distance(kind, first), distance(kind, second)))
        found = edges[kind]
        if np.count_nonzero((found >= first) & (found < second)) != ratio:
            spans.append((float(first), float(second)))
    if np.count_nonzero(rising > marks[-1]) > ratio + 1:
        spans.append((float(marks[-1]), stop))
    return spans


def code_figures(time, divided, fb, fb_level, entries, judge_start=JUDGE_START, settle=SETTLE):
    """For each code of a session: its free-running frequency and differential peak, and whether fb counted it right.

    The frequency and swing are read from settle after the code's start
    (from judge_start for the first code), and a code counts wrong when a
    bad span of fb overlaps its hold after judge_start.
    """
    time, divided = np.asarray(time, dtype=float), np.asarray(divided, dtype=float)
    stop = entries[-1][2]
    spans = bad_spans(time, divided, fb, fb_level, judge_start, stop)
    figures = {}
    for index, (code, start, end) in enumerate(entries):
        window_start = judge_start if index == 0 else start + settle
        if not window_start < end:
            raise waveform.MeasurementError(f"code {code} is held for no time after it settles")
        chosen = (time >= window_start) & (time <= end)
        if np.count_nonzero(chosen) < 2:
            raise waveform.MeasurementError(f"no samples while code {code} is held")
        wrong = any(first < end and second > max(start, judge_start) for first, second in spans)
        figures[code] = {"hertz": waveform.frequency(time, divided, 0.0, start=window_start, stop=end),
                         "swing": float(divided[chosen].max() - divided[chosen].min()) / 2,
                         "counted": not wrong}
    return figures


def divided_highest(figures):
    """Highest free-running frequency up to which every code, from code 0 on, counts right; 0 when code 0 does not."""
    if sorted(figures) != list(range(CODES)):
        raise waveform.MeasurementError("figures for every code from 0 to 63 are needed")
    highest = 0.0
    for code in range(CODES):
        if not figures[code]["counted"]:
            break
        highest = max(highest, figures[code]["hertz"])
    return highest


def logic_input(pdk_root):
    """The kit's inverter that stands for the logic's fb input."""
    library = Path(pdk_root) / LOGIC_LIBRARY
    if not library.exists():
        raise waveform.MeasurementError(f"no cell library at {library}")
    found = re.search(rf"(?ms)^\.subckt {LOGIC_CELL} .*?^\.ends", library.read_text())
    if not found:
        raise waveform.MeasurementError(f"{library} has no {LOGIC_CELL}")
    return found[0]


def circuit(corner, entries, pdk_root):
    """The divider search's state: oscillator off with the tank at vdd through the coil, bias and
    injection gate on, the control line held, the detector in reset, the trim stepped, and fb loaded
    by the detector, its route and one logic input."""
    lines = loop.circuit(corner, (), BAND, entries[0][0], {"vco_en": 0}, initial=loop.state(corner, (), vco=False),
                         blocks=loop.TANK + ["pfd"])
    fixed = [line for line in lines if re.match(r"^Vt\d t\d 0 ", line)]
    if len(fixed) != 6:
        raise waveform.MeasurementError(f"the search's deck has {len(fixed)} trim sources, not 6")
    lines = [line for line in lines if line not in fixed]
    lines[0] += "\n" + logic_input(pdk_root)
    return lines + trim_sources(entries, corner.vdd) + [
        f"Vcontrol pump_out 0 {loop.HOLD_VOLTS}",
        f"Xlogic fb 0 0 vdd vdd logic_in {LOGIC_CELL}", "Cw_logic_in logic_in 0 1f"]


def sessions(codes=range(CODES), count=SESSIONS):
    codes = list(codes)
    size = -(-len(codes) // count)
    return [codes[index:index + size] for index in range(0, len(codes), size)]


def sweep(corner, pdk_root, workers=WORKERS):
    """Figures of every code, WORKERS sessions at a time, each in a folder of its own."""
    def run(chosen):
        entries = schedule(chosen)
        session = copy.copy(corner)
        session.folder = Path(corner.folder) / f"codes{chosen[0]}to{chosen[-1]}"
        name = f"count{chosen[0]}"
        table = loop.transients(session, name, circuit(session, entries, pdk_root), [[]],
                                f"{entries[-1][2]:.6e}", f"{LARGEST_STEP:.3e}", PROBES)[0]
        return code_figures(table["time"], table["v(divp)"] - table["v(divn)"], table["v(fb)"], corner.vdd / 2, entries)

    figures = {}
    with ThreadPoolExecutor(workers) as pool:
        for found in pool.map(run, sessions()):
            figures.update(found)
    return figures

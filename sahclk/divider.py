"""Lock range of the injection-locked divider, driven at the tank's swing."""

import numpy as np

from . import loop, waveform

# The tank's parallel resistance a side, 377 ohm differential for Q = 10
TANK_RESISTANCE = 190

# Output period against half the input's, and the scatter of its edges, that count as lock
PERIOD_TOLERANCE = 2e-4
EDGE_SCATTER = 5e-12

SETTLE = 120e-9
WINDOW = 80e-9


def circuit(corner, code, swing):
    """The divider with its bias and the TSPC load, injected from a sine of the tank's swing."""
    vdd = corner.vdd
    side = swing / 2
    lines = [f"Vdd vdd 0 {vdd}", f"Ven en 0 {vdd}", f"Vinjection_enable inj_en 0 {vdd}",
             f"Vinjp source_p 0 SIN({vdd} {side:.4f} 1.5e9 0 0 0)",
             f"Vinjn source_n 0 SIN({vdd} {side:.4f} 1.5e9 0 0 180)",
             f"Rinjp source_p injp {TANK_RESISTANCE}", f"Rinjn source_n injn {TANK_RESISTANCE}",
             "Xbias en iref_cp iref_vco iref_ilfd iref_buf vdd 0 bias",
             "Rcp iref_cp 0 20k", "Rvco iref_vco 0 10k", "Rbuf iref_buf 0 20k",
             "Xilfd injp injn inj_en t0 t1 t2 t3 t4 t5 iref_ilfd divp divn vdd 0 ilfd",
             "Xtspc divp divn fb vdd 0 tspc16", "Cfb fb 0 20f"]
    lines += loop.code_sources("t", code, 6, vdd)
    preset = [(node.replace("xpll.", ""), vdd * share) for node, share in loop.STATE["ilfd"]]
    if preset:
        lines.append(".ic " + " ".join(f"v({node})={volts:.4g}" for node, volts in preset))
    return lines


def is_locked(time, divided, frequency):
    """Whether the divided output runs at exactly half the input, with steady edges, over the window."""
    edges = waveform.crossings(time, divided, 0.0, "rise")
    edges = edges[edges >= time[-1] - WINDOW]
    if edges.size < 10:
        raise waveform.MeasurementError(f"{edges.size} divided edges in the window, so the divider is not running")
    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index, edges, 1)
    scatter = np.max(np.abs(edges - (slope * index + intercept)))
    return abs(slope * frequency / 2 - 1) < PERIOD_TOLERANCE and scatter < EDGE_SCATTER


def sweep(corner, code, swing, frequencies, name):
    """Lock or not at each input frequency."""
    vdd = corner.vdd
    side = swing / 2
    runs = [[f"alter @vinjp[sin] = [ {vdd} {side:.4f} {frequency:.6e} 0 0 0 ]",
             f"alter @vinjn[sin] = [ {vdd} {side:.4f} {frequency:.6e} 0 0 180 ]"] for frequency in frequencies]
    step = f"{1 / max(frequencies) / 50:.3e}"
    tables = loop.transients(corner, name, circuit(corner, code, swing), runs, f"{SETTLE + WINDOW:.4e}", step,
                             ["v(divp)", "v(divn)"])
    return [is_locked(table["time"], table["v(divp)"] - table["v(divn)"], frequency)
            for table, frequency in zip(tables, frequencies)]


def edges_of(frequencies, locked):
    """Lowest and highest input of the locked run of frequencies around the middle of the sweep."""
    frequencies, locked = list(frequencies), list(locked)
    middle = len(frequencies) // 2
    if not locked[middle]:
        candidates = [index for index, state in enumerate(locked) if state]
        if not candidates:
            return None
        middle = min(candidates, key=lambda index: abs(index - len(frequencies) // 2))
    low = high = middle
    while low > 0 and locked[low - 1]:
        low -= 1
    while high < len(locked) - 1 and locked[high + 1]:
        high += 1
    return low, high


def lock_range(corner, code, swing, low=1.38e9, high=1.62e9, points=13, fine=5):
    """Lock edges at one code: a coarse sweep, then a fine one across each edge. An edge at the sweep's end is that end."""
    coarse = np.linspace(low, high, points)
    found = edges_of(coarse, sweep(corner, code, swing, coarse, f"coarse{code}"))
    if found is None:
        return None, None
    first, last = found
    step = coarse[1] - coarse[0]
    fine_points = []
    if first > 0:
        fine_points += list(np.linspace(coarse[first] - step, coarse[first], fine + 2)[1:-1])
    if last < points - 1:
        fine_points += list(np.linspace(coarse[last], coarse[last] + step, fine + 2)[1:-1])
    lowest, highest = coarse[first], coarse[last]
    if fine_points:
        states = dict(zip(fine_points, sweep(corner, code, swing, fine_points, f"fine{code}")))
        below = [frequency for frequency in fine_points if frequency < coarse[first]]
        above = [frequency for frequency in fine_points if frequency > coarse[last]]
        for frequency in reversed(below):
            if not states[frequency]:
                break
            lowest = frequency
        for frequency in above:
            if not states[frequency]:
                break
            highest = frequency
    return float(lowest), float(highest)

"""Lock range of the injection-locked divider, driven at the tank's swing."""

import numpy as np

from . import loop, waveform

# The tank's parallel resistance a side, 377 ohm differential for Q = 10
TANK_RESISTANCE = 190

# Output period against half the input's, and the scatter of its edges, that count as lock
PERIOD_TOLERANCE = 2e-4
EDGE_SCATTER = 5e-12

SETTLE = 60e-9
WINDOW = 50e-9

# Sweep limits, beyond both rows of the specification
LOWEST, HIGHEST = 1.38e9, 1.62e9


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


def lock_edge(corner, code, swing, centre, side, step=0.015, fine=4):
    """The lowest (side -1) or highest (side +1) input that stays locked at a code.

    A coarse sweep in steps of 1.5 % covers the whole range, since injection
    pulls the ring and its window need not hold twice the free-running
    frequency. The locked run nearest to centre is taken, and a fine sweep
    between its last locked input and the next one gives the edge. An edge
    beyond the sweep's limit is reported as that limit, which understates the
    range.
    """
    if side not in (-1, 1):
        raise ValueError("side is -1 for the low edge or +1 for the high edge")
    count = int(np.ceil(np.log(HIGHEST / LOWEST) / np.log(1 + step))) + 1
    coarse = list(np.geomspace(LOWEST, HIGHEST, count))
    states = sweep(corner, code, swing, coarse, f"coarse{code}")
    locked = [index for index, state in enumerate(states) if state]
    if not locked:
        raise waveform.MeasurementError(f"the divider locks nowhere from {LOWEST / 1e9:.2f} to {HIGHEST / 1e9:.2f} GHz at code {code}")
    start = min(locked, key=lambda index: abs(np.log(coarse[index] / centre)))
    last = start
    while 0 <= last + side < count and states[last + side]:
        last += side
    if not 0 <= last + side < count:
        return float(coarse[last])
    between = list(np.linspace(coarse[last], coarse[last + side], fine + 2)[1:-1])
    edge = coarse[last]
    for frequency, state in zip(between, sweep(corner, code, swing, between, f"fine{code}{'low' if side < 0 else 'high'}")):
        if not state:
            break
        edge = frequency
    return float(edge)

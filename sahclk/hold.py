"""The pump's hold: when the sequencer's first band count starts after a restart, and how near the line is then."""

import re
from pathlib import Path

import numpy as np

from .waveform import MeasurementError, _checked

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"

# Fastest reference of the channel, where the wait before the first band count is shortest
REFERENCE_MAX = 48.0e6

# Oscillator gain and frequency at the ends of the plan: 130 MHz/V is the least local gain the
# plan allows, 273 MHz/V the largest the vco bench measured (ff_cold)
GAIN_LEAST = (130e6, 1.536e9)
GAIN_LARGEST = (273e6, 1.4656e9)
COUNT_SHARE = 0.1

CONSTANT = re.compile(r"\b(?:local)?param(?:eter)?\s+int\s+(\w+)\s*=\s*(\d+)\s*[,;)]?")


def rtl_constants(*texts):
    """Integer parameters and localparams of SystemVerilog sources, by name, the first definition winning."""
    found = {}
    for text in texts:
        for name, value in CONSTANT.findall(re.sub(r"//[^\n]*", "", text)):
            found.setdefault(name, int(value))
    return found


def restart_cycles(constants):
    """Reference cycles from hold's assertion after a restart to the start of the first band count, and to its release.

    A restart goes straight to the divider search, with its six counts and no
    confirming one on the shortest path, then the oscillator's wait, a
    settling step and three band counts. The sequencer registers hold, so it
    rises one cycle after the restart and falls one cycle after the last band
    count ends.
    """
    needed = ("SettleCycles", "TrimWindow", "BandWindow", "BandSettleCycles", "ConfirmStep")
    missing = [name for name in needed if name not in constants]
    if missing:
        raise MeasurementError(f"the RTL defines no {', '.join(missing)}")
    settle, trim, band = constants["SettleCycles"], constants["TrimWindow"], constants["BandWindow"]
    if min(constants[name] for name in needed) <= 0:
        raise MeasurementError(f"a sequencer constant is not positive: {constants}")
    count_start = constants["ConfirmStep"] * (settle + trim) + constants["BandSettleCycles"] + settle
    release = count_start + 3 * band + 2 * settle
    return count_start - 1, release


def sequencer_constants(folder=RTL):
    """rtl_constants of the top level and the sequencer, the top level's parameters taking precedence over the sequencer's defaults."""
    paths = [Path(folder) / "sahclk_logic.sv", Path(folder) / "sequencer.sv"]
    for path in paths:
        if not path.exists():
            raise MeasurementError(f"no RTL source {path}")
    return rtl_constants(*(path.read_text() for path in paths))


def sequencer_cycles(folder=RTL):
    """restart_cycles from the RTL itself."""
    return restart_cycles(sequencer_constants(folder))


def counts_per_volt(gain, frequency, window=128):
    """Band count change for one volt on the line, at an oscillator gain in Hz/V and frequency in Hz."""
    if not (gain > 0 and frequency > 0 and window > 0):
        raise MeasurementError(f"gain {gain}, frequency {frequency} and window {window} must be positive")
    return window * gain / frequency


def tolerance_volts(share=COUNT_SHARE, gain=GAIN_LARGEST):
    """Line error that moves the band count by share of a count, at the given (gain, frequency)."""
    return share / counts_per_volt(*gain)


def value_at(time, line, at):
    time, line = _checked(time, line)
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"{at:.4g} s is outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(at, time, line))


def settle_time(time, line, level, tolerance, start=0.0, stop=None):
    """Time from start after which the line stays within tolerance of level up to stop, or None if it ends outside."""
    time, line = _checked(time, line)
    if not tolerance > 0:
        raise MeasurementError(f"the tolerance {tolerance} must be positive")
    stop = time[-1] if stop is None else stop
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError(f"the run holds no samples between {start:.4g} and {stop:.4g} s")
    span, values = time[window], line[window]
    outside = np.abs(values - level) > tolerance
    if outside[-1]:
        return None
    index = np.nonzero(outside)[0]
    if not index.size:
        return 0.0
    # Interpolated crossing into the band, after the last sample outside it
    first, second = index[-1], index[-1] + 1
    edge = level + np.sign(values[first] - level) * tolerance
    share = (edge - values[first]) / (values[second] - values[first])
    return float(span[first] + share * (span[second] - span[first]) - start)


def time_constant(first_error, error, elapsed):
    """Time constant of the first-order recovery that leaves error after elapsed from first_error.

    It stands for the held line in the logic's plant, which then has the
    transistor run's error at the first band count whatever shape the
    recovery had on its way.
    """
    if not (elapsed > 0 and np.isfinite(first_error) and np.isfinite(error)):
        raise MeasurementError(f"no recovery from {first_error} V to {error} V over {elapsed} s")
    if not 0 < abs(error) < abs(first_error):
        raise MeasurementError(f"the error went from {first_error:.4g} V to {error:.4g} V, so it did not recover")
    return float(elapsed / np.log(abs(first_error) / abs(error)))


def release_step(time, line, release, before=100e-9, after=(100e-9, 200e-9)):
    """Mean line after hold falls less its mean just before, so the redistribution on the filter is over."""
    time, line = _checked(time, line)
    windows = [(release - before, release), (release + after[0], release + after[1])]
    means = []
    for start, stop in windows:
        if not (time[0] <= start < stop <= time[-1]):
            raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
        grid = np.linspace(start, stop, 2001)
        means.append(float(np.mean(np.interp(grid, time, line))))
    return means[1] - means[0]


def worst(figures):
    """(name, value) of the figure largest in magnitude, its sign kept; refuses none or one that is not finite."""
    if not figures:
        raise MeasurementError("no figure to pick the worst from")
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise MeasurementError(f"the figure {name} is {value}")
    name = max(figures, key=lambda key: abs(figures[key]))
    return name, figures[name]

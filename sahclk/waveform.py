"""Edges, frequency and loop phase error from sampled waveforms."""

import numpy as np


class MeasurementError(ValueError):
    """The waveform does not hold what the measurement needs."""


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise from sample to sample")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level in the given direction, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _checked(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = value[index], value[index + 1]
    share = (level - start) / (stop - start)
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, level, start=0.0, stop=None):
    """Mean frequency of the rising crossings between start and stop."""
    edges = crossings(time, value, level, "rise")
    stop = np.inf if stop is None else stop
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} rising crossings of {level} V in the window, so no frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def differential_peak(time, positive, negative, start=0.0):
    """Half the peak-to-peak differential voltage after start."""
    time, positive = _checked(time, positive)
    _, negative = _checked(time, negative)
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise MeasurementError("no samples after the start of the window")
    difference = positive[window] - negative[window]
    return (difference.max() - difference.min()) / 2


def edge_errors(reference_edges, feedback_edges, period):
    """Signed feedback-minus-reference time of each reference edge's nearest feedback edge.

    A reference edge with no feedback edge within half a period means the loop
    has slipped a cycle or stopped, which no phase error can describe.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if period <= 0:
        raise MeasurementError("the period must be positive")
    if reference_edges.size == 0:
        raise MeasurementError("no reference edges")
    if feedback_edges.size == 0:
        raise MeasurementError("no feedback edges")
    nearest = np.abs(feedback_edges[None, :] - reference_edges[:, None]).argmin(axis=1)
    errors = feedback_edges[nearest] - reference_edges
    if np.any(np.abs(errors) > period / 2):
        raise MeasurementError("a reference edge has no feedback edge within half a period")
    if np.unique(nearest).size != nearest.size:
        raise MeasurementError("two reference edges share one feedback edge")
    return errors


def lock_error(reference_edges, feedback_edges, period, cycles=10):
    """Largest |feedback - reference| edge time over the last cycles reference edges.

    The feedback edges in that window must number exactly one a reference
    cycle, so a divider that skips or adds a count is not taken for lock.
    """
    reference_edges = np.sort(np.asarray(reference_edges, dtype=float))
    feedback_edges = np.sort(np.asarray(feedback_edges, dtype=float))
    if reference_edges.size < cycles + 1:
        raise MeasurementError(f"{reference_edges.size} reference edges, and {cycles + 1} are needed")
    last = reference_edges[-cycles:]
    window = (feedback_edges > last[0] - period / 2) & (feedback_edges <= last[-1] + period / 2)
    count = np.count_nonzero(window)
    if count != cycles:
        raise MeasurementError(f"{count} feedback edges in the last {cycles} reference cycles")
    errors = edge_errors(last, feedback_edges[window], period)
    return float(np.max(np.abs(errors))), errors


def step_response(reference_edges, feedback_edges, period, step_time, step, tolerance=0.05, final_cycles=10,
                  unsettled_bound=False):
    """Settling time and overshoot of the edge error after a reference phase step.

    step is the reference's delay in seconds and step_time the first delayed
    reference edge. The settled error is the mean over the last final_cycles
    edges, which holds the loop's static phase error. Settling time runs from
    the step to the first edge after which the error stays within tolerance
    times the step of the settled error. Overshoot is the peak error past the
    settled one, on the side away from the first error, as a share of the step.
    A run that has not settled before its last final_cycles edges fails, or
    with unsettled_bound gives the time to its last edge outside the band, a
    lower bound inside the final edges, and says so.
    """
    if step <= 0:
        raise MeasurementError("the step must be a positive delay")
    reference_edges = np.sort(np.asarray(reference_edges, dtype=float))
    feedback_edges = np.sort(np.asarray(feedback_edges, dtype=float))
    after = reference_edges[reference_edges >= step_time - period / 4]
    if after.size < final_cycles + 2:
        raise MeasurementError(f"{after.size} reference edges after the step, and {final_cycles + 2} are needed")
    if abs(after[0] - step_time) > period / 4:
        raise MeasurementError("no reference edge at the step")
    errors = edge_errors(after, feedback_edges, period)
    settled = float(np.mean(errors[-final_cycles:]))
    deviation = errors - settled
    if deviation[0] > -step / 2:
        raise MeasurementError(f"the first error after the step is {errors[0] * 1e12:.1f} ps, "
                               f"not near the -{step * 1e12:.0f} ps that a late reference gives")
    outside = np.nonzero(np.abs(deviation) > tolerance * step)[0]
    last = int(outside[-1])
    in_time = last < errors.size - final_cycles
    if not (in_time or unsettled_bound):
        raise MeasurementError("the edge error had not settled before the last cycles")
    return {"settling_time": float(after[min(last + 1, after.size - 1)] - after[0]), "settled": in_time,
            "overshoot": max(0.0, float(deviation.max()) / step),
            "settled_error": settled,
            "errors": errors, "times": after - after[0]}


def tone_amplitude(time, value, frequency, start, stop, points_per_cycle=40):
    """Amplitude of the component at frequency between start and stop, beside a level and a linear drift.

    The window is resampled evenly and fitted by least squares, so it need not
    hold a whole number of cycles.
    """
    time, value = _checked(time, value)
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"a tone's frequency must be positive, not {frequency}")
    cycles = (stop - start) * frequency
    if not (start >= time[0] and stop <= time[-1] and cycles >= 3):
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s holds under three cycles or lies outside the run")
    grid = np.linspace(start, stop, int(np.ceil(cycles * points_per_cycle)) + 1)
    phase = 2 * np.pi * frequency * (grid - start)
    columns = np.column_stack([np.ones_like(grid), (grid - start) / (stop - start), np.cos(phase), np.sin(phase)])
    fitted, *_ = np.linalg.lstsq(columns, np.interp(grid, time, value), rcond=None)
    return float(np.hypot(fitted[2], fitted[3]))


def ripple_between_edges(time, value, edges, frequency, skip=0.25, keep=0.9):
    """Largest tone amplitude and largest peak-to-peak swing over the quiet part of each interval between edges.

    Each window runs from skip to keep of the interval after its edge, so the
    pump's pulse at the edge and its settling stay out.
    """
    time, value = _checked(time, value)
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.size < 2 or not np.all(np.isfinite(edges)):
        raise MeasurementError("the ripple needs two or more finite edges")
    if not 0 <= skip < keep <= 1:
        raise MeasurementError(f"the window's shares {skip} and {keep} must rise within 0 to 1")
    amplitudes, swings = [], []
    for first, second in zip(edges[:-1], edges[1:]):
        start, stop = first + skip * (second - first), first + keep * (second - first)
        if start < time[0] or stop > time[-1]:
            continue
        amplitudes.append(tone_amplitude(time, value, frequency, start, stop))
        inside = (time >= start) & (time <= stop)
        swings.append(float(np.ptp(value[inside])))
    if not amplitudes:
        raise MeasurementError("no interval between edges lies inside the run")
    return max(amplitudes), max(swings)

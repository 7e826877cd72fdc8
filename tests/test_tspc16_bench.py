import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sahclk.blocks import division_counts, divides_by
from sahclk.waveform import MeasurementError

spec = importlib.util.spec_from_file_location("tspc16_bench", Path(__file__).parents[1] / "benches" / "tspc16.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = 1e-9
TIME = np.arange(0, 120e-9, PERIOD / 200)
CLOCK = np.where(np.mod(TIME, PERIOD) < PERIOD / 2, 1.0, -1.0)


def divided(ratio, offsets):
    """Output whose rising edges sit at the clock's rising crossings plus offsets, one an output period."""
    edges = [k * ratio * PERIOD + offsets[k % len(offsets)] for k in range(int(TIME[-1] / (ratio * PERIOD)) + 1)]
    wave = np.zeros_like(TIME)
    for edge in edges:
        wave[(TIME >= edge) & (TIME < edge + ratio * PERIOD / 2)] = 1.8
    return wave


def counts(wave, start=20e-9):
    counted = bench.counted_clock(TIME, CLOCK, wave, 0.9, start)
    return counted, division_counts(TIME, counted, wave, 0.0, 0.9, start)


# Edges a few picoseconds either side of a rising crossing
JITTER = [2e-12, -3e-12, 4e-12, -2e-12, 3e-12]


def test_output_on_a_rising_crossing_counts_falling_ones():
    wave = divided(16, [PERIOD + offset for offset in JITTER])
    raw = division_counts(TIME, CLOCK, wave, 0.0, 0.9, 20e-9)
    assert not divides_by(raw, 16)
    counted, found = counts(wave)
    assert np.array_equal(counted, -CLOCK)
    assert divides_by(found, 16)


def test_output_on_a_falling_crossing_counts_rising_ones():
    wave = divided(16, [PERIOD / 2 + offset for offset in JITTER])
    counted, found = counts(wave)
    assert np.array_equal(counted, CLOCK)
    assert divides_by(found, 16)


def test_division_by_fifteen_still_fails():
    wave = divided(15, [PERIOD + offset for offset in JITTER])
    _, found = counts(wave)
    assert np.all(found == 15)
    assert not divides_by(found, 16)


def test_missing_edges_fail():
    with pytest.raises(MeasurementError):
        bench.counted_clock(TIME, CLOCK, np.zeros_like(TIME), 0.9, 20e-9)
    with pytest.raises(MeasurementError):
        bench.counted_clock(TIME, np.ones_like(TIME), divided(16, [PERIOD / 4]), 0.9, 20e-9)
    with pytest.raises(MeasurementError):
        bench.counted_clock(TIME, CLOCK[:-5], divided(16, [PERIOD / 4]), 0.9, 20e-9)


def test_step_held_at_slow_inputs_only():
    corner = type("Corner", (), {"vdd": 1.8})()
    (slow_alters, slow_step, slow_stop), (fast_alters, fast_step, _) = bench.runs([0.4e9, 1.4e9], corner)
    assert slow_step * 1e12 == pytest.approx(20.0)
    assert fast_step * 1e12 == pytest.approx(1e12 / 1.4e9 / 50)
    assert slow_stop * 1e9 == pytest.approx(6.5 * 16 / 0.4)
    assert "1.6000 1.0000" not in slow_alters[0] and "0.8000 1.6000" in slow_alters[0]

import numpy as np
import pytest

from sahclk.waveform import (MeasurementError, crossings, differential_peak, edge_errors, frequency,
                             lock_error)


def square(time, period, delay, low=0.0, high=1.8, edge=100e-12):
    """A trapezoidal clock whose rising edges cross mid-rail at delay + k * period."""
    phase = np.mod(time - delay + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return low + (high - low) * (rising - falling)


def test_crossings_known_times():
    time = np.linspace(0, 100e-9, 20001)
    value = square(time, 20e-9, 3e-9)
    rising = crossings(time, value, 0.9, "rise")
    falling = crossings(time, value, 0.9, "fall")
    assert rising == pytest.approx(3e-9 + 20e-9 * np.arange(5), abs=1e-13)
    assert falling == pytest.approx(13e-9 + 20e-9 * np.arange(5), abs=1e-13)


def test_frequency_of_sine():
    time = np.linspace(0, 50e-9, 50001)
    value = 0.9 + 0.5 * np.sin(2 * np.pi * 1.5e9 * time)
    assert frequency(time, value, 0.9) == pytest.approx(1.5e9, rel=1e-5)
    assert frequency(time, value, 0.9, start=20e-9) == pytest.approx(1.5e9, rel=1e-5)


def test_differential_peak():
    time = np.linspace(0, 10e-9, 10001)
    positive = 1.8 + 0.45 * np.sin(2 * np.pi * 1e9 * time)
    negative = 1.8 - 0.45 * np.sin(2 * np.pi * 1e9 * time)
    assert differential_peak(time, positive, negative) == pytest.approx(0.9, rel=1e-3)


def test_lock_error_sign_and_size():
    period = 1 / 46.9e6
    time = np.linspace(0, 30 * period, 300001)
    reference = crossings(time, square(time, period, 1e-9), 0.9)
    late = crossings(time, square(time, period, 1e-9 + 40e-12), 0.9)
    worst, errors = lock_error(reference, late, period)
    assert worst == pytest.approx(40e-12, abs=2e-13)
    assert np.all(errors > 0)
    early = crossings(time, square(time, period, 1e-9 - 40e-12), 0.9)
    assert np.all(lock_error(reference, early, period)[1] < 0)


def test_lock_error_takes_the_worst_in_either_order():
    period = 20e-9
    reference = np.arange(12) * period
    feedback = reference.copy()
    feedback[-3] += 30e-12
    feedback[-7] -= 70e-12
    assert lock_error(reference, feedback, period)[0] == pytest.approx(70e-12)
    feedback = reference.copy()
    feedback[-3] -= 70e-12
    feedback[-7] += 30e-12
    assert lock_error(reference, feedback, period)[0] == pytest.approx(70e-12)


def test_lock_error_refuses_a_skipped_or_extra_edge():
    period = 20e-9
    reference = np.arange(12) * period
    with pytest.raises(MeasurementError):
        lock_error(reference, np.delete(reference, -4), period)
    with pytest.raises(MeasurementError):
        lock_error(reference, np.sort(np.append(reference, reference[-4] + period / 2)), period)


def test_missing_or_garbled_input_fails():
    with pytest.raises(MeasurementError):
        crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasurementError):
        crossings([0, 1], [0, float("nan")], 0.5)
    with pytest.raises(MeasurementError):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasurementError):
        crossings([0, 1], [0, 1], 0.5, edge="up")
    with pytest.raises(MeasurementError):
        frequency(np.linspace(0, 1, 11), np.zeros(11), 0.5)
    with pytest.raises(MeasurementError):
        lock_error(np.arange(5) * 1.0, np.arange(5) * 1.0, 1.0)
    with pytest.raises(MeasurementError):
        edge_errors([], [1.0], 1.0)
    with pytest.raises(MeasurementError):
        edge_errors([1.0], [], 1.0)

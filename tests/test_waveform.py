import numpy as np
import pytest

from sahclk.waveform import (MeasurementError, crossings, differential_peak, edge_errors, frequency,
                             lock_error, ripple_between_edges, step_response, tone_amplitude)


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


def test_frequency_counts_rising_edges_only():
    # Rising edges every 1 ns, while the pulses widen by 10 ps a cycle from 300 ps, so the
    # falling edges come every 1.01 ns: the frequency is 1 GHz, not 990.1 MHz
    rises = np.arange(20) * 1e-9 + 0.2e-9
    falls = rises + 0.3e-9 + 10e-12 * np.arange(20)
    corners = np.sort(np.concatenate([rises - 5e-12, rises + 5e-12, falls - 5e-12, falls + 5e-12]))
    levels = np.tile([0.0, 1.8, 1.8, 0.0], 20)
    time = np.linspace(0, 20e-9, 20001)
    value = np.interp(time, corners, levels)
    assert frequency(time, value, 0.9) / 1e9 == pytest.approx(1.0, rel=1e-9)
    assert crossings(time, value, 0.9, "fall") == pytest.approx(falls, rel=1e-9, abs=0)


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
    assert lock_error(reference, feedback, period)[0] * 1e12 == pytest.approx(70, rel=1e-6)
    feedback = reference.copy()
    feedback[-3] -= 70e-12
    feedback[-7] += 30e-12
    assert lock_error(reference, feedback, period)[0] * 1e12 == pytest.approx(70, rel=1e-6)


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


def second_order_errors(step, damping, natural, period, cycles):
    """Edge errors of a second-order loop after a late reference, sampled once a cycle."""
    time = np.arange(cycles) * period
    decay = np.exp(-damping * natural * time)
    ringing = natural * np.sqrt(1 - damping ** 2)
    return time, -step * decay * (np.cos(ringing * time) - damping / np.sqrt(1 - damping ** 2) * np.sin(ringing * time))


def test_step_response_of_a_known_second_order_loop():
    period, step = 1 / 46.9e6, 1.777e-9
    time, errors = second_order_errors(step, 0.5, 2 * np.pi * 1.2e6, period, 120)
    start = 200e-9
    reference = start + time
    result = step_response(reference, reference + errors + 15e-12, period, start, step)
    assert result["settled_error"] == pytest.approx(15e-12, abs=1e-12)
    assert result["overshoot"] == pytest.approx(np.max(errors) / step, abs=1e-3)
    assert 0.05 < result["overshoot"] < 0.5
    outside = np.nonzero(np.abs(errors) > 0.05 * step)[0][-1]
    assert result["settling_time"] == pytest.approx(time[outside + 1], abs=1e-15)


def test_step_response_scales_with_the_loop_and_sees_the_sign():
    period, step = 1 / 46.9e6, 1.777e-9
    reference = 100e-9 + np.arange(150) * period
    _, slow = second_order_errors(step, 0.7, 2 * np.pi * 0.6e6, period, 150)
    _, fast = second_order_errors(step, 0.7, 2 * np.pi * 1.2e6, period, 150)
    slow_time = step_response(reference, reference + slow, period, 100e-9, step)["settling_time"]
    fast_time = step_response(reference, reference + fast, period, 100e-9, step)["settling_time"]
    assert slow_time == pytest.approx(2 * fast_time, rel=0.1, abs=0)
    with pytest.raises(MeasurementError):
        step_response(reference, reference - fast, period, 100e-9, step)


def test_step_response_refuses_an_unsettled_or_short_run():
    period, step = 1 / 46.9e6, 1.777e-9
    reference = np.arange(40) * period
    _, errors = second_order_errors(step, 0.7, 2 * np.pi * 0.3e6, period, 40)
    with pytest.raises(MeasurementError):
        step_response(reference, reference + errors, period, 0.0, step)
    with pytest.raises(MeasurementError):
        step_response(reference[:8], reference[:8] + errors[:8], period, 0.0, step)
    with pytest.raises(MeasurementError):
        step_response(reference, reference + errors, period, period / 2, step)
    with pytest.raises(MeasurementError):
        step_response(reference, reference + errors, period, 0.0, -step)


def test_lock_error_looks_at_the_last_cycles_only():
    period = 20e-9
    reference = np.arange(30) * period
    feedback = reference.copy()
    feedback[:12] -= 1.5e-9
    feedback[-4] += 25e-12
    assert lock_error(reference, feedback, period)[0] * 1e12 == pytest.approx(25, rel=1e-6)


def test_frequency_and_peak_start_where_asked():
    time = np.linspace(0, 60e-9, 60001)
    early = time < 20e-9
    value = np.where(early, np.sin(2 * np.pi * 3e9 * time), np.sin(2 * np.pi * 1.5e9 * time))
    assert frequency(time, value, 0.0, start=25e-9) == pytest.approx(1.5e9, rel=1e-4)
    positive = 1.8 + np.where(early, 0.8, 0.3) * np.sin(2 * np.pi * 1.5e9 * time)
    negative = 1.8 - np.where(early, 0.8, 0.3) * np.sin(2 * np.pi * 1.5e9 * time)
    assert differential_peak(time, positive, negative, start=25e-9) == pytest.approx(0.6, rel=1e-3)


def test_an_unsettled_step_gives_the_run_as_a_lower_bound():
    period, step = 1 / 46.9e6, 1.777e-9
    reference = np.arange(40) * period
    _, errors = second_order_errors(step, 0.7, 2 * np.pi * 0.3e6, period, 40)
    result = step_response(reference, reference + errors, period, 0.0, step, unsettled_bound=True)
    assert not result["settled"]
    assert reference[30] <= result["settling_time"] <= reference[-1]


def test_tone_amplitude_of_a_known_ripple():
    # 3 mV at 3 GHz on 0.8 V with a 2 mV drift across the window, and a 1 mV tone at 1.5 GHz beside it
    time = np.arange(0, 20e-9, 5e-12)
    value = 0.8 + 0.1 * time / 1e-6 + 3e-3 * np.sin(2 * np.pi * 3e9 * time + 0.4) + 1e-3 * np.cos(2 * np.pi * 1.5e9 * time)
    assert tone_amplitude(time, value, 3e9, 5e-9, 19e-9) * 1e3 == pytest.approx(3.0, rel=0.01)
    assert tone_amplitude(time, value, 1.5e9, 5e-9, 19e-9) * 1e3 == pytest.approx(1.0, rel=0.02)


def test_tone_amplitude_refuses_a_window_it_cannot_fit():
    time = np.arange(0, 20e-9, 5e-12)
    value = np.sin(2 * np.pi * 3e9 * time)
    for start, stop, tone in ((5e-9, 25e-9, 3e9), (5e-9, 5.5e-9, 3e9), (5e-9, 19e-9, -3e9), (5e-9, 19e-9, float("nan"))):
        with pytest.raises(MeasurementError):
            tone_amplitude(time, value, tone, start, stop)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, value * np.nan, 3e9, 5e-9, 19e-9)


@pytest.mark.parametrize("order", [(2e-3, 5e-3), (5e-3, 2e-3)])
def test_ripple_between_edges_takes_the_worst_interval(order):
    # Two reference intervals with unequal ripple, and a pump kick at each edge that the windows leave out
    period, tone = 20e-9, 3e9
    time = np.arange(0, 2 * period + 1e-9, 5e-12)
    amplitude = np.where(time < period, order[0], order[1])
    kicks = 0.05 * (np.mod(time, period) < 0.5e-9)
    value = 0.8 + amplitude * np.sin(2 * np.pi * tone * time) + kicks
    worst, swing = ripple_between_edges(time, value, [0.0, period, 2 * period], tone)
    assert worst * 1e3 == pytest.approx(5.0, rel=0.01)
    assert swing * 1e3 == pytest.approx(10.0, rel=0.01)


def test_ripple_between_edges_needs_edges_inside_the_run():
    time = np.arange(0, 40e-9, 5e-12)
    value = np.sin(2 * np.pi * 3e9 * time)
    for edges in ([], [10e-9], [50e-9, 70e-9], [0.0, float("nan")]):
        with pytest.raises(MeasurementError):
            ripple_between_edges(time, value, edges, 3e9)

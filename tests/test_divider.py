import numpy as np
import pytest

from sahclk import divider
from sahclk.waveform import MeasurementError


def divided(frequency, slip=0.0, stop=200e-9):
    """A divided square wave at frequency, its phase walking by slip cycles over the run."""
    time = np.linspace(0, stop, 200001)
    phase = frequency * time + slip * time / stop
    return time, np.sign(np.sin(2 * np.pi * phase)) * 0.3


def test_exact_half_is_locked():
    time, wave = divided(0.75e9)
    assert divider.is_locked(time, wave, 1.5e9)


def test_a_slow_walk_is_not_locked():
    # 0.5 % off: 0.75 cycles of walk over the run
    time, wave = divided(0.75e9 * 1.005)
    assert not divider.is_locked(time, wave, 1.5e9)
    time, wave = divided(0.75e9 * 0.995)
    assert not divider.is_locked(time, wave, 1.5e9)


def test_a_stopped_divider_fails():
    time = np.linspace(0, 200e-9, 1001)
    with pytest.raises(MeasurementError):
        divider.is_locked(time, np.zeros_like(time), 1.5e9)


def test_edges_of_the_locked_run():
    frequencies = [1.40, 1.42, 1.44, 1.46, 1.48, 1.50, 1.52]
    assert divider.edges_of(frequencies, [False, True, True, True, True, False, True]) == (1, 4)
    assert divider.edges_of(frequencies, [True, True, True, True, True, True, True]) == (0, 6)
    assert divider.edges_of(frequencies, [False] * 7) is None
    # The middle point unlocked: the nearest locked run is taken
    assert divider.edges_of(frequencies, [False, False, False, False, True, True, False]) == (4, 5)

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


def window(low, high):
    """A stand-in sweep for a divider that locks from low to high."""
    return lambda corner, code, swing, frequencies, name: [low <= frequency <= high for frequency in frequencies]


def test_lock_edges_on_both_sides(monkeypatch):
    monkeypatch.setattr(divider, "sweep", window(1.43e9, 1.57e9))
    low = divider.lock_edge(None, 20, 1.0, 1.50e9, -1)
    high = divider.lock_edge(None, 20, 1.0, 1.50e9, +1)
    # The fine sweep resolves a fifth of a 1.5 % step
    assert 1.43e9 - 1e-9 <= low <= 1.43e9 * 1.004
    assert 1.57e9 / 1.004 <= high <= 1.57e9 + 1e-9
    assert low < high


def test_lock_edge_beyond_the_sweep_is_the_limit(monkeypatch):
    monkeypatch.setattr(divider, "sweep", window(1.0e9, 2.0e9))
    assert divider.lock_edge(None, 20, 1.0, 1.50e9, -1) == divider.LOWEST
    assert divider.lock_edge(None, 20, 1.0, 1.50e9, +1) == divider.HIGHEST


def test_a_window_away_from_the_centre_is_found(monkeypatch):
    # Injection pulls the ring up, so the window may sit wholly above twice its free-running frequency
    monkeypatch.setattr(divider, "sweep", window(1.52e9, 1.60e9))
    assert 1.52e9 - 1e-9 <= divider.lock_edge(None, 3, 1.0, 1.45e9, -1) <= 1.52e9 * 1.004


def test_no_lock_anywhere_fails(monkeypatch):
    monkeypatch.setattr(divider, "sweep", window(1.0e9, 1.1e9))
    with pytest.raises(MeasurementError):
        divider.lock_edge(None, 20, 1.0, 1.50e9, -1)
    with pytest.raises(ValueError):
        divider.lock_edge(None, 20, 1.0, 1.50e9, 0)

import numpy as np
import pytest

from sahclk import pump
from sahclk.waveform import MeasurementError


def charges(offset_of_zero, current=400e-6):
    """Net charge of an ideal pump: a late feedback edge pumps up for the reference's lead."""
    return {(volts, offset): current * (offset_of_zero[volts] - offset)
            for volts in pump.WINDOW for offset in pump.OFFSETS}


def test_static_phase_error_known_offsets():
    zeros = {0.4: 12e-12, 0.85: -3e-12, 1.3: 40e-12}
    found = pump.static_phase_error(charges(zeros))
    for volts, zero in zeros.items():
        assert found[volts] == pytest.approx(zero, abs=1e-15)


def test_static_phase_error_refuses_a_wrong_sign():
    flipped = {key: -value for key, value in charges({0.4: 0, 0.85: 0, 1.3: 0}).items()}
    with pytest.raises(MeasurementError):
        pump.static_phase_error(flipped)


def test_static_phase_error_missing_point_fails():
    partial = charges({0.4: 0, 0.85: 0, 1.3: 0})
    del partial[0.85, 0.0]
    with pytest.raises(KeyError):
        pump.static_phase_error(partial)


def test_spur_of_known_ripple():
    # 100 uV at 47 MHz on 160 MHz/V: index 3.4e-4, sidebands at -75.4 dBc
    assert pump.spur_dbc(100e-6, 160e6, 47e6) == pytest.approx(20 * np.log10(160e6 * 100e-6 / 47e6 / 2), abs=1e-9)
    assert pump.spur_dbc(200e-6, 160e6, 47e6) - pump.spur_dbc(100e-6, 160e6, 47e6) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(ValueError):
        pump.spur_dbc(100e-6, -160e6, 47e6)


def test_fundamental_ignores_drift_and_harmonics():
    period = 1 / 47e6
    time = np.linspace(0, 5 * period, 5001)
    value = 0.85 + 1e3 * time + 250e-6 * np.sin(2 * np.pi * time / period + 0.3) + 80e-6 * np.sin(4 * np.pi * time / period)
    assert pump.fundamental(time, value, period) == pytest.approx(250e-6, rel=0.02)
    with pytest.raises(MeasurementError):
        pump.fundamental(time[:10], value[:10], period)

import math

import numpy as np
import pytest

from sahclk import hold
from sahclk.waveform import MeasurementError

SEQUENCER = """
module sequencer #(
  parameter int StartupCycles    = 48,
  parameter int BandSettleCycles = 48,
  parameter int LockWindow       = 32
) ();
  // localparam int SettleCycles = 9;
  localparam int SettleCycles = 4;
  localparam int TrimWindow   = 64;
  localparam int BandWindow   = 128;
  localparam int ConfirmStep  = 6;
endmodule
"""


def decay(first, tau, stop=20e-6, level=0.85, points=4001):
    time = np.linspace(0, stop, points)
    return time, level + (first - level) * np.exp(-time / tau)


# Sequencer timing
def test_constants_skip_comments_and_take_the_first_definition():
    constants = hold.rtl_constants("module top #(parameter int BandSettleCycles = 40) ();", SEQUENCER)
    assert constants["SettleCycles"] == 4
    assert constants["BandSettleCycles"] == 40
    assert constants["TrimWindow"] == 64


def test_restart_timing_known_answer():
    # Six trim steps of 4 + 64, the 48-cycle wait and 4 settling cycles put the count 460 cycles
    # after the restart, 459 after hold rises; three counts of 128 and two settles later it falls
    assert hold.restart_cycles(hold.rtl_constants(SEQUENCER)) == (459, 852)
    shorter = hold.rtl_constants("parameter int BandSettleCycles = 24;", SEQUENCER)
    assert hold.restart_cycles(shorter) == (435, 828)


def test_restart_timing_from_the_rtl_itself():
    assert hold.sequencer_cycles() == (459, 852)
    # 459 cycles at 48 MHz
    assert 459 / hold.REFERENCE_MAX * 1e6 == pytest.approx(9.5625)


def test_restart_timing_refuses_a_missing_or_zero_constant(tmp_path):
    constants = hold.rtl_constants(SEQUENCER)
    del constants["TrimWindow"]
    with pytest.raises(MeasurementError):
        hold.restart_cycles(constants)
    with pytest.raises(MeasurementError):
        hold.restart_cycles(hold.rtl_constants(SEQUENCER.replace("= 64", "= 0")))
    with pytest.raises(MeasurementError):
        hold.sequencer_cycles(tmp_path)


# Counts and tolerance
def test_counts_per_volt_known_answer():
    # 128 x 273 MHz/V / 1.4656 GHz = 23.84 counts a volt, so a tenth of a count is 4.19 mV
    assert hold.counts_per_volt(*hold.GAIN_LARGEST) == pytest.approx(23.843, abs=1e-3)
    assert hold.tolerance_volts() * 1e3 == pytest.approx(4.194, abs=1e-3)
    assert hold.tolerance_volts(gain=hold.GAIN_LEAST) * 1e3 == pytest.approx(9.231, abs=1e-3)
    for gain, frequency in ((0.0, 1.5e9), (-130e6, 1.5e9), (130e6, 0.0)):
        with pytest.raises(MeasurementError):
            hold.counts_per_volt(gain, frequency)


# Line error and settling
def test_value_at_interpolates_and_refuses_outside_the_run():
    time, line = decay(0.0, 1e-6)
    assert hold.value_at(time, line, 1e-6) == pytest.approx(0.85 * (1 - math.exp(-1)), abs=1e-5)
    with pytest.raises(MeasurementError):
        hold.value_at(time, line, 21e-6)


def test_settle_time_of_an_exponential_from_either_side():
    tolerance = 4e-3
    for first in (0.0, 1.8):
        time, line = decay(first, 1e-6)
        expected = math.log(abs(first - 0.85) / tolerance)
        assert hold.settle_time(time, line, 0.85, tolerance) * 1e6 == pytest.approx(expected, abs=0.01)
    # Counted from a later start, the same crossing is that much sooner
    time, line = decay(0.0, 1e-6)
    assert hold.settle_time(time, line, 0.85, tolerance, start=1e-6) * 1e6 == pytest.approx(
        math.log(0.85 / tolerance) - 1, abs=0.01)


def test_settle_time_none_when_the_line_ends_outside():
    time, line = decay(0.0, 5e-6, stop=10e-6)
    assert hold.settle_time(time, line, 0.85, 4e-3) is None
    assert hold.settle_time(time, line, 0.85, 4e-3, stop=5e-6) is None


def test_settle_time_refuses_garbled_input():
    time, line = decay(0.0, 1e-6)
    spoiled = line.copy()
    spoiled[10] = math.nan
    with pytest.raises(MeasurementError):
        hold.settle_time(time, spoiled, 0.85, 4e-3)
    with pytest.raises(MeasurementError):
        hold.settle_time(time[:-1], line, 0.85, 4e-3)
    with pytest.raises(MeasurementError):
        hold.settle_time(time, line, 0.85, 0.0)
    with pytest.raises(MeasurementError):
        hold.settle_time(time, line, 0.85, 4e-3, start=30e-6)


def test_time_constant_known_answer_either_sign():
    # An error of 0.85 V left at 0.85 e^-5 V after 5 us is a 1 us recovery
    assert hold.time_constant(-0.85, -0.85 * math.exp(-5), 5e-6) * 1e6 == pytest.approx(1.0, abs=1e-6)
    assert hold.time_constant(0.95, 0.95 * math.exp(-2.5), 5e-6) * 1e6 == pytest.approx(2.0, abs=1e-6)


def test_time_constant_refuses_no_recovery():
    for first, error in ((0.85, 0.9), (0.85, 0.0), (0.85, math.nan), (0.0, 0.0)):
        with pytest.raises(MeasurementError):
            hold.time_constant(first, error, 5e-6)
    with pytest.raises(MeasurementError):
        hold.time_constant(0.85, 0.01, 0.0)


# Release
def test_release_step_known_answer_and_sign():
    time = np.linspace(0, 2e-6, 2001)
    for step in (2e-3, -3e-3):
        line = 0.85 + step * (time > 1e-6)
        assert hold.release_step(time, line, 1e-6) * 1e3 == pytest.approx(step * 1e3, abs=1e-3)


def test_release_step_refuses_a_window_outside_the_run():
    time = np.linspace(0, 1.1e-6, 1101)
    with pytest.raises(MeasurementError):
        hold.release_step(time, np.full(time.size, 0.85), 1e-6)
    with pytest.raises(MeasurementError):
        hold.release_step(time, np.full(time.size, 0.85), 50e-9)


# Worst of several
def test_worst_keeps_the_sign_in_either_order():
    assert hold.worst({"low": -3e-3, "high": 2e-3}) == ("low", -3e-3)
    assert hold.worst({"high": 2e-3, "low": -3e-3}) == ("low", -3e-3)
    assert hold.worst({"low": -2e-3, "high": 3e-3}) == ("high", 3e-3)


def test_worst_refuses_none_or_a_missing_figure():
    with pytest.raises(MeasurementError):
        hold.worst({})
    for spoiled in (None, math.nan):
        with pytest.raises(MeasurementError):
            hold.worst({"low": 1e-3, "high": spoiled})

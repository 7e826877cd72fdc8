import numpy as np
import pytest

from sahclk import hold
from sahclk.blocks import (device_voltage_max, division_counts, divides_by, mean, probes, settle_time, slowest_start,
                           start_passes, startup_limit, transistors)
from sahclk.waveform import MeasurementError

NETLIST = """* two devices
.subckt pair a b vdd vss
XM1 mid a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 b mid
+ vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends pair
"""
CONNECTIONS = {"a": "in", "b": "out", "vdd": "supply", "vss": "0"}


def table(mid, drive, out, supply=1.8):
    time = np.linspace(0, 1e-9, 101)
    shape = np.ones_like(time)
    return {"time": time, "v(x1.mid)": mid * shape, "v(in)": drive * shape, "v(out)": out * shape,
            "v(supply)": supply * shape}


def test_transistors_skip_capacitors_and_join_lines():
    assert transistors(NETLIST, "pair") == [("XM1", "mid", "a", "vss"), ("XM2", "b", "mid", "vdd")]


def test_probes_map_ports_and_inner_nodes():
    vectors = probes(NETLIST, "pair", "x1", CONNECTIONS)
    assert vectors == {"mid": "v(x1.mid)", "a": "v(in)", "vss": "0", "b": "v(out)", "vdd": "v(supply)"}


def test_device_voltage_known_answer_either_device():
    vectors = probes(NETLIST, "pair", "x1", CONNECTIONS)
    # XM1 sees 2.0 V from drain to source, XM2 at most 1.6 V
    assert device_voltage_max(NETLIST, "pair", vectors, table(2.0, 0.5, 1.0)) == (pytest.approx(2.0), "XM1")
    # XM2 sees 2.3 V from gate (mid at -0.5 V) to source, XM1 at most 1.0 V
    assert device_voltage_max(NETLIST, "pair", vectors, table(-0.5, 0.5, 1.0)) == (pytest.approx(2.3), "XM2")


def test_device_voltage_takes_the_peak_of_a_wave():
    vectors = probes(NETLIST, "pair", "x1", CONNECTIONS)
    data = table(0.9, 0.9, 0.9)
    data["v(out)"] = 0.9 + 1.2 * np.sin(2 * np.pi * 3e9 * data["time"])
    volts, device = device_voltage_max(NETLIST, "pair", vectors, data)
    assert device == "XM2"
    assert volts == pytest.approx(1.8 - (0.9 - 1.2), abs=0.01)


def test_device_voltage_fails_on_missing_input():
    vectors = probes(NETLIST, "pair", "x1", CONNECTIONS)
    data = table(1.0, 1.0, 1.0)
    del data["v(x1.mid)"]
    with pytest.raises(MeasurementError):
        device_voltage_max(NETLIST, "pair", vectors, data)
    with pytest.raises(MeasurementError):
        probes(NETLIST, "pair", "x1", {"a": "in", "b": "out"})
    with pytest.raises(MeasurementError):
        transistors(NETLIST, "nopair")
    with pytest.raises(MeasurementError):
        transistors(".subckt empty a\nR1 a 0 1k\n.ends empty\n", "empty")


def test_settle_time_of_exponential():
    time = np.linspace(0, 10e-6, 100001)
    current = 20e-6 * (1 - np.exp(-time / 1e-6))
    # Within 5 % after ln(20) time constants, 2.996 us
    assert settle_time(time, current, 20e-6, 0.05) * 1e6 == pytest.approx(np.log(20), rel=1e-3)
    # Counted from a later origin
    assert settle_time(time, current, 20e-6, 0.05, start=0.5e-6) * 1e6 == pytest.approx(np.log(20) - 0.5, rel=1e-3)


def test_settle_time_of_overshoot_counts_the_last_excursion():
    time = np.linspace(0, 10e-6, 10001)
    current = np.full_like(time, 20e-6)
    current[(time > 1e-6) & (time < 4e-6)] = 25e-6
    assert settle_time(time, current, 20e-6) == pytest.approx(4e-6, abs=2e-9)


def test_settle_time_rest_off_is_no_time():
    time = np.linspace(0, 10e-6, 1001)
    assert settle_time(time, np.full_like(time, 1e-9), 20e-6) is None
    with pytest.raises(MeasurementError):
        settle_time(time, np.zeros_like(time), 0.0)
    with pytest.raises(MeasurementError):
        settle_time(time[:1], time[:1], 1.0)


# Start-up limit
def test_startup_limit_known_answer():
    # 48 reference cycles take 1 us at 48 MHz and 1.048 us at 45.8 MHz
    assert startup_limit(48e6, {"StartupCycles": 48}) * 1e6 == pytest.approx(1.0, rel=1e-12)
    assert startup_limit(45.8e6, {"StartupCycles": 48}) * 1e6 == pytest.approx(1.04803, rel=1e-5)


def test_startup_limit_from_the_rtl_and_the_top_level_first():
    assert startup_limit(48e6, hold.sequencer_constants()) * 1e6 == pytest.approx(1.0, rel=1e-12)
    constants = hold.rtl_constants("module top #(parameter int StartupCycles = 96) ();",
                                   "module sequencer #(parameter int StartupCycles = 48) ();")
    assert startup_limit(48e6, constants) * 1e6 == pytest.approx(2.0, rel=1e-12)


def test_startup_limit_refuses_a_missing_constant_or_a_garbled_reference(tmp_path):
    with pytest.raises(MeasurementError):
        startup_limit(48e6, {"BandSettleCycles": 48})
    with pytest.raises(MeasurementError):
        startup_limit(48e6, {"StartupCycles": 0})
    for fref in (0.0, -48e6, float("nan"), float("inf")):
        with pytest.raises(MeasurementError):
            startup_limit(fref, {"StartupCycles": 48})
    with pytest.raises(MeasurementError):
        hold.sequencer_constants(tmp_path)


def test_slowest_start_in_either_order():
    assert slowest_start({"iref_cp": 0.3e-6, "iref_ilfd": 0.9e-6}) == ("iref_ilfd", 0.9e-6)
    assert slowest_start({"iref_ilfd": 0.9e-6, "iref_cp": 0.3e-6}) == ("iref_ilfd", 0.9e-6)
    # An output that never comes within its tolerance is slower than any that does
    assert slowest_start({"iref_cp": 5e-6, "iref_vco": None}) == ("iref_vco", None)
    assert slowest_start({"iref_vco": None, "iref_cp": 5e-6}) == ("iref_vco", None)


def test_slowest_start_refuses_garbled_times():
    for times in ({}, {"iref_cp": float("nan")}, {"iref_cp": -1e-9, "iref_vco": 1e-6}):
        with pytest.raises(MeasurementError):
            slowest_start(times)


def test_start_passes_only_with_every_output_by_the_limit():
    times = {"iref_cp": 0.687e-6, "iref_vco": 1.248e-6, "iref_ilfd": 0.292e-6}
    assert start_passes(times)
    assert not start_passes(times, 1.0e-6)
    assert start_passes(times, 1.3e-6)
    assert not start_passes(dict(times, iref_buf=None))
    with pytest.raises(MeasurementError):
        start_passes(times, 0.0)


def clock(time, period, delay=0.0):
    return np.where(np.mod(time - delay, period) < period / 2, 1.0, -1.0)


def test_division_counts_by_sixteen_and_fifteen():
    period = 1e-9
    time = np.arange(0, 200e-9, period / 50)
    source = clock(time, period, 0.25 * period)
    sixteen = division_counts(time, source, 0.9 + 0.9 * clock(time, 16 * period, 0.6 * period), 0.0, 0.9)
    assert divides_by(sixteen, 16)
    fifteen = division_counts(time, source, 0.9 + 0.9 * clock(time, 15 * period, 0.6 * period), 0.0, 0.9)
    assert np.all(fifteen == 15)
    assert not divides_by(fifteen, 16)


def test_division_counts_stopped_output_fails():
    time = np.arange(0, 100e-9, 20e-12)
    with pytest.raises(MeasurementError):
        division_counts(time, clock(time, 1e-9), np.zeros_like(time), 0.0, 0.9)
    with pytest.raises(MeasurementError):
        divides_by([16], 16)


def test_mean_of_sine_and_ramp():
    time = np.linspace(0, 10e-9, 10001)
    assert mean(time, 1e-3 + 2e-3 * np.sin(2 * np.pi * 1e9 * time), 1e-9, 9e-9) == pytest.approx(1e-3, rel=1e-4)
    assert mean(time, time / 10e-9, 0.0, 5e-9) == pytest.approx(0.25, rel=1e-4)
    with pytest.raises(MeasurementError):
        mean(time, time, 5e-9, 20e-9)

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
    del partial[0.85, pump.OFFSETS[0]]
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
    with pytest.raises(MeasurementError):
        pump.fundamental(time[time < 1.5 * period], value[time < 1.5 * period], period)


def test_fundamental_is_blind_to_the_tank_harmonic():
    # 50 mV near 2.9 GHz, off any harmonic of the reference, over 250 uV at the reference
    period = 1 / 47e6
    time = np.linspace(0, 3 * period, 30001)
    value = 0.4 - 2e3 * time + 250e-6 * np.cos(2 * np.pi * time / period) + 0.05 * np.sin(2 * np.pi * 2.93e9 * time)
    assert pump.fundamental(time, value, period) == pytest.approx(250e-6, rel=0.03)
    assert pump.fundamental(time, value + 250e-6 * np.cos(2 * np.pi * time / period), period) == pytest.approx(500e-6, rel=0.03)


def test_phasor_keeps_the_phase_of_the_reference_tone():
    period = 1 / 47e6
    time = np.linspace(0, 3 * period, 30001)
    found = pump.phasor(time, 0.85 + 300e-6 * np.cos(2 * np.pi * time / period - 0.5), period)
    assert abs(found) == pytest.approx(300e-6, rel=0.01)
    assert np.angle(found) == pytest.approx(-0.5, abs=0.02)


def test_null_ripple_interpolates_to_zero_charge():
    # Charge falls 3 fC a picosecond and crosses zero 12 ps after the first run, three
    # tenths of the way to the second, and so does the ripple phasor
    delays, charges = (-20e-12, 20e-12), (36e-15, -84e-15)
    null, amplitude = pump.null_ripple(delays, charges, (300e-6 + 0j, -100e-6 + 400e-6j))
    assert null * 1e12 == pytest.approx(-8, rel=1e-9)
    assert amplitude == pytest.approx(abs(300e-6 + 0.3 * (-400e-6 + 400e-6j)))
    swapped, again = pump.null_ripple(delays[::-1], charges[::-1], (-100e-6 + 400e-6j, 300e-6 + 0j))
    assert (swapped, again) == pytest.approx((null, amplitude), rel=1e-9, abs=0)
    with pytest.raises(MeasurementError):
        pump.null_ripple(delays, (36e-15, 36e-15), (0j, 0j))


def test_window_integral_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = 2e-3 * np.sin(2 * np.pi * time / 10e-9) ** 2
    # 1 mA over 4 ns, less the part of sin^2's 5 ns period that the window leaves out, with ends
    # between samples: 1 mA x (4 ns - (10 ns / 4 pi) (sin(4 pi 0.7005) - sin(4 pi 0.3005))) = 3064.5 fC
    assert pump.window_integral(time, current, 3.005e-9, 7.005e-9) * 1e15 == pytest.approx(3064.5, rel=1e-3)
    assert pump.window_integral(time, 1e-3 * (time > 5e-9), 0, 10e-9) * 1e15 == pytest.approx(5000, rel=1e-2)
    with pytest.raises(MeasurementError):
        pump.window_integral(time, current, 8e-9, 12e-9)


def test_counted_cycle_is_one_reference_period_after_two_edges():
    class Corner:
        fref = 50e6
    begin, end = pump.counted_cycle(Corner())
    assert (begin * 1e9, end * 1e9) == pytest.approx((15, 35), rel=1e-9)


def test_feedback_delay_moves_only_the_feedback_start():
    class Corner:
        fref, vdd = 50e6, 1.8
    # A quarter of 20 ns is 5 ns, and 30 ps later is 5.03 ns
    words = pump.feedback_delay(Corner(), 30e-12).split("[")[2].strip(" ]").split()
    assert pump.feedback_delay(Corner(), 0).startswith("alter @vfeedback[pulse] = [ ")
    assert float(words[2]) * 1e9 == pytest.approx(5.03, rel=1e-6)
    assert float(pump.clock(Corner(), -30e-12).split()[2]) * 1e9 == pytest.approx(4.97, rel=1e-6)
    assert [float(word) * 1e9 for word in words[3:]] == pytest.approx([0.1, 0.1, 9.9, 20], rel=1e-6)
    assert float(words[1]) == pytest.approx(1.8, rel=1e-9)
    # The bench's clock is the one the alter replaces, and no parameter needs a reset
    lines, _ = pump.blocks(Corner(), hold_output=True)
    assert f"Vfeedback fb_source 0 PULSE({pump.clock(Corner(), 0)})" in lines
    assert not any("delay" in line for line in lines)


def test_ripple_run_is_a_count_of_reference_cycles():
    # Four cycles at 48 MHz end at 83.33 ns, at 45.8 MHz later, and five cycles a quarter later again
    assert pump.ripple_stop(48e6) * 1e9 == pytest.approx(83.333, rel=1e-4)
    assert pump.ripple_stop(45.8e6) > pump.ripple_stop(48e6)
    assert pump.ripple_stop(48e6, 5) / pump.ripple_stop(48e6) == pytest.approx(5 / 4, rel=1e-9)
    for cycles in (3, 3.5, 0, -4):
        with pytest.raises(ValueError):
            pump.ripple_stop(48e6, cycles)
    for fref in (float("nan"), 0.0, -48e6):
        with pytest.raises(ValueError):
            pump.ripple_stop(fref)


def test_current_at_interpolates_and_refuses_outside_the_sweep():
    volts = np.array([0.4, 0.85, 1.3])
    assert pump.current_at(volts, np.array([1.8e-3, 1.7e-3, 1.5e-3]), 1.075) == pytest.approx(1.6e-3)
    with pytest.raises(MeasurementError):
        pump.current_at(volts, np.array([1.8e-3, 1.7e-3, 1.5e-3]), 1.4)


def test_mismatch_picks_the_worst_point_with_its_sign():
    up = np.array([1.80e-3, 1.80e-3, 1.76e-3])
    down = np.array([1.79e-3, 1.80e-3, 1.80e-3])
    # 1.76 against 1.80 mA is 2.247 % low, worse than 0.557 % high at the other end
    assert pump.mismatch_pct(up, down) == pytest.approx(-2.247, abs=1e-3)
    assert pump.mismatch_pct(down, up) == pytest.approx(2.247, abs=1e-3)
    assert pump.mismatch_pct(up[::-1], down[::-1]) == pytest.approx(-2.247, abs=1e-3)


def test_mismatch_refuses_a_reversed_or_short_sweep():
    with pytest.raises(MeasurementError):
        pump.mismatch_pct(np.array([1.8e-3, -1.8e-3]), np.array([1.8e-3, 1.8e-3]))
    with pytest.raises(MeasurementError):
        pump.mismatch_pct(np.array([1.8e-3]), np.array([1.8e-3, 1.8e-3]))


NETLIST = """* two levels
.subckt inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends inv
.subckt pair in out vdd vss
X1 in mid vdd vss inv
X2 mid out vdd vss inv
XR out vss vss sky130_fd_pr__res_high_po w=1 l=2
.ends pair
"""


def test_transistors_are_flattened_with_deck_node_names():
    found = pump.transistors(NETLIST, "Xdut a b vdd_dut 0 pair")
    assert found == [("xdut.x1.xn", "xdut.mid", "a", "0"), ("xdut.x1.xp", "xdut.mid", "a", "vdd_dut"),
                     ("xdut.x2.xn", "b", "xdut.mid", "0"), ("xdut.x2.xp", "b", "xdut.mid", "vdd_dut")]
    with pytest.raises(MeasurementError):
        pump.transistors(NETLIST, "Xdut a b vdd 0 missing")
    with pytest.raises(MeasurementError):
        pump.transistors(NETLIST, "Xdut a b 0 pair")


def test_largest_device_voltage_finds_the_kicked_node():
    time = np.linspace(0, 1e-9, 101)
    devices = [("xa", "d1", "g1", "0"), ("xb", "d2", "g2", "s2")]
    table = {"time": time, "v(d1)": np.full(101, 1.8), "v(g1)": np.full(101, 0.0),
             "v(d2)": 1.8 + 0.2 * np.exp(-((time - 0.5e-9) / 30e-12) ** 2), "v(g2)": np.zeros(101), "v(s2)": np.full(101, 0.1)}
    peak, device, pair = pump.largest_device_voltage(devices, table)
    assert (round(peak, 3), device, pair) == (2.0, "xb", "gd")
    peak, device, pair = pump.largest_device_voltage(devices[::-1], table)
    assert (round(peak, 3), device, pair) == (2.0, "xb", "gd")
    del table["v(s2)"]
    with pytest.raises(MeasurementError):
        pump.largest_device_voltage(devices, table)


class SweepCorner:
    name, vdd, temp, fref = "ss_hot", 1.71, 125, 48e6


def test_current_sweep_leaves_no_floating_node():
    # Every node of the sweep must reach a source or the pump: fb and ref go with the detector
    lines = pump.sweep_lines(SweepCorner)
    nodes = {word for line in lines if line[0] in "VRCX" for word in line.split()[1:3]}
    assert "fb" not in nodes and "ref" not in nodes
    assert "Vout out 0 0.85" in lines
    assert {"up", "upb", "dn", "dnb"} <= nodes
    assert any(line.startswith("Cw_up up 0") for line in lines)


def test_within_rails_refuses_a_false_operating_point():
    time = np.linspace(0, 1e-9, 11)
    sound = {"time": time, "v(bias)": np.full(11, 0.67), "v(cascode)": np.linspace(0.0, 1.8, 11)}
    pump.within_rails(sound, ["bias", "cascode"], 1.8)
    for value in (-1.42, 3.43, -2e15, float("nan")):
        false = dict(sound, **{"v(bias)": np.full(11, value)})
        with pytest.raises(MeasurementError):
            pump.within_rails(false, ["bias", "cascode"], 1.8)
    # 0.3 V past either rail is still allowed, a little more is not
    pump.within_rails(dict(sound, **{"v(bias)": np.full(11, 2.09)}), ["bias"], 1.8)
    with pytest.raises(MeasurementError):
        pump.within_rails(dict(sound, **{"v(bias)": np.full(11, -0.31)}), ["bias"], 1.8)
    with pytest.raises(MeasurementError):
        pump.within_rails(sound, ["missing"], 1.8)


def test_net_charge_tries_the_next_solver_on_a_false_point(monkeypatch):
    class Corner:
        fref, vdd = 50e6, 1.8
    begin, end = pump.counted_cycle(Corner())
    time = np.linspace(0, end + 1e-9, 400)
    calls = []

    def transients(corner, name, lines, runs, stop, step, probes):
        calls.append([line for line in lines if line.startswith(".option")])
        bias = -1.42 if len(calls) == 1 else 0.67
        tables = []
        for alters in runs:
            table = {"time": time, "i(vout)": np.full(time.size, -1e-6)}
            table |= {probe: np.full(time.size, bias) for probe in probes if probe.startswith("v(")}
            tables.append(table)
        return tables

    monkeypatch.setattr(pump.loop, "transients", transients)
    charges = pump.net_charge(Corner())
    assert calls == [[], [".option gminsteps=0"]]
    # 1 uA out of the held source over the 20 ns cycle is 20 fC into the output
    assert charges[0.85, pump.OFFSETS[0]] * 1e15 == pytest.approx(20, rel=1e-6)

    calls.clear()
    monkeypatch.setattr(pump.loop, "transients", lambda *args: (_ for _ in ()).throw(pump.spice.SimulationError("Timestep too small")))
    with pytest.raises(MeasurementError):
        pump.net_charge(Corner())

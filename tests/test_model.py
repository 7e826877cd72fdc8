import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import calibration, step
from model.loop import Loop, closed_loop_3db, ladder, phase_margin, unity_gain_frequency


def second_order(natural=1e6, damping=1 / math.sqrt(2), icp=1e-3, kvco=100e6, n=32):
    """A charge-pump loop with R2 and C2 alone and no delay worth counting: G = wn^2 (1 + 2 zeta s / wn) / s^2."""
    omega = 2 * math.pi * natural
    c2 = icp * kvco / (n * omega ** 2)
    r2 = 2 * damping / (omega * c2)
    return Loop(icp, kvco, n, fref=1e13, c1=0, r2=r2, c2=c2, r3=0, c3=0)


def test_second_order_known_answers():
    # zeta = 0.707: crossover sqrt(1 + sqrt 2) wn, margin atan(sqrt 2 x 1.554), -3 dB sqrt(2 + sqrt 5) wn
    loop = second_order()
    assert unity_gain_frequency(loop) == pytest.approx(1e6 * math.sqrt(1 + math.sqrt(2)), rel=1e-4)
    assert phase_margin(loop) == pytest.approx(math.degrees(math.atan(math.sqrt(2) * math.sqrt(1 + math.sqrt(2)))), abs=0.05)
    assert closed_loop_3db(loop) == pytest.approx(1e6 * math.sqrt(2 + math.sqrt(5)), rel=1e-4)


def test_second_order_low_damping():
    # zeta = 0.3: wc^2 = wn^2 (2 zeta^2 + sqrt(4 zeta^4 + 1)), w3dB^2 = wn^2 (1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1))
    zeta = 0.3
    loop = second_order(2e6, zeta)
    crossover = 2e6 * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    assert unity_gain_frequency(loop) == pytest.approx(crossover, rel=1e-4)
    assert phase_margin(loop) == pytest.approx(math.degrees(math.atan(2 * zeta * crossover / 2e6)), abs=0.05)
    closed = 2e6 * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    assert closed_loop_3db(loop) == pytest.approx(closed, rel=1e-4)


def test_half_period_delay_costs_its_phase():
    # At 46.9 MHz the detector's delay alone costs 360 x fc / (2 fref) degrees at crossover
    fast = second_order()
    sampled = Loop(fast.icp, fast.kvco, fast.n, 46.9e6, 0, fast.r2, fast.c2, 0, 0)
    crossover = unity_gain_frequency(sampled)
    assert crossover == pytest.approx(unity_gain_frequency(fast), rel=1e-6)
    assert phase_margin(fast) - phase_margin(sampled) == pytest.approx(180 * crossover / 46.9e6, abs=0.05)


class SteppedGain:
    """An open loop of |G| = (200 kHz / f)^2 below 500 kHz and (2 MHz / f)^2 above, at -135 degrees throughout."""

    fref = 46.9e6

    def open_loop(self, f):
        f = np.asarray(f, dtype=float)
        return np.where(f < 500e3, (200e3 / f) ** 2, (2e6 / f) ** 2) * np.exp(-0.75j * np.pi)


def test_crossover_is_the_last_fall_through_one():
    # The gain falls through 1 at 200 kHz, steps back up to 16 at 500 kHz and falls through 1 again at 2 MHz
    loop = SteppedGain()
    assert unity_gain_frequency(loop) / 1e6 == pytest.approx(2.0, rel=1e-6)
    assert phase_margin(loop) == pytest.approx(45, abs=1e-6)


def test_margin_of_a_loop_whose_low_frequency_phase_wraps():
    # A slow varactor bias (3 us, 44 % of the gain) lags more than the zero leads at the lowest
    # offsets, so G sits just past -180 degrees there, where np.angle reads +180. The margin is
    # still 180 degrees plus G's phase at crossover, near 45.8 degrees
    loop = example_loop(kvco_fast=100e6, tau_control=3e-6)
    crossover = unity_gain_frequency(loop)
    assert np.degrees(np.angle(loop.open_loop(crossover * 1e-4))) > 179
    margin = phase_margin(loop)
    assert margin == pytest.approx(180 + np.degrees(np.angle(loop.open_loop(crossover))), abs=1e-9)
    assert 40 < margin < 50


def test_rational_form_is_the_open_loop():
    # The polynomials hold every element of the loop; below 3 MHz the order-4 Pade of its 11.7 ns
    # delay is exact to 1e-13
    loop = example_loop()
    numerator, denominator = loop.rational()
    for f in (1e4, 1e5, 1e6, 3e6):
        s = 2j * math.pi * f
        assert numerator(s) / denominator(s) == pytest.approx(loop.open_loop(f), rel=1e-9), f


def test_filter_impedance_limits():
    c1, r2, c2, r3, c3 = 0.2e-12, 1.75e3, 250e-12, 500.0, 0.5e-12
    low, high = np.array([10.0]), np.array([1e11])
    z_in, z_out = ladder(low, c1, r2, c2, r3, c3)
    assert abs(z_in[0]) == pytest.approx(1 / (2 * math.pi * 10 * (c1 + c2 + c3)), rel=1e-4)
    assert z_out[0] == pytest.approx(z_in[0], rel=1e-6)
    z_in, _ = ladder(high, c1, r2, c2, r3, c3)
    # Far above every pole C1 sits alone, parallel to R2 and R3
    assert abs(1 / z_in[0]) == pytest.approx(abs(2j * math.pi * 1e11 * c1 + 1 / r2 + 1 / r3), rel=1e-3)
    loop = Loop(1e-3, 1e8, 32, 46.9e6, c1, r2, c2, r3, c3, c_control=4e-12)
    assert loop.filter_impedance(low)[0] == pytest.approx(ladder(low, c1, r2, c2, r3, c3 + 4e-12)[1][0], rel=1e-9)


def test_control_gain_steps():
    loop = Loop(1e-3, 200e6, 32, 46.9e6, 0.2e-12, 1.75e3, 250e-12, 500, 0.5e-12, kvco_fast=160e6, tau_control=1e-6)
    assert abs(loop.control_gain(1.0)) == pytest.approx(200e6, rel=1e-4)
    assert abs(loop.control_gain(1e9)) == pytest.approx(160e6, rel=1e-4)


@pytest.mark.parametrize("change", [{"icp": -1e-3}, {"kvco": float("nan")}, {"r2": -1.0}, {"c2": 0.0}, {"divider_delay": -1e-9}])
def test_garbled_loop_fails(change):
    values = dict(icp=1e-3, kvco=1e8, n=32, fref=46.9e6, c1=0.2e-12, r2=1.75e3, c2=250e-12, r3=500.0, c3=0.5e-12)
    values.update(change)
    with pytest.raises(ValueError):
        Loop(**values)


def example_loop(**change):
    values = dict(icp=1.5e-3, kvco=180e6, n=32, fref=46.9e6, c1=0.3e-12, r2=1.4e3, c2=150e-12, r3=600.0, c3=0.5e-12,
                  c_control=5e-12, kvco_fast=150e6, tau_control=0.3e-6, divider_delay=1e-9)
    values.update(change)
    return Loop(**values)


def test_cycle_model_follows_linear_model_for_a_small_step():
    # The reference's phase moves somewhere in the period before its first late edge, so the
    # linear response is taken half a period earlier than that edge
    loop = example_loop()
    response = step.phase_step(loop, cycles=160, step_degrees=1.0)
    period = 1 / loop.fref
    linear = loop.step_error(response.times - response.times[0] + period / 2, response.step)
    assert response.errors[0] == pytest.approx(-response.step, rel=1e-6, abs=0)
    assert np.max(np.abs(response.errors - linear)) < 0.1 * response.step
    assert response.settling_time == pytest.approx(step.settling_time(response.times, linear, response.step), rel=0.1, abs=0)
    assert response.overshoot == pytest.approx(step.overshoot(linear, response.step), rel=0.2)


def test_cycle_model_gain_sets_the_pace():
    # Twice the pump current, twice the bandwidth: the error falls faster
    slow = step.phase_step(example_loop(icp=0.75e-3), cycles=200, step_degrees=1.0)
    fast = step.phase_step(example_loop(icp=1.5e-3), cycles=200, step_degrees=1.0)
    assert fast.errors[3] > slow.errors[3]
    assert fast.errors[0] == slow.errors[0] < 0


def test_settling_and_overshoot_of_known_errors():
    times = np.arange(8) * 10e-9
    errors = np.array([-100, -40, 20, 8, -6, 4, 1, 0]) * 1e-12
    assert step.settling_time(times, errors, 100e-12) * 1e9 == pytest.approx(50, rel=1e-9)
    assert step.overshoot(errors, 100e-12) == pytest.approx(0.2)
    # A late first error turns the overshoot's side round
    assert step.overshoot(-errors, 100e-12) == pytest.approx(0.2)
    assert step.overshoot(errors * np.array([1, 1, 0.5, 1, 1, 1, 1, 1]), 100e-12) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        step.settling_time(times, np.append(errors[:-1], 30e-12), 100e-12)
    # The settled band is 5 % of the step: a last excursion of 6 ps counts, one of 4 ps does not
    assert step.settling_time(times, errors * np.array([1, 1, 1, 1, 1, 1.5, 1, 1]), 100e-12) * 1e9 == pytest.approx(60, rel=1e-9)
    with pytest.raises(ValueError):
        step.settling_time(times, np.append(errors[:-1], np.nan), 100e-12)


def test_overshoot_of_an_error_that_starts_at_zero():
    # A late reference (positive step) drives the error negative, so the overshoot is the largest
    # positive error, 20 ps of 100; an early one the reverse
    errors = np.array([0, -40, 20, 8, -6, 4, 1, 0]) * 1e-12
    assert step.overshoot(errors, 100e-12) == pytest.approx(0.2, rel=1e-9)
    assert step.overshoot(-errors, -100e-12) == pytest.approx(0.2, rel=1e-9)
    with pytest.raises(ValueError):
        step.overshoot(errors, 0.0)


def test_oscillator_curve_checks():
    curve = step.Oscillator([0.3, 0.9, 1.5], [1.40e9, 1.50e9, 1.56e9])
    assert curve.volts_at(1.5e9) == pytest.approx(0.9, abs=1e-9)
    assert curve.gain(0.9) > 0
    with pytest.raises(ValueError):
        curve.volts_at(1.6e9)
    with pytest.raises(ValueError):
        step.Oscillator([0.3, 0.9, 1.5], [1.40e9, 1.38e9, 1.56e9])
    with pytest.raises(ValueError):
        step.Oscillator([0.3, 0.9], [1.40e9, float("nan")])


def test_pump_charge_table():
    pump = step.Pump(1.8e-3, [-50e-12, 50e-12, 150e-12], [-2.0e-13, 0.5e-13, 2.0e-13])
    assert pump.charge(0.0) * 1e15 == pytest.approx(-75, rel=1e-9)
    assert pump.zero() == pytest.approx(30e-12, abs=1e-16)
    # Beyond the table the slope is the pump's current
    assert (pump.charge(1e-9) - pump.charge(150e-12)) * 1e15 == pytest.approx(1530, rel=1e-9)
    assert pump.correction(-1e-9) * 1e15 == pytest.approx(-110, rel=1e-9)
    assert step.Pump(1.8e-3).correction(1e-9) == 0
    with pytest.raises(ValueError):
        step.Pump(1.8e-3, [-50e-12, 50e-12], [2e-13, -2e-13])
    with pytest.raises(ValueError):
        step.Pump(-1.8e-3)


def test_step_settles_on_the_pumps_offset():
    # A pump with zero net charge 30 ps late holds every feedback edge 30 ps late, before and after the step
    loop = example_loop()
    pump = step.Pump(loop.icp, [-50e-12, 50e-12, 150e-12], [loop.icp * -80e-12, loop.icp * 20e-12, loop.icp * 120e-12])
    response = step.phase_step(loop, cycles=220, step_degrees=30.0, pump=pump)
    assert response.settled_error == pytest.approx(30e-12, abs=0.5e-12)
    before = step.edge_errors(response.references[:5], response.feedback)
    assert before == pytest.approx(30e-12, abs=0.5e-12)
    plain = step.phase_step(loop, cycles=220, step_degrees=30.0)
    assert response.settling_time == pytest.approx(plain.settling_time, rel=0.05, abs=0)


def test_pump_output_stops_at_its_rails():
    # A 10 ns up pulse at 1.5 mA would lift the filter's input towards 1.2 V plus R2 x Icp = 3.3 V
    loop = example_loop()
    plant = step.Plant(loop, step.Oscillator.line(32 * loop.fref, loop.kvco, 1.2))
    # First feedback edge at 10.5 ns, the reference at 0.5 ns
    phase = -(10.5e-9 - loop.divider_delay) * 32 * loop.fref
    free = step.Run(plant, [1.2] * 4, phase).advance([0.5e-9], 6e-9)
    held = step.Run(plant, [1.2] * 4, phase, rails=(0.0, 1.8)).advance([0.5e-9], 6e-9)
    assert free.up and not free.down
    assert free.z[0] > 2.2
    assert held.z[0] == pytest.approx(1.8, abs=1e-9)
    assert held.z[1] < free.z[1]


@pytest.mark.parametrize("feedback, reference, kick", [(2.1e-9, 2.0e-9, -0.1), (2.0e-9, 2.1e-9, 0.05)])
def test_pump_table_kicks_c1_by_its_correction(feedback, reference, kick):
    # The table gives 120 fC at a feedback edge 100 ps late, where 1.5 mA x 100 ps is 150 fC, so
    # -30 fC lands on C1's 0.3 pF as the pulse ends, -0.1 V. At 100 ps early it gives -135 fC
    # against -150 fC, +0.05 V. The state is read 10 fs later, when 8e-5 of the kick has leaked.
    loop = example_loop()
    plant = step.Plant(loop, step.Oscillator.line(32 * loop.fref, loop.kvco, 0.85))
    table = step.Pump(loop.icp, [-50e-12, 50e-12, 150e-12], [-60e-15, 40e-15, 200e-15])
    phase = -(feedback - loop.divider_delay) * 32 * loop.fref
    stop = max(feedback, reference) + 10e-15
    plain = step.Run(plant, [0.85] * 4, phase).advance([reference], stop)
    measured = step.Run(plant, [0.85] * 4, phase, pump=table).advance([reference], stop)
    assert plain.feedback == pytest.approx([feedback], rel=1e-9, abs=0)
    assert not (plain.up or plain.down or measured.up or measured.down)
    assert measured.z[0] - plain.z[0] == pytest.approx(kick, rel=1e-3)


def test_rational_form_holds_the_wells_pole():
    loop = example_loop(r_control=800.0)
    numerator, denominator = loop.rational()
    for f in (1e4, 1e5, 1e6, 3e6):
        s = 2j * math.pi * f
        assert numerator(s) / denominator(s) == pytest.approx(loop.open_loop(f), rel=1e-7), f


def test_wells_behind_a_resistor():
    c1, r2, c2, r3, c3 = 0.2e-12, 1.75e3, 250e-12, 500.0, 0.5e-12
    # No resistor: the wells sit on vctrl beside C3
    low = np.array([1e3, 2e6])
    assert ladder(low, c1, r2, c2, r3, c3, 0.0, 5e-12)[1] == pytest.approx(ladder(low, c1, r2, c2, r3, c3 + 5e-12)[1], rel=1e-12)
    # A huge resistor hides the wells at 2 MHz
    hidden = ladder(low, c1, r2, c2, r3, c3, 1e12, 5e-12)[1]
    assert hidden[1] == pytest.approx(ladder(low, c1, r2, c2, r3, c3)[1][1], rel=1e-3)
    # The oscillator sees the wells 3 dB down and 45 degrees late at their own pole
    loop = Loop(1e-3, 200e6, 32, 46.9e6, c1, r2, c2, r3, c3, c_control=5e-12, r_control=500.0)
    assert loop.well_time * 1e9 == pytest.approx(2.5, rel=1e-12)
    pole = 1 / (2 * math.pi * loop.well_time)
    gain = loop.control_gain(pole)
    assert abs(gain) / 200e6 == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert np.degrees(np.angle(gain)) == pytest.approx(-45, abs=1e-9)


def test_wells_pole_costs_margin():
    plain = example_loop()
    behind = example_loop(r_control=1e3)
    assert phase_margin(behind) < phase_margin(plain) - 1.0
    # Far from the crossover the pole is all but free
    assert phase_margin(example_loop(r_control=1.0)) == pytest.approx(phase_margin(plain), abs=0.01)


@pytest.mark.parametrize("r_control", [-1.0, float("nan")])
def test_garbled_wells_resistor_fails(r_control):
    with pytest.raises(ValueError):
        example_loop(r_control=r_control)


def test_cycle_model_with_the_wells_behind_a_resistor():
    # A tiny resistor leaves the run as it was, and one of 1 kohm follows the linear model
    plain = step.phase_step(example_loop(), cycles=160, step_degrees=1.0)
    tiny = step.phase_step(example_loop(r_control=1e-3), cycles=160, step_degrees=1.0)
    assert np.max(np.abs(tiny.errors - plain.errors)) < 1e-3 * plain.step
    loop = example_loop(r_control=1e3)
    response = step.phase_step(loop, cycles=160, step_degrees=1.0)
    linear = loop.step_error(response.times - response.times[0] + 0.5 / loop.fref, response.step)
    assert np.max(np.abs(response.errors - linear)) < 0.1 * response.step
    # The wells' lag shows as a slower first correction than without it
    assert np.max(np.abs(response.errors - plain.errors)) > 1e-3 * plain.step


def test_plant_refuses_a_state_of_the_wrong_size():
    plant = step.Plant(example_loop(r_control=500.0), step.Oscillator.line(32 * 46.9e6, 180e6, 0.85))
    with pytest.raises(ValueError):
        plant.initial([0.85] * 5, 0.0)
    state = plant.initial([0.8, 0.81, 0.82, 0.83], 3.0)
    assert list(state) == [0.8, 0.81, 0.82, 0.83, 3.0, 1.0, 0.82]

import numpy as np
import pytest

from sahclk import isf, noise_runs, spice

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


@pytest.fixture
def corner(tmp_path):
    corner = spice.Corner("tt")
    corner.folder = tmp_path
    return corner


def test_kit_resistor_gives_4kt_over_r(corner):
    f, power, resistance = noise_runs.resistor_noise(corner)
    assert 4e3 < resistance < 8e3
    assert power == pytest.approx(np.full(f.size, 4 * BOLTZMANN * KELVIN / resistance), rel=1e-3, abs=0)


def test_edge_jitter_of_a_ramp_on_a_capacitor(corner):
    # 100 uA for 1 ns ramps 100 fF by 1 V at 1 V/ns, and over that 1 ns edge a 10 Mohm leak adds
    # 4kT/R x 1 ns / 2 of charge variance: (dq/C)/slew is 9.1 fs rms
    lines = ["Iramp 0 a PWL(0 0 1n 0 1.001n 100u 2n 100u 2.001n 0)", "Rleak a 0 10meg", "Cload a 0 100f"]
    table = noise_runs.transient(corner, "ramp", lines, "3n", "2p")
    result = noise_runs.edge_jitter(corner, "ramp_edge", table, lines[1:], ["a"], 1.2e-9)
    crossing = result["crossings"][0]
    assert crossing["time"] == pytest.approx(1.5e-9, abs=5e-12)
    assert crossing["capacitance"]["a"] * 1e15 == pytest.approx(100, rel=1e-3)
    expected = 4 * BOLTZMANN * KELVIN / 10e6 * 1e-9 / 2 / (100e-15) ** 2 / 1e9 ** 2
    assert result["variance"] == pytest.approx(expected, rel=0.02, abs=0)
    assert np.sqrt(expected) * 1e15 == pytest.approx(9.1, rel=0.01)
    assert result["flicker"] == pytest.approx(0, abs=1e-40)


def test_isf_of_a_noiseless_sine_oscillator(corner):
    # A tank of 4 nH across two 2 pF capacitors rings at 2.516 GHz, held near a 0.5 V sine by a
    # weak van der Pol conductance (-1 mS + 5.33 mA/V^3). A charge q into tankp moves the
    # difference by q/C, so the phase moves by q cos(theta) / (C A), and into tankn the opposite
    lines = ["L1 tankp tankn 4n", "C1 tankp 0 2p", "C2 tankn 0 2p", "R1 tankp 0 1g", "R2 tankn 0 1g",
             "Bsustain tankp tankn I = -1m * V(tankp, tankn) + 5.333m * V(tankp, tankn) ** 3",
             "Istart 0 tankp PULSE(0 20m 0.1n 10p 10p 40p 1)"]
    frequency = 1 / (2 * np.pi * np.sqrt(4e-9 * 1e-12))
    result = isf.isf_runs(corner, "tank", lines, ("tankp", "tankn"), {"tankp": 16, "tankn": 16}, 1 / frequency,
                            start=8e-9)
    assert 1 / result["period"] == pytest.approx(frequency, rel=2e-3)
    assert result["peak"] == pytest.approx(0.5, rel=0.03)
    scale = 1 / (2e-12 * 0.5)
    expected = np.cos(result["grid"]) * scale
    assert np.max(np.abs(result["sensitivity"]["tankp"] - expected)) < 0.08 * scale
    assert np.max(np.abs(result["sensitivity"]["tankn"] + expected)) < 0.08 * scale


def test_coil_noise_of_a_known_series_loss(corner):
    # 2 nH with 2 ohm a side: the held tank node sees 4kT R / (R^2 + (w L)^2)
    corner.netlist = ".subckt coil p n ctr\nL1 p p1 2n\nR1 p1 ctr 2\nL2 n n1 2n\nR2 n1 ctr 2\n.ends coil\n"
    found = noise_runs.coil_noise(corner, 1.5e9)
    reactance = 2 * np.pi * 1.5e9 * 2e-9
    expected = 4 * BOLTZMANN * KELVIN * 2 / (2 ** 2 + reactance ** 2)
    assert found["tankp"] == pytest.approx(expected, rel=1e-3, abs=0)
    assert found["tankn"] == pytest.approx(expected, rel=1e-3, abs=0)


def test_isf_with_a_smaller_charge_on_one_node(corner):
    # The same tank, with tankn kicked by a quarter of the charge: its sensitivity in rad/C must
    # not change, so a sensitivity divided by the wrong charge reads four times off
    lines = ["L1 tankp tankn 4n", "C1 tankp 0 2p", "C2 tankn 0 2p", "R1 tankp 0 1g", "R2 tankn 0 1g",
             "Bsustain tankp tankn I = -1m * V(tankp, tankn) + 5.333m * V(tankp, tankn) ** 3",
             "Istart 0 tankp PULSE(0 20m 0.1n 10p 10p 40p 1)"]
    frequency = 1 / (2 * np.pi * np.sqrt(4e-9 * 1e-12))
    result = isf.isf_runs(corner, "tank_quarter", lines, ("tankp", "tankn"), {"tankp": 16, "tankn": 16},
                            1 / frequency, start=8e-9, charges={"tankn": 10e-15})
    scale = 1 / (2e-12 * 0.5)
    expected = np.cos(result["grid"]) * scale
    assert np.max(np.abs(result["sensitivity"]["tankp"] - expected)) < 0.08 * scale
    assert np.max(np.abs(result["sensitivity"]["tankn"] + expected)) < 0.1 * scale

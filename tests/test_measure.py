import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import shutil

import numpy as np
import pytest

from model.loop import ladder
from sahclk import measure
from sahclk.waveform import MeasurementError

KNOWN = {"c1": 0.2e-12, "r2": 1.75e3, "c2": 250e-12, "r3": 500.0, "c3": 0.5e-12}


def test_filter_fit_recovers_a_known_network():
    f = np.geomspace(1e3, 3e9, 130)
    z_in, z_out = ladder(f, *KNOWN.values())
    found = measure.fit_filter(f, z_in, z_out)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=1e-3, abs=0), name


def test_filter_fit_tells_the_elements_apart():
    # R2 and R3 swapped is a different network, and the fit must follow it
    swapped = dict(KNOWN, r2=KNOWN["r3"], r3=KNOWN["r2"])
    f = np.geomspace(1e3, 3e9, 130)
    found = measure.fit_filter(f, *ladder(f, *swapped.values()))
    assert found["r2"] == pytest.approx(500.0, rel=1e-3)
    assert found["r3"] == pytest.approx(1.75e3, rel=1e-3)


def test_filter_fit_refuses_garbled_input():
    f = np.geomspace(1e3, 3e9, 130)
    z_in, z_out = ladder(f, *KNOWN.values())
    z_in[5] = np.nan
    with pytest.raises(ValueError):
        measure.fit_filter(f, z_in, z_out)
    with pytest.raises(ValueError):
        measure.fit_filter(f[:5], z_in[:5], z_out[:5])
    # A network that is no third-order ladder (output a plain resistor) does not fit
    with pytest.raises(MeasurementError):
        measure.fit_filter(f, ladder(f, *KNOWN.values())[0], np.full(f.size, 1e3 + 0j))


class Corner:
    """Ideal resistors and capacitors stand in for the kit's, so the filter's values are known."""

    def __init__(self, folder):
        self.name, self.vdd, self.temp, self.fref, self.folder = "tt", 1.8, 27, 46.9e6, folder

    def deck(self, title, body):
        cell = "\n".join([".subckt loopfilter in vctrl vss", "C1 in vss 0.2p", "R2 in zero 1750", "C2 zero vss 250p",
                          "R3 in vctrl 500", "C3 vctrl vss 0.5p", ".ends loopfilter"])
        return f"{title}\n{cell}\n{body}\n.end\n"


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_filter_fit_through_ngspice(tmp_path):
    found = measure.fit_filter(*measure.filter_ac(Corner(tmp_path)))
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=1e-3, abs=0), name


def test_ac_table_reads_complex_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" frequency v(in) v(in) v(out) v(out)\n 1e3 1 -2 3 -4\n 2e3 5 6 7 8\n")
    table = measure.ac_table(path)
    assert table["v(in)"][0] == 1 - 2j and table["v(out)"][1] == 7 + 8j
    path.write_text(" frequency v(in) v(out)\n 1e3 1 -2\n 2e3 5 6\n")
    with pytest.raises(MeasurementError):
        measure.ac_table(path)
    with pytest.raises(MeasurementError):
        measure.ac_table(tmp_path / "missing.txt")


def test_charge_slope_of_a_known_pump():
    # 1.8 mA with zero charge at +25 ps, and a bend that a parabola holds exactly
    offsets = (-50e-12, 50e-12, 150e-12)
    charge = lambda offset: 1.8e-3 * (offset - 25e-12) + 2e6 * (offset - 25e-12) ** 2
    offset, slope = measure.charge_slope(offsets, [charge(value) for value in offsets])
    assert offset * 1e12 == pytest.approx(25, abs=0.01)
    assert slope * 1e3 == pytest.approx(1.8, rel=1e-6)
    with pytest.raises(MeasurementError):
        measure.charge_slope(offsets, [-charge(value) for value in offsets])
    with pytest.raises(MeasurementError):
        measure.charge_slope(offsets[:2], [1e-13, 2e-13])
    with pytest.raises(MeasurementError):
        measure.charge_slope(offsets, [1e-13, float("nan"), 3e-13])
    with pytest.raises(MeasurementError):
        measure.charge_slope((50e-12, 50e-12, 150e-12), [1e-13, 1e-13, 3e-13])


@pytest.mark.parametrize("slope_ma", [0.9, 1.42, 2.3])
@pytest.mark.parametrize("zero_ps", [13.0, -40.0, 0.0, 130.0, -130.0, 240.0])
@pytest.mark.parametrize("bend", [0.0, 5e3])
def test_charge_slope_of_a_nearly_straight_pump(zero_ps, slope_ma, bend):
    # Straight and nearly straight tables, which put such zeros up to 100 ps off in seconds and coulombs
    offsets = (-50e-12, 50e-12, 150e-12)
    zero = zero_ps * 1e-12
    charge = lambda offset: slope_ma * 1e-3 * (offset - zero) + bend * (offset - zero) ** 2
    offset, slope = measure.charge_slope(offsets, [charge(value) for value in offsets])
    assert offset * 1e12 == pytest.approx(zero_ps, abs=0.1)
    assert slope * 1e3 == pytest.approx(slope_ma, rel=1e-6)


@pytest.mark.parametrize("charges", [[1.2e-13, 2.2e-13, 3.2e-13], [-3.2e-13, -2.2e-13, -1.2e-13]])
def test_charge_slope_refuses_a_zero_beyond_the_margin(charges):
    # Straight tables whose zeros lie 20 ps below and 20 ps above the 100 ps margin around the table
    with pytest.raises(MeasurementError):
        measure.charge_slope((-50e-12, 50e-12, 150e-12), charges)


def test_charge_slope_takes_the_root_near_the_table():
    # Roots at +20 ps and -140 ps, both inside the margin; the one nearer the table's middle is the pump's
    offsets = (-50e-12, 50e-12, 150e-12)
    charge = lambda offset: 1e7 * (offset - 20e-12) * (offset + 140e-12)
    offset, slope = measure.charge_slope(offsets, [charge(value) for value in offsets])
    assert offset * 1e12 == pytest.approx(20, abs=0.01)
    assert slope * 1e3 == pytest.approx(1e7 * 160e-12 * 1e3, rel=1e-6)


def test_step_share_of_a_known_gate():
    f = np.geomspace(1e3, 1e8, 101)
    transfer = 0.82 + 0.18 / (1 + 2j * np.pi * f * 1.1e-6)
    share, tau = measure.step_share(f, transfer)
    assert share == pytest.approx(0.82, abs=1e-4)
    assert tau * 1e6 == pytest.approx(1.1, rel=1e-3)
    with pytest.raises(MeasurementError):
        measure.step_share(f, 0.82 + 0.18 / (1 + 2j * np.pi * f * 1.1e-6) ** 3)


def test_input_capacitance_of_a_known_admittance():
    # 4.2 pF in parallel with 100 kohm: Y = 10 uS + j 2 pi f 4.2 pF, whose conductance does not count
    f = np.array([1e6, 2e6, 4e6, 8e6])
    admittance = 1e-5 + 2j * np.pi * f * 4.2e-12
    assert measure.input_capacitance(f, admittance) * 1e12 == pytest.approx(np.full(4, 4.2), rel=1e-9)
    # An inductive part reads as a negative capacitance
    assert measure.input_capacitance([1e6], [1 / (2j * np.pi * 1e6 * 1e-3)])[0] * 1e12 == pytest.approx(-25.33, rel=1e-3)


def test_input_capacitance_refuses_garbled_input():
    f = np.array([1e6, 2e6])
    admittance = 2j * np.pi * f * 4.2e-12
    for bad_f, bad_admittance in ((f[:1], admittance), (np.array([0.0, 2e6]), admittance),
                                  (f, np.array([np.nan, 1j])), (-f, admittance)):
        with pytest.raises(MeasurementError):
            measure.input_capacitance(bad_f, bad_admittance)


# Supply currents of every block on vdd, in A
CURRENTS = {"vco": 4.0e-3, "outbuf": 2.5e-3, "ilfd": 1.2e-3, "tspc16": 0.3e-3, "pump": 0.35e-3, "pfd": 0.05e-3,
            "bias": 0.4e-3}


def test_power_sums_every_block():
    # 4.0 + 2.5 + 1.2 + 0.3 + 0.35 + 0.05 + 0.4 = 8.8 mA from 1.8 V: 15.84 mW
    assert measure.supply_power(1.8, CURRENTS) * 1e3 == pytest.approx(15.84, rel=1e-9)
    assert sorted(measure.POWER_BLOCKS) == sorted(CURRENTS)
    # Only the blocks named are summed: 0.45 mA from 1.71 V
    assert measure.supply_power(1.71, CURRENTS, blocks=("pfd", "bias")) * 1e3 == pytest.approx(0.7695, rel=1e-9)


def test_power_refuses_a_missing_or_garbled_current():
    for block in CURRENTS:
        with pytest.raises(MeasurementError, match=block):
            measure.supply_power(1.8, {name: value for name, value in CURRENTS.items() if name != block})
    for bad in (-0.05e-3, float("nan"), float("inf")):
        with pytest.raises(MeasurementError):
            measure.supply_power(1.8, dict(CURRENTS, pfd=bad))


def test_supplies_are_split_by_block():
    lines = ["Vdd vdd 0 1.8", "Xvco tankp tankn vctrl b0 b1 b2 vco_en bias_en iref_vco vdd 0 vco", "Xcoil tankp tankn vdd coil",
             "Xbias bias_en a b c d vdd 0 bias", "Cw_vdd vdd 0 1f"]
    changed = measure.supplied(lines, ["vco", "bias"])
    assert "Xcoil tankp tankn vdd_vco coil" in changed
    assert "Xbias bias_en a b c d vdd_bias 0 bias" in changed
    assert "Cw_vdd vdd 0 1f" in changed
    assert sorted(line for line in changed if line.startswith("Vsupply")) == ["Vsupply_bias vdd vdd_bias 0", "Vsupply_vco vdd vdd_vco 0"]


def test_supply_currents_need_their_probe():
    table = {"time": np.linspace(0, 1e-9, 11), "i(vsupply_vco)": np.full(11, 6e-3)}
    assert measure.supply_currents(table, 0.0, ["vco"])["vco"] * 1e3 == pytest.approx(6, rel=1e-9)
    with pytest.raises(MeasurementError):
        measure.supply_currents(table, 0.0, ["vco", "bias"])


class BandSearchCorner:
    name, vdd, temp, fref = "tt", 1.8, 27, 46.9e6


def test_band_search_start_holds_the_line_with_the_pump():
    lines = measure.enable_lines(BandSearchCorner, 5, 12e-15)
    text = "\n".join(lines)
    assert "Xpump up upb dn dnb iref_cp hold vmid pump_out vdd 0 chargepump" in text
    assert "Xvco tankp tankn vctrl b0 b1 b2 vco_en bias_en iref_vco vdd 0 vco" in text
    assert "Vhold hold 0 1.8" in lines
    assert "Vbias_en bias_en 0 1.8" in lines
    assert "Vpfd_en pfd_en 0 0.0" in lines
    assert "Vvco_en vco_en 0 PWL(0 0 1.0000e-09 0 1.1000e-09 1.8)" in lines
    assert ["Vb0 b0 0 1.8", "Vb1 b1 0 0.0", "Vb2 b2 0 1.8"] == [line for line in lines if line.startswith(("Vb0", "Vb1", "Vb2"))]
    assert not any(line.startswith(("Vcontrol", "Rpump_reference")) for line in lines)
    kick, hold = [line for line in lines if line.startswith(".ic")]
    assert "v(tankp)=1.81" in kick and "pump_out" not in kick
    # The filter starts where the divider search's hold leaves it, 0.471 of vdd
    assert hold == ".ic v(pump_out)=0.8478 v(vctrl)=0.8478 v(xfilter.zero)=0.8478"
    assert lines[-1] == (".nodeset v(xvco.varp1)=0.65 v(xvco.varp2)=1.1 v(xvco.varp3)=1.55 "
                         "v(xvco.varn1)=0.65 v(xvco.varn2)=1.1 v(xvco.varn3)=1.55")


def test_band_search_start_guesses_follow_the_supply():
    class Low(BandSearchCorner):
        vdd = 1.71
    lines = measure.enable_lines(Low, 5, 12e-15)
    assert ".ic v(pump_out)=0.8054 v(vctrl)=0.8054 v(xfilter.zero)=0.8054" in lines
    assert lines[-1].startswith(".nodeset v(xvco.varp1)=0.6175 v(xvco.varp2)=1.045 v(xvco.varp3)=1.472 ")


def held_table(vctrl, vmid):
    # 0.1 V of ripple on the line, whose mean is vctrl, and the line kicked away before the window
    time = np.linspace(0, 100e-9, 1001)
    line = vctrl + 0.1 * np.sin(2 * np.pi * 3e9 * time)
    line[time < 50e-9] += 0.05
    return {"time": time, "v(vctrl)": line, "v(vmid)": np.full(time.size, vmid)}


def test_held_control_is_the_pump_vmid():
    assert measure.held_control(held_table(0.848, 0.846), 60e-9, 100e-9) == pytest.approx(0.848, abs=1e-3)
    assert measure.held_control(held_table(0.844, 0.846), 60e-9, 100e-9) == pytest.approx(0.844, abs=1e-3)
    # The hold may leave the line 10 mV from vmid and no more, either way
    for vctrl, vmid in ((0.854, 0.846), (0.838, 0.846)):
        assert measure.held_control(held_table(vctrl, vmid), 60e-9, 100e-9) == pytest.approx(vctrl, abs=1e-3)
    for vctrl, vmid in ((0.87, 0.846), (0.82, 0.846), (0.846, 0.87), (0.858, 0.846), (0.834, 0.846), (0.846, 0.834)):
        with pytest.raises(MeasurementError):
            measure.held_control(held_table(vctrl, vmid), 60e-9, 100e-9)
    # The kick before the window is 50 mV, so a window over it fails
    with pytest.raises(MeasurementError):
        measure.held_control(held_table(0.846, 0.846), 0.0, 45e-9)


def test_held_control_needs_its_probes_before_the_enable():
    table = held_table(0.846, 0.846)
    with pytest.raises(MeasurementError):
        measure.held_control({"time": table["time"], "v(vctrl)": table["v(vctrl)"]})
    with pytest.raises(MeasurementError):
        measure.held_control(table, 200e-9, 300e-9)


def wells_input(f, c_pin, c_wells, resistance):
    omega = 2 * np.pi * np.asarray(f)
    wells = 1 / (1 + 1j * omega * resistance * c_wells)
    return 1j * omega * (c_pin + c_wells * wells), wells


def test_well_split_of_a_known_input():
    # 1 pF on the pin, 5 pF of wells behind 500 ohm
    f = np.geomspace(1e3, 1e8, 101)
    admittance, wells = wells_input(f, 1e-12, 5e-12, 500.0)
    c_pin, c_wells, resistance = measure.well_split(f, admittance, wells)
    assert c_pin * 1e12 == pytest.approx(1.0, rel=1e-6)
    assert c_wells * 1e12 == pytest.approx(5.0, rel=1e-6)
    assert resistance == pytest.approx(500.0, rel=1e-6)
    # The other way round: more on the pin than on the wells
    c_pin, c_wells, resistance = measure.well_split(f, *wells_input(f, 5e-12, 1e-12, 2e3))
    assert (c_pin * 1e12, c_wells * 1e12, resistance / 1e3) == pytest.approx((5.0, 1.0, 2.0), rel=1e-6)


def test_well_split_without_a_resistor():
    f = np.geomspace(1e3, 1e8, 101)
    admittance = 2j * np.pi * f * 4.2e-12
    c_pin, c_wells, resistance = measure.well_split(f, admittance, np.ones_like(f, dtype=complex))
    assert (c_pin, resistance) == (0.0, 0.0)
    assert c_wells * 1e12 == pytest.approx(4.2, rel=1e-9)


def test_well_split_refuses_garbled_input():
    f = np.geomspace(1e3, 1e8, 101)
    admittance, wells = wells_input(f, 1e-12, 5e-12, 500.0)
    # Two poles on the wells are not one resistor
    double = wells ** 2
    for bad in ((f[:-1], admittance, wells), (f, admittance * np.nan, wells), (f, admittance, double),
                (f, admittance, np.zeros_like(wells)), (np.geomspace(1e3, 1e5, 11), admittance[:11], wells[:11])):
        with pytest.raises(MeasurementError):
            measure.well_split(*bad)


def test_step_gain_refuses_a_wells_time_it_cannot_hold():
    for bad in (-1e-9, float("nan"), 1e-6):
        with pytest.raises(MeasurementError):
            measure.step_gain(None, 0, 0.85, 60e-15, bad)


def test_supply_currents_average_over_their_window_only():
    # Start-up draws 20 mA before the window opens at 1 ns; inside it the oscillator ramps
    # from 4 to 8 mA and the bias holds 2 mA
    time = np.linspace(0, 3e-9, 301)
    start = time[100]
    late = time >= start
    table = {"time": time, "i(vsupply_vco)": np.where(late, 4e-3 + 4e-3 * (time - start) / (time[-1] - start), 20e-3),
             "i(vsupply_bias)": np.where(late, 2e-3, 20e-3)}
    found = measure.supply_currents(table, start, ["vco", "bias"])
    assert found["vco"] * 1e3 == pytest.approx(6, rel=1e-9)
    assert found["bias"] * 1e3 == pytest.approx(2, rel=1e-9)


def test_detector_and_pump_currents_are_drawn_from_their_supplies(monkeypatch):
    # Each run carries a steady current into the held output, so its charge over the counted
    # cycle is that current times the period. The supplies' sources deliver their current, which
    # ngspice reads as negative; away from the counted cycle they draw 5 mA, which must not count.
    corner = BandSearchCorner
    period = 1 / corner.fref
    begin = period / 4 + 0.5 * period
    end = begin + period
    into_filter = (-2e-6, 1e-6, 4e-6)
    detector = (-0.2e-3, -0.3e-3, -0.4e-3)
    seen = {}

    def transients(corner, name, lines, runs, stop, step, probes):
        seen.update(runs=runs, probes=probes)
        time = np.arange(0, float(stop), 20e-12)
        counted = (time > begin - 1e-9) & (time < end + 0.5e-9)
        return [{"time": time, "i(vout)": np.full(time.size, current),
                 "i(vdd_pfd)": np.where(counted, pfd, -5e-3), "i(vdd_pump)": np.where(counted, -1e-3, -5e-3)}
                for current, pfd in zip(into_filter, detector)]

    monkeypatch.setattr(measure.loop, "transients", transients)
    charges, currents = measure.pump_charges(corner, 0.9)
    assert measure.pump.counted_cycle(corner) == pytest.approx((begin, end), rel=1e-12)
    assert charges * 1e15 == pytest.approx(np.array(into_filter) * period * 1e15, rel=1e-6)
    assert currents["pfd"] * 1e3 == pytest.approx(0.3, rel=1e-6)
    assert currents["pump"] * 1e3 == pytest.approx(1.0, rel=1e-6)
    assert [run[1] for run in seen["runs"]] == ["alter vout dc=0.9"] * 3
    assert seen["probes"] == ["i(vout)", "i(vdd_pfd)", "i(vdd_pump)"]


def test_divider_load_from_the_trial_capacitor(monkeypatch):
    # 60 fF a side lowers the bare tank from 1.500 to 1.450 GHz, so a whole set that runs at
    # 1.470 GHz loads it with 36 fF, and one at 1.420 GHz with 96 fF
    calls = []

    def runs_at(whole):
        def tank_runs(corner, name, runs, load, blocks=measure.TUNING_BLOCKS, trim=32):
            calls.append((name, runs, load, blocks, trim))
            if name == "whole":
                return [(whole, {"ilfd": 1.1e-3, "tspc16": 0.4e-3})]
            return [(1.5e9 - 50e6 * load / measure.TRIAL_LOAD, {})]
        return tank_runs

    monkeypatch.setattr(measure, "tank_runs", runs_at(1.47e9))
    load, whole, currents = measure.divider_load(BandSearchCorner, 4, 0.85, 22)
    assert load * 1e15 == pytest.approx(36, rel=1e-9)
    assert (whole, currents) == (1.47e9, {"ilfd": 1.1e-3, "tspc16": 0.4e-3})
    assert calls[0] == ("whole", [(4, 0.85)], 0.0, measure.loop.TANK, 22)
    assert [(call[0], call[2] * 1e15, call[3]) for call in calls[1:]] == [("trial0", 0, measure.TUNING_BLOCKS),
                                                                          ("trial1", 60, measure.TUNING_BLOCKS)]
    monkeypatch.setattr(measure, "tank_runs", runs_at(1.42e9))
    assert measure.divider_load(BandSearchCorner, 4, 0.85, 22)[0] * 1e15 == pytest.approx(96, rel=1e-9)


def test_divider_load_refuses_a_trial_that_does_not_lower_the_tank(monkeypatch):
    monkeypatch.setattr(measure, "tank_runs", lambda corner, name, runs, load, blocks=None, trim=32: [(1.5e9, {})])
    with pytest.raises(MeasurementError):
        measure.divider_load(BandSearchCorner, 4, 0.85, 22)


def stepped_tank(gain, center=1.5e9):
    """Stand-in for the step run: a tank whose frequency follows the control pin's PWL at gain (Hz/V)."""
    def transients(corner, name, lines, runs, stop, step, probes):
        control, = [line for line in lines if line.startswith("Vcontrol ")]
        points = np.array(control.split("PWL(")[1].rstrip(")").split(), dtype=float)
        time = np.arange(0, float(stop), 1e-12)
        volts = np.interp(time, points[0::2], points[1::2])
        frequency = center + gain * (volts - points[1])
        phase = 2 * np.pi * np.concatenate([[0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
        return [{"time": time, "v(tankp)": 1.8 + 0.3 * np.sin(phase), "v(tankn)": 1.8 - 0.3 * np.sin(phase)}]
    return transients


@pytest.mark.parametrize("gain_mhz", [180.0, -60.0])
@pytest.mark.parametrize("well_time", [0.0, 1e-9])
def test_step_gain_of_a_known_tank(monkeypatch, gain_mhz, well_time):
    monkeypatch.setattr(measure.loop, "transients", stepped_tank(gain_mhz * 1e6))
    found = measure.step_gain(BandSearchCorner, 4, 0.85, 60e-15, well_time)
    assert found / 1e6 == pytest.approx(gain_mhz, rel=1e-3)


def test_divider_frequency_is_counted_after_the_ring_settles(monkeypatch):
    # The ring runs at 0.70 GHz while its loop settles and 0.75 GHz from 30 ns on: only the settled
    # frequency may be read, and a run that stops before the window must fail
    seen = {}

    def transients(corner, name, lines, runs, stop, step, probes, settle=30e-9):
        seen["stop"] = float(stop)
        time = np.arange(0, float(stop), 5e-12)
        phase = 2 * np.pi * np.where(time < settle, 0.70e9 * time, 0.70e9 * settle + 0.75e9 * (time - settle))
        return [{"time": time, "v(divp)": 1.5 + 0.2 * np.sin(phase), "v(divn)": 1.5 - 0.2 * np.sin(phase)}]

    monkeypatch.setattr(measure.loop, "circuit", lambda *args, **kwargs: [])
    monkeypatch.setattr(measure.loop, "state", lambda *args, **kwargs: {})
    monkeypatch.setattr(measure.loop, "transients", transients)
    found = measure.divider_frequency(BandSearchCorner, 40)
    assert found / 1e9 == pytest.approx(0.75, rel=1e-3)
    assert seen["stop"] * 1e9 == pytest.approx(measure.loop.DIVIDER_FREE_STOP * 1e9, rel=1e-9)

    monkeypatch.setattr(measure.loop, "transients",
                        lambda corner, name, lines, runs, stop, step, probes: transients(corner, name, lines, runs, "20e-9", step, probes))
    with pytest.raises(MeasurementError):
        measure.divider_frequency(BandSearchCorner, 40)

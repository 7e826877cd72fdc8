import subprocess

import numpy as np
import pytest

from sahclk import settling, spice, waveform

TARGET = 32 * 46.9e6
CURVE = ([0.4, 0.85, 1.3], [TARGET - 60e6, TARGET, TARGET + 100e6])


def test_late_feedback_must_charge_the_filter():
    # The first error decays through zero into a small static error of the other sign
    errors = np.array([39.6, 22.3, 6.1, -2.6, -4.1, -2.4]) * 1e-12
    rising = np.array([0.77004, 0.77038, 0.77068, 0.77084, 0.77087, 0.77087])
    assert settling.correction(errors, rising)
    assert not settling.correction(errors, rising[::-1])
    assert settling.correction(-errors, -rising)
    assert not settling.correction(-errors, rising)


def test_an_error_that_grows_is_no_correction():
    growing = np.array([20.0, 30.0, 45.0, 60.0]) * 1e-12
    assert not settling.correction(growing, np.array([0.70, 0.71, 0.72, 0.73]))


def test_a_correction_that_cannot_show_fails():
    with pytest.raises(waveform.MeasurementError):
        settling.correction(np.array([1e-12, -1e-12, 2e-12]), np.array([0.7, 0.71, 0.72]))
    with pytest.raises(waveform.MeasurementError):
        settling.correction(np.array([40e-12, np.nan, 20e-12]), np.array([0.7, 0.71, 0.72]))
    with pytest.raises(waveform.MeasurementError):
        settling.correction(np.array([40e-12, 20e-12]), np.array([0.7, 0.71]))
    with pytest.raises(waveform.MeasurementError):
        settling.correction(np.array([40e-12, 20e-12, 10e-12]), np.array([0.7, 0.71]))


def test_the_tuning_table_is_taken_from_the_target():
    text = settling.oscillator_divider(CURVE, TARGET, 4e-12, 0.2, 0.3e-6, 1.8)
    assert "pwl(v(tuning, vss), 0.4, -60, 0.85, 0, 1.3, 100)" in text
    assert "Rhighpass highpass vss 300000" in text
    assert "0.2 * v(highpass, vss)" in text


def test_a_curve_that_does_not_rise_is_refused():
    with pytest.raises(ValueError):
        settling.oscillator_divider(([0.4, 0.85, 1.3], [TARGET, TARGET - 1e6, TARGET + 1e6]), TARGET, 4e-12, 0.2, 0.3e-6, 1.8)
    with pytest.raises(ValueError):
        settling.oscillator_divider(([0.85, 0.4], [TARGET, TARGET + 1e6]), TARGET, 4e-12, 0.2, 0.3e-6, 1.8)
    with pytest.raises(ValueError):
        settling.oscillator_divider(CURVE, TARGET, 4e-12, 1.2, 0.3e-6, 1.8)


def feedback_run(folder, volts, transient):
    """The behavioural oscillator alone on a fixed control voltage, its feedback as a table."""
    deck = "\n".join(["behavioural oscillator", settling.oscillator_divider(CURVE, TARGET, 4e-12, 0.2, 0.3e-6, 1.8),
                      f"Vcontrol vctrl 0 {volts}", "Xoscillator vctrl fb 0 oscillator_divider",
                      ".ic v(xoscillator.excess)=0 v(xoscillator.highpass)=0",
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      transient, "wrdata fb.txt v(fb)", "quit", ".endc", ".end", ""])
    (folder / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True)
    return spice.read_table(folder / "fb.txt")


def test_feedback_runs_at_a_32nd_of_the_tuned_frequency(tmp_path):
    # 1.1 V on the control line is 55.6 % of the way from 0.85 to 1.3 V, so 55.6 MHz above the target
    volts = 1.1
    expected = (TARGET + 100e6 * (volts - 0.85) / 0.45) / 32
    table = feedback_run(tmp_path, volts, "tran 50p 400n 0 50p")
    assert waveform.frequency(table["time"], table["v(fb)"], 0.9, start=50e-9) == pytest.approx(expected, rel=2e-4)


def test_feedback_edge_takes_the_bench_clock_edge(tmp_path):
    # A 100 ps edge from 0 to 100 % is 80 ps from 10 to 90 %
    table = feedback_run(tmp_path, 0.85, "tran 1p 30n 0 1p")
    low = waveform.crossings(table["time"], table["v(fb)"], 0.18, "rise")
    high = waveform.crossings(table["time"], table["v(fb)"], 1.62, "rise")
    high = high[high > 1e-9]
    assert high.size
    assert (high[0] - low[low < high[0]][-1]) * 1e12 == pytest.approx(80, rel=0.1)


def test_wells_behind_their_resistor_tune_the_oscillator():
    text = settling.oscillator_divider(CURVE, TARGET, 4e-12, 0.2, 0.3e-6, 1.8, well_resistance=500.0, pin_capacitance=1e-12)
    assert "Rwells vctrl wells 500" in text
    assert "Cpin vctrl vss 1e-12" in text
    assert "Cinput wells vss 4e-12" in text
    assert "V = v(wells, vss) - 0.2 * v(highpass, vss)" in text
    plain = settling.oscillator_divider(CURVE, TARGET, 4e-12, 0.2, 0.3e-6, 1.8)
    assert "wells" not in plain and "Cinput vctrl vss 4e-12" in plain
    for bad in ({"well_resistance": -1.0}, {"pin_capacitance": -1e-12}, {"well_resistance": float("nan")}):
        with pytest.raises(ValueError):
            settling.oscillator_divider(CURVE, TARGET, 4e-12, 0.2, 0.3e-6, 1.8, **bad)

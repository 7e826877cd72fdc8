from pathlib import Path

import numpy as np
import pytest

from sahclk import isf, noise_budget, noise_fits, noise_runs, rawfile

ROOT = Path(__file__).resolve().parent.parent
TWO_PI = 2 * np.pi


def test_white_and_flicker_parts_of_a_known_spectrum():
    f = np.geomspace(1e3, 1e10, 15)
    white, flicker = noise_fits.white_and_flicker(f, np.sqrt(4e-24 + 2e-17 / f))
    assert white == pytest.approx(4e-24, rel=1e-6, abs=0)
    assert flicker == pytest.approx(2e-17, rel=1e-6, abs=0)


def test_phase_steps_of_known_delays_in_either_direction():
    period = 0.7e-9
    reference = np.arange(200) * period
    kicks = np.array([20.3, 60.6, 110.1]) * period
    delays = np.array([0.0, 2e-12, -1e-12, 0.5e-12])
    kicked = reference + delays[np.searchsorted(kicks, reference)]
    steps, found = isf.phase_steps(reference, kicked, kicks, settle=3 * period)
    assert found == pytest.approx(period, rel=1e-6, abs=0)
    # A later edge is a phase lag
    assert steps == pytest.approx(-TWO_PI * np.diff(delays) / period, rel=1e-9, abs=0)


def test_phase_steps_refuse_a_lost_edge_or_crowded_kicks():
    period = 1e-9
    reference = np.arange(50) * period
    with pytest.raises(rawfile.NoiseError):
        isf.phase_steps(reference, reference[:-1], np.array([20.5e-9]), settle=2e-9)
    with pytest.raises(rawfile.NoiseError):
        isf.phase_steps(reference, reference, np.array([20.5e-9, 21.5e-9]), settle=2e-9)


def test_kick_phases_after_the_last_rising_edge():
    edges = np.arange(10) * 1e-9
    phases = isf.kick_phases(edges, np.array([2.25e-9, 5.75e-9]), 1e-9)
    assert phases == pytest.approx([TWO_PI * 0.25, TWO_PI * 0.75])
    with pytest.raises(rawfile.NoiseError):
        isf.kick_phases(edges, np.array([-1e-9]), 1e-9)


def test_path_crossings_walk_back_in_order():
    time = np.linspace(0, 10e-9, 10001)
    first = np.clip((time - 3e-9) / 0.1e-9, 0, 1) * 1.8
    second = 1.8 - np.clip((time - 3.2e-9) / 0.1e-9, 0, 1) * 1.8
    table = {"time": time, "a": first, "b": second}
    found = noise_runs.path_crossings(table, ["a", "b"], 3e-9)
    assert [c["time"] for c in found] == pytest.approx([3.05e-9, 3.25e-9], abs=1e-12)
    assert found[0]["slew"] == pytest.approx(18e9, rel=1e-3)
    assert found[1]["slew"] == pytest.approx(-18e9, rel=1e-3)
    # In the wrong order the first node has no crossing before the second
    with pytest.raises(rawfile.NoiseError):
        noise_runs.path_crossings(table, ["b", "a"], 3e-9, span=0.1e-9)


HEADER = ("Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
          "Variables:\n\t0\ttime\ttime\n\t1\tv(xa.b)\tvoltage\nBinary:\n")


def test_binary_raw_file_reads_back(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(HEADER.encode() + np.array([0.0, 0.5, 1e-9, 1.25], dtype="<f8").tobytes())
    table = rawfile.read_raw(path)
    assert table["time"] == pytest.approx([0.0, 1e-9], rel=1e-6, abs=0)
    assert table["xa.b"] == pytest.approx([0.5, 1.25])


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(HEADER.encode() + np.array([0.0, 0.5, 1e-9], dtype="<f8").tobytes())
    with pytest.raises(rawfile.NoiseError):
        rawfile.read_raw(path)
    path.write_bytes(HEADER.replace("Binary:", "Values:").encode())
    with pytest.raises(rawfile.NoiseError):
        rawfile.read_raw(path)
    with pytest.raises(rawfile.NoiseError):
        rawfile.read_raw(tmp_path / "missing.raw")


def test_negative_noise_density_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum onoise.m.x1\n 1e3 1e-9 1e-9\n 1e4 1e-9 -1e-10\n")
    with pytest.raises(rawfile.NoiseError):
        rawfile.read_noise(path)


def test_stand_in_loop_crosses_where_it_says():
    loop = noise_budget.StandInLoop(46.9e6)
    gain = loop.open_loop(2.4e6)
    assert abs(gain) == pytest.approx(1, rel=1e-9)
    assert 180 + np.degrees(np.angle(gain)) == pytest.approx(55, abs=1e-6)


def test_devices_between_two_sensed_nodes_take_the_difference():
    sensitivity = {"tankp": np.array([1.0, 2.0, 3.0, 4.0]), "xvco.tail": np.array([0.5, 0.5, 0.5, 0.5])}
    phases = [{"tankp": {"m1": (4e-24, 1e-18), "gate": (1e-30, 0.0)},
               "xvco.tail": {"m1": (4e-24, 1e-18), "tail": (2e-24, 0.0)}} for _ in range(4)]
    combined = noise_fits.combine_devices(phases, sensitivity)
    assert combined["m1"]["sensitivity"] == pytest.approx([0.5, 1.5, 2.5, 3.5])
    assert combined["m1"]["white"] == pytest.approx([4e-24] * 4, rel=1e-6, abs=0)
    assert combined["tail"]["sensitivity"] == pytest.approx([0.5] * 4)
    assert combined["gate"]["sensitivity"] == pytest.approx([1.0, 2.0, 3.0, 4.0])


def test_a_device_on_three_sensed_nodes_fails():
    sensitivity = {node: np.zeros(2) for node in ("tankp", "tankn", "xvco.tail")}
    phases = [{"tankp": {"m1": (4e-24, 0.0)}, "tankn": {"m1": (1e-24, 0.0)}, "xvco.tail": {"m1": (4e-24, 0.0)}}] * 2
    with pytest.raises(rawfile.NoiseError):
        noise_fits.combine_devices(phases, sensitivity)
    phases = [{"tankp": {"m1": (4e-24, 0.0)}, "tankn": {"m1": (1e-28, 0.0)}, "xvco.tail": {"m1": (4e-24, 0.0)}}] * 2
    assert noise_fits.combine_devices(phases, sensitivity)["m1"]["nodes"] == ["tankp", "xvco.tail"]


class FlatLoop:
    """A loop whose G is 1000 at every offset, so the closed loop passes N times the detector's phase."""

    icp, kvco, n, fref = 1.5e-3, 160e6, 32, 46.9e6

    def filter_impedance(self, f):
        return np.full(np.shape(f), 1e3 + 0j)

    def open_loop(self, f):
        return np.full(np.shape(f), 1000.0 + 0j)


def quiet_sources(grid=8):
    """Sources that give every row a positive PSD, which the jitter integral needs, far below the rows under test.

    A floor of 1e-40 in each unit (s^2 an edge, A^2/Hz, V^2/Hz) gives rows of zeptoseconds or
    less, a millionth of the femtoseconds the tests look for.
    """
    floor = 1e-40
    f = np.array([1e3, 1e10])
    flat = np.full(2, floor)
    quiet_path = {"variance": floor, "flicker": 0.0}
    return {"detector": {"on_time": 1e-9, **quiet_path}, "pump": {"frequency": f, "psd": flat, "white": floor},
            "filter": {"frequency": f, "psd": flat}, "oscillator": {},
            "isf": {"grid": np.linspace(0, TWO_PI, grid, endpoint=False), "tankp": np.ones(grid)},
            "coil": {"tankp": floor, "tankn": floor}, "bias_gain": 0.0,
            "bias": {side: {"frequency": f, "psd": flat, "current": 20e-6} for side in ("cp", "vco")},
            "dividers": {"dividers": dict(quiet_path), "buffer": dict(quiet_path)},
            "ring_tail": {"frequency": f, "psd": flat}, "bias_slope": {"slope": 1e-12}}


def test_buffer_row_of_known_edge_jitter():
    # 100 fs of white jitter an edge at f0 keeps 2 (f2 - f1) / f0 of its variance in the band
    sources = quiet_sources()
    sources["dividers"]["buffer"]["variance"] = (100e-15) ** 2
    result = noise_budget.jitter_from_sources(sources, FlatLoop())
    carrier = 32 * 46.9e6
    assert result["buffer"] == pytest.approx(100e-15 * np.sqrt(2 * (20e6 - 10e3) / carrier), rel=1e-3, abs=0)
    assert result["buffer"] * 1e15 == pytest.approx(16.32, abs=0.01)
    assert result["total"] == pytest.approx(result["buffer"], rel=1e-6, abs=0)


def test_detector_and_divider_edges_share_one_transfer():
    # 1 ps an edge at fref, multiplied by N in band: 2 pi fref N x 1 ps x sqrt(2 (f2 - f1) / fref) rad
    for row, path in (("detector_pump", ("detector",)), ("dividers", ("dividers", "dividers"))):
        sources = quiet_sources()
        entry = sources
        for key in path:
            entry = entry[key]
        entry["variance"] = 1e-24
        result = noise_budget.jitter_from_sources(sources, FlatLoop())
        gain = 1000 / 1001
        carrier = 32 * 46.9e6
        expected = 32 * gain * 46.9e6 * 1e-12 * np.sqrt(2 * (20e6 - 10e3) / 46.9e6) / carrier
        assert result[row] == pytest.approx(expected, rel=1e-3, abs=0)
        assert result[row] * 1e15 == pytest.approx(922.4, abs=0.1)
        assert result["total"] == pytest.approx(result[row], rel=1e-6, abs=0)


CARRIER = 32 * 46.9e6

# What the flat loop leaves of the oscillator's gain at every offset, Kvco / (1 + G) in Hz/V
LEFT = 160e6 / 1001


def falling_jitter(level):
    """rms jitter (s) on the carrier of a phase PSD level / f^2 over 10 kHz to 20 MHz."""
    return np.sqrt(level * (1 / 10e3 - 1 / 20e6)) / (TWO_PI * CARRIER)


def loud_pump(sources):
    # 100 pA/rtHz from the pump, on for 1 ns of each cycle (share 0.0469), through
    # Z 2 pi Kvco / s / (1 + G) with Z = 1 kohm: 3.670 fs
    f = sources["pump"]["frequency"]
    sources["pump"] = {"frequency": f, "psd": np.full(f.size, 1e-20), "white": 1e-20}
    return falling_jitter((1e3 * LEFT) ** 2 * 1e-20 * 1e-9 * 46.9e6)


def loud_filter(sources):
    # 100 nV/rtHz on vctrl through 2 pi Kvco / s / (1 + G): 16.95 fs
    sources["filter"]["psd"] = np.full(2, 1e-14)
    return falling_jitter(LEFT ** 2 * 1e-14)


def loud_oscillator(sources):
    # An ISF of 1e12 cos(theta) rad/C at tankp, the same half a cycle later at tankn, takes
    # 4e-22 and 1e-22 A^2/Hz of coil noise as 200 + 50 rad^2 Hz / (2 pi f)^2, and a device of a
    # flat 5e11 rad/C with 4e-22 A^2/Hz adds 100. What the loop leaves, 1/(1+G): 3.154 fs
    sources["isf"]["tankp"] = 1e12 * np.cos(sources["isf"]["grid"])
    sources["coil"] = {"tankp": 4e-22, "tankn": 1e-22}
    count = sources["isf"]["grid"].size
    sources["oscillator"] = {"m1": {"sensitivity": np.full(count, 5e11), "white": np.full(count, 4e-22),
                                    "flicker": np.zeros(count)}}
    return falling_jitter(350 / (TWO_PI ** 2 * 1001 ** 2))


def loud_dividers(sources):
    # 10 fs an edge at fref, times N in band: 9.224 fs
    sources["dividers"]["dividers"]["variance"] = 1e-28
    return 32 * 1000 / 1001 * 46.9e6 * 10e-15 * np.sqrt(2 * (20e6 - 10e3) / 46.9e6) / CARRIER


def loud_bias(sources):
    # 1 nA/rtHz on the pump's 20 uA bias, mirrored 75 times to the 1.5 mA pump, reaches the filter
    # through 10 ps of up and down skew at fref: 5.961 fs. 10 pA/rtHz on the oscillator's bias at
    # 1 MHz/uA is 10 Hz/rtHz of frequency noise, through 2 pi / s / (1 + G): 10.59 fs
    f = sources["bias"]["cp"]["frequency"]
    sources["bias"]["cp"]["psd"] = np.full(f.size, 1e-18)
    sources["bias"]["vco"]["psd"] = np.full(f.size, 1e-22)
    sources["bias_gain"] = 1e12
    pump = falling_jitter((1e3 * LEFT) ** 2 * 1e-18 * 75 ** 2 * (10e-12 * 46.9e6) ** 2)
    frequency = falling_jitter(1e-22 * 1e12 ** 2 / 1001 ** 2)
    return np.hypot(pump, frequency)


def loud_divider_bias(sources):
    # 1e-7 per rtHz of relative tail current at 1 ps per % is 1e-17 s/rtHz on the feedback edge,
    # times N in band: 44.666 fs
    sources["ring_tail"]["psd"] = np.full(2, 1e-14)
    sources["bias_slope"]["slope"] = -1e-12
    return 32 * 1000 / 1001 * 46.9e6 * 1e-17 * np.sqrt(20e6 - 10e3) / CARRIER


def loud_buffer(sources):
    # 100 fs an edge at the carrier: 16.32 fs
    sources["dividers"]["buffer"]["variance"] = (100e-15) ** 2
    return 100e-15 * np.sqrt(2 * (20e6 - 10e3) / CARRIER)


LOUD = {"detector_pump": loud_pump, "filter": loud_filter, "oscillator": loud_oscillator, "dividers": loud_dividers,
        "bias": loud_bias, "divider_bias": loud_divider_bias, "buffer": loud_buffer}
FEMTOSECONDS = {"detector_pump": 3.670, "filter": 16.946, "oscillator": 3.154, "dividers": 9.224, "bias": 12.154,
                "divider_bias": 44.666, "buffer": 16.321}


@pytest.mark.parametrize("row", list(LOUD))
def test_each_row_of_known_noise_alone(row):
    sources = quiet_sources()
    expected = LOUD[row](sources)
    assert expected * 1e15 == pytest.approx(FEMTOSECONDS[row], abs=1e-3)
    result = noise_budget.jitter_from_sources(sources, FlatLoop())
    assert result[row] == pytest.approx(expected, rel=1e-3, abs=0)
    assert result["total"] == pytest.approx(expected, rel=1e-3, abs=0)
    for other in set(LOUD) - {row}:
        assert result[other] < 1e-3 * expected


def test_total_is_the_rms_sum_of_every_row():
    # 3.670, 16.946, 3.154, 9.224, 12.154, 44.666 and 16.321 fs together: 52.96 fs
    sources = quiet_sources()
    expected = {row: loud(sources) for row, loud in LOUD.items()}
    result = noise_budget.jitter_from_sources(sources, FlatLoop())
    for row, value in expected.items():
        assert result[row] == pytest.approx(value, rel=1e-3, abs=0), row
    assert noise_budget.ROWS == list(LOUD)
    assert result["total"] * 1e15 == pytest.approx(52.96, abs=0.01)
    # The crystal reference is beside the total, not in it
    assert result["reference"] > 0


def test_divider_bias_row_needs_its_density_and_slope():
    for key in ("ring_tail", "bias_slope"):
        sources = quiet_sources()
        del sources[key]
        with pytest.raises(rawfile.NoiseError):
            noise_budget.jitter_from_sources(sources, FlatLoop())
    sources = quiet_sources()
    sources["bias_slope"]["slope"] = float("nan")
    with pytest.raises(rawfile.NoiseError):
        noise_budget.jitter_from_sources(sources, FlatLoop())
    sources = quiet_sources()
    sources["ring_tail"]["psd"] = np.array([1e-14, 0.0])
    with pytest.raises(ValueError):
        noise_budget.jitter_from_sources(sources, FlatLoop())


def test_band_rms_of_a_known_density():
    f = np.geomspace(1e3, 1e9, 61)
    # 1e-14 per Hz flat over 10 kHz to 2 MHz: 1e-7 x sqrt(1.99e6) = 1.411e-4
    assert noise_fits.band_rms(f, np.full(f.size, 1e-14), 10e3, 2e6) == pytest.approx(1.4107e-4, rel=1e-4)
    # 1e-10 / f: sqrt(1e-10 ln 200) = 2.302e-5
    assert noise_fits.band_rms(f, 1e-10 / f, 10e3, 2e6) == pytest.approx(2.3018e-5, rel=1e-3)
    with pytest.raises(rawfile.NoiseError):
        noise_fits.band_rms(f, np.full(f.size, 1e-14), 10e3, 2e9)
    with pytest.raises(rawfile.NoiseError):
        noise_fits.band_rms(f, np.where(f > 1e5, 0.0, 1e-14), 10e3, 2e6)


def test_divider_bias_shares_of_known_parts():
    f = np.geomspace(1e3, 1e9, 61)
    tail = {"frequency": f, "psd": np.full(f.size, 4e-14),
            "parts": {"bias": np.full(f.size, 3e-14), "reference": np.full(f.size, 1e-14), "other": np.zeros(f.size)}}
    shares = noise_budget.divider_bias_shares(tail)
    assert shares["bias"] == pytest.approx(0.75, rel=1e-6)
    assert shares["reference"] == pytest.approx(0.25, rel=1e-6)
    assert shares["other"] < 1e-20


def test_edge_jitter_of_known_node_noise(monkeypatch):
    # Node a rises 1.8 V in 100 ps, 18 V/ns over a window of 100 ps. 1e-24 A^2/Hz into 10 fF
    # gives 1e-24 x 100 ps / 2 = 5e-35 C^2 over the window, 0.707 mV, which is 39.28 fs at 18 V/ns.
    # Its 1e-16 A^2 of 1/f noise gives 1e-16 / (10 fF)^2 x (100 ps)^2 / (18 V/ns)^2 = 3.086e-29 s^2.
    # Node b falls 200 ps later with the same noise on 20 fF, a quarter of each.
    time = np.linspace(0, 10e-9, 10001)
    table = {"time": time, "a": np.clip((time - 3e-9) / 0.1e-9, 0, 1) * 1.8,
             "b": 1.8 - np.clip((time - 3.2e-9) / 0.1e-9, 0, 1) * 1.8}
    capacitance = {"a": 10e-15, "b": 20e-15}
    jobs = []

    def frozen(corner, name, instances, found):
        jobs.extend(found)
        return [{node: {"capacitance": capacitance[node], "white": 1e-24, "flicker": 1e-16} for node in nodes}
                for _, nodes in found]

    monkeypatch.setattr(noise_runs, "frozen_noise", frozen)
    result = noise_runs.edge_jitter(None, "path", table, [], ["a", "b"], 3e-9)
    first, second = result["crossings"]
    assert first["window"] * 1e12 == pytest.approx(100, rel=1e-3)
    assert np.sqrt(first["variance"]) * 1e15 == pytest.approx(39.28, rel=1e-3)
    assert np.sqrt(second["variance"]) * 1e15 == pytest.approx(19.64, rel=1e-3)
    assert first["flicker"] == pytest.approx(3.086e-29, rel=1e-3, abs=0)
    assert second["flicker"] == pytest.approx(3.086e-29 / 4, rel=1e-3, abs=0)
    assert result["variance"] == pytest.approx(1.25 * first["variance"], rel=1e-6, abs=0)
    assert result["flicker"] == pytest.approx(1.25 * first["flicker"], rel=1e-6, abs=0)
    # Each node is held at its own crossing
    assert [nodes for _, nodes in jobs] == [("a",), ("b",)]
    assert jobs[0][0]["a"] == pytest.approx(0.9, abs=1e-6) and jobs[1][0]["b"] == pytest.approx(0.9, abs=1e-6)


def test_edge_jitter_of_a_differential_pair(monkeypatch):
    # p rises and n falls 0.9 V each in 100 ps: the difference slews 18 V/ns over 1.8 V, and the
    # noise of both sides adds, twice the variance of one 10 fF node, 55.55 fs
    time = np.linspace(0, 10e-9, 10001)
    ramp = np.clip((time - 3e-9) / 0.1e-9, 0, 1) * 0.9
    table = {"time": time, "p": 0.45 + ramp, "n": 1.35 - ramp}
    monkeypatch.setattr(noise_runs, "frozen_noise", lambda corner, name, instances, jobs: [
        {node: {"capacitance": 10e-15, "white": 1e-24, "flicker": 0.0} for node in nodes} for _, nodes in jobs])
    result = noise_runs.edge_jitter(None, "pair", table, [], [("p", "n")], 3e-9)
    assert np.sqrt(result["variance"]) * 1e15 == pytest.approx(55.55, rel=1e-3)
    assert result["crossings"][0]["capacitance"] == {"p": 10e-15, "n": 10e-15}


def pulses(time, pieces, low=0.0, high=1.8, edge=50e-12):
    """Trapezoidal pulses (start, width at mid-swing) with 50 ps edges, on a line that idles at low."""
    value = np.full(time.size, low)
    for start, width in pieces:
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - width) / edge, 0, 1)
        value += (high - low) * (rise - fall)
    return value


def test_pump_on_time_of_the_first_pulse_after_the_edge():
    time = np.linspace(0, 10e-9, 10001)
    # A glitch before the edge is left out, and a later pulse is another cycle's
    down = pulses(time, [(1e-9, 80e-12), (3e-9, 300e-12), (6e-9, 120e-12)])
    assert noise_runs.pulse_width(time, down, 2e-9) * 1e12 == pytest.approx(300, abs=0.01)
    # The up switch's PMOS gate idles high and pulses low
    assert noise_runs.pulse_width(time, 1.8 - down, 2e-9) * 1e12 == pytest.approx(300, abs=0.01)
    shorter_first = pulses(time, [(3e-9, 120e-12), (6e-9, 300e-12)])
    assert noise_runs.pulse_width(time, shorter_first, 2e-9) * 1e12 == pytest.approx(120, abs=0.01)


def test_pump_on_time_needs_the_switch_to_turn_off():
    time = np.linspace(0, 10e-9, 10001)
    with pytest.raises(rawfile.NoiseError):
        noise_runs.pulse_width(time, np.full(time.size, 1.8), 2e-9)
    stuck_on = np.clip((time - 3e-9) / 50e-12, 0, 1) * 1.8
    with pytest.raises(rawfile.NoiseError):
        noise_runs.pulse_width(time, stuck_on, 2e-9)


def test_isf_kick_carries_its_charge():
    wave = isf.kick_wave([2e-9, 5e-9], 40e-15, 20e-12)
    values = np.array(wave.removeprefix("PWL(").removesuffix(")").split(), dtype=float)
    time, current = values[0::2], values[1::2]
    assert np.trapezoid(current, time) * 1e15 == pytest.approx(80, rel=1e-6)
    assert current.max() * 1e3 == pytest.approx(4, rel=1e-6)
    assert np.trapezoid(current[time < 3.5e-9], time[time < 3.5e-9]) * 1e15 == pytest.approx(40, rel=1e-6)


class IsfCorner:
    name, vdd, temp, fref = "tt", 1.8, 27, 46.9e6


def test_dividers_get_the_oscillator_peak_of_one_side(monkeypatch):
    # The dividers' bench drives each tank side with a sine of the given peak, so the tank's
    # 0.9 V differential peak must reach it as 0.45 V a side
    grid = np.linspace(0, TWO_PI, 20, endpoint=False)
    shapes = {"tankp": np.cos(grid), "xvco.tail": 0.2 * np.sin(2 * grid), isf.GATE: 0.05 * np.cos(2 * grid)}
    seen = {}

    def runs(corner, name, lines, tank, kicks, guess, steps, charges):
        seen.update(lines=lines, tank=tank, kicks=kicks, guess=guess, charges=charges)
        return {"grid": grid, "sensitivity": shapes, "period": guess, "peak": 0.9, "table": {}, "first_kick": 6e-9}

    monkeypatch.setattr(isf, "isf_runs", runs)
    result = isf.oscillator_isf(IsfCorner)
    assert result["peak"] * 1e3 == pytest.approx(450, abs=1e-6)
    assert result["tankp"] is shapes["tankp"] and result["tail"] is shapes["xvco.tail"]
    assert result["gate"] is shapes[isf.GATE]
    assert seen["tank"] == ("tankp", "tankn")
    assert seen["kicks"] == {"tankp": 20, "xvco.tail": 10, isf.GATE: 10}
    assert seen["charges"] == {isf.GATE: 4e-15}
    assert seen["guess"] * 32 * 46.9e6 == pytest.approx(1, rel=1e-12)
    assert seen["lines"][-1] == ".ic v(tankp)=2.2 v(tankn)=1.4"


def test_reference_devices_by_their_bias_node():
    netlist = "\n".join([".subckt ilfd a b ibias vss", "XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5",
                         "X7 vss ibias ibias vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5",
                         "XMfixed1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5", ".ends"])
    assert noise_runs.reference_devices(netlist) == ["xmref", "x7"]
    assert noise_runs.reference_devices((ROOT / "cells" / "ilfd.spice").read_text()) == ["xmref"]
    with pytest.raises(rawfile.NoiseError):
        noise_runs.reference_devices(netlist.replace("ibias ibias", "ibias bias"))
    with pytest.raises(rawfile.NoiseError):
        noise_runs.reference_devices("* no cell")

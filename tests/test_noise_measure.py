import numpy as np
import pytest

from sahclk import noise

TWO_PI = 2 * np.pi


def test_white_and_flicker_parts_of_a_known_spectrum():
    f = np.geomspace(1e3, 1e10, 15)
    white, flicker = noise.white_and_flicker(f, np.sqrt(4e-24 + 2e-17 / f))
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(2e-17, rel=1e-6)


def test_phase_steps_of_known_delays_in_either_direction():
    period = 0.7e-9
    reference = np.arange(200) * period
    kicks = np.array([20.3, 60.6, 110.1]) * period
    delays = np.array([0.0, 2e-12, -1e-12, 0.5e-12])
    kicked = reference + delays[np.searchsorted(kicks, reference)]
    steps, found = noise.phase_steps(reference, kicked, kicks, settle=3 * period)
    assert found == pytest.approx(period)
    # A later edge is a phase lag
    assert steps == pytest.approx(-TWO_PI * np.diff(delays) / period, rel=1e-9)


def test_phase_steps_refuse_a_lost_edge_or_crowded_kicks():
    period = 1e-9
    reference = np.arange(50) * period
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(reference, reference[:-1], np.array([20.5e-9]), settle=2e-9)
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(reference, reference, np.array([20.5e-9, 21.5e-9]), settle=2e-9)


def test_kick_phases_after_the_last_rising_edge():
    edges = np.arange(10) * 1e-9
    phases = noise.kick_phases(edges, np.array([2.25e-9, 5.75e-9]), 1e-9)
    assert phases == pytest.approx([TWO_PI * 0.25, TWO_PI * 0.75])
    with pytest.raises(noise.NoiseError):
        noise.kick_phases(edges, np.array([-1e-9]), 1e-9)


def test_path_crossings_walk_back_in_order():
    time = np.linspace(0, 10e-9, 10001)
    first = np.clip((time - 3e-9) / 0.1e-9, 0, 1) * 1.8
    second = 1.8 - np.clip((time - 3.2e-9) / 0.1e-9, 0, 1) * 1.8
    table = {"time": time, "a": first, "b": second}
    found = noise.path_crossings(table, ["a", "b"], 3e-9)
    assert [c["time"] for c in found] == pytest.approx([3.05e-9, 3.25e-9], abs=1e-12)
    assert found[0]["slew"] == pytest.approx(18e9, rel=1e-3)
    assert found[1]["slew"] == pytest.approx(-18e9, rel=1e-3)
    # In the wrong order the first node has no crossing before the second
    with pytest.raises(noise.NoiseError):
        noise.path_crossings(table, ["b", "a"], 3e-9, span=0.1e-9)


HEADER = ("Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
          "Variables:\n\t0\ttime\ttime\n\t1\tv(xa.b)\tvoltage\nBinary:\n")


def test_binary_raw_file_reads_back(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(HEADER.encode() + np.array([0.0, 0.5, 1e-9, 1.25], dtype="<f8").tobytes())
    table = noise.read_raw(path)
    assert table["time"] == pytest.approx([0.0, 1e-9])
    assert table["xa.b"] == pytest.approx([0.5, 1.25])


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(HEADER.encode() + np.array([0.0, 0.5, 1e-9], dtype="<f8").tobytes())
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)
    path.write_bytes(HEADER.replace("Binary:", "Values:").encode())
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "missing.raw")


def test_negative_noise_density_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum onoise.m.x1\n 1e3 1e-9 1e-9\n 1e4 1e-9 -1e-10\n")
    with pytest.raises(noise.NoiseError):
        noise.read_noise(path)


def test_stand_in_loop_crosses_where_it_says():
    loop = noise.StandInLoop(46.9e6)
    gain = loop.open_loop(2.4e6)
    assert abs(gain) == pytest.approx(1, rel=1e-9)
    assert 180 + np.degrees(np.angle(gain)) == pytest.approx(55, abs=1e-6)


def test_devices_between_two_sensed_nodes_take_the_difference():
    sensitivity = {"tankp": np.array([1.0, 2.0, 3.0, 4.0]), "xvco.tail": np.array([0.5, 0.5, 0.5, 0.5])}
    phases = [{"tankp": {"m1": (4e-24, 1e-18), "gate": (1e-30, 0.0)},
               "xvco.tail": {"m1": (4e-24, 1e-18), "tail": (2e-24, 0.0)}} for _ in range(4)]
    combined = noise.combine_devices(phases, sensitivity)
    assert combined["m1"]["sensitivity"] == pytest.approx([0.5, 1.5, 2.5, 3.5])
    assert combined["m1"]["white"] == pytest.approx([4e-24] * 4)
    assert combined["tail"]["sensitivity"] == pytest.approx([0.5] * 4)
    assert combined["gate"]["sensitivity"] == pytest.approx([1.0, 2.0, 3.0, 4.0])


def test_a_device_on_three_sensed_nodes_fails():
    sensitivity = {node: np.zeros(2) for node in ("tankp", "tankn", "xvco.tail")}
    phases = [{"tankp": {"m1": (4e-24, 0.0)}, "tankn": {"m1": (1e-24, 0.0)}, "xvco.tail": {"m1": (4e-24, 0.0)}}] * 2
    with pytest.raises(noise.NoiseError):
        noise.combine_devices(phases, sensitivity)
    phases = [{"tankp": {"m1": (4e-24, 0.0)}, "tankn": {"m1": (1e-28, 0.0)}, "xvco.tail": {"m1": (4e-24, 0.0)}}] * 2
    assert noise.combine_devices(phases, sensitivity)["m1"]["nodes"] == ["tankp", "xvco.tail"]


class FlatLoop:
    """A loop whose G is 1000 at every offset, so the closed loop passes N times the detector's phase."""

    icp, kvco, n, fref = 1.5e-3, 160e6, 32, 46.9e6

    def filter_impedance(self, f):
        return np.full(np.shape(f), 1e3 + 0j)

    def open_loop(self, f):
        return np.full(np.shape(f), 1000.0 + 0j)


def quiet_sources(grid=8):
    f = np.array([1e3, 1e10])
    tiny = np.full(2, 1e-300)
    zero_path = {"variance": 0.0, "flicker": 0.0}
    return {"detector": {"on_time": 0.0, **zero_path}, "pump": {"frequency": f, "psd": tiny, "white": 0.0},
            "filter": {"frequency": f, "psd": tiny}, "oscillator": {},
            "isf": {"grid": np.linspace(0, TWO_PI, grid, endpoint=False), "tankp": np.zeros(grid)},
            "coil": {"tankp": 0.0, "tankn": 0.0}, "bias_gain": 0.0,
            "bias": {side: {"frequency": f, "psd": tiny, "current": 20e-6} for side in ("cp", "vco")},
            "dividers": {"dividers": dict(zero_path), "buffer": dict(zero_path)}}


def test_buffer_row_of_known_edge_jitter():
    # 100 fs of white jitter an edge at f0 keeps 2 (f2 - f1) / f0 of its variance in the band
    sources = quiet_sources()
    sources["dividers"]["buffer"]["variance"] = (100e-15) ** 2
    result = noise.jitter_from_sources(sources, FlatLoop())
    carrier = 32 * 46.9e6
    assert result["buffer"] == pytest.approx(100e-15 * np.sqrt(2 * (20e6 - 10e3) / carrier), rel=1e-3)
    assert result["total"] == pytest.approx(result["buffer"], rel=1e-6)


def test_detector_and_divider_edges_share_one_transfer():
    # 1 ps an edge at fref, multiplied by N in band: 2 pi fref N x 1 ps x sqrt(2 (f2 - f1) / fref) rad
    for row, path in (("detector_pump", ("detector",)), ("dividers", ("dividers", "dividers"))):
        sources = quiet_sources()
        entry = sources
        for key in path:
            entry = entry[key]
        entry["variance"] = 1e-24
        result = noise.jitter_from_sources(sources, FlatLoop())
        gain = 1000 / 1001
        carrier = 32 * 46.9e6
        expected = 32 * gain * 46.9e6 * 1e-12 * np.sqrt(2 * (20e6 - 10e3) / 46.9e6) / carrier
        assert result[row] == pytest.approx(expected, rel=1e-3)
        assert result["total"] == pytest.approx(result[row], rel=1e-6)

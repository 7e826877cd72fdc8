import importlib.util
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import noise as model_noise
from sahclk import measure, noise_budget, noise_fits, noise_runs, pump, rawfile, spice, waveform

from test_noise_measure import FlatLoop, quiet_sources

ROOT = Path(__file__).resolve().parent.parent


# Zero noise densities

def test_a_zero_or_missing_phase_density_fails_the_jitter():
    f = model_noise.frequencies()
    flat = np.full(f.size, 1e-14)
    # L(f) of -143 dBc/Hz over 10 kHz to 20 MHz at 1.5 GHz: sqrt(2 x 0.5e-14 x 2e7) / (2 pi 1.5e9) = 47.4 fs
    assert model_noise.jitter_of_psd(f, flat, 1.5e9) * 1e15 == pytest.approx(47.45, abs=0.05)
    for spoiled in (0.0, -1e-14, math.nan):
        psd = flat.copy()
        psd[f.size // 2] = spoiled
        with pytest.raises(ValueError):
            model_noise.jitter_of_psd(f, psd, 1.5e9)


def test_a_zero_source_density_fails_the_rows():
    for key in ("filter", "pump"):
        sources = quiet_sources()
        sources[key]["psd"] = np.array([1e-60, 0.0])
        with pytest.raises(ValueError):
            noise_budget.jitter_from_sources(sources, FlatLoop())
    # A source that is quiet but present gives a row, and the rows still sum
    result = noise_budget.jitter_from_sources(quiet_sources(), FlatLoop())
    assert all(value > 0 for value in result.values())


def test_white_and_flicker_refuses_a_zero_density():
    f = np.geomspace(1e3, 1e8, 21)
    # 1e-24 A^2/Hz white plus 1e-20 A^2 of 1/f, read back exactly
    density = np.sqrt(1e-24 + 1e-20 / f)
    white, flicker = noise_fits.white_and_flicker(f, density)
    assert (white * 1e24, flicker * 1e20) == pytest.approx((1.0, 1.0), rel=1e-6)
    for spoiled in (0.0, math.nan):
        broken = density.copy()
        broken[3] = spoiled
        with pytest.raises(rawfile.NoiseError):
            noise_fits.white_and_flicker(f, broken)
    with pytest.raises(rawfile.NoiseError):
        noise_fits.white_and_flicker(f, np.zeros(f.size))
    with pytest.raises(rawfile.NoiseError):
        noise_fits.white_and_flicker(f[:2], density[:2])


def test_device_parts_skip_only_a_device_silent_everywhere():
    f = np.geomspace(1e3, 1e8, 11)
    table = {"frequency": f, "onoise_spectrum": np.full(f.size, 2e-12),
             "onoise.m.xa.m1": np.full(f.size, 1e-12), "onoise.m.xa.m2": np.zeros(f.size)}
    parts = noise_fits.device_parts(f, table)
    assert list(parts) == ["m.xa.m1"]
    assert parts["m.xa.m1"][0] * 1e24 == pytest.approx(1.0, rel=1e-6)
    table["onoise.m.xa.m2"] = np.where(f > 1e6, 0.0, 1e-12)
    with pytest.raises(rawfile.NoiseError):
        noise_fits.device_parts(f, table)


# Comparisons that a NaN must not pass

def test_filter_fit_with_no_number_fails(monkeypatch):
    f = np.geomspace(1e3, 3e9, 60)
    z_in, z_out = measure.ladder(f, 0.2e-12, 1.75e3, 250e-12, 500.0, 0.5e-12)
    fitted = measure.fit_filter(f, z_in, z_out)
    assert fitted["r2"] / 1e3 == pytest.approx(1.75, rel=1e-3)
    broken = SimpleNamespace(x=np.full(5, math.nan), cost=0.0)
    monkeypatch.setattr(measure.optimize, "least_squares", lambda *arguments, **options: broken)
    with pytest.raises(waveform.MeasurementError):
        measure.fit_filter(f, z_in, z_out)


def test_step_share_with_no_number_fails(monkeypatch):
    f = np.geomspace(1e3, 1e8, 40)
    transfer = 0.3 + 0.7 / (1 + 2j * np.pi * f * 0.2e-6)
    share, tau = measure.step_share(f, transfer)
    assert (share, tau * 1e6) == pytest.approx((0.3, 0.2), rel=1e-4)
    broken = SimpleNamespace(x=np.array([0.5, math.nan]))
    monkeypatch.setattr(measure.optimize, "least_squares", lambda *arguments, **options: broken)
    with pytest.raises(waveform.MeasurementError):
        measure.step_share(f, transfer)


def test_held_control_with_no_number_fails():
    time = np.linspace(0, 2e-6, 201)
    table = {"time": time, "v(vctrl)": np.full(time.size, 0.848), "v(vmid)": np.full(time.size, 0.85)}
    assert measure.held_control(table, 0.5e-6, 1.5e-6) == pytest.approx(0.848, abs=1e-9)
    table["v(vctrl)"] = np.full(time.size, math.nan)
    with pytest.raises(waveform.MeasurementError):
        measure.held_control(table, 0.5e-6, 1.5e-6)


def test_filter_noise_settled_at_no_number_fails(monkeypatch):
    table = {"frequency": np.array([1e3, 1e6]), "onoise.r.xfilter.r2": np.array([1e-9, 1e-9])}
    monkeypatch.setattr(noise_runs, "spectra", lambda *arguments: (table, {"vctrl": math.nan}))
    with pytest.raises(rawfile.NoiseError):
        noise_runs.filter_noise(SimpleNamespace(vdd=1.8), vctrl=0.85)


def test_pump_current_with_no_number_fails(monkeypatch):
    volts = np.linspace(0.3, 1.5, 5)
    monkeypatch.setattr(pump, "pump_currents", lambda corner: (volts, np.full(5, 1e-3), np.array([1e-3, math.nan, 1e-3, 1e-3, 1e-3])))
    with pytest.raises(waveform.MeasurementError):
        measure.pump_current(None)


def test_pump_mismatch_with_no_number_fails():
    # 1.02 mA up against 0.98 mA down is 4 % of their mean, and the sign follows the larger
    assert pump.mismatch_pct([1.02e-3, 1.0e-3], [0.98e-3, 1.0e-3]) == pytest.approx(4.0, rel=1e-9)
    assert pump.mismatch_pct([0.98e-3, 1.0e-3], [1.02e-3, 1.0e-3]) == pytest.approx(-4.0, rel=1e-9)
    with pytest.raises(waveform.MeasurementError):
        pump.mismatch_pct([1.0e-3, math.nan], [1.0e-3, 1.0e-3])


# Outputs of an earlier run

@pytest.fixture
def silent_ngspice(tmp_path, monkeypatch):
    """A corner in a fresh folder whose ngspice writes nothing, so only stale files could be read."""
    corner = spice.Corner("tt", "stale")
    corner.folder = tmp_path
    monkeypatch.setattr(spice, "run", lambda corner, name, deck: "")
    return corner


def stale_table(path, names=("frequency", "v(in)", "v(in)", "v(vctrl)", "v(vctrl)")):
    rows = "\n".join(" ".join(["1"] * len(names)) for _ in range(3))
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def test_filter_run_reads_no_old_table(silent_ngspice):
    stale_table(silent_ngspice.folder / "filter_ac.txt")
    with pytest.raises(waveform.MeasurementError):
        measure.filter_ac(silent_ngspice)
    assert not (silent_ngspice.folder / "filter_ac.txt").exists()


def test_pump_sweep_reads_no_old_table(silent_ngspice):
    for index in range(2):
        stale_table(silent_ngspice.folder / f"currents_{index}.txt", ("v-sweep", "i(vout)"))
    with pytest.raises(spice.SimulationError):
        pump.pump_currents(silent_ngspice)


def test_noise_run_reads_no_old_point(silent_ngspice):
    stale_table(silent_ngspice.folder / "bench_noise.txt", ("frequency", "onoise_spectrum"))
    (silent_ngspice.folder / "bench_op.txt").write_text("v(a)\n1.0\n")
    with pytest.raises((spice.SimulationError, rawfile.NoiseError)):
        noise_runs.spectra(silent_ngspice, "bench", [], "v(a)", "V1")
    assert not (silent_ngspice.folder / "bench_op.txt").exists()


def test_bias_start_reads_no_old_table(silent_ngspice):
    spec = importlib.util.spec_from_file_location("bias_bench", ROOT / "benches" / "bias.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    stale_table(silent_ngspice.folder / "ramp.txt", ("time", "i(vmeasure_iref_cp)"))
    with pytest.raises(spice.SimulationError):
        bench.start(silent_ngspice, "ramp", "DC {vdd}", "supply", 1e-6, 1e-9, {})


def test_ring_tail_run_reads_no_old_table(silent_ngspice):
    for name in ("ring_tail_free_op.txt", "ring_tail_op.txt"):
        (silent_ngspice.folder / name).write_text("v(xilfd.tail1) v(xilfd.tail2)\n0.4 0.4\n")
    stale_table(silent_ngspice.folder / "ring_tail_noise.txt", ("frequency", "onoise_spectrum"))
    with pytest.raises((spice.SimulationError, rawfile.NoiseError)):
        noise_runs.ring_tail_noise(silent_ngspice, 50)
    assert not (silent_ngspice.folder / "ring_tail_free_op.txt").exists()

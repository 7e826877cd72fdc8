import numpy as np
import pytest

from sahclk import loop, spice, waveform


class Corner:
    """A development corner whose folder is a temporary one."""

    def __init__(self, folder):
        self.name, self.vdd, self.temp, self.fref, self.folder = "tt", 1.8, 27, 46.9e6, folder

    def deck(self, title, body):
        return f"{title}\n{body}\n.end\n"


def test_reference_steps_late_by_30_degrees(tmp_path):
    corner = Corner(tmp_path)
    period = 1 / corner.fref
    wave = loop.reference_wave(corner, 50e-9, cycles=20, step_cycle=10, step_degrees=30)
    values = [float(word) for word in wave[4:-1].split()]
    time, volts = np.array(values[0::2]), np.array(values[1::2])
    edges = waveform.crossings(time, volts, 0.9, "rise")
    spacing = np.diff(edges)
    assert spacing[:9] == pytest.approx(period, abs=1e-15)
    assert spacing[9] == pytest.approx(period * (1 + 30 / 360), abs=1e-15)
    assert spacing[10:] == pytest.approx(period, abs=1e-15)
    assert edges[0] == pytest.approx(50e-9, abs=1e-15)


def test_figures_come_from_this_run(tmp_path, monkeypatch):
    corner = Corner(tmp_path)
    stale = tmp_path / "locked_0.txt"
    stale.write_text(" time v(fb)\n 0 0\n 1e-9 1.8\n")
    monkeypatch.setattr(spice, "run", lambda corner, name, deck: "")
    with pytest.raises(spice.SimulationError):
        loop.transients(corner, "locked", [], [[]], "1n", "1p", ["v(fb)"])
    assert not stale.exists()


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time v(fb)\n 0 0\n 1e-9 oops\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path)
    path.write_text(" time v(fb)\n 0 0 3\n 1e-9 1 3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path)


def test_behavioural_swap_names_only_the_block():
    text = loop.top(["vco"])
    assert "Xvco tankp tankn vctrl b0 b1 b2 vco_en bias_en iref_vco vdd vss vco_model" in text
    assert "Xilfd tankp tankn inj_en t0 t1 t2 t3 t4 t5 iref_ilfd divp divn vdd vss ilfd\n" in text
    with pytest.raises(ValueError):
        loop.top(["nokit"])


def test_code_sources_put_the_least_significant_bit_first():
    lines = loop.code_sources("t", 37, 6, 1.8)
    assert [float(line.split()[-1]) for line in lines] == [1.8, 0, 1.8, 0, 0, 1.8]
    with pytest.raises(ValueError):
        loop.code_sources("b", 8, 3, 1.8)


def test_only_a_failed_gmin_attempt_is_forgiven():
    attempt = ("Note: Starting dynamic gmin stepping\n\nError: 1.4e+154, 2 out of range for ^\n"
               "    in line b.xpump.xrfilter_p.brbody\n\nWarning: Dynamic gmin stepping failed\n")
    assert not spice.ERROR.search(spice.GMIN_ATTEMPT.sub("", attempt + "Note: True gmin stepping completed\n"))
    assert spice.ERROR.search(spice.GMIN_ATTEMPT.sub("", "Error: 1.4e+154, 2 out of range for ^\n"))
    assert spice.ERROR.search(spice.GMIN_ATTEMPT.sub("", attempt + "Error: no such vector\n"))


def test_last_cycle_mean_removes_the_ripple():
    period = 1 / 46.9e6
    time = np.linspace(0, 3 * period, 30001)
    value = 0.8 + 0.1 * np.sin(2 * np.pi * 3e9 * time) + 0.02 * (time > 2 * period)
    assert loop.last_cycle_mean(time, value, period) == pytest.approx(0.82, abs=2e-3)
    with pytest.raises(waveform.MeasurementError):
        loop.last_cycle_mean(time[:1], value[:1], period)


def test_run_length_follows_the_model():
    period = 1 / 46.9e6
    assert loop.run_length(400e-9, period) == 24 + 10
    assert loop.run_length(800e-9, period) == 47 + 10
    with pytest.raises(ValueError):
        loop.run_length(-1e-9, period)


def first_step_failure(tmp_path, failing):
    """A stand-in for ngspice whose first failing runs leave the log that a failed first time step leaves."""
    decks = []

    def run(corner, name, deck):
        decks.append(deck)
        if len(decks) <= failing:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.\n")
            raise spice.SimulationError("ngspice printed 'Timestep too small'")
        (tmp_path / f"{name}_0.txt").write_text(" time v(fb)\n 0 0\n 1e-9 1.8\n")
        return ""

    return run, decks


def test_a_failed_first_time_step_moves_on_to_source_stepping(tmp_path, monkeypatch):
    run, decks = first_step_failure(tmp_path, failing=1)
    monkeypatch.setattr(spice, "run", run)
    table = loop.transients(Corner(tmp_path), "free", [], [[]], "1n", "1p", ["v(fb)"])[0]
    assert table["v(fb)"][-1] == pytest.approx(1.8)
    assert len(decks) == 2
    assert "gminsteps=0" not in decks[0] and ".option gminsteps=0" in decks[1]


def test_every_solver_failing_the_first_step_fails(tmp_path, monkeypatch):
    run, decks = first_step_failure(tmp_path, failing=3)
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="no solver"):
        loop.transients(Corner(tmp_path), "free", [], [[]], "1n", "1p", ["v(fb)"])
    assert len(decks) == 3 and ".option gmin=1e-13" in decks[2]


def test_other_failures_are_not_retried(tmp_path, monkeypatch):
    decks = []

    def run(corner, name, deck):
        decks.append(deck)
        (tmp_path / f"{name}.log").write_text("Timestep too small at 3.2e-09\n")
        raise spice.SimulationError("ngspice printed 'Timestep too small'")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        loop.transients(Corner(tmp_path), "free", [], [[]], "1n", "1p", ["v(fb)"])
    assert len(decks) == 1

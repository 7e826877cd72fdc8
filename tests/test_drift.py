import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from sahclk import divider, drift, spice
from sahclk.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "drift"
CHANNEL = 1.5e9


# Case list

def test_every_corner_supply_reference_and_direction_once():
    chosen = drift.cases()
    assert len(chosen) == 24
    assert len({case.name for case in chosen}) == 24
    assert {(case.searched, case.walked) for case in chosen} == {(-40, 125), (125, -40)}
    assert {case.process for case in chosen} == {"tt", "ss", "ff"}
    assert {case.vdd for case in chosen} == {1.71, 1.89}
    assert {case.channel for case in chosen} == {32 * 45.8e6, 32 * 48.0e6}
    assert chosen[0].name == "tt_1v71_45p8mhz_m40c_to_125c"
    assert chosen[1].name == "tt_1v71_45p8mhz_125c_to_m40c"


def test_passive_corners_follow_the_device_corner():
    assert drift.settings("ss", 1.71, 125) == {"process": "ss", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high"}
    assert drift.settings("ff", 1.89, -40)["res"] == "low"
    assert drift.settings("tt", 1.89, -40)["cap"] == "typical"
    with pytest.raises(KeyError):
        drift.settings("sf", 1.8, 27)


def test_a_corner_anywhere_has_its_own_models_supply_and_temperature(tmp_path):
    corner = spice.Corner.anywhere("ss_1v71_125c", drift.settings("ss", 1.71, 125), tmp_path, "netlist")
    assert "parameters_fet_ss.spice" in corner.header
    assert "res_high__cap_high.spice" in corner.header
    assert "parameters_res_high.spice" in corner.header
    assert ".temp 125" in corner.header.split("\n")
    assert ".param vdd=1.71" in corner.header.split("\n")
    assert ".param fref" not in corner.header
    assert (corner.vdd, corner.temp, corner.netlist, corner.folder) == (1.71, 125, "netlist", tmp_path)


# Margin

def test_margin_takes_the_nearer_edge_on_either_side():
    # 2 % to the low edge and 4 % to the high one, then the other way round
    assert drift.margin(CHANNEL, 1.47e9, 1.56e9) == pytest.approx(2.0, abs=1e-9)
    assert drift.margin(CHANNEL, 1.44e9, 1.53e9) == pytest.approx(2.0, abs=1e-9)


def test_a_channel_outside_the_range_is_negative_on_either_side():
    assert drift.margin(CHANNEL, 1.53e9, 1.6e9) == pytest.approx(-2.0, abs=1e-9)
    assert drift.margin(CHANNEL, 1.4e9, 1.485e9) == pytest.approx(-1.0, abs=1e-9)


def test_a_garbled_range_fails():
    for low, high in ((1.56e9, 1.47e9), (float("nan"), 1.56e9), (1.47e9, float("inf")), (0.0, 1.56e9), (-1.0, 1.56e9)):
        with pytest.raises(MeasurementError):
            drift.margin(CHANNEL, low, high)
    with pytest.raises(MeasurementError):
        drift.margin(0.0, 1.47e9, 1.56e9)


def test_least_over_cases_in_either_order():
    margins = [(1.5, "first"), (-2.5, "second"), (0.5, "third")]
    assert drift.least(margins) == (-2.5, "second")
    assert drift.least(reversed(margins)) == (-2.5, "second")
    with pytest.raises(MeasurementError):
        drift.least([])
    with pytest.raises(MeasurementError):
        drift.least([(1.0, "first"), (float("nan"), "second")])


# Stairs

def test_stairs_run_from_the_start_to_beyond_the_channel():
    frequencies = drift.stairs(1.8e9, CHANNEL, -1)
    assert frequencies[0] == 1.8e9
    assert frequencies[1] / 1.8e9 == pytest.approx(1 - divider.STEP, abs=1e-12)
    assert frequencies[-1] / CHANNEL == pytest.approx(1 - drift.BEYOND, abs=1e-12)
    assert all(later < earlier for earlier, later in zip(frequencies, frequencies[1:]))
    assert frequencies[-2] / CHANNEL > 1 - drift.BEYOND
    # From the channel itself, two steps of 1.5 % reach 3 % past it
    assert [value / CHANNEL for value in drift.stairs(CHANNEL, CHANNEL, +1)] == pytest.approx([1.0, 1.015, 1.03], abs=1e-12)


def test_a_side_whose_end_is_behind_the_start_is_the_start_alone():
    assert drift.stairs(1.8e9, CHANNEL, +1) == [1.8e9]
    assert drift.stairs(1.2e9, CHANNEL, -1) == [1.2e9]
    assert drift.stairs(1.46e9, CHANNEL, -1) == [1.46e9]
    assert len(drift.stairs(1.2e9, CHANNEL, +1)) > 10


def test_garbled_stairs_fail():
    with pytest.raises(ValueError):
        drift.stairs(1.5e9, CHANNEL, 0)
    with pytest.raises(MeasurementError):
        drift.stairs(float("nan"), CHANNEL, -1)
    with pytest.raises(MeasurementError):
        drift.stairs(1.5e9, -CHANNEL, +1)


# One case on a made-up divider

class MadeUpRuns:
    """Free-running rings 20 % faster hot, whose lock range is 10 % either side of twice their frequency."""

    def __init__(self, reference):
        self.target, self.starts = 16 * reference, {}

    def free_running(self, process, vdd, temp, code):
        # At the cold end code 20 runs 2 % above the search's target and code 19 3 % below
        cold = self.target * (1.02 + 0.05 * (code - 20))
        return cold * (1.2 if temp == 125 else 1.0)

    def walks(self, case, code, start):
        self.starts[code] = start
        return [{"edge": 0.9 * start, "held": False}, {"edge": 1.1 * start, "held": False}]


def test_search_at_one_end_and_lock_range_at_the_other():
    cold_to_hot, hot_to_cold = [case for case in drift.cases()[:2]]
    runs = MadeUpRuns(cold_to_hot.reference)
    result = drift.measure(cold_to_hot, runs)
    assert list(result["codes"]) == [20]
    assert runs.starts[20] / cold_to_hot.channel == pytest.approx(1.2 * 1.02, abs=1e-12)
    # Hot, the ring's range starts 22.4 % above the channel
    assert result["margin"][0] == pytest.approx(100 * (1 - 0.9 * 1.2 * 1.02), abs=1e-9)
    assert result["margin"][1] == 20

    # Hot, code 17 runs 4.4 % above the target and code 16 1.6 % below
    runs = MadeUpRuns(hot_to_cold.reference)
    result = drift.measure(hot_to_cold, runs)
    assert list(result["codes"]) == [17]
    entry = result["codes"][17]
    assert entry["free_searched"] / entry["free_walked"] == pytest.approx(1.2, abs=1e-12)
    assert result["margin"][0] == pytest.approx(100 * (1.1 * 0.87 - 1), abs=1e-9)


def test_a_failed_case_fails_the_whole(monkeypatch):
    class FailingRuns(MadeUpRuns):
        def __init__(self, netlist, folder, workers):
            super().__init__(45.8e6)

        def walks(self, case, code, start):
            if case.walked == -40:
                raise MeasurementError("the divider is not locked at the channel")
            return super().walks(case, code, start)

        def close(self):
            pass

    monkeypatch.setattr(drift, "Runs", FailingRuns)
    with pytest.raises(MeasurementError):
        drift.measure_all(drift.cases()[:2], "", "")
    results = drift.measure_all(drift.cases()[:1], "", "")
    assert len(results) == 1 and list(results[0]["codes"]) == [20]


def test_a_side_behind_its_end_is_not_run(monkeypatch, tmp_path):
    run = []

    def made_up_walk(corner, code, start, channel, side, name):
        run.append(side)
        return {"edge": start * (1 + side * 0.05), "held": False}

    monkeypatch.setattr(drift, "walk", made_up_walk)
    runs = drift.Runs("", tmp_path)
    try:
        case = drift.cases()[0]
        low, high = runs.walks(case, 20, 1.2 * case.channel)
        assert run == [-1] and (high["edge"] / case.channel, high["held"]) == (1.2, True)
        assert low["edge"] / case.channel == pytest.approx(1.2 * 0.95, abs=1e-12)
        run.clear()
        low, high = runs.walks(case, 20, 0.8 * case.channel)
        assert run == [+1] and (low["edge"] / case.channel, low["held"]) == (0.8, True)
        run.clear()
        runs.walks(case, 20, case.channel)
        assert sorted(run) == [-1, 1]
    finally:
        runs.close()


# Netlist

def test_the_extracted_divider_passes():
    netlist = (CASES / "cells_extracted.spice").read_text()
    drift.extracted_divider(netlist, CASES / "config.toml", ROOT)


def test_a_schematic_divider_or_a_missing_cell_fails():
    for name in ("cells_schematic.spice", "cells_no_bias.spice"):
        with pytest.raises(MeasurementError):
            drift.extracted_divider((CASES / name).read_text(), CASES / "config.toml", ROOT)
    with pytest.raises(MeasurementError):
        drift.extracted_divider("", CASES / "config.toml", ROOT)


def test_a_divider_without_layout_or_extracted_netlist_fails():
    netlist = (CASES / "cells_extracted.spice").read_text()
    for name in ("no_layout.toml", "missing_extracted.toml"):
        with pytest.raises(MeasurementError):
            drift.extracted_divider(netlist, CASES / name, ROOT)
    with pytest.raises(FileNotFoundError):
        drift.extracted_divider(netlist, CASES / "no_such.toml", ROOT)


def test_the_project_configuration_draws_the_divider():
    import tomllib
    configuration = tomllib.loads((ROOT / "signoff" / "sahclk.toml").read_text())
    entry = next(cell for cell in configuration["cell"] if cell["name"] == "ilfd")
    assert "layout" in entry and "extracted" in entry
    bench = next(bench for bench in configuration["bench"] if bench["name"] == "ilfd_drift")
    assert bench["no_corners"] and bench["minutes"] >= 50
    assert set(bench["cell"]) == {"ilfd", "bias"}


def test_the_bench_fails_without_the_extracted_divider(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_NETLIST=str(CASES / "cells_schematic.spice"))
    done = subprocess.run([sys.executable, "benches/ilfd_drift.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and "Error" in done.stderr
    assert "drift_margin_min_pct" not in done.stdout
    del environment["SIGNOFF_NETLIST"]
    done = subprocess.run([sys.executable, "benches/ilfd_drift.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and "signoff" in done.stderr


# Bias cell in place of the ideal source

def test_the_bias_cell_feeds_the_divider():
    corner = SimpleNamespace(vdd=1.8, netlist=(CASES / "cells_extracted.spice").read_text())
    lines, _ = divider.biased_circuit(corner, 21, 0.9, [1.5e9])
    assert not any(line.startswith("Iilfd") for line in lines)
    assert "Xbias vdd iref_cp iref_vco iref_ilfd iref_buf vdd 0 bias" in lines
    assert "Vbias iref_ilfd ibias 0" in lines
    assert any(line.startswith("Xilfd ") and " ibias " in line for line in lines)
    assert "Vdd vdd 0 1.8" in lines and "Vilfd vdd_ilfd 0 1.8" in lines

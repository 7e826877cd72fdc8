import importlib.util
import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "benches" / "logic"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plant = load(FOLDER / "plant.py", "logic_plant")
generate = load(FOLDER / "generate.py", "logic_generate")
bench = load(ROOT / "benches" / "logic.py", "logic_bench")


def write_params(folder, corner="tt", digest="0" * 64, **changes):
    """A parameter file with a 1 % trim step and bands 2.5 % apart, each rising 10 % over the window."""
    data = {
        "corner": corner, "vdd": 1.8, "hold_share": 0.471, "cells_sha256": digest,
        "divider_free_running_hz": [0.6e9 * 1.01 ** code for code in range(64)],
        "band_vctrl_v": [0.4, 0.7, 1.0, 1.3],
        "band_frequency_hz": [[1.3e9 * 1.025 ** band * (1 + 0.1 * (v - 0.4) / 0.9) for v in (0.4, 0.7, 1.0, 1.3)]
                              for band in range(8)],
    } | changes
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / f"{corner}.json").write_text(json.dumps(data))
    return plant.Parameters(corner, folder)


# Synthesis
def test_rtl_synthesises_without_latches_or_driver_warnings():
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    done = subprocess.run(["yosys", "-p", f"read_slang {sources}; synth -top sahclk_logic; check -assert; stat"],
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-3000:]
    assert "Build succeeded: 0 errors, 0 warnings" in log
    for line in log.splitlines():
        lowered = line.lower()
        assert not ("warning" in lowered and ("driver" in lowered or "unknown" in lowered or "latch" in lowered)), line
    assert "DLATCH" not in log.split("Printing statistics")[-1]
    assert "$_DFF" in log.split("Printing statistics")[-1]


def test_rtl_compiles_in_icarus(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    done = subprocess.run(["iverilog", "-g2012", "-s", "sahclk_logic", "-o", str(tmp_path / "logic.vvp"), *sources],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "error" not in done.stderr.lower()


def test_rtl_has_no_initial_blocks_and_one_module_a_file():
    for path in (ROOT / "rtl").glob("*.sv"):
        text = path.read_text()
        assert "initial" not in text.split(), path
        assert text.count("\nmodule ") + text.startswith("module ") == 1, path


# Cell digest
def test_digest_has_a_known_value_and_follows_every_cell():
    texts = {cell: f"* {cell}\n" for cell in generate.CELLS} | {"ilfd.layout": "# drawn\n"}
    # A comment-only cell adds only its name, and the layout script follows whole: sha256sum of the
    # seven names, one a line, in the order of the list, then "ilfd.layout" and the script
    first = generate.cells_digest(texts)
    assert first == "97c9f7b845521bc7979594db86ca85d53b5396a56f06b2c7fc2fee6daa0712c4"
    for cell in generate.CELLS:
        assert generate.cells_digest(texts | {cell: texts[cell] + "R1 a b 1k\n"}) != first
    assert generate.cells_digest(texts | {"ilfd.layout": "# drawn\nRAILS = {}\n"}) != first
    with pytest.raises(KeyError):
        generate.cells_digest({cell: texts[cell] for cell in generate.CELLS[1:]} | {"ilfd.layout": ""})
    with pytest.raises(KeyError):
        generate.cells_digest({cell: texts[cell] for cell in generate.CELLS})


def test_digest_ignores_comments_and_spacing_only():
    texts = {cell: f".subckt {cell} a b\nR1 a b 1k\n.ends {cell}\n" for cell in generate.CELLS}
    texts["ilfd.layout"] = "# drawn\n"
    first = generate.cells_digest(texts)
    commented = texts | {"ilfd": "* divider\n.subckt ilfd a b\n* load\nR1  a b   1k ; trim\n.ends ilfd\n"}
    assert generate.cells_digest(commented) == first
    assert generate.cells_digest(texts | {"ilfd": ".subckt ilfd a b\nR1 a b 2k\n.ends ilfd\n"}) != first
    assert generate.cells_digest(texts | {"ilfd": ".subckt ilfd a b\nR1 a\n+ b 1k\n.ends ilfd\n"}) == first


def test_stale_parameters_are_found(tmp_path):
    for cell in generate.CELLS:
        (tmp_path / "cells").mkdir(exist_ok=True)
        (tmp_path / "cells" / f"{cell}.spice").write_text(f"* {cell}\n")
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "ilfd.py").write_text("# drawn\n")
    digest = generate.cells_digest(generate.cell_texts(tmp_path))
    write_params(tmp_path / "params", "tt", digest)
    write_params(tmp_path / "params", "ss_hot", digest)
    assert bench.stale_parameters(["tt", "ss_hot"], tmp_path, tmp_path / "params") == []
    (tmp_path / "cells" / "ilfd.spice").write_text("* ilfd, redesigned\nR1 a b 1k\n")
    assert bench.stale_parameters(["tt", "ss_hot"], tmp_path, tmp_path / "params") == ["tt", "ss_hot"]
    (tmp_path / "cells" / "ilfd.spice").write_text("* ilfd\n")
    assert bench.stale_parameters(["tt", "ss_hot"], tmp_path, tmp_path / "params") == []
    (tmp_path / "layout" / "ilfd.py").write_text("# drawn again\n")
    assert bench.stale_parameters(["tt", "ss_hot"], tmp_path, tmp_path / "params") == ["tt", "ss_hot"]


# Parameter files
def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(plant.ParameterError):
        plant.Parameters("tt", tmp_path)
    (tmp_path / "tt.json").write_text("{not json")
    with pytest.raises(plant.ParameterError):
        plant.Parameters("tt", tmp_path)
    with pytest.raises(plant.ParameterError):
        write_params(tmp_path, divider_free_running_hz=[0.7e9] * 63)
    with pytest.raises(plant.ParameterError):
        write_params(tmp_path, corner="ss_hot").__class__("tt", tmp_path)
    falling = [[1.5e9, 1.4e9, 1.3e9, 1.2e9]] * 8
    with pytest.raises(plant.ParameterError):
        write_params(tmp_path, band_frequency_hz=falling)


def test_band_curve_and_hold_level(tmp_path):
    params = write_params(tmp_path)
    assert params.hold == pytest.approx(0.8478)
    assert params.oscillator(0, 0.55) == pytest.approx(1.3e9 * (1 + 0.1 * 0.15 / 0.9))
    assert params.oscillator(2, 1.3) == pytest.approx(1.3e9 * 1.025 ** 2 * 1.1)
    assert params.slope(0, 0.85) == pytest.approx(0.13e9 / 0.9)


# Plant
def test_feedback_follows_the_block_that_drives_it(tmp_path):
    params = write_params(tmp_path)
    model = plant.Plant(params, 46.9e6)
    assert model.feedback(0.0, 0, 0, 0, 10, 3) == 0
    assert model.feedback(0.0, 1, 0, 1, 10, 3) == pytest.approx(0.6e9 * 1.01 ** 10 / 16)
    # Settled oscillator, inside the divider's lock range: the tank by 32
    model.controls(0.0, 1, 1)
    code = 20
    tank = params.oscillator(3, params.hold)
    assert abs(tank / 2 / (0.6e9 * 1.01 ** code) - 1) < plant.LOCK_RANGE
    assert model.feedback(1e-3, 1, 1, 1, code, 3) == pytest.approx(tank / 32)
    # Just after vco_en the varactor bias still settles, so the tank runs low
    assert model.feedback(0.0, 1, 1, 1, code, 3) == pytest.approx(tank * (1 - plant.SETTLE_DROP) / 32)
    # Outside the lock range, or with injection off, the divider free-runs
    assert model.feedback(1e-3, 1, 1, 1, 5, 3) == pytest.approx(0.6e9 * 1.01 ** 5 / 16)
    assert model.feedback(1e-3, 1, 1, 0, code, 3) == pytest.approx(0.6e9 * 1.01 ** code / 16)


def test_dead_oscillator_and_unlocked_divider(tmp_path):
    params = write_params(tmp_path)
    model = plant.Plant(params, 46.9e6)
    model.vco_dead, model.dead_offset = True, 0.001
    model.controls(0.0, 1, 1)
    assert model.feedback(1e-3, 1, 1, 1, 20, 3) == pytest.approx(46.9e6 * 1.001)
    assert model.feedback(1e-3, 1, 0, 1, 20, 3) == pytest.approx(0.6e9 * 1.01 ** 20 / 16)

    # A live oscillator with a pulled divider: free-running off the target, held within its lock range
    model = plant.Plant(params, 46.9e6, pulled_offset=0.005)
    model.controls(0.0, 1, 1)
    tank = params.oscillator(3, params.hold)
    assert abs(params.oscillator(0, params.hold) / 2 / (16 * 46.9e6 * 1.005) - 1) > plant.LOCK_RANGE
    assert model.feedback(1e-3, 1, 1, 1, 5, 0) == pytest.approx(46.9e6 * 1.005)
    assert model.feedback(1e-3, 1, 0, 1, 5, 0) == pytest.approx(0.6e9 * 1.01 ** 5 / 16)
    model.pulled_offset = tank / 2 / (16 * 46.9e6) - 1 + 0.02
    assert model.feedback(1e-3, 1, 1, 1, 5, 3) == pytest.approx(tank / 32)

    model = plant.Plant(params, 46.9e6)
    model.controls(0.0, 1, 1)
    tank = params.oscillator(3, params.hold)
    model.unlock(-0.008)
    assert model.feedback(1e-3, 1, 1, 1, 20, 3) == pytest.approx(tank * 0.992 / 32)
    model.vctrl = 1.2
    assert model.feedback(2e-3, 1, 1, 1, 20, 3) == pytest.approx(tank * 0.992 / 32)
    # A new calibration turns the oscillator off, which ends the forced unlock
    model.controls(3e-3, 0, 1)
    model.controls(4e-3, 1, 1)
    assert model.feedback(5e-3, 1, 1, 1, 20, 3) == pytest.approx(tank / 32)


def test_detector_slips_with_the_sign_of_the_error(tmp_path):
    params = write_params(tmp_path)
    for phase, expected in ((0.3, 0.3), (1.3, 0.3), (2.7, 0.7), (-1.3, -0.3), (-0.4, -0.4)):
        model = plant.Plant(params, 46.9e6)
        model.controls(0.0, 1, 0)
        model.reference_edge(0.0, 3, 0, 1)
        model.reference_edge(0.0, 3, phase, 1)
        assert model.error == pytest.approx(expected)
    model = plant.Plant(params, 46.9e6)
    assert model.reference_edge(0.0, 3, 5.5, 0) is True
    assert model.error == 0


def test_held_line_recovers_toward_the_hold_level_from_either_rail(tmp_path):
    params = write_params(tmp_path)
    tau = plant.HOLD_TIME_CONSTANT
    for rail in (0.0, 1.8):
        model = plant.Plant(params, 46.9e6)
        model.run_to_rail(rail)
        # Tracking leaves a pinned line at its rail, outside the window
        model.controls(0.0, 1, 0)
        model.reference_edge(0.0, 3, 0, 1)
        model.reference_edge(0.0, 3, 0.3, 1)
        assert model.vctrl == rail
        # Hold rises: the first edge keeps the rail, and one time constant later 1/e of the error is left
        model.controls(1e-6, 0, 1)
        assert model.vctrl == rail
        model.controls(1e-6 + tau / 2, 0, 1)
        model.controls(1e-6 + tau, 0, 1)
        assert (model.vctrl - params.hold) / (rail - params.hold) == pytest.approx(math.exp(-1), abs=1e-9)
        model.controls(1e-6 + 10 * tau, 0, 1)
        assert abs(model.vctrl - params.hold) * 1e3 == pytest.approx(abs(rail - params.hold) * 1e3 * math.exp(-10), abs=1e-6)
    # The recovery is fast enough that 459 cycles at 48 MHz leave less than a tenth of a count
    assert 0.95 * math.exp(-459 / 48e6 / tau) < 4e-3


def test_released_line_keeps_its_value_and_a_new_hold_starts_afresh(tmp_path):
    params = write_params(tmp_path)
    model = plant.Plant(params, 46.9e6)
    model.run_to_rail(0.0)
    model.controls(0.0, 0, 1)
    model.controls(plant.HOLD_TIME_CONSTANT, 0, 1)
    held = model.vctrl
    # Released for a long time, then held again: no recovery is counted over the released span
    model.controls(1.0, 0, 0)
    assert model.vctrl == held
    model.controls(2.0, 0, 1)
    assert model.vctrl == held
    # Once held, the line follows the loop again
    model.controls(2.0, 1, 0)
    model.reference_edge(0.0, 3, 0, 1)
    model.reference_edge(0.0, 3, 0.3, 1)
    assert model.vctrl > held


def closed_loop(params, fref, band, cycles):
    """The plant alone, fb edges integrated cycle by cycle against an ideal reference."""
    model = plant.Plant(params, fref)
    model.controls(0.0, 1, 0)
    code = int(np.argmin(np.abs(params.divider - 16 * fref)))
    fb_phase, errors = 0.0, []
    for edge in range(1, cycles + 1):
        frequency = model.feedback(edge / fref + 1e-3, 1, 1, 1, code, band)
        fb_phase += frequency / fref
        ok = model.reference_edge(fb_phase, band, edge, 1)
        errors.append((model.error, ok))
    return model, errors


def test_loop_locks_where_the_band_crosses_the_channel(tmp_path):
    params = write_params(tmp_path)
    fref = 46.9e6
    band = 5
    # Band 5 crosses 32 x 46.9 MHz at a known voltage on its straight curve
    expected = 0.4 + 0.9 * (32 * fref / (1.3e9 * 1.025 ** band) - 1) / 0.1
    assert 0.4 < expected < 1.3
    model, errors = closed_loop(params, fref, band, 300)
    assert model.vctrl == pytest.approx(expected, abs=2e-3)
    assert all(abs(error) < 1e-3 and ok for error, ok in errors[-50:])
    assert not all(ok for _, ok in errors[:5])


def test_loop_rails_when_the_band_cannot_reach(tmp_path):
    params = write_params(tmp_path)
    model, errors = closed_loop(params, 46.9e6, 7, 300)
    assert model.vctrl == pytest.approx(plant.WINDOW[0])
    model, errors = closed_loop(params, 46.9e6, 0, 300)
    assert model.vctrl == pytest.approx(plant.WINDOW[1])
    assert not all(ok for _, ok in errors[-50:])


# Bench summary
def planned(names=("case0", "case1"), limit=2000):
    return [{"corner": "tt", "name": name, "fref_mhz": 46.9, "build": "default", "limit_cycles": limit}
            for name in names]


def results(passed=(True, False), unknown=(), complete=True, cycles=1400):
    cases = [{"corner": "tt", "name": f"case{index}", "fref_mhz": 46.9, "passed": ok,
              "failures": [] if ok else ["no lock within 30 us"], "figures": {"lock_us": 21.2, "cycles": cycles}}
             for index, ok in enumerate(passed)]
    return {"reset": {"unknown_outputs": list(unknown)}, "cases": cases, "complete": complete}


def test_summary_counts_failures_and_unknown_outputs():
    lines = bench.summary(planned(("case0", "case1", "case2")), results((True, False, False), ("locked",)), ["ff_cold"])
    assert "failures = 3" in lines
    assert "unknown_outputs = 1" in lines
    assert "cases = 3" in lines
    assert any("case tt case1" in line and "FAIL no lock" in line for line in lines)
    assert bench.summary(planned(("case0",)), results((True,)), [])[-2:] == ["failures = 0", "unknown_outputs = 0"]


def test_summary_fails_a_planned_case_that_never_ran_and_one_that_was_not_planned():
    lines = bench.summary(planned(("case0", "case1", "case9")), results((True, True)), [])
    assert "failures = 1" in lines and any("case9: FAIL planned but never ran" in line for line in lines)
    lines = bench.summary(planned(("case0",)), results((True, True)), [])
    assert "failures = 1" in lines and any("case1: FAIL ran but was not planned" in line for line in lines)
    # The same case twice is an error, whatever its verdicts
    twice = results((True,))
    twice["cases"].append(dict(twice["cases"][0]))
    with pytest.raises(RuntimeError):
        bench.summary(planned(("case0",)), twice, [])


def test_summary_fails_a_case_past_its_cycle_limit_or_without_a_count():
    assert "failures = 2" in bench.summary(planned(limit=1000), results((True, True), cycles=1001), [])
    assert "failures = 0" in bench.summary(planned(limit=1000), results((True, True), cycles=1000), [])
    uncounted = results((True,))
    del uncounted["cases"][0]["figures"]["cycles"]
    assert "failures = 1" in bench.summary(planned(("case0",)), uncounted, [])


def test_summary_refuses_an_incomplete_run_or_no_case():
    with pytest.raises(RuntimeError):
        bench.summary(planned(), results(complete=False), [])
    with pytest.raises(RuntimeError):
        bench.summary(planned(), {"cases": [], "complete": True}, [])
    with pytest.raises(RuntimeError):
        bench.summary([], results((True,)), [])


# Planned cases
def test_every_planned_case_has_a_body_a_limit_and_a_unique_name(monkeypatch):
    monkeypatch.syspath_prepend(str(FOLDER))
    testbench = load(FOLDER / "testbench.py", "logic_testbench")
    for corner in ("tt", "ss_hot", "ff_cold"):
        cases = testbench.case_plan.cases(corner)
        assert len({case.name for case in cases}) == len(cases)
        for case in cases:
            assert case.body in testbench.BODIES, case.name
            assert case.limit_cycles > 0 and case.build in testbench.case_plan.BUILDS
    names = {case.name for case in testbench.case_plan.cases("tt")}
    assert {"reference_48p5mhz", "acquisition_never_locks", "lock_window_31", "loss_counted_once_without_relock",
            "clear_meets_new_event", "enable_dropped_in_each_step"} <= names


def test_out_of_range_flags_follow_the_plant_rules(tmp_path, monkeypatch):
    # Code 0 at 0.6 GHz and 1 % steps, bands 2.5 % apart from 1.3 GHz at 0.4 V
    monkeypatch.syspath_prepend(str(FOLDER))
    plan = load(FOLDER / "plan.py", "logic_plan")
    params = write_params(tmp_path)
    assert plan.trim_window() == 64
    assert plan.out_of_range_flags(params, 0.55e9 / 16, 0) == ("ilfd_fail",)
    assert plan.out_of_range_flags(params, 0.6e9 * 1.01 ** 70 / 16, 7) == ("ilfd_fail",)
    band0 = params.oscillator(0, params.hold)
    assert plan.out_of_range_flags(params, band0 / 32 * 0.95, 0) == ("band_fail",)
    assert plan.out_of_range_flags(params, band0 / 32 * 0.90, 0) == ("vco_fail",)
    band7 = params.oscillator(7, params.hold)
    assert plan.out_of_range_flags(params, band7 / 32 * 1.05, 7) == ("band_fail",)
    assert plan.out_of_range_flags(params, band7 / 32 * 1.12, 7) == ("vco_fail",)


def test_out_of_range_flags_count_a_code_that_reaches_the_window_by_phase(tmp_path, monkeypatch):
    # The code below the range's edge runs 0.5 % under the target, so its count reaches 64 by
    # phase and the search can end there with every count flat, or one code up in the band's range
    monkeypatch.syspath_prepend(str(FOLDER))
    plan = load(FOLDER / "plan.py", "logic_plan")
    params = write_params(tmp_path)
    half = params.oscillator(0, params.hold) / 2
    edge = next(code for code, hertz in enumerate(params.divider) if abs(half - hertz) <= 0.085 * half)
    fref = params.divider[edge - 1] * 1.005 / 16
    assert plan.out_of_range_flags(params, fref, 0) == ("band_fail", "vco_fail")
    # 2 % under the target the lower code can no longer reach the window
    fref = params.divider[edge - 1] * 1.02 / 16
    assert plan.out_of_range_flags(params, fref, 0) == ("band_fail",)


def test_trim_window_from_a_garbled_sequencer_fails(tmp_path, monkeypatch):
    monkeypatch.syspath_prepend(str(FOLDER))
    plan = load(FOLDER / "plan.py", "logic_plan")
    (tmp_path / "sequencer.sv").write_text("module sequencer; localparam int TrimWin = 64; endmodule\n")
    with pytest.raises(ValueError):
        plan.trim_window(tmp_path / "sequencer.sv")


# Mutants
mutants = load(FOLDER / "mutants.py", "logic_mutants")


def test_every_mutant_applies_once_to_the_rtl_as_it_is():
    listed = mutants.load()
    assert len(listed) >= 25
    for mutant in listed:
        text = (ROOT / mutant["file"]).read_text()
        changed = mutants.mutate(text, mutant)
        difference = [pair for pair in zip(text.split("\n"), changed.split("\n")) if pair[0] != pair[1]]
        assert difference == [(mutant["find"], mutant["replace"])], mutant["name"]


def test_a_mutant_that_does_not_apply_is_refused():
    text = "a\n  b\nc\n  b\n"
    with pytest.raises(mutants.MutantError):
        mutants.mutate(text, {"name": "twice", "file": "x", "find": "  b", "replace": "  d"})
    with pytest.raises(mutants.MutantError):
        mutants.mutate(text, {"name": "absent", "file": "x", "find": "e", "replace": "f"})
    with pytest.raises(mutants.MutantError):
        mutants.mutate(text, {"name": "same", "file": "x", "find": "a", "replace": "a"})
    with pytest.raises(mutants.MutantError):
        mutants.mutate(text, {"name": "third", "file": "x", "find": "  b", "replace": "  d", "occurrence": 3})
    assert mutants.mutate(text, {"name": "second", "file": "x", "find": "  b", "replace": "  d",
                                 "occurrence": 2}) == "a\n  b\nc\n  d\n"
    # Indentation is part of the line
    with pytest.raises(mutants.MutantError):
        mutants.mutate(text, {"name": "unindented", "file": "x", "find": "b", "replace": "d"})


def test_mutant_verdict_from_the_bench_lines():
    lines = "case tt a: pass\ncases = 5\nfailures = 2\nunknown_outputs = 0\n"
    assert mutants.verdict(lines, 0) == ("caught", 2)
    assert mutants.verdict(lines.replace("failures = 2", "failures = 0"), 0) == ("survived", 0)
    assert mutants.verdict(lines.replace("failures = 2", "failures = 0").replace("outputs = 0", "outputs = 3"), 0) == ("caught", 3)
    # An error, a missing count or no case says nothing about the bench
    assert mutants.verdict(lines, 1) == ("broken", None)
    assert mutants.verdict("cases = 5\nunknown_outputs = 0\n", 0) == ("broken", None)
    assert mutants.verdict(lines.replace("cases = 5", "cases = 0"), 0) == ("broken", None)
    assert mutants.verdict("failures = two\ncases = 5\nunknown_outputs = 0\n", 0) == ("broken", None)


def test_committed_parameters_say_where_they_came_from():
    for corner in ("tt", "ss_hot", "ff_cold"):
        data = json.loads((FOLDER / "params" / f"{corner}.json").read_text())
        assert data["generated_by"] == "benches/logic/generate.py"
        assert "Generated by benches/logic/generate.py" in data["note"]
        assert data["cells"] == list(generate.CELLS)
        assert len(data["cells_sha256"]) == 64
        assert math.isclose(data["hold_share"], 0.471)

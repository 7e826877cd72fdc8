import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("python_mutants", ROOT / "benches" / "python_mutants.py")
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)


def test_every_mutant_applies_once_to_the_code_as_it_is():
    listed = runner.load(runner.MUTANTS)
    assert len(listed) >= 24
    for mutant in listed:
        assert mutant["file"].startswith(("model/", "sahclk/"))
        text = (ROOT / mutant["file"]).read_text()
        changed = runner.mutate(text, mutant)
        difference = [pair for pair in zip(text.split("\n"), changed.split("\n")) if pair[0] != pair[1]]
        assert difference == [(mutant["find"], mutant["replace"])], mutant["name"]


def test_verdict_from_the_exit_status_and_summary():
    assert runner.verdict(1, "F\nFAILED tests/test_x.py::test_a\n1 failed, 40 passed in 2.31s\n") == ("caught", 1)
    assert runner.verdict(1, "=========== 2 failed, 3 passed, 1 warning in 0.50s ===========\n") == ("caught", 2)
    assert runner.verdict(0, "....\n248 passed, 2 warnings in 21.04s\n") == ("survived", 0)
    # Collection and import errors, setup errors, an empty run or a killed one say nothing about the tests
    assert runner.verdict(2, "ERROR tests/test_x.py\nInterrupted: 1 error during collection\n1 error in 0.41s\n") == ("broken", None)
    assert runner.verdict(1, "1 passed, 1 error in 0.30s\n") == ("broken", None)
    assert runner.verdict(1, "1 failed, 1 error in 0.30s\n") == ("caught", 1)
    assert runner.verdict(5, "no tests ran in 0.01s\n") == ("broken", None)
    assert runner.verdict(0, "3 skipped in 0.10s\n") == ("broken", None)
    assert runner.verdict(1, "") == ("broken", None)
    assert runner.verdict(None, "1 failed in 900.00s\n") == ("broken", None)
    # The last summary counts, not a test's own output that looks like one
    assert runner.verdict(0, "1 failed in 1.00s\n....\n5 passed in 2.00s\n") == ("survived", 0)


def test_a_mutant_that_does_not_apply_is_broken_without_a_run(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "pytest", lambda work: pytest.fail("ran the tests on a mutant that did not apply"))
    absent = {"name": "absent", "file": "model/noise.py", "find": "BAND = (1e3, 1e9)", "replace": "BAND = (1e3, 2e9)"}
    outcome, failed, note = runner.run(absent, tmp_path, source=ROOT)
    assert (outcome, failed) == ("broken", None) and "occurs 0 times" in note
    assert (tmp_path / "absent" / "model" / "noise.py").read_text() == (ROOT / "model" / "noise.py").read_text()
    outside = {"name": "outside", "file": "rtl/sequencer.sv", "find": "a", "replace": "b"}
    assert runner.run(outside, tmp_path, source=ROOT)[0] == "broken"
    unnamed_file = {"name": "unnamed_file", "find": "a", "replace": "b"}
    assert runner.run(unnamed_file, tmp_path, source=ROOT)[0] == "broken"


def test_runner_refuses_too_many_jobs_or_an_unknown_mutant(monkeypatch, tmp_path):
    monkeypatch.setattr(runner, "baseline", lambda folder: pytest.fail("ran the tests"))
    with pytest.raises(SystemExit):
        runner.main(["--jobs", "4", "--out", str(tmp_path / "mutants")])
    with pytest.raises(SystemExit):
        runner.main(["--jobs", "0", "--out", str(tmp_path / "mutants")])
    with pytest.raises(runner.MutantError):
        runner.main(["--only", "nomutant", "--out", str(tmp_path / "mutants")])

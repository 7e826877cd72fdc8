import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("corners", Path(__file__).resolve().parent.parent / "doc" / "corners.py")
corners = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(corners)


def write_run(root, corner, rows, commit="abc1234"):
    top = root / "build" / f"crossings-trim-{corner}"
    (top / "spec").mkdir(parents=True)
    (top / "commit").write_text(commit + "\n")
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},%,extracted" for row, where, value in rows]
    (top / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [(3.5, 1.25), (1.25, 3.5)])
def test_trim_section_takes_the_least_sample_in_either_order(tmp_path, monkeypatch, order):
    monkeypatch.setattr(corners, "ROOT", tmp_path)
    rows = [(corners.TRIM_ROW, f"ss_cold sample {index + 1}", value) for index, value in enumerate(order)]
    rows.append(("other_row", "ss_cold sample 1", -50))
    write_run(tmp_path, "ss_cold", rows)
    section, missing = corners.trim_section({})
    table = {line.split(" | ")[0].strip("| "): line.split(" | ")[1] for line in section.split("\n") if line.startswith("| ")}
    assert table["least cover_pct"] == "1.250"
    assert table["least sample"] == str(order.index(1.25) + 1)
    assert table["largest cover_pct"] == "3.500"
    assert table["samples under 2 %"] == "1"
    assert table["samples"] == "2"
    # Three crossings were not run
    assert missing == 3


def test_a_sample_without_a_figure_is_counted_as_failed(tmp_path, monkeypatch):
    monkeypatch.setattr(corners, "ROOT", tmp_path)
    write_run(tmp_path, "ff_hot_low", [(corners.TRIM_ROW, "ff_hot_low sample 1", "4.0"),
                                       (corners.TRIM_ROW, "ff_hot_low sample 2", "")])
    state, covers, commit = corners.trim_samples("ff_hot_low")
    assert state == "done" and covers == {1: 4.0, 2: None} and commit == "abc1234"
    section, _ = corners.trim_section({})
    assert "| failed samples | not run | 1 |" in section


def test_a_run_without_values_is_unfinished_and_no_run_is_not_run(tmp_path, monkeypatch):
    monkeypatch.setattr(corners, "ROOT", tmp_path)
    (tmp_path / "build" / "crossings-trim-ss_cold").mkdir(parents=True)
    assert corners.trim_samples("ss_cold")[0] == "unfinished"
    assert corners.trim_samples("ff_slow_passives")[0] == "not run"
    write_run(tmp_path, "ss_fast_passives", [("other_row", "ss_fast_passives sample 1", 1.0)])
    assert corners.trim_samples("ss_fast_passives")[0] == "failed"

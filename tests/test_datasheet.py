from pathlib import Path

import pytest

from sahclk import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"


def rows_by_name():
    return {row["name"]: row for row in datasheet.read_limits(CASES / "limits.toml")}


@pytest.mark.parametrize("name", ["values.csv", "values_reversed.csv"])
def test_worst_at_each_corner_in_either_order(name):
    rows, values = rows_by_name(), datasheet.read_values(CASES / name)
    assert datasheet.worst_by_corner(rows["error"], values["error"]) == {"tt": 12.5, "ss_hot": 30.0, "ff_cold": 20.0}
    # A row with both bounds takes the value nearer either bound: 3.8 at tt (0.2 from 4), 1.6 at ss_hot (0.1 from 1.5)
    assert datasheet.worst_by_corner(rows["window"], values["window"]) == {"tt": 3.8, "ss_hot": 1.6, "ff_cold": 2.5}
    assert datasheet.worst_by_corner(rows["mismatch"], values["mismatch"]) == {"tt": 41.0}


def test_margin_sign_follows_the_bound():
    rows = rows_by_name()
    assert round(datasheet.margin(rows["error"], 30.0), 6) == 20.0
    assert round(datasheet.margin(rows["error"], 60.0), 6) == -10.0
    assert round(datasheet.margin(rows["range"], 1.60) * 1e3) == 64
    assert round(datasheet.margin(rows["range"], 1.50) * 1e3) == -36
    assert round(datasheet.margin(rows["window"], 3.8) * 10) == 2


def test_table_shows_least_margin_and_unrun_rows():
    rows = datasheet.read_limits(CASES / "limits.toml")
    lines = datasheet.table(rows, datasheet.read_values(CASES / "values.csv"), "test run")
    by_row = {line.split(" | ")[0].lstrip("| ").split(" (`")[0]: line for line in lines[2:]}
    assert "| 12.5 | 30 | 20 | 20 ps |" in by_row["Error"]
    assert "| 0.064 GHz |" in by_row["Top"]
    assert "| 0.1 MHz |" in by_row["Bandwidth"]
    assert "| 9 ps |" in by_row["Error with mismatch"] and "worst of 20 mismatch samples" in by_row["Error with mismatch"]
    assert "no figure in this run" in by_row["Slack"]
    missed = datasheet.table(rows[:1], {"error": [("tt", 55.0)]}, "test run")[2]
    assert "-5 ps (missed)" in missed
    named = datasheet.table(rows[:1], {"error": [("tt", 5.0)]}, "test run", {"pfdcp": "own bench"})[2]
    assert named.startswith("| Error (`error`) |") and named.endswith("| own bench, test run |")
    by_name = datasheet.table(rows[:1], {"error": [("tt", 5.0)]}, "test run", {"pfdcp": "own bench", "error": "row's own"})[2]
    assert by_name.endswith("| row's own, test run |")


@pytest.mark.parametrize("name", ["values_bad_header.csv", "values_unknown_corner.csv", "values_not_a_number.csv",
                                  "values_nan.csv", "values_short_line.csv", "absent.csv"])
def test_garbled_values_fail(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / name)


@pytest.mark.parametrize("name", ["limits_no_bound.toml", "absent.toml"])
def test_garbled_limits_fail(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_limits(CASES / name)


def test_section_replaced_between_markers_only():
    text = "intro\n<!-- rows: start -->\nold\n<!-- rows: end -->\nafter\n"
    assert datasheet.replace_section(text, ["new"]) == "intro\n<!-- rows: start -->\nnew\n<!-- rows: end -->\nafter\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_section("no markers", ["new"])

"""The datasheet's table of rows: each row's worst figure at each corner, its limit and its least margin."""

import csv
import math
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
HEADER = ["row", "where", "value", "unit", "netlist"]

# What each bench's figures come from
SOURCES = {
    "vco": "`vco` bench, schematic",
    "ilfd": "`ilfd` bench, extracted divider in the loop's blocks",
    "pfdcp": "`pfdcp` bench, schematic",
    "model": "`model` bench, model fitted to the blocks (divider extracted)",
    "loop": "`loop` bench, transistors (divider extracted)",
    "logic": "`logic` bench, RTL in Icarus",
    "flow": "`flow` bench, the logic's routed layout",
    "search_count": "`search_count` bench, extracted divider with the schematic blocks of the search",
    # Rows whose source differs from the rest of their bench's, by row name
    "power": "`model` bench, supply currents of the schematic blocks with the divider extracted",
}


class DatasheetError(ValueError):
    """A limits file or a table of values that cannot be read as such."""


def read_limits(path):
    """The [[spec]] rows of a limits file, in order, each with at least a min or a max."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    rows = data.get("spec")
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    for row in rows:
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise DatasheetError(f"{path}: row {row.get('name', '?')} has no name, figure or bound")
    return rows


def read_values(path):
    """{row name: [(corner, value)]} from signoff's values.csv; a bad header, corner or number fails."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields")
        name, where, text = fields[:3]
        corner = where.split()[0] if where.split() else ""
        if corner not in CORNERS:
            raise DatasheetError(f"{path}:{number}: unknown corner in {where!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
        values.setdefault(name, []).append((corner, value))
    return values


def margin(row, value):
    """How far a value lies inside the row's bounds, in the row's unit; negative outside."""
    found = []
    if "max" in row:
        found.append(row["max"] - value)
    if "min" in row:
        found.append(value - row["min"])
    return min(found)


def worst_by_corner(row, entries):
    """{corner: the value with the least margin there} over every sample or point at that corner."""
    worst = {}
    for corner, value in entries:
        if corner not in worst or margin(row, value) < margin(row, worst[corner]):
            worst[corner] = value
    return worst


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return (f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}") + unit


def figure_text(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def table(rows, values, run, sources=None):
    """Markdown lines: every row with its limit, worst figure at each corner, least margin and source.

    sources names what each bench's figures come from, over SOURCES; a row's own name comes first.
    """
    sources = {**SOURCES, **(sources or {})}
    lines = ["| Row | Limit | tt | ss_hot | ff_cold | Least margin | Source |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        source = sources.get(row["name"], sources.get(bench, f"`{bench}` bench")) + f", {run}"
        worst = worst_by_corner(row, values.get(row["name"], []))
        cells = [figure_text(worst[corner]) if corner in worst else "" for corner in CORNERS]
        if not worst:
            status = "no figure in this run"
        else:
            least = min(margin(row, value) for value in worst.values())
            unit = f" {row['unit']}" if row.get("unit") else ""
            status = f"{figure_text(least)}{unit}" + (" (missed)" if least < 0 else "")
        if row.get("samples"):
            source += f", worst of {row['samples']} mismatch samples"
        about = row.get("about", row["name"]) + f" (`{row['name']}`" + (", stretch)" if row.get("stretch") else ")")
        lines.append("| " + " | ".join([about, limit_text(row), *cells, status, source]) + " |")
    return lines


def replace_section(text, lines, start="<!-- rows: start -->", end="<!-- rows: end -->"):
    """The document with the lines between its two markers replaced; a document without both fails."""
    first, last = text.find(start), text.find(end)
    if first < 0 or last < first:
        raise DatasheetError("the document has no rows section between its markers")
    return text[:first + len(start)] + "\n" + "\n".join(lines) + "\n" + text[last:]

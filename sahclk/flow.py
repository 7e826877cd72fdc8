"""Figures of the logic's OpenROAD flow, read from its own reports and metrics.

Every reader fails on a missing file, a missing figure or a line it cannot parse, so a flow that
stopped early or changed its report never reads as a pass.
"""

import json
import math
import re
from pathlib import Path

# The flow's corners: ss cells at 1.60 V hot and cold (at low supply the cells are slower cold)
# and ff cells at 1.95 V cold
CORNERS = ("slow", "cold", "fast")
SLOW = ("slow", "cold")

# OpenSTA's worst slack with no constrained path is a huge number, not an error
NO_PATH = 1e6


class FlowReportError(ValueError):
    """A report or metric that the flow should have written is missing or unreadable."""


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing flow report {path}")
    return path.read_text()


def corner_slack(path, corners=CORNERS):
    """{corner: (setup_ns, hold_ns)} from the hook's report, one line a corner, each corner once."""
    found = {}
    for number, line in enumerate(_read(path).splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"corner (\S+) setup_ns (\S+) hold_ns (\S+)", line.strip())
        if not match:
            raise FlowReportError(f"{path}:{number}: unparsed line {line!r}")
        corner = match.group(1)
        try:
            setup, hold = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise FlowReportError(f"{path}:{number}: slack is not a number in {line!r}") from None
        if corner in found:
            raise FlowReportError(f"{path}:{number}: corner {corner} reported twice")
        for value in (setup, hold):
            if not math.isfinite(value) or abs(value) >= NO_PATH:
                raise FlowReportError(f"{path}:{number}: no constrained path at corner {corner} ({value})")
        found[corner] = (setup, hold)
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise FlowReportError(f"{path}: no slack for corner {', '.join(missing)}")
    return {corner: found[corner] for corner in corners}


def slowest(slack, corners=SLOW):
    """(setup_ns, hold_ns), each the worst over the slow library's corners."""
    return tuple(min(slack[corner][k] for corner in corners) for k in (0, 1))


def metrics(path):
    """The metrics of one flow step (its logs' JSON), as a dict."""
    try:
        data = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    return data


def metric(data, key, path="metrics"):
    """One number from a step's metrics; absent, null or not a number fails."""
    if key not in data:
        raise FlowReportError(f"{path}: no metric {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: metric {key} is {value!r}, not a number")
    return value


def route_violations(path):
    """Design rule violations and antenna-violating nets left by the detailed router, from its step's metrics."""
    data = metrics(path)
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metric(data, key, path)
        if value != int(value) or value < 0:
            raise FlowReportError(f"{path}: {key} = {value} is not a count")
        total += int(value)
    return total


def corner_power(path, corners=CORNERS):
    """{corner: total power in W} from the final report's report_power section, one table a corner."""
    text = _read(path)
    start = text.find("finish report_power")
    if start < 0:
        raise FlowReportError(f"{path}: no report_power section")
    section = text[start:]
    end = section.find("\n=====")
    section = section if end < 0 else section[:end]
    found = {}
    corner = None
    for line in section.splitlines():
        heading = re.fullmatch(r"Corner: (\S+)", line.strip())
        if heading:
            corner = heading.group(1)
            continue
        fields = line.split()
        if fields[:1] == ["Total"] and corner is not None:
            if corner in found:
                raise FlowReportError(f"{path}: two power totals for corner {corner}")
            try:
                # Internal, switching and leakage power, then their total, in W
                found[corner] = float(fields[4])
            except (IndexError, ValueError):
                raise FlowReportError(f"{path}: unparsed power total {line!r}") from None
            corner = None
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise FlowReportError(f"{path}: no power total for corner {', '.join(missing)}")
    return {corner: found[corner] for corner in corners}

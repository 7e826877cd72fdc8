#!/usr/bin/env python3
"""Merges the parallel fingers of an extracted netlist into single instances with m and mult, keeping every capacitor.

Magic writes one instance a finger, which makes the divider's netlist many
times slower to simulate than its schematic. Fingers with the same model,
size, gate and body between the same two nets are one device in parallel,
and their junction areas and perimeters are summed over the group before
they are shared out again per finger. The kit's mismatch terms divide by
the device's own mult and never see the instance's m, so both carry the
finger count. Poly resistors and MIM capacitors pass through as drawn, so
each unit keeps its own mismatch.
"""

import argparse
import re
import sys
from pathlib import Path

JUNCTION = ("ad", "pd", "as", "ps")


def parse_device(line):
    """(name, drain, gate, source, body, model, parameters) of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx" or "fet" not in words[5]:
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"a MOS line with a bare word: {line}")
        parameters[key] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"a MOS line without {key}: {line}")
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


def merge(text):
    """The netlist with parallel MOS fingers merged; every other line as it was."""
    if not re.search(r"(?im)^\.subckt\s", text):
        raise ValueError("no subcircuit in the netlist")
    lines, groups, order = [], {}, []
    for line in text.splitlines():
        device = parse_device(line)
        if device is None:
            lines.append(line)
            continue
        name, drain, gate, source, body, model, parameters = device
        if "m" in parameters or "mult" in parameters:
            raise ValueError(f"a finger already multiplied: {line}")
        key = (model, parameters["w"], parameters["l"], gate, body, frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            order.append(key)
            lines.append(key)
        groups[key].append(device)
    merged = []
    for line in lines:
        if not isinstance(line, tuple):
            merged.append(line)
            continue
        fingers = groups[line]
        name, drain, gate, source, body, model, parameters = fingers[0]
        totals = dict.fromkeys(JUNCTION, 0.0)
        for _, finger_drain, _, _, _, _, values in fingers:
            # A finger drawn the other way round has its drain on our source
            same = finger_drain == drain
            for key in JUNCTION:
                side = key if same else {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]
                totals[key] += float(values.get(side, 0.0))
        count = len(fingers)
        shared = " ".join(f"{key}={totals[key] / count:.6g}" for key in JUNCTION)
        merged.append(f"{name} {drain} {gate} {source} {body} {model} {shared} w={parameters['w']} l={parameters['l']} m={count} mult={count}")
    return "\n".join(merged) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="netlist as signoff extracts it")
    parser.add_argument("target", help="merged netlist to write")
    arguments = parser.parse_args()
    text = Path(arguments.source).read_text()
    Path(arguments.target).write_text(merge(text))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)

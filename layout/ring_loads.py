#!/usr/bin/env python3
"""Prints the wiring capacitance that the extracted divider puts on each ring node."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

PARTNERS = {"stage1p": "stage1n", "stage1n": "stage1p", "outp": "outn", "outn": "outp"}
SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3}


def couplings(text):
    """fF between each pair of nets, summed over the netlist's capacitor lines."""
    totals = defaultdict(float)
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or words[0][0] not in "Cc":
            continue
        value = re.fullmatch(r"([-+0-9.eE]+)([fpa]?)F?", words[3])
        if not value:
            raise ValueError(f"a capacitor without a value: {line}")
        totals[frozenset(words[1:3])] += float(value.group(1)) * SCALE[value.group(2)]
    return totals


def loads(text):
    """Per ring node: total, to vss, to its partner and to the other two ring nodes, in fF."""
    totals = couplings(text)
    result = {}
    for node, partner in PARTNERS.items():
        own = {next(iter(pair - {node}), node): value for pair, value in totals.items() if node in pair}
        others = sum(value for net, value in own.items() if net in PARTNERS and net != partner)
        result[node] = {"total": sum(own.values()), "vss": own.get("vss", 0.0),
                        "partner": own.get(partner, 0.0), "ring": others}
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="netlist as signoff extracts it")
    arguments = parser.parse_args()
    result = loads(Path(arguments.netlist).read_text())
    print("node      total fF  to vss  to partner  to other ring nodes")
    for node, values in result.items():
        print(f"{node:8} {values['total']:9.2f} {values['vss']:7.2f} {values['partner']:11.2f} {values['ring']:20.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)

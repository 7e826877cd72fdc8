#!/usr/bin/env python3
"""Draws doc/lock_sequence.png: the model's longest path from enable to lock at each corner and channel,
from lock_sequence.txt in the model bench's folders."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLOURS = {"start-up": "0.6", "divider_search": "tab:blue", "oscillator_settling": "0.8",
           "band_search": "tab:orange", "acquisition": "tab:green", "lock_flag": "black"}


def read(path):
    """{fref_mhz: [(step, cycles)]} in order; a missing or garbled table fails."""
    paths = {}
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if lines[:1] != ["fref_mhz step cycles"]:
        raise ValueError(f"{path}: not a lock sequence table")
    for line in lines[1:]:
        fref, step, cycles = line.split()
        paths.setdefault(float(fref), []).append((step, float(cycles)))
    if not paths:
        raise ValueError(f"{path}: no path")
    return paths


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", nargs="+", required=True, metavar="CORNER=FOLDER", help="model bench folders")
    parser.add_argument("--title", default="", help="runs named in the plot's title")
    parser.add_argument("--out", default="doc/lock_sequence.png")
    arguments = parser.parse_args()

    figure, timeline = plt.subplots(figsize=(6.4, 4.0))
    labels, row, used = [], 0, set()
    for entry in arguments.model:
        corner, folder = entry.split("=", 1)
        for fref, steps in sorted(read(Path(folder) / "lock_sequence.txt").items()):
            start = 0.0
            for step, cycles in steps:
                width = cycles / fref
                timeline.barh(row, width, left=start, color=COLOURS[step], edgecolor="white", linewidth=0.3,
                              label=step.replace("_", " ") if step not in used else None)
                used.add(step)
                start += width
            labels.append(f"{corner} {fref:.1f} MHz")
            row += 1
    timeline.axvline(30, color="red", linestyle=":", label="specification's 30 us")
    timeline.set_yticks(range(len(labels)), labels, fontsize=7)
    timeline.invert_yaxis()
    timeline.set_xlabel("time from enable (us)")
    timeline.set_title(arguments.title or "Longest path to lock (model)", fontsize=10)
    timeline.legend(fontsize=6, ncol=4, loc="upper center", bbox_to_anchor=(0.5, -0.2))

    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Draws doc/phase_noise.png, the output's phase noise by source, from the model bench's phase_noise.txt at tt."""

import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {
    "detector_pump": "detector and pump",
    "filter": "filter resistors",
    "oscillator": "oscillator",
    "dividers": "dividers",
    "bias": "bias",
    "divider_bias": "divide-by-2 bias, through its lock phase",
    "buffer": "output buffer",
    "total": "sum",
    "reference": "48 MHz crystal (not in the sum)",
}


def read(path):
    """Columns of the table by name; a missing or short table fails."""
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    names = lines[0].split()
    values = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    if values.ndim != 2 or values.shape[1] != len(names) or len(values) < 10:
        raise ValueError(f"{path}: not a table of phase noise")
    return {name: values[:, k] for k, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="phase_noise.txt in the model bench's tt folder")
    parser.add_argument("--title", default="", help="run named in the plot's title")
    parser.add_argument("--out", default="doc/phase_noise.png")
    arguments = parser.parse_args()

    columns = read(arguments.table)
    f = columns.pop("f_hz")
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for name, label in LABELS.items():
        style = {"total": dict(color="black", linewidth=2), "reference": dict(color="grey", linestyle="--")}.get(name, {})
        axes.semilogx(f, columns[name], label=label, **style)
    axes.axvspan(1e4, 2e7, color="0.93", zorder=0)
    axes.set_xlabel("offset from 1.5 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(np.min(columns["total"]) - 40, -180), np.max(columns["total"]) + 10)
    axes.set_title(arguments.title or "Phase noise by source at tt (model, simulated device noise)", fontsize=10)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Plots the phase error of the loop bench's settling run (or another of its runs), cycle by cycle, from its folder."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from sahclk import spice, waveform  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the loop bench's run folder")
    parser.add_argument("--table", default="settling_0.txt", help="the run's table in the folder (locked_0.txt for the whole loop)")
    parser.add_argument("--fref", type=float, default=46.9e6, help="reference frequency in Hz")
    parser.add_argument("--title", default="", help="run named in the plot's title")
    parser.add_argument("--out", default="doc/lock_transient.png")
    arguments = parser.parse_args()

    table = spice.read_table(Path(arguments.folder) / arguments.table)
    period = 1 / arguments.fref
    references = waveform.crossings(table["time"], table["v(ref)"], 0.9)
    feedbacks = waveform.crossings(table["time"], table["v(fb)"], 0.9)
    errors = waveform.edge_errors(references, feedbacks, period)

    figure, (phase, control) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    phase.plot(references * 1e6, errors * 1e12, ".-", markersize=3)
    phase.axhline(100, color="grey", linestyle=":")
    phase.axhline(-100, color="grey", linestyle=":")
    phase.set_ylabel("fb - ref (ps)")
    phase.set_title(arguments.title or "30 degree reference step")
    time, vctrl = table["time"], table["v(vctrl)"]
    edges = np.searchsorted(time, references)
    means = [vctrl[start:stop].mean() for start, stop in zip(edges[:-1], edges[1:])]
    control.plot(references[1:] * 1e6, means, ".-", markersize=3)
    control.set_ylabel("vctrl, cycle mean (V)")
    control.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)


if __name__ == "__main__":
    main()

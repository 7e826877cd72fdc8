#!/usr/bin/env python3
"""Draws doc/tuning_curves.png, every band's frequency against vctrl at each corner, from the vco bench's run logs."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# The channel and the control window
CHANNEL = (1.4656, 1.536)
WINDOW = (0.4, 1.3)


def read(log):
    """{band: [(vctrl, f_ghz)]} from the bench's 'run BAND VCTRL F SWING BUFFER' lines; a log without 8 bands fails."""
    bands = {}
    for line in Path(log).read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["run"]:
            if len(fields) != 6:
                raise ValueError(f"{log}: unparsed run line {line!r}")
            bands.setdefault(int(fields[1]), []).append((float(fields[2]), float(fields[3])))
    if sorted(bands) != list(range(8)) or any(len(points) < 2 for points in bands.values()):
        raise ValueError(f"{log}: not every band has its control points")
    return bands


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="CORNER=RUN_LOG", help="the vco bench's run.log at each corner")
    parser.add_argument("--title", default="", help="runs named in the plot's title")
    parser.add_argument("--out", default="doc/tuning_curves.png")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(1, len(arguments.runs), figsize=(3 * len(arguments.runs), 3.6), sharey=True)
    axes = axes if len(arguments.runs) > 1 else [axes]
    for axis, entry in zip(axes, arguments.runs):
        corner, log = entry.split("=", 1)
        for band, points in sorted(read(log).items()):
            volts, ghz = zip(*sorted(points))
            axis.plot(volts, ghz, ".-", markersize=4, label=str(band))
        axis.axhspan(*CHANNEL, color="0.9", zorder=0)
        axis.set_xlim(WINDOW[0] - 0.05, WINDOW[1] + 0.05)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("oscillator (GHz)")
    axes[-1].legend(title="band", fontsize=6, title_fontsize=7, loc="upper left")
    if arguments.title:
        figure.suptitle(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)


if __name__ == "__main__":
    main()

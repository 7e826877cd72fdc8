#!/usr/bin/env python3
"""Draws doc/ilfd_layout.png from the divider's GDS (make layout first); the PNG is generated, not edited."""

import argparse
import os
import tempfile
from pathlib import Path

import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

# Layers shown, so that the devices and the wiring above them stay readable
SHOWN = ["64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "72/20", "89/44"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/ilfd.gds")
    parser.add_argument("--out", default="doc/ilfd_layout.png")
    arguments = parser.parse_args()
    if not Path(arguments.gds).is_file():
        raise SystemExit(f"no layout at {arguments.gds}; run make layout")

    view = lay.LayoutView()
    view.load_layout(arguments.gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    view.max_hier()
    view.zoom_fit()
    with tempfile.TemporaryDirectory() as folder:
        picture = Path(folder) / "layout.png"
        view.save_image(str(picture), 1000, 500)
        pixels = image.imread(str(picture))

    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=110)
    axes.imshow(pixels)
    axes.set_axis_off()
    axes.set_title("ilfd layout: trim buffers (left), common-mode resistor array, its capacitors and amplifier,\n"
                   "the two stages with trim capacitors, loads and injection capacitors (right), tail DAC (bottom)", fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.out, metadata={"Software": "doc/plots/layout.py", "Description": "generated from build/gds/ilfd.gds"})


if __name__ == "__main__":
    main()

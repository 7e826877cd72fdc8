#!/usr/bin/env python3
"""Injection-locked divider on its bias cell: how far the trim's ends reach beyond what the reference range needs."""

import argparse
import os
import sys
from pathlib import Path

from sahclk import divider, drift, spice


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="development corner (tt, ss_hot, ff_cold); default: signoff's")
    name = parser.parse_args().corner
    corner = spice.Corner(name, "ilfd_trim")

    # The row judges the drawn divider, so signoff's netlist must hold the extracted one
    if name is None and os.environ.get("SIGNOFF_NETLIST"):
        drift.extracted_divider(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), spice.ROOT / "signoff" / "sahclk.toml")

    ends = divider.trim_ends(corner)
    for code, (hertz, amperes) in ends.items():
        print(f"free_running_code{code}_ghz = {hertz / 1e9:.4f}")
        print(f"iref_ilfd_code{code}_ua = {amperes * 1e6:.3f}")
    cover = divider.trim_cover(ends[0][0], ends[63][0])
    print(f"code0_margin_pct = {cover['code0_margin_pct']:.3f}")
    print(f"code63_margin_pct = {cover['code63_margin_pct']:.3f}")
    print(f"cover_pct = {cover['cover_pct']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

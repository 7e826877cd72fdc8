#!/usr/bin/env python3
"""Writes the table of rows in doc/datasheet.md from signoff runs' spec/values.csv; the table is generated, not edited."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sahclk import datasheet  # noqa: E402


# The divider's own configuration runs its bench on the extracted cell alone
SOURCES = {"ilfd.limits.toml": {"ilfd": "`ilfd` bench of `signoff/ilfd.toml`, extracted divider alone"}}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", nargs="+", metavar="LIMITS=VALUES",
                        help="a limits file and the values.csv of the signoff run of its configuration")
    parser.add_argument("--run", required=True, help="the run named in the source column, e.g. 'CI run of commit 1234567'")
    parser.add_argument("--document", default=str(ROOT / "doc" / "datasheet.md"))
    arguments = parser.parse_args()

    lines = []
    for pair in arguments.pairs:
        limits, values = pair.split("=", 1)
        found = datasheet.table(datasheet.read_limits(limits), datasheet.read_values(values), arguments.run,
                                SOURCES.get(Path(limits).name))
        lines += found if not lines else found[2:]
    document = Path(arguments.document)
    document.write_text(datasheet.replace_section(document.read_text(), lines))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""The kit's periphery rules on the nitride poly cut that signoff's KLayout deck does not run.

signoff runs the kit's sky130A_mr.drc, which holds the cut's enclosure of a poly contact only
inside the core area (licon.6, 0.045 um). The kit's other KLayout deck, sky130A.lydrc, holds it
everywhere in its front-end section. Of those rules this checks the two that the poly cut of
layout/ilfd.py must keep:

    licon.15  npc encloses every poly contact by 0.1 um; a contact not wholly inside npc breaks it too
    npc.4     npc stands 0.09 um or more from every gate, and never on one

    python3 layout/poly_cut.py build/gds/ilfd.gds

Prints each rule's count of markers with the first places, in the cell's own um; exits 1 if any
rule is broken or the file cannot be judged.
"""

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20)}
ENCLOSURE = 0.1   # licon.15
GATE_SPACE = 0.09  # npc.4


def regions(layout):
    """Each layer of the one top cell, flattened and merged."""
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"expected one top cell, found {len(tops)}")
    top = tops[0]
    found = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        found[name] = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    return found


def markers(layout):
    """{rule: [DBox of each marker]} for a layout; raises if it holds no poly contact to judge."""
    layer = regions(layout)
    contacts = layer["licon"] & layer["poly"]
    if contacts.is_empty():
        raise ValueError("no poly contact in the layout, so there is nothing to judge")
    npc, gate = layer["npc"], layer["poly"] & layer["diff"]
    dbu = layout.dbu
    short = npc.enclosing_check(contacts, round(ENCLOSURE / dbu))
    near = npc.separation_check(gate, round(GATE_SPACE / dbu))
    found = {
        "licon.15": [pair.bbox() for pair in short.each()] + [box.bbox() for box in (contacts - npc).each()],
        "npc.4": [pair.bbox() for pair in near.each()] + [box.bbox() for box in (npc & gate).each()],
    }
    return {rule: [box.to_dtype(dbu) for box in boxes] for rule, boxes in found.items()}


def check(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no layout at {path}")
    layout = db.Layout()
    layout.read(str(path))
    return markers(layout)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 1
    try:
        found = check(argv[1])
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for rule, boxes in found.items():
        places = ", ".join(f"({box.center().x:.3f}, {box.center().y:.3f})" for box in boxes[:3])
        print(f"{rule}: {len(boxes)}" + (f" at {places}" if boxes else ""))
    return 1 if any(found.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

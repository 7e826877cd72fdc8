import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("poly_cut", ROOT / "layout" / "poly_cut.py")
poly_cut = importlib.util.module_from_spec(spec)
spec.loader.exec_module(poly_cut)

CONTACT = (1.0, 1.0, 1.17, 1.17)  # one 0.17 um poly contact


def drawing(npc=None, gate=None, contact=CONTACT, child=False):
    """A layout with one poly contact on its pad, an optional cut (x1, y1, x2, y2) and an optional gate."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    holder = layout.create_cell("device") if child else top

    def rect(cell, name, box):
        cell.shapes(layout.layer(*poly_cut.LAYERS[name])).insert(db.DBox(*box))

    rect(holder, "poly", (contact[0] - 0.08, contact[1] - 0.08, contact[2] + 0.08, contact[3] + 0.08))
    rect(holder, "licon", contact)
    if gate:
        rect(holder, "poly", gate)
        rect(holder, "diff", gate)
    if child:
        top.insert(db.DCellInstArray(holder.cell_index(), db.DTrans(0, 0)))
        top.insert(db.DCellInstArray(holder.cell_index(), db.DTrans(5.0, 0)))
    if npc:
        rect(top, "npc", npc)
    return layout


def around(margin, bottom=None):
    """A cut round the contact by margin, or by bottom on its lower side."""
    x1, y1, x2, y2 = CONTACT
    return (x1 - margin, y1 - (margin if bottom is None else bottom), x2 + margin, y2 + margin)


def test_a_cut_of_exactly_the_rule_passes():
    found = poly_cut.markers(drawing(npc=around(0.1)))
    assert found == {"licon.15": [], "npc.4": []}


def test_the_generators_cut_short_on_one_side_is_one_marker_there():
    [marker] = poly_cut.markers(drawing(npc=around(0.1, bottom=0.09)))["licon.15"]
    # The pair runs between the contact's lower edge (y = 1.0) and the cut's (0.91), in um, across
    # the contact's width and within the cut's
    assert marker.bottom == pytest.approx(0.91, abs=1e-4) and marker.top == pytest.approx(1.0, abs=1e-4)
    assert 0.9 <= marker.left <= 1.0 and 1.17 <= marker.right <= 1.27


def test_a_contact_without_a_cut_or_half_out_of_one_is_marked():
    assert len(poly_cut.markers(drawing())["licon.15"]) == 1
    half = poly_cut.markers(drawing(npc=(0.5, 0.5, 1.1, 1.7)))["licon.15"]
    assert half and any(box.left == pytest.approx(1.1, abs=1e-4) for box in half)


def test_contacts_in_placed_cells_are_judged_at_every_placement():
    found = poly_cut.markers(drawing(npc=around(0.1), child=True))
    # The cut covers the first placement only; the second, 5 um over, has none
    assert len(found["licon.15"]) == 1 and found["licon.15"][0].left == pytest.approx(6.0, abs=1e-4)


def test_cut_to_gate_spacing_both_ways_of_the_limit():
    cut = around(0.1)
    gate_at = lambda gap: (cut[2] + gap, 0.5, cut[2] + gap + 0.15, 2.0)  # noqa: E731
    assert poly_cut.markers(drawing(npc=cut, gate=gate_at(0.09)))["npc.4"] == []
    [near] = poly_cut.markers(drawing(npc=cut, gate=gate_at(0.08)))["npc.4"]
    assert near.width() == pytest.approx(0.08, abs=1e-4)
    assert poly_cut.markers(drawing(npc=cut, gate=(cut[2] - 0.05, 0.5, cut[2] + 0.1, 2.0)))["npc.4"]


def test_unjudgeable_layouts_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        poly_cut.check(tmp_path / "missing.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(RuntimeError):
        poly_cut.check(garbled)
    empty = db.Layout()
    empty.create_cell("top")
    with pytest.raises(ValueError, match="no poly contact"):
        poly_cut.markers(empty)
    two = drawing(npc=around(0.1))
    two.create_cell("stray")
    with pytest.raises(ValueError, match="one top cell"):
        poly_cut.markers(two)


def test_the_command_exits_one_on_a_marker(tmp_path, capsys):
    path = tmp_path / "short.gds"
    drawing(npc=around(0.1, bottom=0.09)).write(str(path))
    assert poly_cut.main(["poly_cut.py", str(path)]) == 1
    assert "licon.15: 1 at (1.085, 0.955)" in capsys.readouterr().out
    drawing(npc=around(0.1)).write(str(path))
    assert poly_cut.main(["poly_cut.py", str(path)]) == 0
    assert poly_cut.main(["poly_cut.py", str(tmp_path / "missing.gds")]) == 1

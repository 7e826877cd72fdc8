#!/usr/bin/env python3
"""Layout of the injection-locked divide-by-2 (cell ilfd), written to build/gds/ilfd.gds."""

import os
import sys
from pathlib import Path

import klayout.db as db

sys.modules.setdefault("pya", db)
sys.path.insert(0, os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/pymacros"))
from cells import sky130  # noqa: E402  the kit's device generators

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

NFET, NFET_LVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
PFET, PFET_LVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"


def snap(value):
    """Nearest point of the kit's 5 nm grid."""
    return round(value / 0.005) * 0.005


class Canvas:
    """The top cell, drawn in design coordinates through a transformation.

    Mirrored halves are drawn by the same code with another transformation.
    """

    def __init__(self, name):
        self.library = sky130()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.transform = db.DTrans()

    def rect(self, name, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(self.transform)
        self.top.shapes(self.layout.layer(*LAYERS[name])).insert(box)

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), self.transform * db.DTrans(x, y)))

    def pin(self, name, text, x1, y1, x2, y2):
        box = db.DBox(x1, y1, x2, y2).transformed(self.transform)
        self.top.shapes(self.layout.layer(*LAYERS[name])).insert(box)
        self.top.shapes(self.layout.layer(*PINS[name])).insert(box)
        self.top.shapes(self.layout.layer(*LABELS[name])).insert(db.DText(text, db.DTrans(box.center().x, box.center().y)))

    # Vias with their landing pads, centred on (x, y)
    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y):
        x, y = snap(x), snap(y)
        self.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.rect("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def vertical(self, name, x, y1, y2, width):
        self.rect(name, x - width / 2, y1, x + width / 2, y2)

    def horizontal(self, name, y, x1, x2, width):
        self.rect(name, x1, y - width / 2, x2, y + width / 2)

    # Substrate and well ties along a strip, contacted every 0.5 um
    def tap(self, x1, x2, y, well=False):
        self.rect("tap", x1, y, x2, y + 0.5)
        if well:
            self.rect("nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.625)
        else:
            self.rect("psdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.625)
        self.rect("li", x1 + 0.05, y + 0.08, x2 - 0.05, y + 0.42)
        self.rect("met1", x1 + 0.05, y + 0.09, x2 - 0.05, y + 0.41)
        count = int((x2 - x1 - 0.5) / 0.5) + 1
        start = (x1 + x2) / 2 - (count - 1) * 0.25
        for index in range(count):
            x = start + index * 0.5
            self.rect("licon", x - 0.085, y + 0.165, x + 0.085, y + 0.335)
            self.rect("mcon", x - 0.085, y + 0.165, x + 0.085, y + 0.335)


class Device:
    """One kit transistor, with its source/drain strips and gate pads in design coordinates.

    Strip 0 and every even strip are one terminal and the odd strips the other.
    """

    def __init__(self, canvas, model, w, l, nf, x, y, gates="top", spacing=0.3):
        kind = "pfet" if "pfet" in model else "nfet"
        params = {"type": model, "w": w, "l": l, "nf": nf, "gate_con_pos": gates, "inter_sd_l": spacing}
        cell = canvas.layout.create_cell(kind, "skywater130", params)
        canvas.place(cell, x, y)
        layout = canvas.layout
        diff = [shape.dbbox() for shape in cell.shapes(layout.layer(65, 20)).each()]
        metal = [shape.dbbox() for shape in cell.shapes(layout.layer(68, 20)).each()]
        self.diff = diff[0].moved(x, y)
        self.strips = sorted((box.moved(x, y) for box in metal if box.top > 0 and box.bottom < w), key=lambda box: box.left)
        self.pads = sorted((box.moved(x, y) for box in metal if box.top <= 0 or box.bottom >= w), key=lambda box: box.left)
        if len(self.strips) != nf + 1 or len(self.pads) != nf:
            raise RuntimeError(f"unexpected {kind} drawing: {len(self.strips)} strips, {len(self.pads)} gate pads")

    @property
    def left(self):
        return self.diff.left

    @property
    def right(self):
        return self.diff.right

    def gate_bar(self, canvas):
        """One met1 bar over every gate pad, which ties the fingers' gates."""
        box = self.pads[0]
        for pad in self.pads[1:]:
            box = box + pad
        canvas.rect("met1", box.left, box.bottom, box.right, box.top)
        return box

    def centres(self, parity):
        """x of the even (0) or odd (1) strips."""
        return [box.center().x for box in self.strips[parity::2]]

    def extend(self, canvas, parity, y):
        """Carry the even or odd strips on met1 to a height y and put a via there."""
        for box in self.strips[parity::2]:
            x = box.center().x
            canvas.rect("met1", box.left, min(box.bottom, y), box.right, max(box.top, y))
            canvas.via1(x, y)


# Tail current source, one sub-row of a stage
# Each bit's units sit in two slices placed mirror-wise about the row's centre,
# so a gradient along the row moves each bit's centroid alike. A slice is a
# mirror (0.5 um long, gates on ibias below) under its switch (gates above),
# with the node between them on a met2 plate. The four sub-rows of the two
# stages are one drawing, mirrored.
MIRROR_Y, SWITCH_Y = 2.0, 5.5
VSS_BUS, TAIL_BUS = 2.35, 7.15
MIRROR_VIA, SWITCH_VIA = 2.96, 5.85
BIT_LINES = {"fixed": 5.2, "bit5": 5.9, "bit4": 6.6, "bit3": 7.3, "bit2": 8.0, "bit1": 8.7, "bit0": 9.4}
DROP_Y = 4.4
# mirror finger width, switch finger width
UNITS = {"fixed": (2.8, 4.0), "bit5": (1.2, 2.0), "bit4": (1.2, 2.0), "bit3": (1.2, 2.0),
         "bit2": (1.2, 2.0), "bit1": (1.2, 2.0), "bit0": (0.6, 2.0)}
TAIL_ORDER = [("fixed", 10), ("bit5", 8), ("bit4", 4), ("bit3", 2), ("bit2", 1)]
TAIL_ORDER = TAIL_ORDER + [("bit1", 1), ("bit0", 1)] + TAIL_ORDER[::-1]


def tail_subrow(canvas, centre):
    """One sub-row in design coordinates from x = 0; returns its slices and length."""
    slices, x = [], 0.6
    for net, fingers in TAIL_ORDER:
        mirror_w, switch_w = UNITS[net]
        mirror = Device(canvas, NFET, mirror_w, 0.5, fingers, x, MIRROR_Y, gates="bottom")
        switch = Device(canvas, NFET, switch_w, 0.15, fingers, x, SWITCH_Y, gates="top")
        for strip in mirror.centres(0):
            canvas.via1(strip, VSS_BUS)
        mirror.extend(canvas, 1, MIRROR_VIA)
        for strip in switch.centres(1):
            canvas.via1(strip, SWITCH_VIA)
        for strip in switch.centres(0):
            canvas.via1(strip, TAIL_BUS)
        odd = mirror.centres(1) + switch.centres(1)
        plate = (min(odd) - 0.13, MIRROR_VIA - 0.16, max(odd) + 0.13, SWITCH_VIA + 0.16)
        canvas.rect("met2", *plate)
        drop = (plate[0] + plate[2]) / 2
        canvas.via2(drop, DROP_Y)
        canvas.via3(drop, DROP_Y)
        canvas.vertical("met4", drop, DROP_Y, BIT_LINES[net], 0.5)
        canvas.via3(drop, BIT_LINES[net])
        bar = switch.gate_bar(canvas)
        mirror.gate_bar(canvas)
        slices.append({"net": net, "bar": bar})
        x = mirror.right + 0.5
    length = x + 0.1
    canvas.tap(0.0, length, 0.0)
    canvas.rect("nsdm", 0.475, MIRROR_Y - 0.125, length - 0.475, SWITCH_Y + 4.125)
    canvas.rect("met1", 0.6, 0.82, length - 0.6, 1.75)
    for x in (0.3, length - 0.2):
        canvas.rect("met1", x - 0.13, 0.105, x + 0.13, VSS_BUS + 0.16)
        canvas.via1(x, VSS_BUS)
    canvas.horizontal("met2", VSS_BUS, -7.5, length, 0.32)
    canvas.horizontal("met2", TAIL_BUS, 0.6, centre - 0.35, 0.32)
    for line in BIT_LINES.values():
        canvas.horizontal("met3", line, -6.0, length - 0.5, 0.3)
    return slices, length


# Tail band: sub-rows A (upright) and B (upside down) of each stage, with the
# switch gate lines between them.
TRIM_LINES = {"fixed": 11.3, "bit5": 11.9, "bit4": 12.5, "bit3": 13.1, "bit2": 13.7, "bit1": 14.3, "bit0": 14.9}
SUBROW_B = 26.2
BIT_RISERS = {net: -1.0 - 0.8 * index for index, net in enumerate(BIT_LINES)}
VSS_RISER, IBIAS_RISER = -7.2, -8.0


def tail_band(canvas, mirror, centre):
    base = db.DTrans(db.DTrans.M90, 2 * centre, 0) if mirror else db.DTrans()
    for flipped in (False, True):
        canvas.transform = base * (db.DTrans(db.DTrans.M0, 0, SUBROW_B) if flipped else db.DTrans())
        slices, length = tail_subrow(canvas, centre)
        for piece in slices:
            bar = piece["bar"]
            x = bar.center().x
            line = SUBROW_B - TRIM_LINES[piece["net"]] if flipped else TRIM_LINES[piece["net"]]
            canvas.rect("met1", x - 0.13, bar.top, x + 0.13, line)
            canvas.via1(x, line)
        # ibias gate bar out to its riser
        canvas.via1(0.9, 1.285)
        canvas.horizontal("met2", 1.285, IBIAS_RISER, 0.9, 0.32)
        canvas.via2(IBIAS_RISER, 1.285)
        canvas.horizontal("met1", 0.25, VSS_RISER, 0.3, 0.29)
    canvas.transform = base
    for net, x in BIT_RISERS.items():
        canvas.via3(x, BIT_LINES[net])
        canvas.via3(x, SUBROW_B - BIT_LINES[net])
        canvas.vertical("met4", x, BIT_LINES[net], SUBROW_B - BIT_LINES[net], 0.5)
    canvas.vertical("met1", VSS_RISER, 0.1, CORE_Y + SUPPLY["vss"], 0.3)
    canvas.via1(VSS_RISER, CORE_Y + SUPPLY["vss"])
    canvas.vertical("met3", IBIAS_RISER, 1.285, IBIAS_JOG, 0.5)
    canvas.via3(IBIAS_RISER, IBIAS_JOG)
    canvas.transform = db.DTrans()
    return length


# Core of a stage: trim capacitors, pair and injector, loads, in design
# coordinates from the block's outer edge towards its centre line. Pair A and
# its loads sit on the outer side, pair B on the inner side, the injector
# between them. DA and DB are the stage's outputs, GA and GB the pair's gates.
CORE_Y = SUBROW_B + 1.0
CENTRE = 54.6
CAP_TRACKS = {f"bit{bit}": 0.6 + 0.6 * bit for bit in range(6)}
CAP_TOP, CAP_TAP = 7.0, 8.7
CAP_ORDER = [("bit5", 16, 2.0), ("bit4", 8, 2.0), ("bit3", 4, 2.0), ("bit2", 2, 2.0), ("bit1", 1, 2.0), ("bit0", 1, 1.0)]
PAIR_Y, SOURCE_BUS, DRAIN_BUS = 10.2, 10.6, 15.8
INJECTOR_Y, INJECTOR_A, INJECTOR_B = 11.6, 12.0, 13.2
LOAD_Y, LOAD_DRAIN, WELL_TAP = 19.0, 19.4, 22.9
# Complementary nodes are kept apart, and the rails 1.2 um apart, to keep the
# coupling between ring nodes low
RAILS = {"stage1n": 11.4, "outn": 12.6, "stage1p": 13.8, "outp": 15.0}
SUPPLY = {"vss": CAP_TAP + 0.25, "vdd": WELL_TAP + 0.25}
INJECTOR_X, PAIR_A_X, PAIR_B_X = 25.95, 15.35, 28.75
RISERS = {"DA": 24.0, "DB": 30.0, "GA": 17.0, "GB": 37.0, "cross_a": 20.0, "cross_b": 33.0, "gate": 27.0}
MIM_X, MIM_Y = 24.3, 25.0
RESISTOR_Y, INJ_BIAS_LINE = 32.0, 34.0
INJP_LINE, INJN_LINE = 27.7, 31.2
RAIL_POINTS = {}


def cap_row(canvas, x, order):
    right = x
    bars = []
    for net, fingers, width in order:
        device = Device(canvas, NFET, width, 0.4, fingers, right, CAP_TOP - width, gates="top")
        device.extend(canvas, 0, CAP_TRACKS[net])
        device.extend(canvas, 1, CAP_TRACKS[net])
        bars.append(device.gate_bar(canvas))
        right = device.right + 0.4
    bar = bars[0]
    for box in bars[1:]:
        bar = bar + box
    canvas.rect("met1", bar.left, CAP_TOP + 0.25, bar.right, CAP_TOP + 1.18)
    return right - 0.4


def stage(canvas, mirror, centre, nets):
    """One stage; nets maps DA, DB, GA, GB to ring nodes."""
    canvas.transform = db.DTrans(db.DTrans.M90, 2 * centre, CORE_Y) if mirror else db.DTrans(0, CORE_Y)
    inner = centre - 0.9

    # Trim capacitors, outer row on DA
    end_a = cap_row(canvas, 0.3, CAP_ORDER)
    end_b = cap_row(canvas, end_a + 0.6, CAP_ORDER[::-1])
    if end_b > inner:
        raise RuntimeError(f"the capacitor rows end at {end_b:.2f}, past the centre line")
    canvas.rect("nsdm", 0.175, CAP_TOP - 3.125, inner, CAP_TOP + 0.125)
    canvas.tap(0.3, inner, CAP_TAP)

    # Pair and injector
    pair_a = Device(canvas, NFET_LVT, 6.0, 0.3, 16, PAIR_A_X, PAIR_Y, gates="top")
    pair_b = Device(canvas, NFET_LVT, 6.0, 0.3, 16, PAIR_B_X, PAIR_Y, gates="top")
    injector = Device(canvas, NFET, 3.0, 0.15, 4, INJECTOR_X, INJECTOR_Y, gates="top")
    for pair in (pair_a, pair_b):
        for centre_x in pair.centres(0):
            canvas.via1(centre_x, SOURCE_BUS)
        for centre_x in pair.centres(1):
            canvas.via1(centre_x, DRAIN_BUS)
        canvas.horizontal("met2", DRAIN_BUS, pair.left, pair.right, 0.32)
        pair.gate_bar(canvas)
    canvas.horizontal("met2", SOURCE_BUS, PAIR_A_X, centre - 0.35, 0.32)
    for centre_x in injector.centres(0):
        canvas.via1(centre_x, INJECTOR_A)
    for centre_x in injector.centres(1):
        canvas.via1(centre_x, INJECTOR_B)
    canvas.horizontal("met2", INJECTOR_A, RISERS["DA"] - 0.14, injector.right, 0.32)
    canvas.horizontal("met2", INJECTOR_B, injector.left, RISERS["DB"] + 0.14, 0.32)
    gate_bar = injector.gate_bar(canvas)
    canvas.rect("nsdm", PAIR_A_X - 0.125, PAIR_Y - 0.125, pair_b.right + 0.125, PAIR_Y + 6.125)

    # Loads, diode-connected beside cross-coupled
    cross_a = Device(canvas, PFET_LVT, 3.0, 0.35, 8, PAIR_A_X + 2.2, LOAD_Y, gates="bottom")
    diode_a = Device(canvas, PFET_LVT, 3.0, 0.35, 2, pair_a.right - 1.6, LOAD_Y, gates="bottom")
    diode_b = Device(canvas, PFET_LVT, 3.0, 0.35, 2, PAIR_B_X, LOAD_Y, gates="bottom")
    cross_b = Device(canvas, PFET_LVT, 3.0, 0.35, 8, PAIR_B_X + 2.2, LOAD_Y, gates="bottom")
    loads = (cross_a, diode_a, diode_b, cross_b)
    for load in loads:
        load.extend(canvas, 0, WELL_TAP + 0.25)
        for centre_x in load.centres(1):
            canvas.via1(centre_x, LOAD_DRAIN)
    canvas.horizontal("met2", LOAD_DRAIN, cross_a.left, diode_a.right, 0.32)
    canvas.horizontal("met2", LOAD_DRAIN, diode_b.left, cross_b.right, 0.32)
    bars = {name: load.gate_bar(canvas) for name, load in zip(("cross_a", "diode_a", "diode_b", "cross_b"), loads)}
    canvas.tap(cross_a.left, cross_b.right, WELL_TAP, well=True)
    canvas.rect("nwell", PAIR_A_X, LOAD_Y - 1.5, pair_b.right, WELL_TAP + 0.9)
    canvas.rect("psdm", cross_a.left - 0.125, LOAD_Y - 0.125, cross_b.right + 0.125, LOAD_Y + 3.125)

    # Ring nodes: a riser on met3 per node, joined to the block's rails
    def riser(x, bottom, top, stops, rail):
        point = canvas.transform * db.DPoint(x, rail)
        RAIL_POINTS.setdefault(point.y, []).append(point.x)
        canvas.vertical("met3", x, min(bottom, rail), max(top, rail), 0.5)
        for y, depth in stops:
            if depth == 1:
                canvas.via1(x, y)
            canvas.via2(x, y)
        canvas.via3(x, rail)

    bar_y = CAP_TOP + 0.715
    riser(RISERS["DA"], bar_y, LOAD_DRAIN, [(bar_y, 1), (INJECTOR_A, 2), (DRAIN_BUS, 2), (bars["diode_a"].center().y, 1),
                                          (LOAD_DRAIN, 2)], RAILS[nets["DA"]])
    riser(RISERS["DB"], bar_y, LOAD_DRAIN, [(bar_y, 1), (INJECTOR_B, 2), (DRAIN_BUS, 2), (bars["diode_b"].center().y, 1),
                                          (LOAD_DRAIN, 2)], RAILS[nets["DB"]])
    riser(RISERS["cross_a"], bars["cross_a"].center().y, bars["cross_a"].center().y,
          [(bars["cross_a"].center().y, 1)], RAILS[nets["DB"]])
    riser(RISERS["cross_b"], bars["cross_b"].center().y, bars["cross_b"].center().y,
          [(bars["cross_b"].center().y, 1)], RAILS[nets["DA"]])
    gate_y = (pair_a.pads[0].bottom + pair_a.pads[-1].top) / 2
    riser(RISERS["GA"], gate_y, gate_y, [(gate_y, 1)], RAILS[nets["GA"]])
    riser(RISERS["GB"], gate_y, gate_y, [(gate_y, 1)], RAILS[nets["GB"]])

    # Tail node down to the tail band
    tail_x = centre - 0.6
    canvas.via2(tail_x, SOURCE_BUS)
    canvas.vertical("met3", tail_x, TAIL_BUS - CORE_Y, SOURCE_BUS, 0.5)
    canvas.via2(tail_x, TAIL_BUS - CORE_Y)
    canvas.via2(tail_x, SUBROW_B - TAIL_BUS - CORE_Y)

    # Supplies along the taps
    x = 0.7
    while x < inner - 0.4:
        canvas.via1(x, SUPPLY["vss"])
        x += 2.0

    # Injection: capacitor, gate and bias resistor
    gate_x = RISERS["gate"]
    canvas.via1(gate_x, gate_bar.center().y)
    canvas.via2(gate_x, gate_bar.center().y)
    canvas.vertical("met3", gate_x, gate_bar.center().y, MIM_Y + 1.0, 0.5)
    mim = canvas.layout.create_cell("mim_cap", "skywater130", {"type": "sky130_fd_pr__model__cap_mim", "l": 5.4, "w": 5.4})
    canvas.place(mim, MIM_X, MIM_Y)
    resistor = canvas.layout.create_cell("res_poly", "skywater130",
                                         {"type": "sky130_fd_pr__res_xhigh_po_0p35", "len": 17.88, "w": 0.35, "gr": 0})
    canvas.top.insert(db.DCellInstArray(resistor.cell_index(), canvas.transform * db.DTrans(db.DTrans.R90, gate_x, RESISTOR_Y)))
    # R90 puts the resistor's upper terminal on the left: that one takes the bias
    bias_x, gate_end = gate_x - 10.08, gate_x + 10.08
    canvas.via1(bias_x, RESISTOR_Y)
    canvas.rect("met2", bias_x - 0.13, RESISTOR_Y, bias_x + 0.13, INJ_BIAS_LINE)
    canvas.via1(gate_end, RESISTOR_Y)
    canvas.via2(gate_end, RESISTOR_Y)
    canvas.vertical("met3", gate_end, MIM_Y + 2.7, RESISTOR_Y, 0.5)
    canvas.horizontal("met3", MIM_Y + 2.7, MIM_X + 6.5, gate_end + 0.25, 0.5)
    canvas.transform = db.DTrans()
    return {"outer": pair_a.left, "top": CORE_Y + RESISTOR_Y}


# Left column: trim buffers and the injector's gate bias, in two rows of
# devices with their wiring tracks on met2 and a met3 riser for every net
# that leaves its channel.
BITS = range(6)
NFETS = [spec for bit in BITS for spec in ((NFET, 0.42, 0.15, 1, "vss", f"trim_b{bit}", f"t{bit}"),
                                           (NFET, 1.68, 0.15, 2, "vss", f"trim{bit}", f"trim_b{bit}"))]
NFETS += [(NFET, 0.42, 0.15, 1, "vss", "inj_off", "inj_en"), (NFET, 0.42, 0.15, 1, "vss", "inj_bias", "inj_off"),
          (NFET, 2.8, 0.5, 1, "vss", "ibias", "ibias"), (NFET, 1.4, 0.5, 1, "vss", "inj_mirror", "ibias"),
          (NFET, 1.5, 1.0, 1, "vss", "inj_mid", "inj_mid"), (NFET, 1.5, 1.0, 1, "inj_mid", "inj_bias", "inj_bias")]
PFETS = [spec for bit in BITS for spec in ((PFET, 0.84, 0.15, 1, "vdd", f"trim_b{bit}", f"t{bit}"),
                                           (PFET, 3.36, 0.15, 2, "vdd", f"trim{bit}", f"trim_b{bit}"))]
PFETS += [(PFET, 0.84, 0.15, 1, "vdd", "inj_off", "inj_en"), (PFET, 2.0, 1.0, 1, "vdd", "inj_mirror", "inj_mirror"),
          (PFET, 2.0, 1.0, 1, "vdd", "inj_bias", "inj_mirror")]


def tracks(nets, bottom):
    return {net: bottom + 0.6 * index for index, net in enumerate(nets)}


N_TRACKS = tracks(["vss"] + [f"trim_b{bit}" for bit in BITS] + [f"trim{bit}" for bit in BITS]
                  + ["inj_off", "inj_bias", "ibias", "inj_mirror", "inj_mid"], 0.6)
N_TAP, N_ROW = 11.4, 12.4
G_TRACKS = tracks([f"t{bit}" for bit in BITS] + [f"trim_b{bit}" for bit in BITS]
                  + ["inj_en", "inj_off", "ibias", "inj_mid", "inj_bias", "inj_mirror"], 16.9)
P_ROW, P_TAP = 28.7, 32.6
P_TRACKS = tracks(["vdd"] + [f"trim_b{bit}" for bit in BITS] + [f"trim{bit}" for bit in BITS]
                  + ["inj_off", "inj_mirror", "inj_bias"], 33.7)
COLUMN_RISERS = [f"trim{bit}" for bit in BITS] + [f"trim_b{bit}" for bit in BITS] + [
    "vdd", "ibias", "inj_bias", "inj_off", "inj_mirror", "inj_mid"]
RISER_X = {net: -16.5 - 0.8 * index for index, net in enumerate(COLUMN_RISERS)}
COLUMN_LEFT = -64.0
IBIAS_JOG = 63.4


def device_row(canvas, specs, y, gates, strip_tracks, gate_tracks):
    x = COLUMN_LEFT + 1.0
    for model, w, l, nf, even, odd, gate in specs:
        device = Device(canvas, model, w, l, nf, x, y, gates=gates)
        device.extend(canvas, 0, strip_tracks[even])
        device.extend(canvas, 1, strip_tracks[odd])
        bar = device.gate_bar(canvas)
        centre = bar.center().x
        canvas.rect("met1", centre - 0.13, min(bar.top, gate_tracks[gate]), centre + 0.13, max(bar.bottom, gate_tracks[gate]))
        canvas.via1(centre, gate_tracks[gate])
        x = device.right + 0.6
    return x - 0.6


def tie_ends(canvas, left, right, tap_y, track_y):
    """A tap strip under the rows' strips carries li only; met1 ties its two ends to the supply track."""
    canvas.rect("tap", left, tap_y, right, tap_y + 0.5)
    canvas.rect("li", left + 0.05, tap_y + 0.08, right - 0.05, tap_y + 0.42)
    x = left + 0.5
    while x < right - 0.4:
        canvas.rect("licon", x - 0.085, tap_y + 0.165, x + 0.085, tap_y + 0.335)
        x += 0.5
    for end in (left + 0.3, right - 0.3):
        canvas.rect("mcon", end - 0.085, tap_y + 0.165, end + 0.085, tap_y + 0.335)
        canvas.rect("met1", end - 0.145, min(tap_y + 0.1, track_y), end + 0.145, max(tap_y + 0.4, track_y))
        canvas.via1(end, track_y)


def column(canvas):
    n_end = device_row(canvas, NFETS, N_ROW, "top", N_TRACKS, G_TRACKS)
    p_end = device_row(canvas, PFETS, P_ROW, "bottom", P_TRACKS, G_TRACKS)
    right = max(n_end, p_end) + 1.0
    if right > min(RISER_X.values()) - 0.6:
        raise RuntimeError(f"the column's devices reach {right:.2f}, into the risers")
    canvas.rect("nsdm", COLUMN_LEFT + 0.875, N_ROW - 0.125, right - 0.9, N_ROW + 2.925)
    canvas.rect("psdm", COLUMN_LEFT + 0.875, P_ROW - 0.125, right - 0.9, P_ROW + 3.485)
    canvas.rect("nwell", COLUMN_LEFT + 0.2, P_ROW - 1.6, right, P_TAP + 0.9)
    tie_ends(canvas, COLUMN_LEFT + 0.4, right - 0.4, N_TAP, N_TRACKS["vss"])
    canvas.rect("psdm", COLUMN_LEFT + 0.275, N_TAP - 0.125, right - 0.275, N_TAP + 0.625)
    tie_ends(canvas, COLUMN_LEFT + 0.4, right - 0.4, P_TAP, P_TRACKS["vdd"])
    canvas.rect("nsdm", COLUMN_LEFT + 0.275, P_TAP - 0.125, right - 0.275, P_TAP + 0.625)

    # Tracks, out to each net's riser or to the column's edge for ports
    for channel in (N_TRACKS, G_TRACKS, P_TRACKS):
        for net, y in channel.items():
            end = RISER_X.get(net, right - 0.6)
            if net == "vss":
                end = VSS_RISER
            canvas.horizontal("met2", y, COLUMN_LEFT, end + 0.14, 0.3)
            if net in RISER_X:
                canvas.via2(RISER_X[net], y)
    canvas.via1(VSS_RISER, N_TRACKS["vss"])

    # Risers, with their stops outside the column
    stops = {f"trim{bit}": [TRIM_LINES[f"bit{bit}"], CORE_Y + CAP_TRACKS[f"bit{bit}"]] for bit in BITS}
    stops["vdd"] = [TRIM_LINES["fixed"], CORE_Y + SUPPLY["vdd"]]
    stops["ibias"] = [IBIAS_JOG]
    stops["inj_bias"] = [CORE_Y + INJ_BIAS_LINE]
    for net, x in RISER_X.items():
        ys = [y for channel in (N_TRACKS, G_TRACKS, P_TRACKS) for name, y in channel.items() if name == net]
        ys += stops.get(net, [])
        canvas.vertical("met3", x, min(ys) - 0.25, max(ys) + 0.25, 0.5)
        for y in stops.get(net, []):
            if net != "ibias":
                canvas.via2(x, y)
    canvas.via3(RISER_X["ibias"], IBIAS_JOG)

    # Ports of the column
    for net in [f"t{bit}" for bit in BITS] + ["inj_en", "ibias"]:
        y = G_TRACKS[net]
        canvas.pin("met2", net, COLUMN_LEFT, y - 0.15, COLUMN_LEFT + 0.5, y + 0.15)


def main():
    canvas = Canvas("ilfd")
    centre = CENTRE
    length = tail_band(canvas, False, centre)
    if length > centre - 2.0:
        raise RuntimeError(f"the tail sub-row is {length:.2f} um long, too long for the centre line")
    tail_band(canvas, True, centre)
    for line in TRIM_LINES.values():
        canvas.horizontal("met2", line, min(RISER_X.values()) - 0.3, 2 * centre, 0.3)
    stage(canvas, False, centre, {"DA": "stage1n", "DB": "stage1p", "GA": "outn", "GB": "outp"})
    stage(canvas, True, centre, {"DA": "outn", "DB": "outp", "GA": "stage1p", "GB": "stage1n"})
    right = 2 * centre + 16.0
    for net, y in RAILS.items():
        xs = RAIL_POINTS[CORE_Y + y]
        canvas.horizontal("met4", CORE_Y + y, min(xs) - 0.25, max(xs) + 0.25, 0.3)
    for net, y in CAP_TRACKS.items():
        canvas.horizontal("met2", CORE_Y + y, RISER_X[f"trim{net[3:]}"] - 0.14, 2 * centre, 0.3)
    canvas.horizontal("met2", CORE_Y + SUPPLY["vss"], VSS_RISER - 0.15, 2 * centre - VSS_RISER + 0.15, 0.32)
    canvas.horizontal("met2", CORE_Y + SUPPLY["vdd"], RISER_X["vdd"] - 0.14, 2 * centre, 0.32)
    column(canvas)
    canvas.horizontal("met4", IBIAS_JOG, RISER_X["ibias"], 2 * centre - IBIAS_RISER, 0.5)

    # Injection inputs on the left, outputs on the right
    mim_centre = MIM_X + 2.7
    canvas.horizontal("met4", CORE_Y + INJP_LINE, COLUMN_LEFT, mim_centre, 0.5)
    canvas.horizontal("met4", CORE_Y + INJN_LINE, COLUMN_LEFT, 2 * centre - mim_centre + 0.25, 0.5)
    canvas.vertical("met4", 2 * centre - mim_centre, CORE_Y + INJP_LINE, CORE_Y + INJN_LINE, 0.5)
    canvas.pin("met4", "injp", COLUMN_LEFT, CORE_Y + INJP_LINE - 0.25, COLUMN_LEFT + 1.0, CORE_Y + INJP_LINE + 0.25)
    canvas.pin("met4", "injn", COLUMN_LEFT, CORE_Y + INJN_LINE - 0.25, COLUMN_LEFT + 1.0, CORE_Y + INJN_LINE + 0.25)
    edge = 2 * centre + 10.0
    for net in ("outp", "outn"):
        y = CORE_Y + RAILS[net]
        canvas.horizontal("met4", y, max(RAIL_POINTS[y]), edge, 0.3)
        canvas.pin("met4", net, edge - 1.0, y - 0.15, edge, y + 0.15)
    bias_x = RISERS["gate"] - 10.08
    canvas.horizontal("met2", CORE_Y + INJ_BIAS_LINE, RISER_X["inj_bias"] - 0.14, 2 * centre - bias_x + 0.13, 0.3)
    canvas.via2(RISER_X["inj_bias"], CORE_Y + INJ_BIAS_LINE)
    for net, y in SUPPLY.items():
        canvas.pin("met2", net, 0.0, CORE_Y + y - 0.16, 1.0, CORE_Y + y + 0.16)
    output = Path("build/gds/ilfd.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(output))


if __name__ == "__main__":
    main()

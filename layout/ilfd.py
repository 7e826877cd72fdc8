#!/usr/bin/env python3
"""Layout of the injection-locked divide-by-2 (cell ilfd), written to build/gds/ilfd.gds."""

import os
import sys
from pathlib import Path

import klayout.db as db

sys.modules.setdefault("pya", db)
sys.path.insert(0, os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/pymacros"))
from cells import sky130  # noqa: E402  the kit's device generators
from cells.pdk import take_component  # noqa: E402
from cells.res_poly_child import res_poly_draw  # noqa: E402

# Sizes still being tuned on the extracted netlist
TRACK_FINGERS = 4           # tracking pair, 3 um fingers
LATCH_FINGERS = 6           # latch pair, 3 um fingers
FIXED_FINGERS = 28          # fixed tail fingers of a stage, 2.8 um each
FIXED_SWITCHES = 7          # their switches, 4 um each
DAC_WIDTH = 1.9             # a DAC finger; bit 0 has one of half this width
CAP_WIDTH = 2.0             # a trim capacitor finger; bit 0 has one of half this width
INJECTOR_WIDTH = 3.0
INJECTION_MIM = 8.0         # side of each injection capacitor
SENSE_MIM, REF_MIM, VBP_MIM = 5.0, 10.0, 8.0
LOOP_RESISTOR = (0.35, 78.0)  # width and length of every common-mode loop unit
BIAS_RESISTOR = (0.35, 78.0)  # each injector's gate bias
BIAS_GATE = (0.42, 0.84)    # NMOS and PMOS width of the injectors' bias gate, its park PMOS as wide

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "npc": (95, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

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
        self.units = {}

    def rect(self, name, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(self.transform)
        self.top.shapes(self.layout.layer(*LAYERS[name])).insert(box)

    def place(self, cell, x, y, rotation=db.DTrans.R0):
        self.top.insert(db.DCellInstArray(cell.cell_index(), self.transform * db.DTrans(rotation, x, y)))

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

    def via4(self, x, y):
        x, y = snap(x), snap(y)
        self.rect("via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        self.rect("met4", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
        self.rect("met5", x - 0.8, y - 0.8, x + 0.8, y + 0.8)

    def stack(self, x, y, top):
        """Vias from met1 up to metal number top."""
        for level in range(1, top):
            getattr(self, f"via{level}")(x, y)

    def vertical(self, name, x, y1, y2, width):
        self.rect(name, x - width / 2, y1, x + width / 2, y2)

    def horizontal(self, name, y, x1, x2, width):
        self.rect(name, x1, y - width / 2, x2, y + width / 2)

    # Substrate and well ties along a strip, contacted every 0.5 um
    def tap(self, x1, x2, y, well=False):
        self.rect("tap", x1, y, x2, y + 0.5)
        self.rect("nsdm" if well else "psdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.625)
        self.rect("li", x1 + 0.05, y + 0.08, x2 - 0.05, y + 0.42)
        self.rect("met1", x1 + 0.05, y + 0.09, x2 - 0.05, y + 0.41)
        count = int((x2 - x1 - 0.5) / 0.5) + 1
        start = (x1 + x2) / 2 - (count - 1) * 0.25
        for index in range(count):
            x = start + index * 0.5
            self.rect("licon", x - 0.085, y + 0.165, x + 0.085, y + 0.335)
            self.rect("mcon", x - 0.085, y + 0.165, x + 0.085, y + 0.335)

    # The same tie standing upright, from (x, y1) to (x + 0.5, y2)
    def tap_column(self, x, y1, y2, well=False):
        self.rect("tap", x, y1, x + 0.5, y2)
        self.rect("nsdm" if well else "psdm", x - 0.125, y1 - 0.125, x + 0.625, y2 + 0.125)
        self.rect("li", x + 0.08, y1 + 0.05, x + 0.42, y2 - 0.05)
        self.rect("met1", x + 0.09, y1 + 0.05, x + 0.41, y2 - 0.05)
        count = int((y2 - y1 - 0.5) / 0.5) + 1
        start = (y1 + y2) / 2 - (count - 1) * 0.25
        for index in range(count):
            y = start + index * 0.5
            self.rect("licon", x + 0.165, y - 0.085, x + 0.335, y + 0.085)
            self.rect("mcon", x + 0.165, y - 0.085, x + 0.335, y + 0.085)

    def mim(self, side, x, y):
        """A MIM capacitor with its plate's lower left corner at (x, y); the bottom plate's met4 strip is on the right."""
        key = ("mim", side)
        if key not in self.units:
            self.units[key] = self.layout.create_cell("mim_cap", "skywater130",
                                                      {"type": "sky130_fd_pr__model__cap_mim", "l": side, "w": side})
        self.place(self.units[key], x, y)

    def resistor(self, width, length, x, y, rotation=db.DTrans.R0):
        """A high_po resistor centred on (x, y), upright unless rotated; its terminals sit length/2 + 1 um either side.

        The kit's generator offers only its fixed widths as a PCell, so its drawing routine is called
        directly and any width can be drawn.
        """
        key = ("res", width, length)
        if key not in self.units:
            cell = self.layout.create_cell(f"res_high_{width:g}x{length:g}")
            draw = res_poly_draw("sky130_fd_pr__res_high_po")
            draw.poly_res(length - 0.12, width, 0, 0, 0.46 if width < 0.5 else 0.2, 0)
            take_component(draw.get_c(), cell)
            self.units[key] = cell
        self.place(self.units[key], x, y, rotation)


class Device:
    """One kit transistor, with its source/drain strips and gate pads in design coordinates.

    Strip 0 and every even strip are one terminal and the odd strips the other.
    """

    def __init__(self, canvas, model, w, l, nf, x, y, gates="top", spacing=0.3):
        kind = "pfet" if "pfet" in model else "nfet"
        key = (model, w, l, nf, gates, spacing)
        if key not in canvas.units:
            params = {"type": model, "w": w, "l": l, "nf": nf, "gate_con_pos": gates, "inter_sd_l": spacing}
            canvas.units[key] = canvas.layout.create_cell(kind, "skywater130", params)
        cell = canvas.units[key]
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

    def gate_bar(self, canvas, first=0, last=None):
        """One met1 bar over the gate pads of fingers first to last, which ties their gates."""
        pads = self.pads[first:last]
        box = pads[0]
        for pad in pads[1:]:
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

    def vias(self, canvas, parity, y):
        for x in self.centres(parity):
            canvas.via1(x, y)


# Tail current source, one sub-row of a stage
# Each bit's units sit in two slices placed mirror-wise about the row's centre,
# so a gradient along the row moves each bit's centroid alike; bit 2 and the
# reference finger take the centre, and bits 1 and 0 flank it in one sub-row
# each. A slice is a mirror (0.5 um long, gates on ibias below) under its
# switch (gates above), with the node between them on a met2 plate. The four
# sub-rows of the two stages are one drawing, mirrored.
MIRROR_Y, SWITCH_Y = 2.0, 5.5
VSS_BUS, TAIL_BUS = 2.35, 7.15
MIRROR_VIA, SWITCH_VIA = 2.96, 5.85
BIT_LINES = {"fixed": 5.2, "bit5": 5.9, "bit4": 6.6, "bit3": 7.3, "bit2": 8.0, "bit1": 8.7, "bit0": 9.4}
DROP_Y, IBIAS_Y = 4.4, 1.285
MIRROR_WIDTH = {"fixed": 2.8, "ref": 2.8, "bit0": DAC_WIDTH / 2, **{f"bit{bit}": DAC_WIDTH for bit in range(1, 6)}}
SWITCH_WIDTH = {"fixed": 4.0, **{f"bit{bit}": 2.0 for bit in range(6)}}


def halves(count):
    return (count + 1) // 2, count // 2


def subrow_slices(upper):
    """(net, mirror fingers, switch fingers) from left to right; upper is the sub-row nearer the core."""
    fixed = halves(FIXED_FINGERS // 2 if upper else FIXED_FINGERS - FIXED_FINGERS // 2)
    switches = halves(FIXED_SWITCHES // 2 if upper else FIXED_SWITCHES - FIXED_SWITCHES // 2)
    ends = list(zip(fixed, switches if upper else switches[::-1]))
    side = [(f"bit{bit}", 2 ** (bit - 3), 2 ** (bit - 3)) for bit in (5, 4, 3)]
    centre = [("bit2", 1, 1), ("ref", 1, 0), ("bit1", 1, 1)] if upper else [("bit0", 1, 1), ("ref", 1, 0), ("bit2", 1, 1)]
    return [("fixed", *ends[0])] + side + centre + side[::-1] + [("fixed", *ends[1])]


def slots():
    """x of each slice, the same in both sub-rows so that their gate risers line up."""
    pitches = [max(upper[1], lower[1]) * 0.8 + 0.8 for upper, lower in zip(subrow_slices(True), subrow_slices(False))]
    return [0.6 + sum(pitches[:index]) for index in range(len(pitches) + 1)]


def subrow_length():
    return slots()[-1] + 0.1


def tail_subrow(canvas, upper, centre):
    """One sub-row in design coordinates from x = 0; returns its slices and length."""
    slices = []
    for (net, fingers, switches), x in zip(subrow_slices(upper), slots()):
        mirror = Device(canvas, NFET, MIRROR_WIDTH[net], 0.5, fingers, x, MIRROR_Y, gates="bottom")
        mirror.vias(canvas, 0, VSS_BUS)
        mirror.gate_bar(canvas)
        if net == "ref":
            # The diode's drain is its own gate line
            strip = mirror.strips[1]
            canvas.rect("met1", strip.left, 1.7, strip.right, strip.bottom + 0.1)
            continue
        switch = Device(canvas, NFET, SWITCH_WIDTH[net], 0.15, switches, mirror.left, SWITCH_Y, gates="top")
        mirror.extend(canvas, 1, MIRROR_VIA)
        switch.vias(canvas, 1, SWITCH_VIA)
        switch.vias(canvas, 0, TAIL_BUS)
        odd = mirror.centres(1) + switch.centres(1)
        plate = (min(odd) - 0.13, MIRROR_VIA - 0.16, max(odd) + 0.13, SWITCH_VIA + 0.16)
        canvas.rect("met2", *plate)
        drop = (plate[0] + plate[2]) / 2
        canvas.via2(drop, DROP_Y)
        canvas.via3(drop, DROP_Y)
        canvas.vertical("met4", drop, DROP_Y, BIT_LINES[net], 0.5)
        canvas.via3(drop, BIT_LINES[net])
        slices.append({"net": net, "bar": switch.gate_bar(canvas)})
    length = subrow_length()
    canvas.tap(0.0, length, 0.0)
    canvas.rect("nsdm", 0.475, MIRROR_Y - 0.125, length - 0.475, SWITCH_Y + 4.125)
    canvas.rect("met1", 0.6, 0.82, length - 0.6, 1.75)
    for x in (0.3, length - 0.2):
        canvas.rect("met1", x - 0.13, 0.105, x + 0.13, VSS_BUS + 0.16)
        canvas.via1(x, VSS_BUS)
    canvas.horizontal("met2", VSS_BUS, VSS_RISER - 0.3, centre + 0.2, 0.32)
    canvas.horizontal("met2", TAIL_BUS, 0.6, centre - TAIL_DROP + 0.25, 0.32)
    for net in {piece["net"] for piece in slices}:
        canvas.horizontal("met3", BIT_LINES[net], -6.0, length - 0.5, 0.3)
    return slices, length


# Tail band: sub-rows A (upright) and B (upside down) of each stage, with the
# switch gate lines between them. The risers left of each band join the two
# sub-rows; further left, one riser a bit takes the trim line up to the core.
TRIM_LINES = {"fixed": 11.3, "bit5": 11.9, "bit4": 12.5, "bit3": 13.1, "bit2": 13.7, "bit1": 14.3, "bit0": 14.9}
SUBROW_B = 26.2
BIT_RISERS = {net: -1.0 - 0.8 * index for index, net in enumerate(BIT_LINES)}
VSS_RISER, IBIAS_RISER = -7.2, -8.0
CAP_RISERS = {f"bit{bit}": -8.8 - 0.8 * (5 - bit) for bit in range(6)}
VBP_RISER = -13.6


def tail_band(canvas, mirror, centre):
    base = db.DTrans(db.DTrans.M90, 2 * centre, 0) if mirror else db.DTrans()
    nets = []
    for flipped in (False, True):
        canvas.transform = base * (db.DTrans(db.DTrans.M0, 0, SUBROW_B) if flipped else db.DTrans())
        slices, length = tail_subrow(canvas, not flipped, centre)
        nets.append({piece["net"] for piece in slices})
        for piece in slices:
            # The two sub-rows meet their lines half a micron apart, so that
            # different bits in one column never overlap between the lines.
            bar = piece["bar"]
            x = bar.left + (0.7 if flipped else 0.2)
            canvas.rect("met1", bar.left, bar.bottom, x + 0.13, bar.top)
            line = SUBROW_B - TRIM_LINES[piece["net"]] if flipped else TRIM_LINES[piece["net"]]
            canvas.rect("met1", x - 0.13, bar.top, x + 0.13, line)
            canvas.via1(x, line)
        # ibias gate bar out to its riser
        canvas.via1(0.9, IBIAS_Y)
        canvas.horizontal("met2", IBIAS_Y, IBIAS_RISER, 0.9, 0.32)
        canvas.via2(IBIAS_RISER, IBIAS_Y)
        canvas.horizontal("met1", 0.25, VSS_RISER, 0.3, 0.29)
    canvas.transform = base
    for net in nets[0] & nets[1]:
        x = BIT_RISERS[net]
        canvas.via3(x, BIT_LINES[net])
        canvas.via3(x, SUBROW_B - BIT_LINES[net])
        canvas.vertical("met4", x, BIT_LINES[net], SUBROW_B - BIT_LINES[net], 0.5)
    canvas.vertical("met1", VSS_RISER, 0.1, SUBROW_B - 0.1, 0.3)
    canvas.vertical("met3", IBIAS_RISER, IBIAS_Y, SUBROW_B - IBIAS_Y, 0.5)
    canvas.via3(IBIAS_RISER, IBIAS_Y)
    canvas.transform = db.DTrans()
    return length


CENTRE = snap(subrow_length() + 2.6)


# Core of a stage, drawn for stage 2's upper half in (u, v) from the block's
# centre line and the core's middle line; the other three quarters are its
# mirror images. From the centre line outward: the latch's NMOS (tracking
# pair inside, latch pair outside), the trim capacitors in two rows with their
# gates on one bar between them, and the n-well with its tie, the load and
# the injector. D is the quarter's output node, G the tracking gate's
# node from the other stage and X the latch gate's node from the other half.
CENTRE_GAP, TAIL_DROP = 1.0, 2.2
PAIR_FINGER = 3.0


def finger_length(fingers):
    """Diffusion length of a transistor of 0.15 um fingers as the kit draws it."""
    return 0.3 + 0.45 * fingers


NMOS_Y, TRACK_U = 0.8, 3.0
LATCH_U = snap(TRACK_U + finger_length(TRACK_FINGERS) + 0.5)
TAIL_V, DRAIN_V, GATE_V = 1.3, 3.3, 4.5
INNER_STACK, GATE_STACK = 3.05, 4.1
CROSS = {"A": LATCH_U + 0.6, "B": LATCH_U + 1.6}
CAP_U, CAP_Y = snap(LATCH_U + finger_length(LATCH_FINGERS) + 0.6), 0.8
CAP_ROW = (5, 16)
CAP_GROUPS = [(4, 8), (3, 4), (2, 2), (1, 1), (0, 1)]
LOAD_Y, VDD_V, VBP_V = 1.4, 2.0, 5.1
OUTER_V = 4.0
# Inter-stage lines on met4: P carries stage 2's output to stage 1 and on to
# the sense resistors, Q1 and Q2 take stage 1's output across the centre line,
# where the two crossing risers run either side of a vss riser.
P_LINE, Q1_LINE, Q2_LINE = 2.4, 5.8, 6.6
MIM_GAP, MIM_V = 1.35, 6.0
TANK_V = {"injp": MIM_V + 1.4, "injn": MIM_V + 4.6}  # the tank lines' centres on met5, 1.6 um wide
# The two bias resistors lie side by side over both stages, each from its own
# capacitor's plate to its bias end beyond the other stage.
RINJ_V, RINJ_PITCH = MIM_V + INJECTION_MIM + 2.0, max(0.8, snap(BIAS_RESISTOR[0] + 0.45))
RINJ_END = BIAS_RESISTOR[1] / 2 + 1.02


def cap_width(bit):
    return CAP_WIDTH / 2 if bit == 0 else CAP_WIDTH


def cap_layout():
    """u of each row 2 group, the trim risers' u, and the outer end of the capacitors."""
    groups, u = {}, CAP_U
    for bit, fingers in CAP_GROUPS:
        groups[bit] = u
        u += fingers * 0.7 + 0.3 + 0.4
    end = max(u - 0.4, CAP_U + CAP_ROW[1] * 0.7 + 0.3)
    risers = {f"bit{bit}": groups[bit] + (CAP_GROUPS[index][1] * 0.7 + 0.3) / 2 for index, (bit, _) in enumerate(CAP_GROUPS)}
    risers["bit4"] += 1.0
    risers["bit5"] = CAP_U + 0.9
    return groups, risers, end


CAP_GROUP_U, TRIM_RISERS, CAP_END = cap_layout()
CAP_Y2 = snap(CAP_Y + CAP_WIDTH + 2.8)
CORE_EDGE = CAP_Y2 + CAP_WIDTH
CAP_LINES = {f"bit{bit}": -(CORE_EDGE + 0.8 + 0.6 * (5 - bit)) for bit in range(6)}
VBP_LINE = -(CORE_EDGE + 0.8 + 3.6)
CORE_Y = snap(SUBROW_B - VBP_LINE + 0.6)
NTAP_U = snap(CAP_END + 0.7)
LOAD_U = snap(NTAP_U + 0.8)
INJECTOR_U = snap(LOAD_U + 2.9 + 0.45)
INJECTOR_GATE = snap(INJECTOR_U + 1.5)
MIM_U = snap(INJECTOR_GATE + MIM_GAP)
NWELL = (NTAP_U - 0.25, INJECTOR_U + 1.3)


def quarter(canvas, half):
    """One quarter; returns its points of contact."""
    track = Device(canvas, NFET_LVT, PAIR_FINGER, 0.15, TRACK_FINGERS, TRACK_U, NMOS_Y, gates="top")
    latch = Device(canvas, NFET_LVT, PAIR_FINGER, 0.15, LATCH_FINGERS, LATCH_U, NMOS_Y, gates="top")
    for device in (track, latch):
        device.vias(canvas, 0, TAIL_V)
        device.vias(canvas, 1, DRAIN_V)
    canvas.horizontal("met2", TAIL_V, TAIL_DROP - 0.14, latch.right - 0.1, 0.32)
    canvas.via2(TAIL_DROP, TAIL_V)
    track.gate_bar(canvas)
    latch.gate_bar(canvas)

    # Tracking gate up to met4, latch gate across to the other half's drain
    canvas.stack(GATE_STACK, GATE_V, 4)
    cross = CROSS[half]
    canvas.via1(cross, GATE_V)
    canvas.via2(cross, GATE_V)
    canvas.vertical("met3", cross, -DRAIN_V, GATE_V, 0.3)
    canvas.via2(cross, -DRAIN_V)

    # Trim capacitors: row 1 all bit 5, row 2 the smaller bits, gates on one bar
    row = Device(canvas, NFET, CAP_WIDTH, 0.4, CAP_ROW[1], CAP_U, CAP_Y, gates="top")
    track_one = CAP_Y + CAP_WIDTH / 2
    row.vias(canvas, 0, track_one)
    row.vias(canvas, 1, track_one)
    canvas.horizontal("met2", track_one, row.left, row.right, 0.32)
    canvas.via2(TRIM_RISERS["bit5"], track_one)
    track_two = CAP_Y2 + CAP_WIDTH / 4
    for bit, fingers in CAP_GROUPS:
        group = Device(canvas, NFET, cap_width(bit), 0.4, fingers, CAP_GROUP_U[bit], CAP_Y2, gates="bottom")
        group.vias(canvas, 0, track_two)
        group.vias(canvas, 1, track_two)
        canvas.horizontal("met2", track_two, group.left + 0.05, group.right - 0.05, 0.32)
        canvas.via2(TRIM_RISERS[f"bit{bit}"], track_two)
    bar = (CAP_Y + CAP_WIDTH + 0.25, CAP_Y2 - 0.25)
    canvas.rect("met1", CAP_U, bar[0], CAP_END, bar[1])
    u = CAP_U + 0.5
    while u < CAP_END - 0.3:
        canvas.via1(u, sum(bar) / 2)
        canvas.rect("met2", u - 0.13, DRAIN_V, u + 0.13, sum(bar) / 2)
        u += 1.4
    canvas.rect("nsdm", TRACK_U - 0.125, NMOS_Y - 0.125, CAP_END + 0.125, CAP_Y2 + CAP_WIDTH + 0.125)

    # Load, its well tie and supply
    load = Device(canvas, PFET_LVT, PAIR_FINGER, 0.35, 4, LOAD_U, LOAD_Y, gates="top")
    load.vias(canvas, 0, VDD_V)
    load.vias(canvas, 1, DRAIN_V)
    canvas.via1(NTAP_U + 0.25, VDD_V)
    canvas.horizontal("met2", VDD_V, NTAP_U + 0.12, load.right - 0.1, 0.32)
    bar = load.gate_bar(canvas)
    centre = (load.left + load.right) / 2
    canvas.via1(centre, VBP_V)
    canvas.via2(centre, VBP_V)
    canvas.horizontal("met2", DRAIN_V, INNER_STACK - 0.14, INJECTOR_U + 0.95, 0.32)
    return {"vbp": centre}


def injector(canvas):
    """The injector across the stage's two output nodes, at the middle line."""
    device = Device(canvas, PFET_LVT, INJECTOR_WIDTH, 0.35, 1, INJECTOR_U, -INJECTOR_WIDTH / 2, gates="top")
    reach = INJECTOR_WIDTH / 2 - 0.5
    for strip, sign in zip(device.centres(0) + device.centres(1), (1, -1)):
        canvas.via1(strip, sign * reach)
        canvas.rect("met2", strip - 0.13, sign * reach, strip + 0.13, sign * DRAIN_V)
    pad = device.pads[0]
    canvas.rect("met1", pad.left, pad.bottom, INJECTOR_GATE + 0.13, pad.top)
    gate_v = pad.center().y
    canvas.via1(INJECTOR_GATE, gate_v)
    canvas.via2(INJECTOR_GATE, gate_v)
    return device, gate_v


def stage(canvas, mirror):
    """One stage about the block's centre line CENTRE and the core's middle line CORE_Y."""
    base = db.DTrans(db.DTrans.M90, CENTRE, CORE_Y) if mirror else db.DTrans(CENTRE, CORE_Y)
    for half, flip in (("A", db.DTrans()), ("B", db.DTrans(db.DTrans.M0, 0, 0))):
        canvas.transform = base * flip
        points = quarter(canvas, half)
    canvas.transform = base

    # Substrate tie along the middle line, on the vss line
    canvas.tap(TRACK_U, CAP_END, -0.25)
    u = TRACK_U + 0.4
    while u < CAP_END - 0.3:
        canvas.via1(u, 0.0)
        u += 1.2
    canvas.horizontal("met2", 0.0, -0.3, CAP_END - 0.2, 0.32)

    # Well, its tie, and the load's gate line down to vbp
    device, gate_v = injector(canvas)
    canvas.rect("nwell", NWELL[0], -6.0, NWELL[1], 6.0)
    canvas.rect("psdm", LOAD_U - 0.125, -LOAD_Y - 3.125, INJECTOR_U + 1.075, LOAD_Y + 3.125)
    canvas.tap_column(NTAP_U, -LOAD_Y - 3.0, LOAD_Y + 3.0, well=True)
    canvas.vertical("met3", points["vbp"], VBP_LINE, VBP_V, 0.3)
    canvas.via2(points["vbp"], VBP_LINE)
    vdd_u = NTAP_U + 0.25
    canvas.via2(vdd_u, VDD_V)
    canvas.via2(vdd_u, -VDD_V)
    canvas.vertical("met3", vdd_u, -VDD_V, VDD_LINE, 0.3)
    canvas.via2(vdd_u, VDD_LINE)

    # Trim lines down to theirs under the core, tail node down to the tail band
    for net, u in TRIM_RISERS.items():
        top = CAP_Y2 + CAP_WIDTH / 4
        canvas.vertical("met3", u, CAP_LINES[net], top, 0.3)
        canvas.via2(u, CAP_LINES[net])
    canvas.vertical("met3", TAIL_DROP, TAIL_BUS - CORE_Y, TAIL_V, 0.5)
    canvas.via2(TAIL_DROP, TAIL_BUS - CORE_Y)
    canvas.via2(TAIL_DROP, SUBROW_B - TAIL_BUS - CORE_Y)

    # Outputs up to met4 at the outer end, for the sense resistors or the ports
    outer = device.centres(0)[0]
    for sign in (1, -1):
        canvas.via2(outer, sign * DRAIN_V)
        canvas.via3(outer, sign * DRAIN_V)
        canvas.vertical("met4", outer, sign * DRAIN_V, sign * OUTER_V, 0.5)

    # Injection: gate to the capacitor's plate, which the bias resistor feeds from above
    # The bottom plate is widened towards the gate, since met3 that does not
    # surround the capacitor must keep 1.34 um from it.
    canvas.vertical("met3", INJECTOR_GATE, gate_v, MIM_V, 0.5)
    canvas.rect("met3", INJECTOR_GATE - 0.25, MIM_V - 0.2, MIM_U, MIM_V + INJECTION_MIM + 0.2)
    canvas.mim(INJECTION_MIM, MIM_U, MIM_V)
    strip = MIM_U + INJECTION_MIM + 1.4
    row = RINJ_V + (RINJ_PITCH if mirror else 0.0)
    canvas.resistor(*BIAS_RESISTOR, strip - RINJ_END, row, db.DTrans.R90)
    canvas.stack(strip, row, 4)
    canvas.vertical("met4", strip, MIM_V + INJECTION_MIM, row, 0.48)
    # The bias end's via stands 0.9 um along its terminal on the side away from the other
    # resistor's plate end, which moves across this terminal as the stages grow.
    reach = 2 * strip - 2 * RINJ_END
    bias_u = strip - 2 * RINJ_END - (0.9 if reach < 0 else -0.9)
    canvas.stack(bias_u, row, 3)
    canvas.vertical("met3", bias_u, row, BIAS_LINE, 0.3)
    canvas.via2(bias_u, BIAS_LINE)
    canvas.transform = db.DTrans()
    return {"outer": outer, "bias": bias_u, "vdd": vdd_u, "vbp": points["vbp"]}


# Injector bias gate over stage 1's load: the pass pair from vbp to inj_bias and
# the park PMOS, above the tank lines and clear of the ring. vbp comes straight
# up from the load's gate, vdd from the stage's own riser, and inj_bias goes up
# to its line over the resistors. The enable and its inverse come from the
# inverter in the column on lines along the top.
GROUP_V = TANK_V["injn"] + 0.8 + 1.9
GROUP_VBP, GROUP_BIAS, GROUP_ENABLE = GROUP_V - 0.6, GROUP_V - 1.2, GROUP_V + 1.8


def bias_gate(canvas, points):
    """Returns the x of the enable's and the inverse enable's drops from their lines."""
    canvas.transform = db.DTrans(db.DTrans.M90, CENTRE, CORE_Y)
    tap = points["vdd"] - 0.25
    park = Device(canvas, PFET, BIAS_GATE[1], 0.15, 1, snap(tap - 0.35 - finger_length(1)), GROUP_V, gates="top")
    passp = Device(canvas, PFET, BIAS_GATE[1], 0.15, 1, snap(tap + 0.85), GROUP_V, gates="top")
    passn = Device(canvas, NFET, BIAS_GATE[0], 0.15, 1, snap(park.left - 0.7 - finger_length(1)), GROUP_V, gates="top")
    if passp.right > points["vbp"] - 0.4:
        raise RuntimeError(f"the bias gate's PMOS reaches {passp.right:.2f}, over the vbp riser")
    if GROUP_V + BIAS_GATE[1] + 0.72 > RINJ_V - 1.0:
        raise RuntimeError("the bias gate's well reaches the bias resistors' implant")

    # Well and its tie on the stage's vdd riser
    canvas.rect("nwell", park.left - 0.305, GROUP_V - 0.38, passp.right + 0.305, GROUP_V + BIAS_GATE[1] + 0.72)
    canvas.tap_column(tap, GROUP_V, GROUP_V + BIAS_GATE[1], well=True)
    middle = GROUP_V + BIAS_GATE[1] / 2
    canvas.via1(points["vdd"], middle)
    canvas.via2(points["vdd"], middle)
    strip = park.strips[1]
    canvas.rect("met1", strip.left, middle - 0.15, tap + 0.25, middle + 0.15)

    # vbp and inj_bias tracks under the row
    passn.extend(canvas, 0, GROUP_VBP)
    passp.extend(canvas, 1, GROUP_VBP)
    passn.extend(canvas, 1, GROUP_BIAS)
    park.extend(canvas, 0, GROUP_BIAS)
    passp.extend(canvas, 0, GROUP_BIAS)
    canvas.vertical("met3", points["vbp"], VBP_V, GROUP_VBP, 0.3)
    canvas.via2(points["vbp"], GROUP_VBP)
    canvas.horizontal("met2", GROUP_VBP, passn.centres(0)[0] - 0.13, points["vbp"] + 0.14, 0.3)
    riser = snap(passn.left - 0.6)
    canvas.horizontal("met2", GROUP_BIAS, riser - 0.14, passp.centres(0)[0] + 0.13, 0.3)
    canvas.via2(riser, GROUP_BIAS)
    canvas.vertical("met3", riser, GROUP_BIAS, BIAS_LINE, 0.3)
    canvas.via2(riser, BIAS_LINE)

    # Gates: inj_en on passn and the park, inj_enb on passp
    enable = snap((passn.right + park.left) / 2)
    for device in (passn, park):
        bar = device.gate_bar(canvas)
        centre = bar.center().x
        canvas.rect("met1", centre - 0.13, bar.bottom, centre + 0.13, GROUP_ENABLE)
        canvas.via1(centre, GROUP_ENABLE)
    canvas.horizontal("met2", GROUP_ENABLE, passn.pads[0].center().x - 0.13, park.pads[0].center().x + 0.13, 0.3)
    canvas.via2(enable, GROUP_ENABLE)
    canvas.vertical("met3", enable, GROUP_ENABLE, ENABLE_LINE, 0.3)
    canvas.via2(enable, ENABLE_LINE)
    bar = passp.gate_bar(canvas)
    inverse = snap(bar.center().x)
    canvas.via1(inverse, bar.center().y)
    canvas.via2(inverse, bar.center().y)
    canvas.vertical("met3", inverse, bar.center().y, ENABLE_LINE, 0.3)
    canvas.via3(inverse, ENABLE_LINE)
    canvas.transform = db.DTrans()
    return CENTRE - enable, CENTRE - inverse


# Common-mode sense and reference: one array of equal units, each row with
# the nets at its left and right ends, from the top. The sense units take the
# middle rows, where the ring nodes arrive on met4. The other groups sit in
# pairs mirrored about the middle (the odd units of the two strings at its
# two centre rows), so a gradient moves every group's centroid alike, and a
# dummy closes each end. The ends join on met2 tracks beside the array.
UNIT_WIDTH, UNIT_LENGTH = LOOP_RESISTOR
UNIT_PITCH = max(0.8, snap(UNIT_WIDTH + 0.45))
ARRAY_ROWS = [
    ("vss", "vss"), ("lower4", "vss"), ("upper1", "vdd"), ("sense", "vss"), ("upper1", "upper2"),
    ("lower4", "lower3"), ("upper3", "upper2"), ("sense", "vss"), ("sense", "stage1n"), ("sense", "outn"),
    ("upper3", "upper4"), ("lower2", "lower3"), ("sense", "outp"), ("sense", "stage1p"), ("sense", "vss"),
    ("upper5", "upper4"), ("lower2", "lower1"), ("upper5", "upper6"), ("sense", "vss"), ("vref", "upper6"),
    ("vref", "lower1"), ("vss", "vss"),
]
END = UNIT_LENGTH / 2 + 1.02
# Where each ring node's met4 line comes down to its unit: x from the terminal's centre, and the line
RING = {"stage1n": (-0.5, OUTER_V), "stage1p": (-0.5, -OUTER_V), "outn": (0.5, P_LINE), "outp": (0.5, -P_LINE)}
ARRAY_TAP, ARRAY_FOOT = -18.45, -19.0
# Lines along the top: inj_bias over the resistors, vdd, then the enable on met2
# with its inverse on met4 over it
BIAS_LINE = RINJ_V + RINJ_PITCH + 1.5
VDD_LINE = max(BIAS_LINE + 0.7, len(ARRAY_ROWS) / 2 * UNIT_PITCH + 0.7)
ENABLE_LINE = VDD_LINE + 0.7


def implant(canvas, left, right, low, high):
    """One marker, implant and poly cut over resistors side by side, their bodies from left to right.

    Drawn per resistor they would stand 0.23 um apart, under the implants' own spacing.
    """
    canvas.rect("rpm", left - 2.3, low - 0.7, right + 2.3, high + 0.7)
    canvas.rect("psdm", left - 2.3, low - 0.3, right + 2.3, high + 0.3)
    canvas.rect("npc", left - 2.3, low - 0.3, right + 2.3, high + 0.3)


def poly_cut(canvas):
    """Nitride poly cut 0.1 um round every poly contact of the cell (licon.15), drawn in the top cell.

    The kit's transistor generator draws its cut 0.09 um above and below a gate contact and
    0.06 um beside it on the narrowest pads, which keeps the core area's 0.045 um (licon.6) but
    not the periphery's 0.1 um, and this cell is periphery. Cuts closer than npc.2's 0.27 um are joined into one. layout/poly_cut.py checks
    the result, since signoff's deck holds only the core area's rule.
    """
    layout, top = canvas.layout, canvas.top
    poly, licon, npc = (db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))) for name in ("poly", "licon", "npc"))
    enclosure, half_space = round(0.1 / layout.dbu), round(0.135 / layout.dbu)
    grown = (licon & poly).sized(enclosure) + npc
    joined = grown.sized(half_space).sized(-half_space)
    top.shapes(layout.layer(*LAYERS["npc"])).insert(joined.merged())


def row_v(index):
    return (len(ARRAY_ROWS) / 2 - 0.5 - index) * UNIT_PITCH


def side_tracks(side, order, reach):
    """Track index of each net on one side, sharing a track where spans are 1 um apart."""
    spans = {}
    for index, ends in enumerate(ARRAY_ROWS):
        v = row_v(index)
        low, high = spans.get(ends[side], (v, v))
        spans[ends[side]] = (min(low, v), max(high, v))
    for net, (low, high) in reach.items():
        spans[net] = (min(spans[net][0], low if low is not None else spans[net][0]),
                      max(spans[net][1], high if high is not None else spans[net][1]))
    tracks, taken = {}, []
    for net in order:
        low, high = spans[net]
        index = 0
        while index < len(taken) and any(low < other[1] + 1.0 and high > other[0] - 1.0 for other in taken[index]):
            index += 1
        # vref takes the outermost track, so the amplifier's two inputs leave without crossing
        if net == "vref":
            index = len(taken)
        if index == len(taken):
            taken.append([])
        taken[index].append((low, high))
        tracks[net] = (index, low, high)
    return tracks


LEFT_TRACKS = side_tracks(0, ["upper1", "upper3", "upper5", "lower4", "lower2", "sense", "vref"],
                          {"sense": (ARRAY_FOOT, None), "vref": (ARRAY_FOOT, -12.0)})
RIGHT_TRACKS = side_tracks(1, ["upper2", "upper4", "upper6", "lower3", "lower1", "vss", "vdd"],
                           {"vss": (ARRAY_TAP, None), "vdd": (None, VDD_LINE)})
ARRAY_X = snap(VBP_RISER - 1.0 - 0.7 * max(index for index, _, _ in RIGHT_TRACKS.values()) - 0.45 - END - 1.05)


def track_x(side, net):
    index = (LEFT_TRACKS if side == 0 else RIGHT_TRACKS)[net][0]
    reach = END + 1.05 + 0.45 + 0.7 * index
    return snap(ARRAY_X - reach if side == 0 else ARRAY_X + reach)


def resistor_array(canvas):
    canvas.transform = db.DTrans(ARRAY_X, CORE_Y)
    implant(canvas, -UNIT_LENGTH / 2, UNIT_LENGTH / 2, row_v(len(ARRAY_ROWS) - 1), row_v(0))
    for index, ends in enumerate(ARRAY_ROWS):
        v = row_v(index)
        canvas.resistor(UNIT_WIDTH, UNIT_LENGTH, 0.0, v, db.DTrans.R90)
        for side, net in enumerate(ends):
            end = END if side else -END
            if (side, net) == (0, "vss"):
                continue
            if net in RING:
                canvas.stack(end + RING[net][0], v, 4)
                continue
            x = track_x(side, net) - ARRAY_X
            canvas.horizontal("met1", v, end, x, 0.3)
            canvas.via1(x, v)
        if ends == ("vss", "vss"):
            canvas.via1(-END, v)
            canvas.via1(END, v)
            canvas.horizontal("met2", v, -END, END, 0.32)
    for side, tracks in enumerate((LEFT_TRACKS, RIGHT_TRACKS)):
        for net, (index, low, high) in tracks.items():
            canvas.vertical("met2", track_x(side, net) - ARRAY_X, low - 0.16, high + 0.16, 0.3)

    # Substrate tie under the array, and the vss line that the capacitors drop to
    tie_right = track_x(1, "vss") - ARRAY_X + 0.35
    canvas.tap(-END - 0.5, tie_right, ARRAY_TAP - 0.25)
    x = -END
    while x < tie_right - 0.3:
        canvas.via1(x, ARRAY_TAP)
        x += 2.0
    canvas.via1(tie_right - 0.35, ARRAY_TAP)
    canvas.horizontal("met2", ARRAY_TAP, -END, tie_right - 0.2, 0.32)
    canvas.transform = db.DTrans()


# Loop capacitors over the array's lower rows, reference, sense and vbp from
# the left; each bottom plate is widened down to its supply line.
LOOP_MIM_V = -16.5
LOOP_MIMS = {"ref": (REF_MIM, -19.0), "sense": (SENSE_MIM, -19.0 + REF_MIM + 3.5),
             "vbp": (VBP_MIM, -19.0 + REF_MIM + SENSE_MIM + 7.0)}


def loop_capacitors(canvas):
    """The three capacitors; returns the x where vbp comes down to the amplifier."""
    canvas.transform = db.DTrans(ARRAY_X, CORE_Y)
    for name, (side, x) in LOOP_MIMS.items():
        canvas.mim(side, x, LOOP_MIM_V)
        strip = x + side + 1.4
        if name == "vbp":
            canvas.rect("met3", strip - 0.25, TRIM_LINES["fixed"] - CORE_Y, strip + 0.25, LOOP_MIM_V)
            canvas.via2(strip, TRIM_LINES["fixed"] - CORE_Y)
        else:
            canvas.rect("met3", strip - 0.25, ARRAY_TAP, strip + 0.25, LOOP_MIM_V)
            canvas.via2(strip, ARRAY_TAP)
    side, x = LOOP_MIMS["ref"]
    left = track_x(0, "vref") - ARRAY_X
    canvas.horizontal("met4", -12.0, left, x + 0.5, 0.5)
    canvas.via3(left, -12.0)
    canvas.via2(left, -12.0)
    side, x = LOOP_MIMS["sense"]
    left = track_x(0, "sense") - ARRAY_X
    canvas.vertical("met4", x + side / 2, LOOP_MIM_V + side - 0.5, -5.0, 0.5)
    canvas.horizontal("met4", -5.0, left, x + side / 2 + 0.25, 0.5)
    canvas.via3(left, -5.0)
    canvas.via2(left, -5.0)
    side, x = LOOP_MIMS["vbp"]
    feed = x + side + 4.0
    canvas.vertical("met4", x + side / 2, LOOP_MIM_V + side - 0.5, -6.0, 0.5)
    canvas.horizontal("met4", -6.0, x + side / 2 - 0.25, feed, 0.5)
    canvas.via3(feed, -6.0)
    canvas.transform = db.DTrans()
    return snap(ARRAY_X + feed)


# Amplifier under the array: tail and input pair in one row, the input pair
# interdigitated (sense, reference, reference, sense, two fingers each), the
# PMOS mirror in its own well on the right.
AMP_Y = 4.0
AMP_TAIL_V, AMP_MIRROR_V, AMP_OUT_V = 4.4, 5.0, 5.6
VREF_RUN, SENSE_RUN, VBP_RUN = 9.0, 9.8, 10.0


def amplifier(canvas, feed):
    canvas.transform = db.DTrans()
    x = feed - 15.15
    tail = Device(canvas, NFET, 2.8, 0.5, 2, x, AMP_Y, gates="top")
    pair = Device(canvas, NFET_LVT, 2.0, 1.0, 8, x + 2.4, AMP_Y, gates="top")
    mirror = Device(canvas, PFET_LVT, 2.0, 1.0, 2, x + 15.0, AMP_Y, gates="top")
    canvas.rect("nsdm", tail.left - 0.125, AMP_Y - 0.125, pair.right + 0.125, AMP_Y + 2.925)

    # Sources, drains and ties
    canvas.tap(tail.left, pair.right, AMP_Y - 1.1)
    for strip in tail.strips[0::2]:
        canvas.rect("met1", strip.left, AMP_Y - 0.8, strip.right, strip.bottom)
    canvas.via1(tail.left + 0.3, AMP_Y - 0.85)
    canvas.vertical("met2", tail.left + 0.3, N_TRACKS["vss"], AMP_Y - 0.85, 0.26)
    canvas.via1(tail.left + 0.3, N_TRACKS["vss"])
    canvas.via1(tail.centres(1)[0], AMP_TAIL_V)
    pair.vias(canvas, 0, AMP_TAIL_V)
    canvas.horizontal("met2", AMP_TAIL_V, tail.centres(1)[0] - 0.13, pair.right - 0.1, 0.32)
    odd = pair.centres(1)
    for strip in (odd[0], odd[3]):
        canvas.via1(strip, AMP_MIRROR_V)
    for strip in (odd[1], odd[2]):
        canvas.via1(strip, AMP_OUT_V)
    out, supply, diode = mirror.centres(0)[0], mirror.centres(1)[0], mirror.centres(0)[1]
    canvas.via1(out, AMP_OUT_V)
    canvas.via1(diode, AMP_MIRROR_V)
    canvas.via1(supply, AMP_TAIL_V)
    canvas.horizontal("met2", AMP_MIRROR_V, odd[0] - 0.13, diode + 0.13, 0.32)
    canvas.horizontal("met2", AMP_OUT_V, odd[1] - 0.13, out + 0.13, 0.32)
    well_tie = mirror.right + 0.3
    canvas.tap_column(well_tie, AMP_Y, AMP_Y + 2.0, well=True)
    canvas.rect("nwell", mirror.left - 0.31, AMP_Y - 0.4, well_tie + 0.7, AMP_Y + 2.75)
    canvas.via1(well_tie + 0.25, AMP_TAIL_V)
    canvas.horizontal("met2", AMP_TAIL_V, supply - 0.13, well_tie + 0.38, 0.32)
    canvas.via2(supply, AMP_TAIL_V)
    canvas.vertical("met3", supply, AMP_TAIL_V, TRIM_LINES["fixed"], 0.3)
    canvas.via2(supply, TRIM_LINES["fixed"])

    # Gates: the mirror's diode, ibias on the tail, the pair's two inputs
    bar = mirror.gate_bar(canvas)
    strip = mirror.strips[2]
    canvas.rect("met1", strip.left, strip.bottom, strip.right, bar.top)
    canvas.rect("met1", bar.left, bar.bottom, strip.right, bar.top)
    bar = tail.gate_bar(canvas)
    canvas.stack(bar.center().x, bar.center().y, 4)
    canvas.vertical("met4", bar.center().x, IBIAS_Y, bar.center().y, 0.5)
    canvas.via3(bar.center().x, IBIAS_Y)
    sense = [pair.gate_bar(canvas, 0, 2), pair.gate_bar(canvas, 6, 8)]
    reference = pair.gate_bar(canvas, 2, 6)
    bridge = sense[0].top + 0.5
    for box in sense:
        canvas.rect("met1", box.center().x - 0.13, box.top, box.center().x + 0.13, bridge)
        canvas.via1(box.center().x, bridge)
    canvas.horizontal("met2", bridge, sense[0].center().x - 0.13, sense[1].center().x + 0.13, 0.32)
    runs = ((reference.center().x, reference.center().y, VREF_RUN, "vref"), (sense[1].center().x, bridge, SENSE_RUN, "sense"))
    for x, y, run, net in runs:
        if net == "vref":
            canvas.via1(x, y)
        canvas.via2(x, y)
        canvas.vertical("met3", x, y, run + 0.15, 0.3)
        track = track_x(0, net)
        foot = CORE_Y + ARRAY_FOOT + (1.0 if net == "sense" else 0.0)
        canvas.horizontal("met3", run, track - 0.15, x + 0.15, 0.3)
        canvas.vertical("met3", track, run - 0.15, foot, 0.3)
        canvas.via2(track, foot)

    # Output to the capacitor above and to the cores' vbp line
    canvas.via2(out, AMP_OUT_V)
    canvas.vertical("met3", out, AMP_OUT_V, CORE_Y - 6.0, 0.3)
    canvas.via2(out, VBP_RUN)
    canvas.horizontal("met2", VBP_RUN, out - 0.14, VBP_RISER + 0.14, 0.3)
    canvas.via2(VBP_RISER, VBP_RUN)
    canvas.vertical("met3", VBP_RISER, VBP_RUN, CORE_Y + VBP_LINE, 0.3)
    canvas.via2(VBP_RISER, CORE_Y + VBP_LINE)
    if abs(out - feed) > 0.01:
        raise RuntimeError(f"the amplifier's output at {out:.3f} misses the capacitor's feed at {feed:.3f}")


# Left column: trim buffers and the enable's inverter, in two rows of
# devices with their wiring tracks on met2 and a met3 riser for every net
# that leaves its channel.
BITS = range(6)
NFETS = [spec for bit in BITS for spec in ((NFET, 0.42, 0.15, 1, "vss", f"trim_b{bit}", f"t{bit}"),
                                           (NFET, 1.68, 0.15, 2, "vss", f"trim{bit}", f"trim_b{bit}"))]
NFETS += [(NFET, BIAS_GATE[0], 0.15, 1, "vss", "inj_enb", "inj_en")]
PFETS = [spec for bit in BITS for spec in ((PFET, 0.84, 0.15, 1, "vdd", f"trim_b{bit}", f"t{bit}"),
                                           (PFET, 3.36, 0.15, 2, "vdd", f"trim{bit}", f"trim_b{bit}"))]
PFETS += [(PFET, BIAS_GATE[1], 0.15, 1, "vdd", "inj_enb", "inj_en")]


def tracks(nets, bottom):
    return {net: bottom + 0.6 * index for index, net in enumerate(nets)}


N_TRACKS = tracks(["vss"] + [f"trim_b{bit}" for bit in BITS] + [f"trim{bit}" for bit in BITS] + ["inj_enb"], 0.6)
N_TAP, N_ROW = 10.2, 11.2
G_TRACKS = tracks([f"t{bit}" for bit in BITS] + [f"trim_b{bit}" for bit in BITS] + ["inj_en", "ibias"], 14.7)
P_ROW, P_TAP = 24.1, 28.0
P_TRACKS = tracks(["vdd"] + [f"trim_b{bit}" for bit in BITS] + [f"trim{bit}" for bit in BITS] + ["inj_enb"], 29.1)
COLUMN_RISERS = ["ibias", "inj_enb", "inj_en", "vdd"] + [f"trim{bit}" for bit in BITS] + [f"trim_b{bit}" for bit in BITS]
COLUMN_RIGHT = snap(ARRAY_X - END - 1.05 - 0.45 - 0.7 * max(index for index, _, _ in LEFT_TRACKS.values()) - 1.2)
RISER_X = {net: COLUMN_RIGHT - 0.8 * index for index, net in enumerate(COLUMN_RISERS)}
COLUMN_LEFT = snap(min(RISER_X.values()) - 24.0)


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
    canvas.transform = db.DTrans()
    n_end = device_row(canvas, NFETS, N_ROW, "top", N_TRACKS, G_TRACKS)
    p_end = device_row(canvas, PFETS, P_ROW, "bottom", P_TRACKS, G_TRACKS)
    right = max(n_end, p_end) + 1.0
    if right > min(RISER_X.values()) - 0.6:
        raise RuntimeError(f"the column's devices reach {right:.2f}, into the risers")
    canvas.rect("nsdm", COLUMN_LEFT + 0.875, N_ROW - 0.125, right - 0.9, N_ROW + 1.805)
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
    stops = {f"trim{bit}": [TRIM_LINES[f"bit{bit}"]] for bit in BITS}
    stops["vdd"] = [TRIM_LINES["fixed"], CORE_Y + VDD_LINE]
    stops["inj_en"] = stops["inj_enb"] = [CORE_Y + ENABLE_LINE]
    stops["ibias"] = [IBIAS_Y]
    for net, x in RISER_X.items():
        ys = [y for channel in (N_TRACKS, G_TRACKS, P_TRACKS) for name, y in channel.items() if name == net]
        ys += stops.get(net, [])
        canvas.vertical("met3", x, min(ys) - 0.25, max(ys) + 0.25, 0.5)
        for y in stops.get(net, []):
            if net == "inj_enb":
                canvas.via3(x, y)
            elif net != "ibias":
                canvas.via2(x, y)
    canvas.via3(RISER_X["ibias"], IBIAS_Y)

    # Ports of the column
    for net in [f"t{bit}" for bit in BITS] + ["inj_en", "ibias"]:
        y = G_TRACKS[net]
        canvas.pin("met2", net, COLUMN_LEFT, y - 0.15, COLUMN_LEFT + 0.5, y + 0.15)


def main():
    canvas = Canvas("ilfd")
    length = tail_band(canvas, False, CENTRE)
    if length > CENTRE - TAIL_DROP - 0.3:
        raise RuntimeError(f"the tail sub-row is {length:.2f} um long, too long for the centre line")
    tail_band(canvas, True, CENTRE)
    points = stage(canvas, False)
    enable, inverse = bias_gate(canvas, stage(canvas, True))

    def at(side, u, v):
        return CENTRE + side * u, CORE_Y + v

    # Ring nodes between the stages: stage 2's outputs on P, stage 1's across on Q1 and Q2
    for side, sign, drain_to, gate_to in ((-1, 1, Q1_LINE, P_LINE), (-1, -1, Q1_LINE, P_LINE),
                                          (1, 1, P_LINE, Q2_LINE), (1, -1, P_LINE, Q2_LINE)):
        x, y = at(side, INNER_STACK, sign * DRAIN_V)
        canvas.via2(x, y)
        canvas.via3(x, y)
        canvas.vertical("met4", x, y, CORE_Y + sign * drain_to, 0.5)
        x, y = at(side, GATE_STACK, sign * GATE_V)
        canvas.vertical("met4", x, y, CORE_Y + sign * gate_to, 0.5)
    left, right = at(-1, INNER_STACK, 0)[0], at(1, INNER_STACK, 0)[0]
    gate_right = at(1, GATE_STACK, 0)[0]
    for net, (offset, v) in RING.items():
        x = ARRAY_X + END + offset
        row = row_v([ends[1] for ends in ARRAY_ROWS].index(net))
        canvas.vertical("met4", x, CORE_Y + min(v, row) - 0.15, CORE_Y + max(v, row) + 0.15, 0.3)
    terminal = ARRAY_X + END
    for sign in (1, -1):
        canvas.horizontal("met4", CORE_Y + sign * P_LINE, terminal + RING["outn"][0] - 0.15, right + 0.25, 0.3)
        canvas.horizontal("met4", CORE_Y + sign * Q1_LINE, left - 0.25, CENTRE - sign * CENTRE_GAP + 0.25, 0.3)
        canvas.horizontal("met4", CORE_Y - sign * Q2_LINE, CENTRE - sign * CENTRE_GAP - 0.25, gate_right + 0.25, 0.3)
        x = CENTRE - sign * CENTRE_GAP
        canvas.vertical("met3", x, CORE_Y - Q2_LINE if sign > 0 else CORE_Y - Q1_LINE,
                        CORE_Y + Q1_LINE if sign > 0 else CORE_Y + Q2_LINE, 0.3)
        canvas.via3(x, CORE_Y + sign * Q1_LINE)
        canvas.via3(x, CORE_Y - sign * Q2_LINE)
        canvas.horizontal("met4", CORE_Y + sign * OUTER_V, terminal + RING["stage1n"][0] - 0.15,
                          CENTRE - points["outer"] + 0.25, 0.3)

    # vss riser on the centre line, between the two crossing risers
    canvas.via2(CENTRE, CORE_Y)
    canvas.vertical("met3", CENTRE, SUBROW_B - VSS_BUS, CORE_Y, 0.3)
    canvas.via2(CENTRE, SUBROW_B - VSS_BUS)

    # Trim lines under the core, fed from the tail band's lines; vbp beside them
    for net, v in CAP_LINES.items():
        x = CAP_RISERS[net]
        canvas.via2(x, TRIM_LINES[net])
        canvas.vertical("met3", x, TRIM_LINES[net], CORE_Y + v, 0.3)
        canvas.via2(x, CORE_Y + v)
        canvas.horizontal("met2", CORE_Y + v, x - 0.14, CENTRE + TRIM_RISERS[net] + 0.14, 0.3)
    canvas.horizontal("met2", CORE_Y + VBP_LINE, VBP_RISER - 0.14, CENTRE + points["vbp"] + 0.14, 0.3)

    # Common-mode loop and the column
    resistor_array(canvas)
    feed = loop_capacitors(canvas)
    amplifier(canvas, feed)
    column(canvas)
    vss_x = track_x(1, "vss")
    canvas.via2(vss_x, CORE_Y + ARRAY_TAP)
    canvas.vertical("met3", vss_x, N_TRACKS["vss"], CORE_Y + ARRAY_TAP, 0.3)
    canvas.via2(vss_x, N_TRACKS["vss"])

    # Lines across the block: switch gates, supplies, bias
    for net, y in TRIM_LINES.items():
        riser = RISER_X["vdd" if net == "fixed" else "trim" + net[3:]]
        canvas.horizontal("met2", y, riser - 0.14, 2 * CENTRE, 0.3)
    canvas.horizontal("met2", CORE_Y + VDD_LINE, RISER_X["vdd"] - 0.14, CENTRE + points["vdd"] + 0.14, 0.4)
    canvas.horizontal("met2", CORE_Y + BIAS_LINE, CENTRE - abs(points["bias"]) - 0.14, CENTRE + abs(points["bias"]) + 0.14, 0.3)
    canvas.horizontal("met2", CORE_Y + ENABLE_LINE, RISER_X["inj_en"] - 0.14, enable + 0.14, 0.3)
    canvas.horizontal("met4", CORE_Y + ENABLE_LINE, RISER_X["inj_enb"] - 0.25, inverse + 0.25, 0.3)

    # Bias resistors' implants, over both rows
    centre = MIM_U + INJECTION_MIM + 1.4 - RINJ_END
    canvas.transform = db.DTrans(CENTRE, CORE_Y)
    implant(canvas, -centre - BIAS_RESISTOR[1] / 2, centre + BIAS_RESISTOR[1] / 2, RINJ_V, RINJ_V + RINJ_PITCH)
    canvas.transform = db.DTrans()
    canvas.horizontal("met4", IBIAS_Y, RISER_X["ibias"] - 0.25, 2 * CENTRE - IBIAS_RISER + 0.25, 0.5)

    # Tank inputs on met5 from the left, outputs on met4 to the right
    edge = snap(max(2 * CENTRE - IBIAS_RISER, CENTRE + MIM_U + INJECTION_MIM + 1.66) + 1.0)
    if INJECTION_MIM < 5.4:
        raise RuntimeError("the injection capacitors are too small to take both tank lines on met5")
    for net, side in (("injp", -1), ("injn", 1)):
        v = TANK_V[net]
        x = CENTRE + side * (MIM_U + INJECTION_MIM / 2)
        canvas.horizontal("met5", CORE_Y + v, COLUMN_LEFT, x + 0.8, 1.6)
        canvas.via4(x, CORE_Y + v)
        canvas.pin("met5", net, COLUMN_LEFT, CORE_Y + v - 0.8, COLUMN_LEFT + 2.0, CORE_Y + v + 0.8)
    for net, sign in (("outn", 1), ("outp", -1)):
        y = CORE_Y + sign * OUTER_V
        canvas.horizontal("met4", y, CENTRE + points["outer"] - 0.25, edge, 0.3)
        canvas.pin("met4", net, edge - 1.0, y - 0.15, edge, y + 0.15)
    canvas.pin("met2", "vdd", 0.0, CORE_Y + VDD_LINE - 0.2, 1.0, CORE_Y + VDD_LINE + 0.2)
    canvas.pin("met2", "vss", 0.0, SUBROW_B - VSS_BUS - 0.16, 1.0, SUBROW_B - VSS_BUS + 0.16)

    poly_cut(canvas)
    output = Path("build/gds/ilfd.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(output))
    box = canvas.top.dbbox()
    print(f"ilfd: {box.width():.2f} by {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()

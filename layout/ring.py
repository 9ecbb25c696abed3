#------------------------------------------------------------------------------
# ring.py    ring oscillator and band banks, placed and wired
#------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

DEVICES = os.environ.get("RING_DEVICES", "build/layout/devices.gds")
OUTPUT  = os.environ.get("RING_GDS", "build/layout/ring.gds")

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
    "met4.label": (71, 5),
}

layout = db.Layout()
layout.read(DEVICES)
layers = {name: layout.layer(*spec) for name, spec in LAYER.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def to_box(x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


#------------------------------------------------------------------------------
# Device geometry read from the generated cells
#------------------------------------------------------------------------------

class Device:
    """A generated device placed at (x, y), with its terminals in the parent's um."""

    def __init__(self, cell, name, x, y, mirror=False):
        x, y = snap(x), snap(y)
        self.name = name
        self.x, self.y = x, y
        self.definition = layout.cell(name)
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        cell.insert(db.DCellInstArray(self.definition.cell_index(), trans))
        self.box = self.definition.dbbox().transformed(trans)

        def shapes(layer):
            found = [s.dbbox().transformed(trans) for s in self.definition.shapes(layers[layer]).each()]
            return sorted(found, key=lambda b: (b.center().x, b.center().y))

        self.met1 = shapes("met1")
        self.poly = shapes("poly")
        self.met4 = shapes("met4")
        self.met3 = shapes("met3")
        tall = [b for b in self.met1 if b.height() > 0.3 and b.width() < 0.3]
        self.strips = sorted(tall, key=lambda b: b.center().x)
        if self.strips:
            top = max(b.top for b in self.strips)
            bottom = min(b.bottom for b in self.strips)
            self.top_pads = [b for b in self.met1 if b.bottom > top]
            self.bottom_pads = [b for b in self.met1 if b.top < bottom]

    # even strips are sources, odd strips drains
    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]


#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

class Draw:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(layers[layer]).insert(to_box(x1, y1, x2, y2))

    def hline(self, layer, x1, x2, y, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def label(self, layer, text, x, y):
        self.cell.shapes(layers[layer + ".label"]).insert(db.DText(text, db.DTrans(x, y)))

    # The generator's gate pads fall short of the first-metal area rule
    # where nothing else lands on them, so each is lengthened outwards.
    def place(self, name, x, y, mirror=False):
        device = Device(self.cell, name, x, y, mirror)
        if device.strips:
            for pad in device.top_pads:
                self.box("met1", pad.left, pad.bottom, pad.right, pad.top + 0.09)
            for pad in device.bottom_pads:
                self.box("met1", pad.left, pad.bottom - 0.09, pad.right, pad.top)
        return device

    # metal 1 to 2, pad 0.26 wide and 0.32 tall unless turned
    def via1(self, x, y, turned=False):
        half_x, half_y = (0.16, 0.13) if turned else (0.13, 0.16)
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - half_x, y - half_y, x + half_x, y + half_y)
        self.box("met2", x - half_x, y - half_y, x + half_x, y + half_y)

    def via2(self, x, y, narrow=False):
        half = 0.14 if narrow else 0.2
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - half, y - 0.2, x + half, y + 0.2)
        self.box("met3", x - max(half, 0.165), y - 0.2, x + max(half, 0.165), y + 0.2)

    def via3(self, x, y):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # a via 2 under a via 3 with nothing else on metal 3 there
    def via23(self, x, y, narrow=False):
        self.via2(x, y, narrow)
        self.via3(x, y)
        self.box("met3", x - 0.2, y - 0.31, x + 0.2, y + 0.31)

    def stack(self, x, y, low, high):
        if low <= 1 < high:
            self.via1(x, y, turned=True)
        if low <= 3 < high:
            self.via23(x, y)
        elif low <= 2 < high:
            self.via2(x, y)

    # A tap strip of kit contacts under first metal, horizontal or vertical.
    def tap(self, kind, x1, y1, x2, y2, metal=True, inset=0.0):
        implant = "psdm" if kind == "p" else "nsdm"
        horizontal = (x2 - x1) > (y2 - y1)
        self.box("tap", x1, y1, x2, y2)
        self.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.box("li", x1, y1, x2, y2)
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = int((length - 2 * inset - 0.24 + 0.19) // 0.36)
        start = snap((length - (count * 0.36 - 0.19)) / 2)
        for index in range(count):
            offset = start + index * 0.36
            if horizontal:
                cx, cy = x1 + offset + 0.085, (y1 + y2) / 2
            else:
                cx, cy = (x1 + x2) / 2, y1 + offset + 0.085
            self.box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            if metal:
                self.box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        if not metal:
            return
        if horizontal:
            self.box("met1", x1, y1 - 0.03, x2, y2 + 0.03)
        else:
            self.box("met1", x1 - 0.03, y1, x2 + 0.03, y2)

    # The two fingers of a short-gate pair are contacted on opposite
    # sides; one poly bar joins them on the side that is wired.
    def join_gates(self, device, side):
        fingers = [b for b in device.poly if b.height() > 1]
        pads = [b for b in device.poly if b.height() <= 1]
        left = min(b.left for b in fingers + pads)
        right = max(b.right for b in fingers + pads)
        if side == "top":
            pad = max(pads, key=lambda b: b.top)
            reach = min(b.top for b in fingers) - 0.02
            self.box("poly", left, min(reach, pad.bottom), right, pad.bottom + 0.15)
        else:
            pad = min(pads, key=lambda b: b.bottom)
            reach = max(b.bottom for b in fingers) + 0.02
            self.box("poly", left, pad.top - 0.15, right, max(reach, pad.top))

    # Metal 1 across a device's gate pads on one side, 0.32 high to take a via.
    def gate_bar(self, device, side):
        pads = device.top_pads if side == "top" else device.bottom_pads
        left = min(b.left for b in pads)
        right = max(b.right for b in pads)
        if side == "top":
            bottom = min(b.bottom for b in pads)
            self.box("met1", left, bottom, right, bottom + 0.32)
            return db.DBox(left, bottom, right, bottom + 0.32)
        top = max(b.top for b in pads)
        self.box("met1", left, top - 0.32, right, top)
        return db.DBox(left, top - 0.32, right, top)

    # Vias from the chosen strips onto a metal 2 line at y.
    def strap(self, strips, y, extend=()):
        xs = [b.center().x for b in strips] + list(extend)
        for strip in strips:
            self.via1(strip.center().x, y)
        self.hline("met2", min(xs) - 0.13, max(xs) + 0.13, y, 0.32)


#------------------------------------------------------------------------------
# One node: its stage, its latch half, its hold and its band bank
#------------------------------------------------------------------------------

def cell_width(name):
    return layout.cell(name).dbbox().width()


# columns across a slice, from the widest devices
HEADER_X = 0.8 + cell_width("inv_header") / 2
SWITCH_X = 0.8 + cell_width("inv_header") + 0.5 + cell_width("inv_switchp") / 2
NODE_X = SWITCH_X + 1.565
LATCH_SWITCH_X = NODE_X + 1.1
LATCH_X = LATCH_SWITCH_X + cell_width("latch_switchp") / 2 + 0.5 + cell_width("latch_header") / 2
WIDTH = snap(LATCH_X + cell_width("latch_header") / 2 + 0.6)
FOOTER_X = 0.8 + cell_width("inv_footer") / 2
HOLD_X = SWITCH_X - 4.135

# metal 2 lines across every slice
VBN_Y, WAIT_Y, IN_Y, VBP_Y = 10.6, 11.2, 12.4, 13.0
VDD_RAIL_Y = 35.5

# metal 3 columns: inputs and node come down into the channel
IN_STAGE_X, IN_LATCH_X = SWITCH_X - 1.435, NODE_X + 2.2
VSS_X, VDD_X = 0.5, WIDTH - 0.4
VDD_STRAPS_X = (5.0, 9.0, 13.0)
VDD_LINES_Y = (18.0, 23.0, 28.0)
VDD_STRIPES_Y = ((17.0, 19.5), (21.8, 24.2), (26.8, 29.2))
VSS_STRIPE_Y = (0.2, 2.7)
VSS_TIES_X = (6.0, 10.5, WIDTH - 1.2)
FOOT_STAGE_X, FOOT_LATCH_X = 2.0, LATCH_X + 0.34

# capacitor, its switch and the switch's finger width
BANK = [("bank_c0", "bank_n0", 1.69), ("bank_c1", "bank_n1", 1.855),
        ("bank_c2", "bank_n2", 3.4), ("bank_c3", "bank_n3", 2.46),
        ("bank_c4", "bank_n4", 2.63)]
CONTROLS = ["hi0", "hi1", "s2", "lo0", "lo1"]


def make_slice(name, held):
    cell = layout.create_cell(name)
    draw = Draw(cell)

    # substrate tap along the channel
    draw.tap("p", 0, 0.5, WIDTH, 0.67)
    draw.stack(VSS_X, 0.585, 1, 3)

    # n row: footer, stage switch, hold, latch switch, latch footer
    footer = draw.place("inv_footer", FOOTER_X, 5.66)
    switchn = draw.place("inv_switchn", SWITCH_X, 5.66)
    hold = draw.place("hold", HOLD_X, 4.2)
    latchn = draw.place("latch_switchn", LATCH_SWITCH_X, 7.6)
    latch_footer = draw.place("latch_footer", LATCH_X, 5.2)

    draw.strap(footer.sources(), 5.0, extend=[FOOT_STAGE_X])
    draw.via2(FOOT_STAGE_X, 5.0)
    draw.strap(footer.drains() + switchn.sources(), 3.4)
    draw.strap(switchn.drains() + hold.drains(), 2.2, extend=[NODE_X])
    draw.via2(NODE_X, 2.2)
    draw.strap(latchn.strips[:1], 7.6, extend=[NODE_X])
    draw.via2(NODE_X, 7.6)
    draw.strap(latchn.strips[1:] + latch_footer.drains(), 7.6)
    draw.strap(latch_footer.sources(), 3.0, extend=[FOOT_LATCH_X])
    draw.via2(FOOT_LATCH_X, 3.0)

    # hold source to the tap along the channel
    draw.strap(hold.sources(), 5.8, extend=[HOLD_X + 0.8])
    draw.via2(HOLD_X + 0.8, 5.8)
    draw.vline("met3", HOLD_X + 0.8, 0.385, 6.0, 0.4)
    draw.stack(HOLD_X + 0.8, 0.585, 1, 3)

    # footer gates to vbn
    bar = draw.gate_bar(footer, "top")
    draw.vline("met1", FOOTER_X, bar.bottom, VBN_Y, 0.26)
    draw.via1(FOOTER_X, VBN_Y)
    bar = draw.gate_bar(latch_footer, "top")
    draw.vline("met1", LATCH_X, bar.bottom, VBN_Y, 0.26)
    draw.via1(LATCH_X, VBN_Y)

    # hold gate: the wait line for the held nodes, ground for the others
    if held:
        draw.join_gates(hold, "top")
        bar = draw.gate_bar(hold, "top")
        x = bar.center().x
        draw.vline("met1", x, bar.bottom, WAIT_Y, 0.26)
        draw.via1(x, WAIT_Y)
    else:
        draw.join_gates(hold, "bottom")
        bar = draw.gate_bar(hold, "bottom")
        x = bar.center().x
        draw.vline("met1", x, 0.5, bar.top, 0.26)

    # p row: header, stage switch, latch switch, latch header
    header = draw.place("inv_header", HEADER_X, 21.74)
    switchp = draw.place("inv_switchp", SWITCH_X, 20.1)
    latchp = draw.place("latch_switchp", LATCH_SWITCH_X, 15.0)
    latch_header = draw.place("latch_header", LATCH_X, 13.6 + layout.cell("latch_header").dbbox().height() / 2)
    draw.box("nwell", 0, 13.02, WIDTH, 36.0)

    # n-well tap under the p row, tied up to the headers' source line
    draw.tap("n", 0, 13.2, WIDTH, 13.37, metal=False)
    tie_x = header.box.right + 0.25
    draw.box("mcon", tie_x - 0.085, 13.2, tie_x + 0.085, 13.37)
    draw.box("met1", tie_x - 0.115, 13.14, tie_x + 0.115, 18.16)
    draw.via1(tie_x, 18.0)

    draw.strap(header.drains() + switchp.sources(), 16.5)
    draw.strap(switchp.drains() + latchp.strips[:1], 15.0, extend=[NODE_X])
    draw.via2(NODE_X, 15.0)
    draw.strap(latchp.strips[1:] + latch_header.drains(), 15.0)
    # The headers' sources meet on three lines, tied by metal 3 straps to the
    # rail and by metal 4 stripes along the row.
    for y in VDD_LINES_Y:
        draw.strap(header.sources() + latch_header.sources(), y, extend=[VDD_X])
        for x in VDD_STRAPS_X + (VDD_X,):
            draw.via2(x, y)
    for x in VDD_STRAPS_X:
        draw.vline("met3", x, VDD_LINES_Y[0] - 0.2, VDD_RAIL_Y + 0.3, 0.8)
        draw.via2(x, VDD_RAIL_Y)
    for (bottom, top), y in zip(VDD_STRIPES_Y, VDD_LINES_Y):
        draw.box("met4", 0, bottom, WIDTH, top)
        for x in VDD_STRAPS_X + (VDD_X,):
            draw.via3(x, y)

    bar = draw.gate_bar(header, "bottom")
    draw.vline("met1", HEADER_X, VBP_Y, bar.top, 0.26)
    draw.via1(HEADER_X, VBP_Y)
    bar = draw.gate_bar(latch_header, "bottom")
    draw.vline("met1", LATCH_X, VBP_Y, bar.top, 0.26)
    draw.via1(LATCH_X, VBP_Y)

    # stage input: n gate up to p gate, fed from the channel
    draw.join_gates(switchn, "top")
    draw.join_gates(switchp, "bottom")
    top_pad = switchn.top_pads[0]
    bottom_pad = switchp.bottom_pads[0]
    draw.box("met1", top_pad.left, top_pad.bottom, top_pad.right, IN_Y + 0.2)
    draw.box("met1", bottom_pad.left, IN_Y - 0.2, top_pad.right, IN_Y + 0.2)
    draw.box("met1", bottom_pad.left, IN_Y - 0.2, bottom_pad.right, bottom_pad.top)
    draw.via1(bottom_pad.center().x + 0.02, IN_Y)
    draw.hline("met2", IN_STAGE_X, bottom_pad.center().x + 0.15, IN_Y, 0.32)
    draw.via2(IN_STAGE_X, IN_Y)

    # latch input, one metal 1 column from the n gate to the p gate
    top_pad = latchn.top_pads[0]
    bottom_pad = latchp.bottom_pads[0]
    draw.box("met1", top_pad.left, top_pad.bottom, top_pad.right, bottom_pad.top)
    draw.via1(LATCH_SWITCH_X, IN_Y)
    draw.hline("met2", LATCH_SWITCH_X - 0.13, IN_LATCH_X, IN_Y, 0.32)
    draw.via2(IN_LATCH_X, IN_Y)

    # lines across the slice
    for y in (VBN_Y, WAIT_Y, VBP_Y):
        draw.hline("met2", 0, WIDTH, y, 0.32)

    # vdd rail on the n-well tap
    draw.tap("n", 0, VDD_RAIL_Y - 0.085, WIDTH, VDD_RAIL_Y + 0.085)
    draw.hline("met2", 0, WIDTH, VDD_RAIL_Y, 0.6)
    for x in (1.2, 6.0, 11.0, 15.0, 20.0, 24.0):
        draw.via1(x, VDD_RAIL_Y)
    draw.via2(VDD_X, VDD_RAIL_Y)
    draw.vline("met3", VDD_X, 17.8, VDD_RAIL_Y + 0.2, 0.4)

    # metal 3 columns
    draw.vline("met3", FOOT_STAGE_X, 4.8, 0, 0.4)
    draw.vline("met3", IN_STAGE_X, -0.2, IN_Y + 0.2, 0.3)
    draw.vline("met3", IN_LATCH_X, -0.2, IN_Y + 0.2, 0.3)
    draw.vline("met3", NODE_X, -0.2, 37.1, 0.3)

    # bank
    control_lines, foot, rail_y = make_bank(draw)
    draw.vline("met3", VSS_X, 0.385, rail_y + 0.2, 0.8)

    # ground stripe on metal 4 over the n row, tied down to its tap
    draw.box("met4", 0, VSS_STRIPE_Y[0], WIDTH, VSS_STRIPE_Y[1])
    draw.via3(VSS_X, 0.585)
    draw.via3(HOLD_X + 0.8, 0.585)
    for x in VSS_TIES_X:
        draw.stack(x, 0.585, 1, 4)
    draw.vline("met3", FOOT_STAGE_X, 4.8, foot + 0.2, 0.4)
    return cell, control_lines, rail_y


def make_bank(draw):
    # latch foot resistor fed along the slot over the vdd rail
    latch_res = draw.place("latch_res", 3.865, 43.58)
    foot_res = draw.place("foot_res", 3.865, 54.205)
    draw.vline("met3", FOOT_LATCH_X, 2.8, 36.5, 0.4)
    draw.via2(FOOT_LATCH_X, 36.3)
    draw.hline("met2", 3.865, FOOT_LATCH_X, 36.3, 0.32)
    draw.box("met1", 3.7, 36.14, 4.03, latch_res.met1[0].top)
    draw.via1(3.865, 36.3)

    pads = sorted(latch_res.met1 + foot_res.met1, key=lambda b: b.bottom)

    # The capacitors are mirrored so that their top plates face the
    # switches: metal 4 joins the top plates and each pfet's drain, and
    # meets the node's metal 3 column under the lowest capacitor.
    mim_right = NODE_X - 1.55
    spine_x = mim_right - 0.6
    link_y = 36.9
    draw.via3(NODE_X, link_y)
    draw.hline("met4", spine_x - 0.2, NODE_X + 0.2, link_y, 0.4)

    y = link_y + 0.9
    control_lines = {}
    switch_x, pfet_x, tap_x = NODE_X + 2.85, NODE_X + 0.12, NODE_X + 3.9
    for (cap_name, switch_name, finger), control in zip(BANK, CONTROLS):
        cap_box = layout.cell(cap_name).dbbox()
        below = max(cap_box.height() / 2 + 0.6, 0.76, finger + 0.32 + 0.39 + 0.09 - 0.575 + 0.1)
        pfet_y = y + below
        plate_y = pfet_y - 0.6
        ground_y = plate_y - 0.6
        control_y = pfet_y + 0.575
        cap = draw.place(cap_name, mim_right + cap_box.left, plate_y, mirror=True)
        pfet = draw.place("bank_p", pfet_x, pfet_y)
        switch = draw.place(switch_name, switch_x, control_y - finger / 2 - 0.32)
        if len(switch.strips) == 3:
            draw.join_gates(switch, "top")
            plates, grounds = switch.strips[1:2], switch.strips[0::2]
            draw.strap(grounds, ground_y, extend=[tap_x])
            draw.via1(tap_x, ground_y)
        else:
            plates, grounds = switch.strips[:1], switch.strips[1:]
        draw.box("met1", grounds[-1].left, pfet_y - 0.13, tap_x, pfet_y + 0.13)

        plate_x = cap.met3[0].left + 1.0
        draw.via2(plate_x, plate_y)
        draw.strap(plates, plate_y, extend=[plate_x, pfet.strips[1].center().x])
        draw.via1(pfet.strips[1].center().x, pfet_y)
        draw.vline("met2", pfet.strips[1].center().x, plate_y, pfet_y, 0.26)
        node_x = pfet.strips[0].center().x
        draw.via1(node_x, pfet_y)
        draw.via23(node_x, pfet_y, narrow=True)
        draw.hline("met4", spine_x, node_x + 0.2, pfet_y, 0.4)

        for gate in (pfet.top_pads[0], switch.top_pads[0]):
            draw.box("met1", gate.left, gate.bottom, gate.right, control_y + 0.16)
            draw.via1(gate.center().x, control_y)
        draw.hline("met2", 0, WIDTH, control_y, 0.32)
        control_lines[control] = control_y
        y = max(cap.box.top + 1.25, control_y + 0.16 + 0.3, switch.box.top + 0.3)
        top_plate = max(cap.met4, key=lambda b: b.width())
    draw.vline("met4", spine_x, link_y - 0.2, top_plate.top, 0.4)

    # The resistors' ground ends meet between them. Their ties to metal 2
    # are set where no control line runs.
    def clear(low, high):
        candidates = [low + 0.05 * step for step in range(int((high - low) / 0.05) + 1)]
        return max(candidates, key=lambda v: min(abs(v - c) for c in control_lines.values()))

    draw.box("met1", pads[1].left, pads[1].top - 0.1, pads[1].right, pads[2].bottom + 0.1)
    tie = clear(pads[1].bottom + 0.3, pads[2].top - 0.3)
    draw.box("met1", 0.2, tie - 0.25, pads[1].left + 0.2, tie + 0.25)
    draw.stack(VSS_X, tie, 1, 3)
    foot = clear(pads[3].bottom + 0.3, pads[3].top - 0.3)
    draw.via2(FOOT_STAGE_X, foot)
    draw.via1(FOOT_STAGE_X, foot)

    # bank wells and taps; the n tap has no first metal, because the node
    # crosses it to each pfet
    well_x = NODE_X + 0.84
    draw.box("nwell", NODE_X - 0.6, 36.0, NODE_X + 1.2, y + 0.5)
    draw.tap("n", well_x - 0.085, VDD_RAIL_Y + 0.4, well_x + 0.085, y, metal=False)
    draw.box("tap", well_x - 0.085, VDD_RAIL_Y, well_x + 0.085, VDD_RAIL_Y + 0.4)
    draw.box("li", well_x - 0.085, VDD_RAIL_Y, well_x + 0.085, VDD_RAIL_Y + 0.4)
    draw.box("nsdm", well_x - 0.21, VDD_RAIL_Y, well_x + 0.21, VDD_RAIL_Y + 0.5)
    rail_y = y + 1.0
    draw.tap("p", tap_x - 0.085, link_y - 0.6, tap_x + 0.085, rail_y - 0.4)
    draw.tap("p", 0, rail_y - 0.085, WIDTH, rail_y + 0.085)
    draw.box("met1", tap_x - 0.115, rail_y - 0.5, tap_x + 0.115, rail_y)
    draw.box("psdm", tap_x - 0.21, rail_y - 0.5, tap_x + 0.21, rail_y)
    draw.stack(VSS_X, rail_y, 1, 3)
    return control_lines, foot, rail_y


#------------------------------------------------------------------------------
# Enable, band decoder and start hold
#------------------------------------------------------------------------------

# gate column: (p device, n device, p gate, n gate, p source, p drain,
# n drain); n sources are ground. A NOR2 is two columns joined by its
# series node.
COLUMNS = [
    ("ctl_p8", "ctl_n4", "en", "en", "vdd", "enb", "enb"),
    ("ctl_p4", "ctl_n2", "b2", "b2", "vdd", "s2", "s2"),
    ("ctl_p2", "ctl_n05", "b0", "b0", "vdd", "h0m", "hi0"),
    ("ctl_p2", "ctl_n05", "s2", "s2", "h0m", "hi0", "hi0"),
    ("ctl_p2", "ctl_n05", "b1", "b1", "vdd", "h1m", "hi1"),
    ("ctl_p2", "ctl_n05", "s2", "s2", "h1m", "hi1", "hi1"),
    ("ctl_p2", "ctl_n05", "b0", "b0", "vdd", "l0m", "lo0"),
    ("ctl_p2", "ctl_n05", "b2", "b2", "l0m", "lo0", "lo0"),
    ("ctl_p2", "ctl_n05", "b1", "b1", "vdd", "l1m", "lo1"),
    ("ctl_p2", "ctl_n05", "b2", "b2", "l1m", "lo1", "lo1"),
    ("ready_p", "ctl_n1", "vbp", "enb", "vdd", "ready", "ready"),
    ("ctl_p1", "ctl_n05", "ready", "ready", "vdd", "wait", "wait"),
]
GATE_TRACKS = ["en", "b0", "b1", "b2", "s2", "enb", "ready", "vbp"]
OUTPUTS = ["enb", "s2", "hi0", "hi1", "lo0", "lo1", "ready", "wait"]
COLUMN_PITCH = 1.6


def make_control():
    cell = layout.create_cell("ring_control")
    draw = Draw(cell)
    gate_y = {net: -1.75 + 0.5 * index for index, net in enumerate(GATE_TRACKS)}
    right = 0.6 + COLUMN_PITCH * len(COLUMNS)
    for y in gate_y.values():
        draw.hline("met2", 0, right, y, 0.32)

    p_tracks = ["vdd"] + OUTPUTS
    n_tracks = ["vss"] + OUTPUTS
    p_track_y = {net: 12.7 + 0.7 * index for index, net in enumerate(p_tracks)}
    n_track_y = {net: -8.5 - 0.7 * index for index, net in enumerate(n_tracks)}
    output_x = {net: right + 0.5 + 0.8 * index for index, net in enumerate(OUTPUTS)}
    end = output_x[OUTPUTS[-1]] + 0.4
    for net, y in p_track_y.items():
        draw.hline("met3", 0, output_x.get(net, right) + 0.2, y, 0.4)
    for net, y in n_track_y.items():
        draw.hline("met3", 0, output_x.get(net, right) + 0.2, y, 0.4)
    for net, x in output_x.items():
        draw.vline("met4", x, n_track_y[net] - 0.2, p_track_y[net] + 0.2, 0.4)
        draw.via3(x, p_track_y[net])
        draw.via3(x, n_track_y[net])

    series_x = {}
    for index, (pname, nname, pgate, ngate, psource, pdrain, ndrain) in enumerate(COLUMNS):
        x = 0.6 + COLUMN_PITCH * index + 0.5
        pcell = layout.cell(pname).dbbox()
        ncell = layout.cell(nname).dbbox()
        pfet = draw.place(pname, x, 2.3 - pcell.bottom)
        nfet = draw.place(nname, x, -2.3 - ncell.top)

        # gates
        ppad, npad = pfet.bottom_pads[0], nfet.top_pads[0]
        if pgate == ngate:
            draw.box("met1", x - 0.13, npad.bottom, x + 0.13, ppad.top)
            draw.via1(x, gate_y[pgate])
        else:
            draw.box("met1", x - 0.13, npad.bottom, x + 0.13, gate_y[ngate] + 0.16)
            draw.via1(x, gate_y[ngate])
            draw.box("met1", x - 0.13, gate_y[pgate] - 0.16, x + 0.13, ppad.top)
            draw.via1(x, gate_y[pgate])

        # sources and drains rise on metal 2 to the tracks
        for strip, net in zip(pfet.strips, (psource, pdrain)):
            sx, sy = strip.center().x, strip.center().y
            draw.via1(sx, sy)
            if net in p_track_y:
                draw.vline("met2", sx, sy, p_track_y[net], 0.26)
                draw.via2(sx, p_track_y[net], narrow=True)
            else:
                draw.vline("met2", sx, sy, 12.03, 0.26)
                series_x.setdefault(net, []).append(sx)
        for strip, net in zip(nfet.strips, ("vss", ndrain)):
            sx, sy = strip.center().x, strip.center().y
            draw.via1(sx, sy)
            draw.vline("met2", sx, n_track_y[net], sy, 0.26)
            draw.via2(sx, n_track_y[net], narrow=True)
    for net, xs in series_x.items():
        draw.hline("met2", min(xs) - 0.13, max(xs) + 0.13, 11.9, 0.26)

    # wells and taps
    draw.box("nwell", 0, 1.9, end, 12.1)
    draw.tap("n", 0.2, 11.55, right, 11.72)
    draw.tap("p", 0, -7.85, right, -7.68)
    for x in (0.25, right - 0.25):
        draw.via1(x, 11.635, turned=True)
        draw.vline("met2", x, 11.635, p_track_y["vdd"], 0.26)
        draw.via2(x, p_track_y["vdd"])
        draw.via1(x, -7.765, turned=True)
        draw.vline("met2", x, n_track_y["vss"], -7.765, 0.26)
        draw.via2(x, n_track_y["vss"])
    return cell, gate_y, p_track_y, n_track_y, output_x


#------------------------------------------------------------------------------
# The ring: two rows of four nodes about the channel of node wires
#------------------------------------------------------------------------------

# Each column holds one stage, its true node in the upper row and its
# complement in the lower row turned through 180 degrees. The stages stand
# in the order 1, 4, 2, 3, so that no node wire reaches past the next
# column but one.
#
# The node tracks run on metal 4 with a ground shield on either side of
# each, so no node track faces another: in phase order the two edge tracks
# had one node neighbour and the inner ones overlapped by 31 to 66 um, which
# left 2.7 ps between out3 and out4 without mismatch. The shields cost more
# than the couplings they replace, because a node 45 degrees behind moves
# with the one beside it, so the pitch is 3 um: a 2.5 um pitch with 1.30 um
# footer resistors read 817.3 MHz at the high tap at ss and -40 C, and 3 um
# with 1.35 um resistors 816.0 MHz. Nodes 0, 2, 5 and 7 take two
# drops from the upper row and one from the lower, the others the reverse,
# so each group sits on the side of its two drops, and every track is made
# shorter by what its drops carry over the shortest (0.13 fF an um of drop),
# so that each node carries 50.0 to 50.4 fF.
UPPER = [5, 4, 2, 7]
LOWER = [1, 0, 6, 3]
HELD = (0, 7)
TRACK_PITCH = 3.0
TRACK_ORDER = [3, 1, 4, 6, 0, 2, 7, 5]
TRACK_Y = {node: (slot - 3.5) * TRACK_PITCH for slot, node in enumerate(TRACK_ORDER)}
SHORTER = {0: 7.4, 1: 3.1, 2: 4.8, 3: 0.0, 4: 3.9, 5: 0.0, 6: 7.5, 7: 3.9}
SHIELD_Y = [(slot - 4) * TRACK_PITCH for slot in range(9)]
CHANNEL = 4 * TRACK_PITCH + 0.25
COLUMNS_X = 4 * WIDTH


def slice_drops(column, node, upper):
    """x of each metal 3 drop of one slice into the channel, with the node it lands on."""
    x0 = column * WIDTH
    for x, target in ((IN_STAGE_X, (node + 3) % 8), (NODE_X, node), (IN_LATCH_X, (node + 4) % 8)):
        yield ((x0 + x) if upper else (x0 + WIDTH - x)), target


def drops():
    """x of every metal 3 drop into the channel, by the node it lands on."""
    found = {node: [] for node in range(8)}
    for column in range(4):
        for node, upper in ((UPPER[column], True), (LOWER[column], False)):
            for x, target in slice_drops(column, node, upper):
                found[target].append(x)
    return found


RISER_ORDER = ["vdd", "vss", "vbp", "vbn", "wait", "hi0", "hi1", "s2", "lo0", "lo1"]
DUMMY = 4.0
RISER_X = {net: -9.0 - DUMMY + 0.8 * index for index, net in enumerate(RISER_ORDER)}


def make_dummy():
    """A footer and a header, every terminal on its rail, at each row's ends."""
    cell = layout.create_cell("ring_dummy")
    draw = Draw(cell)
    middle = DUMMY / 2

    draw.tap("p", 0, 0.5, DUMMY, 0.67)
    footer = draw.place("latch_footer", middle, 5.2)
    bar = draw.gate_bar(footer, "bottom")
    draw.vline("met1", middle, 0.5, bar.top, 0.26)
    draw.strap(footer.strips, 4.0, extend=[DUMMY - 0.4])
    draw.via2(DUMMY - 0.4, 4.0)
    draw.vline("met3", DUMMY - 0.4, 0.385, 4.2, 0.4)
    draw.stack(DUMMY - 0.4, 0.585, 1, 3)

    draw.box("nwell", 0, 13.02, DUMMY, 36.0)
    draw.tap("n", 0, 13.2, DUMMY, 13.37, metal=False)
    header = draw.place("latch_header", middle, 13.6 + layout.cell("latch_header").dbbox().height() / 2)
    bar = draw.gate_bar(header, "top")
    draw.vline("met1", middle, bar.bottom, VDD_RAIL_Y, 0.26)
    draw.strap(header.strips, 18.0, extend=[DUMMY - 0.4])
    draw.via2(DUMMY - 0.4, 18.0)
    draw.vline("met3", DUMMY - 0.4, 17.8, VDD_RAIL_Y + 0.2, 0.4)
    for y in VDD_LINES_Y[1:]:
        draw.via2(DUMMY - 0.4, y)
        draw.hline("met2", DUMMY - 0.6, DUMMY, y, 0.32)
    draw.tap("n", 0, VDD_RAIL_Y - 0.085, DUMMY, VDD_RAIL_Y + 0.085)
    draw.hline("met2", 0, DUMMY, VDD_RAIL_Y, 0.6)
    draw.via2(DUMMY - 0.4, VDD_RAIL_Y)

    # the row's supply stripes run through
    for (bottom, top), y in zip(VDD_STRIPES_Y, VDD_LINES_Y):
        draw.box("met4", 0, bottom, DUMMY, top)
        draw.via3(DUMMY - 0.4, y)
    draw.box("met4", 0, VSS_STRIPE_Y[0], DUMMY, VSS_STRIPE_Y[1])
    draw.via3(DUMMY - 0.4, 0.585)
    return cell


def make_ring():
    held, bank_lines, rail_y = make_slice("ring_node_held", True)
    free = make_slice("ring_node", False)[0]
    control, gate_y, p_track_y, n_track_y, output_x = make_control()
    cell = layout.create_cell("ring")
    draw = Draw(cell)

    # dummies at both ends of each row; n wells run past them around the rail taps
    dummy = make_dummy()
    for x in (-DUMMY, COLUMNS_X):
        cell.insert(db.DCellInstArray(dummy.cell_index(), db.DTrans(x, CHANNEL)))
        cell.insert(db.DCellInstArray(dummy.cell_index(),
                                      db.DTrans(db.DTrans.R180, db.DVector(x + DUMMY, -CHANNEL))))
    for sign in (1, -1):
        draw.box("nwell", -DUMMY - 0.3, sign * (CHANNEL + 13.02), COLUMNS_X + DUMMY + 0.3, sign * (CHANNEL + 36.0))

    # node channel on metal 4, each track at least as long as its drops' reach
    landing = drops()
    length = max(max(xs) - min(xs) for xs in landing.values())
    for node, y in TRACK_Y.items():
        track = length - SHORTER[node]
        left = min(min(landing[node]), COLUMNS_X - 0.5 - track)
        if left + track < max(landing[node]):
            raise ValueError(f"the track of p{node} misses one of its drops")
        draw.hline("met4", left - 0.2, left + track + 0.2, y, 0.3)
        draw.label("met4", f"p{node}", left, y)
    # ground shields between the tracks and outside them, joined to the
    # dummies' ground stripes on the left and the ground spine on the right
    shield_left, shield_right = -DUMMY / 2, COLUMNS_X + DUMMY + 1.0
    for y in SHIELD_Y:
        draw.hline("met4", shield_left - 0.2, shield_right, y, 0.3)
    draw.vline("met4", shield_left, -CHANNEL - 0.5, CHANNEL + 0.5, 0.4)

    for column in range(4):
        x0 = column * WIDTH
        for node, upper in ((UPPER[column], True), (LOWER[column], False)):
            slice_cell = held if node in HELD else free
            if upper:
                cell.insert(db.DCellInstArray(slice_cell.cell_index(), db.DTrans(x0, CHANNEL)))
                edge = CHANNEL
            else:
                cell.insert(db.DCellInstArray(slice_cell.cell_index(),
                                              db.DTrans(db.DTrans.R180, db.DVector(x0 + WIDTH, -CHANNEL))))
                edge = -CHANNEL
            for x, target in slice_drops(column, node, upper):
                draw.vline("met3", x, TRACK_Y[target] - 0.2 if upper else edge,
                           edge if upper else TRACK_Y[target] + 0.2, 0.3)
                draw.via3(x, TRACK_Y[target])

    # rows' lines to the risers on the left
    lines = {"vbn": VBN_Y, "wait": WAIT_Y, "vbp": VBP_Y, "vdd": VDD_RAIL_Y}
    lines.update(bank_lines)
    for net, x in RISER_X.items():
        if net == "vss":
            continue
        y = lines[net] + CHANNEL
        draw.vline("met3", x, -y - 0.2, y + 0.2, 0.4)
        for sign in (1, -1):
            draw.hline("met2", x, -DUMMY if net == "vdd" else 0, sign * y, 0.6 if net == "vdd" else 0.32)
            draw.via2(x, sign * y)
    vss_top = CHANNEL + 0.585
    for sign in (1, -1):
        draw.hline("met1", RISER_X["vss"] - 0.2, 0.2, sign * vss_top, 0.23)
        draw.stack(RISER_X["vss"], sign * vss_top, 1, 3)
    draw.vline("met3", RISER_X["vss"], -vss_top - 0.2, vss_top + 0.2, 0.4)
    # Supply spines on metal 4 join the two rows' stripes: vdd on the left
    # of the dummies, vss and vdd again beyond the right end.
    vdd_top = CHANNEL + VDD_STRIPES_Y[-1][1]
    vss_outer = CHANNEL + VSS_STRIPE_Y[1]
    draw.vline("met4", -DUMMY - 0.8, -vdd_top, vdd_top, 1.0)
    right = COLUMNS_X + DUMMY
    draw.vline("met4", right + 3.0, -vdd_top, vdd_top, 1.0)
    draw.vline("met4", right + 1.0, -vss_outer, vss_outer, 1.0)
    for sign in (1, -1):
        for bottom, top in VDD_STRIPES_Y:
            draw.box("met4", -DUMMY - 1.3, sign * (CHANNEL + bottom), -DUMMY, sign * (CHANNEL + top))
            draw.box("met4", right, sign * (CHANNEL + bottom), right + 3.5, sign * (CHANNEL + top))
        draw.box("met4", right, sign * (CHANNEL + VSS_STRIPE_Y[0]), right + 1.5, sign * vss_outer)
    draw.label("met4", "vdd", -DUMMY - 0.8, 0)
    draw.label("met4", "vss", right + 1.0, 0)
    draw.label("met3", "vbp", RISER_X["vbp"], 0)
    draw.label("met3", "vbn", RISER_X["vbn"], 0)

    # control to the left of the risers
    control_box = control.dbbox()
    cx = RISER_X["vdd"] - 1.0 - control_box.right
    cell.insert(db.DCellInstArray(control.cell_index(), db.DTrans(cx, 0)))
    right = cx + 0.6 + COLUMN_PITCH * len(COLUMNS)
    for net in ("en", "b0", "b1", "b2"):
        draw.label("met2", net, cx + 0.2, gate_y[net])

    # inputs that the control makes for itself
    for net in ("enb", "s2", "ready"):
        draw.hline("met2", right, cx + output_x[net], gate_y[net], 0.32)
        draw.via23(cx + output_x[net], gate_y[net])
    draw.hline("met2", right, RISER_X["vbp"], gate_y["vbp"], 0.32)
    draw.via2(RISER_X["vbp"], gate_y["vbp"])

    # outputs to the risers, beside the control whatever the channel's width;
    # supplies to theirs
    for index, net in enumerate(["hi0", "hi1", "s2", "lo0", "lo1", "wait"]):
        y = 5.4 + 0.6 * index
        draw.via23(cx + output_x[net], y)
        draw.hline("met2", cx + output_x[net], RISER_X[net], y, 0.32)
        draw.via2(RISER_X[net], y)
    draw.hline("met3", right, RISER_X["vdd"], p_track_y["vdd"], 0.4)
    draw.vline("met3", RISER_X["vdd"], p_track_y["vdd"], 0, 0.4)
    y = n_track_y["vss"]
    draw.hline("met3", right, cx + output_x["wait"] + 0.6, y, 0.4)
    draw.via2(cx + output_x["wait"] + 0.6, y)
    draw.hline("met2", cx + output_x["wait"] + 0.6, RISER_X["vss"], y, 0.32)
    draw.via2(RISER_X["vss"], y)
    draw.vline("met3", RISER_X["vss"], y, 0, 0.4)

    # kick capacitor from the hold control to vbn, above the control
    kick = draw.place("kick_cap", cx + 8.0, p_track_y["wait"] + 5.0)
    plate = max(kick.met4, key=lambda b: b.width())
    strip = min(kick.met4, key=lambda b: b.width())
    draw.hline("met4", strip.left, RISER_X["vbn"] + 0.2, strip.center().y, 0.4)
    draw.via3(RISER_X["vbn"], strip.center().y)
    draw.vline("met4", plate.center().x, plate.top - 0.2, kick.box.top + 1.0, 0.4)
    draw.hline("met4", plate.center().x - 0.2, RISER_X["wait"] + 0.2, kick.box.top + 1.0, 0.4)
    draw.via3(RISER_X["wait"], kick.box.top + 1.0)
    draw.vline("met3", RISER_X["wait"], 0, kick.box.top + 1.2, 0.4)
    draw.vline("met3", RISER_X["vbn"], 0, strip.center().y + 0.2, 0.4)

    # substrate guard ring, tied to each row's outer ground rail
    inside = cell.dbbox()
    left, bottom = inside.left - 1.0, inside.bottom - 1.0
    right, top = inside.right + 1.0, inside.top + 1.0
    draw.tap("p", left, bottom, right, bottom + 0.17)
    draw.tap("p", left, top - 0.17, right, top)
    draw.tap("p", left, bottom + 0.17, left + 0.17, top - 0.17, inset=0.3)
    draw.tap("p", right - 0.17, bottom + 0.17, right, top - 0.17, inset=0.3)
    rail = CHANNEL + rail_y
    for x in (0.3, COLUMNS_X - 0.3):
        draw.vline("met1", x, rail, top, 0.23)
        draw.vline("met1", x, bottom, -rail, 0.23)
    return cell


if __name__ == "__main__":
    make_ring()
    layout.delete_cell(layout.cell("devices").cell_index())
    layout.write(OUTPUT)

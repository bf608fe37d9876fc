import klayout.db as db

from draw import (DIFF, MET1, MET3, Drawing, met1_shapes, mim_pairs, mos, place, placed, resistor_pins,
                  single, snap, switch, units, write)

BOUNDARY = (235, 4)
GUARD = "m 1 viagl 100 viagr 100"
UNITS = {
    # op-amp
    "sink": f"sky130_fd_pr__nfet_01v8 w 10 l 4 nf 10 {GUARD}",
    "bias": f"sky130_fd_pr__nfet_01v8 w 10 l 4 nf 1 botc 0 {GUARD}",
    "pair": f"sky130_fd_pr__nfet_01v8_lvt w 12.5 l 5 nf 16 {GUARD}",
    "ndiode": f"sky130_fd_pr__nfet_01v8_lvt w 2 l 4 nf 1 botc 0 {GUARD}",
    "ncascode": f"sky130_fd_pr__nfet_01v8_lvt w 10 l 1 nf 4 {GUARD}",
    "mirror": f"sky130_fd_pr__pfet_01v8_lvt w 12.5 l 1.5 nf 16 {GUARD}",
    "pcascode": f"sky130_fd_pr__pfet_01v8_lvt w 10 l 1 nf 8 {GUARD}",
    "pdiode": f"sky130_fd_pr__pfet_01v8_lvt w 4 l 2 nf 2 {GUARD}",
    "pbias": f"sky130_fd_pr__pfet_01v8_lvt w 4 l 2 nf 1 botc 0 {GUARD}",
    "stage2": f"sky130_fd_pr__pfet_01v8_lvt w 10 l 1 nf 4 {GUARD}",
    "pdn": f"sky130_fd_pr__nfet_01v8 w 0.5 l 0.5 nf 1 botc 0 {GUARD}",
    "pdp": f"sky130_fd_pr__pfet_01v8 w 0.5 l 0.5 nf 1 botc 0 {GUARD}",
    "pdu": f"sky130_fd_pr__pfet_01v8 w 0.5 l 0.15 nf 1 botc 0 {GUARD}",
    "rz": f"sky130_fd_pr__res_high_po_1p41 w 1.41 l 20 nx 1 {GUARD}",
    "cc": "sky130_fd_pr__cap_mim_m3_1 w 29.64 l 29.64 m 1",
    # gain network. the string's guard ring gets metal on its top side only, because with side
    # bars as well the generator puts the corner contacts too close together
    "string": "sky130_fd_pr__res_high_po_5p73 w 5.73 l 21.3 nx 66 m 1 viagt 100",
    "gaten": f"sky130_fd_pr__nfet_01v8_lvt w 5 l 0.15 nf 4 {GUARD}",
    "gatep": f"sky130_fd_pr__pfet_01v8_lvt w 5 l 0.35 nf 4 {GUARD}",
    "decn": f"sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 botc 0 {GUARD}",
    "decp": f"sky130_fd_pr__pfet_01v8 w 2 l 0.5 nf 1 botc 0 {GUARD}",
    "cf": "sky130_fd_pr__cap_mim_m3_1 w 24.905 l 24.905 m 1",
    # chopper
    "chopn": f"sky130_fd_pr__nfet_01v8_lvt w 10 l 0.15 nf 4 {GUARD}",
    "chopp": f"sky130_fd_pr__pfet_01v8_lvt w 10 l 0.35 nf 4 {GUARD}",
    "invn": f"sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 botc 0 {GUARD}",
    "invp": f"sky130_fd_pr__pfet_01v8 w 4 l 0.15 nf 1 botc 0 {GUARD}",
}

# in2 and its half of the gain network are drawn once, and in1 is their mirror image about the
# string's axis. An entry is (unit, drains, source, body, gate), with a single drain net for a
# one-finger device.
HALF_NETS = ["VDD", "VSS", "VBN", "PD", "ON32", "OFF32", "TAP8", "TAP32", "FB", "IN", "OUT", "tail",
             "drain1", "drain2", "stage1", "mirror", "load4", "ncascode", "pcascode", "miller", "pdb"]
SELECT = [
    ("gaten", ["FB", "FB"], "TAP32", "VSS", "ON32"),
    ("gatep", ["FB", "FB"], "TAP32", "VDD", "OFF32"),
    ("gaten", ["FB", "FB"], "TAP8", "VSS", "OFF32"),
    ("gatep", ["FB", "FB"], "TAP8", "VDD", "ON32"),
]
OPAMP = [
    ("sink", ["OUT", "tail", "OUT", "tail", "OUT"], "VSS", "VSS", "VBN"),
    ("bias", "pcascode", "VSS", "VSS", "VBN"),
    # common centroid, ABBA ABBA
    ("pair", ["drain1", "drain2", "drain2", "drain1", "drain1", "drain2", "drain2", "drain1"], "tail", "VSS",
     {"top": ("IN", ("drain1",)), "bottom": ("FB", ("drain2",))}),
    ("ndiode", "ncascode", "tail", "VSS", "ncascode"),
    ("ncascode", ["stage1", "stage1"], "drain1", "VSS", "ncascode"),
    ("ncascode", ["mirror", "mirror"], "drain2", "VSS", "ncascode"),
    ("pdn", "pdb", "VSS", "VSS", "PD"),
    ("mirror", ["mirror", "load4", "load4", "mirror", "mirror", "load4", "load4", "mirror"], "VDD", "VDD", "mirror"),
    ("pcascode", ["stage1"] * 4, "load4", "VDD", "pcascode"),
    ("pdiode", ["pcascode"], "VDD", "VDD", "pcascode"),
    ("pbias", "ncascode", "VDD", "VDD", "pcascode"),
    ("stage2", ["OUT", "OUT"], "VDD", "VDD", "stage1"),
    ("pdp", "pdb", "VDD", "VDD", "PD"),
    ("pdu", "stage1", "VDD", "VDD", "pdb"),
]

# chopper and select decode on the axis, each matched pair of gates one above the other
CENTRE_NETS = ["VDD", "VBN", "PD", "VSS", "IN1", "INP", "INN", "CHOP", "CHOPB", "CHOPD", "SEL32",
               "OFF32", "ON32", "IN2"]
CENTRE = [
    ("chopn", ["IN1", "IN1"], "INP", "VSS", "CHOPB"),
    ("chopn", ["IN2", "IN2"], "INN", "VSS", "CHOPB"),
    ("chopn", ["IN2", "IN2"], "INP", "VSS", "CHOPD"),
    ("chopn", ["IN1", "IN1"], "INN", "VSS", "CHOPD"),
    ("chopp", ["IN1", "IN1"], "INP", "VDD", "CHOPD"),
    ("chopp", ["IN2", "IN2"], "INN", "VDD", "CHOPD"),
    ("chopp", ["IN2", "IN2"], "INP", "VDD", "CHOPB"),
    ("chopp", ["IN1", "IN1"], "INN", "VDD", "CHOPB"),
    ("invn", "CHOPB", "VSS", "VSS", "CHOP"),
    ("invp", "CHOPB", "VDD", "VDD", "CHOP"),
    ("invn", "CHOPD", "VSS", "VSS", "CHOPB"),
    ("invp", "CHOPD", "VDD", "VDD", "CHOPB"),
    ("decn", "OFF32", "VSS", "VSS", "SEL32"),
    ("decp", "OFF32", "VDD", "VDD", "SEL32"),
    ("decn", "ON32", "VSS", "VSS", "OFF32"),
    ("decp", "ON32", "VDD", "VDD", "OFF32"),
]

# nets that cross from the axis into both halves, one met2 level each above the string. Level 2
# is left free, so that the tap trunks, which end at their levels, keep clear of the trunks
# that start above.
BUS = {"TAP8": 0, "TAP32": 1, "IN": 3, "VDD": 4, "VSS": 5, "VBN": 6, "PD": 7, "ON32": 8, "OFF32": 9}
SIDES = {"TAP8": ("A8", "B8"), "TAP32": ("A32", "B32"), "IN": ("IN1", "IN2")}

# string of 64 segments in order with a dummy at each end. Node k joins segments k and k + 1,
# across the top for odd k and across the bottom for even k.
SEGMENTS = 64
TAPS = {28: "A8", 31: "A32", 33: "B32", 36: "B8"}
STRING_Y = 14
BUS_Y = 31
AXIS_GAP = 28


def stack(drawing, cells, x, y, items):
    """devices stacked upward from y, left-aligned at x, each strapped to the trunks"""
    for unit, drains, source, body, gate in items:
        cell = cells[unit]
        box = cell.dbbox()
        if isinstance(drains, str):
            y += 2
            single(drawing, cell, x - box.left, y - box.bottom, drains, source, body, gate)
        else:
            nets = list(dict.fromkeys([body, source] + drains))
            span = cell.dbbox_per_layer(drawing.layout.find_layer(*DIFF)).height() / 2 - 0.9
            step = 2 * span / (len(nets) - 1)
            straps = {net: snap(-span + k * step) for k, net in enumerate(nets)}
            strapped = mos if isinstance(gate, dict) else switch
            strapped(drawing, cell, x - box.left, y - box.bottom, drains, source, body, gate, straps)
        y += box.height() + 3
    return y


def half(layout, cells, end_x):
    cell = layout.create_cell("inamp_half")
    drawing = Drawing(layout, cell)
    for k, net in enumerate(HALF_NETS):
        drawing.trunk_x[net] = 1.5 + 2 * k
    x = 2 * len(HALF_NETS) + 3
    for net, level in BUS.items():
        drawing.strap(net, BUS_Y + level, 0)

    # select gates, then the feed-forward capacitor, its bottom plates out to the string end
    y = stack(drawing, cells, x, BUS_Y + 13, SELECT)
    unit = cells["cf"].dbbox()
    bar = mim_pairs(drawing, cells["cf"], x, y + 1.5 - unit.bottom, 2, "FB")
    drawing.box(MET3, bar.right - 1, bar.bottom, end_x + 0.5, bar.top)
    y += 1.5 + unit.height() + 3

    y = stack(drawing, cells, x, y, OPAMP)

    # miller network: the compensation capacitor, the zero resistor beside it, offset so that
    # their straps take different levels
    unit, rz = cells["cc"].dbbox(), cells["rz"].dbbox()
    y += 1.5 - unit.bottom
    ring, top_end, bottom_end = placed(drawing, cells["rz"], x - rz.left, y - 2, resistor_pins)
    drawing.strap("stage1", top_end[0].center().y, top_end[0].center().x + 0.25, [top_end[0].center().x])
    drawing.strap("miller", bottom_end[0].center().y, bottom_end[0].center().x + 0.25, [bottom_end[0].center().x])
    drawing.strap("VSS", y - 2, ring[0].center().x + 0.25, [ring[0].center().x])
    mim_pairs(drawing, cells["cc"], x + rz.width() + 4, y, 1, "miller", "OUT")

    drawing.trunks()
    return cell, drawing, bar


def string_row(drawing, cell, y):
    """the string on the axis, its taps brought up on met3 trunks at the joints"""
    shift = place(drawing, cell, 0, y)
    boxes = [shift * box for box in met1_shapes(drawing.layout, cell)]
    order = lambda found: sorted(found, key=lambda box: box.center().x)
    ring_top = max(boxes, key=lambda box: box.width())
    pads = [box for box in boxes if 1 < box.height() < 3 and box.width() > 5]
    top = order(box for box in pads if box.center().y > y)
    bottom = order(box for box in pads if box.center().y < y)
    if len(top) != SEGMENTS + 2 or len(bottom) != SEGMENTS + 2 or ring_top.width() < 100:
        raise SystemExit(f"{cell.name}: {len(top)} segments and no guard ring on top, not as expected")

    # dummies: shorted, and tied to the guard ring
    for end in (0, SEGMENTS + 1):
        middle = top[end].center().x
        drawing.box(MET1, middle - 1, bottom[end].center().y, middle + 1, ring_top.top)

    for node in range(1, SEGMENTS):
        side = top if node % 2 else bottom
        first, second = side[node], side[node + 1]
        drawing.box(MET1, first.left, first.bottom, second.right, first.top)
        if node in TAPS:
            net, x = TAPS[node], (first.right + second.left) / 2
            drawing.trunk_x[net] = x
            via_stack(drawing, net, x, first.center().y)

    # guard ring to VSS on its top side
    via_stack(drawing, "VSS", drawing.trunk_x["VSS"], ring_top.center().y)
    return bottom[1], bottom[SEGMENTS]


def via_stack(drawing, net, x, y):
    drawing.via1(x, y)
    drawing.via2(x, y)
    drawing.trunk_span.setdefault(net, []).append(y)


def main():
    layout, cells = units("inamp", UNITS)
    top = layout.create_cell("inamp")
    drawing = Drawing(layout, top, ["VDD", "VSS", "INP", "INN", "VBN", "PD", "CHOP", "SEL32"])
    for k, net in enumerate(CENTRE_NETS):
        drawing.trunk_x[net] = -AXIS_GAP + 2 + 2 * k

    end1, end2 = string_row(drawing, cells["string"], STRING_Y)

    # in2's half on the right, in1's its mirror image on the left
    cell, inner, bar = half(layout, cells, end2.center().x - AXIS_GAP)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(AXIS_GAP, 0))))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(-AXIS_GAP, 0))))

    # bus levels out to both halves
    for net, level in BUS.items():
        left, right = SIDES.get(net, (net, net))
        drawing.strap(left, BUS_Y + level, -AXIS_GAP - 0.5)
        drawing.strap(right, BUS_Y + level, AXIS_GAP + 0.5)

    # chopper and select decode
    x = -AXIS_GAP + 2 * len(CENTRE_NETS) + 3
    stack(drawing, cells, x, BUS_Y + 13, CENTRE)
    drawing.trunks()

    # outputs and string ends, each a pin of its own on met3
    out_x, out_y = inner.trunk_x["OUT"], min(inner.trunk_span["OUT"])
    for sign, out, end, pad in ((-1, "OUT1", "END1", end1), (1, "OUT2", "END2", end2)):
        x = sign * (AXIS_GAP + out_x)
        drawing.box(MET3, x - 0.5, out_y - 1, x + 0.5, out_y + 1)
        drawing.label(MET3, out, x, out_y)
        x = pad.center().x
        drawing.via1(x, pad.center().y)
        drawing.via2(x, pad.center().y)
        drawing.box(MET3, x - 0.5, pad.center().y - 0.5, x + 0.5, bar.center().y)
        drawing.label(MET3, end, x, BUS_Y)

    # SEL8 is not decoded, so its pin is a stub of its own
    x = 15
    drawing.box(MET3, x - 0.5, BUS_Y + 12, x + 0.5, BUS_Y + 14)
    drawing.label(MET3, "SEL8", x, BUS_Y + 13)

    # a clear margin for the macro's straps around the cell
    margin = top.dbbox().enlarged(5, 5)
    drawing.box(BOUNDARY, margin.left, margin.bottom, margin.right, margin.top)
    write(layout, "inamp")


if __name__ == "__main__":
    main()

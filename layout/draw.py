"""Drawing steps shared by the cell scripts: units from the kit's Magic generators, placed and
wired in klayout.db."""

import os
import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"

DIFF = (65, 20)
LI, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (67, 20), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

UNIT_PROC = """\
proc unit {name device args} {
    set before [cellname list children UNITS]
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    foreach child [cellname list children UNITS] {
        if {[lsearch $before $child] < 0} { cellname rename $child $name }
    }
}
"""


def units(cell, devices):
    """Each unit drawn by the kit's generator as the cell {cell}_{name}, read into a new layout.
    devices maps a unit's name to the generator's device and arguments."""
    BUILD.mkdir(parents=True, exist_ok=True)
    holder = f"{cell}_units"
    gds, output = BUILD / f"{holder}.gds", BUILD / f"{cell}.gds"
    for stale in (gds, output):
        stale.unlink(missing_ok=True)
    lines = [f"load {holder}", UNIT_PROC.replace("UNITS", holder)]
    lines += [f"unit {cell}_{name} {spec}" for name, spec in devices.items()]
    lines += [f"gds write {gds}", "quit -noprompt"]
    script = BUILD / f"{holder}.tcl"
    script.write_text("\n".join(lines) + "\n")

    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    log = BUILD / f"{holder}.log"
    with open(log, "w") as handle:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                       cwd=BUILD, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT, check=True)
    if not gds.exists():
        raise SystemExit(f"magic wrote no {gds}, see {log}")
    layout = db.Layout()
    layout.read(str(gds))
    layout.delete_cell(layout.cell(holder).cell_index())
    return layout, {name: layout.cell(f"{cell}_{name}") for name in devices}


def write(layout, cell):
    """build/layout/{cell}.gds, without time stamps, so that the same script gives the same file"""
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(BUILD / f"{cell}.gds"), options)


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, layout, top, ports=()):
        self.layout = layout
        self.top = top
        self.ports = ports
        self.trunk_x = {}
        self.trunk_span = {}
        self.straps = []

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        x, y = snap(x), snap(y)
        self.box(layer, x - half, y - half, x + half, y + half)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.075)
        self.square(MET1, x, y, 0.16)
        self.square(MET2, x, y, 0.16)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.1)
        self.square(MET2, x, y, 0.25)
        self.square(MET3, x, y, 0.25)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.1)
        self.square(MET3, x, y, 0.25)
        self.square(MET4, x, y, 0.25)

    def label(self, layer, name, x, y):
        index = self.layout.layer(*LABEL[layer])
        self.top.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def strap(self, net, y, x_far, vias=()):
        """met2 from the net's trunk to x_far at y, with via1 at each x in vias"""
        x = self.trunk_x[net]
        strap = db.DBox(min(x - 0.5, x_far), y - 0.25, max(x + 0.5, x_far), y + 0.25)
        for other, box in self.straps:
            if other != net and box.enlarged(0.2, 0.2).overlaps(strap):
                raise SystemExit(f"strap of {net} at y={y:.2f} runs into {other}")
        self.straps.append((net, strap))
        self.box(MET2, strap.left, strap.bottom, strap.right, strap.top)
        self.via2(x, y)
        for via_x in vias:
            self.via1(via_x, y)
        self.trunk_span.setdefault(net, []).append(y)

    def trunks(self):
        """met3 trunks over the span of their straps, the cell's ports labelled at the lowest"""
        for net, ys in self.trunk_span.items():
            x = self.trunk_x[net]
            self.box(MET3, x - 0.5, min(ys) - 0.5, x + 0.5, max(ys) + 0.5)
            if net in self.ports:
                self.label(MET3, net, x, min(ys))


def met1_shapes(layout, cell):
    index = layout.find_layer(*MET1)
    return [shape.dbbox() for shape in cell.shapes(index).each()]


def mos_pins(layout, cell):
    diff = cell.dbbox_per_layer(layout.find_layer(*DIFF))
    bars, ring, top, bottom = [], [], [], []
    for box in met1_shapes(layout, cell):
        if box.height() > box.width():
            inside = diff.left < box.center().x < diff.right
            (bars if inside else ring).append(box)
        elif box.center().y > 0:
            top.append(box)
        else:
            bottom.append(box)
    order = lambda boxes: sorted(boxes, key=lambda box: box.center().x)
    return order(bars), order(ring), order(top), order(bottom)


def resistor_pins(layout, cell):
    ring, top, bottom = [], [], []
    for box in met1_shapes(layout, cell):
        if box.width() < 0.5:
            ring.append(box)
        elif box.center().y > 0:
            top.append(box)
        else:
            bottom.append(box)
    order = lambda boxes: sorted(boxes, key=lambda box: box.center().x)
    return order(ring), order(top), order(bottom)


def place(drawing, cell, x, y):
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    return db.DTrans(db.DVector(x, y))


def placed(drawing, cell, x, y, pins):
    """the unit placed at x, y, and the pins that pins (mos_pins or resistor_pins) finds in it, where
    they landed"""
    shift = place(drawing, cell, x, y)
    return [[shift * box for box in boxes] for boxes in pins(drawing.layout, cell)]


def strip_straps(drawing, y, bars, ring, drains, source, body, straps):
    """a strap at y + offset for each net of straps, with a via on each strip of that net: the
    source strips, the drain strips listed left to right, and the guard ring for the body"""
    right = ring[-1].right
    for net, offset in straps.items():
        vias = []
        if net == source:
            vias += [bar.center().x for bar in bars[0::2]]
        vias += [bar.center().x for k, bar in enumerate(bars[1::2]) if drains[k] == net]
        if net == body:
            vias.append(ring[0].center().x)
        drawing.strap(net, y + offset, right, vias)
    return right


def mos(drawing, cell, x, y, drains, source, body, gates, straps):
    """a multi-finger MOS: strips alternate source and drain, drains listed left to right"""
    bars, ring, top, bottom = placed(drawing, cell, x, y, mos_pins)
    if len(bars) != 2 * len(drains) + 1 or len(top) != 2 * len(drains):
        raise SystemExit(f"{cell.name}: {len(bars)} strips and {len(top)} gates, not as expected")
    right = strip_straps(drawing, y, bars, ring, drains, source, body, straps)

    # gates: each finger takes its drain strip's device
    gate_nets = gates if isinstance(gates, dict) else {"top": gates}
    for side, net in gate_nets.items():
        pads = top if side == "top" else bottom
        if isinstance(net, tuple):
            net, members = net
            chosen = [pad for finger, pad in enumerate(pads) if drains[finger // 2] in members]
        else:
            chosen = pads
        drawing.strap(net, pads[0].center().y, right, [pad.center().x for pad in chosen])


# the two-stage pmos-input op-amp of opamp_p and opamp_vref
# mirror row: two half-width fingers a unit, one drain strip between them, mirrored about the middle
PMIRROR_HALF = ["OUT", "TAIL", "OUT", "TAIL", "OUT", "OUT", "TAIL", "OUT", "IB"]
PMIRROR_DRAINS = PMIRROR_HALF + PMIRROR_HALF[::-1]
# input pair ABBA ABBA, A is XM1 (gate N, drain D1), B is XM2 (gate P, drain X)
PPAIR_DRAINS = ["D1", "X", "X", "D1", "D1", "X", "X", "D1"]
NMIRROR_DRAINS = ["D1", "X", "X", "D1"]
NSTAGE_DRAINS = ["OUT", "OUT"]
OPAMP_P_NETS = ["P", "N", "VSS", "Z", "X", "D1", "OUT", "TAIL", "IB", "VDD"]


def opamp_p_column(drawing, cells, column, y):
    """Miller network, nmos second stage and mirror, input pair and pmos mirror row, stacked
    upward from y at x = column, each strapped to the trunks of OPAMP_P_NETS"""
    layout = drawing.layout

    # miller compensation: rz beside cc
    rz, cc = cells["rz"].dbbox(), cells["cc"].dbbox()
    y += 2 + rz.height() / 2
    rz_x = column - rz.left
    ring, top_end, bottom_end = placed(drawing, cells["rz"], rz_x, y, resistor_pins)
    drawing.strap("X", top_end[0].center().y, top_end[0].center().x + 0.25, [top_end[0].center().x])
    drawing.strap("Z", bottom_end[0].center().y, bottom_end[0].center().x + 0.25, [bottom_end[0].center().x])
    drawing.strap("VSS", y, ring[0].center().x + 0.25, [ring[0].center().x])

    cc_x = rz_x + rz.right + 4 - cc.left
    place(drawing, cells["cc"], cc_x, y)
    plate = cc_x + cc.left
    # bottom plate (met3) to OUT through a tab, top plate (met4) to Z through a via stack kept
    # 2 um clear of the bottom plate
    drawing.box(MET3, plate - 2.75, y - 8.5, plate + 0.5, y - 7.5)
    drawing.strap("OUT", y - 8, plate - 2.25)
    drawing.via2(plate - 2.25, y - 8)
    top_plate = cells["cc"].dbbox_per_layer(layout.find_layer(*MET4))
    drawing.box(MET4, plate - 2.75, y + 7.5, cc_x + top_plate.left + 0.9, y + 8.5)
    drawing.via3(plate - 2.25, y + 8)
    drawing.strap("Z", y + 8, plate - 2.25)
    drawing.via2(plate - 2.25, y + 8)
    y += rz.height() / 2 + 3

    # nmos second stage and mirror
    box = cells["nstage"].dbbox()
    y -= box.bottom
    mos(drawing, cells["nstage"], column - box.left, y, NSTAGE_DRAINS, "VSS", "VSS", "X",
        {"VSS": -3, "OUT": 3})
    y += box.top + 3
    box = cells["nmirror"].dbbox()
    y -= box.bottom
    mos(drawing, cells["nmirror"], column - box.left, y, NMIRROR_DRAINS, "VSS", "VSS", "D1",
        {"VSS": -1.2, "D1": 0, "X": 1.2})
    y += box.top + 3

    # input pair in its own well, tied to TAIL
    box = cells["ppair"].dbbox()
    y -= box.bottom
    mos(drawing, cells["ppair"], column - box.left, y, PPAIR_DRAINS, "TAIL", "TAIL",
        {"top": ("N", ("D1",)), "bottom": ("P", ("X",))}, {"TAIL": -5, "D1": 0, "X": 5})
    y += box.top + 3

    # pmos mirror row
    box = cells["pmirror"].dbbox()
    y -= box.bottom
    mos(drawing, cells["pmirror"], column - box.left, y, PMIRROR_DRAINS, "VDD", "VDD", "IB",
        {"VDD": -6, "IB": -2, "TAIL": 2, "OUT": 6})
    return y + box.top


def gate_via(drawing, x, y):
    """via1 on a gate pad, its met1 short in y so that it clears the ends of the strips"""
    x, y = snap(x), snap(y)
    drawing.square(VIA1, x, y, 0.075)
    drawing.box(MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    drawing.square(MET2, x, y, 0.16)


def switch(drawing, cell, x, y, drains, source, body, gate, straps):
    """a multi-finger MOS with one gate net, contacted on whichever side the generator put each
    finger's pad (short channels alternate top and bottom)"""
    bars, ring, top, bottom = placed(drawing, cell, x, y, mos_pins)
    if len(bars) != 2 * len(drains) + 1 or len(top) + len(bottom) < 2 * len(drains):
        raise SystemExit(f"{cell.name}: {len(bars)} strips and {len(top) + len(bottom)} gates, not as expected")
    right = strip_straps(drawing, y, bars, ring, drains, source, body, straps)
    for pads in (top, bottom):
        if pads:
            drawing.strap(gate, pads[0].center().y, right)
            for pad in pads:
                gate_via(drawing, pad.center().x, pad.center().y)


def single(drawing, cell, x, y, drain, source, body, gate):
    """a one-finger MOS drawn with its gate pad on top only (botc 0): source and drain come down
    on met1 to straps under the device, the body strap runs low across the guard ring"""
    bars, ring, top, bottom = placed(drawing, cell, x, y, mos_pins)
    if len(bars) != 2 or len(top) != 1 or bottom:
        raise SystemExit(f"{cell.name}: {len(bars)} strips and {len(top) + len(bottom)} gates, not as expected")
    right = ring[-1].right
    low = y + cell.dbbox().bottom
    for bar, net, depth in ((bars[0], source, 0.8), (bars[1], drain, 1.6)):
        middle = snap(bar.center().x)
        drawing.box(MET1, middle - 0.115, low - depth, middle + 0.115, bar.bottom + 0.1)
        drawing.strap(net, low - depth, right, [middle])
    drawing.strap(body, ring[0].bottom + 0.4, right, [ring[0].center().x])
    drawing.strap(gate, top[0].center().y, right)
    gate_via(drawing, top[0].center().x, top[0].center().y)


def mim_pairs(drawing, cell, x, y, pairs, top_net, bottom_net=None, gap=5.0):
    """MIM units in facing pairs from x (left edge) about y, the left unit of each pair mirrored,
    so that the generator's bottom-plate contacts face outward and each pair's top plates meet
    across the gap. Each pair's top plates join on met4 and come down to a strap of top_net
    through a via stack in the middle of the gap, 2 um clear of either bottom plate. The bottom
    plates meet in a met3 bar below the row, strapped to bottom_net if it has a trunk. Returns
    the bar."""
    unit = cell.dbbox()
    plate = cell.dbbox_per_layer(drawing.layout.find_layer(*MET4))
    join_y = y + unit.top - 4
    start = x
    for _ in range(pairs):
        left = x + unit.right
        right = x + unit.width() + gap - unit.left
        middle = x + unit.width() + gap / 2
        drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(left, y))))
        place(drawing, cell, right, y)
        drawing.box(MET4, left - plate.left - 0.9, join_y - 0.5, right + plate.left + 0.9, join_y + 0.5)
        drawing.via3(middle, join_y)
        drawing.via2(middle, join_y)
        x += 2 * unit.width() + gap + 2
    drawing.strap(top_net, join_y, middle)

    bar = db.DBox(start, y + unit.bottom - 1.5, x - 2, y + unit.bottom + 0.1)
    drawing.box(MET3, bar.left, bar.bottom, bar.right, bar.top)
    if bottom_net in drawing.trunk_x:
        drawing.strap(bottom_net, bar.center().y, bar.left + 0.5)
        drawing.via2(bar.left + 0.5, bar.center().y)
    return bar


# stacked mim sites: a cap_mim_m3_2 unit over a cap_mim_m3_1 unit
MET5, VIA4 = (72, 20), (71, 44)
CAPM, CAPM2 = (89, 44), (97, 44)
# the upper unit sits this far toward its own contacts, so that its capm2 keeps 1.34 um from the
# lower unit's contact strip (Magic's cap2m.11) and still covers the lower unit's contacts (cap2m.8)
SITE_SHIFT = 0.2


def via4(drawing, x, y):
    drawing.square(VIA4, x, y, 0.4)
    drawing.square(MET4, x, y, 0.6)
    drawing.square(MET5, x, y, 0.8)


def stacked_site(layout, lower, upper, name):
    """The cell {name}: the upper unit (cap_mim_m3_2) stacked on the lower (cap_mim_m3_1), centred on
    the lower unit's capm. The lower unit's contacts lie on the right and the upper unit is mirrored,
    so that its own lie on the left. Their met4 plates merge into the middle plate, which comes down
    by a via3 to a met3 pad on the left. On the right the top plate (met5) is joined to the bottom
    plate (met3) through the lower unit's contact strip. Returns the cell and the x of the pad's centre
    and of a spot for a via2 on the bottom plate, between capm and the contact strip."""
    cell = layout.create_cell(name)
    site = Drawing(layout, cell)
    capm = lower.dbbox_per_layer(layout.find_layer(*CAPM))
    capm2 = upper.dbbox_per_layer(layout.find_layer(*CAPM2))
    lower_shift = db.DTrans(db.DVector(snap(-capm.center().x), snap(-capm.center().y)))
    upper_shift = db.DTrans(db.DTrans.M90, db.DVector(snap(capm2.center().x - SITE_SHIFT), snap(-capm2.center().y)))
    cell.insert(db.DCellInstArray(lower.cell_index(), lower_shift))
    cell.insert(db.DCellInstArray(upper.cell_index(), upper_shift))

    # top plate to bottom plate: a met4 pad beside the contact strip, via4, met5 strap
    strip = max((lower_shift * shape.dbbox() for shape in lower.shapes(layout.find_layer(*MET4)).each()),
                key=lambda box: box.left)
    plates = [upper_shift * shape.dbbox() for shape in upper.shapes(layout.find_layer(*MET5)).each()]
    top_plate = max(plates, key=lambda box: box.width())
    site.box(MET4, strip.left, -1, strip.left + 1.5, 1)
    via4(site, strip.left + 0.75, 0)
    site.box(MET5, top_plate.right - 1, -1, strip.left + 1.55, 1)

    # middle plate down to met3 on the left
    middle = upper_shift * upper.dbbox_per_layer(layout.find_layer(*MET4))
    pad_x = snap(middle.left + 0.8)
    site.square(VIA3, pad_x, 0, 0.1)
    site.square(MET3, pad_x, 0, 0.5)
    return cell, pad_x, snap((capm.width() / 2 + strip.left) / 2)


def segment_row(drawing, cell, x, y, count):
    """a resistor unit of count segments, dummies included, placed at x, y: its two ring bars and
    the top and bottom pads of each segment"""
    ring, top, bottom = placed(drawing, cell, x, y, resistor_pins)
    if len(top) != count or len(bottom) != count or len(ring) != 2:
        raise SystemExit(f"{cell.name}: {len(top)} segments and {len(ring)} ring bars, not as expected")
    return ring, top, bottom


def dummies_to_ring(drawing, ring, top, bottom):
    """both pads of the first and the last segment shorted to the ring bar beside it"""
    for end in (top[0], bottom[0]):
        drawing.box(MET1, ring[0].left, end.bottom, end.right, end.top)
    for end in (top[-1], bottom[-1]):
        drawing.box(MET1, end.left, end.bottom, ring[-1].right, end.top)

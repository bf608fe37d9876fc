import os
import subprocess
from pathlib import Path

import klayout.db as db

from draw import BUILD, LABEL, MET2, MET3, MET4, Drawing, snap, write

MET5, VIA4 = (72, 20), (71, 44)
CAPM, CAPM2 = (89, 44), (97, 44)
LABEL[MET5] = (72, 5)

# inamp below the channel, the others in a row above it, the output filter at the right end
# next to the pins OUT and VREF
ROW = ["bias", "vref", "diffamp", "outfilt"]
GAP = 16
MARGIN = 10

# each net of the top level and the cell ports it joins, in the order of their tracks from the
# bottom of the channel, so that inamp's nets lie below those of the row
NETS = {
    "INP": (("inamp", "INP"),),
    "INN": (("inamp", "INN"),),
    "CHOP": (("inamp", "CHOP"),),
    "SEL8": (("inamp", "SEL8"),),
    "SEL32": (("inamp", "SEL32"),),
    "O1": (("inamp", "OUT1"), ("inamp", "END1"), ("diffamp", "INP")),
    "O2": (("inamp", "OUT2"), ("inamp", "END2"), ("diffamp", "INN")),
    "VBN_IN": (("bias", "VBN_IN"), ("inamp", "VBN")),
    "PD": (("bias", "PD"), ("inamp", "PD"), ("vref", "PD")),
    "VSS": (("inamp", "VSS"), ("bias", "VSS"), ("vref", "VSS"), ("diffamp", "VSS"), ("outfilt", "VSS")),
    "VDD": (("inamp", "VDD"), ("bias", "VDD"), ("vref", "VDD"), ("diffamp", "VDD")),
    "IBIAS": (("bias", "IBIAS"),),
    "IB_DIFF": (("bias", "IB_DIFF"), ("diffamp", "IB")),
    "IB_VREF": (("bias", "IB_VREF"), ("vref", "IB")),
    "VREF_I": (("vref", "VREF"), ("vref", "SENSE"), ("diffamp", "REF"), ("outfilt", "VREF_I")),
    "OUT_I": (("diffamp", "OUT"), ("diffamp", "SENSE"), ("outfilt", "OUT_I")),
    "VREF": (("outfilt", "VREF"),),
    "OUT": (("outfilt", "OUT"),),
}
# diffamp's input ports sit 1 um apart on met2 at its left edge, so each is carried left on met2
# by its own length before it drops
ESCAPE = {("diffamp", "INP"): 3, ("diffamp", "REF"): 6, ("diffamp", "INN"): 9, ("diffamp", "SENSE"): 12}
PINS = {"VDD": "left", "VSS": "left", "IBIAS": "left", "PD": "left", "CHOP": "left", "SEL8": "left",
        "SEL32": "left", "INP": "left", "INN": "left", "OUT": "right", "VREF": "right"}
SUPPLIES = ("VDD", "VSS")

# channel tracks on met5, drops from each port on met4
TRACK = 1.6
SUPPLY_TRACK = 4.0
TRACK_SPACE = 1.6
DROP = 0.8
SUPPLY_DROP = 1.2
DROP_SPACE = 0.5


def ports(cell):
    """{port: (metal, x, y)} from the labels in the cell's top level"""
    layers = {LABEL[metal]: metal for metal in (MET2, MET3)}
    found = {}
    for index in cell.layout().layer_indexes():
        info = cell.layout().get_info(index)
        metal = layers.get((info.layer, info.datatype))
        for shape in cell.shapes(index).each():
            if metal and shape.is_text():
                found.setdefault(shape.text.string, (metal, shape.text.x * cell.layout().dbu,
                                                     shape.text.y * cell.layout().dbu))
    return found


def read_cells(layout):
    cells = {}
    for name in ("inamp", *ROW):
        gds = BUILD / f"{name}.gds"
        if not gds.exists():
            raise SystemExit(f"{gds} is missing: draw the cells first")
        layout.read(str(gds))
        cells[name] = layout.cell(name)
    return cells


class Macro(Drawing):
    def via4(self, x, y):
        self.square(VIA4, x, y, 0.4)
        self.square(MET4, x, y, 0.6)
        self.square(MET5, x, y, 0.8)

    def stack(self, metal, x, y):
        """from a port's metal up to met4"""
        if metal == MET2:
            self.via2(x, y)
        self.via3(x, y)


def blocked(layout, cells, origin):
    """met4 and MIM plates of every placed cell, where no drop may run"""
    region = db.Region()
    for name, cell in cells.items():
        shift = db.ICplxTrans(1, 0, False, db.DVector(*origin[name]) / layout.dbu)
        for metal in (MET4, CAPM, CAPM2):
            index = layout.find_layer(*metal)
            if index is not None:
                region += db.Region(cell.begin_shapes_rec(index)).transformed(shift)
    return region.merged()


def main():
    layout = db.Layout()
    cells = read_cells(layout)
    top = layout.create_cell("tickbridge")
    macro = Macro(layout, top)

    # floorplan: inamp at the bottom, the channel above it, the row above the channel
    boxes = {name: cell.dbbox() for name, cell in cells.items()}
    width = max(boxes["inamp"].width(), sum(boxes[name].width() for name in ROW) + GAP * (len(ROW) - 1))
    left, right = 0.0, width + 2 * MARGIN
    origin = {"inamp": (snap(MARGIN + (width - boxes["inamp"].width()) / 2 - boxes["inamp"].left),
                        snap(MARGIN - boxes["inamp"].bottom))}
    inamp_top = origin["inamp"][1] + boxes["inamp"].top
    widths = [SUPPLY_TRACK if net in SUPPLIES else TRACK for net in NETS]
    channel = sum(widths) + TRACK_SPACE * (len(NETS) + 1)
    track_y, y = {}, inamp_top + GAP + TRACK_SPACE
    for net, size in zip(NETS, widths):
        track_y[net] = y + size / 2
        y += size + TRACK_SPACE
    row_y = inamp_top + GAP + channel + GAP
    x = MARGIN
    for name in ROW:
        origin[name] = (snap(x - boxes[name].left), snap(row_y - boxes[name].bottom))
        x += boxes[name].width() + GAP
    height = max(origin[name][1] + boxes[name].top for name in ROW) + MARGIN
    for name, cell in cells.items():
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(*origin[name]))))

    # a drop on met4 from each port to its net's track, clear of every cell's met4 and MIM plates
    keep_out = blocked(layout, cells, origin)
    drops, spans = [], {net: [] for net in NETS}
    for net, members in NETS.items():
        half = (SUPPLY_DROP if net in SUPPLIES else DROP) / 2
        for name, port in members:
            found = ports(cells[name])
            if port not in found:
                raise SystemExit(f"{name} has no label {port}")
            metal, px, py = found[port]
            px, py = snap(px + origin[name][0]), snap(py + origin[name][1])
            if (name, port) in ESCAPE:
                macro.box(MET2, px - ESCAPE[name, port] - 0.25, py - 0.25, px, py + 0.25)
                px -= ESCAPE[name, port]
            drop = db.DBox(px - half, min(py, track_y[net]) - half, px + half, max(py, track_y[net]) + half)
            if not (keep_out & db.Region(drop.to_itype(layout.dbu)).sized(300)).is_empty():
                raise SystemExit(f"the drop of {name}.{port} to its track runs over met4 or a MIM plate")
            for other, box in drops:
                if other != net and box.enlarged(DROP_SPACE, DROP_SPACE).overlaps(drop):
                    raise SystemExit(f"the drop of {name}.{port} runs into one of {other}")
            drops.append((net, drop))
            macro.stack(metal, px, py)
            macro.box(MET4, drop.left, drop.bottom, drop.right, drop.top)
            macro.via4(px, track_y[net])
            spans[net].append(px)

    # tracks, run out to the pins at the edge
    for net, size in zip(NETS, widths):
        xs = spans[net] + ([left] if PINS.get(net) == "left" else []) + ([right] if PINS.get(net) == "right" else [])
        macro.box(MET5, max(left, min(xs) - 0.8), track_y[net] - size / 2, min(right, max(xs) + 0.8),
                  track_y[net] + size / 2)
        if net in PINS:
            edge = left if PINS[net] == "left" else right
            macro.label(MET5, net, edge + (0.8 if edge == left else -0.8), track_y[net])

    macro.box((235, 4), left, 0, right, height)
    write(layout, "tickbridge")
    write_lef()


def write_lef():
    """Magic writes the macro's LEF from its GDS: every label on metal a pin, the rest obstruction"""
    script = BUILD / "tickbridge_lef.tcl"
    lef = BUILD / "tickbridge.lef"
    lef.unlink(missing_ok=True)
    script.write_text(f"gds read {BUILD / 'tickbridge.gds'}\nload tickbridge\nselect top cell\nport makeall\n"
                      f"lef write {lef} -hide\nquit -noprompt\n")
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    log = BUILD / "tickbridge_lef.log"
    with open(log, "w") as handle:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                       cwd=BUILD, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT, check=True)
    if not lef.exists():
        raise SystemExit(f"magic wrote no {lef}, see {log}")


if __name__ == "__main__":
    main()

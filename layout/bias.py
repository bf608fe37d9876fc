import klayout.db as db

from draw import (MET1, MET2, MET3, MET4, Drawing, dummies_to_ring, mos, mos_pins, placed, segment_row,
                  units, write)

UNITS = {
    # mirror units as single fingers of w = 10, the width of the tail units that VBN_IN drives.
    # two fingers of w = 5 carry 8 % less current than one of w = 10 at the same gate voltage
    # (ngspice operating point at tt and 0.62 V, commit 76503bd, deck not kept)
    "unit": "sky130_fd_pr__nfet_01v8 w 10 l 4 nf 1 m 1 viagl 100 viagr 100",
    "pair": "sky130_fd_pr__pfet_01v8_lvt w 2.5 l 4 nf 8 m 1 viagl 100 viagr 100",
    "diode": "sky130_fd_pr__nfet_01v8 w 2.5 l 8 nf 1 m 1 viagl 100 viagr 100",
    "cascode_diff": "sky130_fd_pr__nfet_01v8 w 10 l 1 nf 2 m 1 viagl 100 viagr 100",
    "cascode_vref": "sky130_fd_pr__nfet_01v8 w 5 l 1 nf 2 m 1 viagl 100 viagr 100",
    # gate contacted at the bottom only, so that the drain leaves upward
    "nswitch": "sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 m 1 topc 0 viagl 100 viagr 100",
    "ninverter": "sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 m 1 topc 0 viagl 100 viagr 100",
    "pswitch": "sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 m 1 topc 0 viagl 100 viagr 100",
    "pinverter": "sky130_fd_pr__pfet_01v8 w 1 l 0.5 nf 1 m 1 topc 0 viagl 100 viagr 100",
    "filter": "sky130_fd_pr__res_high_po_1p41 w 1.41 l 24 nx 8 m 1 viagl 100 viagr 100",
    "cline": "sky130_fd_pr__cap_mim_m3_1 w 25 l 25 m 1",
    "cgate": "sky130_fd_pr__cap_mim_m3_1 w 15 l 15 m 1",
}

# the capacitors return on rails of their own, joined to the supply trunks only at the ports
TRUNKS = ["VDD_CAP", "VSS_CAP", "VBN_IN", "PREF", "VCN", "VSS", "VDD", "IBIAS", "PD", "PDB",
          "ND1", "NV1", "IB_DIFF", "IB_VREF"]
PORTS = ["VDD", "VSS", "IBIAS", "PD", "VBN_IN", "IB_DIFF", "IB_VREF"]
RETURNS = {"VSS_CAP": "VSS", "VDD_CAP": "VDD"}

# mirror row, dummies at both ends, pairs placed about the middle
MIRROR = [None, "ND1", "IBIAS", "PREF", "NV1", "IBIAS", "ND1", None]
MIRROR_STRAPS = {"VSS": -3.6, "ND1": -1.8, "IBIAS": 0, "PREF": 1.8, "NV1": 3.6}

# pmos pair ABBA, A is XM4 (PREF), B is XM5 (VCN)
PAIR_DRAINS = ["PREF", "VCN", "VCN", "PREF"]

# filter segments in series, ends at the bottom
FILTER_TOP_JOINTS = [(1, 2), (3, 4), (5, 6)]
FILTER_BOTTOM_JOINTS = [(2, 3), (4, 5)]
FILTER_ENDS = {1: "IBIAS", 6: "VBN_IN"}

PORT_Y = 2.5
MARGIN = 2


def single(drawing, cell, x, y, drain, source, body, gate, straps, side="top"):
    """a one-finger MOS strapped like draw.mos, its gate taken at one end"""
    bars, ring, top, bottom = placed(drawing, cell, x, y, mos_pins)
    right = ring[-1].right
    for net, offset in straps.items():
        vias = [bar.center().x for bar, name in zip(bars, (source, drain)) if name == net]
        if net == body:
            vias.append(ring[0].center().x)
        drawing.strap(net, y + offset, right, vias)
    pad = (top if side == "top" else bottom)[0]
    drawing.strap(gate, pad.center().y, right, [pad.center().x])


def dummy(drawing, cell, x, y):
    bars, ring, top, bottom = placed(drawing, cell, x, y, mos_pins)
    drawing.box(MET1, ring[0].left, bottom[0].bottom, ring[-1].right, top[0].top)


def switch(drawing, cell, x, y, drain, gate, supply, drain_y, gate_y):
    """a small switch: source to its guard ring, drain up and gate down to straps off the device"""
    (source, drain_bar), ring, _, bottom = placed(drawing, cell, x, y, mos_pins)
    middle = source.center().y
    drawing.box(MET1, ring[0].left, middle - 0.115, source.right, middle + 0.115)
    drawing.strap(supply, y, ring[0].center().x, [ring[0].center().x])
    drawing.box(MET1, drain_bar.left, drain_bar.top - 0.1, drain_bar.right, drain_y + 0.16)
    drawing.strap(drain, drain_y, drain_bar.center().x, [drain_bar.center().x])
    pad = bottom[0]
    drawing.box(MET1, pad.left, gate_y - 0.16, pad.right, pad.top)
    drawing.strap(gate, gate_y, pad.center().x, [pad.center().x])


def capacitor(drawing, cell, right, y, top_net, bottom_net, offset):
    """a MIM unit mirrored so that both plates leave on its right, through tabs 2 um clear of it"""
    box = cell.dbbox()
    x = right + box.left
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(x, y))))
    plate = cell.dbbox_per_layer(drawing.layout.find_layer(*MET4))
    top_plate_right = x - plate.left - 0.9
    # top plate on met4 to a via stack
    drawing.box(MET4, top_plate_right, y + offset - 0.5, right + 2.75, y + offset + 0.5)
    drawing.via3(right + 2.25, y + offset)
    drawing.via2(right + 2.25, y + offset)
    drawing.strap(top_net, y + offset, right + 2.25)
    # bottom plate on met3
    drawing.box(MET3, right - 0.5, y - offset - 0.5, right + 2.75, y - offset + 0.5)
    drawing.via2(right + 2.25, y - offset)
    drawing.strap(bottom_net, y - offset, right + 2.25)


def filter_row(drawing, cell, x, y):
    ring, top, bottom = segment_row(drawing, cell, x, y, 8)
    dummies_to_ring(drawing, ring, top, bottom)

    for heads, joints in ((top, FILTER_TOP_JOINTS), (bottom, FILTER_BOTTOM_JOINTS)):
        for left, right in joints:
            drawing.box(MET1, heads[left].left, heads[left].bottom, heads[right].right, heads[left].top)

    ring_bottom = cell.dbbox().bottom + y
    for k, (index, net) in enumerate(FILTER_ENDS.items()):
        end = bottom[index]
        track_y = ring_bottom - 1.5 - k
        drawing.box(MET1, end.center().x - 0.25, track_y - 0.25, end.center().x + 0.25, end.bottom + 0.5)
        drawing.strap(net, track_y, end.center().x, [end.center().x])
    drawing.strap("VSS", ring_bottom + 3, ring[-1].center().x, [ring[0].center().x, ring[-1].center().x])


def trunks(drawing):
    """met3 trunks over their straps. Ports run down to PORT_Y, where the capacitor rails join"""
    ends = {}
    for rail, supply in RETURNS.items():
        ends[rail] = ends[supply] = PORT_Y + (1.2 if supply == "VSS" else 0)
    for net in PORTS:
        ends.setdefault(net, PORT_Y)
    for net, ys in drawing.trunk_span.items():
        x = drawing.trunk_x[net]
        bottom = min(ys + [ends[net]] if net in ends else ys)
        drawing.box(MET3, x - 0.5, bottom - 0.5, x + 0.5, max(ys) + 0.5)
        if net in PORTS:
            drawing.label(MET3, net, x, bottom)
    for rail, supply in RETURNS.items():
        y = ends[supply]
        left, right = sorted((drawing.trunk_x[rail], drawing.trunk_x[supply]))
        drawing.box(MET2, left - 0.25, y - 0.25, right + 0.25, y + 0.25)
        drawing.via2(left, y)
        drawing.via2(right, y)


def main():
    layout, cells = units("bias", UNITS)
    top = layout.create_cell("bias")
    drawing = Drawing(layout, top, PORTS)

    # capacitors on the left, trunks in a channel, devices in a column on the right
    cap_right = MARGIN + cells["cline"].dbbox().width()
    channel = cap_right + 4.5
    for k, net in enumerate(TRUNKS):
        drawing.trunk_x[net] = channel + 1 + 2 * k
    column = channel + 2 * len(TRUNKS) + 2

    # capacitors, stacked upward
    y = 9
    for name, top_net, bottom_net, offset in (
            ("cgate", "VCN", "VSS_CAP", 4.6), ("cgate", "VDD_CAP", "PREF", 4.6),
            ("cline", "VBN_IN", "VSS_CAP", 8), ("cline", "VBN_IN", "VSS_CAP", 8)):
        box = cells[name].dbbox()
        y -= box.bottom
        capacitor(drawing, cells[name], cap_right, y, top_net, bottom_net, offset)
        y += box.top + 4

    # power-down switches and inverter, nmos row then pmos row
    y = 9
    x = column
    for name, drain, level in (("nswitch", "VBN_IN", 2), ("nswitch", "VCN", 3), ("ninverter", "PDB", 4)):
        box = cells[name].dbbox()
        switch(drawing, cells[name], x - box.left, y, drain, "PD", "VSS", y + level, y - 2.2)
        x += box.width() + 2
    y += 8.5
    x = column
    for name, drain, gate, level in (("pswitch", "PREF", "PDB", 2), ("pswitch", "IB_DIFF", "PDB", 3),
                                     ("pswitch", "IB_VREF", "PDB", 4), ("pinverter", "PDB", "PD", 5)):
        box = cells[name].dbbox()
        switch(drawing, cells[name], x - box.left, y, drain, gate, "VDD", y + level,
               y - (2.2 if gate == "PDB" else 3.2))
        x += box.width() + 2
    y += 5.5

    # cascodes
    box = cells["cascode_vref"].dbbox()
    y -= box.bottom
    mos(drawing, cells["cascode_vref"], column - box.left, y, ["IB_VREF"], "NV1", "VSS", "VCN",
        {"NV1": -1.5, "IB_VREF": 0, "VSS": 1.5})
    y += box.top + 3
    box = cells["cascode_diff"].dbbox()
    y -= box.bottom
    mos(drawing, cells["cascode_diff"], column - box.left, y, ["IB_DIFF"], "ND1", "VSS", "VCN",
        {"ND1": -2.5, "IB_DIFF": 0, "VSS": 2.5})
    y += box.top + 3

    # cascode gate diode
    box = cells["diode"].dbbox()
    y -= box.bottom
    single(drawing, cells["diode"], column - box.left, y, "VCN", "VSS", "VSS", "VCN",
           {"VSS": -0.6, "VCN": 0.6})
    y += box.top + 3

    # nmos mirror row
    box = cells["unit"].dbbox()
    pitch = box.width() - 2 * (box.right - mos_pins(layout, cells["unit"])[1][-1].center().x)
    y -= box.bottom
    for k, drain in enumerate(MIRROR):
        x = column - box.left + k * pitch
        if drain is None:
            dummy(drawing, cells["unit"], x, y)
            continue
        gate, side = ("IBIAS", "top") if drain == "IBIAS" else ("VBN_IN", "bottom")
        straps = {net: offset for net, offset in MIRROR_STRAPS.items() if net in ("VSS", drain)}
        single(drawing, cells["unit"], x, y, drain, "VSS", "VSS", gate, straps, side)
    y += box.top + 3

    # pmos pair
    box = cells["pair"].dbbox()
    y -= box.bottom
    mos(drawing, cells["pair"], column - box.left, y, PAIR_DRAINS, "VDD", "VDD", "PREF",
        {"VDD": -0.95, "VCN": 0, "PREF": 1.1})
    y += box.top + 5

    # filter resistor
    box = cells["filter"].dbbox()
    y -= box.bottom
    filter_row(drawing, cells["filter"], column - box.left, y)

    trunks(drawing)
    outline = top.dbbox().enlarged(MARGIN, MARGIN)
    drawing.box((235, 4), outline.left, outline.bottom, outline.right, outline.top)
    write(layout, "bias")


if __name__ == "__main__":
    main()

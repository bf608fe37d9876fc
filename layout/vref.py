from draw import (MET1, MET2, MET3, MET4, Drawing, opamp_p_column, place, segment_row, snap, units,
                  write)

UNITS = {
    # opamp_vref: opamp_p's units with the pair 1.5 times as wide and a larger miller capacitor
    "pmirror": "sky130_fd_pr__pfet_01v8_lvt w 16 l 2 nf 36 m 1 viagl 100 viagr 100",
    "ppair": "sky130_fd_pr__pfet_01v8_lvt w 26.25 l 1.25 nf 16 m 1 viagl 100 viagr 100",
    "nmirror": "sky130_fd_pr__nfet_01v8_lvt w 3.75 l 2 nf 8 m 1 viagl 100 viagr 100",
    "nstage": "sky130_fd_pr__nfet_01v8_lvt w 12.5 l 2 nf 4 m 1 viagl 100 viagr 100",
    "rz": "sky130_fd_pr__res_high_po_1p41 w 1.41 l 31.36 nx 1 m 1 viagl 100 viagr 100",
    "cc": "sky130_fd_pr__cap_mim_m3_1 w 29.85 l 29.85 m 1",
    # divider, filter and power-down switch
    "rdiv": "sky130_fd_pr__res_high_po_0p69 w 0.69 l 211.21 nx 10 m 1 viagl 100 viagr 100",
    "cdiv": "sky130_fd_pr__cap_mim_m3_1 w 22.36 l 22.36 m 1",
    "pd": "sky130_fd_pr__pfet_01v8 w 4 l 0.15 nf 1 m 1 topc 0 viagl 100 viagr 100",
}

# divider row, dummies at both ends, in order so that MID is the joint at its centre
# each joint names the pads it bridges: (segment, segment, end)
ROW = ["dummy", "XR1", "XR2", "XR3", "XR4", "XR5", "XR6", "XR7", "XR8", "dummy"]
JOINTS = [(1, 2, "top"), (2, 3, "bottom"), (3, 4, "top"), (4, 5, "bottom"), (5, 6, "top"),
          (6, 7, "bottom"), (7, 8, "top")]

# channel order: MID between the filter's bottom plates and a VSS trunk
CHANNEL = ["P", "VSS", "N", "Z", "X", "D1", "OUT", "TAIL", "IB", "VDD"]
PORTS_ON_TRUNKS = ["VSS", "VDD", "IB"]
TRUNK_PORTS = {"N": "SENSE", "OUT": "VREF"}


def bridge(drawing, first, second):
    drawing.box(MET1, first.left, first.bottom, second.right, second.top)


def divider(drawing, cell, x, y):
    ring, top, bottom = segment_row(drawing, cell, x, y, len(ROW))

    # dummies to the guard ring, XR8 to VSS through the right dummy's pad
    for end in (top[0], bottom[0]):
        drawing.box(MET1, ring[0].left, end.bottom, end.right, end.top)
    drawing.box(MET1, top[-1].left, top[-1].bottom, ring[-1].right, top[-1].top)
    drawing.box(MET1, bottom[-2].left, bottom[-2].bottom, ring[-1].right, bottom[-2].top)

    for first, second, end in JOINTS:
        pads = top if end == "top" else bottom
        bridge(drawing, pads[first], pads[second])
    return ring, top, bottom


def main():
    layout, cells = units("vref", UNITS)
    top = layout.create_cell("vref")
    drawing = Drawing(layout, top, PORTS_ON_TRUNKS)

    # vdd line down the left side, divider, filter column, trunk channel, op-amp column
    row = cells["rdiv"].dbbox()
    vdd_x = 1.0
    row_x = vdd_x + 1.5 - row.left
    row_bottom = 9.5
    row_y = row_bottom - row.bottom
    row_top = row_y + row.top
    mid_y = row_bottom - 2.5

    plate = cells["cdiv"].dbbox()
    cap_x = row_x + row.right + 2.5 - plate.left
    cap_right = cap_x + plate.right
    channel = cap_right + 1.5
    for k, net in enumerate(CHANNEL):
        drawing.trunk_x[net] = channel + 1 + 2 * k
    column = channel + 2 * len(CHANNEL) + 3

    ring, _, row_bottom_pads = divider(drawing, cells["rdiv"], row_x, row_y)

    # mid: the centre joint down to its track, screened by vss above and below
    drawing.box(MET1, row_x - 0.25, mid_y - 0.25, row_x + 0.25, row_bottom_pads[4].top)
    drawing.strap("P", mid_y, row_x - 0.25, [row_x])
    guard_x = row_x - 2
    ring_tie = ring[-1].center().x
    drawing.box(MET1, ring[-1].left, mid_y + 1.25, ring[-1].right, ring[-1].bottom + 0.5)
    drawing.strap("VSS", mid_y + 1.5, guard_x - 0.25, [ring_tie])
    drawing.strap("VSS", mid_y - 1.5, guard_x - 0.25)
    drawing.box(MET2, guard_x - 0.25, mid_y - 1.75, guard_x + 0.25, mid_y + 1.75)

    # filter: eight units in a column as tall as the divider, bottom plates joined into one vss
    # plate, top plates joined by met4 straps down to the mid track
    top_plate = cells["cdiv"].dbbox_per_layer(layout.find_layer(*MET4))
    pitch = snap((row.height() - plate.height()) / 7)
    first_y = row_bottom - plate.bottom
    strap_left, strap_right = cap_x + top_plate.left + 0.2, cap_x + top_plate.left + 4.2
    for k in range(8):
        y = first_y + k * pitch
        place(drawing, cells["cdiv"], cap_x, y)
        if k:
            drawing.box(MET3, cap_x + plate.left, y - pitch + plate.top, cap_x + plate.right, y + plate.bottom)
            drawing.box(MET4, strap_left, y - pitch + top_plate.top - 0.5, strap_right, y + top_plate.bottom + 0.5)
    via_x = snap((strap_left + strap_right) / 2)
    drawing.box(MET4, strap_left, mid_y - 0.25, strap_right, first_y + top_plate.bottom + 0.5)
    drawing.via3(via_x, mid_y)
    drawing.via2(via_x, mid_y)
    drawing.box(MET3, cap_x + 7.5, mid_y + 1.25, cap_x + 8.5, row_bottom + 0.5)
    drawing.via2(cap_x + 8, mid_y + 1.5)

    # op-amp, and the vss trunk carried up beside mid to the pair's gate strap
    opamp_p_column(drawing, cells, column, row_bottom)
    drawing.trunk_span["VSS"].append(max(drawing.trunk_span["P"]) + 1.5)

    # vdd over the top, screened from the divider and the filter by vss
    cap_top = first_y + 7 * pitch + plate.top
    shield_y = max(row_top, cap_top) + 1.5
    vdd_y = shield_y + 2
    drawing.box(MET3, row_x + row.left, shield_y - 0.5, cap_right, shield_y + 0.5)
    drawing.box(MET3, cap_x + plate.left, cap_top, cap_right, shield_y)
    drawing.trunk_span["VDD"].append(vdd_y)
    drawing.box(MET3, vdd_x - 0.5, vdd_y - 0.5, drawing.trunk_x["VDD"], vdd_y + 0.5)

    # power-down switch below the divider's TOP end, its drain under xr1's pad
    end = row_bottom_pads[1]
    switch = cells["pd"].dbbox()
    bars = sorted((shape.dbbox() for shape in cells["pd"].shapes(layout.find_layer(*MET1)).each()),
                  key=lambda box: (box.center().x, box.center().y))
    switch_x = end.center().x - bars[3].center().x
    switch_y = row_bottom - 1.5 - switch.top
    shift = place(drawing, cells["pd"], switch_x, switch_y)
    ring_left, source, gate, drain, ring_right = (shift * box for box in bars)
    drawing.box(MET1, ring_left.left, switch_y - 0.5, source.right, switch_y + 0.5)
    drawing.box(MET3, vdd_x - 0.5, switch_y - 0.5, vdd_x + 0.5, vdd_y)
    drawing.via2(vdd_x, switch_y)
    drawing.box(MET2, vdd_x, switch_y - 0.25, ring_left.center().x, switch_y + 0.25)
    drawing.via1(ring_left.center().x, switch_y)

    # top: xr1's end down to the drain
    drawing.box(MET1, end.center().x - 0.25, mid_y + 1.25, end.center().x + 0.25, end.top)
    drawing.via1(end.center().x, mid_y + 1.5)
    drawing.box(MET2, end.center().x - 0.25, switch_y, end.center().x + 0.25, mid_y + 1.5)
    drawing.via1(end.center().x, switch_y)

    # pd: gate pad down to a met3 pad
    pad_y = gate.center().y - 2.5
    drawing.via1(gate.center().x, gate.center().y)
    drawing.box(MET2, gate.center().x - 0.25, pad_y, gate.center().x + 0.25, gate.center().y)
    drawing.via2(gate.center().x, pad_y)
    drawing.square(MET3, gate.center().x, pad_y, 0.5)
    drawing.label(MET3, "PD", gate.center().x, pad_y)

    drawing.trunks()
    for net, name in TRUNK_PORTS.items():
        drawing.label(MET3, name, drawing.trunk_x[net], min(drawing.trunk_span[net]))
    write(layout, "vref")


if __name__ == "__main__":
    main()

import klayout.db as db

from draw import MET1, MET2, MET3, Drawing, dummies_to_ring, segment_row, snap, stacked_site, units, write

UNITS = {
    "rf": "sky130_fd_pr__res_high_po_1p41 w 1.41 l 5.44 nx 6 m 1 viagl 100 viagr 100",
    "lower": "sky130_fd_pr__cap_mim_m3_1 w 29 l 29 m 1",
    "upper": "sky130_fd_pr__cap_mim_m3_2 w 29 l 29 m 1",
}

# rf row with a dummy at each end, so that each line has an outer and an inner segment
ROW = ["dummy", "XRO1", "XRR1", "XRR2", "XRO2", "dummy"]

# sites from the bottom up, each as (middle plate, bottom and top plates)
CD, CG_OUT, CG_VREF = ("OUT", "VREF"), ("OUT", "VSS"), ("VREF", "VSS")
LEFT = [CD] * 6 + [CG_OUT]
RIGHT = [CG_VREF, CG_OUT] * 3 + [CG_VREF]

# rows far enough apart for 1.6 um of met5 spacing between their strips
PITCH = 31.5

# the macro drops from each label straight down on met4, so the labels sit 2.2 um below every
# met4, met5 and mim plate of the cell
LABEL_Y = 0.5
CLEARANCE = 2.2
VSS_Y, OUT_Y, VREF_Y = 1.5, 2.5, 3.5


def pad(drawing, name, x):
    drawing.square(MET3, x, LABEL_Y, 0.5)
    drawing.label(MET3, name, x, LABEL_Y)


def rf_row(drawing, cell, x, y):
    ring, top, bottom = segment_row(drawing, cell, x, y, len(ROW))

    dummies_to_ring(drawing, ring, top, bottom)

    # rr joined across the inner pair, ro over the top
    drawing.box(MET1, top[2].left, top[2].bottom, top[3].right, top[3].top)
    joint_y = snap(y + cell.dbbox().top + 1)
    for end in (top[1], top[4]):
        middle = end.center().x
        drawing.box(MET1, middle - 0.25, end.top - 0.5, middle + 0.25, joint_y + 0.25)
        drawing.via1(middle, joint_y)
    drawing.box(MET2, top[1].center().x - 0.25, joint_y - 0.25, top[4].center().x + 0.25, joint_y + 0.25)

    # inputs down to their labels, outputs to their tracks
    labels = {"OUT_I": snap(ring[0].right + 0.7), "VREF_I": snap(bottom[2].center().x + 1)}
    ends = {"OUT_I": (bottom[1], LABEL_Y), "VREF_I": (bottom[2], LABEL_Y), "VREF": (bottom[3], VREF_Y),
            "OUT": (bottom[4], OUT_Y)}
    for net, (end, track_y) in ends.items():
        middle = end.center().x
        drawing.box(MET1, middle - 0.25, track_y - 0.25, middle + 0.25, end.bottom + 0.5)
        drawing.via1(middle, track_y)
        if net in labels:
            drawing.box(MET2, min(middle, labels[net]) - 0.25, track_y - 0.25, max(middle, labels[net]) + 0.25,
                        track_y + 0.25)
            drawing.via2(labels[net], LABEL_Y)
            pad(drawing, net, labels[net])
    outputs = {net: snap(ends[net][0].center().x) for net in ("OUT", "VREF")}

    # guard ring down to the vss track
    tie = ring[-1].center().x
    drawing.box(MET1, tie - 0.25, VSS_Y - 0.25, tie + 0.25, ring[-1].bottom + 0.2)
    drawing.via1(tie, VSS_Y)
    return outputs, snap(tie)


def main():
    layout, cells = units("outfilt", UNITS)
    top = layout.create_cell("outfilt")
    drawing = Drawing(layout, top)
    site, pad_x, plate_x = stacked_site(layout, cells["lower"], cells["upper"], "outfilt_site")
    box = site.dbbox()
    plate_half = cells["lower"].dbbox_per_layer(layout.find_layer(*MET3)).height() / 2

    # floorplan: labels along the bottom, the rf row at the lower left, then two columns of sites,
    # the left one mirrored so that both bring their middle plates to the channel between them
    rf = cells["rf"].dbbox()
    rf_x, rf_y = snap(-rf.left), snap(4 - rf.bottom)
    rows = [snap(LABEL_Y + 0.5 + CLEARANCE - box.bottom + k * PITCH) for k in range(len(LEFT))]
    left_x = snap(rf_x + rf.right + 1 + box.right)
    trunk_x = {"OUT": snap(left_x - box.left + 1.3)}
    trunk_x["VREF"] = trunk_x["OUT"] + 3.2
    right_x = snap(trunk_x["VREF"] + 1.3 - box.left)
    for y in rows:
        top.insert(db.DCellInstArray(site.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(left_x, y))))
        top.insert(db.DCellInstArray(site.cell_index(), db.DTrans(db.DVector(right_x, y))))

    # middle plates to the channel, out beside the left column and vref beside the right; a plate
    # of the far net hops under the near trunk on met2
    tops = {"OUT": 0, "VREF": 0}
    for column, near, pad_at in ((LEFT, "OUT", left_x - pad_x), (RIGHT, "VREF", right_x + pad_x)):
        side = 1 if pad_at > trunk_x[near] else -1
        for (net, _), y in zip(column, rows):
            if net == near:
                drawing.box(MET3, pad_at, y - 0.5, trunk_x[net], y + 0.5)
            else:
                hop = snap((trunk_x[near] + pad_at) / 2)
                drawing.box(MET3, hop - side * 0.25, y - 0.5, pad_at, y + 0.5)
                drawing.via2(hop, y)
                drawing.box(MET2, hop, y - 0.25, trunk_x[net], y + 0.25)
                drawing.via2(trunk_x[net], y)
            tops[net] = max(tops[net], y)

    # bottom plates of one net joined up each column beside capm
    spots = {"left": left_x - plate_x, "right": right_x + plate_x}
    for column, spot in ((LEFT, spots["left"]), (RIGHT, spots["right"])):
        for k in range(len(column) - 1):
            if column[k][1] == column[k + 1][1]:
                drawing.box(MET3, spot - 0.5, rows[k] + plate_half - 0.5, spot + 0.5, rows[k + 1] - plate_half + 0.5)

    # rf row, then out and vref as a pair along the bottom to the channel
    outputs, tie = rf_row(drawing, cells["rf"], rf_x, rf_y)
    for net, track_y in (("OUT", OUT_Y), ("VREF", VREF_Y)):
        drawing.box(MET2, outputs[net] - 0.25, track_y - 0.25, trunk_x[net] + 0.25, track_y + 0.25)
        drawing.via2(trunk_x[net], track_y)
        drawing.box(MET3, trunk_x[net] - 0.5, 0, trunk_x[net] + 0.5, tops[net] + 0.5)
        pad(drawing, net, trunk_x[net])

    # vref into the left column's joined bottom plates from its track
    riser_y = snap(rows[0] - plate_half + 1.5)
    drawing.box(MET2, spots["left"] - 0.25, VREF_Y - 0.25, spots["left"] + 0.25, riser_y + 0.25)
    drawing.via2(spots["left"], riser_y)

    # vss: the right column's plates down to the label and the guard ring's track, and the left
    # column's vss plate across under its row
    spine = spots["right"]
    drawing.box(MET3, spine - 0.5, 0, spine + 0.5, rows[0] - plate_half + 0.5)
    pad(drawing, "VSS", spine)
    drawing.box(MET2, tie - 0.25, VSS_Y - 0.25, spine + 0.25, VSS_Y + 0.25)
    drawing.via2(spine, VSS_Y)
    for (_, net), y in zip(LEFT, rows):
        if net == "VSS":
            drawing.via2(spots["left"], y + 8)
            drawing.box(MET2, spots["left"], y + 7.75, spine, y + 8.25)
            drawing.via2(spine, y + 8)

    write(layout, "outfilt")


if __name__ == "__main__":
    main()

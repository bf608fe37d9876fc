import klayout.db as db

from draw import (MET1, MET2, OPAMP_P_NETS, Drawing, dummies_to_ring, opamp_p_column, segment_row, units,
                  write)

UNITS = {
    # guard rings get metal on their left and right sides so that the script can tie them
    "pmirror": "sky130_fd_pr__pfet_01v8_lvt w 16 l 2 nf 36 m 1 viagl 100 viagr 100",
    "ppair": "sky130_fd_pr__pfet_01v8_lvt w 17.5 l 1.25 nf 16 m 1 viagl 100 viagr 100",
    "nmirror": "sky130_fd_pr__nfet_01v8_lvt w 3.75 l 2 nf 8 m 1 viagl 100 viagr 100",
    "nstage": "sky130_fd_pr__nfet_01v8_lvt w 12.5 l 2 nf 4 m 1 viagl 100 viagr 100",
    "rgain": "sky130_fd_pr__res_high_po_1p41 w 1.41 l 107.34 nx 14 m 1 viagl 100 viagr 100",
    "rz": "sky130_fd_pr__res_high_po_1p41 w 1.41 l 31.36 nx 1 m 1 viagl 100 viagr 100",
    "cc": "sky130_fd_pr__cap_mim_m3_1 w 25.85 l 25.85 m 1",
}

# common-centroid resistor row, dummies at both ends
# each resistor is split into two segments at mirrored places, joined across the top
ROW = ["dummy", "XR1", "XR3", "XR5", "XR7", "XR9", "XR11", "XR12", "XR10", "XR8", "XR6", "XR4", "XR2", "dummy"]
SEGMENTS = {
    "XR1": ("INP", "R1"), "XR2": ("P", "R1"), "XR3": ("REF", "R3"), "XR4": ("P", "R3"),
    "XR5": ("INN", "R5"), "XR6": ("N", "R5"), "XR7": ("SENSE", "R7"), "XR8": ("N", "R7"),
    "XR9": ("P", "R9"), "XR10": ("VSS", "R9"), "XR11": ("N", "R11"), "XR12": ("VSS", "R11"),
}
BOTTOM_TRACKS = ["P", "N", "VSS", "INP", "REF", "INN", "SENSE"]
TOP_TRACKS = ["R1", "R3", "R5", "R7", "R9", "R11"]
PORTS_ON_TRUNKS = ["VSS", "VDD", "IB", "OUT"]


def resistor_row(drawing, cell, x, y):
    ring, top, bottom = segment_row(drawing, cell, x, y, len(ROW))

    dummies_to_ring(drawing, ring, top, bottom)

    # joints across the top, one met2 track each
    ring_top = cell.dbbox().top + y
    ring_bottom = cell.dbbox().bottom + y
    for k, net in enumerate(TOP_TRACKS):
        track_y = ring_top + 1.5 + k
        ends = [top[i] for i, name in enumerate(ROW) if name in SEGMENTS and SEGMENTS[name][1] == net]
        for end in ends:
            drawing.box(MET1, end.center().x - 0.25, end.top - 0.5, end.center().x + 0.25, track_y + 0.25)
            drawing.via1(end.center().x, track_y)
        drawing.box(MET2, ends[0].center().x - 0.25, track_y - 0.25, ends[-1].center().x + 0.25, track_y + 0.25)

    # outer ends down to their tracks
    left_end = ring[0].left - 4
    for k, net in enumerate(BOTTOM_TRACKS):
        track_y = ring_bottom - 1.5 - k
        ends = [bottom[i] for i, name in enumerate(ROW) if name in SEGMENTS and SEGMENTS[name][0] == net]
        for end in ends:
            drawing.box(MET1, end.center().x - 0.25, track_y - 0.25, end.center().x + 0.25, end.bottom + 0.5)
        if net in drawing.trunk_x:
            drawing.strap(net, track_y, ends[0].center().x - 0.25, [end.center().x for end in ends])
        else:
            drawing.box(MET2, left_end, track_y - 0.25, ends[-1].center().x + 0.25, track_y + 0.25)
            for end in ends:
                drawing.via1(end.center().x, track_y)
            drawing.label(MET2, net, left_end + 0.5, track_y)

    # guard ring to VSS
    drawing.strap("VSS", ring_bottom + 3, ring[0].center().x - 0.25, [ring[0].center().x, ring[-1].center().x])


def main():
    layout, cells = units("diffamp", UNITS)
    top = layout.create_cell("diffamp")
    drawing = Drawing(layout, top, PORTS_ON_TRUNKS)

    # resistor row on the left, trunks in a channel, op-amp in a column on the right
    row = cells["rgain"].dbbox()
    row_x, row_y = -row.left, 12 - row.bottom
    channel = row_x + row.right + 3
    for k, net in enumerate(OPAMP_P_NETS):
        drawing.trunk_x[net] = channel + 1 + 2 * k
    column = channel + 2 * len(OPAMP_P_NETS) + 3
    resistor_row(drawing, cells["rgain"], row_x, row_y)
    opamp_p_column(drawing, cells, column, 12)

    drawing.trunks()
    write(layout, "diffamp")


if __name__ == "__main__":
    main()

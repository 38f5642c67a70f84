import sys

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25)}

# Every contact, gate and stub sits on a column; the mirror axis is column 0.
PITCH = 0.39
STUB = 0.105  # half width of a Metal1 stub, Via1 with 0.01 each side
VIA = 0.095
CAP = 0.145  # Via1 half size plus its 0.05 end cap

# ROWS
Y_N = 1.3  # bottom of every nMOS active
Y_P = 11.5  # top of every pMOS active
Y_TRACK = 3.0
TRACK_PITCH = 0.48  # stubs from both rows may end on neighbouring tracks
Y_BRIDGE = Y_P + 1.9
LEFT = -19.0
RIGHT = 8.7

# DEVICES
# name, row, w, l, source column, gate column, drain column, source, gate, drain
# The hit inverters and the write nMOS keep one empty column between gate and drain, so
# that their input and output wires do not run side by side.
HALF = [
    ("tail", "n", 1.0, 0.13, -3, -4, -5, "vss", "a", "tail"),
    ("input", "n", 1.0, 0.13, -5, -6, -7, "tail", "b", "drain_b"),
    ("latch_n", "n", 0.6, 0.13, -7, -8, -9, "drain_b", "sense_p", "sense_n"),
    ("hit_n", "n", 0.3, 0.13, -14, -13, -11, "vss", "sense_n", "hit_b"),
    ("write", "n", 0.5, 0.13, -14, -15, -17, "vss", "hit_b", "decision"),
    ("keep_n", "n", 0.3, 0.13, -19, -18, -17, "vss", "decision_bar", "decision"),
    ("reset_d", "p", 0.3, 0.13, -5, -6, -7, "vdd", "a", "drain_b"),
    ("latch_p", "p", 0.6, 0.13, -11, -10, -9, "vdd", "sense_p", "sense_n"),
    ("reset", "p", 0.3, 0.13, -11, -12, -13, "vdd", "a", "sense_n"),
    ("hit_p", "p", 0.6, 0.13, -18, -17, -15, "vdd", "sense_n", "hit_b"),
    ("keep_p", "p", 0.15, 0.3, -18, -19, -20, "vdd", "decision_bar", "decision"),
]
MIRROR = {
    "b": "b_bar",
    "drain_b": "drain_bar",
    "sense_n": "sense_p",
    "sense_p": "sense_n",
    "hit_b": "hit_bar",
    "decision": "decision_bar",
    "decision_bar": "decision",
}
DEVICES = []
for name, row, w, l, s, g, d, sn, gn, dn in HALF:
    DEVICES.append((name + "_b", row, w, l, s, g, d, sn, gn, dn))
    DEVICES.append((name + "_bar", row, w, l, -s, -g, -d,
                    MIRROR.get(sn, sn), MIRROR.get(gn, gn), MIRROR.get(dn, dn)))
DEVICES += [
    ("data_inv_n", "n", 0.5, 0.13, -1, 0, 1, "vss", "b", "b_bar"),
    ("data_inv_p", "p", 1.0, 0.13, -1, 0, 1, "vdd", "b", "b_bar"),
    ("flop_n1", "n", 0.3, 0.13, -23, -24, -25, "vss", "decision", "flop_x"),
    ("flop_p1", "p", 0.6, 0.13, -23, -24, -25, "vdd", "decision", "flop_mid"),
    ("flop_p2", "p", 0.6, 0.13, -25, -26, -27, "flop_mid", "hold", "flop_x"),
    ("hold_n1", "n", 0.3, 0.13, -33, -32, -31, "vss", "ref", "hold"),
    ("hold_n2", "n", 0.3, 0.13, -29, -30, -31, "vss", "clk_ctl", "hold"),
    ("hold_p1", "p", 1.0, 0.13, -33, -32, -31, "vdd", "ref", "hold_mid"),
    ("hold_p2", "p", 1.0, 0.13, -31, -30, -29, "hold_mid", "clk_ctl", "hold"),
    ("flop_n3", "n", 0.6, 0.13, -35, -36, -37, "vss", "hold", "flop_ny"),
    ("flop_n2", "n", 0.6, 0.13, -37, -38, -39, "flop_ny", "flop_x", "flop_y"),
    ("flop_p3", "p", 0.6, 0.13, -39, -38, -37, "vdd", "hold", "flop_y"),
    ("flop_p4", "p", 0.6, 0.13, -39, -40, -41, "vdd", "flop_y", "flop_q"),
    ("flop_n4", "n", 0.6, 0.13, -43, -42, -41, "flop_nq", "hold", "flop_q"),
    ("flop_n5", "n", 0.6, 0.13, -45, -44, -43, "vss", "flop_y", "flop_nq"),
    ("early_n", "n", 0.3, 0.13, -45, -46, -47, "vss", "flop_q", "early"),
    ("early_p", "p", 0.6, 0.13, -45, -46, -47, "vdd", "flop_q", "early"),
]

# CHANNEL TRACKS
# Metal2, bottom to top: (net, first column, last column or None for the right edge, and
# the row whose stubs land there when not both). The sense nodes have a pair of tracks
# next to each row, joined by the latch drain columns, so that no latch gate crosses the
# channel. The data pair lands on one track so that both input gates have equal stubs.
# a runs on to column -17, past its last gate, so that it lies beside equal lengths of
# sense_n and sense_p.
TRACKS = [
    [("sense_p", -8, -2, "n"), ("sense_n", 2, 8, "n")],
    [("flop_x", -38, -25)],
    [("sense_n", -13, -4, "n"), ("sense_p", -2, 13, "n")],
    [("hit_b", -15, -11), ("hit_bar", 11, 15)],
    [("decision", -24, -2), ("decision_bar", 2, 20)],
    [("flop_y", -44, -37)],
    [("decision_bar", -19, -4), ("decision", -2, 19)],
    [("hold", -42, -26), ("tail", -5, 5)],
    [("b", -1, None)],
    [("b", -6, -1), ("b_bar", 1, 6)],
    [("flop_q", -46, -41), ("a", -17, None)],
    [],
    [("sense_n", -17, -2, "p"), ("sense_p", 2, 17, "p")],
    [],
    [("sense_p", -10, -4, "p"), ("sense_n", -2, 10, "p")],
]
SPLIT = {-13, 13}  # same net in both rows, each row to its own track
JOGS = [("b", -1, 8, 9)]  # net, column, lower track, upper track
# Each latch pair swaps tracks at the axis, so that every stub of one node has the same
# length as its mirror image: (lower track, upper track, net rising on Metal2 at column
# -2, net falling on Metal3 from column -4 to column 2). Each pair straddles a track that
# is empty near the axis, which keeps its two nodes apart.
CROSSINGS = [(0, 2, "sense_p", "sense_n"), (4, 6, "decision", "decision_bar"),
             (12, 14, "sense_n", "sense_p")]


def x_of(column):
    return round(column * PITCH, 3)


def track_y(index):
    return round(Y_TRACK + index * TRACK_PITCH, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def contact(cell, x, y):
    box(cell, CONT, x - 0.08, y, x + 0.08, y + 0.16)


def via1(cell, x, y):
    box(cell, VIA1, x - VIA, y - VIA, x + VIA, y + VIA)


def label(cell, layer, text, x, y):
    box(cell, PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    for purpose in (PIN[layer], TEXT[layer]):
        cell.add(gdstk.Label(text, (x, y), layer=purpose[0], texttype=purpose[1]))


def draw(path):
    library = gdstk.Library("bbpd", unit=1e-6, precision=1e-9)
    cell = library.new_cell("bbpd")

    # DIFFUSION AND GATES
    # Actives are bottom aligned in the nMOS row and top aligned in the pMOS row,
    # gate contacts face the channel.
    height = {}  # (row, column) -> tallest active there
    ends = {}  # (row, column) -> Metal1 end on the channel side
    net_at = {}
    for name, row, w, l, s, g, d, sn, gn, dn in DEVICES:
        sign = 1 if row == "n" else -1
        base = Y_N if row == "n" else Y_P
        x0, x1 = sorted((x_of(s), x_of(d)))
        pad = max(w, 0.3)
        box(cell, ACTIV, x0 - 0.15, base, x0 + 0.15, base + sign * pad)
        box(cell, ACTIV, x1 - 0.15, base, x1 + 0.15, base + sign * pad)
        box(cell, ACTIV, x0, base, x1, base + sign * w)
        for column, net in ((s, sn), (d, dn)):
            height[(row, column)] = max(height.get((row, column), 0), pad)
            net_at[(row, column)] = net

        xg = x_of(g)
        edge = base + sign * (pad + 0.14)  # Cnt.e from every active
        box(cell, GATPOLY, xg - l / 2, base - sign * 0.18, xg + l / 2, edge + sign * 0.23)
        half = max(l / 2, 0.15)
        box(cell, GATPOLY, xg - half, edge - sign * 0.07, xg + half, edge + sign * 0.23)
        contact(cell, xg, edge if row == "n" else edge - 0.16)
        box(cell, METAL1, xg - STUB, edge - sign * 0.05, xg + STUB, edge + sign * 0.21)
        ends[(row, g)] = edge + sign * 0.21
        net_at[(row, g)] = gn

    # source and drain contacts
    for (row, column), pad in height.items():
        x = x_of(column)
        count = int((pad - 0.14 + 0.18) / 0.34 + 1e-6)
        for k in range(count):
            y = Y_N + 0.07 + 0.34 * k if row == "n" else Y_P - 0.23 - 0.34 * k
            contact(cell, x, y)
        near = Y_N + 0.02 if row == "n" else Y_P - 0.02
        far = Y_N + pad - 0.02 if row == "n" else Y_P - pad + 0.02
        box(cell, METAL1, x - STUB, near, x + STUB, far)
        ends[(row, column)] = far

    # WELLS, IMPLANT AND RAILS
    box(cell, NWELL, LEFT, Y_P - 1.31, RIGHT, Y_P + 1.51)
    box(cell, PSD, LEFT + 0.1, Y_P - 1.3, RIGHT - 0.1, Y_P + 0.3)
    box(cell, METAL1, LEFT, 0.0, RIGHT, 1.05)  # vss
    box(cell, ACTIV, LEFT + 0.2, 0.2, RIGHT - 0.2, 0.8)
    box(cell, PSD, LEFT + 0.17, 0.17, RIGHT - 0.17, 0.83)
    box(cell, METAL1, LEFT, Y_P + 0.3, RIGHT, Y_P + 1.5)  # vdd
    box(cell, ACTIV, LEFT + 0.3, Y_P + 0.6, RIGHT - 0.3, Y_P + 1.2)
    x = LEFT + 0.45
    while x + 0.16 < RIGHT - 0.4:
        contact(cell, x, 0.42)
        contact(cell, x, Y_P + 0.82)
        x = round(x + 0.4, 3)
    for (row, column), net in net_at.items():
        if net == "vss" and row == "n":
            box(cell, METAL1, x_of(column) - STUB, 0.5, x_of(column) + STUB, Y_N + 0.1)
        if net == "vdd" and row == "p":
            box(cell, METAL1, x_of(column) - STUB, Y_P - 0.1, x_of(column) + STUB, Y_P + 0.5)

    # BRIDGE
    # Its gate ties straight down to the vdd rail. Its ends run on Metal2 over the rail
    # to the drain columns, so that no drain wire crosses the channel.
    yb = Y_BRIDGE
    for side in (-1, 1):
        xs = x_of(2 * side)
        xd = x_of(7 * side)
        box(cell, ACTIV, xs - 0.15, yb, xs + 0.15, yb + 0.3)
        contact(cell, xs, yb + 0.07)
        box(cell, METAL1, xs - STUB, yb + 0.005, xs + STUB, yb + 0.45)  # M1.d area
        via1(cell, xs, yb + 0.15)
        box(cell, METAL2, xs - side * CAP, yb + 0.05, xd + side * 0.1, yb + 0.25)
        box(cell, METAL2, xd - 0.1, yb + 0.25, xd + 0.1, Y_P - 0.1 - CAP)
        via1(cell, xd, Y_P - 0.1)
        box(cell, METAL1, xd - STUB, Y_P - 0.1 - CAP, xd + STUB, Y_P - 0.1 + CAP)
    box(cell, ACTIV, x_of(-2), yb + 0.075, x_of(2), yb + 0.225)
    box(cell, GATPOLY, -0.25, yb - 0.37, 0.25, yb + 0.405)
    contact(cell, 0.0, yb - 0.3)
    box(cell, METAL1, -STUB, Y_P + 1.4, STUB, yb - 0.09)

    # CHANNEL
    track_of = {}
    for index, segments in enumerate(TRACKS):
        y = track_y(index)
        for net, first, last, *rows in segments:
            x1 = RIGHT if last is None else x_of(last) + 0.15
            box(cell, METAL2, x_of(first) - 0.15, y - 0.1, x1, y + 0.1)
            track_of.setdefault(net, []).append((index, first, last, rows[0] if rows else "np"))

    stops = {}  # track index -> columns that drop onto it
    for net, column, lower, upper in JOGS:
        box(cell, METAL1, x_of(column) - STUB, track_y(lower) - CAP,
            x_of(column) + STUB, track_y(upper) + CAP)
        stops.setdefault(lower, set()).add(column)
        stops.setdefault(upper, set()).add(column)

    for low, high, climbing, falling in CROSSINGS:
        bottom, top = track_y(low), track_y(high)
        box(cell, METAL2, x_of(-2) - 0.1, bottom - 0.1, x_of(-2) + 0.1, top + 0.1)
        box(cell, METAL3, x_of(-4) - CAP, top - 0.1, x_of(2) + 0.1, top + 0.1)
        box(cell, METAL3, x_of(2) - 0.1, bottom - CAP, x_of(2) + 0.1, top + 0.1)
        for x, y in ((x_of(-4), top), (x_of(2), bottom)):
            box(cell, VIA2, x - VIA, y - VIA, x + VIA, y + VIA)

    def tracks_for(net, column, row):
        return [index for index, first, last, rows in track_of.get(net, [])
                if row in rows and first <= column and (last is None or column <= last)]

    for (row, column), net in net_at.items():
        if net in ("vdd", "vss"):
            continue
        other = "p" if row == "n" else "n"
        if net_at.get((other, column)) == net and column not in SPLIT:
            if row == "p":
                continue
            # one straight wire for both rows, with a via on every track of its net
            box(cell, METAL1, x_of(column) - STUB, ends[("n", column)],
                x_of(column) + STUB, ends[("p", column)])
            for index in tracks_for(net, column, "n") + tracks_for(net, column, "p"):
                stops.setdefault(index, set()).add(column)
            continue
        indices = tracks_for(net, column, row)
        if not indices:
            continue
        index = indices[0]
        y = track_y(index) + (CAP if row == "n" else -CAP)
        box(cell, METAL1, x_of(column) - STUB, ends[(row, column)], x_of(column) + STUB, y)
        stops.setdefault(index, set()).add(column)

    # Neighbouring columns on one track share a Metal1 bar and one via (V1.b).
    for index, columns in stops.items():
        y = track_y(index)
        columns = sorted(columns)
        group = [columns[0]]
        for column in columns[1:] + [None]:
            if column is not None and column == group[-1] + 1:
                group.append(column)
                continue
            for first in group[::2]:
                via1(cell, x_of(first), y)
                box(cell, METAL1, x_of(first) - STUB, y - CAP, x_of(first) + STUB, y + CAP)
            if len(group) > 1:
                box(cell, METAL1, x_of(group[0]) - STUB, y - STUB, x_of(group[-1]) + STUB, y + STUB)
            group = [column]

    # PORTS
    label(cell, METAL1, "vss", LEFT + 0.5, 0.5)
    label(cell, METAL1, "vdd", LEFT + 0.5, Y_P + 0.9)
    label(cell, METAL2, "a", RIGHT - 0.2, track_y(10))
    label(cell, METAL2, "b", RIGHT - 0.2, track_y(8))
    label(cell, METAL1, "ref", x_of(-32), track_y(6))
    label(cell, METAL1, "clk_ctl", x_of(-30), track_y(7))
    label(cell, METAL1, "early", x_of(-47), track_y(7))

    # origin at the lower left corner, the axis lands at x = -LEFT
    for polygon in cell.polygons:
        polygon.translate(-LEFT, 0)
    for text in cell.labels:
        text.origin = (text.origin[0] - LEFT, text.origin[1])
    library.write_gds(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bbpd.gds")

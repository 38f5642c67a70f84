#!/usr/bin/env python3
import pathlib
import sys

import gdstk

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# FLOOR PLAN
# The line lies below the vdd rail on y = 0 and the fixed path is its mirror image above it.
# Heights are given for the line (y < 0) and mirrored for the fixed path.
PITCH = 1.2                  # switched cell columns
PAIR = 1.6                   # inverter pitch in a pair
PMOS_BOTTOM = -2.7
GATE_ROW = -3.15
NMOS_TOP = -3.6
VSS_RAIL = -5.3
SWITCH_TOP = -6.0
DRAIN_ROW = SWITCH_TOP - 0.15
SWITCH_PAD = SWITCH_TOP - 0.75
JOIN_BOTTOM, JOIN_TOP = SWITCH_TOP - 1.31, SWITCH_TOP - 1.11
CAP_TOP = SWITCH_TOP - 1.55
CAP_GATE = CAP_TOP - 0.64
CAP_RAIL = SWITCH_TOP - 3.25
CODE_ROW = SWITCH_TOP - 4.15
BOTTOM = SWITCH_TOP - 4.6
TOP = 8.3
DRIVE_VIA = NMOS_TOP - 0.5

cell = gdstk.Cell("dcdl")


def box(layer, x0, y0, x1, y1, mirror=False):
    if mirror:
        y0, y1 = -y1, -y0
    cell.add(gdstk.rectangle((round(x0, 4), round(y0, 4)), (round(x1, 4), round(y1, 4)),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size, mirror=False):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, mirror)


def contact(x, y, mirror=False):
    square(CONT, x, y, 0.16, mirror)


def via1(x, y, mirror=False):
    square(VIA1, x, y, 0.19, mirror)
    box(METAL1, x - 0.145, y - 0.16, x + 0.145, y + 0.16, mirror)
    box(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145, mirror)


def via2(x, y, mirror=False):
    square(VIA2, x, y, 0.19, mirror)
    box(METAL2, x - 0.145, y - 0.25, x + 0.145, y + 0.25, mirror)
    box(METAL3, x - 0.145, y - 0.145, x + 0.145, y + 0.145, mirror)


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (round(x, 4), round(y, 4)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def tie_strip(x0, x1, y, mirror=False, well=False):
    # contacts every pitch, LU.d allows 6 um of tie beyond a contact
    box(ACTIV, x0, y - 0.15, x1, y + 0.15, mirror)
    if not well:
        box(PSD, x0 - 0.03, y - 0.18, x1 + 0.03, y + 0.18, mirror)
    x = x0 + 0.3
    while x < x1 - 0.2:
        contact(x, y, mirror)
        x += PITCH


def contact_column(x, bottom, top, mirror=False):
    count = int((top - bottom - 0.14 + 0.18) / 0.34 + 1e-6)
    first = bottom + 0.07 + 0.08
    for index in range(count):
        contact(x, first + index * 0.34, mirror)
    return first - 0.13, first + (count - 1) * 0.34 + 0.13


# INVERTERS
def inverter(x, nmos_width, pmos_width, pmos_fingers, mirror):
    # A two-finger pMOS shares its drain; the second gate joins the first in the gap row.
    width = pmos_width / pmos_fingers
    nmos_bottom, pmos_top = NMOS_TOP - nmos_width, PMOS_BOTTOM + width
    right = 0.81 if pmos_fingers == 1 else 1.32
    box(ACTIV, x, nmos_bottom, x + 0.81, NMOS_TOP, mirror)
    box(ACTIV, x, PMOS_BOTTOM, x + right, pmos_top, mirror)
    box(GATPOLY, x + 0.34, nmos_bottom - 0.18, x + 0.47, pmos_top + 0.18, mirror)
    box(GATPOLY, x, GATE_ROW - 0.15, x + 0.47, GATE_ROW + 0.15, mirror)
    if pmos_fingers == 2:
        box(GATPOLY, x + 0.85, GATE_ROW - 0.15, x + 0.98, pmos_top + 0.18, mirror)
        box(GATPOLY, x + 0.34, GATE_ROW - 0.15, x + 0.98, GATE_ROW + 0.15, mirror)
        contact_column(x + 1.17, PMOS_BOTTOM, pmos_top, mirror)
        box(METAL1, x + 1.09, PMOS_BOTTOM + 0.02, x + 1.25, -0.3, mirror)
    contact(x + 0.15, GATE_ROW, mirror)
    box(METAL1, x + 0.005, GATE_ROW - 0.16, x + 0.295, GATE_ROW + 0.16, mirror)

    contact_column(x + 0.15, nmos_bottom, NMOS_TOP, mirror)
    box(METAL1, x + 0.07, VSS_RAIL + 0.3, x + 0.23, NMOS_TOP - 0.02, mirror)
    contact_column(x + 0.15, PMOS_BOTTOM, pmos_top, mirror)
    box(METAL1, x + 0.07, PMOS_BOTTOM + 0.02, x + 0.23, -0.3, mirror)

    drain_low, _ = contact_column(x + 0.66, nmos_bottom, NMOS_TOP, mirror)
    _, drain_high = contact_column(x + 0.66, PMOS_BOTTOM, pmos_top, mirror)
    box(METAL1, x + 0.58, drain_low, x + 0.74, drain_high, mirror)


def pair(x, first, second, mirror):
    inverter(x, *first, mirror)
    inverter(x + PAIR, *second, mirror)
    box(METAL1, x + 0.58, GATE_ROW - 0.16, x + PAIR + 0.295, GATE_ROW + 0.16, mirror)
    top = PMOS_BOTTOM + max(first[1] / first[2], second[1] / second[2])
    right = PAIR + (0.81 if second[2] == 1 else 1.32)
    box(PSD, x - 0.3, PMOS_BOTTOM - 0.3, x + right + 0.3, top + 0.3, mirror)


# SWITCHED CELLS
def switch(x, mirror):
    # The gate pad sits below the gate so that its via clears the tap row.
    box(ACTIV, x, SWITCH_TOP - 0.81, x + 0.3, SWITCH_TOP, mirror)
    box(GATPOLY, x - 0.46, SWITCH_TOP - 0.47, x + 0.48, SWITCH_TOP - 0.34, mirror)
    box(GATPOLY, x - 0.46, SWITCH_PAD - 0.15, x - 0.16, SWITCH_TOP - 0.34, mirror)
    contact(x - 0.31, SWITCH_PAD, mirror)
    box(METAL1, x - 0.455, SWITCH_PAD - 0.16, x - 0.165, SWITCH_PAD + 0.16, mirror)
    contact(x + 0.15, DRAIN_ROW, mirror)
    via1(x + 0.15, DRAIN_ROW, mirror)
    contact(x + 0.15, SWITCH_TOP - 0.66, mirror)
    box(METAL1, x + 0.02, JOIN_BOTTOM, x + 0.28, SWITCH_TOP - 0.58, mirror)


def capacitor(x):
    box(ACTIV, x, CAP_TOP - 1.28, x + 0.3, CAP_TOP)
    box(GATPOLY, x - 0.18, CAP_TOP - 0.94, x + 0.68, CAP_TOP - 0.34)
    contact(x + 0.53, CAP_GATE)
    box(METAL1, x + 0.45, CAP_GATE - 0.13, x + 0.61, JOIN_TOP)
    contact(x + 0.15, CAP_TOP - 0.15)
    contact(x + 0.15, CAP_TOP - 1.13)
    box(METAL1, x + 0.07, CAP_RAIL, x + 0.23, CAP_TOP - 0.02)


def code_drop(x, bottom):
    via1(x - 0.31, SWITCH_PAD)
    box(METAL2, x - 0.41, bottom, x - 0.21, SWITCH_PAD + 0.145)


# STAGES
INPUT = (0.5, 1.0, 1)      # nMOS and pMOS width, pMOS fingers
DRIVE = (1.0, 3.7, 2)
SENSE = (0.5, 1.0, 1)
OUTPUT = (1.0, 2.0, 1)

# Columns of each tap, left to right: (kind, code) with kind switch or offset.
BLOCKS = [
    [("switch", f"fine{n}") for n in range(31)] + [("switch", "coarse0")] * 11 + [("switch", "coarse1")] * 21,
    [("switch", "coarse2")] * 42 + [("offset", None)] * 15,
    [("switch", "coarse3")] * 41 + [("offset", None)] * 15,
    [("switch", "coarse3")] * 42 + [("offset", None)] * 15,
]

LEFT_PAIR = 5.0
GAP = 3.2          # from a pair to the first column of the next tap
pairs, starts = [LEFT_PAIR], []
for block in BLOCKS:
    starts.append(pairs[-1] + GAP)
    pairs.append(starts[-1] + len(block) * PITCH + 0.5)
RIGHT_END = pairs[-1] + PAIR + 6.0
IN_X, FIX_IN_X, FIX_IN_FOLD, LEFT_STRAP = LEFT_PAIR - 4.0, LEFT_PAIR - 2.6, LEFT_PAIR - 1.8, LEFT_PAIR - 1.0
FIX_OUT_X, FIX_OUT_FOLD, OUT_X = pairs[-1] + PAIR + 1.4, pairs[-1] + PAIR + 2.2, pairs[-1] + PAIR + 3.6
RIGHT_STRAP = pairs[-1] + PAIR + 4.4
SHIELD_LEFT, SHIELD_RIGHT = LEFT_PAIR - 3.3, pairs[-1] + PAIR + 2.9
FIX_IN_TRIM, FIX_OUT_TRIM = 4.1, 4.65     # extra fold depth, set from the extraction


def path(mirror):
    pair(pairs[0], INPUT, DRIVE, mirror)
    for index in range(1, 4):
        pair(pairs[index], SENSE, DRIVE, mirror)
    pair(pairs[4], SENSE, OUTPUT, mirror)

    for index, block in enumerate(BLOCKS):
        drive, sense = pairs[index] + PAIR, pairs[index + 1]
        box(METAL1, drive + 0.515, DRIVE_VIA - 0.16, drive + 0.805, DRIVE_VIA + 0.16, mirror)
        via1(drive + 0.66, DRIVE_VIA, mirror)
        box(METAL2, drive + 0.56, DRAIN_ROW - 0.15, drive + 0.76, DRIVE_VIA + 0.145, mirror)
        via1(sense + 0.15, GATE_ROW, mirror)
        box(METAL2, sense + 0.05, DRAIN_ROW - 0.15, sense + 0.25, GATE_ROW + 0.145, mirror)
        box(METAL2, drive + 0.56, DRAIN_ROW - 0.15, sense + 0.25, DRAIN_ROW + 0.15, mirror)
        for column, (kind, _) in enumerate(block):
            if kind == "switch":
                switch(starts[index] + column * PITCH, mirror)


def line():
    for index, block in enumerate(BLOCKS):
        offsets = []
        for column, (kind, code) in enumerate(block):
            x = starts[index] + column * PITCH
            capacitor(x)
            if kind == "offset":
                offsets.append(x)
                continue
            box(METAL1, x + 0.02, JOIN_BOTTOM, x + 0.61, JOIN_TOP)
            if code.startswith("fine"):
                code_drop(x, BOTTOM)
                label(METAL2, code, x - 0.31, BOTTOM + 0.1)
            else:
                code_drop(x, CODE_ROW - 0.25)
                via2(x - 0.31, CODE_ROW)
                if column + 1 < len(block) and block[column + 1][1] == code:
                    box(METAL1, x + 0.02, JOIN_BOTTOM, x + PITCH + 0.61, JOIN_TOP)
        if offsets:
            box(METAL1, offsets[0] + 0.02, JOIN_BOTTOM, offsets[-1] + 0.61, JOIN_TOP)
            box(METAL1, offsets[0] + 0.02, JOIN_BOTTOM, offsets[0] + 0.28, DRAIN_ROW)
            via1(offsets[0] + 0.15, DRAIN_ROW)

    # coarse code lines, bit 3 runs over the third and fourth taps
    for code in ("coarse0", "coarse1", "coarse2", "coarse3"):
        xs = [starts[index] + column * PITCH - 0.31
              for index, block in enumerate(BLOCKS) for column, (_, name) in enumerate(block) if name == code]
        box(METAL3, xs[0] - 0.145, CODE_ROW - 0.15, xs[-1] + 0.145, CODE_ROW + 0.15)
        box(METAL3, xs[0] - 0.145, BOTTOM, xs[0] + 0.145, CODE_ROW)
        label(METAL3, code, xs[0], BOTTOM + 0.1)

    # cap row well, implant and vdd rail
    left, right = 0.0, RIGHT_END
    box(NWELL, left, SWITCH_TOP - 3.7, right, SWITCH_TOP - 1.2)
    box(PSD, left + 0.4, CAP_TOP - 1.46, right - 0.4, CAP_TOP + 0.18)
    tie_strip(left + 0.4, right - 0.4, CAP_RAIL, well=True)
    box(METAL1, left + 0.3, CAP_RAIL - 0.3, right - 0.3, CAP_RAIL + 0.3)


def fixed_ties():
    # Held-off switches tie gate and source to a tie row where the line has its caps. Their gate
    # vias and metal2 stubs copy the line's code vias, which add 1.9 fF to tap1.
    for index, block in enumerate(BLOCKS):
        for column, (kind, _) in enumerate(block):
            if kind == "switch":
                x = starts[index] + column * PITCH
                box(METAL1, x - 0.455, JOIN_BOTTOM, x - 0.165, SWITCH_PAD + 0.16, True)
                via1(x - 0.31, SWITCH_PAD, True)
                box(METAL2, x - 0.41, SWITCH_TOP - 2.0, x - 0.21, SWITCH_PAD + 0.145, True)
    tie_strip(0.4, RIGHT_END - 0.4, (JOIN_BOTTOM + JOIN_TOP) / 2, True)
    box(METAL1, 0.3, JOIN_BOTTOM, RIGHT_END - 0.3, JOIN_TOP, True)


# RAILS
def rails():
    box(NWELL, 0.0, GATE_ROW, RIGHT_END, -GATE_ROW)
    tie_strip(0.4, RIGHT_END - 0.4, 0.0, well=True)
    box(METAL1, 0.3, -0.45, RIGHT_END - 0.3, 0.45)
    for mirror in (False, True):
        tie_strip(0.4, RIGHT_END - 0.4, VSS_RAIL, mirror)
        box(METAL1, 0.3, VSS_RAIL - 0.4, RIGHT_END - 0.3, VSS_RAIL + 0.4, mirror)

    # straps in every pair, vdd down to the cap rail, vss up to the fixed tie row
    # The vss strap starts at the axis to cross the fixed stage wire as the vdd strap crosses the line's.
    for x in pairs:
        box(METAL2, x + 1.0, CAP_RAIL, x + 1.4, 0.0)
        via1(x + 1.2, CAP_RAIL)
        via1(x + 1.2, 0.0)
        box(METAL2, x + 1.0, -0.6, x + 1.4, (JOIN_BOTTOM + JOIN_TOP) / 2, True)
        via1(x + 1.2, VSS_RAIL, True)
        via1(x + 1.2, (JOIN_BOTTOM + JOIN_TOP) / 2, True)

    # both vss rails joined at the ends, across the vdd rail
    for x in (LEFT_STRAP, RIGHT_STRAP):
        box(METAL2, x, VSS_RAIL, x + 0.4, -(JOIN_BOTTOM + JOIN_TOP) / 2)
        for y in (VSS_RAIL, -VSS_RAIL, -(JOIN_BOTTOM + JOIN_TOP) / 2):
            via1(x + 0.2, y)

    # metal3 over the vdd rail, stacked down every ten columns
    # The vss rails get none, because metal3 beside the tap rows added 2 fF to every tap.
    box(METAL3, LEFT_PAIR - 0.5, -0.7, pairs[-1] + PAIR - 0.5, 0.7)
    for index, block in enumerate(BLOCKS):
        for column in range(5, len(block), 10):
            via1(starts[index] + column * PITCH + 0.75, 0.0)
            via2(starts[index] + column * PITCH + 0.75, 0.0)

    label(METAL3, "vdd", LEFT_PAIR, 0.0)
    label(METAL1, "vss", 2.0, VSS_RAIL)


# PORTS
# The line's in and out cross the fixed path to reach the top edge. The fixed path's fix_in and
# fix_out first fold down past the axis, to a depth trimmed until both wires of a pair extract
# to the same capacitance, and a vss shield runs between the two.
def port_wire(name, x, y, mirror, fold=None, shorter=0.0, trim=0.0):
    if mirror:
        y = -y
        turn = (abs(fold - x) - shorter) / 2 - trim
        box(METAL3, x - 0.15, turn - 0.15, x + 0.15, y + 0.145)
        box(METAL3, min(x, fold) - 0.15, turn - 0.15, max(x, fold) + 0.15, turn + 0.15)
        x, y = fold, turn + 0.145
    box(METAL3, x - 0.15, y - 0.145, x + 0.15, TOP)
    label(METAL3, name, x, TOP - 0.2)


def ports():
    for name, x, fold, mirror in (("in", IN_X, None, False), ("fix_in", FIX_IN_X, FIX_IN_FOLD, True)):
        box(METAL1, x - 0.145, GATE_ROW - 0.16, LEFT_PAIR + 0.295, GATE_ROW + 0.16, mirror)
        via1(x, GATE_ROW, mirror)
        via2(x, GATE_ROW, mirror)
        port_wire(name, x, GATE_ROW, mirror, fold, FIX_IN_X - IN_X, FIX_IN_TRIM)
    drive = pairs[-1] + PAIR
    for name, x, fold, mirror in (("out", OUT_X, None, False), ("fix_out", FIX_OUT_X, FIX_OUT_FOLD, True)):
        box(METAL1, drive + 0.58, DRIVE_VIA - 0.16, x + 0.145, DRIVE_VIA + 0.16, mirror)
        via1(x, DRIVE_VIA, mirror)
        via2(x, DRIVE_VIA, mirror)
        port_wire(name, x, DRIVE_VIA, mirror, fold, OUT_X - FIX_OUT_X, FIX_OUT_TRIM)

    # vss shields
    for x in (SHIELD_LEFT, SHIELD_RIGHT):
        box(METAL3, x - 0.15, VSS_RAIL - 0.145, x + 0.15, TOP - 0.4)
        via1(x, VSS_RAIL)
        via2(x, VSS_RAIL)


path(False)
path(True)
line()
fixed_ties()
rails()
ports()

output = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dcdl.gds")
output.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(output)

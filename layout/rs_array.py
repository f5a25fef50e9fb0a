#!/usr/bin/python3
# rs_bitcell at a pitch of 3.885 um x 2.57 um (9.98 um2); rs_array of 16 x 16 cells on 62.16 um x 41.12 um,
# plus 2.35 um of supply straps on the right. Plain shapes on the SG13G2 layers, written to
# build/gds/rs_bitcell.gds and build/gds/rs_array.gds.

import argparse
import sys
from pathlib import Path

import klayout.db as db

ROWS = 16
COLUMNS = 16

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
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# Cell frame. The storage pair is mirrored about x = 0. The read stack's VSS contact
# lies on the right edge and is shared with the next column, which is drawn mirrored.
LEFT = -1.395
RIGHT = 2.49
HEIGHT = 2.57
WIDTH = RIGHT - LEFT

# storage NMOS band: 0.20 um channels, contacted ends widened to 0.30 um
NMOS_BOTTOM, NMOS_TOP = 0.48, 0.78
CHANNEL_BOTTOM, CHANNEL_TOP = 0.53, 0.73
NMOS_ROW = 0.63

# PMOS band, 0.40 um channels
PMOS_BOTTOM, PMOS_TOP = 1.63, 2.03
PMOS_ROW = 1.83

# Q to the PD1/PU1 gate at Q_TRACK, QB to the PD0/PU0 and RD gates at QB_TRACK
Q_TRACK = 1.00
QB_TRACK = 1.41

# word lines on metal 2, VCELL on metal 1
ACCESS_CONTACT = 1.00
WWL_Y = 1.045
RWL_Y = 1.775
VCELL_Y = 2.17

# device columns: contacts and gates of the storage chain, 0.14 um contact to gate
WBL_X, AC_X, Q_X, PD_X = -1.14, -0.855, -0.57, -0.285
RBL_X, RA_X, RD_X, READ_VSS_X = 1.65, 1.905, 2.235, RIGHT

# Metal 3 tracks right of WBLB: a VSS shield, RBL, and VSS on the edge shared with the next column
SHIELD_X = 1.58
RBL_TRACK_X = 2.025
RBL_JOG_Y = 0.53


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, left, bottom, right, top):
        box = db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(self, x, y):
        self.square(CONT, x, y, 0.16)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.19)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.19)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, x, y))


def draw_bitcell(cell):
    # Shapes that meet a neighbour (rails, shared contacts, wells) are drawn whole in each
    # cell and overlap exactly in the array, so the cell also passes DRC on its own.
    draw = Drawing(cell.layout(), cell)

    # substrate tie and VSS rail, shared with the row below
    draw.box(ACTIV, LEFT, -0.15, RIGHT, 0.15)
    draw.box(PSD, LEFT - 0.03, -0.18, RIGHT + 0.03, 0.18)
    for x in (-1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0):
        draw.contact(x, 0.0)
    draw.box(METAL1, LEFT, -0.14, RIGHT, 0.14)

    # storage NMOS: WBL AC0 Q PD0 VSS PD1 QB AC1 WBLB
    draw.box(ACTIV, WBL_X - 0.15, CHANNEL_BOTTOM, -WBL_X + 0.15, CHANNEL_TOP)
    for x in (WBL_X, Q_X, 0.0, -Q_X, -WBL_X):
        draw.box(ACTIV, x - 0.15, NMOS_BOTTOM, x + 0.15, NMOS_TOP)
        draw.contact(x, NMOS_ROW)

    # read stack: RBL RA RD VSS
    draw.box(ACTIV, RBL_X - 0.15, NMOS_BOTTOM, READ_VSS_X + 0.15, NMOS_TOP)
    for x in (RBL_X, READ_VSS_X):
        draw.contact(x, NMOS_ROW)

    # pull-ups: Q PU0 VCELL PU1 QB, in an n-well shared with the row above
    draw.box(ACTIV, Q_X - 0.15, PMOS_BOTTOM, -Q_X + 0.15, PMOS_TOP)
    for x in (Q_X, 0.0, -Q_X):
        draw.contact(x, PMOS_ROW)
    draw.box(PSD, Q_X - 0.33, PMOS_BOTTOM - 0.30, -Q_X + 0.33, PMOS_TOP + 0.30)
    draw.box(NWELL, LEFT, PMOS_BOTTOM - 0.31, RIGHT, HEIGHT + 0.39)

    # n-well tie and VDDR rail, shared with the row above
    draw.box(ACTIV, -1.0, HEIGHT - 0.15, 1.0, HEIGHT + 0.15)
    for x in (-0.75, -0.25, 0.25, 0.75):
        draw.contact(x, HEIGHT)
    draw.box(METAL1, LEFT, HEIGHT - 0.14, RIGHT, HEIGHT + 0.14)

    # PD0/PU0 on QB and PD1/PU1 on Q, each with a contact pad towards the middle
    for side, track in ((1, QB_TRACK), (-1, Q_TRACK)):
        x = side * PD_X
        draw.box(GATPOLY, x - 0.065, CHANNEL_BOTTOM - 0.18, x + 0.065, PMOS_TOP + 0.18)
        pad = side * -0.25
        draw.box(GATPOLY, pad - 0.15, track - 0.15, pad + 0.15, track + 0.15)
        draw.contact(pad, track)

    # AC0 and AC1 on WWL, contacted beside the bitline contact
    for side in (1, -1):
        x = side * AC_X
        pad = side * -1.035
        draw.box(GATPOLY, x - 0.065, CHANNEL_BOTTOM - 0.18, x + 0.065, ACCESS_CONTACT)
        draw.box(GATPOLY, pad - 0.15, ACCESS_CONTACT - 0.15, pad + 0.15, ACCESS_CONTACT + 0.15)
        draw.contact(pad, ACCESS_CONTACT)
        draw.box(METAL1, side * -1.30, 0.915, side * -0.90, 1.15)
        draw.via1(side * -1.045, WWL_Y)

    # RA on RWL, bent left over the RBL contact so that its pad clears RD
    draw.box(GATPOLY, RA_X - 0.065, NMOS_BOTTOM - 0.18, RA_X + 0.065, 1.0)
    draw.box(GATPOLY, RBL_X - 0.065, 0.87, RA_X + 0.065, 1.0)
    draw.box(GATPOLY, RBL_X - 0.065, 0.87, RBL_X + 0.065, RWL_Y)
    draw.box(GATPOLY, RBL_X - 0.15, RWL_Y - 0.15, RBL_X + 0.15, RWL_Y + 0.15)
    draw.contact(RBL_X, RWL_Y)
    draw.box(METAL1, RBL_X - 0.25, RWL_Y - 0.105, RBL_X + 0.25, RWL_Y + 0.105)
    draw.via1(RBL_X, RWL_Y)

    # RD on QB
    draw.box(GATPOLY, RD_X - 0.065, NMOS_BOTTOM - 0.18, RD_X + 0.065, QB_TRACK + 0.15)
    draw.box(GATPOLY, RD_X - 0.15, QB_TRACK - 0.15, RD_X + 0.15, QB_TRACK + 0.15)
    draw.contact(RD_X, QB_TRACK)

    # VSS straps down to the rail
    for x in (0.0, READ_VSS_X):
        draw.box(METAL1, x - 0.13, 0.0, x + 0.13, NMOS_ROW + 0.08)

    # storage nodes: Q on the left, QB its mirror image, each kept 0.18 um off the other's gate pad
    for side in (1, -1):
        x = side * Q_X
        draw.box(METAL1, x - 0.13, NMOS_ROW - 0.08, x + 0.13, NMOS_ROW + 0.08)
        draw.box(METAL1, side * -0.72, NMOS_ROW - 0.08, side * -0.56, PMOS_ROW + 0.08)
        draw.box(METAL1, x - 0.13, PMOS_ROW - 0.08, x + 0.13, PMOS_ROW + 0.08)
    draw.box(METAL1, Q_X - 0.15, Q_TRACK - 0.08, 0.38, Q_TRACK + 0.08)
    draw.box(METAL1, -0.38, QB_TRACK - 0.08, RD_X + 0.13, QB_TRACK + 0.08)

    # VCELL: pull-up source up to its metal 1 line
    draw.box(METAL1, -0.13, PMOS_ROW - 0.08, 0.13, VCELL_Y - 0.08)
    draw.box(METAL1, LEFT, VCELL_Y - 0.08, RIGHT, VCELL_Y + 0.08)

    # bitline contacts up to metal 3
    for x in (WBL_X, -WBL_X, RBL_X):
        draw.box(METAL1, x - 0.15, 0.40, x + 0.15, NMOS_ROW + 0.105)
    for x in (WBL_X, -WBL_X):
        draw.via1(x, NMOS_ROW)
        draw.box(METAL2, x - 0.15, 0.24, x + 0.15, NMOS_ROW + 0.10)
        draw.via2(x, NMOS_ROW)
        draw.box(METAL3, x - 0.10, 0.0, x + 0.10, HEIGHT)

    # RBL jogs right on metal 2 to its track, kept low and narrow to stay clear of WWL and WBLB
    draw.via1(RBL_X, RBL_JOG_Y)
    draw.box(METAL2, RBL_X - 0.10, RBL_JOG_Y - 0.145, RBL_TRACK_X + 0.10, RBL_JOG_Y + 0.145)
    draw.via2(RBL_TRACK_X, RBL_JOG_Y)
    draw.box(METAL3, RBL_TRACK_X - 0.10, 0.0, RBL_TRACK_X + 0.10, HEIGHT)

    # RBL runs between two VSS tracks, so that no write bitline or other column's RBL lies beside
    # it. Both are tied to the rail at the cell's foot and reach below it to cover their vias.
    draw.box(METAL2, SHIELD_X - 0.10, -0.145, READ_VSS_X + 0.10, 0.145)
    draw.via1(2.25, 0.0)
    for x in (SHIELD_X, READ_VSS_X):
        draw.via2(x, 0.0)
        draw.box(METAL3, x - 0.10, -0.145, x + 0.10, HEIGHT)

    # word lines
    draw.box(METAL2, LEFT, WWL_Y - 0.10, RIGHT, WWL_Y + 0.10)
    draw.box(METAL2, LEFT, RWL_Y - 0.10, RIGHT, RWL_Y + 0.10)


def bitcell_ports():
    """Where each port of rs_bitcell is labelled, in the cell's own frame."""
    return {
        "WWL": (METAL2, 0.0, WWL_Y),
        "RWL": (METAL2, 0.0, RWL_Y),
        "WBL": (METAL3, WBL_X, 1.6),
        "WBLB": (METAL3, -WBL_X, 1.6),
        "RBL": (METAL3, RBL_TRACK_X, 1.6),
        "VCELL": (METAL1, 1.0, VCELL_Y),
        "VDDR": (METAL1, 1.5, HEIGHT),
        "VSS": (METAL1, 1.0, 0.0),
    }


def placement(row, column):
    """Odd columns and odd rows are mirrored, so that neighbours share rails and contacts."""
    flip_x = column % 2 == 1
    flip_y = row % 2 == 1
    x = column * WIDTH + (RIGHT if flip_x else -LEFT)
    y = row * HEIGHT + (HEIGHT if flip_y else 0.0)
    if flip_x and flip_y:
        rotation, mirrored = 2, False
    elif flip_x:
        rotation, mirrored = 2, True
    elif flip_y:
        rotation, mirrored = 0, True
    else:
        rotation, mirrored = 0, False
    return db.DCplxTrans(1.0, rotation * 90.0, mirrored, x, y)


def draw_straps(top, array_width):
    """Vertical metal 3 straps on the right join each row's VSS, VDDR and VCELL lines."""
    # VCELL takes the outer strap. Its via pads are taller than its line, and a VDDR
    # rail running past them would come within 0.12 um.
    draw = Drawing(top.layout(), top)
    straps = {"VSS": array_width + 0.6, "VDDR": array_width + 1.4, "VCELL": array_width + 2.2}
    lines = {"VSS": [], "VDDR": [], "VCELL": []}
    for row in range(ROWS):
        base = row * HEIGHT
        if row % 2 == 0:
            lines["VSS"].append(base)
            lines["VDDR"].append(base + HEIGHT)
            lines["VCELL"].append(base + VCELL_Y)
        else:
            lines["VSS"].append(base + HEIGHT)
            lines["VCELL"].append(base + HEIGHT - VCELL_Y)
    total = ROWS * HEIGHT
    for net, x in straps.items():
        draw.box(METAL3, x - 0.15, -0.3, x + 0.15, total + 0.3)
        for y in sorted(set(round(value, 3) for value in lines[net])):
            width = 0.16 if net == "VCELL" else 0.28
            draw.box(METAL1, array_width, y - width / 2, x + 0.15, y + width / 2)
            draw.box(METAL1, x - 0.15, y - 0.14, x + 0.15, y + 0.14)
            draw.via1(x, y)
            draw.box(METAL2, x - 0.15, y - 0.24, x + 0.15, y + 0.24)
            draw.via2(x, y)
        draw.label(METAL3, net, x, total / 2)


def build(output):
    output.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001

    bitcell = layout.create_cell("rs_bitcell")
    draw_bitcell(bitcell)
    ports = bitcell_ports()
    marks = Drawing(layout, bitcell)
    for name, (layer, x, y) in ports.items():
        marks.label(layer, name, x, y)

    top = layout.create_cell("rs_array")
    for row in range(ROWS):
        for column in range(COLUMNS):
            top.insert(db.DCellInstArray(bitcell.cell_index(), placement(row, column)))
    array_width = COLUMNS * WIDTH
    draw_straps(top, array_width)

    # port labels at the left end of each word line and the bottom of each bitline
    draw = Drawing(layout, top)
    for row in range(ROWS):
        for name in ("WWL", "RWL"):
            layer, x, y = ports[name]
            draw.label(layer, f"{name}{row}", 0.5, (placement(row, 0) * db.DPoint(x, y)).y)
    for column in range(COLUMNS):
        for name in ("WBL", "WBLB", "RBL"):
            layer, x, y = ports[name]
            draw.label(layer, f"{name}{column}", (placement(0, column) * db.DPoint(x, 0.3)).x, 0.3)

    for cell in (bitcell, top):
        options = db.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        layout.write(str(output / f"{cell.name}.gds"), options)


def main(argv):
    parser = argparse.ArgumentParser(description="Draw rs_bitcell and rs_array.")
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files (default: build/gds)")
    args = parser.parse_args(argv)
    build(Path(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# ----------------------------------------------------------------------------
# urbal_core.py  draws the URBAL core from the kit's PCells
# ----------------------------------------------------------------------------

import os

import pya

OUTPUT = os.environ.get("URBAL_GDS", "build/layout/urbal_core.gds")

ROWS = 16
COLUMNS = 16

LAYERS = {
    "Activ":   (1, 0),
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "Metal1":  (8, 0),
    "Metal1.pin": (8, 2),
    "Metal2":  (10, 0),
    "Metal2.pin": (10, 2),
    "pSD":     (14, 0),
    "Via1":    (19, 0),
    "Via2":    (29, 0),
    "Metal3":  (30, 0),
    "Metal3.pin": (30, 2),
    "NWell":   (31, 0),
}

# bitcell pitch
CELL_W = 8.0
CELL_H = 4.8

# rails and tracks, cell coordinates
RAIL = 0.16
BL_X = 0.35
BLB_X = 4.06
RBL_X = 4.80
WWL_Y = 0.55
RWL_Y = 1.05
VGND_Y = 1.75
LINE_W = 0.26

DRIVER_W = 2.0
PERIPHERY_H = 5.0
SO_X = 5.25
PCH_Y = 1.6

# core
STRAP_W = 2.0
VSS_X = 0.5
VDDA_X = 1.4
ARRAY_X = STRAP_W + DRIVER_W

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

def box(cell, layer, x1, y1, x2, y2):
    index = layout.layer(*LAYERS[layer])
    cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def device(cell, kind, w, l, x, y, ng=1):
    pcell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(ng)})
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return pcell


def contact_pad(cell, x, y):
    """Contact to Activ with its Metal1 landing."""
    square(cell, "Cont", x, y, 0.16)
    square(cell, "Metal1", x, y, 0.31)


def poly_contact(cell, x, y):
    square(cell, "GatPoly", x, y, 0.30)
    square(cell, "Cont", x, y, 0.16)
    square(cell, "Metal1", x, y, 0.31)


def metal2_pad(cell, x, y, flat):
    """Long enough for the Metal2 minimum area."""
    dx, dy = (0.25, 0.145) if flat else (0.145, 0.25)
    box(cell, "Metal2", x - dx, y - dy, x + dx, y + dy)


def via1(cell, x, y, flat=False):
    square(cell, "Via1", x, y, 0.19)
    square(cell, "Metal1", x, y, 0.31)
    metal2_pad(cell, x, y, flat)


def via2(cell, x, y, flat=False):
    square(cell, "Via2", x, y, 0.19)
    metal2_pad(cell, x, y, flat)


def stack(cell, x, y, flat=False):
    """Metal1 up to Metal3."""
    via1(cell, x, y, flat)
    via2(cell, x, y, flat)


def substrate_tie(cell, x, y):
    square(cell, "Activ", x, y, 0.36)
    square(cell, "pSD", x, y, 0.52)
    contact_pad(cell, x, y)


def well_tie(cell, x, y):
    square(cell, "Activ", x, y, 0.36)
    contact_pad(cell, x, y)


def label(cell, layer, x, y, text, size=0.2):
    index = layout.layer(*LAYERS[layer + ".pin"])
    square(cell, layer + ".pin", x, y, size)
    cell.shapes(index).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def vertical(cell, layer, x, y1, y2, width):
    box(cell, layer, x - width / 2, y1, x + width / 2, y2)


def horizontal(cell, layer, y, x1, x2, width):
    box(cell, layer, x1, y - width / 2, x2, y + width / 2)


# ----------------------------------------------------------------------------
# Bitcell
# ----------------------------------------------------------------------------
# NMOS row at y 1.6, PMOS row at y 3.2 in an N-well shared with the mirrored
# row above. Bitlines run on Metal2, word lines and VGND on Metal3.

def bitcell():
    cell = layout.create_cell("urbal_bitcell")
    ny, py = 1.6, 3.2
    nc, pc = ny + 0.15, py + 0.15

    # write side: BL | MAL | Q | MNL | VSS | MNR | QB | MAR | BLB
    device(cell, "nmos", "0.22u", "0.13u", 0.90, ny)
    device(cell, "nmos", "0.22u", "0.13u", 1.47, ny)
    device(cell, "nmos", "0.22u", "0.13u", 2.41, ny)
    device(cell, "nmos", "0.22u", "0.13u", 2.98, ny)
    box(cell, "Activ", 2.30, ny, 2.45, ny + 0.30)
    box(cell, "Metal1", 2.11, nc - 0.13, 2.64, nc + 0.13)

    # storage pull-ups: Q | MPL | VDDA | MPR | QB
    device(cell, "pmos", "0.22u", "0.50u", 1.285, py)
    device(cell, "pmos", "0.22u", "0.50u", 2.225, py)

    # read buffer: RBL | MRA | RB | MRD | VGND | MRD2 | RB, MPB above MRD2
    device(cell, "nmos", "0.30u", "0.13u", 5.30, ny)
    device(cell, "nmos", "0.30u", "0.13u", 5.81, ny)
    device(cell, "nmos", "0.30u", "0.13u", 6.32, ny)
    device(cell, "pmos", "0.15u", "0.13u", 6.29, py)

    # gate lines of the two inverters
    box(cell, "GatPoly", 1.84, 2.0, 1.97, py)
    box(cell, "GatPoly", 2.78, 2.0, 2.91, py)
    poly_contact(cell, 1.905, 2.65)
    poly_contact(cell, 2.845, 2.215)

    # QB to the read pair and MPB
    box(cell, "GatPoly", 6.15, 1.9, 6.28, 2.43)
    box(cell, "GatPoly", 6.66, 1.9, 6.79, py)
    box(cell, "GatPoly", 3.80, 2.30, 6.79, 2.43)
    poly_contact(cell, 3.80, 2.35)

    # word-line gates
    for x in (1.335, 3.415, 5.705):
        box(cell, "GatPoly", x - 0.065, 1.2, x + 0.065, ny)
        poly_contact(cell, x, 1.2)

    # Q
    box(cell, "Metal1", 1.355, nc - 0.13, 1.70, nc + 0.13)
    vertical(cell, "Metal1", 1.435, nc - 0.13, pc + 0.13, 0.16)
    horizontal(cell, "Metal1", 2.215, 1.355, 2.90, 0.16)

    # QB
    box(cell, "Metal1", 3.05, nc - 0.13, 3.395, nc + 0.13)
    vertical(cell, "Metal1", 3.315, nc - 0.13, pc + 0.13, 0.16)
    horizontal(cell, "Metal1", 2.65, 1.905, 3.395, 0.16)
    horizontal(cell, "Metal1", 2.35, 3.235, 3.80, 0.16)

    # RB
    vertical(cell, "Metal1", 5.96, nc - 0.13, 2.85, 0.16)
    horizontal(cell, "Metal1", 2.77, 5.88, 7.09, 0.16)
    box(cell, "Metal1", 6.90, nc - 0.13, 7.09, pc + 0.13)

    # bitlines
    horizontal(cell, "Metal1", nc, BL_X, 1.05, 0.26)
    via1(cell, BL_X, nc)
    horizontal(cell, "Metal1", nc, 3.70, BLB_X, 0.26)
    via1(cell, BLB_X, nc)
    horizontal(cell, "Metal1", nc, RBL_X, 5.45, 0.26)
    via1(cell, RBL_X, nc)
    for x in (BL_X, BLB_X, RBL_X):
        vertical(cell, "Metal2", x, 0, CELL_H, 0.20)

    # word lines and virtual ground
    for x in (1.335, 3.415):
        vertical(cell, "Metal1", x, WWL_Y, 1.2, 0.31)
        stack(cell, x, WWL_Y)
    vertical(cell, "Metal1", 5.705, RWL_Y, 1.2, 0.31)
    stack(cell, 5.705, RWL_Y)
    stack(cell, 6.47, VGND_Y)
    for y in (WWL_Y, RWL_Y, VGND_Y):
        horizontal(cell, "Metal3", y, 0, CELL_W, LINE_W)

    # supplies and ties
    horizontal(cell, "Metal1", RAIL / 2, 0, CELL_W, RAIL)
    horizontal(cell, "Metal1", CELL_H - RAIL / 2, 0, CELL_W, RAIL)
    vertical(cell, "Metal1", 2.375, 0, nc, 0.16)
    vertical(cell, "Metal1", 2.375, pc, CELL_H, 0.16)
    vertical(cell, "Metal1", 6.44, pc, CELL_H, 0.16)
    substrate_tie(cell, 2.375, 0.63)
    well_tie(cell, 2.375, 4.18)
    box(cell, "NWell", 0.975, py - 0.31, 7.47, CELL_H)

    for name, x in (("BL", BL_X), ("BLB", BLB_X), ("RBL", RBL_X)):
        label(cell, "Metal2", x, 3.0, name)
    for name, y in (("WWL", WWL_Y), ("RWL", RWL_Y), ("VGND", VGND_Y)):
        label(cell, "Metal3", 7.6, y, name)
    label(cell, "Metal1", 0.5, RAIL / 2, "VSS", 0.1)
    label(cell, "Metal1", 0.5, CELL_H - RAIL / 2, "VDDA", 0.1)
    return cell


# ----------------------------------------------------------------------------
# VGND driver, at the left end of each row
# ----------------------------------------------------------------------------

def vgnd_driver():
    cell = layout.create_cell("urbal_vgnd_driver")
    ny, py = 1.6, 3.2
    nc, pc = ny + 0.15, py + 0.15

    device(cell, "nmos", "0.30u", "0.13u", 0.60, ny)
    device(cell, "pmos", "0.30u", "0.13u", 0.60, py)
    box(cell, "GatPoly", 0.94, 0.90, 1.07, py)
    poly_contact(cell, 0.80, 1.0)
    vertical(cell, "Metal1", 0.80, RWL_Y, 1.0, 0.31)
    stack(cell, 0.80, RWL_Y)

    vertical(cell, "Metal1", 0.75, nc - 0.15, pc + 0.15, 0.16)
    stack(cell, 0.75, VGND_Y, flat=True)
    horizontal(cell, "Metal3", WWL_Y, 0, DRIVER_W, LINE_W)
    horizontal(cell, "Metal3", RWL_Y, 0, DRIVER_W, LINE_W)
    horizontal(cell, "Metal3", VGND_Y, 0.60, DRIVER_W, LINE_W)

    horizontal(cell, "Metal1", RAIL / 2, 0, DRIVER_W, RAIL)
    horizontal(cell, "Metal1", CELL_H - RAIL / 2, 0, DRIVER_W, RAIL)
    vertical(cell, "Metal1", 1.26, 0, nc, 0.16)
    vertical(cell, "Metal1", 1.26, pc, CELL_H, 0.16)
    substrate_tie(cell, 1.35, 0.63)
    well_tie(cell, 1.26, 4.18)
    box(cell, "NWell", 0.20, py - 0.31, 1.85, CELL_H)

    label(cell, "Metal3", 0.2, RWL_Y, "RWL")
    label(cell, "Metal3", 1.8, VGND_Y, "VGND")
    label(cell, "Metal1", 0.5, RAIL / 2, "VSS", 0.1)
    label(cell, "Metal1", 0.5, CELL_H - RAIL / 2, "VDDA", 0.1)
    return cell


# ----------------------------------------------------------------------------
# Column periphery: precharge and sense, below the array
# ----------------------------------------------------------------------------
# VDDA rail on the lower edge, VSS on the upper edge, shared with row 0.

def column_periphery():
    cell = layout.create_cell("urbal_column")
    top = PERIPHERY_H

    # sense inverter, gates joined over the well edge
    device(cell, "pmos", "2.40u", "0.50u", 4.21, 0.90)
    device(cell, "nmos", "0.15u", "0.50u", 4.18, 4.00)
    box(cell, "GatPoly", 4.55, 3.40, 5.05, 3.95)
    poly_contact(cell, RBL_X, 3.69)
    box(cell, "Metal1", 5.16, 0.395, 5.35, 4.28)
    via1(cell, 5.25, 0.55)
    vertical(cell, "Metal2", SO_X, 0, 0.55, 0.20)

    # precharge
    device(cell, "pmos", "0.30u", "0.13u", 5.70, 0.90)
    box(cell, "GatPoly", 6.04, 1.2, 6.17, 1.6)
    poly_contact(cell, 6.105, 1.6)
    stack(cell, 6.105, 1.6)
    horizontal(cell, "Metal3", PCH_Y, 0, CELL_W, LINE_W)

    # RBL from the array to the sense gate and the precharge drain
    vertical(cell, "Metal2", RBL_X, 3.69, top, 0.20)
    via1(cell, RBL_X, 3.69)
    horizontal(cell, "Metal2", 3.69, RBL_X, 6.90, 0.20)
    vertical(cell, "Metal2", 6.80, 1.05, 3.79, 0.20)
    via1(cell, 6.80, 1.05)
    horizontal(cell, "Metal1", 1.05, 6.28, 6.80, 0.26)

    # write bitlines pass through
    for x in (BL_X, BLB_X):
        vertical(cell, "Metal2", x, 0, top, 0.20)

    # supplies and ties
    horizontal(cell, "Metal1", RAIL / 2, 0, CELL_W, RAIL)
    horizontal(cell, "Metal1", top - RAIL / 2, 0, CELL_W, RAIL)
    vertical(cell, "Metal1", 4.36, 0, 3.3, 0.16)
    vertical(cell, "Metal1", 5.85, 0, 1.05, 0.16)
    vertical(cell, "Metal1", 4.33, 4.15, top, 0.16)
    well_tie(cell, 3.40, 0.60)
    vertical(cell, "Metal1", 3.40, 0, 0.6, 0.16)
    substrate_tie(cell, 3.40, 4.45)
    vertical(cell, "Metal1", 3.40, 4.45, top, 0.16)
    box(cell, "NWell", 2.90, 0, 7.30, 3.61)
    return cell

# ----------------------------------------------------------------------------
# Core: straps, drivers, array and column periphery
# ----------------------------------------------------------------------------
# Columns are mirrored in pairs and rows likewise, so neighbours share rails,
# wells and ties. Supply rails meet two Metal2 straps on the left.

def place(top, child, size, x, y, flip_x, flip_y, columns=1, rows=1):
    """Columns and rows of child, stepped by two pitches, mirrored as asked."""
    width, height = size
    code = {(False, False): pya.DTrans.R0, (True, False): pya.DTrans.M90,
            (False, True): pya.DTrans.M0, (True, True): pya.DTrans.R180}[(flip_x, flip_y)]
    shift = pya.DVector(x + (width if flip_x else 0), y + (height if flip_y else 0))
    top.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(code, shift),
                                  pya.DVector(2 * width, 0), pya.DVector(0, 2 * height),
                                  columns, rows))


def row_y(row, y):
    """A bitcell's y in the core, for a row mirrored on odd rows."""
    base = PERIPHERY_H + row * CELL_H
    return base + (CELL_H - y if row % 2 else y)


def column_x(column, x):
    base = ARRAY_X + column * CELL_W
    return base + (CELL_W - x if column % 2 else x)


def core(bit, driver, column):
    cell = layout.create_cell("urbal_core")
    top = PERIPHERY_H + ROWS * CELL_H

    for flip_x in (False, True):
        x = ARRAY_X + (CELL_W if flip_x else 0)
        place(cell, column, (CELL_W, PERIPHERY_H), x, 0, flip_x, False, COLUMNS // 2)
        for flip_y in (False, True):
            y = PERIPHERY_H + (CELL_H if flip_y else 0)
            place(cell, bit, (CELL_W, CELL_H), x, y, flip_x, flip_y, COLUMNS // 2, ROWS // 2)
    for flip_y in (False, True):
        y = PERIPHERY_H + (CELL_H if flip_y else 0)
        place(cell, driver, (DRIVER_W, CELL_H), STRAP_W, y, False, flip_y, 1, ROWS // 2)

    # supply straps
    vertical(cell, "Metal2", VSS_X, 0, top, 0.38)
    vertical(cell, "Metal2", VDDA_X, 0, top, 0.38)
    box(cell, "Metal1", 0.3, 0, ARRAY_X, RAIL)
    box(cell, "Metal1", 0.3, 0, STRAP_W, 2 * RAIL)
    via1(cell, VDDA_X, RAIL)
    for k in range(ROWS + 1):
        y = PERIPHERY_H + k * CELL_H
        low, high = max(y - RAIL, 0), min(y + RAIL, top)
        if k == ROWS:
            low = top - 2 * RAIL
        box(cell, "Metal1", 0.3, low, STRAP_W, high)
        via1(cell, VDDA_X if k % 2 else VSS_X, (low + high) / 2)

    # word lines and precharge enter from the left
    for row in range(ROWS):
        for name, y in (("WWL", WWL_Y), ("RWL", RWL_Y)):
            horizontal(cell, "Metal3", row_y(row, y), 0, STRAP_W, LINE_W)
            label(cell, "Metal3", 0.15, row_y(row, y), f"{name}{row}")
    horizontal(cell, "Metal3", PCH_Y, 0, ARRAY_X, LINE_W)
    label(cell, "Metal3", 0.15, PCH_Y, "PCH_B")

    # bitlines and sense outputs leave at the bottom
    for c in range(COLUMNS):
        for name, x in (("BL", BL_X), ("BLB", BLB_X), ("SO", SO_X)):
            label(cell, "Metal2", column_x(c, x), 0.1, f"{name}{c}")
    label(cell, "Metal2", VSS_X, 0.3, "VSS")
    label(cell, "Metal2", VDDA_X, 0.3, "VDDA")
    return cell


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    core(bitcell(), vgnd_driver(), column_periphery())
    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    layout.write(OUTPUT)


main()

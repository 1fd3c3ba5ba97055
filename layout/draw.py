# ============================================================================
# draw.py    DCA unit source and switch pair layouts
# ============================================================================

# Coordinates are in um, in the frame of the first PCell, until the written
# cell is moved to put its prBoundary's lower left corner on the origin.
# Each cell abuts its neighbours on that boundary, where rails, ties and
# outer source strips overlap their mirror images.

import os

import pya

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal1Text": (8, 25),
    "Metal2":     (10, 0),
    "Metal2Text": (10, 25),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "Boundary":   (189, 4),
}

CONTACT      = 0.16
CONTACT_STEP = 0.34
VIA1         = 0.19
VIA1_STEP    = 0.41


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def new_cell(name):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(name)


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(pya.DBox(x1, y1, x2, y2))


def label(cell, layer, text, x, y):
    index = cell.layout().layer(*LAYERS[layer + "Text"])
    cell.shapes(index).insert(pya.DText(text, x, y))


def place(cell, device, parameters, x, y):
    variant = cell.layout().create_cell(device, "SG13_dev", parameters)
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y)))


def gate_contact(cell, x, y):
    place(cell, "via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1",
                              "vn_columns": 1, "vn_rows": 1}, x, y)


def via1_column(cell, x, y1, y2):
    count = int((y2 - y1 - VIA1) / VIA1_STEP + 1e-6) + 1
    start = (y1 + y2) / 2 - ((count - 1) * VIA1_STEP + VIA1) / 2
    for index in range(count):
        y = start + index * VIA1_STEP
        box(cell, "Via1", x - VIA1 / 2, y, x + VIA1 / 2, y + VIA1)


def ptap_strip(cell, x1, x2, contact_x1, contact_x2, y):
    # The strip is centred on the cell edge at y, so a cell mirrored about
    # that edge draws the same shapes. Contacts stay 0.09 um, half their
    # spacing, inside the boundary.
    box(cell, "Activ",  x1,        y - 0.15, x2,        y + 0.15)
    box(cell, "pSD",    x1 - 0.03, y - 0.18, x2 + 0.03, y + 0.18)
    box(cell, "Metal1", x1,        y - 0.15, x2,        y + 0.15)
    count = int((contact_x2 - contact_x1 - CONTACT) / CONTACT_STEP + 1e-6) + 1
    start = (contact_x1 + contact_x2) / 2 - ((count - 1) * CONTACT_STEP + CONTACT) / 2
    for index in range(count):
        x = start + index * CONTACT_STEP
        box(cell, "Cont", x, y - CONTACT / 2, x + CONTACT, y + CONTACT / 2)


def finish(layout, cell, folder, left, bottom):
    cell.transform(pya.DTrans(-left, -bottom))
    for top in list(layout.top_cells()):
        if top.cell_index() != cell.cell_index():
            top.delete()
    # No time stamps, so that a rebuild writes the same bytes.
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, cell.name + ".gds"), options)


# ----------------------------------------------------------------------------
# dca_unit
# ----------------------------------------------------------------------------
# The nmos PCell (w 10u, l 2.5u, ng 2) spans x 0 to 6.06 and y 0 to 5, with
# source strips at x 0.15 and 5.91, the drain strip at 3.03 and fingers from
# 0.34 to 2.84 and 3.22 to 5.72. The dummy sits 5.76 further right on the
# same diffusion, so its left source strip is the unit's right one. Rows
# repeat the cell unmirrored, which puts a dummy on both sides of every unit.

def draw_unit(folder):
    layout, cell = new_cell("dca_unit")

    # unit and dummy
    unit = {"w": "10u", "l": "2.5u", "ng": "2"}
    place(cell, "nmos", unit, 0.0, 0.0)
    place(cell, "nmos", unit, 5.76, 0.0)

    # abutment box
    left, right   = 0.15, 11.67
    bottom, top   = -0.67, 5.40
    box(cell, "Boundary", left, bottom, right, top)

    # gate strap and G rail
    box(cell, "GatPoly", 0.34, 5.18, 5.72, 5.62)
    gate_contact(cell, 1.59, top)
    gate_contact(cell, 4.47, top)
    box(cell, "Metal1", 0.0, top - 0.15, 11.82, top + 0.15)
    label(cell, "Metal1", "G", 3.03, top)

    # dummy gate strap to VSS
    box(cell, "GatPoly", 6.10, -0.45, 11.48, -0.15)
    gate_contact(cell, 8.79, -0.30)
    box(cell, "Metal1", 8.66, bottom, 8.92, -0.22)

    # sources and dummy drain to VSS
    for x in (0.15, 5.91, 8.79, 11.67):
        box(cell, "Metal1", x - 0.08, bottom, x + 0.08, 0.0)

    # substrate tie
    ptap_strip(cell, 0.0, 11.82, left + 0.09, right - 0.09, bottom)
    label(cell, "Metal1", "VSS", 5.91, bottom)

    # drain to Metal2
    box(cell, "Metal1", 2.925, 0.0, 3.135, 5.0)
    via1_column(cell, 3.03, 0.05, 4.95)
    box(cell, "Metal2", 2.925, 0.10, 3.135, 4.90)
    label(cell, "Metal2", "D", 3.03, 2.5)

    finish(layout, cell, folder, left, bottom)


# ----------------------------------------------------------------------------
# dca_switch
# ----------------------------------------------------------------------------
# The tail switch's nmos PCell (w 0.7u, l 0.13u) spans x 0 to 0.81 and y 0
# to 0.7, with TAIL at x 0.15 and X at 0.66. The dump switch's (w 0.4u,
# l 0.13u) spans x 1.02 to 1.83 and y 0 to 0.4, with X at 1.17 and DUMP at
# 1.68. The two keep their active areas 0.21 um apart: on one shared X
# strip the tail switch's taller active area would end 0.04 um from the
# dump gate (Gat.d 0.07). The X rail runs over both active areas, the TAIL
# and DUMP rails above them. Side neighbours are mirrored left to right, so
# that they share a TAIL or DUMP strip, and they share every rail.

def draw_switch(folder):
    layout, cell = new_cell("dca_switch")

    # tail and dump switches
    place(cell, "nmos", {"w": "0.7u", "l": "0.13u", "ng": "1"}, 0.0,  0.0)
    place(cell, "nmos", {"w": "0.4u", "l": "0.13u", "ng": "1"}, 1.02, 0.0)

    # abutment box
    left, right   = 0.15, 1.68
    bottom, top   = -1.11, 1.22
    box(cell, "Boundary", left, bottom, right, top)

    # X strips joined under X rail
    box(cell, "Metal1", 0.555, 0.0, 1.275, 0.40)
    via1_column(cell, 0.66, 0.055, 0.345)
    via1_column(cell, 1.17, 0.055, 0.345)
    box(cell, "Metal2", 0.0, 0.05, 1.83, 0.35)
    label(cell, "Metal2", "X", 0.915, 0.20)

    # TAIL rail
    box(cell, "Metal1", 0.045, 0.30, 0.255, 0.855)
    via1_column(cell, 0.15, 0.565, 0.855)
    box(cell, "Metal2", 0.0, 0.56, 1.83, 0.86)
    label(cell, "Metal2", "TAIL", 0.915, 0.71)

    # DUMP rail on top edge
    box(cell, "Metal1", 1.575, 0.30, 1.785, top + 0.15)
    via1_column(cell, 1.68, top - 0.145, top + 0.145)
    box(cell, "Metal2", 0.0, top - 0.15, 1.83, top + 0.15)
    label(cell, "Metal2", "DUMP", 0.915, top)

    # GT rail
    gate_contact(cell, 0.405, -0.30)
    box(cell, "Metal1", 0.0, -0.40, 1.83, -0.20)
    label(cell, "Metal1", "GT", 0.915, -0.30)

    # GD rail
    box(cell, "GatPoly", 1.36, -0.68, 1.49, -0.18)
    gate_contact(cell, 1.425, -0.68)
    box(cell, "Metal1", 0.0, -0.78, 1.83, -0.58)
    label(cell, "Metal1", "GD", 0.915, -0.68)

    # substrate tie
    ptap_strip(cell, 0.0, 1.83, left + 0.09, right - 0.09, bottom)
    label(cell, "Metal1", "VSS", 0.915, bottom)

    finish(layout, cell, folder, left, bottom)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

folder   = globals().get("output", "build/gds")
selected = globals().get("cell", "all")
if selected not in ("all", "dca_unit", "dca_switch"):
    raise ValueError("unknown cell " + selected)

if selected in ("all", "dca_unit"):
    draw_unit(folder)
if selected in ("all", "dca_switch"):
    draw_switch(folder)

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
# The nmos PCell (w 10u, ng 2) spans x 0 to 5.06 and y 0 to 5, with source
# strips at x 0.15 and 4.91, the drain strip at 2.53 and fingers from 0.34
# to 2.34 and 2.72 to 4.72. The dummy sits 4.76 further right on the same
# diffusion, so its left source strip is the unit's right one. Rows repeat
# the cell unmirrored, which puts a dummy on both sides of every unit.

def draw_unit(folder):
    layout, cell = new_cell("dca_unit")

    # unit and dummy
    unit = {"w": "10u", "l": "2u", "ng": "2"}
    place(cell, "nmos", unit, 0.0, 0.0)
    place(cell, "nmos", unit, 4.76, 0.0)

    # abutment box
    left, right   = 0.15, 9.67
    bottom, top   = -0.67, 5.40
    box(cell, "Boundary", left, bottom, right, top)

    # gate strap and G rail
    box(cell, "GatPoly", 0.34, 5.18, 4.72, 5.62)
    gate_contact(cell, 1.34, top)
    gate_contact(cell, 3.72, top)
    box(cell, "Metal1", 0.0, top - 0.15, 9.82, top + 0.15)
    label(cell, "Metal1", "G", 2.53, top)

    # dummy gate strap to VSS
    box(cell, "GatPoly", 5.10, -0.45, 9.48, -0.15)
    gate_contact(cell, 7.29, -0.30)
    box(cell, "Metal1", 7.16, bottom, 7.42, -0.22)

    # sources and dummy drain to VSS
    for x in (0.15, 4.91, 7.29, 9.67):
        box(cell, "Metal1", x - 0.08, bottom, x + 0.08, 0.0)

    # substrate tie
    ptap_strip(cell, 0.0, 9.82, left + 0.09, right - 0.09, bottom)
    label(cell, "Metal1", "VSS", 4.91, bottom)

    # drain to Metal2
    box(cell, "Metal1", 2.425, 0.0, 2.635, 5.0)
    via1_column(cell, 2.53, 0.05, 4.95)
    box(cell, "Metal2", 2.425, 0.10, 2.635, 4.90)
    label(cell, "Metal2", "D", 2.53, 2.5)

    finish(layout, cell, folder, left, bottom)


# ----------------------------------------------------------------------------
# dca_switch
# ----------------------------------------------------------------------------
# Each nmos PCell (w 1u, l 0.13u) spans x 0 to 0.81 and y 0 to 1. The pair
# shares the middle strip X at x 0.66, with TAIL at 0.15 and DUMP at 1.17.
# Side neighbours are mirrored left to right, so that they share a TAIL or
# DUMP strip, and they share every rail.

def draw_switch(folder):
    layout, cell = new_cell("dca_switch")

    # tail and dump switches
    switch = {"w": "1u", "l": "0.13u", "ng": "1"}
    place(cell, "nmos", switch, 0.0, 0.0)
    place(cell, "nmos", switch, 0.51, 0.0)

    # abutment box
    left, right   = 0.15, 1.17
    bottom, top   = -1.11, 1.56
    box(cell, "Boundary", left, bottom, right, top)

    # X rail over active
    box(cell, "Metal1", 0.555, 0.355, 0.765, 0.645)
    via1_column(cell, 0.66, 0.355, 0.645)
    box(cell, "Metal2", 0.0, 0.35, 1.32, 0.65)
    label(cell, "Metal2", "X", 0.66, 0.5)

    # TAIL rail
    box(cell, "Metal1", 0.045, 0.905, 0.255, 1.195)
    via1_column(cell, 0.15, 0.905, 1.195)
    box(cell, "Metal2", 0.0, 0.90, 1.32, 1.20)
    label(cell, "Metal2", "TAIL", 0.66, 1.05)

    # DUMP rail on top edge
    box(cell, "Metal1", 1.065, 1.0, 1.275, top + 0.15)
    via1_column(cell, 1.17, top - 0.145, top + 0.145)
    box(cell, "Metal2", 0.0, top - 0.15, 1.32, top + 0.15)
    label(cell, "Metal2", "DUMP", 0.66, top)

    # GT rail
    gate_contact(cell, 0.405, -0.30)
    box(cell, "Metal1", 0.0, -0.40, 1.32, -0.20)
    label(cell, "Metal1", "GT", 0.66, -0.30)

    # GD rail
    box(cell, "GatPoly", 0.85, -0.68, 0.98, -0.18)
    gate_contact(cell, 0.915, -0.68)
    box(cell, "Metal1", 0.0, -0.78, 1.32, -0.58)
    label(cell, "Metal1", "GD", 0.66, -0.68)

    # substrate tie
    ptap_strip(cell, 0.0, 1.32, left + 0.09, right - 0.09, bottom)
    label(cell, "Metal1", "VSS", 0.66, bottom)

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

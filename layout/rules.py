#!/usr/bin/env python3
# ----------------------------------------------------------------------
# rules.py
# Latch-up reach to contacted substrate ties
# ----------------------------------------------------------------------
# The kit's DRC deck stays the sign-off and holds every spacing rule.
# Its LU.b flags only an N+ area with no tie within reach anywhere, so
# the reach of every part of N+ is measured here while the layout is
# drawn.

import math
import sys

import klayout.db as db

# ----------------------------------------------------------------------
# Layers and rule
# ----------------------------------------------------------------------

LAYERS = {
    "Activ":  (1, 0),
    "Cont":   (6, 0),
    "Metal1": (8, 0),
    "pSD":    (14, 0),
    "NWell":  (31, 0),
}

# Every part of N+ Activ outside NWell lies within this reach of a
# substrate tie. A tie is P+ Activ outside NWell that holds a contact
# under Metal1, so a floating P+ island is not one.
LATCHUP_RULE = "LU.b"
LATCHUP_REACH = 20.0
REACH_SIDES = 128


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def reach_polygon(radius):
    # Inscribed polygon, so a part that is flagged may lie up to
    # radius * (1 - cos(pi / sides)) inside the true reach.
    points = []
    for step in range(REACH_SIDES):
        angle = 2 * math.pi * step / REACH_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def substrate_ties(layout, cell):
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")
    pplus = (activ & psd) - nwell
    contacts = region(layout, cell, "Cont").inside(region(layout, cell, "Metal1")).inside(pplus)
    return pplus.interacting(contacts)


def latchup(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")
    nplus = (activ - psd) - nwell
    if nplus.is_empty():
        return []

    ties = substrate_ties(layout, cell)
    reach = ties.minkowski_sum(reach_polygon(LATCHUP_REACH / dbu)).merged()
    beyond = nplus - reach
    found = []
    for polygon in beyond.each():
        box = polygon.bbox().to_dtype(dbu)
        found.append((LATCHUP_RULE, f"N+ Activ more than {LATCHUP_REACH:g} um from a contacted substrate tie", box))
    return found


def check_cell(layout, cell):
    return latchup(layout, cell)


def check_file(path):
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    return check_cell(layout, tops[0])


def report(found, stream=sys.stdout):
    for rule, text, box in found:
        print(f"{rule}: {text} at ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})",
              file=stream)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 1:
        print("usage: rules.py FILE.gds", file=sys.stderr)
        return 2
    try:
        found = check_file(arguments[0])
    except Exception as error:
        print(f"rules: can't check {arguments[0]}: {error}", file=sys.stderr)
        return 2
    report(found)
    print(f"rules: {len(found)} violations in {arguments[0]}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

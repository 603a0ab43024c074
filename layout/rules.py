#!/usr/bin/env python3
# ----------------------------------------------------------------------
# rules.py
# Latch-up reach and wide-metal spacing on drawn shapes
# ----------------------------------------------------------------------
# The kit's DRC deck stays the sign-off. These two rules are measured
# again here while the layout is drawn.

import math
import sys

import klayout.db as db

# ----------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# Space beside a line wider than the width, where the two run side by
# side for more than the run. Lengths in um.
WIDE_SPACING = [
    # rule      layer        width   run    space
    ("M1.e",   "Metal1",     0.30,   1.0,   0.22),
    ("M1.f",   "Metal1",    10.00,  10.0,   0.60),
    ("M2.e",   "Metal2",     0.39,   1.0,   0.24),
    ("M2.f",   "Metal2",    10.00,  10.0,   0.60),
    ("M3.e",   "Metal3",     0.39,   1.0,   0.24),
    ("M3.f",   "Metal3",    10.00,  10.0,   0.60),
    ("M4.e",   "Metal4",     0.39,   1.0,   0.24),
    ("M4.f",   "Metal4",    10.00,  10.0,   0.60),
    ("M5.e",   "Metal5",     0.39,   1.0,   0.24),
    ("M5.f",   "Metal5",    10.00,  10.0,   0.60),
    ("TM2.bR", "TopMetal2",  5.00,  50.0,   5.00),
]

# Every part of N+ Activ outside NWell lies within this reach of a
# substrate tie (P+ Activ outside NWell). The kit's deck passes an N+
# area that comes within reach anywhere, so a tall device can pass
# there and fail here.
LATCHUP_RULE = "LU.b"
LATCHUP_REACH = 20.0
REACH_SIDES = 128


# ----------------------------------------------------------------------
# Measurements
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


def latchup(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return []
    reach = ties.minkowski_sum(reach_polygon(LATCHUP_REACH / dbu)).merged()
    beyond = nplus - reach
    found = []
    for polygon in beyond.each():
        box = polygon.bbox().to_dtype(dbu)
        found.append((LATCHUP_RULE, f"N+ Activ more than {LATCHUP_REACH:g} um from a substrate tie", box))
    return found


def wide_spacing(layout, cell):
    dbu = layout.dbu
    found = []
    for rule, name, width, run, space in WIDE_SPACING:
        metal = region(layout, cell, name)
        if metal.is_empty():
            continue
        half = round(width / dbu / 2)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = metal.separation_check(
            wide, round(space / dbu), False, db.Region.Euclidian, None,
            round(run / dbu) + 1, None)
        for pair in pairs.each():
            box = pair.bbox().to_dtype(dbu)
            found.append((rule, f"{name} closer than {space:g} um to a line wider than {width:g} um "
                                f"over more than {run:g} um", box))
    return found


def check_cell(layout, cell):
    return latchup(layout, cell) + wide_spacing(layout, cell)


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

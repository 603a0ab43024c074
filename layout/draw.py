#!/usr/bin/env python3
# ----------------------------------------------------------------------
# draw.py
# Kit PCells, layers and shapes for the layout scripts
# ----------------------------------------------------------------------

import os
import pathlib
import sys

import pya

# ----------------------------------------------------------------------
# Layers, GDS layer and datatype
# ----------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Metal3.pin":  (30, 2),
    "NWell":       (31, 0),
    "MIM":         (36, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Metal4.pin":  (50, 2),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "Boundary":    (189, 4),
}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def length(value):
    return f"{snap(value):g}u"


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

class Drawing:
    """A layout with one top cell and the kit's PCell library."""

    def __init__(self, top):
        kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
        sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.library = pya.Library.library_by_name("SG13_dev")
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self.cells = {}

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, left, bottom, right, top, cell=None):
        target = cell or self.top
        target.shapes(self.layer(name)).insert(pya.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def square(self, name, x, y, size, cell=None):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

    def label(self, name, text, x, y, cell=None):
        target = cell or self.top
        target.shapes(self.layer(name)).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

    def pcell(self, name, **params):
        # Variants are made one at a time and kept: the kit's PCells
        # misdraw when several are created at once.
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            declaration = self.library.layout().pcell_declaration(name)
            index = self.layout.add_pcell_variant(self.library, declaration.id(), params)
            self.cells[key] = self.layout.cell(index)
        return self.cells[key]

    def place(self, cell, x, y, rotation=0, mirror=False, parent=None):
        target = parent or self.top
        trans = pya.DTrans(rotation, mirror, snap(x), snap(y))
        target.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def shapes_of(self, cell, name):
        found = []
        iterator = cell.begin_shapes_rec(self.layer(name))
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                found.append(shape.bbox().transformed(iterator.trans()).to_dtype(self.layout.dbu))
            iterator.next()
        return found

    def prune(self):
        # PCell variants drawn only to measure them
        for cell in self.layout.top_cells():
            if cell.cell_index() != self.top.cell_index():
                self.layout.delete_cell(cell.cell_index())

    def write(self, target):
        path = pathlib.Path(target)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# ----------------------------------------------------------------------
# Schematic devices
# ----------------------------------------------------------------------

def micrometres(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def subcircuit_lines(path, name):
    """The element lines of one subcircuit, comments and loads dropped."""
    lines = []
    inside = False
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        line = line.split(";")[0].strip()
        if line.startswith(f".subckt {name} ") or line == f".subckt {name}":
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside and line and not line.startswith("*") and not line.startswith("+"):
            lines.append((number, line.split()))
    return lines

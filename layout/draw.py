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
# MOS devices as drawn
# ----------------------------------------------------------------------
# Gate bars and contacts, um

CONT = 0.16
CONT_METAL = 0.05           # Metal1 endcap over a contact
POLY_ENDCAP = 0.18          # gate past Activ, as the PCells draw it
BAR_HEIGHT = 0.40           # gate poly bar over the finger ends
BAR_CONT = 0.12             # bar edge to its contacts
BAR_METAL = 0.26
METAL1_SPACE = 0.18
STRAP = 0.26                # Metal1 from a terminal to its track
TRACK = 0.30                # Metal2 tracks


class Mos:
    """One MOS PCell instance, its nets and the geometry that wiring needs."""

    def __init__(self, drawing, name, kind, w, l, ng, nets):
        finger = w / ng
        if finger < 0.3 and abs(finger / 0.01 - round(finger / 0.01)) > 1e-6:
            raise ValueError(f"{name}: the PCell draws no contacts in a {finger:g} um finger")
        self.name = name
        self.kind = kind
        self.drain, self.gate, self.source = nets
        self.cell = drawing.pcell("nmosHV" if kind == "nmos" else "pmosHV", w=length(w), l=length(l), ng=ng)
        self.bbox = self.cell.dbbox()
        self.activ = max(drawing.shapes_of(self.cell, "Activ"), key=lambda box: box.area())
        self.columns = sorted({(box.center().x, box.top) for box in drawing.shapes_of(self.cell, "Metal1")})
        self.fingers = sorted((box.left, box.right) for box in drawing.shapes_of(self.cell, "GatPoly"))
        if len(self.columns) != ng + 1 or len(self.fingers) != ng:
            raise ValueError(f"{name}: the PCell drew {len(self.columns)} contact columns and "
                             f"{len(self.fingers)} gates for {ng} fingers")
        self.x = self.y = 0.0

    @property
    def dummy(self):
        return self.drain == self.gate == self.source

    @property
    def column_top(self):
        return self.y + max(top for _, top in self.columns)

    def terminals(self):
        # the PCells start with a source column and alternate
        return [(self.x + x, self.source if index % 2 == 0 else self.drain)
                for index, (x, _) in enumerate(self.columns)]

    def bar(self):
        """Poly bar over the finger ends, its contacts and its Metal1."""
        activ_top = self.y + self.activ.top
        left = self.x + self.fingers[0][0]
        right = self.x + self.fingers[-1][1]
        middle = (left + right) / 2
        half = max((right - left) / 2, CONT / 2 + BAR_CONT)
        poly = pya.DBox(middle - half, activ_top + POLY_ENDCAP, middle + half,
                        activ_top + POLY_ENDCAP + BAR_HEIGHT)
        contacts = [self.x + (finger_left + finger_right) / 2 for finger_left, finger_right in self.fingers]
        cont_y = poly.center().y
        metal_left = contacts[0] - CONT / 2 - CONT_METAL
        metal_right = contacts[-1] + CONT / 2 + CONT_METAL
        if self.dummy:
            # the dummy's straps join its bar from below
            metal_left = min(metal_left, self.terminals()[0][0] - CONT / 2)
            metal_right = max(metal_right, self.terminals()[-1][0] + CONT / 2)
        metal = pya.DBox(metal_left, cont_y - BAR_METAL / 2, metal_right, cont_y + BAR_METAL / 2)
        if metal.bottom < self.column_top + METAL1_SPACE:
            raise ValueError(f"{self.name}: gate bar too close to the source and drain columns")
        return poly, contacts, cont_y, metal

    def draw(self, drawing, rail, rail_y, base, sd_tracks, gate_tracks):
        """The device, its gate bar and its Metal1 straps: rail terminals to
        rail_y, the others down to their net's track and the gate up to
        its own. Gives the (track, x) points where Via1 belongs."""
        drawing.place(self.cell, self.x, self.y)
        poly, contacts, cont_y, metal = self.bar()
        drawing.box("GatPoly", poly.left, poly.bottom, poly.right, poly.top)
        for x in contacts:
            drawing.square("Cont", x, cont_y, CONT)
        drawing.box("Metal1", metal.left, metal.bottom, metal.right, metal.top)
        points = []
        for x, net in self.terminals():
            if net == rail:
                drawing.box("Metal1", x - STRAP / 2, rail_y, x + STRAP / 2, base)
            else:
                track = sd_tracks[net]
                drawing.box("Metal1", x - STRAP / 2, track.y - TRACK / 2, x + STRAP / 2, base)
                points.append((track, x))
            if self.dummy:
                drawing.box("Metal1", x - CONT / 2, self.column_top - 0.1, x + CONT / 2, metal.bottom + 0.1)
        if not self.dummy:
            track = gate_tracks[self.gate]
            x = poly.center().x
            drawing.box("Metal1", x - STRAP / 2, metal.bottom, x + STRAP / 2, track.y + TRACK / 2)
            points.append((track, x))
        return points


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

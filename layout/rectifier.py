#!/usr/bin/env python3
# ----------------------------------------------------------------------
# rectifier.py
# Macro top cell, its wiring and its LEF
# ----------------------------------------------------------------------

import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from draw import LAYERS, snap  # noqa: E402

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
# The left column holds, top down, the bias cell, the conveyor and the
# resistor bank, with their port columns on the right. The bias cell sits
# above the conveyor, so X runs only from the conveyor to Rin, and never
# past the bias cell's enables. The mirror bank stands right of the
# column with its spine facing it, and its spine columns carry every net
# shared with the column. VDD and VSS are rails on Metal3 along the top
# and bottom edges.

COLUMN = ["bias", "ccii", "resistor_bank"]
BANK = "mirror_bank"

# leaf port to macro net, from netlist/rectifier.spice
NETS = {
    "bias":          {"VCM": "VCM", "PD": "PD"},
    "ccii":          {"Y": "IN", "FB": "X", "X": "X"},
    "mirror_bank":   {"FW": "fwtop"},
    "resistor_bank": {"FWTOP": "fwtop", "FW": "FW", "TRIM3": "TRIM3", "TRIM2": "TRIM2",
                      "TRIM1": "TRIM1", "TRIM0": "TRIM0"},
}

# The resistor bank's wires leave from its top, next to the conveyor's
# from its bottom, so the X trunk between them stays short.
WIRED_FROM_TOP = ("resistor_bank",)

LEFT_PINS = ["IN", "PD", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]
RIGHT_PINS = ["HP", "HN", "FW"]

# ----------------------------------------------------------------------
# Dimensions, um
# ----------------------------------------------------------------------

RAIL = 3.0                  # VDD and VSS rails, Metal3
RAIL_CLEAR = 3.0            # rail to the nearest leaf
LEAF_GAP = 3.0              # between leaves of the column, holds VCM
EDGE = 3.0                  # left and right edges to the leaves
CHANNEL = 4.0               # column to bank, holds the X trunk
WIRE = 0.4                  # Metal4 wires and Metal3 trunks
WIRE_PITCH = 1.2
VIA = 0.19
VIA_PAD = 0.4
COLUMN_PAD = 0.3            # Metal3 under a via, no wider than a column
PIN = 1.0                   # pin shapes at the edges

# ----------------------------------------------------------------------
# Leaves
# ----------------------------------------------------------------------


def read_leaves(layout, folder):
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    cells = {}
    for name in COLUMN + [BANK]:
        path = folder / f"{name}.gds"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing (make layout)")
        layout.read(str(path), options)
        cells[name] = layout.cell(name)
        if cells[name] is None:
            raise ValueError(f"{path} holds no cell {name}")
    return cells


def port_columns(layout, cell):
    """Each labelled port of a leaf as its column's span at the label's x.

    A port labelled twice (the conveyor's two VSS columns) keeps its
    rightmost column.
    """
    metal3 = layout.layer(*LAYERS["Metal3"])
    shapes = db.Region(cell.begin_shapes_rec(metal3)).merged()
    ports = {}
    iterator = cell.begin_shapes_rec(metal3)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found = shapes.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
            if found.is_empty():
                raise ValueError(f"{cell.name}: the label {text.string} is on no Metal3")
            span = found.bbox().to_dtype(layout.dbu)
            x = text.x * layout.dbu
            box = db.DBox(x - COLUMN_PAD / 2, span.bottom, x + COLUMN_PAD / 2, span.top)
            if text.string not in ports or box.left > ports[text.string].left:
                ports[text.string] = box
        iterator.next()
    return ports


def strip_labels(layout, cell):
    # Only the top cell's own pins name nets in the macro; a leaf's label
    # such as the bank's FW (the top of the FW string) must not.
    for index in layout.layer_indexes():
        for child in [cell] + [layout.cell(child) for child in cell.each_child_cell()]:
            texts = [shape for shape in child.shapes(index).each() if shape.is_text()]
            for shape in texts:
                child.shapes(index).erase(shape)


# ----------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------

class Top:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("rectifier")
        self.pins = []

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def via3(self, x, y):
        self.box("Via3", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.box("Metal3", x - COLUMN_PAD / 2, y - COLUMN_PAD / 2, x + COLUMN_PAD / 2, y + COLUMN_PAD / 2)
        self.box("Metal4", x - VIA_PAD / 2, y - VIA_PAD / 2, x + VIA_PAD / 2, y + VIA_PAD / 2)

    def wire(self, y, x0, x1):
        self.box("Metal4", min(x0, x1) - VIA_PAD / 2, y - WIRE / 2, max(x0, x1) + VIA_PAD / 2, y + WIRE / 2)

    def pin(self, net, layer, box):
        self.box(layer, box.left, box.bottom, box.right, box.top)
        self.box(f"{layer}.pin", box.left, box.bottom, box.right, box.top)
        label = db.DText(net, db.DTrans(snap(box.center().x), snap(box.center().y)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(label)
        self.pins.append((net, layer, box))


def build(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    leaves = read_leaves(layout, folder)
    ports = {name: port_columns(layout, cell) for name, cell in leaves.items()}
    for cell in leaves.values():
        strip_labels(layout, cell)
    boxes = {name: cell.dbbox() for name, cell in leaves.items()}
    top = Top(layout)

    # column, bottom up, right edges aligned
    width = max(boxes[name].width() for name in COLUMN)
    column_right = EDGE + width
    origin = {}
    y = RAIL + RAIL_CLEAR
    for name in reversed(COLUMN):
        origin[name] = (column_right - boxes[name].right, y - boxes[name].bottom)
        y += boxes[name].height() + LEAF_GAP
    column_top = y - LEAF_GAP
    bank_left = column_right + CHANNEL
    origin[BANK] = (bank_left - boxes[BANK].left, RAIL + RAIL_CLEAR - boxes[BANK].bottom)
    for name, (x, y) in origin.items():
        top.cell.insert(db.DCellInstArray(leaves[name].cell_index(), db.DTrans(snap(x), snap(y))))

    macro_right = bank_left + boxes[BANK].width() + EDGE
    macro_top = max(column_top, origin[BANK][1] + boxes[BANK].top) + RAIL_CLEAR + RAIL

    def column(name, port):
        box = ports[name][port]
        x, y = origin[name]
        return db.DBox(box.left + x, box.bottom + y, box.right + x, box.top + y)

    def net_of(name, port):
        return NETS[name].get(port, port)

    # spine of the bank by net
    spine = {net_of(BANK, port): column(BANK, port) for port in ports[BANK]}
    reach = {net: [box.bottom, box.top] for net, box in spine.items()}

    # Each right-edge port of a column leaf runs on Metal4 at its own
    # height to its net's spine column, or to the X trunk, or on to the
    # macro's right edge for an output.
    trunk_x = column_right + CHANNEL / 2
    trunk = []
    outputs = {}
    for name in COLUMN:
        right_ports = sorted((port for port in ports[name] if column(name, port).center().x > origin[name][0] +
                              boxes[name].center().x), key=lambda port: column(name, port).left)
        for index, port in enumerate(right_ports):
            net = net_of(name, port)
            start = column(name, port)
            if name in WIRED_FROM_TOP:
                y = origin[name][1] + boxes[name].top - (2 + index) * WIRE_PITCH
            else:
                y = origin[name][1] + boxes[name].bottom + (2 + index) * WIRE_PITCH
            if not start.bottom + WIRE_PITCH < y < start.top - WIRE_PITCH:
                raise ValueError(f"{name}: no room for a wire from {port}")
            top.via3(start.center().x, y)
            if net == "X":
                top.wire(y, start.center().x, trunk_x)
                top.via3(trunk_x, y)
                trunk.append(y)
            elif net in RIGHT_PINS:
                top.wire(y, start.center().x, macro_right)
                outputs[net] = y
                if net in spine:
                    top.via3(spine[net].center().x, y)
                    reach[net] = [min(reach[net][0], y), max(reach[net][1], y)]
            elif net in spine:
                target = spine[net].center().x
                top.wire(y, start.center().x, target)
                top.via3(target, y)
                reach[net] = [min(reach[net][0], y), max(reach[net][1], y)]
            else:
                raise ValueError(f"{name}: no route for {port} ({net})")

    # X trunk in the channel, from Rin up to the conveyor
    top.box("Metal3", trunk_x - WIRE / 2, min(trunk) - WIRE / 2, trunk_x + WIRE / 2, max(trunk) + WIRE / 2)

    # spine columns stretched to every wire that lands on them
    for net, (low, high) in reach.items():
        box = spine[net]
        top.box("Metal3", box.left, low - WIRE / 2, box.right, high + WIRE / 2)

    # rails, strapped by the bank's supply columns
    top.box("Metal3", spine["VSS"].left, RAIL, spine["VSS"].right, reach["VSS"][0])
    top.box("Metal3", spine["VDD"].left, reach["VDD"][1], spine["VDD"].right, macro_top - RAIL)
    top.pin("VSS", "Metal3", db.DBox(0, 0, macro_right, RAIL))
    top.pin("VDD", "Metal3", db.DBox(0, macro_top - RAIL, macro_right, macro_top))

    # inputs on the left edge, each to its leaf's left column
    for name in COLUMN:
        left_ports = [port for port in sorted(ports[name]) if net_of(name, port) in LEFT_PINS]
        for index, port in enumerate(left_ports):
            net = net_of(name, port)
            start = column(name, port)
            y = origin[name][1] + boxes[name].bottom + (2 + index) * WIRE_PITCH
            top.via3(start.center().x, y)
            top.wire(y, 0, start.center().x)
            top.pin(net, "Metal4", db.DBox(0, y - WIRE / 2, PIN, y + WIRE / 2))

    # VCM enters between the resistor bank and the conveyor and runs to
    # the bank's VCM column, which every leaf's VCM wire joins
    y = origin["resistor_bank"][1] + boxes["resistor_bank"].top + LEAF_GAP / 2
    top.wire(y, 0, spine["VCM"].center().x)
    top.via3(spine["VCM"].center().x, y)
    top.pin("VCM", "Metal4", db.DBox(0, y - WIRE / 2, PIN, y + WIRE / 2))

    for net, y in outputs.items():
        top.pin(net, "Metal4", db.DBox(macro_right - PIN, y - WIRE / 2, macro_right, y + WIRE / 2))

    return layout, top, db.DBox(0, 0, macro_right, macro_top)


# ----------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------
# Metal1 to Metal4 are obstructed over the whole macro. Metal5 and
# TopMetal1 only over the MIM capacitors and their connections, so a chip
# may route over the rest on them, and over all of it on TopMetal2.

LEF_LAYERS = {"Metal3": "Metal3", "Metal4": "Metal4"}
DIRECTION = {"IN": "INPUT", "PD": "INPUT", "VCM": "INPUT", "TRIM3": "INPUT", "TRIM2": "INPUT",
             "TRIM1": "INPUT", "TRIM0": "INPUT", "HP": "OUTPUT", "HN": "OUTPUT", "FW": "OUTPUT",
             "VDD": "INOUT", "VSS": "INOUT"}
USE = {"VDD": "POWER", "VSS": "GROUND"}
CAP_MARGIN = 0.5


def rect(box):
    return f"RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"


def lef(layout, top, outline):
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
             "END UNITS", "", "MACRO rectifier", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             f"  SIZE {outline.width():.3f} BY {outline.height():.3f} ;", "  SYMMETRY X Y ;"]
    for net, layer, box in top.pins:
        lines += [f"  PIN {net}", f"    DIRECTION {DIRECTION[net]} ;"]
        if net in USE:
            lines.append(f"    USE {USE[net]} ;")
        lines += ["    PORT", f"      LAYER {LEF_LAYERS[layer]} ;", f"        {rect(box)}", "    END", f"  END {net}"]

    lines += ["  OBS"]
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4"):
        lines += [f"    LAYER {layer} ;", f"      {rect(outline)}"]
    for layer in ("Metal5", "TopMetal1"):
        region = db.Region(top.cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
        region = region.sized(round(CAP_MARGIN / layout.dbu)).merged()
        if not region.is_empty():
            lines.append(f"    LAYER {layer} ;")
            for polygon in region.each():
                lines.append(f"      {rect(polygon.bbox().to_dtype(layout.dbu))}")
    lines += ["  END", "END rectifier", "", "END LIBRARY", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 2:
        print("usage: rectifier.py OUT.gds OUT.lef", file=sys.stderr)
        return 2
    gds, lef_path = (pathlib.Path(argument) for argument in arguments)
    for path in (gds, lef_path):
        path.unlink(missing_ok=True)
    try:
        layout, top, outline = build(gds.parent)
    except (FileNotFoundError, ValueError) as error:
        print(f"rectifier: {error}, nothing written", file=sys.stderr)
        return 1

    layout.write(str(gds))
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text(lef(layout, top, outline))
    print(f"rectifier: {outline.width():.1f} x {outline.height():.1f} um "
          f"({outline.width() * outline.height():.0f} um2), written to {gds} and {lef_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

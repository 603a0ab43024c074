#!/usr/bin/env python3
# ----------------------------------------------------------------------
# resistor_bank.py
# Resistor bank layout from the kit's PCells
# ----------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import rules  # noqa: E402
from draw import Drawing, length, micrometres, snap, subcircuit_lines  # noqa: E402

NETLIST = pathlib.Path(__file__).resolve().parent.parent / "netlist" / "resistor_bank.spice"
CELL = "resistor_bank"

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
# Right edge, left to right. X sits between VSS and VCM, so no signal
# column runs beside the input node.

LEFT_PORTS = ["TRIM3", "TRIM2", "TRIM1", "TRIM0"]
RIGHT_PORTS = ["VDD", "VSS", "X", "VCM", "HP", "HN", "FWTOP", "FW"]

# ----------------------------------------------------------------------
# Resistor array
# ----------------------------------------------------------------------
# Two equal rows of ABCD DCBA between dummies. A resistor runs from its
# port at the top of the right unit of the upper row, down through both
# rows, across the foot of the lower row and back up to VCM at the top of
# the left unit, so every group has its centroid mid-array.

LETTERS = {"A": "xrin", "B": "xrhp", "C": "xrhn", "D": "xrfw"}
PATTERN = "ABCDDCBA"

# upper row, lower row; the four units of a letter in chain order
CHAIN = [("upper", "right"), ("lower", "right"), ("lower", "left"), ("upper", "left")]

# FW fine segments, top of the stack first
SEGMENTS = [f"xrseg{index}" for index in range(1, 16)]

# ----------------------------------------------------------------------
# Drawing rules, um
# ----------------------------------------------------------------------

RING = 1.0                  # substrate ring width
CORNER_GAP = 0.3
COLUMN = 0.30               # Metal3 port and spine columns
COLUMN_PITCH = 0.60
X_PITCH = 1.20              # X to its neighbours, less coupling on the input node
EDGE_COLUMN = 1.0           # ring inner edge to the outer column centre
VIA = 0.19
CONT = 0.16

UNIT_PITCH = 7.90           # SalBlock space 0.42 and EXTBlock space 0.31
ROW_GAP = 0.40              # between the EXTBlock of the two rows
SEGMENT_PITCH = 2.40        # fine segments, EXTBlock kept apart
ARRAY_CLEAR = 1.20          # spine or port columns to a resistor's edge

LINK = 0.80                 # Metal2 links between resistor heads
LINK_PITCH = 1.40
LINK_CLEAR = 1.00           # head to the nearest link centre
STUB = 2.00                 # Metal1 from a head to its link
DUMMY_STRAP = 1.00

TRACK = 0.30                # Metal2 tracks of the switch tree
TRACK_PITCH = 0.56
TRACK_GAP = 0.80            # end to end on one track, via to via
STRAP = 0.26
POLY_ENDCAP = 0.18
BAR_HEIGHT = 0.40
BAR_CONT = 0.12
BAR_METAL = 0.26
CHANNEL_CLEAR = 0.45        # device or tap to the nearest track centre
TREE_CLEAR = 3.00           # resistor links to the tree's tap
PTAP_LENGTH = 0.6
NTAP_LENGTH = 1.0           # an ntap1 under 1 um breaks NBL.a
TAP_OVERHANG = 0.5
NWELL_CLEAR = 1.5           # NWell to N+ Activ and to the ring
TREE_LEFT = 8.0


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}


class Resistor:
    def __init__(self, words):
        self.name = words[0]
        self.nets = tuple(words[1:3])
        self.bulk = words[3]
        params = dict(word.split("=", 1) for word in words[5:])
        self.w = micrometres(params["w"])
        self.l = micrometres(params["l"])


class Transistor:
    def __init__(self, words):
        self.name = words[0]
        self.drain, self.gate, self.source, self.bulk = words[1:5]
        self.kind = MODELS[words[5]]
        params = dict(word.split("=", 1) for word in words[6:])
        self.w = micrometres(params["w"])
        self.l = micrometres(params["l"])
        self.ng = int(params.get("ng", "1"))
        missing = [key for key in ("as", "ad", "ps", "pd") if key not in params]
        if missing:
            raise ValueError(f"{self.name} has no {', '.join(missing)}")
        if self.bulk != {"nmos": "VSS", "pmos": "VDD"}[self.kind]:
            raise ValueError(f"{self.name} has its body on {self.bulk}")


def read_schematic():
    resistors = {}
    transistors = {}
    for number, words in subcircuit_lines(NETLIST, CELL):
        if len(words) > 4 and words[4] == "rppd":
            resistors[words[0]] = Resistor(words)
        elif len(words) > 5 and words[5] in MODELS:
            transistors[words[0]] = Transistor(words)
        else:
            raise ValueError(f"{NETLIST.name}:{number}: neither an rppd nor a MOS line: {' '.join(words)}")
    return resistors, transistors


# ----------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------

def via_grid(drawing, name, left, bottom, right, top, pitch=0.5, margin=0.1):
    # as many vias as fit the overlap, centred
    across = max(1, int((right - left - 2 * margin - VIA) / pitch + 1e-6) + 1)
    up = max(1, int((top - bottom - 2 * margin - VIA) / pitch + 1e-6) + 1)
    x0 = (left + right) / 2 - (across - 1) * pitch / 2
    y0 = (bottom + top) / 2 - (up - 1) * pitch / 2
    for i in range(across):
        for j in range(up):
            drawing.square(name, x0 + i * pitch, y0 + j * pitch, VIA)


def pack(spans, gap):
    """Tracks for net spans, sharing a track where spans stay apart."""
    ends = []
    index = {}
    for net in sorted(spans, key=lambda net: (spans[net][0], net)):
        left, right = spans[net]
        for number, end in enumerate(ends):
            if end + gap <= left:
                ends[number] = right
                index[net] = number
                break
        else:
            index[net] = len(ends)
            ends.append(right)
    return index, len(ends)


class Columns:
    """Metal3 columns: ports run the full height, spines only as far as their vias."""

    def __init__(self):
        self.x = {}
        self.vias = {}
        self.ports = set()

    def add(self, net, x, port=False):
        self.x[net] = x
        self.vias.setdefault(net, [])
        if port:
            self.ports.add(net)

    def via(self, drawing, net, y):
        x = self.x[net]
        drawing.square("Via2", x, y, VIA)
        self.vias[net].append(y)

    def draw(self, drawing, bottom, top):
        for net, x in self.x.items():
            if net in self.ports:
                low, high = bottom, top
                drawing.box("Metal3.pin", x - COLUMN / 2, bottom + 1.0, x + COLUMN / 2, bottom + 2.0)
                drawing.label("Metal3", net, x, bottom + 1.5)
            else:
                if not self.vias[net]:
                    raise ValueError(f"the {net} column meets no track")
                low, high = min(self.vias[net]), max(self.vias[net])
            drawing.box("Metal3", x - COLUMN / 2, low - COLUMN / 2, x + COLUMN / 2, high + COLUMN / 2)


# ----------------------------------------------------------------------
# Resistor heads and their links
# ----------------------------------------------------------------------

class Head:
    def __init__(self, net, left, bottom, right, top):
        self.net = net
        self.left = left
        self.right = right
        self.bottom = bottom
        self.top = top

    @property
    def x(self):
        return (self.left + self.right) / 2


def link_spans(heads, reach):
    spans = {}
    for head in heads:
        low, high = spans.get(head.net, (head.x - STUB / 2, head.x + STUB / 2))
        spans[head.net] = (min(low, head.x - STUB / 2), max(high, head.x + STUB / 2))
    for net, xs in reach.items():
        low, high = spans[net]
        spans[net] = (min([low] + [x - LINK / 2 for x in xs]), max([high] + [x + LINK / 2 for x in xs]))
    return spans


def link_count(heads, reach):
    return pack(link_spans(heads, reach), LINK_PITCH)[1]


def route_links(drawing, columns, heads, edge, side, reach):
    """Metal2 links beyond edge (side +1 above, -1 below) joining heads of one net."""
    spans = link_spans(heads, reach)
    index, count = pack(spans, LINK_PITCH)
    track_y = {net: edge + side * (LINK_CLEAR + number * LINK_PITCH) for net, number in index.items()}

    for net, (left, right) in spans.items():
        y = track_y[net]
        drawing.box("Metal2", left, y - LINK / 2, right, y + LINK / 2)
        if net in reach:
            columns.via(drawing, net, y)
    for head in heads:
        y = track_y[head.net]
        far = y + side * LINK / 2
        near = head.bottom if side > 0 else head.top
        drawing.box("Metal1", head.x - STUB / 2, min(near, far), head.x + STUB / 2, max(near, far))
        via_grid(drawing, "Via1", head.x - STUB / 2, y - LINK / 2, head.x + STUB / 2, y + LINK / 2)
    return edge + side * (LINK_CLEAR + (count - 1) * LINK_PITCH + LINK / 2)


def heads_of(drawing, cell, x, y):
    boxes = sorted(drawing.shapes_of(cell, "Metal1"), key=lambda box: box.bottom)
    heads = [boxes[0], boxes[-1]]
    return [(x + box.left, y + box.bottom, x + box.right, y + box.top) for box in heads]


def array_units(resistors):
    """Unit in each slot of the two rows, from each letter's chain."""
    slots = {"upper": [None] * len(PATTERN), "lower": [None] * len(PATTERN)}
    for letter, stem in LETTERS.items():
        places = [index for index, mark in enumerate(PATTERN) if mark == letter]
        sides = {"left": places[0], "right": places[-1]}
        for number, (row, side) in enumerate(CHAIN, 1):
            name = f"{stem}{number}"
            if name not in resistors:
                raise ValueError(f"{name} is placed but not in the schematic")
            slots[row][sides[side]] = name
    return slots


# ----------------------------------------------------------------------
# Switch tree
# ----------------------------------------------------------------------

class Device:
    def __init__(self, drawing, transistor):
        self.t = transistor
        self.cell = drawing.pcell("nmosHV" if transistor.kind == "nmos" else "pmosHV",
                                  w=length(transistor.w), l=length(transistor.l), ng=transistor.ng)
        self.bbox = self.cell.dbbox()
        self.activ = max(drawing.shapes_of(self.cell, "Activ"), key=lambda box: box.area())
        self.columns = sorted((box.center().x, box.bottom, box.top) for box in drawing.shapes_of(self.cell, "Metal1"))
        self.fingers = sorted((box.left, box.right) for box in drawing.shapes_of(self.cell, "GatPoly"))
        if len(self.columns) != transistor.ng + 1 or len(self.fingers) != transistor.ng:
            raise ValueError(f"{transistor.name}: the PCell drew {len(self.columns)} contact columns")
        self.x = 0.0
        self.y = 0.0

    def terminals(self):
        # the PCells start with a source column and alternate
        return [(self.x + x, self.t.source if index % 2 == 0 else self.t.drain)
                for index, (x, _, _) in enumerate(self.columns)]

    def bar(self, below):
        """Gate poly bar past the finger ends, its contact x and y, and its Metal1."""
        left = self.x + self.fingers[0][0]
        right = self.x + self.fingers[-1][1]
        middle = (left + right) / 2
        half = max((right - left) / 2, CONT / 2 + BAR_CONT)
        if below:
            edge = self.y + self.activ.bottom - POLY_ENDCAP
            bottom, top = edge - BAR_HEIGHT, edge
        else:
            edge = self.y + self.activ.top + POLY_ENDCAP
            bottom, top = edge, edge + BAR_HEIGHT
        contacts = [self.x + (a + b) / 2 for a, b in self.fingers]
        cont_y = (bottom + top) / 2
        metal = (contacts[0] - CONT / 2 - 0.05, cont_y - BAR_METAL / 2, contacts[-1] + CONT / 2 + 0.05,
                 cont_y + BAR_METAL / 2)
        return (middle - half, bottom, middle + half, top), contacts, cont_y, metal


def lowest_tap(net, switches, taps):
    if net in taps:
        return taps[net]
    return min(lowest_tap(t.source, switches, taps) for t in switches if t.drain == net)


def in_order(net, switches, taps):
    # each node's two switches sit between the subtrees they select
    below = sorted((t for t in switches if t.drain == net), key=lambda t: lowest_tap(t.source, switches, taps))
    if not below:
        return []
    if len(below) != 2:
        raise ValueError(f"{net} is selected by {len(below)} NMOS switches, not two")
    first, second = below
    return (in_order(first.source, switches, taps) + [first, second]
            + in_order(second.source, switches, taps))


def tree_columns(transistors, taps):
    nmos = [t for t in transistors.values() if t.kind == "nmos"]
    pmos = [t for t in transistors.values() if t.kind == "pmos"]
    rails = {"VSS", "VDD"}

    # bit inverters, highest bit first
    inverters = []
    for port in LEFT_PORTS:
        pair = [t for t in nmos + pmos if t.gate == port and t.source in rails]
        if len(pair) != 2:
            raise ValueError(f"{port} drives {len(pair)} inverter devices, not two")
        inverters.append(tuple(sorted(pair, key=lambda t: t.kind)))

    switches = [t for t in nmos if t.source not in rails]
    order = in_order("FW", switches, taps)
    pairs = []
    for n in order:
        partners = [p for p in pmos if p.drain == n.drain and p.source == n.source]
        if len(partners) != 1:
            raise ValueError(f"{n.name} has {len(partners)} PMOS partners")
        pairs.append((n, partners[0]))

    placed = [t.name for pair in inverters + pairs for t in pair]
    for name in transistors:
        if placed.count(name) != 1:
            raise ValueError(f"{name} is placed {placed.count(name)} times")
    return inverters + pairs


def draw_tree(drawing, columns, transistors, taps, base, width):
    """Switch tree and bit inverters from base up; returns the NWell top, right end and channel tracks."""
    pairs = tree_columns(transistors, taps)
    devices = [(Device(drawing, n), Device(drawing, p)) for n, p in pairs]

    # An NMOS and its PMOS share one column, and their source and drain
    # straps meet in the channel, so their contact columns must line up.
    for n, p in devices:
        if [x for x, _, _ in n.columns] != [x for x, _, _ in p.columns]:
            raise ValueError(f"{n.t.name} and {p.t.name} have their contacts at different x")

    cursor = TREE_LEFT
    for n, p in devices:
        left = min(n.bbox.left, p.bbox.left)
        n.x = p.x = cursor - left
        cursor += max(n.bbox.right, p.bbox.right) - left
    right = cursor
    tap_left, tap_right = TREE_LEFT - TAP_OVERHANG, right + TAP_OVERHANG

    # the nets each row needs, and where they leave the tree
    gates = []
    for n, p in devices:
        for t in (n.t, p.t):
            if t.gate not in gates:
                gates.append(t.gate)
    reach = {}
    for net in gates + [net for pair in pairs for t in pair for net in (t.drain, t.source)]:
        reach[net] = [net] if net in columns.x else []
    if "FWTOP" in reach:
        reach["FWTOP"] = ["FWTOP", "FWTOP.spine"]

    def spans(points):
        found = {}
        for x, net in points:
            low, high = found.get(net, (x, x))
            found[net] = (min(low, x), max(high, x))
        for net in found:
            xs = [columns.x[name] for name in reach.get(net, [])]
            found[net] = (min([found[net][0]] + xs), max([found[net][1]] + xs))
        return found

    # rows from the bottom: tap, NMOS gate tracks, NMOS, channel, PMOS, PMOS gate tracks, ntap
    gate_points_n = [(n.x + sum(n.fingers[0]) / 2, n.t.gate) for n, _ in devices]
    gate_points_p = [(p.x + sum(p.fingers[0]) / 2, p.t.gate) for _, p in devices]
    n_gate_index, n_gate_count = pack(spans(gate_points_n), TRACK_GAP)
    p_gate_index, p_gate_count = pack(spans(gate_points_p), TRACK_GAP)
    channel_points = [(x, net) for n, p in devices for device in (n, p)
                      for x, net in device.terminals() if net not in ("VSS", "VDD")]
    channel_index, channel_count = pack(spans(channel_points), TRACK_GAP)

    ptap_y = base
    n_gate_y0 = ptap_y + PTAP_LENGTH + CHANNEL_CLEAR
    n_bar_bottom = n_gate_y0 + (n_gate_count - 1) * TRACK_PITCH + CHANNEL_CLEAR
    n_activ = n_bar_bottom + BAR_HEIGHT + POLY_ENDCAP
    n_height = max(n.activ.height() for n, _ in devices)
    channel_y0 = n_activ + n_height + CHANNEL_CLEAR
    p_activ = max(channel_y0 + (channel_count - 1) * TRACK_PITCH + CHANNEL_CLEAR,
                  n_activ + n_height + NWELL_CLEAR + max(-p.bbox.bottom for _, p in devices))
    p_height = max(p.activ.height() for _, p in devices)
    p_gate_y0 = p_activ + p_height + POLY_ENDCAP + BAR_HEIGHT + CHANNEL_CLEAR
    ntap_y = p_gate_y0 + (p_gate_count - 1) * TRACK_PITCH + CHANNEL_CLEAR
    for n, p in devices:
        n.y = n_activ - n.activ.bottom
        p.y = p_activ - p.activ.bottom

    # taps, joined to the ring and to VDD
    ptap = drawing.pcell("ptap1", w=length(tap_right - tap_left), l=length(PTAP_LENGTH))
    drawing.place(ptap, tap_left, ptap_y)
    drawing.box("Metal1", 0.0, ptap_y + 0.1, width, ptap_y + PTAP_LENGTH - 0.1)
    ntap = drawing.pcell("ntap1", w=length(tap_right - tap_left), l=length(NTAP_LENGTH))
    drawing.place(ntap, tap_left, ntap_y)
    vdd_x = columns.x["VDD"]
    drawing.box("Metal1", tap_left + 0.3, ntap_y + 0.1, vdd_x + 0.3, ntap_y + NTAP_LENGTH - 0.1)
    drawing.box("Metal2", vdd_x - 0.3, ntap_y + 0.2, vdd_x + 0.3, ntap_y + NTAP_LENGTH - 0.2)
    drawing.square("Via1", vdd_x, ntap_y + NTAP_LENGTH / 2, VIA)
    columns.via(drawing, "VDD", ntap_y + NTAP_LENGTH / 2)

    # tracks
    def lay_tracks(found, index, y0):
        track_y = {}
        for net, (left, right) in found.items():
            y = y0 + index[net] * TRACK_PITCH
            track_y[net] = y
            drawing.box("Metal2", left - TRACK / 2, y - TRACK / 2, right + TRACK / 2, y + TRACK / 2)
            for name in reach.get(net, []):
                columns.via(drawing, name, y)
        return track_y

    n_gate_y = lay_tracks(spans(gate_points_n), n_gate_index, n_gate_y0)
    channel_y = lay_tracks(spans(channel_points), channel_index, channel_y0)
    p_gate_y = lay_tracks(spans(gate_points_p), p_gate_index, p_gate_y0)

    # devices, bars and straps
    vias = set()
    for n, p in devices:
        for device, below in ((n, True), (p, False)):
            drawing.place(device.cell, device.x, device.y)
            poly, contacts, cont_y, metal = device.bar(below)
            drawing.box("GatPoly", *poly)
            for x in contacts:
                drawing.square("Cont", x, cont_y, CONT)
            drawing.box("Metal1", *metal)

            # gate strap, away from the channel
            gate_y = (n_gate_y if below else p_gate_y)[device.t.gate]
            x = (poly[0] + poly[2]) / 2
            if below:
                drawing.box("Metal1", x - STRAP / 2, gate_y - TRACK / 2, x + STRAP / 2, metal[3])
            else:
                drawing.box("Metal1", x - STRAP / 2, metal[1], x + STRAP / 2, gate_y + TRACK / 2)
            vias.add((snap(x), snap(gate_y)))

            # sources and drains into the channel, rails out to their tap
            column_bottom = device.y + min(bottom for _, bottom, _ in device.columns)
            column_top = device.y + max(top for _, _, top in device.columns)
            for x, net in device.terminals():
                if net == "VSS":
                    drawing.box("Metal1", x - STRAP / 2, ptap_y + 0.1, x + STRAP / 2, column_top)
                elif net == "VDD":
                    drawing.box("Metal1", x - STRAP / 2, column_bottom, x + STRAP / 2, ntap_y + 0.5)
                else:
                    y = channel_y[net]
                    if below:
                        drawing.box("Metal1", x - STRAP / 2, column_bottom, x + STRAP / 2, y + TRACK / 2)
                    else:
                        drawing.box("Metal1", x - STRAP / 2, y - TRACK / 2, x + STRAP / 2, column_top)
                    vias.add((snap(x), snap(y)))
    for x, y in sorted(vias):
        drawing.square("Via1", x, y, VIA)

    # thick gate oxide over each row, NWell over the PMOS and its tap
    n_top = max(n.y + n.bbox.top for n, _ in devices)
    drawing.box("ThickGateOx", TREE_LEFT, n_bar_bottom - 0.1, right, n_top)
    p_bottom = min(p.y + p.bbox.bottom for _, p in devices)
    p_top = p_activ + p_height + POLY_ENDCAP + BAR_HEIGHT + 0.1
    drawing.box("ThickGateOx", TREE_LEFT, p_bottom, right, p_top)
    nwell_top = ntap_y + NTAP_LENGTH + 0.3
    drawing.box("NWell", tap_left - 0.3, p_bottom, tap_right + 0.3, nwell_top)

    return nwell_top, right, channel_count


# ----------------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------------

def build():
    resistors, transistors = read_schematic()
    drawing = Drawing(CELL)
    columns = Columns()

    # unit sizes
    slots = array_units(resistors)
    placed = [name for row in slots.values() for name in row] + SEGMENTS
    for name in resistors:
        if placed.count(name) != 1:
            raise ValueError(f"{name} is placed {placed.count(name)} times")
    for name in placed:
        if resistors[name].bulk != "VSS":
            raise ValueError(f"{name} has its body on {resistors[name].bulk}, not VSS")

    def rppd(resistor):
        return drawing.pcell("rppd", w=length(resistor.w), l=length(resistor.l))

    unit = resistors[slots["upper"][0]]
    dummy = rppd(unit)
    slot_box = dummy.dbbox()
    slot_body = unit.l

    # x plan, left to right
    for index, port in enumerate(LEFT_PORTS):
        columns.add(port, RING + EDGE_COLUMN + index * COLUMN_PITCH, port=True)
    inner = RING + EDGE_COLUMN + (len(LEFT_PORTS) - 1) * COLUMN_PITCH
    inverted = [f"{port.lower()}b" for port in LEFT_PORTS]
    for index, net in enumerate(inverted, 1):
        columns.add(net, inner + index * COLUMN_PITCH)

    # FW fine string nodes, top of the stack first
    nets = [resistors[name].nets for name in SEGMENTS]
    stack_nets = [(set(nets[0]) - set(nets[1])).pop()]
    stack_nets += [(set(upper) & set(lower)).pop() for upper, lower in zip(nets, nets[1:])]
    stack_nets += [(set(nets[-1]) - set(nets[-2])).pop()]
    taps = {net: number for number, net in enumerate(stack_nets)}

    def spine(net):
        return "FWTOP.spine" if net == "FWTOP" else net

    stack_x = inner + 1.0 - slot_box.left
    first_spine = stack_x + slot_box.right + ARRAY_CLEAR - 0.3
    for index, net in enumerate(stack_nets):
        columns.add(spine(net), first_spine + index * COLUMN_PITCH)
    last_spine = first_spine + (len(stack_nets) - 1) * COLUMN_PITCH

    array_x = last_spine + ARRAY_CLEAR - slot_box.left
    slot_x = [array_x + index * UNIT_PITCH for index in range(len(PATTERN) + 2)]
    array_right = slot_x[-1] + slot_box.right
    x = array_right + ARRAY_CLEAR
    for index, port in enumerate(RIGHT_PORTS):
        if index and "X" in (port, RIGHT_PORTS[index - 1]):
            x += X_PITCH - COLUMN_PITCH
        columns.add(port, x, port=True)
        x += COLUMN_PITCH
    width = x - COLUMN_PITCH + EDGE_COLUMN + RING

    # which net each outer head carries: a column's two units share the inner one
    rows = {row: [None] + slots[row] + [None] for row in slots}
    outer = {}
    for index, (lower, upper) in enumerate(zip(rows["lower"], rows["upper"])):
        if lower is None:
            continue
        shared = set(resistors[lower].nets) & set(resistors[upper].nets)
        if len(shared) != 1:
            raise ValueError(f"{lower} and {upper} share {len(shared)} nets")
        outer["lower", index] = (set(resistors[lower].nets) - shared).pop()
        outer["upper", index] = (set(resistors[upper].nets) - shared).pop()

    # y plan, bottom up: ring, lower links, two rows, upper links
    centre = slot_box.center().x
    below = [Head(outer["lower", index], slot_x[index] + centre - STUB / 2, 0.0, slot_x[index] + centre + STUB / 2, 0.0)
             for index in range(1, len(slot_x) - 1)]
    lowest = link_count(below, {})
    head_bottom = heads_of(drawing, dummy, 0.0, 0.0)[0][1]
    lower_y = RING + 0.5 + LINK_CLEAR + (lowest - 1) * LINK_PITCH + LINK / 2 - head_bottom
    upper_y = lower_y + slot_box.height() + ROW_GAP

    # array units
    head = {}
    for row, y in (("lower", lower_y), ("upper", upper_y)):
        for index, name in enumerate(rows[row]):
            resistor = resistors[name] if name else unit
            offset = (slot_body - resistor.l) / 2
            cell = rppd(resistor) if name else dummy
            drawing.place(cell, slot_x[index], y + offset)
            head[row, index] = heads_of(drawing, cell, slot_x[index], y + offset)

    # joins between the rows
    bottom_heads, top_heads = [], []
    for index in range(len(slot_x)):
        low_head, high_head = head["lower", index][1], head["upper", index][0]
        drawing.box("Metal1", low_head[0], low_head[1], low_head[2], high_head[3])
        if ("lower", index) in outer:
            bottom_heads.append(Head(outer["lower", index], *head["lower", index][0]))
            top_heads.append(Head(outer["upper", index], *head["upper", index][1]))

    # dummies shorted to the ring
    for index in (0, len(slot_x) - 1):
        x = slot_x[index] + centre
        drawing.box("Metal1", x - DUMMY_STRAP / 2, RING / 2, x + DUMMY_STRAP / 2, head["upper", index][1][3])

    # FW fine segments, top-aligned with the upper row, beside it
    stack_top = upper_y + slot_body
    boxes = []
    for position, name in enumerate(SEGMENTS):
        resistor = resistors[name]
        y = stack_top - resistor.l - position * SEGMENT_PITCH
        cell = rppd(resistor)
        drawing.place(cell, stack_x, y)
        boxes.append(heads_of(drawing, cell, stack_x, y))
    points = [boxes[0][1]]
    for (low, _), (_, high) in zip(boxes, boxes[1:]):
        drawing.box("Metal1", low[0], high[1], low[2], low[3])
        points.append((low[0], high[1], low[2], low[3]))
    points.append(boxes[-1][0])

    # each node out to its spine column
    for net, box in zip(stack_nets, points):
        y = (box[1] + box[3]) / 2
        x = box[2] - 0.6
        drawing.square("Via1", x, y, VIA)
        drawing.box("Metal2", x - 0.25, y - TRACK / 2, columns.x[spine(net)] + TRACK / 2, y + TRACK / 2)
        columns.via(drawing, spine(net), y)

    # links below and above the array
    route_links(drawing, columns, bottom_heads, min(h.bottom for h in bottom_heads), -1, {})
    reach = {h.net: [columns.x[h.net]] for h in top_heads if h.net in columns.x}
    links_top = route_links(drawing, columns, top_heads, max(h.top for h in top_heads), +1, reach)

    # switch tree above, then the ring's upper side
    nwell_top, tree_right, tracks = draw_tree(drawing, columns, transistors, taps, links_top + TREE_CLEAR, width)
    if tree_right > columns.x[RIGHT_PORTS[0]] - ARRAY_CLEAR:
        raise ValueError("the switch tree runs into the right-hand port columns")
    height = nwell_top + NWELL_CLEAR + 0.5 + RING

    # substrate ring
    for y in (0.0, height - RING):
        drawing.place(drawing.pcell("ptap1", w=length(width), l=length(RING)), 0.0, y)
        drawing.box("Metal1", 0.0, y, width, y + RING)
    # The sides stop short of the top and bottom strips: contacts of
    # abutting strips would come closer than Cnt.b allows.
    for x in (0.0, width - RING):
        drawing.place(drawing.pcell("ptap1", w=length(RING), l=length(height - 2 * RING - 2 * CORNER_GAP)),
                      x, RING + CORNER_GAP)
        drawing.box("Metal1", x, RING, x + RING, height - RING)
        drawing.box("pSD", x - 0.03, 0.0, x + RING + 0.03, height)

    # VSS column onto the ring
    for y in (RING / 2, height - RING / 2):
        drawing.box("Metal2", columns.x["VSS"] - 0.3, y - 0.3, columns.x["VSS"] + 0.3, y + 0.3)
        drawing.square("Via1", columns.x["VSS"], y, VIA)
        columns.via(drawing, "VSS", y)

    columns.draw(drawing, RING / 2, height - RING / 2)
    drawing.prune()
    return drawing, columns, tracks


def main(arguments):
    if len(arguments) != 1:
        print("usage: resistor_bank.py OUT.gds", file=sys.stderr)
        return 2
    target = pathlib.Path(arguments[0])

    # an old layout must not outlive a failed run
    target.unlink(missing_ok=True)

    try:
        drawing, columns, tracks = build()
    except ValueError as error:
        print(f"resistor_bank: {error}, nothing written", file=sys.stderr)
        return 1

    found = rules.check_cell(drawing.layout, drawing.top)
    if found:
        rules.report(found, sys.stderr)
        print(f"resistor_bank: {len(found)} rule violations, nothing written", file=sys.stderr)
        return 1

    drawing.write(target)
    box = drawing.top.dbbox()
    print(f"resistor_bank: {box.width():.2f} x {box.height():.2f} um, {tracks} channel tracks, "
          f"written to {target}")
    for net in LEFT_PORTS + RIGHT_PORTS:
        print(f"  {net:6s} x = {columns.x[net] - box.left:7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

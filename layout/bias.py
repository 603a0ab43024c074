#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bias.py
# Bias cell layout from the kit's PCells
# ----------------------------------------------------------------------

import pathlib
import sys

import pya

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import rules  # noqa: E402
from draw import Drawing, Mos, length, micrometres, snap, subcircuit_lines  # noqa: E402

NETLIST = pathlib.Path(__file__).resolve().parent.parent / "netlist" / "bias.spice"
CELL = "bias"

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
# Bands bottom up, each a row of devices side by side. A tuple is a
# dummy of that kind, width and length, with every terminal on the rail.

NMOS_UNIT = ("nmos", 4.0, 4.0)
PMOS_UNIT = ("pmos", 4.0, 4.0)

BANDS = [
    ("logic_n",    "nmos", ["xmpdinn", "xmpdbn", "xmpdn1", "xmpdn2", "xmnorn1", "xmnorn2", "xminvn",
                            "xmclear", "xmlatch", "xmidle", "xmoffrn", "xmoffnb", "xmoffnc"]),
    ("resistor",   "rppd", ["xrref4", "xrref3", "xrref2", "xrref1"]),
    ("reference",  "nmos", [NMOS_UNIT, "xmref2a", "xmref1", "xmref2b", NMOS_UNIT]),
    ("units_n",    "nmos", [NMOS_UNIT, "xmnbdio", "xmpbsnk", "xmpcsnk", NMOS_UNIT]),
    ("cascodes_n", "nmos", ["xmnbcas", "xmpbscs", "xmpcscs", "xmncdio", "xmnctri", "xmncclp", "xmncdec"]),
    ("mirror",     "pmos", [PMOS_UNIT, "xmref3", "xmref4", "xmsense", "xmnbsrc", "xmncsrc", PMOS_UNIT]),
    ("lines_p",    "pmos", ["xmpbdio", "xmpbcas", "xmpcdio", "xmpctri", "xmpcclp"]),
    ("logic_p",    "pmos", ["xmpdinp", "xmpdbp", "xmpdp1", "xmpdp2", "xmnorp1", "xmnorp2", "xminvp",
                            "xmstart", "xmoffrp", "xmoffpb", "xmoffpc"]),
]

CAPACITOR = "xcrun"

PORTS = ["VDD", "VSS", "VCM", "PD", "en", "enb", "nb", "pb", "nc", "pc"]

# Port columns, left to right. VSS stands between the enables and the
# bias lines.
LEFT_PORTS = ["PD"]
RIGHT_PORTS = ["en", "enb", "VSS", "VDD", "VCM", "nb", "pb", "nc", "pc"]

# Inner columns, outermost first: the logic nets beside PD, the analog
# nets nearest the devices.
INNER_ORDER = ["pdinv", "pdbuf", "fire", "fireb", "run",
               "refn", "refp", "rs", "nbx", "pby", "pcy", "ncx", "pcx"]

RAIL = {"nmos": "VSS", "pmos": "VDD"}
MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}

# ----------------------------------------------------------------------
# Drawing rules, um
# ----------------------------------------------------------------------

VIA               = 0.19
TRACK             = 0.30
TRACK_PITCH       = 0.56
INNER_PITCH       = 0.60
PORT_PITCH        = 0.80
CHANNEL_CLEAR     = 0.45
DEVICE_CLEAR      = 0.60
MIN_CHANNEL       = 1.30                    # tap Activ to device Activ, for ThickGateOx
BAND_CLEAR        = 0.45
TAP_LENGTH        = {"nmos": 0.5, "pmos": 1.0}  # an ntap1 under 1 um breaks NBL.a
TAP_OVERHANG      = 0.5
TAP_VIA_PITCH     = 2.0
REGION_GAP        = 3.0
NWELL_MARGIN      = 0.6
COLUMN_CLEAR      = 1.5                     # tap ends to the nearest column
MIN_TRACK         = 1.0

QUARTER_CLOCKWISE = 3
RESISTOR_PITCH    = 2.0
RESISTOR_CLEAR    = 1.0                     # tap Activ to the lowest segment

RING              = 0.6                     # ptap1 width of the substrate ring
RING_GAP          = 0.4                     # Activ gap at the ring's corners
RING_METAL        = 0.12                    # ring Activ edge to its Metal1
RING_CLEAR        = 1.2                     # outermost column or shape to the ring

MIM_CLEAR         = 1.5                     # NWell top to the capacitor's Metal5


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

def schematic():
    """MOS, resistor and capacitor lines of the bias subcircuit."""
    mos, resistors, capacitors = {}, {}, {}
    for number, words in subcircuit_lines(NETLIST, CELL):
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = nodes.pop()
        if model in MODELS:
            drain, gate, source, bulk = nodes
            if bulk != RAIL[MODELS[model]]:
                raise ValueError(f"{NETLIST.name}:{number}: {words[0]} has its bulk on {bulk}")
            mos[words[0]] = (MODELS[model], micrometres(params["w"]), micrometres(params["l"]),
                             int(params.get("ng", "1")), (drain, gate, source))
        elif model == "rppd":
            resistors[words[0]] = (micrometres(params["w"]), micrometres(params["l"]), tuple(nodes))
        elif model == "cap_cmim":
            capacitors[words[0]] = (micrometres(params["w"]), micrometres(params["l"]), tuple(nodes))
        else:
            raise ValueError(f"{NETLIST.name}:{number}: {words[0]} is a {model}, which is not drawn")
    return mos, resistors, capacitors


def schematic_differences(mos, resistors, capacitors):
    placed = [slot for _, _, slots in BANDS for slot in slots if isinstance(slot, str)]
    differences = []
    for name in sorted(set(mos) | set(resistors)):
        if placed.count(name) != 1:
            differences.append(f"{name} is placed {placed.count(name)} times")
    for name in placed:
        if name not in mos and name not in resistors:
            differences.append(f"{name} is placed but not in the schematic")
    for name, (w, l, nodes) in resistors.items():
        if nodes[2] != "VSS":
            differences.append(f"{name} has its body on {nodes[2]}")
    if set(capacitors) != {CAPACITOR}:
        differences.append(f"the schematic has the capacitors {sorted(capacitors)}, {CAPACITOR} is drawn")
    return differences


# ----------------------------------------------------------------------
# Devices as drawn
# ----------------------------------------------------------------------

class Track:
    def __init__(self, net, y):
        self.net = net
        self.y = y
        self.vias = []


# ----------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------
# A band, bottom up: a tap stripe on the rail, Metal2 tracks for sources
# and drains, the devices on one baseline, a poly bar over each device's
# gates, and Metal2 tracks for the gates.

class Band:
    def __init__(self, drawing, name, kind, slots, mos, y0):
        self.drawing = drawing
        self.name = name
        self.kind = kind
        self.rail = RAIL[kind]
        self.devices = []
        for slot in slots:
            if isinstance(slot, tuple):
                dummy_kind, w, l = slot
                self.devices.append(Mos(drawing, f"{name}_dummy{len(self.devices)}", dummy_kind, w, l, 1,
                                           (self.rail,) * 3))
            else:
                kind_of, w, l, ng, nets = mos[slot]
                if kind_of != kind:
                    raise ValueError(f"{slot} is a {kind_of}, placed in the {kind} band {name}")
                self.devices.append(Mos(drawing, slot, kind, w, l, ng, nets))

        cursor = 0.0
        for device in self.devices:
            device.x = cursor - device.bbox.left
            cursor += device.bbox.width()
        self.right = cursor
        self.tap_right = cursor

        # tap, then source and drain tracks
        self.taps = [(y0, y0 + TAP_LENGTH[kind])]
        nets = []
        for device in self.devices:
            for _, net in device.terminals():
                if net != self.rail and net not in nets:
                    nets.append(net)
        first = self.taps[0][1] + CHANNEL_CLEAR
        self.sd_tracks = {net: Track(net, first + index * TRACK_PITCH) for index, net in enumerate(nets)}
        self.base = snap(max(first + (len(nets) - 1) * TRACK_PITCH + DEVICE_CLEAR,
                             self.taps[0][1] + MIN_CHANNEL))
        for device in self.devices:
            device.y = self.base - device.activ.bottom

        # gate tracks over the highest bar
        self.bar_top = max(device.bar()[0].top for device in self.devices)
        nets = []
        for device in self.devices:
            if not device.dummy and device.gate not in nets:
                nets.append(device.gate)
        first = self.bar_top + CHANNEL_CLEAR
        self.gate_tracks = {net: Track(net, first + index * TRACK_PITCH) for index, net in enumerate(nets)}
        self.top = first + max(len(nets) - 1, 0) * TRACK_PITCH + BAND_CLEAR

    def close(self):
        # a second tap over the last band of a kind
        self.taps.append((self.top, self.top + TAP_LENGTH[self.kind]))
        self.top = self.taps[-1][1] + BAND_CLEAR

    def tracks(self):
        return list(self.sd_tracks.values()) + list(self.gate_tracks.values())

    def draw(self):
        drawing = self.drawing
        self.rails = [draw_tap(drawing, self.kind, bottom, top, self.tap_right) for bottom, top in self.taps]
        for device in self.devices:
            for track, x in device.draw(drawing, self.rail, self.rails[0].y, self.base, self.sd_tracks,
                                        self.gate_tracks):
                drawing.square("Via1", x, track.y, VIA)
                track.vias.append(x)

        # thick gate oxide over the whole row
        bottom = min(device.y + device.bbox.bottom for device in self.devices)
        top = max(max(device.y + device.bbox.top for device in self.devices), self.bar_top + 0.1)
        drawing.box("ThickGateOx", 0.0, bottom, self.right, top)
        return self.rails


def draw_tap(drawing, kind, bottom, top, right):
    """A tap stripe with a Metal2 track on its rail."""
    cell = drawing.pcell("ptap1" if kind == "nmos" else "ntap1",
                         w=length(right + 2 * TAP_OVERHANG), l=length(top - bottom))
    drawing.place(cell, -TAP_OVERHANG, bottom)
    metal = max(drawing.shapes_of(cell, "Metal1"), key=lambda box: box.area())
    track = Track(RAIL[kind], bottom + metal.center().y)
    track.metal = metal.moved(pya.DVector(-TAP_OVERHANG, bottom))
    x = -TAP_OVERHANG + metal.left + 0.3
    while x < -TAP_OVERHANG + metal.right - 0.3:
        drawing.square("Via1", x, track.y, VIA)
        track.vias.append(x)
        x += TAP_VIA_PITCH
    return track


# ----------------------------------------------------------------------
# Reference resistor
# ----------------------------------------------------------------------
# Straight rppd segments, one over the next, joined head to head on
# Metal1 at alternate ends. Both free heads sit at the left: the lowest
# segment's on VSS strapped to the tap, the highest on rs under a track.

class ResistorBand:
    def __init__(self, drawing, slots, resistors, y0):
        self.drawing = drawing
        self.kind = "nmos"
        self.rail = "VSS"
        self.segments = [(slot, resistors[slot]) for slot in slots]
        self.taps = [(y0, y0 + TAP_LENGTH["nmos"])]
        first = self.taps[0][1] + RESISTOR_CLEAR
        self.rows = [first + index * RESISTOR_PITCH for index in range(len(self.segments))]

        # The chain runs from the top segment's left head down to VSS.
        nodes = [self.segments[-1][1][2][0]]
        for name, (_, _, (first_node, second_node, _)) in reversed(self.segments):
            if first_node != nodes[-1]:
                raise ValueError(f"{name} does not continue the series chain from {nodes[-1]}")
            nodes.append(second_node)
        if nodes[-1] != "VSS":
            raise ValueError(f"the resistor chain ends on {nodes[-1]}, not VSS")
        self.head_net = nodes[0]
        self.right = 0.0
        self.tap_right = 0.0
        segment_top = first
        self.heads = []
        for row, (_, (w, l, _)) in zip(self.rows, self.segments):
            cell = drawing.pcell("rppd", w=length(w), l=length(l))
            box = cell.dbbox()
            # a quarter turn clockwise, so the body runs along x
            x, y = snap(-box.bottom), snap(row + box.right)
            trans = pya.DTrans(QUARTER_CLOCKWISE, False, x, y)
            heads = sorted((shape.transformed(trans) for shape in drawing.shapes_of(cell, "Metal1")),
                           key=lambda head: head.left)
            self.heads.append((cell, (x, y), heads[0], heads[-1]))
            self.right = max(self.right, box.transformed(trans).right)
            segment_top = max(segment_top, box.transformed(trans).top)
        self.track_y = segment_top + CHANNEL_CLEAR
        self.sd_tracks = {self.head_net: Track(self.head_net, self.track_y)}
        self.gate_tracks = {}
        self.top = self.track_y + BAND_CLEAR

    def close(self):
        self.taps.append((self.top, self.top + TAP_LENGTH["nmos"]))
        self.top = self.taps[-1][1] + BAND_CLEAR

    def tracks(self):
        return list(self.sd_tracks.values())

    def draw(self):
        drawing = self.drawing
        self.rails = [draw_tap(drawing, "nmos", bottom, top, self.tap_right) for bottom, top in self.taps]
        for cell, (x, y), _, _ in self.heads:
            drawing.place(cell, x, y, rotation=QUARTER_CLOCKWISE)

        # heads joined at alternate ends, the first join at the right
        for index in range(len(self.heads) - 1):
            side = 3 if index % 2 == 0 else 2
            lower, upper = self.heads[index][side], self.heads[index + 1][side]
            drawing.box("Metal1", lower.left, lower.bottom, lower.right, upper.top)
        if len(self.heads) % 2:
            raise ValueError("an odd number of segments leaves a free head at the right")

        # lowest head to the tap, highest to the track
        head = self.heads[0][2]
        drawing.box("Metal1", head.left, self.rails[0].y, head.right, head.top)
        head = self.heads[-1][2]
        x = head.center().x
        track = self.sd_tracks[self.head_net]
        drawing.box("Metal1", head.left, head.bottom, head.right, track.y + TRACK / 2)
        drawing.square("Via1", x, track.y, VIA)
        track.vias.append(x)
        return self.rails


# ----------------------------------------------------------------------
# Run capacitor
# ----------------------------------------------------------------------
# The MIM's bottom plate (Metal5) is VSS and its top plate (TopMetal1)
# is run. Each plate steps down to Metal3 and Metal2 beside the MIM, the
# top plate through TopVia1 onto a Metal5 island.

class Capacitor:
    def __init__(self, drawing, w, l, nodes, x0, y0):
        self.drawing = drawing
        self.top_net, self.bottom_net = nodes
        self.cell = drawing.pcell("cmim", w=length(w), l=length(l))
        self.x0 = x0
        self.y0 = y0 - self.cell.dbbox().bottom
        self.w = w
        self.l = l
        self.island = (self.x0 + w + 3.0, self.y0 + l - 1.4)
        self.run_track = Track(self.top_net, self.island[1] - 0.3)
        self.vss_at = (self.x0 + w + 1.4, self.y0 + 1.0)
        self.top = self.y0 + self.cell.dbbox().top

    def stack(self, x, y, down_to):
        # vias stacked on two points
        drawing = self.drawing
        points = [x - 0.3, x + 0.3]
        for name in ["Metal4", "Metal3", "Metal2"] + (["Metal1"] if down_to == "Metal1" else []):
            drawing.box(name, x - 0.6, y - 0.35, x + 0.6, y + 0.35)
        for name in ["Via4", "Via3", "Via2"] + (["Via1"] if down_to == "Metal1" else []):
            for point in points:
                drawing.square(name, point, y, VIA)

    def draw(self):
        drawing = self.drawing
        x0, y0, w, l = self.x0, self.y0, self.w, self.l
        drawing.place(self.cell, x0, y0)

        # bottom plate, widened at its lower right for the stack
        x, y = self.vss_at
        drawing.box("Metal5", x0 + w, y0 - 0.6, x + 0.8, y + 0.6)
        self.stack(x, y, "Metal1")

        # top plate out to the right over an island of Metal5
        island_x, island_y = self.island
        drawing.box("TopMetal1", x0 + w - 0.5, island_y - 1.0, island_x + 1.2, y0 + l + 0.04)
        drawing.box("Metal5", island_x - 0.9, island_y - 0.8, island_x + 0.9, island_y + 1.0)
        drawing.square("TopVia1", island_x, island_y + 0.45, 0.42)
        self.stack(island_x, self.run_track.y, "Metal2")
        self.run_track.vias.append(island_x)


# ----------------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------------

def build(mos, resistors, capacitors):
    drawing = Drawing(CELL)

    # bands, bottom up
    bands = []
    y = 0.0
    for index, (name, kind, slots) in enumerate(BANDS):
        region = "nmos" if kind in ("nmos", "rppd") else "pmos"
        if bands and bands[-1].kind != region:
            y += REGION_GAP
        if kind == "rppd":
            band = ResistorBand(drawing, slots, resistors, y)
        else:
            band = Band(drawing, name, kind, slots, mos, y)
        following = BANDS[index + 1][1] if index + 1 < len(BANDS) else None
        if following is None or ("nmos" if following in ("nmos", "rppd") else "pmos") != region:
            band.close()
        bands.append(band)
        y = band.top

    # Every tap spans the widest band of its kind.
    for kind in RAIL:
        widest = max(band.right for band in bands if band.kind == kind)
        for band in bands:
            if band.kind == kind:
                band.tap_right = widest
    widest = max(band.right for band in bands)

    tracks = []
    rails = []
    for band in bands:
        band_rails = band.draw()
        rails += band_rails
        tracks += band_rails + band.tracks()

    # NWell over the PMOS bands
    pmos = [band for band in bands if band.kind == "pmos"]
    pmos_right = max(band.right for band in pmos)
    drawing.box("NWell", -TAP_OVERHANG - NWELL_MARGIN, pmos[0].taps[0][0] - NWELL_MARGIN,
                pmos_right + TAP_OVERHANG + NWELL_MARGIN, pmos[-1].top)

    # run capacitor over the PMOS bands
    w, l, nodes = capacitors[CAPACITOR]
    capacitor = Capacitor(drawing, w, l, nodes, 1.0, pmos[-1].top + MIM_CLEAR)
    capacitor.draw()
    tracks.append(capacitor.run_track)

    # columns: every port, and every inner net with more than one track
    count = {}
    for track in tracks:
        count[track.net] = count.get(track.net, 0) + 1
    inner = [net for net in count if count[net] > 1 and net not in PORTS]
    missing = [net for net in inner if net not in INNER_ORDER]
    if missing:
        raise ValueError(f"the inner nets {missing} have no column in INNER_ORDER")
    inner = [net for net in INNER_ORDER if net in inner]
    left_edge = -TAP_OVERHANG - COLUMN_CLEAR
    columns = {}
    for index, net in enumerate(reversed(inner)):
        columns[net] = left_edge - index * INNER_PITCH
    for index, net in enumerate(reversed(LEFT_PORTS)):
        columns[net] = left_edge - len(inner) * INNER_PITCH - index * PORT_PITCH - (PORT_PITCH - INNER_PITCH)
    right_edge = widest + TAP_OVERHANG + COLUMN_CLEAR
    for index, net in enumerate(RIGHT_PORTS):
        columns[net] = right_edge + index * PORT_PITCH

    # tracks out to their columns
    reach = {}
    for track in tracks:
        if not track.vias:
            raise ValueError(f"the {track.net} track at y = {track.y:.3f} reaches no terminal")
        left, right = min(track.vias), max(track.vias)
        if track.net in columns:
            x = columns[track.net]
            drawing.square("Via2", x, track.y, VIA)
            left, right = min(left, x), max(right, x)
            low, high = reach.get(track.net, (track.y, track.y))
            reach[track.net] = (min(low, track.y), max(high, track.y))
        right = max(right, left + MIN_TRACK)
        drawing.box("Metal2", left - TRACK / 2, track.y - TRACK / 2, right + TRACK / 2, track.y + TRACK / 2)
    for net in PORTS:
        if net not in reach and net != "VCM":
            raise ValueError(f"the port {net} reaches no track")

    # substrate ring
    ring_left = min(columns.values()) - TRACK / 2 - RING_CLEAR - RING
    ring_right = max(columns.values()) + TRACK / 2 + RING_CLEAR + RING
    ring_bottom = -RING_CLEAR - RING
    ring_top = max(capacitor.top, pmos[-1].top) + RING_CLEAR + RING
    if ring_right - ring_left > 160.0:
        raise ValueError(f"the cell is {ring_right - ring_left:.2f} um wide, over 160 um")
    side = ring_top - ring_bottom - 2 * RING - 2 * RING_GAP
    for x, y, cell in [
            (ring_left, ring_bottom, drawing.pcell("ptap1", w=length(ring_right - ring_left), l=length(RING))),
            (ring_left, ring_top - RING, drawing.pcell("ptap1", w=length(ring_right - ring_left), l=length(RING))),
            (ring_left, ring_bottom + RING + RING_GAP, drawing.pcell("ptap1", w=length(RING), l=length(side))),
            (ring_right - RING, ring_bottom + RING + RING_GAP,
             drawing.pcell("ptap1", w=length(RING), l=length(side)))]:
        drawing.place(cell, x, y)
    inset = RING_METAL
    drawing.box("Metal1", ring_left + inset, ring_bottom + inset, ring_right - inset, ring_bottom + RING - inset)
    drawing.box("Metal1", ring_left + inset, ring_top - RING + inset, ring_right - inset, ring_top - inset)
    drawing.box("Metal1", ring_left + inset, ring_bottom + inset, ring_left + RING - inset, ring_top - inset)
    drawing.box("Metal1", ring_right - RING + inset, ring_bottom + inset, ring_right - inset, ring_top - inset)
    ring_low = ring_bottom + RING / 2
    ring_high = ring_top - RING / 2

    # substrate tap stripes out to the ring on Metal1
    for rail in rails:
        if rail.net == "VSS":
            drawing.box("Metal1", ring_left + inset, rail.metal.bottom, rail.metal.left + 0.1, rail.metal.top)
            drawing.box("Metal1", rail.metal.right - 0.1, rail.metal.bottom, ring_right - inset, rail.metal.top)

    # capacitor's VSS stack up to the ring
    x, y = capacitor.vss_at
    drawing.box("Metal1", x - 0.4, y, x + 0.4, ring_high)

    # columns, the ports full height and labelled near the foot
    for net, x in columns.items():
        if net in PORTS:
            low, high = ring_low, ring_high
            foot = ring_bottom + RING + 0.6
            drawing.box("Metal3.pin", x - TRACK / 2, foot, x + TRACK / 2, foot + 2 * TRACK)
            drawing.label("Metal3", net, x, foot + TRACK)
        else:
            low, high = reach[net]
        drawing.box("Metal3", x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)

    # VSS column onto the ring at both ends
    x = columns["VSS"]
    for y in (ring_low, ring_high):
        drawing.square("Via1", x, y, VIA)
        drawing.box("Metal2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        drawing.square("Via2", x, y, VIA)

    drawing.prune()
    return drawing, bands, columns, (ring_left, ring_bottom, ring_right, ring_top)


def main(arguments):
    if len(arguments) != 1:
        print("usage: bias.py OUT.gds", file=sys.stderr)
        return 2
    target = pathlib.Path(arguments[0])

    # an old layout must not outlive a failed run
    target.unlink(missing_ok=True)

    mos, resistors, capacitors = schematic()
    differences = schematic_differences(mos, resistors, capacitors)
    if differences:
        for text in differences:
            print(f"bias: {text}", file=sys.stderr)
        print("bias: the floorplan differs from the schematic, nothing written", file=sys.stderr)
        return 1

    drawing, bands, columns, ring = build(mos, resistors, capacitors)
    found = rules.check_cell(drawing.layout, drawing.top)
    if found:
        rules.report(found, sys.stderr)
        print(f"bias: {len(found)} rule violations, nothing written", file=sys.stderr)
        return 1

    drawing.write(target)
    box = drawing.top.dbbox()
    print(f"bias: {len(bands)} bands, {box.width():.1f} x {box.height():.1f} um, written to {target}")
    for net, x in sorted(columns.items(), key=lambda item: item[1]):
        if net in PORTS:
            print(f"bias: port {net:4s} at x = {x - box.left:7.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

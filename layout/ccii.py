#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ccii.py
# Current conveyor layout from the kit's PCells
# ----------------------------------------------------------------------

import pathlib
import sys

import pya

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import rules  # noqa: E402
from draw import Drawing, Mos, length, micrometres, snap, subcircuit_lines  # noqa: E402

NETLIST = pathlib.Path(__file__).resolve().parent.parent / "netlist" / "ccii.spice"
CELL = "ccii"

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
# Bands from the bottom up, NMOS first, then PMOS in one NWell. A slot
# of None is a dummy of the band's first device, every terminal on VSS.

PAIR = ["xm1", "xm2", "xm2_2", "xm1_2", "xm2_3", "xm1_3", "xm1_4", "xm2_4"]

BANDS = [
    # band          kind    guard  devices                                                  align
    ("n_pair",     "nmos",  True,  [None] + PAIR + [None],                                  "left"),
    ("n_small",    "nmos",  False, ["xmpd2", "xmpd4", "xmpd7", "xmlp", "xmsn", "xmbn", "xmbnc",
                                    "xmfn", "xmdn2", "xmdn1", "xmlnc", "xmlnd"],             "left"),
    ("n_cascode",  "nmos",  False, ["xmt", "xm1c", "xm2c"],                                 "left"),
    ("n_out",      "nmos",  False, ["xmzn", "xmon", "xmonc", "xmznc"],                      "right"),
    ("p_out",      "pmos",  False, ["xmzp", "xmop", "xmopc", "xmzpc"],                      "right"),
    ("p_small",    "pmos",  False, ["xmpd1", "xmpd3", "xmpd5", "xmpd8", "xmtp", "xmtpc", "xmfp",
                                    "xmsp", "xmdp2", "xmdp1", "xmln", "xmlpc", "xmlpd"],    "left"),
    ("p_load",     "pmos",  False, ["xm3c", "xm3", "xm4", "xm4c"],                          "left"),
]

# Capacitors left to right over the resistors, and the two resistor strings
CAPACITORS = ["xcb", "xccp", "xccn"]
STRINGS = [("xrzp", 6), ("xrzn", 6)]

# Port columns. Y sits at the left edge, the rest at the right edge, left
# to right. X and Z each have a supply column on both sides, and the
# enables stand beyond VSS from both.
LEFT_PORTS = ["Y"]
RIGHT_PORTS = ["FB", "nb", "pb", "nc", "pc", "en", "enb", "VSS", "X", "VDD", "Z", "VSS"]
RAIL = {"nmos": "VSS", "pmos": "VDD"}

# ----------------------------------------------------------------------
# Drawing rules, um
# ----------------------------------------------------------------------

CONT            = 0.16
CONT_PITCH      = 0.36
VIA             = 0.19
STRAP           = 0.26
TRACK           = 0.30
TRACK_PITCH     = 0.56
COLUMN_PITCH    = 0.60
CHANNEL_CLEAR   = 0.45
DEVICE_CLEAR    = 0.60
MIN_CHANNEL     = 1.30
BAND_CLEAR      = 0.45
TAP_LENGTH      = {"nmos": 0.5, "pmos": 1.0}  # an ntap1 under 1 um breaks NBL.a
TAP_OVERHANG    = 2.0
TAP_VIA_PITCH   = 2.0
GUARD           = 0.40                          # guard ring side strips
GUARD_CLEAR     = 1.20                          # strip to the band's thick oxide
REGION_GAP      = 3.0
NWELL_MARGIN    = 0.6
COLUMN_CLEAR    = 1.5
RING            = 0.60
RING_CLEAR      = 1.5
MIN_TRACK       = 1.0

SEGMENT_PITCH   = 2.0                           # resistor units, body 1 um
STRING_GAP      = 4.0
RESISTOR_CLEAR  = 1.2
CAP_PITCH       = 40.2
PLATE           = 0.6                           # Metal5 past the MIM, as the PCell draws it
TAB             = 2.0
STACK_DROP      = 4.0                           # stack pads below the bottom plate
TOP_VIA1        = 0.42


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}


def schematic():
    mos, resistors, capacitors = {}, {}, {}
    for number, words in subcircuit_lines(NETLIST, CELL):
        name = words[0]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if len(words) > 5 and words[5] in MODELS:
            mos[name] = (MODELS[words[5]], micrometres(params["w"]), micrometres(params["l"]),
                         int(params.get("ng", "1")), tuple(words[1:5]))
        elif len(words) > 4 and words[4] == "rppd":
            resistors[name] = (micrometres(params["w"]), micrometres(params["l"]), tuple(words[1:4]))
        elif len(words) > 3 and words[3] == "cap_cmim":
            capacitors[name] = (micrometres(params["w"]), micrometres(params["l"]), tuple(words[1:3]))
        else:
            raise ValueError(f"{NETLIST.name}:{number}: no drawing for {' '.join(words)}")
    return mos, resistors, capacitors


def differences(mos, resistors, capacitors):
    found = []
    placed = [slot for _, _, _, slots, _ in BANDS for slot in slots if slot]
    for name in sorted(set(mos) | set(placed)):
        if placed.count(name) != 1:
            found.append(f"{name} is placed {placed.count(name)} times")
    for name, (kind, w, l, ng, (drain, gate, source, bulk)) in mos.items():
        if bulk != RAIL[kind]:
            found.append(f"{name} has its bulk on {bulk}")
    units = [f"{stem}{unit}" for stem, count in STRINGS for unit in range(1, count + 1)]
    if sorted(units) != sorted(resistors):
        found.append(f"resistor units {sorted(resistors)} differ from the strings drawn")
    if sorted(CAPACITORS) != sorted(capacitors):
        found.append(f"capacitors {sorted(capacitors)} differ from those drawn")
    for stem, count in STRINGS:
        if len({resistors[unit][:2] for unit in units if unit.startswith(stem)}) != 1:
            found.append(f"the units of {stem} differ in size")
        for unit in range(1, count):
            if resistors[f"{stem}{unit}"][2][1] != resistors[f"{stem}{unit + 1}"][2][0]:
                found.append(f"{stem}{unit} and {stem}{unit + 1} are not in series")
    return found


# ----------------------------------------------------------------------
# Devices as drawn
# ----------------------------------------------------------------------

class Track:
    def __init__(self, net, y):
        self.net = net
        self.y = y
        self.vias = []      # Via1 positions
        self.drops = []     # Via2 positions, from Metal3 above


# ----------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------
# A band, bottom up: a tap stripe on the rail, Metal2 tracks for sources
# and drains, the devices on one baseline, a poly bar over each device's
# gates, and Metal2 tracks for the gates.

class Band:
    def __init__(self, drawing, mos, name, kind, guard, slots, y0, closed):
        self.drawing = drawing
        self.name = name
        self.kind = kind
        self.guard = guard
        self.rail = RAIL[kind]
        self.devices = []
        for slot in slots:
            if slot is None:
                first = next(mos[s] for s in slots if s)
                _, w, l, ng, _ = first
                self.devices.append(Mos(drawing, f"dummy_{name}_{len(self.devices)}", kind,
                                           w / ng, l, 1, (self.rail,) * 3))
            else:
                model, w, l, ng, (drain, gate, source, _) = mos[slot]
                if model != kind:
                    raise ValueError(f"{slot} is {model} in a {kind} band")
                self.devices.append(Mos(drawing, slot, kind, w, l, ng, (drain, gate, source)))

        # side by side, bounding boxes touching
        cursor = 0.0
        for device in self.devices:
            device.x = cursor - device.bbox.left
            cursor += device.bbox.width()
        self.left = 0.0
        self.right = cursor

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
        if guard or closed:
            self.close()

    def shift(self, dx):
        for device in self.devices:
            device.x += dx
        self.left += dx
        self.right += dx

    def close(self):
        # a second tap over the band
        self.taps.append((self.top, self.top + TAP_LENGTH[self.kind]))
        self.top = self.taps[-1][1] + BAND_CLEAR

    def tracks(self):
        return list(self.sd_tracks.values()) + list(self.gate_tracks.values())

    def draw(self, left, right):
        drawing = self.drawing
        rails = [self.draw_tap(bottom, top, left, right) for bottom, top in self.taps]
        for device in self.devices:
            for track, x in device.draw(drawing, self.rail, rails[0].y, self.base, self.sd_tracks, self.gate_tracks):
                track.vias.append(x)

        # thick gate oxide over the whole row
        bottom = min(device.y + device.bbox.bottom for device in self.devices)
        top = max(max(device.y + device.bbox.top for device in self.devices), self.bar_top + 0.1)
        drawing.box("ThickGateOx", self.left, bottom, self.right, top)

        # guard ring sides, joining the two taps
        if self.guard:
            low, high = self.taps[0][1], self.taps[-1][0]
            for x in (self.left - GUARD_CLEAR - GUARD / 2, self.right + GUARD_CLEAR + GUARD / 2):
                substrate_strip(drawing, x - GUARD / 2, low, x + GUARD / 2, high, vertical=True)
                drawing.box("Metal1", x - STRAP / 2, rails[0].y, x + STRAP / 2, rails[-1].y)
        return rails

    def draw_tap(self, bottom, top, left, right):
        drawing = self.drawing
        cell = drawing.pcell("ptap1" if self.kind == "nmos" else "ntap1",
                             w=length(right - left), l=length(top - bottom))
        drawing.place(cell, left, bottom)
        metal = max(drawing.shapes_of(cell, "Metal1"), key=lambda box: box.area())
        track = Track(self.rail, bottom + metal.center().y)
        x = left + metal.left + 0.3
        while x < left + metal.right - 0.3:
            track.vias.append(x)
            x += TAP_VIA_PITCH
        return track


def substrate_strip(drawing, left, bottom, right, top, vertical):
    # P+ tie drawn from layers, so that its ends can merge into a tap
    drawing.box("Activ", left, bottom, right, top)
    drawing.box("pSD", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)
    if vertical:
        x = (left + right) / 2
        y = bottom + 0.4
        while y + CONT / 2 < top - 0.4 + 1e-6:
            drawing.square("Cont", x, y, CONT)
            y += CONT_PITCH
        drawing.box("Metal1", x - STRAP / 2, bottom, x + STRAP / 2, top)
    else:
        y = (bottom + top) / 2
        x = left + 0.4
        while x + CONT / 2 < right - 0.4 + 1e-6:
            drawing.square("Cont", x, y, CONT)
            x += CONT_PITCH
        drawing.box("Metal1", left, y - STRAP / 2, right, y + STRAP / 2)


# ----------------------------------------------------------------------
# Compensation: resistor strings under the capacitors
# ----------------------------------------------------------------------
# Each string is six horizontal units stacked, joined at alternate ends,
# so both of its ends lie at its left side. Under the strings runs a
# channel of Metal2 tracks, which the string ends reach on Metal1 and
# the capacitor plates reach on Metal3 from their stacks.

def segment_pads(drawing, cell):
    # Metal1 end pads of a unit turned by 90 degrees, left first
    turn = pya.DTrans(1, False, 0, 0)
    pads = [turn * box for box in drawing.shapes_of(cell, "Metal1")]
    return sorted(pads, key=lambda box: box.left)


def draw_compensation(drawing, resistors, capacitors, y0, x0):
    channel_nets = ["GN", "GP", "X", "cn", "cp"]
    tracks = {net: Track(net, y0 + index * TRACK_PITCH) for index, net in enumerate(channel_nets)}
    strings_bottom = y0 + (len(channel_nets) - 1) * TRACK_PITCH + RESISTOR_CLEAR + 0.2

    # resistor strings
    x = x0 + 1.5
    right = x
    for stem, count in STRINGS:
        w, l, _ = resistors[f"{stem}1"]
        cell = drawing.pcell("rppd", w=length(w), l=length(l), b=0)
        pads = segment_pads(drawing, cell)
        origin = x - pads[0].left
        placed = []
        for unit in range(count):
            y = strings_bottom + unit * SEGMENT_PITCH
            drawing.place(cell, origin, y, rotation=1)
            placed.append([pya.DBox(pad.left + origin, pad.bottom + y, pad.right + origin, pad.top + y)
                           for pad in pads])
        for unit in range(count - 1):
            side = 1 if unit % 2 == 0 else 0
            low, high = placed[unit][side], placed[unit + 1][side]
            drawing.box("Metal1", low.left, low.bottom, low.right, high.top)

        start, end = placed[0][0], placed[-1][0]
        first, last = resistors[f"{stem}1"][2][0], resistors[f"{stem}{count}"][2][1]
        cx = start.center().x
        drawing.box("Metal1", cx - STRAP / 2, tracks[first].y - TRACK / 2, cx + STRAP / 2, start.top)
        tracks[first].vias.append(cx)
        jog = start.left - 1.0
        drawing.box("Metal1", jog - STRAP / 2, end.bottom, end.right, end.top)
        drawing.box("Metal1", jog - STRAP / 2, tracks[last].y - TRACK / 2, jog + STRAP / 2, end.top)
        tracks[last].vias.append(jog)
        right = max(right, placed[0][1].right)
        x = right + STRING_GAP + 1.0
    strings_top = strings_bottom + (STRINGS[0][1] - 1) * SEGMENT_PITCH + 1.2

    # capacitors with their stacks below
    plate_bottom = strings_top + RESISTOR_CLEAR + STACK_DROP + 1.0
    for index, name in enumerate(CAPACITORS):
        w, l, (top_net, bottom_net) = capacitors[name]
        cell = drawing.pcell("cmim", w=length(w), l=length(l))
        cx = x0 + PLATE + index * CAP_PITCH
        cy = plate_bottom + PLATE
        drawing.place(cell, cx, cy)
        bottom_x = cx + 2.0 + TAB / 2
        top_x = cx + 7.0 + TAB / 2
        pad_y = cy - PLATE - STACK_DROP + 0.8

        # bottom plate, Metal5 down to the stack
        drawing.box("Metal5", bottom_x - TAB / 2, pad_y - 0.8, bottom_x + TAB / 2, cy - PLATE + 0.1)
        stack(drawing, bottom_x, pad_y)

        # top plate, TopMetal1 down to a Metal5 island
        island_top = cy - PLATE - 1.2
        drawing.box("TopMetal1", top_x - TAB / 2, pad_y - 0.8, top_x + TAB / 2, cy + 0.5)
        drawing.box("Metal5", top_x - 0.7, pad_y - 0.8, top_x + 0.7, island_top)
        drawing.square("TopVia1", top_x, island_top - 0.6, TOP_VIA1)
        stack(drawing, top_x, pad_y)

        for net, xs in ((bottom_net, bottom_x), (top_net, top_x)):
            track = tracks[net]
            drawing.box("Metal3", xs - TRACK / 2, track.y - TRACK / 2, xs + TRACK / 2, pad_y + 0.6)
            track.drops.append(xs)
        caps_right = cx + w + PLATE
        top = cy + l + PLATE
    return list(tracks.values()), top, max(caps_right, right)


def stack(drawing, x, y):
    # Metal3 to Metal5, 2 x 2 vias a level
    for name in ("Metal3", "Metal4"):
        drawing.box(name, x - 0.6, y - 0.6, x + 0.6, y + 0.6)
    for dx in (-0.205, 0.205):
        for dy in (-0.205, 0.205):
            drawing.square("Via3", x + dx, y + dy, VIA)
            drawing.square("Via4", x + dx, y + dy, VIA)


# ----------------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------------

def build(mos, resistors, capacitors):
    drawing = Drawing(CELL)

    # bands, bottom up
    bands = []
    y = 0.0
    for index, (name, kind, guard, slots, _) in enumerate(BANDS):
        if bands and bands[-1].kind != kind:
            y += REGION_GAP
        closed = index + 1 == len(BANDS) or BANDS[index + 1][1] != kind
        band = Band(drawing, mos, name, kind, guard, slots, y, closed)
        bands.append(band)
        y = band.top

    # compensation over the PMOS region
    comp_tracks, comp_top, comp_right = draw_compensation(drawing, resistors, capacitors,
                                                          y + REGION_GAP, 0.0)
    content_right = max(max(band.right for band in bands), comp_right)

    # the output bands end beside the port columns, which keeps X and Z short
    for band, (_, _, _, _, align) in zip(bands, BANDS):
        if align == "right":
            band.shift(content_right - band.right)

    tracks = []
    for band in bands:
        left = band.left - TAP_OVERHANG
        right = band.right + TAP_OVERHANG
        tracks += band.draw(left, right) + band.tracks()
    tracks += comp_tracks

    # NWell over the PMOS bands
    pmos = [band for band in bands if band.kind == "pmos"]
    drawing.box("NWell", min(band.left for band in pmos) - TAP_OVERHANG - NWELL_MARGIN,
                pmos[0].taps[0][0] - NWELL_MARGIN,
                max(band.right for band in pmos) + TAP_OVERHANG + NWELL_MARGIN, pmos[-1].taps[-1][1] + NWELL_MARGIN)

    # columns: inner nets left of the bands, ports at the edges
    count = {}
    for track in tracks:
        count[track.net] = count.get(track.net, 0) + 1
    ports = set(LEFT_PORTS) | set(RIGHT_PORTS)
    inner = sorted(net for net in count if count[net] > 1 and net not in ports)
    inner_x = {net: -TAP_OVERHANG - COLUMN_CLEAR - (len(inner) - 1 - index) * COLUMN_PITCH
               for index, net in enumerate(inner)}
    left_edge = min(inner_x.values()) - COLUMN_PITCH
    left_x = {net: left_edge - (len(LEFT_PORTS) - 1 - index) * COLUMN_PITCH for index, net in enumerate(LEFT_PORTS)}
    right_start = content_right + TAP_OVERHANG + COLUMN_CLEAR
    right_x = [(net, right_start + index * COLUMN_PITCH) for index, net in enumerate(RIGHT_PORTS)]

    # substrate ring
    ring_left = min(left_x.values()) - COLUMN_PITCH - RING
    ring_right = right_x[-1][1] + COLUMN_PITCH + RING
    ring_bottom = -RING_CLEAR - RING
    ring_top = comp_top + RING_CLEAR + RING
    for left, bottom, right, top, vertical in (
            (ring_left, ring_bottom, ring_right, ring_bottom + RING, False),
            (ring_left, ring_top - RING, ring_right, ring_top, False),
            (ring_left, ring_bottom + RING, ring_left + RING, ring_top - RING, True),
            (ring_right - RING, ring_bottom + RING, ring_right, ring_top - RING, True)):
        substrate_strip(drawing, left, bottom, right, top, vertical)
    for x in (ring_left, ring_right - RING):
        for y in (ring_bottom, ring_top - RING):
            drawing.box("Metal1", x, y, x + RING, y + RING)

    # tracks out to their columns
    reach = {}
    target = {}
    for net, x in inner_x.items():
        target[net] = [x]
    for net, x in left_x.items():
        target[net] = [x]
    for net, x in right_x:
        target.setdefault(net, []).append(x)
    for track in tracks:
        points = track.vias + track.drops
        if not points:
            raise ValueError(f"the {track.net} track at y = {track.y:.3f} reaches no terminal")
        columns = target.get(track.net, [])
        if track.net in RAIL.values():
            columns = columns[:1]
        if not columns and count[track.net] == 1 and len(points) < 2 and track.net not in ports:
            raise ValueError(f"{track.net} has one terminal only")
        for x in columns:
            drawing.square("Via2", x, track.y, VIA)
            low, high = reach.get(track.net, (track.y, track.y))
            reach[track.net] = (min(low, track.y), max(high, track.y))
        for x in track.vias:
            drawing.square("Via1", x, track.y, VIA)
        for x in track.drops:
            drawing.square("Via2", x, track.y, VIA)
        left = min(points + columns)
        right = max(max(points + columns), left + MIN_TRACK)
        drawing.box("Metal2", left - TRACK / 2, track.y - TRACK / 2, right + TRACK / 2, track.y + TRACK / 2)

    for net, x in inner_x.items():
        low, high = reach[net]
        drawing.box("Metal3", x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)

    # port columns over the whole height, labelled near the foot
    column_bottom = ring_bottom + RING / 2
    column_top = ring_top - RING / 2
    for net, x in list(left_x.items()) + right_x:
        drawing.box("Metal3", x - TRACK / 2, column_bottom - TRACK / 2, x + TRACK / 2, column_top + TRACK / 2)
        drawing.box("Metal3.pin", x - TRACK / 2, column_bottom + 1.0, x + TRACK / 2, column_bottom + 3.0)
        drawing.label("Metal3", net, x, column_bottom + 2.0)
        if net == "VSS":
            for y in (column_bottom, column_top):
                drawing.square("Via1", x, y, VIA)
                side = 1 if y == column_bottom else -1
                drawing.box("Metal2", x - TRACK / 2, min(y, y + side * 0.5) - TRACK / 2,
                            x + TRACK / 2, max(y, y + side * 0.5) + TRACK / 2)
                drawing.square("Via2", x, y + side * 0.5, VIA)

    drawing.prune()
    return drawing, bands, list(left_x.items()) + right_x


def main(arguments):
    if len(arguments) != 1:
        print("usage: ccii.py OUT.gds", file=sys.stderr)
        return 2
    target = pathlib.Path(arguments[0])

    # an old layout must not outlive a failed run
    target.unlink(missing_ok=True)

    try:
        mos, resistors, capacitors = schematic()
        found = differences(mos, resistors, capacitors)
        if found:
            for text in found:
                print(f"ccii: {text}", file=sys.stderr)
            print("ccii: the floorplan differs from the schematic, nothing written", file=sys.stderr)
            return 1
        drawing, bands, columns = build(mos, resistors, capacitors)
    except ValueError as error:
        print(f"ccii: {error}, nothing written", file=sys.stderr)
        return 1

    found = rules.check_cell(drawing.layout, drawing.top)
    if found:
        rules.report(found, sys.stderr)
        print(f"ccii: {len(found)} rule violations, nothing written", file=sys.stderr)
        return 1

    drawing.write(target)
    box = drawing.top.dbbox()
    places = ", ".join(f"{net} {x - box.left:.2f}" for net, x in columns)
    print(f"ccii: {len(bands)} bands, {box.width():.1f} x {box.height():.1f} um, written to {target}")
    print(f"ccii: port columns at x = {places} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

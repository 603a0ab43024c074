#!/usr/bin/env python3
# ----------------------------------------------------------------------
# mirror_bank.py
# Mirror bank layout from the kit's PCells
# ----------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import draw  # noqa: E402
import rules  # noqa: E402
from draw import length, snap  # noqa: E402

# ----------------------------------------------------------------------
# Unit sizes
# ----------------------------------------------------------------------
# Total width and length in um and the number of fingers of each unit.
# They must equal netlist/mirror_bank.spice, which is compared before
# anything is drawn. Every position below follows from the cells that
# the PCells draw for these sizes.

UNITS = {
    # unit              kind      w        l      ng
    "n_mirror":       ("nmos",     4.0,    8.0,     1),
    "n_mirror_cas":   ("nmos",    16.0,    2.0,     2),
    "n_upper_cas":    ("nmos",    16.0,    1.0,     2),
    "p_mirror":       ("pmos",     8.0,    4.0,     1),
    "p_mirror_cas":   ("pmos",    16.0,    2.0,     1),
    "n_io":           ("nmos",     4.0,   16.0,     1),
    "n_io_pair":      ("nmos",     4.0,   16.0,     2),
    "n_io_cas":       ("nmos",     4.0,    1.0,     1),
    "n_io_upper":     ("nmos",     4.0,    1.0,     1),
    "p_io":           ("pmos",     4.0,    8.0,     1),
    "p_io_cas":       ("pmos",     8.0,    1.0,     1),
    "p_ref":          ("pmos",     8.0,    4.0,     1),
    "p_ref_cas":      ("pmos",     8.0,    1.0,     1),
    "steer_p":        ("pmos",     8.0,    0.45,    2),
    "steer_n":        ("nmos",     2.0,    0.45,    2),
    "replica_n":      ("nmos",   600.0,    0.45,   60),
    "replica_p":      ("pmos",  2400.0,    0.45,   80),
    "weak_diode_n":   ("nmos",     1.0,   12.0,     1),
    "weak_diode_p":   ("pmos",     1.0,    4.0,     1),
    "switch_n":       ("nmos",     0.5,    1.0,     1),
    "switch_p":       ("pmos",     0.5,    1.0,     1),
    "hold_n":         ("nmos",     1.0,    1.0,     1),
    "hold_p":         ("pmos",     1.0,    1.0,     1),
    "n_ref":          ("nmos",     4.0,    4.0,     1),
    "n_half_ref":     ("nmos",     2.0,    4.0,     1),
    "p_half_ref":     ("pmos",     4.0,    4.0,     1),
    "n_quarter_io":   ("nmos",     1.0,   16.0,     1),
    "p_quarter_io":   ("pmos",     1.0,    8.0,     1),
    "p_double_mirror": ("pmos",   16.0,    4.0,     2),
    "n_double_mirror": ("nmos",    8.0,    8.0,     1),
    "timer_cap":      ("nmos",     8.0,    8.0,     1),
    "out_hold_n":     ("nmos",     4.0,    0.45,    1),
    "out_hold_p":     ("pmos",     4.0,    0.45,    1),
    "logic_n":        ("nmos",     1.0,    1.0,     1),
    "logic_p":        ("pmos",     2.0,    1.0,     1),
}

# ----------------------------------------------------------------------
# Devices and nets
# ----------------------------------------------------------------------

# Left to right in the spine: the enables, VSS as a shield, the supplies
# and signals, then the bias lines. Z lies between VDD and VCM, so both
# its neighbours are quiet. Every other net that leaves its band rises on
# Metal3 over the bands.
PORTS = ["en", "enb", "VSS", "VDD", "Z", "VCM", "HP", "HN", "FW", "nb", "pb", "nc", "pc"]

RAIL = {"nmos": "VSS", "pmos": "VDD"}

DEVICES = {
    # instance       unit             drain       gate     source
    "xsteerp":     ("steer_p",       "a",        "sp",    "Z"),
    "xsteern":     ("steer_n",       "b",        "sn",    "Z"),
    "xprepn":      ("p_io",          "prepn_m",  "pio",   "VDD"),
    "xprepnc":     ("p_io_cas",      "sn",       "pc",    "prepn_m"),
    "xrepn":       ("replica_n",     "sn",       "sn",    "VCM"),
    "xrepp":       ("replica_p",     "sp",       "sp",    "VCM"),
    "xrepps":      ("n_io_pair",     "sp",       "nio",   "VSS"),
    "xpref":       ("p_ref",         "pref_m",   "pb",    "VDD"),
    "xprefc":      ("p_ref_cas",     "nio",      "pc",    "pref_m"),
    "xnio":        ("n_io_pair",     "nio_m",    "nio",   "VSS"),
    "xnioc":       ("n_io_cas",      "nio",      "nc",    "nio_m"),
    "xnpio":       ("n_io_pair",     "npio_m",   "nio",   "VSS"),
    "xnpioc":      ("n_io_cas",      "pio",      "nc",    "npio_m"),
    "xpio":        ("p_io",          "pio_m",    "pio",   "VDD"),
    "xpioc":       ("p_io_cas",      "pio",      "pc",    "pio_m"),
    "xpncas":      ("p_ref",         "pncas_m",  "pb",    "VDD"),
    "xpncasc":     ("p_ref_cas",     "ncas",     "pc",    "pncas_m"),
    "xncasd":      ("weak_diode_n",  "ncas",     "ncas",  "VSS"),
    "xnpcas":      ("n_ref",         "npcas_m",  "nb",    "VSS"),
    "xnpcasc":     ("n_io_cas",      "pcas",     "nc",    "npcas_m"),
    "xpcasd":      ("weak_diode_p",  "pcas",     "pcas",  "VDD"),
    "xpa":         ("p_io",          "pa_m",     "pio",   "VDD"),
    "xpac":        ("p_io_cas",      "a",        "pc",    "pa_m"),
    "xnb":         ("n_io_pair",     "nb_m",     "nio",   "VSS"),
    "xnbc":        ("n_io_cas",      "nb_t",     "nc",    "nb_m"),
    "xnbt":        ("n_io_upper",    "b",        "VCM",   "nb_t"),
    "xnhp":        ("n_io_pair",     "nhp_m",    "nio",   "VSS"),
    "xnhpc":       ("n_io_cas",      "HP",       "nc",    "nhp_m"),
    "xnfw1":       ("n_io_pair",     "nfw1_m",   "nio",   "VSS"),
    "xnfw1c":      ("n_io_cas",      "FW",       "nc",    "nfw1_m"),
    "xnfw2":       ("n_io_pair",     "nfw2_m",   "nio",   "VSS"),
    "xnfw2c":      ("n_io_cas",      "FW",       "nc",    "nfw2_m"),
    "xphn":        ("p_io",          "phn_m",    "pio",   "VDD"),
    "xphnc":       ("p_io_cas",      "HN",       "pc",    "phn_m"),
    "xoffnio":     ("switch_n",      "nio",      "enb",   "VSS"),
    "xoffpio":     ("switch_p",      "pio",      "en",    "VDD"),
    "xoffncas":    ("switch_n",      "ncas",     "enb",   "VSS"),
    "xoffpcas":    ("switch_p",      "pcas",     "en",    "VDD"),
    "xoffsp":      ("hold_n",        "sp",       "enb",   "VCM"),
    "xoffsn":      ("hold_p",        "sn",       "en",    "VCM"),
    "xoffa":       ("switch_n",      "a",        "enb",   "VSS"),
    "xoffcm4in":   ("switch_n",      "cm4in",    "enb",   "VSS"),
    "xoffb":       ("switch_p",      "b",        "en",    "VDD"),
    "xoffcm3in":   ("switch_p",      "cm3in",    "en",    "VDD"),

    # output holds
    "xholdhpn":    ("out_hold_n",    "HP",       "hold",  "VCM"),
    "xholdhpp":    ("out_hold_p",    "HP",       "holdn", "VCM"),
    "xholdhnn":    ("out_hold_n",    "HN",       "hold",  "VCM"),
    "xholdhnp":    ("out_hold_p",    "HN",       "holdn", "VCM"),
    "xholdfwn":    ("out_hold_n",    "FW",       "hold",  "VCM"),
    "xholdfwp":    ("out_hold_p",    "FW",       "holdn", "VCM"),

    # step 1 line sensing
    "xsnio":       ("n_io",          "snio",     "nio",   "VSS"),
    "xsniop":      ("p_half_ref",    "snio",     "pb",    "VDD"),
    "xsnior":      ("switch_p",      "snio",     "en",    "VDD"),
    "xsncas":      ("weak_diode_n",  "sncas",    "ncas",  "VSS"),
    "xsncasp":     ("p_half_ref",    "sncas",    "pb",    "VDD"),
    "xsncasr":     ("switch_p",      "sncas",    "en",    "VDD"),
    "xspio":       ("p_io",          "spio",     "pio",   "VDD"),
    "xspion":      ("n_half_ref",    "spio",     "nb",    "VSS"),
    "xspior":      ("switch_n",      "spio",     "enb",   "VSS"),
    "xspcas":      ("weak_diode_p",  "spcas",    "pcas",  "VDD"),
    "xspcasn":     ("n_half_ref",    "spcas",    "nb",    "VSS"),
    "xspcasr":     ("switch_n",      "spcas",    "enb",   "VSS"),
    "xniop":       ("logic_p",       "niook",    "snio",  "VDD"),
    "xnion":       ("logic_n",       "niook",    "snio",  "VSS"),
    "xncasp":      ("logic_p",       "ncasok",   "sncas", "VDD"),
    "xncasn":      ("logic_n",       "ncasok",   "sncas", "VSS"),
    "xlinep1":     ("logic_p",       "linesb",   "niook", "VDD"),
    "xlinep2":     ("logic_p",       "linesb",   "ncasok", "VDD"),
    "xlinep3":     ("logic_p",       "linesb",   "spio",  "VDD"),
    "xlinep4":     ("logic_p",       "linesb",   "spcas", "VDD"),
    "xlinen1":     ("logic_n",       "linesb",   "niook", "line1"),
    "xlinen2":     ("logic_n",       "line1",    "ncasok", "line2"),
    "xlinen3":     ("logic_n",       "line2",    "spio",  "line3"),
    "xlinen4":     ("logic_n",       "line3",    "spcas", "VSS"),

    # step 1 conveyor delay
    "xtmsrc":      ("p_quarter_io",  "tm",       "pio",   "VDD"),
    "xtmrst":      ("switch_n",      "tm",       "enb",   "VSS"),
    "xtmcap":      ("timer_cap",     "tm",       "VDD",   "tm"),
    "xtmp":        ("logic_p",       "tmb",      "tm",    "VDD"),
    "xtmn":        ("logic_n",       "tmb",      "tm",    "VSS"),
    "xrelp1":      ("logic_p",       "rel1_p",   "linesb", "VDD"),
    "xrelp2":      ("logic_p",       "rel1",     "tmb",   "rel1_p"),
    "xreln1":      ("logic_n",       "rel1",     "linesb", "VSS"),
    "xreln2":      ("logic_n",       "rel1",     "tmb",   "VSS"),
    "xrelbp":      ("logic_p",       "rel1b",    "rel1",  "VDD"),
    "xrelbn":      ("logic_n",       "rel1b",    "rel1",  "VSS"),

    # step 2 sensing
    "xsb":         ("p_double_mirror", "sb",       "b",     "VDD"),
    "xsbn":        ("n_quarter_io",   "sb",       "nio",   "VSS"),
    "xsbr":        ("switch_n",      "sb",       "rel1b", "VSS"),
    "xscm3":       ("p_double_mirror", "scm3",     "cm3in", "VDD"),
    "xscm3n":      ("n_quarter_io",   "scm3",     "nio",   "VSS"),
    "xscm3r":      ("switch_n",      "scm3",     "rel1b", "VSS"),
    "xscm4":       ("n_double_mirror", "scm4",     "cm4in", "VSS"),
    "xscm4p":      ("p_quarter_io",   "scm4",     "pio",   "VDD"),
    "xscm4r":      ("switch_p",      "scm4",     "rel1",  "VDD"),
    "xcm4okp":     ("logic_p",       "cm4ok",    "scm4",  "VDD"),
    "xcm4okn":     ("logic_n",       "cm4ok",    "scm4",  "VSS"),
    "xsetp1":      ("logic_p",       "hold",     "sb",    "VDD"),
    "xsetp2":      ("logic_p",       "hold",     "scm3",  "VDD"),
    "xsetp3":      ("logic_p",       "hold",     "cm4ok", "VDD"),
    "xsetn1":      ("logic_n",       "hold",     "sb",    "set1"),
    "xsetn2":      ("logic_n",       "set1",     "scm3",  "set2"),
    "xsetn3":      ("logic_n",       "set2",     "cm4ok", "VSS"),
    "xholdbp":     ("logic_p",       "holdn",    "hold",  "VDD"),
    "xholdbn":     ("logic_n",       "holdn",    "hold",  "VSS"),
}

for unit in range(1, 5):
    DEVICES.update({
        f"xcm1in{unit}":   ("n_mirror",      "cm1in_m",   "a",      "VSS"),
        f"xcm1inc{unit}":  ("n_mirror_cas",  "a",         "ncas",   "cm1in_m"),
        f"xcm1out{unit}":  ("n_mirror",      "cm1out_m",  "a",      "VSS"),
        f"xcm1outc{unit}": ("n_mirror_cas",  "cm1out_t",  "ncas",   "cm1out_m"),
        f"xcm1outt{unit}": ("n_upper_cas",   "cm3in",     "VCM",    "cm1out_t"),
        f"xcm3in{unit}":   ("p_mirror",      "cm3in_m",   "cm3in",  "VDD"),
        f"xcm3inc{unit}":  ("p_mirror_cas",  "cm3in",     "pcas",   "cm3in_m"),
        f"xcm3hp{unit}":   ("p_mirror",      "cm3hp_m",   "cm3in",  "VDD"),
        f"xcm3hpc{unit}":  ("p_mirror_cas",  "HP",        "pcas",   "cm3hp_m"),
        f"xcm3fw{unit}":   ("p_mirror",      "cm3fw_m",   "cm3in",  "VDD"),
        f"xcm3fwc{unit}":  ("p_mirror_cas",  "FW",        "pcas",   "cm3fw_m"),
        f"xcm2in{unit}":   ("p_mirror",      "cm2in_m",   "b",      "VDD"),
        f"xcm2inc{unit}":  ("p_mirror_cas",  "b",         "pcas",   "cm2in_m"),
        f"xcm2fw{unit}":   ("p_mirror",      "cm2fw_m",   "b",      "VDD"),
        f"xcm2fwc{unit}":  ("p_mirror_cas",  "FW",        "pcas",   "cm2fw_m"),
        f"xcm2out{unit}":  ("p_mirror",      "cm2out_m",  "b",      "VDD"),
        f"xcm2outc{unit}": ("p_mirror_cas",  "cm4in",     "pcas",   "cm2out_m"),
        f"xcm4in{unit}":   ("n_mirror",      "cm4in_m",   "cm4in",  "VSS"),
        f"xcm4inc{unit}":  ("n_mirror_cas",  "cm4in",     "ncas",   "cm4in_m"),
        f"xcm4out{unit}":  ("n_mirror",      "cm4out_m",  "cm4in",  "VSS"),
        f"xcm4outc{unit}": ("n_mirror_cas",  "HN",        "ncas",   "cm4out_m"),
    })


# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

def interleaved(*groups):
    # ABCD DCBA ABCD DCBA, so every group has its centroid mid-row
    order = []
    for column in range(len(groups[0])):
        sequence = groups if column % 2 == 0 else groups[::-1]
        order += [group[column] for group in sequence]
    return order


def units(stem):
    return [f"{stem}{unit}" for unit in range(1, 5)]


N_MIRROR = interleaved(units("xcm1in"), units("xcm1out"), units("xcm4in"), units("xcm4out"))
N_MIRROR_CAS = interleaved(units("xcm1inc"), units("xcm1outc"), units("xcm4inc"), units("xcm4outc"))
P_MIRROR = interleaved(units("xcm3in"), units("xcm3hp"), units("xcm3fw"),
                       units("xcm2in"), units("xcm2fw"), units("xcm2out"))
P_MIRROR_CAS = interleaved(units("xcm3inc"), units("xcm3hpc"), units("xcm3fwc"),
                           units("xcm2inc"), units("xcm2fwc"), units("xcm2outc"))

# Every N Io unit is drawn as two halves, the 2Io at FW as four, placed
# point-symmetric about the middle of the three rows, so every output
# has its centroid on the reference's.
N_IO = ["xnb.1", "xnhp.1", "xnfw1.1", "xnio.1",
        "xnfw1.2", "xnpio.1", "xnpio.2", "xnfw2.2",
        "xnio.2", "xnfw2.1", "xnhp.2", "xnb.2"]
N_IO_CAS = ["xnbc", "xnhpc", "xnfw1c", "xnioc", "xnpioc", "xnfw2c"]
P_IO = ["xprepn", "xpa", "xpio", "xphn", None]
P_IO_CAS = ["xprepnc", "xpac", "xpioc", "xphnc", None]
HALVES = ("xnio", "xnpio", "xnb", "xnhp", "xnfw1", "xnfw2")

N_MISC = ["xrepps"] + units("xcm1outt") + ["xnbt", "xncasd", "xnpcas", "xnpcasc"]
P_MISC = ["xpcasd", "xpref", "xprefc", "xpncas", "xpncasc"]

# Wake-up devices. The sense bands hold the devices gated by bias lines
# and mirror gates, the switch bands those that join a line or an output
# to a rail, and the logic bands the rest. Every enable runs as a gate
# track of a switch or logic band only, never beside a line.
N_SENSE = ["xscm4", "xsbn", "xscm3n", "xsnio", "xsncas", "xspion", "xspcasn"]
P_SENSE = ["xscm4p", "xsb", "xscm3", "xsniop", "xsncasp", "xspio", "xspcas", "xtmsrc"]
N_SWITCH = ["xoffnio", "xoffncas", "xoffsp", "xoffa", "xoffcm4in",
            "xholdhpn", "xholdhnn", "xholdfwn"]
P_SWITCH = ["xoffpio", "xoffpcas", "xoffsn", "xoffb", "xoffcm3in",
            "xholdhpp", "xholdhnp", "xholdfwp"]
N_LOGIC = ["xsbr", "xscm3r", "xcm4okn", "xsetn1", "xsetn2", "xsetn3", "xholdbn",
           "xspior", "xspcasr", "xnion", "xncasn", "xlinen1", "xlinen2", "xlinen3", "xlinen4",
           "xtmrst", "xtmn", "xreln1", "xreln2", "xrelbn", "xtmcap"]
P_LOGIC = ["xscm4r", "xcm4okp", "xsetp1", "xsetp2", "xsetp3", "xholdbp",
           "xsnior", "xsncasr", "xniop", "xncasp", "xlinep1", "xlinep2", "xlinep3", "xlinep4",
           "xtmp", "xrelp1", "xrelp2", "xrelbp"]

# Bands from the bottom up, NMOS first, then PMOS in one NWell. Each band
# holds one or more segments side by side, a segment with a dummy unit
# getting a dummy at both ends. A one-segment band wider than
# MAX_ROW_WIDTH is folded into equal bands, which keeps each group's
# centroid at the middle because every order above is symmetric end to
# end. The steering devices sit between dummies of their own kind.
ROWS = [
    # band            kind    segments: (dummy unit, devices)
    ("n_mirror",      "nmos", [("n_mirror", N_MIRROR)]),
    ("n_mirror_cas",  "nmos", [("n_mirror_cas", N_MIRROR_CAS)]),
    ("n_io",          "nmos", [("n_io_pair", N_IO)]),
    ("n_misc",        "nmos", [("n_io_cas", N_IO_CAS), (None, N_MISC), ("steer_n", ["xsteern"])]),
    ("n_replica",     "nmos", [("replica_n", ["xrepn"])]),
    ("n_switch",      "nmos", [(None, N_SWITCH)]),
    ("n_logic",       "nmos", [(None, N_LOGIC)]),
    ("n_sense",       "nmos", [(None, N_SENSE)]),
    ("p_sense",       "pmos", [(None, P_SENSE)]),
    ("p_logic",       "pmos", [(None, P_LOGIC)]),
    ("p_switch",      "pmos", [(None, P_SWITCH)]),
    ("p_replica",     "pmos", [("replica_p", ["xrepp"]), ("steer_p", ["xsteerp"]), (None, P_MISC)]),
    ("p_io",          "pmos", [("p_io", P_IO), ("p_io_cas", P_IO_CAS)]),
    ("p_mirror",      "pmos", [("p_mirror", P_MIRROR)]),
    ("p_mirror_cas",  "pmos", [("p_mirror_cas", P_MIRROR_CAS)]),
]

MAX_ROW_WIDTH = 122.0

# Matched families for the centroid check: every group of units in one
# family has its centroid on the family's, within CENTROID_TOLERANCE.
FAMILIES = {
    "N mirror": N_MIRROR,
    "N mirror cascode": N_MIRROR_CAS,
    "P mirror": P_MIRROR,
    "P mirror cascode": P_MIRROR_CAS,
    "N Io": N_IO,
}
CENTROID_TOLERANCE = 1.0

# The replicas are drawn as equal devices in parallel, as few as fit a row
SPLIT = ("xrepn", "xrepp")

# ----------------------------------------------------------------------
# Drawing rules, um
# ----------------------------------------------------------------------

VIA = 0.19
TRACK = 0.30                # Metal2 tracks, Metal3 risers and spine columns
TRACK_PITCH = 0.56
TRACK_GAP = 0.60            # end to end of two tracks in one row
SPINE_PITCH = 0.60          # spine columns and risers
LOGIC_CLEAR = 3.0           # a logic riser to a line's
CHANNEL_CLEAR = 0.45        # tap or gate bar to the nearest track centre
DEVICE_CLEAR = 0.60         # top track centre to the devices' Activ
MIN_CHANNEL = 1.30          # tap Activ to device Activ, for ThickGateOx
BAND_CLEAR = 0.45           # top track centre to the next band's tap
TAP_LENGTH = {"nmos": 0.5, "pmos": 1.0}   # an ntap1 under 1 um breaks NBL.a
TAP_OVERHANG = 0.5          # tap past the devices at either end
TAP_VIA_PITCH = 2.0
REGION_GAP = 3.0            # PMOS NWell kept clear of the NMOS bands
NWELL_MARGIN = 0.6
SPINE_CLEAR = 1.5           # tap ends to the nearest spine column
PORT_DROP = 2.0             # port columns reach this far below the bands
MIN_TRACK = 1.0
RING = 0.5                  # substrate tie ring, width
RING_CLEAR = 1.5            # ring to the NWell and to the nearest column


def divisors(count):
    return [rows for rows in range(1, count + 1) if count % rows == 0]


# ----------------------------------------------------------------------
# Devices as drawn
# ----------------------------------------------------------------------

class Device(draw.Mos):
    @property
    def bar_x(self):
        return (self.fingers[0][0] + self.fingers[-1][1]) / 2

    @property
    def centre(self):
        return (self.x + self.activ.center().x, self.y + self.activ.center().y)


def unit_of(name):
    unit, drain, gate, source = DEVICES[name]
    return UNITS[unit], (drain, gate, source)


def make_device(drawing, name):
    whole = name.split(".")[0]
    (kind, w, l, ng), nets = unit_of(whole)
    parts = drawing.parts.get(whole, 1)
    return Device(drawing, name, kind, w / parts, l, ng // parts, nets)


def make_dummy(drawing, unit, number):
    kind, w, l, ng = UNITS[unit]
    if unit in (DEVICES[name][0] for name in SPLIT + HALVES):
        w, ng = w / ng, 1
    return Device(drawing, f"dummy{number}", kind, w, l, ng, (RAIL[kind],) * 3)


def split_parts(drawing, name):
    # fewest equal parts that fit a row beside two one-finger dummies
    (kind, w, l, ng), nets = unit_of(name)
    single = Device(drawing, "probe", kind, w / ng, l, 1, nets)
    pitch = single.columns[1][0] - single.columns[0][0]
    for parts in divisors(ng):
        if 3 * single.bbox.width() + (ng // parts - 1) * pitch <= MAX_ROW_WIDTH:
            return parts
    return ng


def folded(drawing, dummy_unit, slots):
    # fewest equal rows that each fit MAX_ROW_WIDTH
    widths = [make_device(drawing, slot).bbox.width() if slot else make_dummy(drawing, dummy_unit, 0).bbox.width()
              for slot in slots]
    ends = 2 * make_dummy(drawing, dummy_unit, 0).bbox.width() if dummy_unit else 0.0
    for rows in divisors(len(slots)):
        size = len(slots) // rows
        if all(sum(widths[start:start + size]) + ends <= MAX_ROW_WIDTH for start in range(0, len(slots), size)):
            return [slots[start:start + size] for start in range(0, len(slots), size)]
    return [[slot] for slot in slots]


# ----------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------
# A band, bottom up: a tap stripe on the rail, Metal2 tracks for sources
# and drains, the devices on one baseline, a poly bar over each device's
# gates, and Metal2 tracks for the gates. Metal1 straps run from every
# terminal to its track, and rail terminals strap straight to the tap.
# Tracks that do not meet in x share a row.

class Track:
    def __init__(self, net, y=None):
        self.net, self.y, self.vias = net, y, []
        self.left = self.right = None


class Band:
    def __init__(self, drawing, name, kind, segments, y0):
        self.drawing, self.name, self.kind, self.rail = drawing, name, kind, RAIL[kind]
        self.devices = []
        for dummy_unit, slots in segments:
            ends = [None] if dummy_unit else []
            for slot in ends + slots + ends:
                self.devices.append(make_device(drawing, slot) if slot else
                                    make_dummy(drawing, dummy_unit, len(self.devices)))

        # side by side, bounding boxes touching
        cursor = 0.0
        for device in self.devices:
            device.x = cursor - device.bbox.left
            cursor += device.bbox.width()
        self.right = self.tap_right = cursor
        self.y0 = y0

        self.sd_tracks, self.gate_tracks = {}, {}
        for device in self.devices:
            for x, net in device.terminals():
                if net != self.rail:
                    self.sd_tracks.setdefault(net, Track(net)).vias.append(x)
            if not device.dummy:
                self.gate_tracks.setdefault(device.gate, Track(device.gate)).vias.append(device.x + device.bar_x)

    def tracks(self):
        return list(self.sd_tracks.values()) + list(self.gate_tracks.values())

    def place(self):
        # rows of tracks, then the devices between them
        tap_top = self.y0 + TAP_LENGTH[self.kind]
        self.taps = [(self.y0, tap_top)]
        last = pack(self.sd_tracks.values(), tap_top + CHANNEL_CLEAR)
        self.base = snap(max(last + DEVICE_CLEAR, tap_top + MIN_CHANNEL))
        for device in self.devices:
            device.y = self.base - device.activ.bottom

        self.bar_top = max(device.bar()[0].top for device in self.devices)
        self.top = pack(self.gate_tracks.values(), self.bar_top + CHANNEL_CLEAR) + BAND_CLEAR

    def close(self):
        # a second tap over the last band of a kind
        self.taps.append((self.top, self.top + TAP_LENGTH[self.kind]))
        self.top = self.taps[-1][1] + BAND_CLEAR

    def draw(self):
        drawing = self.drawing
        rails = [self.draw_tap(bottom, top) for bottom, top in self.taps]
        for device in self.devices:
            for track, x in device.draw(drawing, self.rail, rails[0].y, self.base, self.sd_tracks, self.gate_tracks):
                drawing.square("Via1", x, track.y, VIA)

        # thick gate oxide over the whole row
        bottom = min(device.y + device.bbox.bottom for device in self.devices)
        top = max(max(device.y + device.bbox.top for device in self.devices), self.bar_top + 0.1)
        drawing.box("ThickGateOx", 0.0, bottom, self.right, top)
        return rails

    def draw_tap(self, bottom, top):
        drawing = self.drawing
        cell = drawing.pcell("ptap1" if self.kind == "nmos" else "ntap1",
                             w=length(self.tap_right + 2 * TAP_OVERHANG), l=length(top - bottom))
        drawing.place(cell, -TAP_OVERHANG, bottom)
        metal = max(drawing.shapes_of(cell, "Metal1"), key=lambda box: box.area())
        track = Track(self.rail, bottom + metal.center().y)
        track.vias = [-TAP_OVERHANG + metal.left + 0.3 + TAP_VIA_PITCH * step
                      for step in range(int((metal.width() - 0.6) / TAP_VIA_PITCH) + 1)]
        for x in track.vias:
            drawing.square("Via1", x, track.y, VIA)
        track.left, track.right = min(track.vias), max(track.vias)
        return track


def pack(tracks, first):
    # Left edge first: each track takes the lowest row it fits in, and
    # the rows stand TRACK_PITCH apart from first. Gives the last row's y.
    rows = []
    for track in sorted(tracks, key=lambda track: (track.left, track.net)):
        row = next((row for row in rows if row[-1].right + TRACK_GAP <= track.left), None)
        if row is None:
            rows.append(row := [])
        row.append(track)
        track.y = first + rows.index(row) * TRACK_PITCH
    return first + max(len(rows) - 1, 0) * TRACK_PITCH


# ----------------------------------------------------------------------
# Agreement with the schematic
# ----------------------------------------------------------------------

NETLIST = pathlib.Path(__file__).resolve().parent.parent / "netlist" / "mirror_bank.spice"
MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}


def schematic_differences():
    written = {}
    for number, words in draw.subcircuit_lines(NETLIST, "mirror_bank"):
        if len(words) < 6 or words[5] not in MODELS:
            raise ValueError(f"{NETLIST.name}:{number}: not a MOS line: {' '.join(words)}")
        params = dict(word.split("=", 1) for word in words[6:])
        written[words[0]] = (MODELS[words[5]], tuple(words[1:5]), round(draw.micrometres(params["w"]), 6),
                             round(draw.micrometres(params["l"]), 6), int(params.get("ng", "1")))
    drawn = {}
    for name in DEVICES:
        (kind, w, l, ng), nets = unit_of(name)
        drawn[name] = (kind, nets + (RAIL[kind],), round(w, 6), round(l, 6), ng)
    differences = [f"{name} is drawn as {drawn.get(name)}, the schematic has {written.get(name)}"
                   for name in sorted(set(drawn) | set(written)) if drawn.get(name) != written.get(name)]

    placed = [slot.split(".")[0] for _, _, segments in ROWS for _, slots in segments for slot in slots if slot]
    for name in DEVICES:
        wanted = 2 if name in HALVES else 1
        if placed.count(name) != wanted:
            differences.append(f"{name} is placed {placed.count(name)} times, not {wanted}")
    return differences


# ----------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------

def group_of(name):
    return name.split(".")[0].rstrip("0123456789")


def centroid_errors(bands):
    placed = {device.name: device.centre for band in bands for device in band.devices}

    def centre(names):
        return [sum(placed[name][axis] for name in names) / len(names) for axis in (0, 1)]

    errors = []
    for family, slots in FAMILIES.items():
        names = [slot for slot in slots if slot]
        for group in sorted({group_of(name) for name in names}):
            members = centre([name for name in names if group_of(name) == group])
            offset = max(abs(members[axis] - centre(names)[axis]) for axis in (0, 1))
            if offset > CENTROID_TOLERANCE:
                errors.append(f"{family}: {group} is centred {offset:.3f} um off the family's centroid")
    return errors


# ----------------------------------------------------------------------
# Whole block
# ----------------------------------------------------------------------

def plan_bands(drawing):
    plan = []
    for name, kind, segments in ROWS:
        segments = [(dummy_unit, [f"{slots[0]}.{part}" for part in range(1, drawing.parts[slots[0]] + 1)]
                     if slots[0] in SPLIT else slots) for dummy_unit, slots in segments]
        chunks = [segments] if len(segments) > 1 else [[(segments[0][0], chunk)] for chunk in folded(drawing, *segments[0])]
        plan += [(f"{name}{number}", kind, chunk) for number, chunk in enumerate(chunks, 1)]
    return plan


def build():
    drawing = draw.Drawing("mirror_bank")
    drawing.parts = {name: 2 for name in HALVES}
    for name in SPLIT:
        drawing.parts[name] = split_parts(drawing, name)

    plan = plan_bands(drawing)
    bands = [Band(drawing, name, kind, segments, 0.0) for name, kind, segments in plan]

    spine = {net: -TAP_OVERHANG - SPINE_CLEAR - (len(PORTS) - 1 - index) * SPINE_PITCH
             for index, net in enumerate(PORTS)}

    # Each riser stands at one of its net's terminals, clear of the risers
    # beside it. The wake-up logic's nets, found only in the sense, switch
    # and logic bands, keep LOGIC_CLEAR from every line's.
    spans, lines = {}, set(spine)
    for index, band in enumerate(bands):
        for track in band.tracks():
            spans[track.net] = (min(spans.get(track.net, (index,))[0], index), index)
            if not any(kind in band.name for kind in ("sense", "switch", "logic")):
                lines.add(track.net)
    risers = {}
    for net in sorted(spans, key=lambda net: spans[net][0] - spans[net][1]):
        low, high = spans[net]
        if net in spine or low == high:
            continue
        candidates = sorted({x for band in bands for track in band.tracks() if track.net == net for x in track.vias})
        middle = (candidates[0] + candidates[-1]) / 2
        candidates += [snap(candidates[0] + step * SPINE_PITCH / 2)
                       for step in range(int((candidates[-1] - candidates[0]) / SPINE_PITCH * 2))]
        for x in sorted(candidates, key=lambda x: abs(x - middle)):
            if all(abs(x - other) >= (LOGIC_CLEAR if (net in lines) != (name in lines) else SPINE_PITCH)
                   or spans[name][1] < low or spans[name][0] > high for name, other in risers.items()):
                risers[net] = x
                break
        else:
            raise ValueError(f"no riser place for {net}")

    for band in bands:
        for track in band.tracks():
            points = list(track.vias) + ([risers[track.net]] if track.net in risers else [])
            track.left = spine.get(track.net, min(points))
            track.right = max(max(points), track.left + MIN_TRACK)

    # bands, bottom up
    y = 0.0
    for index, band in enumerate(bands):
        if index and bands[index - 1].kind != band.kind:
            y += REGION_GAP
        band.y0 = y
        band.place()
        if index + 1 == len(bands) or bands[index + 1].kind != band.kind:
            band.close()
        y = band.top

    # Every tap spans the widest band of its kind, so a tall device in a
    # wide band still has a tap within reach above it.
    for kind in RAIL:
        widest = max(band.right for band in bands if band.kind == kind)
        for band in bands:
            if band.kind == kind:
                band.tap_right = widest

    tracks = []
    for band in bands:
        tracks += band.draw() + band.tracks()
    for track in tracks:
        if track.net in spine:
            track.left = spine[track.net]

    # NWell over the PMOS bands
    pmos = [band for band in bands if band.kind == "pmos"]
    well_right = max(band.right for band in pmos) + TAP_OVERHANG + NWELL_MARGIN
    drawing.box("NWell", -TAP_OVERHANG - NWELL_MARGIN, pmos[0].taps[0][0] - NWELL_MARGIN, well_right, pmos[-1].top)

    # tracks, with their vias to the spine and the risers
    reach = {}
    for track in tracks:
        if track.net in spine or track.net in risers:
            x = spine.get(track.net, risers.get(track.net))
            drawing.square("Via2", x, track.y, VIA)
            low, high = reach.get(track.net, (track.y, track.y))
            reach[track.net] = (min(low, track.y), max(high, track.y))
        drawing.box("Metal2", track.left - TRACK / 2, track.y - TRACK / 2, track.right + TRACK / 2,
                    track.y + TRACK / 2)
    for net, x in risers.items():
        low, high = reach[net]
        drawing.box("Metal3", x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)

    # substrate tie ring around the whole bank
    top = bands[-1].top + RING_CLEAR
    bottom = -PORT_DROP - RING_CLEAR
    left = min(spine.values()) - RING_CLEAR
    right = max(well_right, max(band.right for band in bands) + TAP_OVERHANG) + RING_CLEAR
    for x0, y0, x1, y1 in ((left - RING, bottom - RING, right + RING, bottom),
                           (left - RING, top, right + RING, top + RING),
                           (left - RING, bottom, left, top),
                           (right, bottom, right + RING, top)):
        drawing.place(drawing.pcell("ptap1", w=length(x1 - x0), l=length(y1 - y0)), x0, y0)
        drawing.box("Metal1", x0, y0, x1, y1)
    for y in (bottom - RING / 2, top + RING / 2):
        drawing.square("Via1", spine["VSS"], y, VIA)
        drawing.square("Metal2", spine["VSS"], y, 2 * TRACK)
        drawing.square("Via2", spine["VSS"], y, VIA)

    # spine, every port column the bank's whole height, labelled at its foot
    for net, x in spine.items():
        low, high = bottom - RING, top + RING
        if net != "VSS":
            low, high = -PORT_DROP, bands[-1].top
        drawing.box("Metal3", x - TRACK / 2, low, x + TRACK / 2, high)
        drawing.box("Metal3.pin", x - TRACK / 2, -PORT_DROP, x + TRACK / 2, -PORT_DROP + TRACK)
        drawing.label("Metal3", net, x, -PORT_DROP + TRACK / 2)

    drawing.prune()
    return drawing, bands


def main(arguments):
    check_only = arguments == ["--centroids"]
    if len(arguments) != 1:
        print("usage: mirror_bank.py OUT.gds | --centroids", file=sys.stderr)
        return 2
    target = pathlib.Path(arguments[0])
    if not check_only:
        target.unlink(missing_ok=True)  # an old layout must not outlive a failed run

    differences = schematic_differences()
    if differences:
        for text in differences:
            print(f"mirror_bank: {text}", file=sys.stderr)
        print("mirror_bank: the tables differ from the schematic, nothing written", file=sys.stderr)
        return 1

    drawing, bands = build()
    if check_only:
        errors = centroid_errors(bands)
        for text in errors:
            print(f"mirror_bank: {text}")
        print(f"mirror_bank: {len(errors)} groups off their family's centroid in {len(FAMILIES)} families")
        return 1 if errors else 0

    found = rules.check_cell(drawing.layout, drawing.top)
    if found:
        rules.report(found, sys.stderr)
        print(f"mirror_bank: {len(found)} rule violations, nothing written", file=sys.stderr)
        return 1

    drawing.write(target)
    box = drawing.top.dbbox()
    print(f"mirror_bank: {len(bands)} bands, {box.width():.1f} x {box.height():.1f} um "
          f"({box.width() * box.height():.0f} um2), written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

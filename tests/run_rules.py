#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run_rules.py
# Planted cases of the layout rule measurement
# ----------------------------------------------------------------------
# Each case is a small layout written to a temporary folder and judged
# by layout/rules.py from the command line. A planted case must fail,
# the clean one must pass, and a file that can't be read must fail.

import pathlib
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
RUN_LIMIT = 120

# Typed apart from layout/rules.py, so that a wrong layer there fails here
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


# ----------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------

def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("case")


def box(layout, cell, name, left, bottom, right, top):
    index = layout.layer(*LAYERS[name])
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def tie(layout, cell, x, y):
    box(layout, cell, "Activ", x, y, x + 1.0, y + 1.0)
    box(layout, cell, "pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1)


def pair(layout, cell, name, width, space, run, y=0.0):
    # a wide line and a narrow one beside it
    box(layout, cell, name, 0.0, y, run, y + width)
    box(layout, cell, name, 0.0, y + width + space, run, y + width + space + 0.2 + (1.8 if name == "TopMetal2" else 0))


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

def latchup_far(layout, cell):
    tie(layout, cell, 0.0, 0.0)
    box(layout, cell, "Activ", 2.0, 0.0, 23.0, 1.0)


def wide_pair(layer, width, space, run):
    # two lines of one width at one space over one parallel run
    return lambda layout, cell: pair(layout, cell, layer, width, space, run)


def clean(layout, cell):
    # N+ Activ 19 um from the tie, and a PMOS in NWell far off
    tie(layout, cell, 0.0, 0.0)
    box(layout, cell, "Activ", 2.0, 0.0, 20.0, 1.0)
    box(layout, cell, "Activ", 60.0, 0.0, 70.0, 1.0)
    box(layout, cell, "pSD", 59.8, -0.2, 70.2, 1.2)
    box(layout, cell, "NWell", 59.0, -1.0, 71.0, 2.0)
    box(layout, cell, "NWell", 80.0, -1.0, 90.0, 2.0)
    box(layout, cell, "Activ", 81.0, 0.0, 89.0, 1.0)

    # every rule met exactly, or missed only over a short run
    pair(layout, cell, "Metal1", 0.40, 0.22, 2.0, y=10.0)
    pair(layout, cell, "Metal1", 0.40, 0.18, 1.0, y=15.0)
    pair(layout, cell, "Metal1", 0.30, 0.18, 5.0, y=20.0)
    pair(layout, cell, "Metal2", 0.50, 0.24, 2.0, y=10.0)
    pair(layout, cell, "Metal2", 0.39, 0.21, 5.0, y=15.0)
    pair(layout, cell, "Metal3", 12.0, 0.60, 12.0, y=10.0)
    pair(layout, cell, "Metal3", 12.0, 0.30, 10.0, y=30.0)
    pair(layout, cell, "Metal4", 0.50, 0.24, 2.0, y=10.0)
    pair(layout, cell, "Metal5", 0.50, 0.21, 1.0, y=10.0)
    pair(layout, cell, "TopMetal2", 6.0, 5.0, 60.0, y=10.0)
    pair(layout, cell, "TopMetal2", 6.0, 2.0, 50.0, y=40.0)


PLANTED = [
    ("latchup_far",      latchup_far,                                "LU.b"),
    ("metal1_wide",      wide_pair("Metal1", 0.40, 0.20, 2.0),       "M1.e"),
    ("metal2_wide",      wide_pair("Metal2", 0.50, 0.22, 2.0),       "M2.e"),
    ("metal3_wide",      wide_pair("Metal3", 0.50, 0.22, 2.0),       "M3.e"),
    ("metal4_wide",      wide_pair("Metal4", 0.50, 0.22, 2.0),       "M4.e"),
    ("metal5_wide",      wide_pair("Metal5", 0.50, 0.22, 2.0),       "M5.e"),
    ("metal3_very_wide", wide_pair("Metal3", 12.0, 0.50, 12.0),      "M3.f"),
    ("topmetal2_wide",   wide_pair("TopMetal2", 6.0, 4.0, 60.0),     "TM2.bR"),
]


# ----------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------

def judge(path):
    result = subprocess.run([sys.executable, str(RULES), str(path)], capture_output=True,
                            text=True, timeout=RUN_LIMIT)
    return result.returncode, result.stdout + result.stderr


def written(folder, name, draw):
    layout, cell = new_layout()
    draw(layout, cell)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def main():
    passed = 0
    failed = 0

    def record(name, good, detail):
        nonlocal passed, failed
        if good:
            passed += 1
        else:
            failed += 1
        print(f"{'pass' if good else 'FAIL'}  {name:18s} {detail}")

    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)

        for name, draw, rule in PLANTED:
            code, log = judge(written(folder, name, draw))
            good = code == 1 and f"{rule}:" in log
            record(name, good, f"exit {code}, expected 1 with {rule}")

        code, log = judge(written(folder, "clean", clean))
        record("clean", code == 0, f"exit {code}, expected 0")

        code, log = judge(folder / "missing.gds")
        record("missing_file", code not in (0, 1) and "can't check" in log, f"exit {code}, expected 2")

        unreadable = folder / "unreadable.gds"
        unreadable.write_bytes(b"this is no GDS stream\n" * 4)
        code, log = judge(unreadable)
        record("unreadable_file", code not in (0, 1) and "can't check" in log, f"exit {code}, expected 2")

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

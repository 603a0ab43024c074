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
    "Activ":  (1, 0),
    "Cont":   (6, 0),
    "Metal1": (8, 0),
    "pSD":    (14, 0),
    "NWell":  (31, 0),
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


def island(layout, cell, x, y):
    # P+ Activ, 1 um square, with nothing on it
    box(layout, cell, "Activ", x, y, x + 1.0, y + 1.0)
    box(layout, cell, "pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1)


def tie(layout, cell, x, y, contact=True, metal=True):
    island(layout, cell, x, y)
    if contact:
        box(layout, cell, "Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)
    if metal:
        box(layout, cell, "Metal1", x + 0.2, y + 0.2, x + 0.8, y + 0.8)


def nplus(layout, cell, left, bottom, right, top):
    box(layout, cell, "Activ", left, bottom, right, top)


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------
# The reach runs from the tie's edge at x = 1 (or its corner at 1, 1), so
# N+ that ends at x = 20.5 lies 19.5 um away and at x = 21.5, 20.5 um.

def clean(layout, cell):
    # N+ 19.5 um from the tie along x and 19.1 um along the diagonal
    tie(layout, cell, 0.0, 0.0)
    nplus(layout, cell, 2.0, 0.0, 20.5, 1.0)
    nplus(layout, cell, 13.5, 13.5, 14.5, 14.5)

    # a strip between two ties, each part within reach of one of them
    tie(layout, cell, 0.0, -40.0)
    tie(layout, cell, 40.0, -40.0)
    nplus(layout, cell, 2.0, -40.0, 39.0, -39.0)

    # a PMOS and an N tap in NWell, far from any tie
    box(layout, cell, "Activ", 60.0, 0.0, 70.0, 1.0)
    box(layout, cell, "pSD", 59.8, -0.2, 70.2, 1.2)
    box(layout, cell, "NWell", 59.0, -1.0, 71.0, 2.0)
    box(layout, cell, "NWell", 80.0, -1.0, 90.0, 2.0)
    nplus(layout, cell, 81.0, 0.0, 89.0, 1.0)


def reach_far(layout, cell):
    tie(layout, cell, 0.0, 0.0)
    nplus(layout, cell, 2.0, 0.0, 21.5, 1.0)


def reach_diagonal(layout, cell):
    # corner 21.2 um from the tie's corner, 15 um along each axis
    tie(layout, cell, 0.0, 0.0)
    nplus(layout, cell, 15.0, 15.0, 16.0, 16.0)


def tie_deleted(layout, cell):
    # the clean strip with its right tie gone
    tie(layout, cell, 0.0, 0.0)
    nplus(layout, cell, 2.0, 0.0, 39.0, 1.0)


def no_tie(layout, cell):
    nplus(layout, cell, 0.0, 0.0, 5.0, 1.0)


def floating_island(layout, cell):
    # the only P+ within reach has no contact and no metal
    tie(layout, cell, 0.0, 0.0)
    island(layout, cell, 30.0, 0.0)
    nplus(layout, cell, 32.0, 0.0, 40.0, 1.0)


def tie_no_contact(layout, cell):
    tie(layout, cell, 0.0, 0.0)
    tie(layout, cell, 30.0, 0.0, contact=False)
    nplus(layout, cell, 32.0, 0.0, 40.0, 1.0)


def tie_no_metal(layout, cell):
    tie(layout, cell, 0.0, 0.0)
    tie(layout, cell, 30.0, 0.0, metal=False)
    nplus(layout, cell, 32.0, 0.0, 40.0, 1.0)


def tie_in_nwell(layout, cell):
    # a contacted P+ area in NWell is a PMOS terminal, not a substrate tie
    tie(layout, cell, 0.0, 0.0)
    tie(layout, cell, 30.0, 0.0)
    box(layout, cell, "NWell", 29.0, -1.0, 31.5, 2.0)
    nplus(layout, cell, 32.0, 0.0, 40.0, 1.0)


PLANTED = [
    ("reach_far",       reach_far,       "LU.b"),
    ("reach_diagonal",  reach_diagonal,  "LU.b"),
    ("tie_deleted",     tie_deleted,     "LU.b"),
    ("no_tie",          no_tie,          "LU.b"),
    ("floating_island", floating_island, "LU.b"),
    ("tie_no_contact",  tie_no_contact,  "LU.b"),
    ("tie_no_metal",    tie_no_metal,    "LU.b"),
    ("tie_in_nwell",    tie_in_nwell,    "LU.b"),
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

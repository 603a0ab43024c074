#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run_trim.py
# Trim code picker and trim search tests
# ----------------------------------------------------------------------
# The search runs against a stand-in ngspice that prints a stored log with
# its figure line replaced, so no simulation runs.

import math
import os
import pathlib
import re
import stat
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "bench"))
from trim_code import TrimError, bits, pick_code  # noqa: E402
import trim_search  # noqa: E402

LOG = ROOT / "tests" / "cases" / "trim_run.log"
FIGURE_LINE = "fw_err_pct = -0.647885"
failures = []


def check(name, condition, detail=""):
    print(f"{'pass' if condition else 'FAIL'}  {name}{': ' + detail if detail and not condition else ''}")
    if not condition:
        failures.append(name)


def error_for(code_star):
    """The error in % at which the best code lies at `code_star` (real)."""
    return 100 * (1 / (1 + 0.004 * code_star) - 1)


# ----------------------------------------------------------------------
# Picker
# ----------------------------------------------------------------------

known = [(0.0, 0), (-0.4, 1), (0.4, -1), (-1.0, 3), (1.26, -3), (-2.0, 5), (1.9, -5),
         (-3.0, 7), (3.1, -8), (-5.0, 7), (5.0, -8), (-40.0, 7), (40.0, -8)]
for error, code in known:
    picked = pick_code(error)
    check(f"pick {error:+g}% gives {code:+d}", picked == code, f"gave {picked}")

# ties go to the code nearer 0000
for code_star, code in [(0.5, 0), (-0.5, 0), (1.5, 1), (-2.5, -2), (7.5, 7)]:
    picked = pick_code(error_for(code_star))
    check(f"tie at {code_star:+g} steps gives {code:+d}", picked == code, f"gave {picked}")

# inside the range, the picked code leaves the gain within half a step of one
worst = max(abs((1 + error) * (1 + 0.004 * pick_code(100 * error)) - 1) / (0.002 * (1 + error))
            for error in [step / 1e4 for step in range(-290, 341)])
check("within half a step from -2.9 to 3.4%", worst <= 1 + 1e-9, f"{worst:g} of half a step")

for bad in [None, "", "abc", "-0.64.7", "nan", math.nan, math.inf, "-inf", -100.0, True]:
    try:
        pick_code(bad)
        check(f"refuses {bad!r}", False, "no TrimError")
    except TrimError:
        check(f"refuses {bad!r}", True)

for code, levels in [(0, [0, 0, 0, 0]), (7, [0, 1, 1, 1]), (-8, [1, 0, 0, 0]), (-1, [1, 1, 1, 1]), (2, [0, 0, 1, 0])]:
    check(f"bits of {code:+d}", bits(code) == levels, f"gave {bits(code)}")

# the deck drives TRIM3..TRIM0 from the bits
for code in (-8, 2, 5):
    sources = re.findall(r"(?m)^et(\d)\s+t\d\s+0\s+vdd 0 (\S+)$", trim_search.deck("header", "netlist", code))
    driven = {int(bit): level == "1" for bit, level in sources}
    check(f"deck at {code:+d}", [driven.get(bit) for bit in (3, 2, 1, 0)] == [bool(b) for b in bits(code)],
          f"sources {sources}")


# ----------------------------------------------------------------------
# Search with a stand-in ngspice
# ----------------------------------------------------------------------
# Each entry gives the figure line of the first and second run (None
# drops it) and what the search must print; an empty dict means that it
# must fail and print no figure.

runs = [
    ("two good runs", ["fw_err_pct = -0.647885", "fw_err_pct = 0.154751"],
     {"fw_err0_pct": -0.647885, "trim_code": 2, "fw_trimmed_pct": 0.154751}),
    ("first figure missing", [None, "fw_err_pct = 0.154751"], {}),
    ("first figure garbled", ["fw_err_pct = -0.64788 5", "fw_err_pct = 0.154751"], {}),
    ("first figure nan", ["fw_err_pct = nan", "fw_err_pct = 0.154751"], {}),
    ("second figure missing", ["fw_err_pct = -0.647885", None], {}),
    ("figure printed twice", ["fw_err_pct = -0.647885\nfw_err_pct = -0.647885", "fw_err_pct = 0.154751"], {}),
    ("rerun at 0000 differs", ["fw_err_pct = -0.101", "fw_err_pct = -0.102"], {}),
]


def search(lines, folder):
    logs = []
    for number, line in enumerate(lines):
        text = LOG.read_text()
        if FIGURE_LINE not in text:
            raise SystemExit(f"run_trim: {LOG} lacks the line {FIGURE_LINE}")
        path = folder / f"log{number}"
        path.write_text(text.replace(FIGURE_LINE + "\n", "" if line is None else line + "\n"))
        logs.append(path)
    fake = folder / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"""#!/bin/sh
count=$(ls {folder}/calls | wc -l)
touch {folder}/calls/$count
case $count in
  0) cat {logs[0]} ;;
  1) cat {logs[1]} ;;
  *) echo "stand-in ngspice called a third time"; exit 1 ;;
esac
""")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    (folder / "calls").mkdir()
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("")
    environment = dict(os.environ, PATH=f"{fake.parent}:{os.environ['PATH']}",
                       SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"))
    environment.setdefault("PDK_ROOT", str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "trim_search.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, printed


for name, lines, wanted in runs:
    with tempfile.TemporaryDirectory() as folder:
        code, printed = search(lines, pathlib.Path(folder))
    if wanted:
        good = code == 0 and printed.keys() == wanted.keys() and all(
            abs(float(printed[key]) - value) < 1e-9 for key, value in wanted.items())
        check(name, good, f"exit {code}, printed {printed}")
    else:
        check(name, code != 0 and not printed, f"exit {code}, printed {printed}")

print(f"{'FAILED: ' + ', '.join(failures) if failures else 'all passed'}")
sys.exit(1 if failures else 0)

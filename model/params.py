#!/usr/bin/env python3
# ----------------------------------------------------------------------
# params.py
# Per-corner model parameter files from model bench runs
# ----------------------------------------------------------------------
"""Usage: model/params.py RUNS CORNER...

RUNS holds one `signoff sim signoff/rectifier.toml model --corner CORNER
--at amp=...` output folder for each corner, named after the corner, and
in RUNS/trim one `signoff sim signoff/rectifier.toml trim --corner CORNER`
output folder for each corner, also named after it. Each run of the model
bench leaves parameters.txt in its run folder. The block parameters of a
corner must agree between its input levels, and the power-up delay is the
longest of them, so the model is never valid before the transistors. The
trim step is the mean step over the trim range, (trim_up_pct +
trim_down_pct) / 15, from the figures that the trim bench's one run at the
corner printed to its run.log. model/rectifier_CORNER.svh is written for
each corner.
"""

import glob
import math
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterise  # noqa: E402
import measure  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))

# name in the file, parameter, scale to the module's unit
MACROS = [
    ("GAIN_P", "gain_p", 1.0),
    ("GAIN_N", "gain_n", 1.0),
    ("OFFSET", "offset", 1.0),
    ("E_FW", "e_fw", 1.0),
    ("E_HP", "e_hp", 1.0),
    ("E_HN", "e_hn", 1.0),
    ("V_ROUND", "v_round", 1.0),
    ("X_CROSS", "x_cross", 1.0),
    ("T_CROSS", "t_cross", 1e9),
    ("T_LEAD", "t_lead", 1e9),
    ("TAU", "tau", 1e9),
    ("T_WAKE", "wake", 1e9),
    ("TRIM_STEP", "trim_step", 1.0),
]

# trim figures, in % of the gain at 0000
TRIM_FIGURES = ("trim_up_pct", "trim_down_pct")
TRIM_CODES = 15


def read_parameters(path):
    values = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        name, equals, text = line.partition("=")
        try:
            values[name.strip()] = float(text)
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: not a parameter line: {line}")
        if not equals:
            raise measure.MeasureError(f"{path}:{number}: not a parameter line: {line}")
    missing = [name for name in characterise.PARAMETERS if name not in values]
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(missing)}")
    return values


def corner_parameters(runs, corner):
    """The corner's parameters from its runs at every input level."""
    paths = sorted(glob.glob(os.path.join(runs, corner, "spec", "model", f"{corner}_amp_*", "parameters.txt")))
    if len(paths) < 2:
        raise measure.MeasureError(f"{len(paths)} runs with parameters for {corner} under {runs}, need two levels")
    sets = [read_parameters(path) for path in paths]
    merged = dict(sets[0])
    for other, path in zip(sets[1:], paths[1:]):
        for name in characterise.PARAMETERS:
            if name == "wake":
                continue
            if abs(other[name] - merged[name]) > 1e-9 * max(1.0, abs(merged[name])) + 1e-15:
                raise measure.MeasureError(f"{path}: {name} differs between levels of the same block runs")
    merged["wake"] = max(values["wake"] for values in sets)
    return merged, paths


def read_figures(path, names):
    """The named figures that a run printed as "name = number", each once."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error.strerror}")
    values = {}
    for number, line in enumerate(lines, 1):
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        try:
            value = float(text)
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: not a figure line: {line}")
        if not math.isfinite(value):
            raise measure.MeasureError(f"{path}:{number}: {name} is {value}")
        if name in values:
            raise measure.MeasureError(f"{path}:{number}: {name} printed twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(missing)}")
    return values


def corner_trim_step(runs, corner):
    """The corner's mean trim step as a fraction of the gain, from its trim bench run."""
    paths = sorted(path for path in glob.glob(os.path.join(runs, "trim", corner, "spec", "trim", "*", "run.log"))
                   if os.path.basename(os.path.dirname(path)).split("_")[0] == corner)
    if len(paths) != 1:
        raise measure.MeasureError(f"{len(paths)} trim runs for {corner} under {runs}/trim, need one")
    figures = read_figures(paths[0], TRIM_FIGURES)

    # Both are magnitudes, so a trim that moves the wrong way reads negative.
    for name in TRIM_FIGURES:
        if figures[name] <= 0:
            raise measure.MeasureError(f"{paths[0]}: {name} = {figures[name]:g}, the trim moves the wrong way")
    return (figures["trim_up_pct"] + figures["trim_down_pct"]) / TRIM_CODES / 100, paths[0]


def svh(corner, parameters, paths):
    upper = corner.upper()
    width = max(len(name) for name, _, _ in MACROS) + len(f"RECTIFIER_{upper}_")
    lines = [
        "// ----------------------------------------------------------------------",
        f"// rectifier_{corner}.svh",
        f"// Model parameters at {corner}, written by model/params.py",
        "// ----------------------------------------------------------------------",
        "// Generated by make model-params, which rewrites this file, from the",
        "// block runs of the model bench (signoff sim signoff/rectifier.toml",
        f"// model --corner {corner}) and the trim bench (trim --corner {corner}).",
        "// TRIM_STEP is the mean step over the trim range, (trim_up_pct +",
        "// trim_down_pct) / 15, as a fraction of the gain. Times in ns, levels",
        "// in V. Runs read:",
    ]
    lines += [f"//   {os.path.relpath(path)}" for path in paths]
    lines += [
        "// Use: rectifier #(`RECTIFIER_" + upper + ") name (...);",
        "",
        f"`ifndef RECTIFIER_{upper}_SVH",
        f"`define RECTIFIER_{upper}_SVH",
        "",
    ]
    for name, key, scale in MACROS:
        lines.append(f"`define {f'RECTIFIER_{upper}_{name}':<{width}}  {parameters[key] * scale:.6g}")
    overrides = ", ".join(f".{name}(`RECTIFIER_{upper}_{name})" for name, _, _ in MACROS)
    lines += ["", f"`define RECTIFIER_{upper} {overrides}", "", "`endif", ""]
    return "\n".join(lines)


def corner_file(runs, corner):
    parameters, paths = corner_parameters(runs, corner)
    parameters["trim_step"], trim_path = corner_trim_step(runs, corner)
    return svh(corner, parameters, paths + [trim_path])


def main():
    if len(sys.argv) < 3:
        print(__doc__.strip())
        return 2
    runs, corners = sys.argv[1], sys.argv[2:]
    try:
        files = {corner: corner_file(runs, corner) for corner in corners}
    except measure.MeasureError as error:
        print(f"params: {error}")
        return 1
    for corner, text in files.items():
        path = os.path.join(HERE, f"rectifier_{corner}.svh")
        with open(path, "w") as out:
            out.write(text)
        print(f"params: wrote {os.path.relpath(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

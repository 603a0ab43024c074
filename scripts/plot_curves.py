#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_curves.py
# Typical curves of the datasheet as small PNGs
# ----------------------------------------------------------------------

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

WIDTH = 8.0
HEIGHT = 5.0
DPI = 100
OUTPUTS = (("fw", "FW", "tab:blue"), ("hp", "HP", "tab:red"), ("hn", "HN", "tab:green"))
INPUT_STYLE = {"color": "0.35", "linestyle": "--", "linewidth": 0.9}

TRANSIENT = ["time", "v(in)", "v(vcm)", "v(hp)", "v(hn)", "v(fw)"]
SWEEP = ["v-sweep", "v(in)", "v(vcm)", "v(hp)", "v(hn)", "v(fw)"]
RELEASE = ["time", "v(in)", "v(vcm)", "v(fw)", "v(pd)"]


class Garbled(Exception):
    pass


# ----------------------------------------------------------------------
# Reading wrdata files
# ----------------------------------------------------------------------
# The decks write with wr_singlescale and wr_vecnames, so each file is one
# header line of vector names and then one row per point.

def read(path, names, first, last):
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = numpy.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise Garbled(f"{path} cannot be read: {error.strerror}") from None
    except ValueError as error:
        raise Garbled(f"{path} holds a line that is not numbers: {error}") from None
    if header != names:
        raise Garbled(f"{path} has the columns {' '.join(header) or 'none'}, not {' '.join(names)}")
    if rows.shape[1] != len(names) or len(rows) < 100:
        raise Garbled(f"{path} has {len(rows)} rows of {rows.shape[1]} values")
    if not numpy.all(numpy.isfinite(rows)):
        raise Garbled(f"{path} holds a value that is not finite")
    scale = rows[:, 0]
    if numpy.any(numpy.diff(scale) < 0):
        raise Garbled(f"{path} has a scale that runs backwards")
    if scale[0] > first or scale[-1] < last:
        raise Garbled(f"{path} spans {scale[0]:g} to {scale[-1]:g}, short of {first:g} to {last:g}")
    return {name: rows[:, column] for column, name in enumerate(names)}


def deviation(traces, node):
    return 1e3 * (traces[f"v({node})"] - traces["v(vcm)"])


def window(traces, first, last):
    keep = (traces["time"] >= first) & (traces["time"] <= last)
    return {name: values[keep] for name, values in traces.items()}


def peak_mv(traces):
    return round(numpy.max(numpy.abs(deviation(traces, "in"))))


def label(plot, title, xlabel, ylabel):
    plot.set_title(title, fontsize=9)
    plot.set_xlabel(xlabel)
    plot.set_ylabel(ylabel)
    plot.grid(True, linewidth=0.3)


def shared_legend(figure, plot):
    figure.legend(*plot.get_legend_handles_labels(), loc="lower center", ncol=4, fontsize=8, frameon=False)


# ----------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------

def waves(figure, paths):
    if len(paths) != 2:
        raise Garbled("waves takes two data files, one for each level")
    runs = [window(read(path, TRANSIENT, 0, 100e-6), 60e-6, 100e-6) for path in paths]
    runs.sort(key=peak_mv)
    for plot, traces in zip(figure.subplots(1, 2), runs):
        time = 1e6 * traces["time"]
        for node, name, color in OUTPUTS:
            plot.plot(time, deviation(traces, node), color=color, linewidth=1.2, label=name)
        plot.plot(time, deviation(traces, "in"), label="IN", **INPUT_STYLE)
        plot.set_xlim(60, 100)
        label(plot, f"{peak_mv(traces)} mV peak at 50 kHz", "time (us)", "output - VCM (mV)")
    shared_legend(figure, plot)
    return "Output waveforms"


def transfer(figure, paths):
    if len(paths) != 1:
        raise Garbled("transfer takes one data file")
    traces = read(paths[0], SWEEP, -20e-3, 20e-3)
    source = 1e3 * traces["v-sweep"]
    inside = (source >= -20) & (source <= 20)
    input_mv = deviation(traces, "in")[inside]
    outputs = [(deviation(traces, node)[inside], name, color) for node, name, color in OUTPUTS]
    for plot, span in zip(figure.subplots(1, 2), (20, 3)):
        near = numpy.abs(input_mv) <= span
        for values, name, color in outputs:
            plot.plot(input_mv[near], values[near], color=color, linewidth=1.2, label=name)
        plot.plot(input_mv[near], input_mv[near], label="IN", **INPUT_STYLE)
        plot.set_xlim(-span, span)
        label(plot, f"IN - VCM from -{span} to +{span} mV", "IN - VCM (mV)", "output - VCM (mV)")
    shared_legend(figure, plot)
    return "DC transfer around zero input"


def release(figure, paths):
    if len(paths) != 2:
        raise Garbled("release takes two data files, one for each level")
    runs = [read(path, RELEASE, 15e-6, 45e-6) for path in paths]
    edges = []
    for traces in runs:
        pd = traces["v(pd)"]
        high = numpy.flatnonzero(pd > numpy.max(pd) / 2)
        if len(high) == 0 or high[-1] == len(pd) - 1:
            raise Garbled("PD never falls in the release data")
        edges.append(traces["time"][high[-1] + 1])
    runs = [window(traces, 15e-6, 45e-6) for traces in runs]
    order = sorted(range(len(runs)), key=lambda index: -peak_mv(runs[index]))
    for plot, index in zip(figure.subplots(1, 2), order):
        traces, edge = runs[index], 1e6 * edges[index]
        time = 1e6 * traces["time"]
        plot.plot(time, deviation(traces, "fw"), color="tab:blue", linewidth=1.2, label="FW")
        plot.plot(time, numpy.abs(deviation(traces, "in")), label="|IN - VCM|", **INPUT_STYLE)
        plot.axvline(edge, color="0.2", linewidth=0.8, linestyle=":")
        plot.annotate("PD falls", (edge, 1), xycoords=("data", "axes fraction"),
                      xytext=(3, -12), textcoords="offset points", fontsize=8)
        plot.set_xlim(15, 45)
        label(plot, f"{peak_mv(traces)} mV peak at 50 kHz", "time (us)", "FW - VCM (mV)")
    plot.legend(loc="upper right", fontsize=8)
    return "FW as power-down is released"


def sweep(figure, paths):
    if len(paths) != 1:
        raise Garbled("sweep takes one table")
    columns = ["sweep", "amp_mv", "freq_khz", "model_err_pct", "transistor_err_pct"]
    try:
        with open(paths[0]) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise Garbled(f"{paths[0]} cannot be read: {error.strerror}") from None
    if not lines or lines[0].split(",") != columns:
        raise Garbled(f"{paths[0]} does not start with the columns {','.join(columns)}")
    rows = {"level": [], "frequency": []}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(columns) or fields[0] not in rows:
            raise Garbled(f"{paths[0]}:{number}: not a sweep row: {line}")
        try:
            values = [float(field) if field else numpy.nan for field in fields[1:]]
        except ValueError:
            raise Garbled(f"{paths[0]}:{number}: not numbers: {line}") from None
        if not all(numpy.isfinite(values[:3])):
            raise Garbled(f"{paths[0]}:{number}: a value is not finite: {line}")
        rows[fields[0]].append(values)
    for kind, part in rows.items():
        if len(part) < 3 or not any(numpy.isfinite(row[3]) for row in part):
            raise Garbled(f"{paths[0]} holds no {kind} sweep with a transistor point")

    for plot, kind, column, label in zip(figure.subplots(1, 2), ("level", "frequency"), (0, 1),
                                         ("input peak (mV), 50 kHz", "frequency (kHz), 100 mV peak")):
        table = numpy.array(rows[kind])
        plot.semilogx(table[:, column], table[:, 2], color="tab:blue", marker=".", linewidth=1.2, label="model")
        points = numpy.isfinite(table[:, 3])
        plot.semilogx(table[points, column], table[points, 3], color="tab:red", marker="o", linestyle="none",
                      label="transistors")
        plot.set_xlabel(label)
        plot.set_ylabel("FW mean error (%)")
        plot.grid(True, which="both", linewidth=0.3)
    plot.legend(loc="upper left", fontsize=8)
    return "FW mean error, model with one transistor point per sweep"


CURVES = {"waves": waves, "transfer": transfer, "release": release, "sweep": sweep}


def main():
    parser = argparse.ArgumentParser(description="Plot one datasheet curve from its wrdata files.")
    parser.add_argument("curve", choices=sorted(CURVES))
    parser.add_argument("png")
    parser.add_argument("data", nargs="+")
    parser.add_argument("--corner", required=True)
    arguments = parser.parse_args()

    figure = plt.figure(figsize=(WIDTH, HEIGHT), dpi=DPI)
    try:
        title = CURVES[arguments.curve](figure, arguments.data)
    except Garbled as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    figure.suptitle(f"{title}, {arguments.corner}, extracted mirror bank", fontsize=10)
    figure.tight_layout(rect=(0, 0.05 if figure.legends else 0, 1, 1))
    figure.savefig(arguments.png, dpi=DPI)
    return 0


if __name__ == "__main__":
    sys.exit(main())

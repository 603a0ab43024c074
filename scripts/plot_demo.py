#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_demo.py
# Plots the demo waveform as a small PNG
# ----------------------------------------------------------------------
# Reads the wrdata file of scripts/demo.sh (time and value pairs for IN,
# VCM, HP, HN and FW) and plots each against VCM in mV over the last whole
# period of the 50 kHz input, after the first period left for settling.

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

PERIOD_US = 20.0


def main(data_path, png_path):
    data = numpy.loadtxt(data_path)
    if data.ndim != 2 or data.shape[1] != 10:
        raise SystemExit(f"plot_demo: {data_path} has not the five traces expected")
    time = data[:, 0] * 1e6
    common = data[:, 3]

    # last whole period, never the first
    end = numpy.floor(time[-1] / PERIOD_US + 1e-6) * PERIOD_US
    start = end - PERIOD_US
    if start < PERIOD_US:
        raise SystemExit(f"plot_demo: {data_path} ends at {time[-1]:.1f} us, before a second whole period")
    window = (time >= start) & (time <= end)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    traces = ((1, "IN", ":"), (9, "FW", "-"), (5, "HP", "--"), (7, "HN", "--"))
    for column, name, style in traces:
        trace = (data[window, column] - common[window]) * 1e3
        if trace.size < 2 or not numpy.all(numpy.isfinite(trace)):
            raise SystemExit(f"plot_demo: {name} has no finite samples from {start:.0f} to {end:.0f} us")
        axes.plot(time[window], trace, style, label=name, linewidth=1.2)
    axes.set_xlim(start, end)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("against VCM (mV)")
    axes.set_title("Schematic, tt 3.3 V 27 C, 100 mV peak at 50 kHz (make demo)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8, ncol=4)
    figure.tight_layout()
    figure.savefig(png_path, metadata={"Software": None})


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_demo.py DATA PNG")
    main(sys.argv[1], sys.argv[2])

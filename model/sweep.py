#!/usr/bin/env python3
# ----------------------------------------------------------------------
# sweep.py
# Model sweeps of level and frequency, with transistor points
# ----------------------------------------------------------------------
"""A command bench of bench/datasheet.toml, run from the project's root.

The model's parameters come from the block runs of characterise.py at
100 mV. The model then gives the FW mean error against 2/pi of the input
peak from 1 to 300 mV at 50 kHz and from 5 to 500 kHz at 100 mV. The
transistor points are those of the same characterisation (1 mV at 50 kHz,
500 kHz at 100 mV). The table goes to sweep.csv in SIGNOFF_DIR.
"""

import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterise  # noqa: E402
import measure  # noqa: E402

LEVELS = [1e-3, 2e-3, 5e-3, 10e-3, 20e-3, 50e-3, 100e-3, 150e-3, 200e-3, 300e-3]
FREQUENCIES = [5e3, 10e3, 20e3, 50e3, 100e3, 200e3, 500e3]
SWEEP_LEVEL = 0.1


def model_point(folder, parameters, vdd, amp, freq):
    rows = characterise.model_run(folder, parameters, amp, vdd, freq=freq, name="model_sweep")
    mean = characterise.means([row[0] for row in rows], rows, freq)[0]
    return characterise.fw_error_pct(mean, amp)


def main():
    try:
        folder, header, netlist, vdd = characterise.settings("VDD")
        parameters, figures = characterise.characterise(folder, header, netlist, vdd, SWEEP_LEVEL)
        rows = []
        for amp in LEVELS:
            rows.append(("level", amp, characterise.FREQ, model_point(folder, parameters, vdd, amp, characterise.FREQ)))
        for freq in FREQUENCIES:
            rows.append(("frequency", SWEEP_LEVEL, freq, model_point(folder, parameters, vdd, SWEEP_LEVEL, freq)))
    except measure.MeasureError as error:
        print(f"sweep: {error}")
        return 1
    low = figures["low_err_pct"]
    fast = figures["fast_err_pct"]

    with open(os.path.join(folder, "sweep.csv"), "w") as table:
        table.write("sweep,amp_mv,freq_khz,model_err_pct,transistor_err_pct\n")
        for kind, amp, freq, model in rows:
            transistor = ""
            if kind == "level" and amp == characterise.LOW_AMP:
                transistor = f"{low:.6g}"
            if kind == "frequency" and freq == characterise.FAST_FREQ:
                transistor = f"{fast:.6g}"
            table.write(f"{kind},{amp * 1e3:g},{freq / 1e3:g},{model:.6g},{transistor}\n")

    model_low = next(model for kind, amp, _, model in rows if kind == "level" and amp == characterise.LOW_AMP)
    model_fast = next(model for kind, _, freq, model in rows if kind == "frequency" and freq == characterise.FAST_FREQ)
    print(f"model_err_1mv_pct = {model_low:.6g}")
    print(f"transistor_err_1mv_pct = {low:.6g}")
    print(f"model_err_500khz_pct = {model_fast:.6g}")
    print(f"transistor_err_500khz_pct = {fast:.6g}")
    worst = max(abs(model) for _, _, _, model in rows)
    print(f"model_err_worst_pct = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

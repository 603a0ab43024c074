#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run_model.py
# Known-answer tests of the model fit, stimulus and record
# ----------------------------------------------------------------------
# Synthetic sweeps and waveforms have known parameters, and the model runs
# in Icarus against the same equations integrated here. Tolerances are
# tight enough that a factor of 2 or a swapped sign fails.

import math
import os
import pathlib
import shutil
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import characterise  # noqa: E402

characterise.ROOT = str(ROOT)
failures = []


def check(name, condition, detail=""):
    print(f"{'pass' if condition else 'FAIL'}  {name}{': ' + detail if detail and not condition else ''}")
    if not condition:
        failures.append(name)


def raises(name, function, *arguments):
    try:
        function(*arguments)
    except measure.MeasureError as error:
        check(name, True)
        return str(error)
    check(name, False, "no MeasureError")
    return None


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance


# ----------------------------------------------------------------------
# DC sweep fit
# ----------------------------------------------------------------------
# The synthetic curve is rounded within 2 mV of the vertex, as the class-B
# crossover rounds the real one, and the fit must not see it.

def synthetic_sweep(gain, offset, error, column=lambda x: x):
    sweep = []
    for step in range(-120, 121):
        x = step * 1e-4
        distance = x - offset
        rounded = math.sqrt(distance ** 2 + (1e-3) ** 2) if abs(distance) < 2e-3 else abs(distance)
        sweep.append((x, gain * rounded + error))
    return sweep


for label, gain, offset, error in (("a", 0.98, 0.7e-3, 0.04e-3),
                                    ("b", 1.03, -0.4e-3, -0.02e-3),
                                    ("c", 2.0, 0.2e-3, 1.0e-3)):
    fit = measure.fit_rectified(synthetic_sweep(gain, offset, error))
    check(f"fit_{label}_gain", close(fit["gain"], gain, 1e-9), f"{fit['gain']:.9g}")
    check(f"fit_{label}_offset", close(fit["offset"], offset, 1e-9), f"{fit['offset']:.9g}")
    check(f"fit_{label}_error", close(fit["error"], error, 1e-9), f"{fit['error']:.9g}")

sweep = synthetic_sweep(1.0, 0.0, 0.0)
check("side_level_hp", close(measure.side_level([(x, max(x, 0) + 3e-6) for x, _ in sweep], -1), 3e-6, 1e-12))
check("side_level_hn", close(measure.side_level([(x, min(x, 0) - 5e-6) for x, _ in sweep], +1), -5e-6, 1e-12))

raises("fit_short_sweep", measure.fit_rectified, [(x, y) for x, y in sweep if x > -3.2e-3])
raises("fit_one_sided", measure.fit_rectified, [(x, y) for x, y in sweep if x > 0])
raises("fit_inverted", measure.fit_rectified, [(x, -y) for x, y in sweep])
raises("fit_offset_in_window", measure.fit_rectified, synthetic_sweep(1.0, 4e-3, 0.0))


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

with tempfile.TemporaryDirectory() as folder:
    folder = pathlib.Path(folder)
    good = folder / "good.dat"
    good.write_text(" 1.0 2.0\n 3.0 4.0\n")
    check("read_good", measure.read_table(good, 2) == [[1.0, 2.0], [3.0, 4.0]])
    (folder / "empty.dat").write_text("")
    (folder / "short.dat").write_text("1.0 2.0\n3.0\n")
    (folder / "text.dat").write_text("1.0 2.0\n3.0 abc\n")
    (folder / "nan.dat").write_text("1.0 2.0\n3.0 nan\n")
    raises("read_missing", measure.read_table, folder / "missing.dat", 2)
    raises("read_empty", measure.read_table, folder / "empty.dat", 2)
    raises("read_short_row", measure.read_table, folder / "short.dat", 2)
    raises("read_text", measure.read_table, folder / "text.dat", 2)
    raises("read_nan", measure.read_table, folder / "nan.dat", 2)


# ----------------------------------------------------------------------
# Settings from signoff
# ----------------------------------------------------------------------

complete = {"SIGNOFF_DIR": "run", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
            "SIGNOFF_VDD": "3.3", "SIGNOFF_AMP": "0.02"}
os.environ.update(complete)
check("settings_read", characterise.settings("VDD", "AMP") == ["run", "header.spice", "cells.spice", 3.3, 0.02])
del os.environ["SIGNOFF_AMP"]
raises("settings_missing", characterise.settings, "VDD", "AMP")
os.environ["SIGNOFF_AMP"] = "20m"
raises("settings_garbled", characterise.settings, "VDD", "AMP")
for name in complete:
    del os.environ[name]


# ----------------------------------------------------------------------
# Waveform measurements
# ----------------------------------------------------------------------

STEP = 10e-9
PERIOD = 20e-6
times = [index * STEP for index in range(10101)]
rectified = [0.1 * abs(math.sin(2 * math.pi * t / PERIOD)) for t in times]
check("mean_full_wave", close(measure.window_mean(times, rectified, 60e-6, 100e-6), 0.2 / math.pi, 2e-6 * 0.2 / math.pi))
raises("mean_outside", measure.window_mean, times, rectified, 60e-6, 120e-6)
raises("grid_not_uniform", measure.window_mean, times[:500] + times[501:], rectified[:500] + rectified[501:], 1e-6, 4e-6)

# held at zero until 2.5 us after the release, then an exponential error
woken = [0.0 if t < 22.5e-6 else value + 0.01 * math.exp(-(t - 22.5e-6) / 1e-6) for t, value in zip(times, rectified)]
expected = 22.5e-6 + 1e-6 * math.log(0.01 / 0.002) - 20e-6
check("wake_exponential", close(measure.wake_time(times, woken, 20e-6, PERIOD, 0.1), expected, 2 * STEP),
      f"{measure.wake_time(times, woken, 20e-6, PERIOD, 0.1):g} against {expected:g}")
late = [value + (0.003 if 40e-6 <= t < 45e-6 else 0.0) for t, value in zip(times, woken)]
check("wake_late_error", close(measure.wake_time(times, late, 20e-6, PERIOD, 0.1), 25e-6, 2 * STEP))
wider = 22.5e-6 + 1e-6 * math.log(0.01 / 0.004) - 20e-6
check("wake_peak_scales", close(measure.wake_time(times, late, 20e-6, PERIOD, 0.2), wider, 2 * STEP))
growing = [value + 1e-4 * t / 1e-6 for t, value in zip(times, rectified)]
raises("wake_never_settles", measure.wake_time, times, growing, 20e-6, PERIOD, 0.1)
raises("wake_short_record", measure.wake_time, times[:3000], rectified[:3000], 20e-6, PERIOD, 0.1)

frequencies = [1e3 * 10 ** (index / 40) for index in range(241)]
pole = [1 / math.sqrt(1 + (f / 3e6) ** 2) for f in frequencies]
check("corner_one_pole", close(measure.corner_frequency(frequencies, pole), 3e6, 0.01e6))
raises("corner_flat", measure.corner_frequency, frequencies, [1.0] * len(frequencies))


# ----------------------------------------------------------------------
# Model in Icarus against the equations
# ----------------------------------------------------------------------
# References are the time averages of the model's equations over the same
# window, from a fine grid here; the pole does not move a mean over whole
# periods once the output has settled.

def reference_means(amp, gain, offset, errors, freq, start, stop, points=200000):
    sums = [0.0, 0.0, 0.0]
    for index in range(points):
        x = amp * math.sin(2 * math.pi * freq * (start + (index + 0.5) * (stop - start) / points)) - offset
        sums[0] += gain * abs(x) + errors[0]
        sums[1] += gain * max(x, 0.0) + errors[1]
        sums[2] += gain * min(x, 0.0) + errors[2]
    return [total / points for total in sums]


def model_case(name, amp, freq, parameters, stop, start):
    with tempfile.TemporaryDirectory() as folder:
        rows = characterise.model_run(folder, parameters, amp, 3.3, freq=freq, release=20e-6, stop=stop)
    times = [row[0] for row in rows]
    means = [measure.window_mean(times, [row[column] for row in rows], start, start + 2 / freq) for column in (1, 2, 3)]
    wanted = reference_means(amp, parameters["gain"], parameters["offset"],
                             (parameters["e_fw"], parameters["e_hp"], parameters["e_hn"]), freq, start, start + 2 / freq)
    for label, got, expected in zip(("fw", "hp", "hn"), means, wanted):
        check(f"{name}_{label}_mean", close(got, expected, 2e-4 * amp), f"{got:.6g} against {expected:.6g}")
    return times, rows


ideal = {"gain": 1.0, "offset": 0.0, "e_fw": 0.0, "e_hp": 0.0, "e_hn": 0.0, "wake": 3e-6, "tau": 40e-9}
shifted = {"gain": 0.97, "offset": 4e-3, "e_fw": 1e-3, "e_hp": 0.3e-3, "e_hn": -0.5e-3, "wake": 3e-6, "tau": 40e-9}
negative = dict(shifted, offset=-4e-3)

if shutil.which("iverilog") is None or shutil.which("vvp") is None:
    check("icarus_present", False, "iverilog or vvp is not on PATH")
else:
    model_case("model_ideal", 0.1, 50e3, ideal, 101e-6, 60e-6)
    model_case("model_shifted", 0.1, 50e3, shifted, 101e-6, 60e-6)
    model_case("model_negative", 0.1, 50e3, negative, 101e-6, 60e-6)

    # 500 kHz: HP must sit at its error level late in each negative half-period,
    # nine time constants after it stops conducting
    times, rows = model_case("model_fast", 0.05, 500e3, shifted, 40e-6, 30e-6)
    quiet = [row[2] for t, row in zip(times, rows)
             if 30e-6 <= t < 38e-6 and math.sin(2 * math.pi * 500e3 * t) < -0.9]
    check("model_fast_hp_quiet", bool(quiet) and max(abs(value - 0.3e-3) for value in quiet) < 5e-6)

    # held at VCM through PD and the power-up delay
    times, rows = model_case("model_held", 0.1, 50e3, dict(ideal, wake=7e-6), 101e-6, 60e-6)
    held = [row[1] for t, row in zip(times, rows) if t < 26.99e-6]
    check("model_held_at_vcm", bool(held) and max(abs(value) for value in held) == 0.0)
    woke = measure.wake_time(times, [row[1] for row in rows], 20e-6, 20e-6, 0.1)
    check("model_wake_after_delay", 7e-6 < woke < 7e-6 + 5 * 40e-9, f"{woke:g}")

print(f"{'all model tests passed' if not failures else f'{len(failures)} failed: ' + ', '.join(failures)}")
sys.exit(1 if failures else 0)

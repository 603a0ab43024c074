#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run_model.py
# Known-answer tests of the model, its fits and mapping
# ----------------------------------------------------------------------
# Synthetic sweeps and waveforms have known parameters, and the model runs
# in Icarus against the same equations integrated here. Tolerances are
# tight enough that a factor of 2 or a swapped sign fails.
# tests/run_model_breaks.sh runs these tests against deliberate breaks of
# characterise().

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import characterise  # noqa: E402
import params  # noqa: E402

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

def synthetic_sweep(gain_p, gain_n, offset, error):
    sweep = []
    for step in range(-120, 121):
        x = step * 1e-4
        distance = x - offset
        rounded = math.sqrt(distance ** 2 + (1e-3) ** 2) if abs(distance) < 2e-3 else abs(distance)
        sweep.append((x, (gain_p if distance > 0 else gain_n) * rounded + error))
    return sweep


for label, gain_p, gain_n, offset, error in (("a", 0.98, 1.01, 0.7e-3, 0.04e-3),
                                             ("b", 1.03, 0.99, -0.4e-3, -0.02e-3),
                                             ("c", 2.0, 1.0, 0.2e-3, 1.0e-3)):
    fit = measure.fit_lobes(synthetic_sweep(gain_p, gain_n, offset, error))
    check(f"fit_{label}_gain_p", close(fit["gain_p"], gain_p, 1e-9), f"{fit['gain_p']:.9g}")
    check(f"fit_{label}_gain_n", close(fit["gain_n"], gain_n, 1e-9), f"{fit['gain_n']:.9g}")
    check(f"fit_{label}_offset", close(fit["offset"], offset, 1e-9), f"{fit['offset']:.9g}")
    check(f"fit_{label}_error", close(fit["error"], error, 1e-9), f"{fit['error']:.9g}")

sweep = synthetic_sweep(1.0, 1.0, 0.0, 0.0)
check("side_level_hp", close(measure.side_level([(x, max(x, 0) + 3e-6) for x, _ in sweep], -1), 3e-6, 1e-12))
check("side_level_hn", close(measure.side_level([(x, min(x, 0) - 5e-6) for x, _ in sweep], +1), -5e-6, 1e-12))

raises("fit_short_sweep", measure.fit_lobes, [(x, y) for x, y in sweep if x > -3.2e-3])
raises("fit_one_sided", measure.fit_lobes, [(x, y) for x, y in sweep if x > 0])
raises("fit_inverted", measure.fit_lobes, [(x, -y) for x, y in sweep])
raises("fit_offset_in_window", measure.fit_lobes, synthetic_sweep(1.0, 1.0, 4e-3, 0.0))

check("level_between_points", close(measure.level_at([(0.0, 1.0), (2e-3, 3.0)], 0.5e-3), 1.5, 1e-12))
check("level_unordered", close(measure.level_at([(2e-3, 3.0), (0.0, 1.0)], 1.5e-3), 2.5, 1e-12))
raises("level_outside", measure.level_at, [(0.0, 1.0), (2e-3, 3.0)], 3e-3)

# Z node of asinh shape about the offset, spans 0.12 and 0.5 mV
for label, span, offset in (("narrow", 0.12e-3, 0.01e-3), ("wide", 0.5e-3, -0.02e-3)):
    node = [(step * 1e-5, 1.65 + 0.03 * math.asinh((step * 1e-5 - offset) / span)) for step in range(-1200, 1201)]
    got = measure.crossing_span(node, node, offset)
    check(f"crossing_span_{label}", close(got, span, 1e-3 * span), f"{got:g}")
node = [(step * 1e-5, 1.65 + 30 * step * 1e-5) for step in range(-1200, 1201)]
raises("crossing_span_linear", measure.crossing_span, node, node, 0.0)
raises("crossing_span_falling", measure.crossing_span, [(x, -y) for x, y in node], [(x, -y) for x, y in node], 0.0)

frequencies = [1e3 * 10 ** (index / 40) for index in range(241)]
two = [1 / math.sqrt((1 + (2 * math.pi * f * 400e-9) ** 2) * (1 + (2 * math.pi * f * 40e-9) ** 2)) for f in frequencies]
check("second_pole_known", close(measure.second_pole(frequencies, two, 40e-9), 400e-9, 4e-9))
check("second_pole_swapped", close(measure.second_pole(frequencies, two, 400e-9), 40e-9, 1e-9))
raises("second_pole_below", measure.second_pole, frequencies, two, 4e-6)
omega = 2 * math.pi * 500e3
lead = 60e-9
gain = abs(1 + 1j * omega * lead / (1 + 1j * omega * 46e-9))
check("lead_known", close(measure.lead_for_gain(gain, omega, 46e-9), lead, 1e-12))
raises("lead_needs_lag", measure.lead_for_gain, 0.5, omega, 46e-9)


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
# The reference steps the model's equations here on a grid ten times
# finer, with VCM ideal, and takes the means over the same window.

def reference(parameters, amp, freq, start, stop, release=20e-6, step=0.1e-9, trim=0):
    p = parameters
    trim_gain = 1 + p["trim_step"] * trim if trim else 1.0
    sums = [0.0, 0.0, 0.0]
    count = 0
    slow = x_z = fw = hp = hn = 0.0
    time = release + p["wake"]
    first = True
    while time < stop:
        x = amp * math.sin(2 * math.pi * freq * time) - p["offset"]
        if first:
            slow = x_z = x
            first = False
        lead = x + p["t_lead"] / p["tau"] * (x - slow)
        slow = x + (slow - x) * math.exp(-step / p["tau"])
        tau_z = p["t_cross"] * p["x_cross"] / math.sqrt(x_z ** 2 + p["x_cross"] ** 2)
        x_z = lead + (x_z - lead) * math.exp(-step / tau_z)
        r = math.sqrt(x_z ** 2 + p["v_round"] ** 2)
        up, down = (r + x_z) / 2, (x_z - r) / 2
        decay = math.exp(-step / p["tau"])
        hp = decay * hp + (1 - decay) * (p["gain_p"] * up + p["e_hp"])
        hn = decay * hn + (1 - decay) * (p["gain_n"] * down + p["e_hn"])
        fw = decay * fw + (1 - decay) * trim_gain * (p["gain_p"] * up - p["gain_n"] * down + p["e_fw"])
        if time >= start:
            sums[0] += fw
            sums[1] += hp
            sums[2] += hn
            count += 1
        time += step
    return [total / count for total in sums]


def model_case(name, amp, freq, parameters, start, tolerance, r_vcm=0.0, trim=0):
    stop = start + 2 / freq
    with tempfile.TemporaryDirectory() as folder:
        rows = characterise.model_run(folder, parameters, amp, 3.3, freq=freq, stop=stop + 1e-6, r_vcm=r_vcm,
                                      trim=trim)
    times = [row[0] for row in rows]
    means = [measure.window_mean(times, [row[column] for row in rows], start, stop) for column in (1, 2, 3)]
    return times, rows, means, stop


def against_reference(name, amp, freq, parameters, start, tolerance, trim=0):
    times, rows, means, stop = model_case(name, amp, freq, parameters, start, tolerance, trim=trim)
    wanted = reference(parameters, amp, freq, start, stop, trim=trim)
    for label, got, expected in zip(("fw", "hp", "hn"), means, wanted):
        check(f"{name}_{label}_mean", close(got, expected, tolerance * amp), f"{got:.9g} against {expected:.9g}")
    return times, rows, means


plain = {"gain_p": 1.0, "gain_n": 1.0, "offset": 0.0, "e_fw": 0.0, "e_hp": 0.0, "e_hn": 0.0,
         "v_round": 0.0, "x_cross": 1e-4, "t_cross": 1e-12, "t_lead": 0.0, "tau": 40e-9, "wake": 3e-6}
shifted = dict(plain, gain_p=0.97, gain_n=1.02, offset=4e-3, e_fw=1e-3, e_hp=0.3e-3, e_hn=-0.5e-3)
negative = dict(shifted, offset=-4e-3, gain_p=1.02, gain_n=0.97)
rounded = dict(shifted, offset=0.1e-3, v_round=0.1e-3)
crossing = dict(shifted, offset=0.1e-3, v_round=0.1e-3, x_cross=0.12e-3, t_cross=400e-9, t_lead=60e-9)

if shutil.which("iverilog") is None or shutil.which("vvp") is None:
    check("icarus_present", False, "iverilog or vvp is not on PATH")
else:
    against_reference("model_plain", 0.1, 50e3, plain, 40e-6, 2e-4)
    against_reference("model_shifted", 0.1, 50e3, shifted, 40e-6, 2e-4)
    against_reference("model_negative", 0.1, 50e3, negative, 40e-6, 2e-4)
    against_reference("model_rounded_1mv", 1e-3, 50e3, rounded, 40e-6, 2e-4)
    against_reference("model_crossing_1mv", 1e-3, 50e3, crossing, 40e-6, 5e-4)
    against_reference("model_crossing_500khz", 0.1, 500e3, crossing, 30e-6, 5e-4)

    # the rounding and the crossing each move the means by far more than the tolerances
    _, _, flat, _ = model_case("model_flat_1mv", 1e-3, 50e3, dict(rounded, v_round=0.0), 40e-6, 0)
    _, _, bent, _ = model_case("model_bent_1mv", 1e-3, 50e3, rounded, 40e-6, 0)
    check("rounding_lifts_fw", bent[0] - flat[0] > 10e-6, f"{(bent[0] - flat[0]) * 1e6:g} uV")

    # VCM through 10 ohm: the pin sits 1e-3 of (x + HP + HN + FW) above the source,
    # so each lobe shrinks by 1/1.003 or 1/1.001 and FW's mean by 0.1996%
    _, _, fed, _ = model_case("model_vcm_fed", 0.1, 50e3, plain, 40e-6, 0, r_vcm=10.0)
    expected = 0.2 / math.pi * (1 / 1.003 + 1 / 1.001) / 2
    check("model_vcm_fed_fw", close(fed[0], expected, 1e-6 * 0.1), f"{fed[0]:.9g} against {expected:.9g}")

    # 500 kHz: HP must sit at its error level late in each negative half-period
    times, rows, _ = against_reference("model_fast", 0.05, 500e3, shifted, 30e-6, 2e-4)
    quiet = [row[2] for t, row in zip(times, rows)
             if 30e-6 <= t < 38e-6 and math.sin(2 * math.pi * 500e3 * t) < -0.9]
    check("model_fast_hp_quiet", bool(quiet) and max(abs(value - 0.3e-3) for value in quiet) < 5e-6)

    # FW trim at both ends of the range and one code between. The whole FW
    # deviation scales, so with VCM ideal each mean is the 0000 mean times
    # exactly 1 + step x code, and HP and HN do not move.
    trimmed = dict(shifted, trim_step=0.005)
    _, _, untrimmed = against_reference("model_trim_0000", 0.1, 50e3, trimmed, 40e-6, 2e-4)
    for bits, code in (("1000", -8), ("0111", 7), ("1101", -3)):
        _, _, means = against_reference(f"model_trim_{bits}", 0.1, 50e3, trimmed, 40e-6, 2e-4, trim=code)
        ratio = means[0] / untrimmed[0]
        check(f"model_trim_{bits}_fw_gain", close(ratio, 1 + 0.005 * code, 1e-6), f"{ratio:.9f}")
        check(f"model_trim_{bits}_hp_hn_fixed", means[1:] == untrimmed[1:], f"{means[1:]} against {untrimmed[1:]}")
    raises("model_trim_outside", lambda: characterise.model_run("unused", trimmed, 0.1, 3.3, trim=8))

    # one TRIM bit unknown: warned, FW held at VCM, HP still follows
    with tempfile.TemporaryDirectory() as folder:
        top = pathlib.Path(folder) / "top.sv"
        top.write_text('''`timescale 1ns / 1ps
module top;
  real hp, hn, fw;
  rectifier #(.GAIN_P(1.0), .GAIN_N(1.0), .OFFSET(0.0), .E_FW(0.0), .E_HP(0.0), .E_HN(0.0), .V_ROUND(0.0),
              .T_WAKE(1000.0)) dut (.VDD(3.3), .VSS(0.0), .VCM(1.65), .IN(1.67), .PD(1'b0),
                                    .TRIM3(1'b0), .TRIM2(1'bx), .TRIM1(1'b1), .TRIM0(1'b1),
                                    .HP(hp), .HN(hn), .FW(fw));
  initial begin
    #5000.5;
    $display("fw %.9f hp %.9f", fw - 1.65, hp - 1.65);
    $finish;
  end
endmodule
''')
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), "-o", "top.vvp",
                                str(ROOT / "model" / "rectifier.sv"), str(top)], cwd=folder, capture_output=True, text=True)
        check("trim_unknown_compiles", built.returncode == 0 and not (built.stdout + built.stderr).strip(),
              (built.stdout + built.stderr).strip())
        ran = subprocess.run(["vvp", "-n", "top.vvp"], cwd=folder, capture_output=True, text=True, timeout=60)
        text = ran.stdout + ran.stderr
    levels = re.findall(r"^fw (\S+) hp (\S+)$", text, re.MULTILINE)
    check("trim_unknown_warns", "TRIM is 0x11, FW held at VCM" in text, text[-500:])
    check("trim_unknown_fw_held", len(levels) == 1 and float(levels[0][0]) == 0.0, text[-500:])
    check("trim_unknown_hp_follows", len(levels) == 1 and close(float(levels[0][1]), 0.02, 1e-6), text[-500:])

    # held at VCM through PD and the power-up delay
    times, rows, _, _ = model_case("model_held", 0.1, 50e3, dict(plain, wake=7e-6), 40e-6, 0)
    held = [row[1] for t, row in zip(times, rows) if t < 26.99e-6]
    check("model_held_at_vcm", bool(held) and max(abs(value) for value in held) == 0.0)
    woke = measure.wake_time(times, [row[1] for row in rows], 20e-6, 20e-6, 0.1)
    check("model_wake_after_delay", 7e-6 < woke < 7e-6 + 5 * 40e-9, f"{woke:g}")

    # pins, warnings, clipping and lobe gains in the self-checking bench
    with tempfile.TemporaryDirectory() as folder:
        model = ROOT / "model"
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(model), "-o", "check.vvp",
                                str(model / "rectifier.sv"), str(model / "rectifier_check.sv")],
                               cwd=folder, capture_output=True, text=True)
        check("check_bench_compiles", built.returncode == 0 and not (built.stdout + built.stderr).strip(),
              (built.stdout + built.stderr).strip())
        ran = subprocess.run(["vvp", "-n", "check.vvp"], cwd=folder, capture_output=True, text=True)
        text = ran.stdout + ran.stderr
    counts = re.findall(r"^(\d+) passed, (\d+) failed$", text, re.MULTILINE)
    check("check_bench_count_line", len(counts) == 1, text[-500:])
    if len(counts) == 1:
        check("check_bench_passes", int(counts[0][0]) >= 50 and counts[0][1] == "0", f"{counts[0]}")
    check("check_bench_warns_pd", "PD is x, outputs held at VCM" in text)
    check("check_bench_warns_low_supply", "supply 2.900 V is outside 3.0 to 3.6 V" in text)
    check("check_bench_warns_high_supply", "supply 3.700 V is outside 3.0 to 3.6 V" in text)
    check("check_bench_warns_trim", "TRIM is 1x01, FW held at VCM" in text)

# ----------------------------------------------------------------------
# Parameter files of each corner
# ----------------------------------------------------------------------
# Each must say that it is generated, define every parameter, and compile
# as an instance's overrides. The tt file is the one that the module
# includes for its defaults.

module_text = (ROOT / "model" / "rectifier.sv").read_text()
check("defaults_from_tt", '`include "rectifier_tt.svh"' in module_text)
for corner in ("tt", "slow", "fast"):
    path = ROOT / "model" / f"rectifier_{corner}.svh"
    if not path.exists():
        check(f"params_{corner}_present", False, f"{path} is missing")
        continue
    head = path.read_text().splitlines()[:8]
    check(f"params_{corner}_generated", any("written by model/params.py" in line for line in head)
          and any("Generated by make model-params" in line for line in head))
    if shutil.which("iverilog") is None:
        continue
    with tempfile.TemporaryDirectory() as folder:
        top = pathlib.Path(folder) / "top.sv"
        top.write_text(f'''`timescale 1ns / 1ps
`include "rectifier_{corner}.svh"
module top;
  real hp, hn, fw;
  rectifier #(`RECTIFIER_{corner.upper()}) dut (.VDD(3.3), .VSS(0.0), .VCM(1.65), .IN(1.65), .PD(1'b1),
                                              .TRIM3(1'b0), .TRIM2(1'b0), .TRIM1(1'b0), .TRIM0(1'b0),
                                              .HP(hp), .HN(hn), .FW(fw));
endmodule
''')
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), "-o", "top.vvp",
                                str(ROOT / "model" / "rectifier.sv"), str(top)], cwd=folder, capture_output=True, text=True)
    check(f"params_{corner}_compile", built.returncode == 0 and not (built.stdout + built.stderr).strip(),
          (built.stdout + built.stderr).strip())


# ----------------------------------------------------------------------
# Parameter files from model and trim bench runs
# ----------------------------------------------------------------------
# The runs are laid out as signoff sim leaves them, and the trim bench's
# log holds the lines around its figures that ngspice prints.

TRIM_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
trim: gains at the positive peak from code -8 to 7: 0.9679 0.9719 1 1.028
{figures}
trim_step = 1.01
"""


def runs_folder(folder, trim_figures, trim_runs=("tt",)):
    for amp in ("0.02", "0.15"):
        run = folder / "tt" / "spec" / "model" / f"tt_amp_{amp}"
        run.mkdir(parents=True)
        characterise.write_parameters(run / "parameters.txt", dict(plain, wake=4e-6 if amp == "0.02" else 4.5e-6))
    for name in trim_runs:
        run = folder / "trim" / "tt" / "spec" / "trim" / name
        run.mkdir(parents=True)
        (run / "run.log").write_text(TRIM_LOG.format(figures=trim_figures))
    return str(folder)


with tempfile.TemporaryDirectory() as folder:
    runs = runs_folder(pathlib.Path(folder) / "good", "trim_down_pct = 3.2\ntrim_up_pct = 2.9")
    step, path = params.corner_trim_step(runs, "tt")
    check("params_trim_step", close(step, 6.1 / 15 / 100, 1e-12), f"{step:.9g}")
    check("params_trim_log", path.endswith("trim/tt/spec/trim/tt/run.log"), path)
    text = params.corner_file(runs, "tt")
    check("params_trim_defined", f"`define RECTIFIER_TT_TRIM_STEP  {6.1 / 15 / 100:.6g}" in text)
    check("params_trim_override", ".TRIM_STEP(`RECTIFIER_TT_TRIM_STEP)" in text)
    comment = " ".join(line[2:].strip() for line in text.splitlines() if line.startswith("//"))
    check("params_trim_source", "trim bench (trim --corner tt)" in comment
          and "(trim_up_pct + trim_down_pct) / 15" in comment and "trim/tt/spec/trim/tt/run.log" in comment)
    check("params_wake_longest", "`define RECTIFIER_TT_T_WAKE     4500" in text)

    # the written file sets the instance's step
    if shutil.which("iverilog") is not None and shutil.which("vvp") is not None:
        (pathlib.Path(folder) / "rectifier_tt.svh").write_text(text)
        top = pathlib.Path(folder) / "top.sv"
        top.write_text('''`timescale 1ns / 1ps
`include "rectifier_tt.svh"
module top;
  real hp, hn, fw;
  rectifier #(`RECTIFIER_TT) dut (.VDD(3.3), .VSS(0.0), .VCM(1.65), .IN(1.65), .PD(1'b1),
                                  .TRIM3(1'b0), .TRIM2(1'b0), .TRIM1(1'b0), .TRIM0(1'b0),
                                  .HP(hp), .HN(hn), .FW(fw));
  initial begin
    $display("step %.9g", dut.TRIM_STEP);
    $finish;
  end
endmodule
''')
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", folder, "-o", "top.vvp",
                                str(ROOT / "model" / "rectifier.sv"), str(top)], cwd=folder, capture_output=True, text=True)
        ran = subprocess.run(["vvp", "-n", "top.vvp"], cwd=folder, capture_output=True, text=True, timeout=60)
        got = re.findall(r"^step (\S+)$", ran.stdout, re.MULTILINE)
        check("params_trim_in_model", built.returncode == 0 and len(got) == 1
              and close(float(got[0]), 6.1 / 15 / 100, 1e-8), (built.stderr + ran.stdout)[-500:])

    bad = pathlib.Path(folder)
    for label, figures, trim_runs in (("missing", "trim_down_pct = 3.2", ("tt",)),
                                      ("wrong_way", "trim_down_pct = 3.2\ntrim_up_pct = -2.9", ("tt",)),
                                      ("twice", "trim_down_pct = 3.2\ntrim_up_pct = 2.9\ntrim_up_pct = 2.9", ("tt",)),
                                      ("nan", "trim_down_pct = 3.2\ntrim_up_pct = nan", ("tt",)),
                                      ("garbled", "trim_down_pct = 3.2\ntrim_up_pct = 2.9 %", ("tt",)),
                                      ("no_run", "", ()),
                                      ("two_runs", "trim_down_pct = 3.2\ntrim_up_pct = 2.9", ("tt", "tt_amp_0.02"))):
        runs = runs_folder(bad / label, figures, trim_runs)
        raises(f"params_trim_{label}", params.corner_file, runs, "tt")


# ----------------------------------------------------------------------
# characterise() on block records of known parameters
# ----------------------------------------------------------------------
# ngspice is replaced by records made from the model's own equations: DC
# sweeps of the rounded lobes and an asinh Z node, one-pole AC records with
# the slower lobe negative, a two-pole record at zero input, and
# transients from the model in Icarus with the known parameters. The
# mapping must give those parameters back, and the model must then agree
# with its own records.

KNOWN = {"gain_p": 1.02, "gain_n": 0.97, "offset": 0.4e-3, "e_fw": 0.05e-3, "e_hp": 0.02e-3,
         "e_hn": -0.03e-3, "v_round": 0.1e-3, "x_cross": 0.15e-3, "t_cross": 300e-9,
         "t_lead": 60e-9, "tau": 50e-9, "wake": 4.2e-6}


def known_dc(x, p=KNOWN):
    distance = x - p["offset"]
    r = math.sqrt(distance ** 2 + p["v_round"] ** 2)
    up, down = (r + distance) / 2, (distance - r) / 2
    return (p["gain_p"] * up - p["gain_n"] * down + p["e_fw"], p["gain_p"] * up + p["e_hp"],
            p["gain_n"] * down + p["e_hn"], 1.65 + 0.03 * math.asinh(distance / p["x_cross"]))


def fake_ngspice(amp, taus=(35e-9, 50e-9)):
    def run(folder, name, deck, record):
        work = os.path.join(folder, name)
        os.makedirs(work, exist_ok=True)
        lines = []
        if name == "dc":
            for step in range(-120, 121):
                x = step * 1e-4
                fw, hp, hn, z = known_dc(x)
                lines.append(" ".join(f"{value:.12e}" for value in (x, x, x, fw, x, hp, x, hn, x, z)))
            fine = []
            for step in range(-100, 101):
                x = step * 1e-5
                fw, _, _, z = known_dc(x)
                fine.append(" ".join(f"{value:.12e}" for value in (x, x, x, fw, x, z)))
            with open(os.path.join(work, "fine.dat"), "w") as out:
                out.write("\n".join(fine) + "\n")
        elif name.startswith("ac_"):
            tau = {"ac_pos": taus[0], "ac_neg": taus[1], "ac_zero": KNOWN["tau"]}[name]
            for index in range(241):
                f = 1e3 * 10 ** (index / 40)
                w = 2 * math.pi * f
                gain = 1 / math.sqrt(1 + (w * tau) ** 2)
                if name == "ac_zero":
                    gain /= math.sqrt(1 + (w * KNOWN["t_cross"]) ** 2)
                lines.append(f"{f:.9e} {f:.9e} {f:.9e} {gain:.12e}")
        else:
            level, freq = {"tran": (amp, characterise.FREQ),
                           "tran_fast": (characterise.FAST_AMP, characterise.FAST_FREQ),
                           "tran_low": (characterise.LOW_AMP, characterise.FREQ)}[name]
            rows = characterise.model_run(work, KNOWN, level, 3.3, freq=freq, name="known")
            for t, fw, hp, hn in rows:
                lines.append(f"{t:.9e} {fw:.12e} {t:.9e} {hp:.12e} {t:.9e} {hn:.12e}")
        with open(os.path.join(work, record), "w") as out:
            out.write("\n".join(lines) + "\n")
        return os.path.join(work, record)
    return run


def mapping_case(amp):
    real = characterise.ngspice
    characterise.ngspice = fake_ngspice(amp)
    try:
        with tempfile.TemporaryDirectory() as folder:
            return characterise.characterise(folder, "header.spice", "cells.spice", 3.3, amp)
    except measure.MeasureError as error:
        check("mapping_runs", False, str(error))
        return None, None
    finally:
        characterise.ngspice = real


TOLERANCES = {"gain_p": 2e-3, "gain_n": 2e-3, "offset": 10e-6, "e_fw": 3e-6, "e_hp": 1e-6, "e_hn": 1e-6,
              "v_round": 5e-6, "x_cross": 10e-6, "t_cross": 15e-9, "t_lead": 15e-9, "tau": 1e-9}

if shutil.which("iverilog") is not None and shutil.which("vvp") is not None:
    parameters, figures = mapping_case(0.02)
    if parameters is not None:
        for name, tolerance in TOLERANCES.items():
            check(f"mapping_{name}", close(parameters[name], KNOWN[name], tolerance),
                  f"{parameters[name]:.6g} against {KNOWN[name]:.6g}")
        check("mapping_wake", KNOWN["wake"] <= parameters["wake"] <= KNOWN["wake"] + 0.3e-6,
              f"{parameters['wake']:.6g} against {KNOWN['wake']:.6g} and the model's settling")
        for name, low, high in (("agree_pct", -0.05, 0.05), ("hp_diff_pct", -0.1, 0.1), ("hn_diff_pct", -0.1, 0.1),
                                ("wake_late_us", 0.0, 0.3), ("fast_diff_pct", -0.1, 0.1), ("low_diff_pct", -0.1, 0.1)):
            check(f"mapping_figure_{name}", low <= figures[name] <= high, f"{figures[name]:.6g}")

    # the slower lobe sets tau in either order
    for label, taus in (("negative", (35e-9, 50e-9)), ("positive", (50e-9, 35e-9))):
        real = characterise.ngspice
        characterise.ngspice = fake_ngspice(0.02, taus)
        try:
            with tempfile.TemporaryDirectory() as folder:
                blocks = characterise.block_parameters(folder, "header.spice", "cells.spice")
            check(f"mapping_tau_slower_{label}", close(blocks["tau"], 50e-9, 1e-9), f"{blocks['tau']:g}")
        finally:
            characterise.ngspice = real

print(f"{'all model tests passed' if not failures else f'{len(failures)} failed: ' + ', '.join(failures)}")
sys.exit(1 if failures else 0)

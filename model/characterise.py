#!/usr/bin/env python3
# ----------------------------------------------------------------------
# characterise.py
# Model parameters from block runs, model against transistors
# ----------------------------------------------------------------------
"""The model bench of the rectifier configuration.

Run by signoff once for each corner and input level, from the project's
root, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and
SIGNOFF_AMP set. Three ngspice runs of the whole macro (a DC sweep, an AC
run on each lobe, a 50 kHz transient with PD released at 20 us) give the
model's parameters and the transistors' mean FW; the model then runs in
Icarus with the same stimulus. Any failed run or measurement exits 1.
"""

import math
import os
import subprocess
import sys

# The bench writes nothing outside its run folder, no bytecode cache either.
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.getcwd()
FREQ = 50e3
RELEASE = 20e-6
STOP = 101e-6
WINDOW = (60e-6, 100e-6)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def circuit(header, netlist, pd, signal):
    """The macro with the benches' supply, common mode, source impedance and loads."""
    return f"""\
.include {header}
.include {netlist}
.include {ROOT}/netlist/rectifier.spice

vdd   vdd   0     {{vdd}}
vmid  mid   0     {{vdd/2}}
rvcm  mid   vcm   10
vsig  src   mid   {signal}
rsrc  src   in    1k
vpd   pd    0     {pd}

xdut  vdd 0 vcm in pd hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p
.option method=gear reltol=1e-4
"""


def dc_deck(header, netlist):
    return f"""* model characterisation, DC sweep
{circuit(header, netlist, "0", "dc 0")}
.control
dc vsig -12m 12m 0.1m
let x   = v(in) - v(vcm)
let fwd = v(fw) - v(vcm)
let hpd = v(hp) - v(vcm)
let hnd = v(hn) - v(vcm)
wrdata dc.dat x fwd hpd hnd
.endc
.end
"""


def ac_deck(header, netlist, level):
    return f"""* model characterisation, AC on one lobe
{circuit(header, netlist, "0", f"dc {level} ac 1")}
.control
ac dec 40 1k 1g
let gain = mag(v(fw) - v(vcm)) / mag(v(in) - v(vcm))
let f = real(frequency)
wrdata ac.dat f gain
.endc
.end
"""


def tran_deck(header, netlist, amp, freq=FREQ, stop=STOP, step=10e-9):
    release = RELEASE * 1e6
    return f"""* model characterisation, sine with PD released
{circuit(header, netlist, f"pwl(0 {{vdd}} {release:g}u {{vdd}} {release + 0.01:g}u 0)", f"dc 0 sin(0 {amp} {freq:g})")}
.control
save v(fw) v(hp) v(hn) v(vcm)
tran {step * 1e9:g}n {stop * 1e6:g}u 0 {2 * step * 1e9:g}n
let fwd = v(fw) - v(vcm)
let hpd = v(hp) - v(vcm)
let hnd = v(hn) - v(vcm)
linearize fwd hpd hnd
wrdata tran.dat fwd hpd hnd
.endc
.end
"""


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def spiceinit(folder):
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {models}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write("\n".join(lines) + "\n")


def ngspice(folder, name, deck, record):
    """Run one deck in its own folder; return the path of the record it wrote."""
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    spiceinit(work)
    with open(os.path.join(work, "run.sp"), "w") as out:
        out.write(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "run.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    text = (result.stdout + result.stderr).lower()
    if result.returncode != 0 or "error" in text or "doanalyses" in text or "timestep too small" in text:
        raise measure.MeasureError(f"ngspice run {name} failed, see {work}/run.log")
    path = os.path.join(work, record)
    if not os.path.exists(path):
        raise measure.MeasureError(f"ngspice run {name} wrote no {record}")
    return path


def model_run(folder, parameters, amp, vdd, freq=FREQ, release=RELEASE, stop=STOP, name="model"):
    """Run the model testbench in Icarus; return its (t, fw, hp, hn) rows."""
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    settings = {
        "AMP": amp, "FREQ": freq, "VDD": vdd,
        "T_RELEASE": release * 1e9, "T_STOP": stop * 1e9,
        "GAIN": parameters["gain"], "OFFSET": parameters["offset"],
        "E_FW": parameters["e_fw"], "E_HP": parameters["e_hp"], "E_HN": parameters["e_hn"],
        "T_WAKE": parameters["wake"] * 1e9, "TAU": parameters["tau"] * 1e9,
    }
    command = ["iverilog", "-g2012", "-Wall", "-o", "tb.vvp"]
    command += [f"-Prectifier_tb.{key}={value!r}" for key, value in settings.items()]
    command += [os.path.join(ROOT, "model", "rectifier.sv"), os.path.join(ROOT, "model", "rectifier_tb.sv")]
    compiled = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        raise measure.MeasureError("iverilog: " + (compiled.stdout + compiled.stderr).strip())
    ran = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "vvp.log"), "w") as log:
        log.write(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "$finish called" not in ran.stdout + ran.stderr:
        raise measure.MeasureError(f"vvp did not finish, see {work}/vvp.log")
    return measure.read_table(os.path.join(work, "rectifier_tb.dat"), 4)


# ----------------------------------------------------------------------
# Parameters and agreement
# ----------------------------------------------------------------------

def characterise(folder, header, netlist, vdd, amp):
    figures = {}

    # gain, offset and standing-current errors
    sweep = measure.read_table(ngspice(folder, "dc", dc_deck(header, netlist), "dc.dat"), 8)
    fw = measure.fit_rectified([(row[1], row[3]) for row in sweep])
    hp_off = measure.side_level([(row[1] - fw["offset"], row[5]) for row in sweep], -1)
    hn_off = measure.side_level([(row[1] - fw["offset"], row[7]) for row in sweep], +1)

    # output time constant, slower lobe
    corners = []
    for side, level in (("pos", 0.05), ("neg", -0.05)):
        record = measure.read_table(ngspice(folder, f"ac_{side}", ac_deck(header, netlist, level), "ac.dat"), 4)
        corners.append(measure.corner_frequency([row[1] for row in record], [row[3] for row in record]))
    tau = 1 / (2 * math.pi * min(corners))

    # transistors at the model's stimulus
    record = measure.read_table(ngspice(folder, "tran", tran_deck(header, netlist, amp), "tran.dat"), 6)
    times = [row[0] for row in record]
    fw_wave = [row[1] for row in record]
    transistor_mean = measure.window_mean(times, fw_wave, *WINDOW)
    wake = measure.wake_time(times, fw_wave, RELEASE, 1 / FREQ, amp)

    parameters = {
        "gain": fw["gain"], "offset": fw["offset"], "e_fw": fw["error"],
        "e_hp": hp_off, "e_hn": hn_off, "wake": wake, "tau": tau,
    }

    # model at the same stimulus
    rows = model_run(folder, parameters, amp, vdd)
    model_times = [row[0] for row in rows]
    model_fw = [row[1] for row in rows]
    model_mean = measure.window_mean(model_times, model_fw, *WINDOW)
    model_wake = measure.wake_time(model_times, model_fw, RELEASE, 1 / FREQ, amp)

    figures["gain"] = fw["gain"]
    figures["offset_mv"] = 1e3 * fw["offset"]
    figures["e_fw_mv"] = 1e3 * fw["error"]
    figures["e_hp_mv"] = 1e3 * hp_off
    figures["e_hn_mv"] = 1e3 * hn_off
    figures["fit_residual_uv"] = 1e6 * fw["residual"]
    figures["wake_us"] = 1e6 * wake
    figures["tau_ns"] = 1e9 * tau
    figures["fw_mean_mv"] = 1e3 * transistor_mean
    figures["model_fw_mean_mv"] = 1e3 * model_mean
    figures["model_wake_us"] = 1e6 * model_wake
    figures["agree_pct"] = 100 * (model_mean / transistor_mean - 1)
    return parameters, figures


def settings(*numbers):
    """The run's folder, header and netlist from signoff, and the named numbers (VDD, AMP)."""
    values = []
    for name in ("DIR", "HEADER", "NETLIST") + numbers:
        text = os.environ.get(f"SIGNOFF_{name}")
        if not text:
            raise measure.MeasureError(f"SIGNOFF_{name} is not set")
        if name in numbers:
            try:
                text = float(text)
            except ValueError:
                raise measure.MeasureError(f"SIGNOFF_{name} is not a number: {text}")
        values.append(text)
    return values


def main():
    try:
        folder, header, netlist, vdd, amp = settings("VDD", "AMP")
        _, figures = characterise(folder, header, netlist, vdd, amp)
    except measure.MeasureError as error:
        print(f"characterise: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

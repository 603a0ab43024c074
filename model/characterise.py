#!/usr/bin/env python3
# ----------------------------------------------------------------------
# characterise.py
# Model parameters from block runs, model against transistors
# ----------------------------------------------------------------------
"""The model bench of the rectifier configuration.

Run by signoff once for each corner and input level, from the project's
root, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and
SIGNOFF_AMP set. ngspice runs of the whole macro give the model's
parameters: two DC sweeps (gains, offset, errors, rounding, Z node span),
AC runs on each lobe and at zero input (output pole, crossing lag), and
transients at the input level, at 500 kHz and at 1 mV (power-up delay,
the conveyor's lead, the transistors' means). The model then runs in
Icarus with the same stimuli, and parameters.txt in the run folder holds
its parameters for model/params.py. Any failed run or measurement exits 1.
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
RAMP = 1e-6
RELEASE = 20e-6
START = 40e-6
FAST_FREQ = 500e3
FAST_AMP = 0.1
LOW_AMP = 1e-3
PARAMETERS = ("gain_p", "gain_n", "offset", "e_fw", "e_hp", "e_hn",
              "v_round", "x_cross", "t_cross", "t_lead", "tau", "wake")


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
# Every deck starts as the wakeup bench does: the supply ramps from 0 V in
# 1 us with PD high, so the run starts from a known all-zero state and the
# operating point needs no stepping. The DC and AC decks hold PD low and
# the supply at VDD.

def circuit(header, netlist, supply, pd, signal):
    """The macro with the benches' supply, common mode, source impedance and loads."""
    return f"""\
.include {header}
.include {netlist}
.include {ROOT}/netlist/rectifier.spice

vdd   vdd   0     {supply}
emid  mid   0     vdd 0 0.5
rvcm  mid   vcm   10
vsig  src   mid   {signal}
rsrc  src   in    1k
vpd   pd    0     {pd}

xdut  vdd 0 vcm in pd 0 0 0 0 hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p
.option method=gear reltol=1e-4 klu
"""


def dc_deck(header, netlist):
    return f"""* model characterisation, DC sweeps
{circuit(header, netlist, "{vdd}", "0", "dc 0")}
.control
dc vsig -12m 12m 0.1m
let x   = v(in) - v(vcm)
let fwd = v(fw) - v(vcm)
let hpd = v(hp) - v(vcm)
let hnd = v(hn) - v(vcm)
let z   = v(xdut.xcore.z)
wrdata dc.dat x fwd hpd hnd z
dc vsig -1m 1m 0.01m
let x   = v(in) - v(vcm)
let fwd = v(fw) - v(vcm)
let z   = v(xdut.xcore.z)
wrdata fine.dat x fwd z
.endc
.end
"""


def ac_deck(header, netlist, level, output):
    return f"""* model characterisation, AC at one input level
{circuit(header, netlist, "{vdd}", "0", f"dc {level} ac 1")}
.control
ac dec 40 1k 1g
let gain = mag({output}) / mag(v(in) - v(vcm))
let f = real(frequency)
wrdata ac.dat f gain
.endc
.end
"""


def window(freq):
    """Two whole periods from START, the record's end one microsecond later."""
    return START, START + 2 / freq, START + 2 / freq + 1e-6


def tran_deck(header, netlist, amp, freq=FREQ):
    _, _, stop = window(freq)
    step = min(10e-9, 1 / (1000 * freq))
    ramp, release = RAMP * 1e6, RELEASE * 1e6
    supply = f"pwl(0 0 {ramp:g}u {{vdd}})"
    pd = f"pwl(0 0 {ramp:g}u {{vdd}} {release:g}u {{vdd}} {release + 0.01:g}u 0)"
    return f"""* model characterisation, sine with PD released
{circuit(header, netlist, supply, pd, f"dc 0 sin(0 {amp} {freq:g})")}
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


def model_run(folder, parameters, amp, vdd, freq=FREQ, release=RELEASE, stop=None, name="model", r_vcm=10.0, trim=0):
    """Run the model testbench in Icarus at the signed trim code; return its (t, fw, hp, hn) rows."""
    if stop is None:
        stop = window(freq)[2]
    if trim not in range(-8, 8):
        raise measure.MeasureError(f"trim code {trim} lies outside -8..7")
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    settings = {
        "AMP": amp, "FREQ": freq, "VDD": vdd,
        "T_RAMP": RAMP * 1e9, "T_RELEASE": release * 1e9, "T_STOP": stop * 1e9, "R_VCM": r_vcm,
        "GAIN_P": parameters["gain_p"], "GAIN_N": parameters["gain_n"], "OFFSET": parameters["offset"],
        "E_FW": parameters["e_fw"], "E_HP": parameters["e_hp"], "E_HN": parameters["e_hn"],
        "V_ROUND": parameters["v_round"], "X_CROSS": parameters["x_cross"],
        "T_CROSS": parameters["t_cross"] * 1e9, "T_LEAD": parameters["t_lead"] * 1e9,
        "TAU": parameters["tau"] * 1e9, "T_WAKE": parameters["wake"] * 1e9, "TRIM": trim & 15,
    }
    if "trim_step" in parameters:
        settings["TRIM_STEP"] = parameters["trim_step"]
    model = os.path.join(ROOT, "model")
    command = ["iverilog", "-g2012", "-Wall", "-I", model, "-o", "tb.vvp"]
    command += [f"-Prectifier_tb.{key}={value!r}" for key, value in settings.items()]
    command += [os.path.join(model, "rectifier.sv"), os.path.join(model, "rectifier_tb.sv")]
    compiled = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        raise measure.MeasureError("iverilog: " + (compiled.stdout + compiled.stderr).strip())
    ran = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "vvp.log"), "w") as log:
        log.write(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "$finish called" not in ran.stdout + ran.stderr:
        raise measure.MeasureError(f"vvp did not finish, see {work}/vvp.log")
    if "warning" in (ran.stdout + ran.stderr).lower():
        raise measure.MeasureError(f"the model warned, see {work}/vvp.log")
    return measure.read_table(os.path.join(work, "rectifier_tb.dat"), 4)


def means(times, rows, freq):
    """Mean FW, HP and HN over the window of `freq`."""
    start, stop, _ = window(freq)
    return [measure.window_mean(times, [row[column] for row in rows], start, stop) for column in (1, 2, 3)]


def fw_error_pct(mean, amp):
    return 100 * (mean / (2 * amp / math.pi) - 1)


# ----------------------------------------------------------------------
# Parameters and agreement
# ----------------------------------------------------------------------

def gain_of(fit):
    return (fit["gain_p"] + fit["gain_n"]) / 2


def rounding(x, fit, v_round):
    """How far the rounded magnitude lies above abs(x - offset)."""
    distance = x - fit["offset"]
    return math.sqrt(distance ** 2 + v_round ** 2) - abs(distance)


def rounding_level(vertex, fit):
    """V_ROUND from FW at the vertex against the fitted lines."""
    lift = measure.level_at(vertex, fit["offset"]) - fit["error"]
    if lift <= 0:
        raise measure.MeasureError(f"FW at the vertex lies {lift * 1e6:g} uV below the fitted lines")
    return lift / gain_of(fit)


def block_parameters(folder, header, netlist):
    """Every parameter that the DC and AC runs give."""
    sweep = measure.read_table(ngspice(folder, "dc", dc_deck(header, netlist), "dc.dat"), 10)
    fine = measure.read_table(os.path.join(folder, "dc", "fine.dat"), 6)

    # lobe gains, offset, standing-current errors and the rounding at zero
    # input. The rounding still lifts FW by about V_ROUND^2 / (2 x) inside
    # the fit window, so the lines are fitted again with it taken off.
    points = [(row[1], row[3]) for row in sweep]
    vertex = [(row[1], row[3]) for row in fine]
    fw = measure.fit_lobes(points)
    for _ in range(4):
        v_round = rounding_level(vertex, fw)
        fw = measure.fit_lobes([(x, y - gain_of(fw) * rounding(x, fw, v_round)) for x, y in points])
    v_round = rounding_level(vertex, fw)
    offset = fw["offset"]
    e_hp = measure.side_level([(row[1] - offset, row[5] - fw["gain_p"] * rounding(row[1], fw, v_round) / 2)
                               for row in sweep], -1)
    e_hn = measure.side_level([(row[1] - offset, row[7] + fw["gain_n"] * rounding(row[1], fw, v_round) / 2)
                               for row in sweep], +1)

    # the Z node's crossing span
    x_cross = measure.crossing_span([(row[1], row[5]) for row in fine], [(row[1], row[9]) for row in sweep], offset)

    # output time constant from the slower lobe, crossing lag at zero input
    corners = []
    for side, level in (("pos", 0.05), ("neg", -0.05)):
        deck = ac_deck(header, netlist, level, "v(fw) - v(vcm)")
        record = measure.read_table(ngspice(folder, f"ac_{side}", deck, "ac.dat"), 4)
        corners.append(measure.corner_frequency([row[1] for row in record], [row[3] for row in record]))
    tau = 1 / (2 * math.pi * min(corners))
    deck = ac_deck(header, netlist, offset, "v(hp) + v(hn) - 2 * v(vcm)")
    record = measure.read_table(ngspice(folder, "ac_zero", deck, "ac.dat"), 4)
    t_cross = measure.second_pole([row[1] for row in record], [row[3] for row in record], tau)

    return {
        "gain_p": fw["gain_p"], "gain_n": fw["gain_n"], "offset": offset, "e_fw": fw["error"],
        "e_hp": e_hp, "e_hn": e_hn, "v_round": v_round, "x_cross": x_cross,
        "t_cross": t_cross, "tau": tau, "residual": fw["residual"],
    }


def transistor_run(folder, name, header, netlist, amp, freq=FREQ):
    record = measure.read_table(ngspice(folder, name, tran_deck(header, netlist, amp, freq), "tran.dat"), 6)
    return [row[0] for row in record], [[row[0], row[1], row[3], row[5]] for row in record]


def fit_lead(folder, parameters, vdd, target_pct):
    """The conveyor's lead, found so that the model's mean FW at FAST_FREQ meets the transistors'.

    The first guess scales the gain ahead of the steering by the ratio of
    the two errors, and two secant steps follow on the model's own runs.
    """
    omega = 2 * math.pi * FAST_FREQ

    def error(lead, step):
        rows = model_run(folder, dict(parameters, t_lead=lead), FAST_AMP, vdd, freq=FAST_FREQ, name=f"model_lead_{step}")
        return fw_error_pct(means([row[0] for row in rows], rows, FAST_FREQ)[0], FAST_AMP)

    leads = [0.0]
    errors = [error(0.0, 0)]
    gain = (1 + target_pct / 100) / (1 + errors[0] / 100)
    leads.append(measure.lead_for_gain(gain, omega, parameters["tau"]))
    errors.append(error(leads[1], 1))
    for step in (2, 3):
        if errors[-1] == errors[-2]:
            break
        slope = (errors[-1] - errors[-2]) / (leads[-1] - leads[-2])
        leads.append(leads[-1] + (target_pct - errors[-1]) / slope)
        errors.append(error(leads[-1], step))
    return leads[-1]


def characterise(folder, header, netlist, vdd, amp):
    figures = {}
    parameters = block_parameters(folder, header, netlist)

    # transistors at the model's stimulus, at 500 kHz and at 1 mV
    times, record = transistor_run(folder, "tran", header, netlist, amp)
    fw_mean, hp_mean, hn_mean = means(times, record, FREQ)
    wake = measure.wake_time(times, [row[1] for row in record], RELEASE, 1 / FREQ, amp)
    parameters["wake"] = wake
    times, record = transistor_run(folder, "tran_fast", header, netlist, FAST_AMP, FAST_FREQ)
    fast_pct = fw_error_pct(means(times, record, FAST_FREQ)[0], FAST_AMP)
    times, record = transistor_run(folder, "tran_low", header, netlist, LOW_AMP)
    low_pct = fw_error_pct(means(times, record, FREQ)[0], LOW_AMP)

    # T_LEAD is the one parameter fitted to a transient
    parameters["t_lead"] = fit_lead(folder, parameters, vdd, fast_pct)

    # model at the same stimuli
    rows = model_run(folder, parameters, amp, vdd)
    model_times = [row[0] for row in rows]
    model_fw, model_hp, model_hn = means(model_times, rows, FREQ)
    model_wake = measure.wake_time(model_times, [row[1] for row in rows], RELEASE, 1 / FREQ, amp)
    rows = model_run(folder, parameters, FAST_AMP, vdd, freq=FAST_FREQ, name="model_fast")
    model_fast_pct = fw_error_pct(means([row[0] for row in rows], rows, FAST_FREQ)[0], FAST_AMP)
    rows = model_run(folder, parameters, LOW_AMP, vdd, name="model_low")
    model_low_pct = fw_error_pct(means([row[0] for row in rows], rows, FREQ)[0], LOW_AMP)

    half = amp / math.pi
    figures["gain_p"] = parameters["gain_p"]
    figures["gain_n"] = parameters["gain_n"]
    figures["offset_mv"] = 1e3 * parameters["offset"]
    figures["e_fw_mv"] = 1e3 * parameters["e_fw"]
    figures["e_hp_mv"] = 1e3 * parameters["e_hp"]
    figures["e_hn_mv"] = 1e3 * parameters["e_hn"]
    figures["v_round_mv"] = 1e3 * parameters["v_round"]
    figures["x_cross_mv"] = 1e3 * parameters["x_cross"]
    figures["t_cross_ns"] = 1e9 * parameters["t_cross"]
    figures["t_lead_ns"] = 1e9 * parameters["t_lead"]
    figures["tau_ns"] = 1e9 * parameters["tau"]
    figures["fit_residual_uv"] = 1e6 * parameters["residual"]
    figures["wake_us"] = 1e6 * wake
    figures["fw_mean_mv"] = 1e3 * fw_mean
    figures["model_fw_mean_mv"] = 1e3 * model_fw
    figures["agree_pct"] = 100 * (model_fw / fw_mean - 1)
    figures["hp_diff_pct"] = 100 * (model_hp - hp_mean) / half
    figures["hn_diff_pct"] = 100 * (model_hn - hn_mean) / half
    figures["model_wake_us"] = 1e6 * model_wake
    figures["wake_late_us"] = 1e6 * (model_wake - wake)
    figures["fast_err_pct"] = fast_pct
    figures["model_fast_err_pct"] = model_fast_pct
    figures["fast_diff_pct"] = model_fast_pct - fast_pct
    figures["low_err_pct"] = low_pct
    figures["model_low_err_pct"] = model_low_pct
    figures["low_diff_pct"] = model_low_pct - low_pct
    return parameters, figures


def write_parameters(path, parameters):
    """The parameters as "name = value" in SI units, for the parameter files."""
    with open(path, "w") as out:
        for name in PARAMETERS:
            out.write(f"{name} = {parameters[name]!r}\n")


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
        parameters, figures = characterise(folder, header, netlist, vdd, amp)
        write_parameters(os.path.join(folder, "parameters.txt"), parameters)
    except measure.MeasureError as error:
        print(f"characterise: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------
# trim_search.py
# FW gain trim search of one mismatch sample
# ----------------------------------------------------------------------

import os
import re
import sys

# The bench writes nothing outside its run folder, no bytecode cache either.
sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path[:0] = [HERE, os.path.join(ROOT, "model")]
from characterise import ngspice, settings  # noqa: E402
from measure import MeasureError  # noqa: E402
from trim_code import TrimError, bits, figure, pick_code  # noqa: E402

AMP = 0.15
FREQ = 50e3

# The rectify bench starts from an operating point, which ngspice fails to
# find for some mismatch draws, so each run starts from a supply ramp with
# PD high, as the wakeup bench does. The macro has woken and settled by
# about 9 us, and one period from 10 us read the same FW mean as the
# rectify bench over 60 to 100 us within 0.00004 points on four samples at
# 0000.
RAMP = 1e-6
RELEASE = 2e-6
START = 10e-6
PERIODS = 1
FIGURE = re.compile(r"^fw_err_pct = (.*)$", re.M)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
# The circuit and mean are those of the rectify bench at 150 mV. Every
# code runs the same netlist in the same order, with only the gains of
# the four trim sources changed, so both runs of a sample see one
# mismatch draw.

def deck(header, netlist, code):
    levels = [str(bit) for bit in bits(code)]
    ramp, release = RAMP * 1e6, RELEASE * 1e6
    start = START * 1e6
    stop = (START + PERIODS / FREQ) * 1e6
    return f"""* trim search, TRIM {code & 15:04b} (code {code:+d})
.include {header}
.include {netlist}
.include {ROOT}/netlist/rectifier.spice
.csparam peak = {AMP}

* supply and common mode
vdd   vdd   0     pwl(0 0 {ramp:g}u {{vdd}})
emid  mid   0     vdd 0 0.5
rvcm  mid   vcm   10

* signal through the source impedance
vsig  src   mid   dc 0 sin(0 {AMP} {FREQ:g})
rsrc  src   in    1k
vpd   pd    0     pwl(0 0 {ramp:g}u {{vdd}} {release:g}u {{vdd}} {release + 0.01:g}u 0)

* trim code on the supply, TRIM3 first
et3   t3    0     vdd 0 {levels[0]}
et2   t2    0     vdd 0 {levels[1]}
et1   t1    0     vdd 0 {levels[2]}
et0   t0    0     vdd 0 {levels[3]}

xdut  vdd 0 vcm in pd t3 t2 t1 t0 hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p

* A 1e12 ohm shunt on every node carries one mismatch sample past a too
* small time step 2.4 us into its wake, with either solver.
.option method=gear reltol=1e-4 klu rshunt=1e12
.control
save v(fw) v(vcm)
tran 10n {stop + 1:g}u 0 20n

* mean on a uniform grid over whole periods
let fwdev = v(fw) - v(vcm)
linearize fwdev
let dt    = time[1] - time[0]
let first = floor({start:g}u / dt + 0.5)
let last  = floor({stop:g}u / dt + 0.5)
if length(time) le last
  echo "trim_search: the transient ends before {stop:g} us, no figure printed"
else
  let fw_err = 100 * (mean(fwdev[first, last - 1]) / (2 * peak / pi) - 1)
  echo "fw_err_pct = $&fw_err"
end
.endc
.end
"""


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def fw_error(folder, name, header, netlist, code):
    """The FW mean error in % of one transient at `code`."""
    log = ngspice(folder, name, deck(header, netlist, code), "run.log")
    found = FIGURE.findall(open(log).read())
    if len(found) != 1:
        raise MeasureError(f"{len(found)} fw_err_pct lines in {log}, expected one")
    try:
        return figure(found[0])
    except TrimError as error:
        raise MeasureError(f"fw_err_pct in {log}: {error}") from None


def search(folder, header, netlist):
    untrimmed = fw_error(folder, "untrimmed", header, netlist, 0)

    # The code is picked from the 150 mV mean itself, not from a DC slope,
    # because a slope leaves out the standing-current residue (0.18% of the
    # mean, one sigma), which would take the trimmed spread past 0.5%.
    code = pick_code(untrimmed)
    trimmed = fw_error(folder, "trimmed", header, netlist, code)

    # A rerun at 0000 is the same simulation, so any difference means that
    # the two runs did not see the same draw.
    if code == 0 and trimmed != untrimmed:
        raise MeasureError(f"two runs at 0000 read {untrimmed!r} and {trimmed!r}")
    return untrimmed, code, trimmed


def main():
    try:
        folder, header, netlist = settings()
        untrimmed, code, trimmed = search(folder, header, netlist)
    except (MeasureError, TrimError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1
    print(f"fw_err0_pct = {untrimmed:.6g}")
    print(f"trim_code = {code}")
    print(f"fw_trimmed_pct = {trimmed:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

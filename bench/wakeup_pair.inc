* ----------------------------------------------------------------------
* wakeup_pair.inc
* Released macro beside one that never sleeps
* ----------------------------------------------------------------------
* The deck that includes this gives the input source vsig (src against
* mid), PD on node pd, the transient and the variable release. The supply
* ramps from 0 V in 1 us, so the run starts from a known state with the
* released macro asleep, and the mid node follows the supply.

vdd   vdd   0     pwl(0 0 1u {vdd})
emid  mid   0     vdd 0 0.5
.csparam peak = {amp}

* released macro
rvcm  mid   vcm   10
rsrc  src   in    1k
xdut  vdd 0 vcm in pd 0 0 0 0 hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p

* reference macro
vpdr  pdr   0     0
rvcmr mid   vcmr  10
rsrcr src   inr   1k
xref  vdd 0 vcmr inr pdr 0 0 0 0 hpr hnr fwr rectifier
chpr  hpr   0     1p
chnr  hnr   0     1p
cfwr  fwr   0     1p

* Without a shunt, KLU stopped the reference macro's start-up on a too
* small time step, and the default solver a run at slow just after an
* early release. A 1e12 ohm shunt on every node carries both through.
.option method=gear reltol=1e-4 klu rshunt=1e12
.include bench/measure/wakeup.inc

* release sequence: step 1 against the conveyor's settling, then step 2
.control
let supply       = v(vdd)
let step_line    = v(xdut.xcore.xmb.rel1)
let hold_line    = v(xdut.xcore.xmb.hold)
let conveyor     = v(xdut.x)
let conveyor_ref = v(xref.x)
.endc
.include bench/measure/sequence.inc

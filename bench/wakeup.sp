* wakeup bench
* ----------------------------------------------------------------------
* wakeup.sp
* Full-wave output after power-down is released
* ----------------------------------------------------------------------
.include netlist/rectifier.spice
.csparam peak = {amp}

* supply ramped from 0 V in 1 us, so the run starts from a known state with
* the released macro asleep; the mid node follows the supply
vdd   vdd   0     pwl(0 0 1u {vdd})
emid  mid   0     vdd 0 0.5

* one signal source, each macro fed through its own source impedance
vsig  src   mid   dc 0 sin(0 {amp} 50k)

* macro released from power-down at 20 us
vpd   pd    0     pwl(0 0 1u {vdd} 20u {vdd} 20.01u 0)
rvcm  mid   vcm   10
rsrc  src   in    1k
xdut  vdd 0 vcm in pd hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p

* reference macro that never powers down
vpdr  pdr   0     0
rvcmr mid   vcmr  10
rsrcr src   inr   1k
xref  vdd 0 vcmr inr pdr hpr hnr fwr rectifier
chpr  hpr   0     1p
chnr  hnr   0     1p
cfwr  fwr   0     1p

.option method=gear reltol=1e-4
.control
save v(fw) v(vcm) v(fwr) v(vcmr) v(vdd) v(xdut.x) v(xref.x)
save v(xdut.xcore.xmb.rel1) v(xdut.xcore.xmb.hold)
tran 10n 71u 0 20n
set release = 20u
.endc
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
.end

* ccii_block bench
* ----------------------------------------------------------------------
* ccii_block.sp
* Conveyor gains, offset and wake-up from the bias cell
* ----------------------------------------------------------------------
.include netlist/rectifier.spice

* supply ramped from 0 V for the transient, held for the operating point
vdd    vdd   0     dc {vdd} pwl(0 0 1u {vdd})
emid   mid   0     vdd 0 0.5
rvcm   mid   vcm   10

* IN 100 mV above the common mode until 20 us, then at it
vsig   src   mid   dc 0 pwl(0 0.1 20u 0.1 20.01u 0)
rsrc   src   in    1k

* power-down released at 10 us
vpd    pd    0     dc 0 pwl(0 0 1u {vdd} 10u {vdd} 10.01u 0)

* loop closed through the injection source, the rest of the macro as load
xdut   vdd 0 vcm in pd 0 0 0 0 hp hn fw x fb rectifier_core
vprobe fb    x     dc 0 ac 1
chp    hp    0     1p
chn    hn    0     1p
cfw    fw    0     1p

.option method=gear reltol=1e-4 klu

* ----------------------------------------------------------------------
* Gains at 10 mHz, IN at the common mode
* ----------------------------------------------------------------------
* FB is a gate, so the voltage injection alone gives the loop gain.
.control
op
let gm  = @n.xdut.xccii.xm1.nsg13_hv_nmos[gm]
let gds = @n.xdut.xccii.xm1.nsg13_hv_nmos[gds]
let pair_gain = 20 * log10(gm / gds)
echo "pair_gain_db = $&pair_gain"

ac lin 1 10m 10m
let a1 = v(xdut.xccii.gp) / v(fb)
let tl = -v(x) / v(fb)
let a1_gain   = 20 * log10(mag(a1))
let loop_gain = 20 * log10(mag(tl))
let loop_ph   = 180 / pi * cph(tl)
echo "a1_db = $&a1_gain"
echo "loop_gain_db = $&loop_gain"
echo "loop_phase_deg = $&loop_ph"
.endc

* ----------------------------------------------------------------------
* Wake-up and offset
* ----------------------------------------------------------------------
.control
save v(x) v(in)
tran 10n 30u 0 20n
let error  = v(x) - v(in)
let offset = 1e3 * error[length(time) - 1]
echo "offset_mv = $&offset"

let tstart = 10.005u
let tfinal = 20u
let band   = 1m
let wave   = error
set figure = settle_us
.endc
.include bench/measure/settle.inc
.end

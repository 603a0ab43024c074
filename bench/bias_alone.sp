* bias_alone bench
* ----------------------------------------------------------------------
* bias_alone.sp
* Bias line settling after power-down falls
* ----------------------------------------------------------------------
.include netlist/ccii.spice
.include netlist/mirror_bank.spice
.include netlist/resistor_bank.spice
.include netlist/rectifier.spice

* supply ramped from 0 V with the macro asleep
vdd   vdd   0     pwl(0 0 1u {vdd})
vmid  mid   0     {vdd/2}
rvcm  mid   vcm   10

* input at the common mode, power-down released at 3 us
rsrc  vcm   in    1k
vpd   pd    0     pwl(0 0 1u {vdd} 3u {vdd} 3.01u 0)

* the whole macro, so every line carries the gates of its consumers
xdut  vdd 0 vcm in pd 0 0 0 0 hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p

.option method=gear reltol=1e-4 klu
.control
save v(xdut.xcore.nb) v(xdut.xcore.pb) v(xdut.xcore.nc) v(xdut.xcore.pc)
save @n.xdut.xcore.xccii.xmbn.nsg13_hv_nmos[ids]
tran 10n 11u 0 20n
.endc

* ----------------------------------------------------------------------
* Unit current of the nb line
* ----------------------------------------------------------------------
* The conveyor's nb unit stays a schematic device, so it can be probed.
.control
let last = length(time) - 1
let inb  = @n.xdut.xcore.xccii.xmbn.nsg13_hv_nmos[ids]
let i_nb = 1e6 * abs(inb[last])
echo "nb_unit_ua = $&i_nb"
.endc

* ----------------------------------------------------------------------
* Each line to within 1 mV of its value 8 us after the release
* ----------------------------------------------------------------------
* settle_us is cleared before each line, because settle.inc leaves it
* untouched when a line never settles.
.control
let tstart = 3.005u
let tfinal = 11u
let band   = 1m
let worst  = 0
let missed = 0

let settle_us = -1
let wave   = v(xdut.xcore.nb)
set figure = nb_settle_us
.endc
.include bench/measure/settle.inc
.control
if settle_us lt 0
  let missed = 1
end
let worst = (settle_us gt worst) ? settle_us : worst
let settle_us = -1
let wave   = v(xdut.xcore.pb)
set figure = pb_settle_us
.endc
.include bench/measure/settle.inc
.control
if settle_us lt 0
  let missed = 1
end
let worst = (settle_us gt worst) ? settle_us : worst
let settle_us = -1
let wave   = v(xdut.xcore.nc)
set figure = nc_settle_us
.endc
.include bench/measure/settle.inc
.control
if settle_us lt 0
  let missed = 1
end
let worst = (settle_us gt worst) ? settle_us : worst
let settle_us = -1
let wave   = v(xdut.xcore.pc)
set figure = pc_settle_us
.endc
.include bench/measure/settle.inc
.control
if settle_us lt 0
  let missed = 1
end
let worst = (settle_us gt worst) ? settle_us : worst
if missed eq 0
  echo "bias_settle_us = $&worst"
else
  echo "bias_settle: a line did not settle, no figure printed"
end
.endc
.end

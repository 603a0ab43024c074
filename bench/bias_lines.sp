* bias_lines bench
* ----------------------------------------------------------------------
* bias_lines.sp
* Bias line currents, unit drains and wake-up
* ----------------------------------------------------------------------
.include netlist/rectifier.spice

* supply ramped from 0 V with the macro asleep; the mid node follows it
vdd   vdd   0     pwl(0 0 1u {vdd})
emid  mid   0     vdd 0 0.5
rvcm  mid   vcm   10

* input at the common mode, power-down released at 10 us
rsrc  mid   in    1k
vpd   pd    0     pwl(0 0 1u {vdd} 10u {vdd} 10.01u 0)

* the whole macro, so every line carries the gates of its consumers
xdut  vdd 0 vcm in pd 0 0 0 0 hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p

.option method=gear reltol=1e-4 klu
.control
save v(vdd) v(xdut.xcore.nb) v(xdut.xcore.pb) v(xdut.xcore.nc) v(xdut.xcore.pc)
save v(xdut.xcore.xccii.bn1) v(xdut.xcore.xccii.tp1)
save @n.xdut.xcore.xccii.xmbn.nsg13_hv_nmos[ids] @n.xdut.xcore.xccii.xmtp.nsg13_hv_pmos[ids]
tran 10n 30u 0 20n
.endc

* ----------------------------------------------------------------------
* Unit currents and drains, settled
* ----------------------------------------------------------------------
* The nb and pb units are the conveyor's class-AB feeds, each under its
* cascode line, so their drains sit where every unit's drain does.
.control
let last  = length(time) - 1
let inb   = @n.xdut.xcore.xccii.xmbn.nsg13_hv_nmos[ids]
let ipb   = @n.xdut.xcore.xccii.xmtp.nsg13_hv_pmos[ids]
let nbd   = v(xdut.xcore.xccii.bn1)
let pbd   = v(vdd) - v(xdut.xcore.xccii.tp1)
let i_nb  = 1e6 * abs(inb[last])
let i_pb  = 1e6 * abs(ipb[last])
let v_nbd = nbd[last]
let v_pbd = pbd[last]
echo "i_nb_ua = $&i_nb"
echo "i_pb_ua = $&i_pb"
echo "nb_drain_v = $&v_nbd"
echo "pb_drain_v = $&v_pbd"
.endc

* ----------------------------------------------------------------------
* Line charge after power-down falls, to within 1 mV
* ----------------------------------------------------------------------
.control
let tstart = 10.005u
let tfinal = 30u
let band   = 1m
let wave   = v(xdut.xcore.nb)
set figure = nb_charge_us
.endc
.include bench/measure/settle.inc
.control
let wave   = v(xdut.xcore.pb)
set figure = pb_charge_us
.endc
.include bench/measure/settle.inc
.control
let wave   = v(xdut.xcore.nc)
set figure = nc_charge_us
.endc
.include bench/measure/settle.inc
.control
let wave   = v(xdut.xcore.pc)
set figure = pc_charge_us
.endc
.include bench/measure/settle.inc
.end

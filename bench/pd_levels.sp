* pd_levels bench
* ----------------------------------------------------------------------
* pd_levels.sp
* PD input levels from DC sweeps both ways
* ----------------------------------------------------------------------
.include netlist/rectifier.spice
.csparam vmax = {vdd}

* supply and common mode
vdd   vdd   0     {vdd}
vmid  mid   0     {vdd/2}
rvcm  mid   vcm   10

* input held at the common mode
vsig  src   mid   dc 0
rsrc  src   in    1k
vpd   pd    0     0

xdut  vdd 0 vcm in pd hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p

* The sweep up starts awake and the sweep down starts asleep, so each
* reads the PD level at which the macro leaves the state it is in. The
* state is read from en, enb and the current of the reference's diode,
* which is probed on the bias cell's schematic.
.option reltol=1e-4
.control
save v(pd) v(xdut.xcore.en) v(xdut.xcore.enb) @n.xdut.xcore.xbias.xmref1.nsg13_hv_nmos[ids]

dc vpd 0 $&vmax 5m
set up_plot = $curplot
let level = v(pd)
let en    = v(xdut.xcore.en)
let enb   = v(xdut.xcore.enb)
let iref  = @n.xdut.xcore.xbias.xmref1.nsg13_hv_nmos[ids]

dc vpd $&vmax 0 -5m
set down_plot = $curplot
let level = v(pd)
let en    = v(xdut.xcore.en)
let enb   = v(xdut.xcore.enb)
let iref  = @n.xdut.xcore.xbias.xmref1.nsg13_hv_nmos[ids]
.endc
.include bench/measure/pd_levels.inc
.end

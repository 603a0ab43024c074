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
* levels are taken at 10% and 90% of the awake supply current.
.option reltol=1e-4
.control
dc vpd 0 $&vmax 5m
let isup     = -i(vdd)
let awake    = isup[0]
let off      = 0.1 * awake
let on       = 0.9 * awake
let awake_ua = 1e6 * awake
set on_level = "$&on"
echo "awake_ua = $&awake_ua"
meas dc pd_off_v when isup=off fall=1

dc vpd $&vmax 0 -5m
let isup = -i(vdd)
meas dc pd_on_v when isup=$on_level rise=1
.endc
.end

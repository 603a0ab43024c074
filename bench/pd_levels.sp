* pd_levels bench
* ----------------------------------------------------------------------
* pd_levels.sp
* PD input levels from slow ramps both ways
* ----------------------------------------------------------------------
.include netlist/rectifier.spice

* ----------------------------------------------------------------------
* PD ramps
* ----------------------------------------------------------------------
* PD rises from 0 V to VDD at 1 mV/us, is held for 20 us and falls back at
* the same rate, with steps of at most 1 us (1 mV of PD). After PD falls,
* iref crosses half its awake value 14 to 22 ns after en (fast to slow),
* and the whole macro has woken within 4.3 us, so the lag moves no level
* by more than 5 mV.
.param slope   = 1k
.param t_up0   = 20u
.param t_up1   = {t_up0 + vdd / slope}
.param t_down0 = {t_up1 + 20u}
.param t_down1 = {t_down0 + vdd / slope}
.csparam vmax  = {vdd}
.csparam up0   = {t_up0}
.csparam up1   = {t_up1}
.csparam down0 = {t_down0}
.csparam down1 = {t_down1}
.csparam tstop = {t_down1 + 5u}

* supply ramped from 0 V in 1 us with PD low, mid follows the supply
vdd   vdd   0     pwl(0 0 1u {vdd})
emid  mid   0     vdd 0 0.5
rvcm  mid   vcm   10

* input held at the common mode
rsrc  mid   in    1k
vpd   pd    0     pwl(0 0 {t_up0} 0 {t_up1} {vdd} {t_down0} {vdd} {t_down1} 0)

xdut  vdd 0 vcm in pd 0 0 0 0 hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p

* With the default trtol, ngspice met the edge of en (about 0.1 us) with
* steps of 0.14 to 1 us and stopped there with a time step too small (tt).
* trtol=1 shortens the steps as the edge starts.
.option method=gear reltol=1e-4 trtol=1 klu
.control
save v(pd) v(xdut.xcore.en) v(xdut.xcore.enb) i(vdd) @n.xdut.xcore.xbias.xmref1.nsg13_hv_nmos[ids]
tran 100n $&tstop 0 1u
let level = v(pd)
let en    = v(xdut.xcore.en)
let enb   = v(xdut.xcore.enb)
let iref  = @n.xdut.xcore.xbias.xmref1.nsg13_hv_nmos[ids]
let isup  = -i(vdd)
.endc
.include bench/measure/pd_levels.inc
.end

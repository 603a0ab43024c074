* powerdown_weak bench
* ----------------------------------------------------------------------
* powerdown_weak.sp
* Supply current in power-down with PD at 0.8 VDD
* ----------------------------------------------------------------------
.include netlist/rectifier.spice

* supply and common mode
vdd   vdd   0     {vdd}
vmid  mid   0     {vdd/2}
rvcm  mid   vcm   10

* carrier left running while the macro sleeps
vsig  src   mid   dc 0 sin(0 0.1 50k)
rsrc  src   in    1k

* PD held at a weak high level
vpd   pd    0     {0.8*vdd}

xdut  vdd 0 vcm in pd 0 0 0 0 hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p

.option method=gear reltol=1e-4
.control
save i(vdd)
tran 10n 21u 0 50n
.endc
.include bench/measure/powerdown.inc
.end

* deadzone bench
* ----------------------------------------------------------------------
* deadzone.sp
* Dead zone by DC sweep
* ----------------------------------------------------------------------
.include netlist/rectifier.spice

* supply and common mode
vdd   vdd   0     {vdd}
vmid  mid   0     {vdd/2}
rvcm  mid   vcm   10

* swept input from the ideal mid node through the source impedance
vsig  src   mid   dc 0
rsrc  src   in    1k
vpd   pd    0     0

xdut  vdd 0 vcm in pd 0 0 0 0 hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p

.option method=gear reltol=1e-4 klu
.control
save v(fw) v(vcm) v(in)
dc vsig -10m 10m 10u
.endc
.include bench/measure/deadzone.inc
.end

* offset bench
* ----------------------------------------------------------------------
* offset.sp
* Full-wave output at zero input
* ----------------------------------------------------------------------
.include netlist/rectifier.spice

* supply and common mode
vdd   vdd   0     {vdd}
vmid  mid   0     {vdd/2}
rvcm  mid   vcm   10

* input held at the common mode through the source impedance
rsrc  mid   in    1k
vpd   pd    0     0

xdut  vdd 0 vcm in pd 0 0 0 0 hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p

.option method=gear reltol=1e-4 klu
.control
save v(fw) v(vcm)
tran 10n 5u 0 50n
.endc
.include bench/measure/offset.inc
.end

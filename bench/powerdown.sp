* powerdown bench
* ----------------------------------------------------------------------
* powerdown.sp
* Supply current in power-down
* ----------------------------------------------------------------------
.include netlist/rectifier.spice

* supply and common mode
vdd   vdd   0     {vdd}
vmid  mid   0     {vdd/2}
rvcm  mid   vcm   10

* carrier left running while the macro sleeps
vsig  src   mid   dc 0 sin(0 0.1 50k)
rsrc  src   in    1k
vpd   pd    0     {vdd}

xdut  vdd 0 vcm in pd 0 0 0 0 hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p

* Every bias is cut, so many nodes see only leakage and the operating
* point stalls without a path to ground. A 1e14 ohm shunt on every node
* gives it one and adds about 0.05 nA to the supply current at tt.
.option method=gear reltol=1e-4 rshunt=1e14
.control
save i(vdd)
tran 10n 21u 0 50n
.endc
.include bench/measure/powerdown.inc
.end

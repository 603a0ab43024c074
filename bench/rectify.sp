* rectify: full-wave, half-wave means and supply current at 50 kHz
* ----------------------------------------------------------------------
* rectify.sp
* Rectified means and supply current at 50 kHz
* ----------------------------------------------------------------------
.include netlist/rectifier.spice
.csparam peak = {amp}

* supply and common mode
vdd   vdd   0     {vdd}
vmid  mid   0     {vdd/2}
rvcm  mid   vcm   10

* signal from the ideal mid node through the source impedance
vsig  src   mid   dc 0 sin(0 {amp} 50k)
rsrc  src   in    1k
vpd   pd    0     0

xdut  vdd 0 vcm in pd 0 0 0 0 hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p

.option method=gear reltol=1e-4 klu
.control
save v(fw) v(hp) v(hn) v(vcm) i(vdd)
tran 10n 41u 0 20n
.endc
.include bench/measure/rectify.inc
.end

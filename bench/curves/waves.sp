* waves bench
* ----------------------------------------------------------------------
* waves.sp
* Output waveforms over two settled periods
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

.option method=gear reltol=1e-4
.control
save v(in) v(vcm) v(hp) v(hn) v(fw) i(vdd)
tran 10n 101u 0 20n

* waveform into the run folder
set wr_singlescale
set wr_vecnames
wrdata waves.dat v(in) v(vcm) v(hp) v(hn) v(fw)
.endc
.include bench/measure/rectify.inc
.end

* startup bench
* ----------------------------------------------------------------------
* startup.sp
* Rectified mean after a supply ramp from 0 V
* ----------------------------------------------------------------------
.include netlist/rectifier.spice
.param peak_in = 0.1
.param tsettle = 60u
.csparam peak = {peak_in}
.csparam tend = {tramp + tsettle + 40u}
.csparam tstop = {tramp + tsettle + 41u}

* supply ramped from 0 V; the mid node follows it
vdd   vdd   0     pwl(0 0 {tramp} {vdd})
emid  mid   0     vdd 0 0.5
rvcm  mid   vcm   10

* signal from the ideal mid node through the source impedance
vsig  src   mid   dc 0 sin(0 {peak_in} 50k)
rsrc  src   in    1k
vpd   pd    0     0

xdut  vdd 0 vcm in pd 0 0 0 0 hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p

* The 1 ms ramp runs at steps of up to 100 ns. With the default trtol the
* run at slow stopped halfway up the ramp with the time step too small at
* VCM, so the truncation error is held tighter.
.option method=gear reltol=1e-4 trtol=1 klu
.control
save v(fw) v(vcm)
tran 20n $&tstop 0 100n
.endc
.include bench/measure/startup.inc
.end

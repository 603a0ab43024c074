* psrr bench
* ----------------------------------------------------------------------
* psrr.sp
* Gain from the supply to FW in each conducting lobe
* ----------------------------------------------------------------------
* The mid node stays a fixed source apart from VDD, as it would from the
* channel's buffer, so only the macro's own rejection is seen.
.include netlist/rectifier.spice

* supply with the only AC source, and common mode
vdd   vdd   0     dc {vdd} ac 1
vmid  mid   0     {vdd/2}
rvcm  mid   vcm   10

* DC input from the ideal mid node, set per lobe below
vsig  src   mid   dc 0
rsrc  src   in    1k
vpd   pd    0     0

xdut  vdd 0 vcm in pd 0 0 0 0 hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p

.option method=gear reltol=1e-4 klu

* ----------------------------------------------------------------------
* Positive lobe
* ----------------------------------------------------------------------
.control
alter vsig dc = 0.05
set lobe = pos
op
set opplot = $curplot
ac dec 40 10 10meg
.endc
.include bench/measure/psrr.inc

* ----------------------------------------------------------------------
* Negative lobe
* ----------------------------------------------------------------------
.control
alter vsig dc = -0.05
set lobe = neg
op
set opplot = $curplot
ac dec 40 10 10meg
.endc
.include bench/measure/psrr.inc
.end

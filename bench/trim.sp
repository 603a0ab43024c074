* trim: FW gain of each trim code at 150 mV
* ----------------------------------------------------------------------
* trim.sp
* FW gain of every trim code, DC
* ----------------------------------------------------------------------
.include netlist/rectifier.spice
.param amp = 0.15
.csparam peak = {amp}

* supply and common mode
vdd   vdd   0     {vdd}
vmid  mid   0     {vdd/2}
rvcm  mid   vcm   10

* DC input from the ideal mid node, swept to -amp and +amp
vsig  src   mid   dc 0
rsrc  src   in    1k
vpd   pd    0     0

* code index 0 to 15 for the codes -8 to 7, two's complement on the pins
vcode code  0     0
bt3   t3    0     v = {vdd} * (1 - floor((v(code) + 0.5) / 8))
bt2   t2    0     v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt1   t1    0     v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt0   t0    0     v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))

xdut  vdd 0 vcm in pd t3 t2 t1 t0 hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p

* Each code is a point of one DC sweep, which starts from the point before,
* because an operating point of its own took about 7 s at tt. The tolerance is
* tight because a point may end within reltol of its solution, and 1e-4 of
* the 1.8 V at FW is a third of a step. A 1e12 ohm shunt on every node
* lets the first point solve with the tree's levels swapped, where it did
* not without.
.option method=gear reltol=1e-6 vntol=1e-9 rshunt=1e12
.control
save v(code) v(in) v(vcm) v(fw)
let low  = -peak
let span = 2 * peak
dc vcode 0 15 1 vsig $&low $&peak $&span
.endc
.include bench/measure/trim.inc
.end

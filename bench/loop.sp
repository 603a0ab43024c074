* loop bench
* ----------------------------------------------------------------------
* loop.sp
* Conveyor loop gain by double injection
* ----------------------------------------------------------------------
.include netlist/rectifier.spice

* supply and common mode
vdd    vdd   0     {vdd}
vmid   mid   0     {vdd/2}
rvcm   mid   vcm   10

* DC input from the ideal mid node, set per run below
vsig   src   mid   dc 0
rsrc   src   in    1k
vpd    pd    0     0

* loop opened between X and FB, the rest of the macro as its load
xdut   vdd 0 vcm in pd 0 0 0 0 hp hn fw x fb rectifier_core
vprobe fb    x     dc 0 ac 0
iprobe 0     x     dc 0 ac 0
chp    hp    0     1p
chn    hn    0     1p
cfw    fw    0     1p

.option method=gear reltol=1e-4 klu

* ----------------------------------------------------------------------
* Input at the common mode
* ----------------------------------------------------------------------
.control
alter vsig dc = 0
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 10 1g
set vplot = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 1g
.endc
.include bench/measure/loop.inc
.control
set pm_zero = "$&pm"
.endc

* ----------------------------------------------------------------------
* Input at the positive peak
* ----------------------------------------------------------------------
.control
alter vsig dc = 0.15
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 10 1g
set vplot = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 1g
.endc
.include bench/measure/loop.inc
.control
set pm_pos = "$&pm"
.endc

* ----------------------------------------------------------------------
* Input at the negative peak
* ----------------------------------------------------------------------
.control
alter vsig dc = -0.15
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 10 1g
set vplot = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 1g
.endc
.include bench/measure/loop.inc
.control
set pm_neg = "$&pm"
.endc
.include bench/measure/loop_worst.inc
.end

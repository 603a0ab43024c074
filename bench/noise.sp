* noise bench
* ----------------------------------------------------------------------
* noise.sp
* Full-wave output noise in each conducting lobe
* ----------------------------------------------------------------------
* ngspice has no periodic noise analysis, so every figure here is a
* small-signal estimate around one conducting lobe, with IN held 50 mV
* above or below VCM. The 49 to 51 kHz band is reported because
* rectification folds it into the 1 kHz envelope band, which a linear
* analysis cannot show by itself.
.include netlist/rectifier.spice

* supply and common mode
vdd   vdd   0     {vdd}
vmid  mid   0     {vdd/2}
rvcm  mid   vcm   10

* DC input from the ideal mid node, set per lobe below
vsig  src   mid   dc 0 ac 1
rsrc  src   in    1k
vpd   pd    0     0

xdut  vdd 0 vcm in pd 0 0 0 0 hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p

.option method=gear reltol=1e-4

* Squared densities keep the sign of every contribution, where a square
* root would turn a negative one into nan.
.control
set sqrnoise
.endc

* ----------------------------------------------------------------------
* Positive lobe
* ----------------------------------------------------------------------
.control
alter vsig dc = 0.05
set lobe = pos
op
set opplot = $curplot

* spectrum, 1 Hz to 10 MHz
noise v(fw, vcm) vsig dec 20 1 10meg
setplot previous
set specplot = $curplot

* envelope band and folded band, integrated
noise v(fw, vcm) vsig dec 20 1 1k
set envplot = $curplot
noise v(fw, vcm) vsig lin 21 49k 51k
set bandplot = $curplot

* contributions at the spot frequencies
noise v(fw, vcm) vsig dec 1 1k 1k 1
set lowplot = $curplot
noise v(fw, vcm) vsig dec 1 50k 50k 1
set highplot = $curplot
.endc
.include bench/measure/noise.inc

* ----------------------------------------------------------------------
* Negative lobe
* ----------------------------------------------------------------------
.control
alter vsig dc = -0.05
set lobe = neg
op
set opplot = $curplot

* spectrum, 1 Hz to 10 MHz
noise v(fw, vcm) vsig dec 20 1 10meg
setplot previous
set specplot = $curplot

* envelope band and folded band, integrated
noise v(fw, vcm) vsig dec 20 1 1k
set envplot = $curplot
noise v(fw, vcm) vsig lin 21 49k 51k
set bandplot = $curplot

* contributions at the spot frequencies
noise v(fw, vcm) vsig dec 1 1k 1k 1
set lowplot = $curplot
noise v(fw, vcm) vsig dec 1 50k 50k 1
set highplot = $curplot
.endc
.include bench/measure/noise.inc
.end

* steer bench
* ----------------------------------------------------------------------
* steer.sp
* Steering through-current from the output currents
* ----------------------------------------------------------------------
* The mirror bank is simulated from its extraction, which renumbers its
* devices, so the steering currents are read at the half-wave outputs
* instead. The leaves are wired here as in the macro's core, with a 0 V
* source in series with each half-wave load.

* supply and common mode
vdd   vdd   0     {vdd}
vmid  mid   0     {vdd/2}
rvcm  mid   vcm   10

* input from the ideal mid node through the source impedance
vsig  src   mid   dc 0
rsrc  src   in    1k
vpd   pd    0     0

* macro core with ammeters at HP and HN
xbias vdd 0 vcm pd en enb nb pb nc pc                 bias
xccii vdd 0 in x x z nb pb nc pc en enb               ccii
xmb   vdd 0 vcm z hp hn fw nb pb nc pc en enb         mirror_bank
xres  vdd 0 vcm x hpl hnl fw fwpin 0 0 0 0              resistor_bank
vihp  hp    hpl   0
vihn  hn    hnl   0
xcx   x     0     cparasitic c=20f
xcz   z     0     cparasitic c=15f
xchp  hp    0     cparasitic c=30f
xchn  hn    0     cparasitic c=30f
xcfw  fw    0     cparasitic c=30f
xcvcm vcm   0     cparasitic c=40f
chp   hp    0     1p
chn   hn    0     1p
cfw   fwpin 0     1p

.option method=gear reltol=1e-4 klu
.control
save i(vihp) i(vihn)
dc vsig -10m 10m 10m
let ihp = i(vihp)
let ihn = i(vihn)
.endc
.include bench/measure/steer.inc
.end

* release bench
* ----------------------------------------------------------------------
* release.sp
* Full-wave output as power-down is released
* ----------------------------------------------------------------------
.include netlist/rectifier.spice
.csparam peak = {amp}

* Supply ramped from 0 V in 1 us as in the wakeup bench, because a sleeping
* macro's operating point is found only by the transient fallback. The mid
* node follows the supply.
vdd   vdd   0     pwl(0 0 1u {vdd})
emid  mid   0     vdd 0 0.5
rvcm  mid   vcm   10

* signal from the ideal mid node through the source impedance
vsig  src   mid   dc 0 sin(0 {amp} 50k)
rsrc  src   in    1k

* macro released from power-down at 20 us
vpd   pd    0     pwl(0 0 1u {vdd} 20u {vdd} 20.01u 0)

xdut  vdd 0 vcm in pd 0 0 0 0 hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p

.option method=gear reltol=1e-4
.control
save v(in) v(vcm) v(fw) v(pd)
tran 10n 51u 0 20n

* waveform into the run folder
set wr_singlescale
set wr_vecnames
wrdata release.dat v(in) v(vcm) v(fw) v(pd)

* ----------------------------------------------------------------------
* Output asleep, its wake from 20 to 25 us, and a whole period after it
* ----------------------------------------------------------------------
* The outputs are held for up to about 6.3 us after the edge, so the period
* from 30 to 50 us starts after every corner's wake-up. A whole period holds
* the same mean at any phase.
let fwdev = v(fw) - v(vcm)
let fwabs = abs(fwdev)
let fwerr = fwdev - abs(v(in) - v(vcm))
linearize fwdev fwabs fwerr
let dt    = time[1] - time[0]
let n0    = floor(15u / dt + 0.5)
let n1    = floor(20u / dt + 0.5)
let n2    = floor(25u / dt + 0.5)
let n3    = floor(30u / dt + 0.5)
let n4    = floor(50u / dt + 0.5)
if length(time) le n4
  echo "release: the transient ends before 50 us, no figure printed"
else
  let asleep = 1e6 * vecmax(fwabs[n0, n1 - 1])
  let over   = 1e3 * vecmax(fwerr[n1, n2])
  let under  = 1e3 * vecmin(fwerr[n1, n2])
  let lowest = 1e3 * vecmin(fwdev[n1, n2])
  let fw_err = 100 * (mean(fwdev[n3, n4 - 1]) / (2 * peak / pi) - 1)
  echo "fw_asleep_uv = $&asleep"
  echo "fw_over_mv = $&over"
  echo "fw_under_mv = $&under"
  echo "fw_low_mv = $&lowest"
  echo "fw_err_pct = $&fw_err"
end
.endc
.end

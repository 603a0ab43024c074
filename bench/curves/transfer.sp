* transfer bench
* ----------------------------------------------------------------------
* transfer.sp
* DC transfer of the three outputs around zero input
* ----------------------------------------------------------------------
.include netlist/rectifier.spice

* supply and common mode
vdd   vdd   0     {vdd}
vmid  mid   0     {vdd/2}
rvcm  mid   vcm   10

* swept input from the ideal mid node through the source impedance
vsig  src   mid   dc 0
rsrc  src   in    1k
vpd   pd    0     0

xdut  vdd 0 vcm in pd 0 0 0 0 hp hn fw rectifier
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p

.option method=gear reltol=1e-4
.control
save v(in) v(vcm) v(hp) v(hn) v(fw)

* The sweep starts 1 mV outside the plotted span, because the first point
* of a DC sweep can sit off the curve.
dc vsig -21m 21m 0.1m

* waveform into the run folder
set wr_singlescale
set wr_vecnames
wrdata transfer.dat v(in) v(vcm) v(hp) v(hn) v(fw)

* ----------------------------------------------------------------------
* Offset at zero input and slopes from 5 to 20 mV
* ----------------------------------------------------------------------
* The source is at -20, -5, 0, +5 and +20 mV at sweep points 10, 160, 210,
* 260 and 410.
let xin   = v(in) - v(vcm)
let fwdev = v(fw) - v(vcm)
let hpdev = v(hp) - v(vcm)
let hndev = v(hn) - v(vcm)
if length(xin) ne 421
  echo "transfer: expected 421 sweep points, no figure printed"
else
  let fw_zero  = 1e3 * fwdev[210]
  let fw_pos   = 100 * ((fwdev[410] - fwdev[260]) / (xin[410] - xin[260]) - 1)
  let fw_neg   = 100 * ((fwdev[10] - fwdev[160]) / (xin[160] - xin[10]) - 1)
  let hp_pos   = 100 * ((hpdev[410] - hpdev[260]) / (xin[410] - xin[260]) - 1)
  let hn_neg   = 100 * ((hndev[160] - hndev[10]) / (xin[160] - xin[10]) - 1)
  echo "fw_zero_mv = $&fw_zero"
  echo "fw_gain_pos_pct = $&fw_pos"
  echo "fw_gain_neg_pct = $&fw_neg"
  echo "hp_gain_pct = $&hp_pos"
  echo "hn_gain_pct = $&hn_neg"
end
.endc
.end

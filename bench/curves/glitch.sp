* glitch bench
* ----------------------------------------------------------------------
* glitch.sp
* Bias lines and FW current as power-down is released
* ----------------------------------------------------------------------
.include netlist/rectifier.spice

* supply ramped from 0 V in 1 us as in the release bench; the mid node
* follows the supply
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
set num_threads=1
save v(in) v(vcm) v(fw) v(hp) v(xdut.x) v(xdut.xcore.z)
save v(xdut.xcore.en) v(xdut.xcore.enb) v(xdut.xcore.nb) v(xdut.xcore.pb) v(xdut.xcore.nc) v(xdut.xcore.pc)
save v(xdut.xcore.xmb.nio) v(xdut.xcore.xmb.pio) v(xdut.xcore.xmb.ncas) v(xdut.xcore.xmb.pcas)
save v(xdut.xcore.xmb.sp) v(xdut.xcore.xmb.sn) v(xdut.xcore.xmb.a) v(xdut.xcore.xmb.b) v(xdut.xcore.xmb.cm3in)
tran 10n 51u 0 20n

* waveforms into the run folder
set wr_singlescale
set wr_vecnames
wrdata glitch.dat v(in) v(vcm) v(fw) v(hp) v(xdut.x) v(xdut.xcore.z) v(xdut.xcore.en) v(xdut.xcore.nb) v(xdut.xcore.pb) v(xdut.xcore.nc) v(xdut.xcore.pc) v(xdut.xcore.xmb.nio) v(xdut.xcore.xmb.pio) v(xdut.xcore.xmb.ncas) v(xdut.xcore.xmb.pcas) v(xdut.xcore.xmb.sp) v(xdut.xcore.xmb.sn) v(xdut.xcore.xmb.a) v(xdut.xcore.xmb.b) v(xdut.xcore.xmb.cm3in)

* ----------------------------------------------------------------------
* Lines and nodes on a uniform grid
* ----------------------------------------------------------------------
let en    = v(xdut.xcore.en)
let enb   = v(xdut.xcore.enb)
let nb    = v(xdut.xcore.nb)
let pb    = v(xdut.xcore.pb)
let nc    = v(xdut.xcore.nc)
let pc    = v(xdut.xcore.pc)
let nio   = v(xdut.xcore.xmb.nio)
let pio   = v(xdut.xcore.xmb.pio)
let ncas  = v(xdut.xcore.xmb.ncas)
let pcas  = v(xdut.xcore.xmb.pcas)
let sp    = v(xdut.xcore.xmb.sp)
let sn    = v(xdut.xcore.xmb.sn)
let a     = v(xdut.xcore.xmb.a)
let b     = v(xdut.xcore.xmb.b)
let z     = v(xdut.xcore.z)
let cm3in = v(xdut.xcore.xmb.cm3in)
let xdev  = v(xdut.x) - v(in)
let fw    = v(fw)
let fwdev = v(fw) - v(vcm)
let sig   = abs(v(in) - v(vcm))
linearize en enb nb pb nc pc nio pio ncas pcas sp sn a b z cm3in xdev fw fwdev sig

let dt    = time[1] - time[0]
let index = vector(length(time))
let tedge = 20.005u
let n0    = floor(tedge / dt + 0.5)
let n1    = floor((tedge + 5u) / dt + 0.5)
let n2    = floor((tedge + 10u) / dt + 0.5)
let n3    = floor(30u / dt + 0.5)
let n4    = floor(50u / dt + 0.5)
let first = index - n0

* The bank's current into FW is read from the load (10 kohm to VCM and
* 1.03 pF), because the extracted devices are renumbered.
let ifw    = 1e6 * (fwdev / 10k + 1.03p * deriv(fw))
let excess = ifw - 1e6 * sig / 10k
let fwerr  = fwdev - sig
.endc

* ----------------------------------------------------------------------
* Line settling, within 10 mV of the mean over 30 to 50 us
* ----------------------------------------------------------------------
* The mean over one whole period keeps the signal ripple of the mirror
* cascode lines (up to 8 mV at 150 mV peak) out of the final value.
.control
if length(time) le n4
  echo "glitch: the transient ends before 50 us, no figure printed"
else
  let band = 10m
  foreach line en enb nb pb nc pc nio pio sn sp ncas pcas
    let wave  = $line
    let final = mean(wave[n3, n4 - 1])
    let out   = (abs(wave - final) gt band) * (index ge n0) * (index lt n2)
    if out[n2 - 1] gt 0
      echo "glitch: $line is still outside the band 10 us after the edge, no figure printed"
    else
      let k      = vecmax(index * out)
      let settle = 1e6 * (time[k + 1] - tedge)
      echo "{$line}_settle_us = $&settle"
    end
  end
end
.endc

* ----------------------------------------------------------------------
* Excursions in the first 5 us after the edge
* ----------------------------------------------------------------------
.control
if length(time) gt n4
  let win = (index ge n0) * (index le n1)

  * bias cell lines
  let pc_peak = vecmax(pc[n0, n1])
  let pb_low  = vecmin(pb[n0, n1])
  echo "pc_peak_v = $&pc_peak"
  echo "pb_low_v = $&pb_low"

  * conveyor wake pulse at X
  let x_over = 1e3 * vecmax(xdev[n0, n1])
  let k      = vecmax(first * win * (xdev ge x_over / 1e3))
  let x_at   = 1e6 * (time[n0 + k] - tedge)
  echo "x_over_mv = $&x_over"
  echo "x_over_us = $&x_at"

  * steering and mirror nodes
  let z_peak = vecmax(z[n0, n1])
  let a_peak = vecmax(a[n0, n1])
  let k      = vecmax(first * win * (a ge a_peak))
  let a_at   = 1e6 * (time[n0 + k] - tedge)
  let b_low  = vecmin(b[n0, n1])
  echo "z_peak_v = $&z_peak"
  echo "a_peak_v = $&a_peak"
  echo "a_peak_us = $&a_at"
  echo "b_low_v = $&b_low"

  * CM1 cascodes turn on as ncas passes half its final value
  let half    = mean(ncas[n3, n4 - 1]) / 2
  let below   = win * (ncas lt half) + (1 - win)
  let k       = vecmin(index + length(time) * below)
  let ncas_on = 1e6 * (time[k] - tedge)
  echo "ncas_on_us = $&ncas_on"

  let cm3_low = vecmin(cm3in[n0, n1])
  let k       = vecmax(first * win * (cm3in le cm3_low))
  let cm3_at  = 1e6 * (time[n0 + k] - tedge)
  echo "cm3in_low_v = $&cm3_low"
  echo "cm3in_low_us = $&cm3_at"

  * FW sag, spike and the current behind it
  let fw_low  = 1e3 * vecmin(fwdev[n0, n1])
  let k       = vecmax(first * win * (fwdev le fw_low / 1e3))
  let low_at  = 1e6 * (time[n0 + k] - tedge)
  let fw_over = 1e3 * vecmax(fwerr[n0, n1])
  let k       = vecmax(first * win * (fwerr ge fw_over / 1e3))
  let over_at = 1e6 * (time[n0 + k] - tedge)
  let wide    = 1e6 * dt * length(time) * mean(win * (fwerr gt fw_over / 2e3))
  let i_peak  = vecmax(ifw[n0, n1])
  let i_extra = vecmax(excess[n0, n1])
  echo "fw_low_mv = $&fw_low"
  echo "fw_low_us = $&low_at"
  echo "fw_over_mv = $&fw_over"
  echo "fw_over_us = $&over_at"
  echo "fw_spike_us = $&wide"
  echo "i_fw_peak_ua = $&i_peak"
  echo "i_fw_excess_ua = $&i_extra"
end
.endc
.end

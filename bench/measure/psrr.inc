* ----------------------------------------------------------------------
* psrr.inc
* Supply-to-FW gain at three frequencies
* ----------------------------------------------------------------------
* Runs in the plot of an AC sweep over 10 Hz to 10 MHz with the AC source
* on VDD alone. Needs the variable lobe (pos or neg) and the operating
* point plot opplot. Each figure is the gain (v(fw) - v(vcm)) / v(vdd) in
* dB, so it reads negative and the supply rejection is its magnitude.
.control
let fwdc = {$opplot}.v(fw) - {$opplot}.v(vcm)
if (not (abs(fwdc) ge 0.045)) or (not (abs(fwdc) le 0.055))
  let fwdc_mv = 1e3 * fwdc
  echo "psrr: FW sits $&fwdc_mv mV from VCM, not in the 50 mV lobe, no $lobe figure printed"
else
  let gain = db((v(fw) - v(vcm)) / v(vdd))
  meas ac psrr_100_{$lobe}_db find gain at=100
  meas ac psrr_50k_{$lobe}_db find gain at=50k
  meas ac psrr_1m_{$lobe}_db find gain at=1meg
end
.endc

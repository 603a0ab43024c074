* ----------------------------------------------------------------------
* noise.inc
* Spot densities and band noise at FW
* ----------------------------------------------------------------------
* Needs set sqrnoise, the variable lobe (pos or neg) and the plots named
* by opplot (operating point), specplot (spectrum), envplot (integrated
* over 1 Hz to 1 kHz), bandplot (integrated over 49 to 51 kHz), lowplot
* and highplot (every contribution at 1 kHz and at 50 kHz). The output is
* v(fw, vcm). Each contribution is written to noise_1k_LOBE.txt and
* noise_50k_LOBE.txt in the run folder, and the spectrum in nV/rtHz to
* noise_fw_LOBE.txt.
.control
setplot $specplot
let fw_nv   = 1e9 * sqrt(onoise_spectrum)
wrdata noise_fw_{$lobe}.txt fw_nv
setplot $highplot
print all > noise_50k_{$lobe}.txt
setplot $lowplot
print all > noise_1k_{$lobe}.txt

* thermal floor of a 10 kohm load alone, in V^2/Hz
let thermal = 4 * 1.380649e-23 * ($temp + 273.15) * 1e4

let fwdc    = {$opplot}.v(fw) - {$opplot}.v(vcm)
let low     = onoise_spectrum
let high    = {$highplot}.onoise_spectrum
let env     = {$envplot}.onoise_total
let band    = {$bandplot}.onoise_total

* FW load by its unit names in netlist/resistor_bank.spice, which this
* bench takes from the schematic. A unit that is missing or negative
* keeps its part at -1 and stops the figures below. The load's share must
* be near 4kTR at FW, and half of that leaves room for the spread of the
* rppd sheet resistance over the corners.
let fwload  = 0
let lost    = 0
foreach unit 1 2 3 4
  let part = -1
  let part = onoise_n.xdut.xcore.xres.xrfw{$unit}.nr1
  if (part lt 0)
    let lost = lost + 1
  else
    let fwload = fwload + part
  end
end

* Every test is written so that nan fails it.
if (not (abs(fwdc) ge 0.045)) or (not (abs(fwdc) le 0.055))
  let fwdc_mv = 1e3 * fwdc
  echo "noise: FW sits $&fwdc_mv mV from VCM, not in the 50 mV lobe, no $lobe figure printed"
else
  if (not (low ge thermal)) or (not (high ge thermal))
    echo "noise: FW density is below the thermal floor of its own 10 kohm load or not a number,"
    echo "noise: so resistor noise is missing or a contribution is negative, no $lobe figure printed"
  else
    if (lost gt 0) or (not (fwload gt 0.5 * thermal)) or (not (env gt 0)) or (not (band gt 0))
      echo "noise: the FW load units are missing or give less than half their thermal noise,"
      echo "noise: or a band integral is not positive, so rppd noise is missing, no $lobe figure printed"
    else
      let low_nv  = 1e9 * sqrt(low)
      let high_nv = 1e9 * sqrt(high)
      let env_uv  = 1e6 * sqrt(env)
      let band_uv = 1e6 * sqrt(band)
      let load_nv = 1e9 * sqrt(fwload)
      let ratio   = sqrt(low / thermal)
      echo "fw_density_1k_{$lobe}_nv = $&low_nv"
      echo "fw_density_50k_{$lobe}_nv = $&high_nv"
      echo "fw_envelope_{$lobe}_uv = $&env_uv"
      echo "fw_band_{$lobe}_uv = $&band_uv"
      echo "fw_load_1k_{$lobe}_nv = $&load_nv"
      echo "fw_floor_ratio_1k_{$lobe} = $&ratio"
    end
  end
end
.endc

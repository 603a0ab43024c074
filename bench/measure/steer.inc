* ----------------------------------------------------------------------
* steer.inc
* Steering through-current at zero input
* ----------------------------------------------------------------------
* Needs the vectors ihp (out of the bank at HP) and ihn (out of the bank at
* HN) at IN - VCM of -10 mV, 0 and +10 mV. Each steering device is off in
* the other lobe, so its current at zero input is the change of its
* output from there. The current that passes through both is the smaller
* of the two; the rest is the conveyor's own offset current.
.control
if (length(ihp) ne 3) or (length(ihn) ne 3)
  echo "steer: needs three sweep points at each output, no figure printed"
else
  let mag_p = abs(ihp[1] - ihp[0])
  let mag_n = abs(ihn[2] - ihn[1])
  if mag_p lt mag_n
    let leak = 1e9 * mag_p
  else
    let leak = 1e9 * mag_n
  end
  echo "steer_leak_na = $&leak"
end
.endc

* ----------------------------------------------------------------------
* settle.inc
* Time to settle within a band of the final value
* ----------------------------------------------------------------------
* Needs a transient, the vectors wave, tstart, tfinal and band (V), and the
* variable figure, the name to print in us. The final value is wave at
* tfinal. The settle time runs from tstart to the last crossing into the
* band, interpolated between samples. A wave still outside the band in the
* second half of tstart to tfinal prints no figure.
.control
let index  = vector(length(time))
let before = time le tfinal
let nfinal = vecmax(index * before)
let final  = wave[nfinal]
let out    = (abs(wave - final) gt band) * (time gt tstart) * before
if time[length(time) - 1] lt tfinal
  echo "settle: the transient ends before tfinal, no $figure printed"
else
  if vecmax(out) eq 0
    let settle_us = 0
    echo "$figure = $&settle_us"
  else
    let k      = vecmax(index * out)
    let over_k = abs(wave[k] - final) - band
    let over_n = abs(wave[k + 1] - final) - band
    let tcross = time[k] + (time[k + 1] - time[k]) * over_k / (over_k - over_n)
    if tcross gt (tstart + tfinal) / 2
      echo "settle: still outside the band after half the window, no $figure printed"
    else
      let settle_us = 1e6 * (tcross - tstart)
      echo "$figure = $&settle_us"
    end
  end
end
.endc

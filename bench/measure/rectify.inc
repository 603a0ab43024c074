* ----------------------------------------------------------------------
* rectify.inc
* Means of the rectified outputs over one period
* ----------------------------------------------------------------------
* Needs a transient past 40 us of a 50 kHz sine starting at zero phase,
* the vector peak (input peak in V), nodes fw, hp, hn, vcm and the source
* vdd. Means are taken on a uniform grid, because meas avg is biased by
* about one time step at the window ends, 0.2% of a lobe here.
* The wrong-half shares are the part of a half-wave output's area that lies
* in the input's other half-periods, so a swapped pair reads 100%.
* The first period is left for the macro to settle from its operating
* point. Means over 20 to 40 us and over 60 to 100 us agreed within
* 0.00001 points at tt and 150 mV, so the window is the second period.
.control
let fwdev = v(fw) - v(vcm)
let hpdev = v(hp) - v(vcm)
let hndev = v(vcm) - v(hn)
let isup  = -i(vdd)
linearize fwdev hpdev hndev isup

* window edges on the grid, second period
let dt    = time[1] - time[0]
let n0    = floor(20u / dt + 0.5)
let n1    = floor(30u / dt + 0.5)
let n2    = floor(40u / dt + 0.5)

if length(time) le n2
  echo "rectify: the transient ends before 40 us, no figure printed"
else
  let fwavg    = mean(fwdev[n0, n2 - 1])
  let hpavg    = mean(hpdev[n0, n2 - 1])
  let hnavg    = mean(hndev[n0, n2 - 1])
  let iavg     = mean(isup[n0, n2 - 1])
  let poslobe  = mean(fwdev[n0, n1 - 1])
  let neglobe  = mean(fwdev[n1, n2 - 1])

  let fw_err   = 100 * (fwavg / (2 * peak / pi) - 1)
  let hp_err   = 100 * (hpavg / (peak / pi) - 1)
  let hn_err   = 100 * (hnavg / (peak / pi) - 1)
  let lobe     = 200 * (poslobe - neglobe) / (poslobe + neglobe)
  let idd      = 1e6 * iavg
  echo "fw_err_pct = $&fw_err"
  echo "hp_err_pct = $&hp_err"
  echo "hn_err_pct = $&hn_err"
  echo "lobe_pct = $&lobe"
  echo "idd_ua = $&idd"

  * area in the wrong half-periods against the whole
  let hpabs    = abs(hpdev)
  let hnabs    = abs(hndev)
  let hpall    = mean(hpabs[n0, n2 - 1]) * (n2 - n0)
  let hnall    = mean(hnabs[n0, n2 - 1]) * (n2 - n0)
  let hpneg    = mean(hpabs[n1, n2 - 1]) * (n2 - n1)
  let hnpos    = mean(hnabs[n0, n1 - 1]) * (n1 - n0)
  if hpall gt 0
    let hp_wrong = 100 * hpneg / hpall
    echo "hp_wrong_pct = $&hp_wrong"
  else
    echo "rectify: HP never leaves VCM, no hp_wrong_pct printed"
  end
  if hnall gt 0
    let hn_wrong = 100 * hnpos / hnall
    echo "hn_wrong_pct = $&hn_wrong"
  else
    echo "rectify: HN never leaves VCM, no hn_wrong_pct printed"
  end
end
.endc

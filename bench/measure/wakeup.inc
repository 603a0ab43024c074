* ----------------------------------------------------------------------
* wakeup.inc
* Released output against a macro that never slept
* ----------------------------------------------------------------------
* Needs a transient past 70 us with power-down released at 20 us, the
* vector peak, and nodes fw, vcm (released macro) and fwr, vcmr (reference
* macro). The reference must itself rectify within 3% or no figure is
* printed. The wake-up time runs from the release to the first grid point
* after the last one where the outputs differ by more than 2% of the peak.
.control
let fwdev  = v(fw) - v(vcm)
let refdev = v(fwr) - v(vcmr)
let diff   = abs(fwdev - refdev)
linearize refdev diff
let dt     = time[1] - time[0]
let n0     = floor(30u / dt + 0.5)
let n1     = floor(70u / dt + 0.5)
if length(time) le n1
  echo "wakeup: the transient ends before 70 us, no figure printed"
else
  let referr = 100 * (mean(refdev[n0, n1 - 1]) / (2 * peak / pi) - 1)
  if abs(referr) gt 3
    echo "wakeup: reference run off by $&referr %, no figure printed"
  else
    let err = 100 * vecmax(diff[n0, n1]) / peak
    echo "err_pct = $&err"

    * wake-up time
    let over  = diff gt (0.02 * peak)
    let index = over * vector(length(over))
    let last  = vecmax(index[0, n1])
    let n20   = floor(20u / dt + 0.5)
    if last lt n20
      echo "wakeup: the outputs never differ by 2% before the release, no wake_us printed"
    else
      let wake = 1e6 * (time[last + 1] - 20u)
      echo "wake_us = $&wake"
    end
  end
end
.endc

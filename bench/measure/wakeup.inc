* ----------------------------------------------------------------------
* wakeup.inc
* Released output against a macro that never slept
* ----------------------------------------------------------------------
* Needs the variable release (the time at which PD starts to fall), a
* transient past 30 us after it, the vector peak, and nodes fw, vcm
* (released macro) and fwr, vcmr (reference macro). The reference must
* itself rectify within 3% or no figure is printed. The wake-up time runs
* from the release to the first grid point after the last one where the
* outputs differ by more than 2% of the peak.
.control
set wakeup_plot = $curplot
let fwdev  = v(fw) - v(vcm)
let refdev = v(fwr) - v(vcmr)
let excess = fwdev - refdev
let diff   = abs(excess)
linearize refdev diff excess fwdev

let trel = 0
if $?release
  let trel = $release
end
let dt     = time[1] - time[0]
let nrel   = floor(trel / dt + 0.5)
let n0     = floor((trel + 10u) / dt + 0.5)
let n1     = floor((trel + 30u) / dt + 0.5)
if trel le 0
  echo "wakeup: no release time set after the start of the run, no figure printed"
else
  if length(time) le n1
    echo "wakeup: the transient ends before 30 us after the release, no figure printed"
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
      if last lt nrel
        echo "wakeup: the outputs never differ by 2% before the release, no wake_us printed"
      else
        let wake = 1e6 * (time[last + 1] - trel)
        echo "wake_us = $&wake"
      end

      * Excursions in the 10 us from the release (nrel to n0). An output
      * that stays below its settled waveform reads 0 over, never a
      * negative figure that would meet a limit by its sign.
      let high       = 1e3 * vecmax(excess[nrel, n0])
      let wake_over  = 0
      if high gt 0
        let wake_over = high
      end
      let wake_under = 1e3 * vecmin(fwdev[nrel, n0])
      echo "wake_over_mv = $&wake_over"
      echo "wake_under_mv = $&wake_under"
    end
  end
end

* back to the transient, for the measurements that follow
setplot $wakeup_plot
.endc

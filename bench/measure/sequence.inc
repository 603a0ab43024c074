* ----------------------------------------------------------------------
* sequence.inc
* Release steps of the held macro after power-down
* ----------------------------------------------------------------------
* Needs the variable release (the time at which PD starts to fall), a
* transient past 10 us after it, and these vectors of the transient:
*
*   supply        VDD
*   step_line     rel1 of the mirror bank, high once A and B are released
*   hold_line     hold of the mirror bank, low once the outputs are released
*   conveyor      X of the released macro
*   conveyor_ref  X of a macro that never powered down
*
* A bench sets them before the include, for example
* let step_line = v(xdut.xcore.xmb.rel1). Each time runs from the release to
* a crossing interpolated between samples. Step 1 must be low and the holds
* high at the release, and X must be within 2 mV of the reference at the
* end of the 10 us, or no figure is printed. X that never leaves the 2 mV
* band reads 0. The four figures are printed together or not at all.
.control
let trel = 0
if $?release
  let trel = $release
end
let ok = trel gt 0
if ok eq 0
  echo "sequence: no release time set after the start of the run, no figure printed"
end
if ok
  if time[length(time) - 1] lt (trel + 10u)
    echo "sequence: the transient ends before 10 us after the release, no figure printed"
    let ok = 0
  end
end

let count   = length(time)
let index   = vector(count)
let after   = time gt trel
let window  = after * (time le (trel + 10u))
let nrel    = vecmax(index * (time le trel))
let step    = step_line - supply / 2
let held    = hold_line - supply / 2
let apart   = abs(conveyor - conveyor_ref) - 2m

* step 1, first rising crossing of VDD/2 after the release
if ok
  if step[nrel] ge 0
    echo "sequence: step 1 is already released at the PD fall, no figure printed"
    let ok = 0
  else
    let k = vecmin(index + count * (1 - after * (step gt 0)))
    if k ge count
      echo "sequence: step 1 never rises through VDD/2, no figure printed"
      let ok = 0
    else
      let tcross     = time[k - 1] + (time[k] - time[k - 1]) * step[k - 1] / (step[k - 1] - step[k])
      let release_us = 1e6 * (tcross - trel)
    end
  end
end

* step 2, first falling crossing of VDD/2 after the release
if ok
  if held[nrel] le 0
    echo "sequence: the outputs are not held at the PD fall, no figure printed"
    let ok = 0
  else
    let k = vecmin(index + count * (1 - after * (held lt 0)))
    if k ge count
      echo "sequence: the output holds never fall through VDD/2, no figure printed"
      let ok = 0
    else
      let tcross  = time[k - 1] + (time[k] - time[k - 1]) * held[k - 1] / (held[k - 1] - held[k])
      let hold_us = 1e6 * (tcross - trel)
    end
  end
end

* conveyor, last time outside 2 mV of the reference within the 10 us
if ok
  let out  = (apart gt 0) * window
  let last = vecmax(index * window)
  if out[last] gt 0
    echo "sequence: X is still more than 2 mV from the reference 10 us after the release, no figure printed"
    let ok = 0
  else
    if vecmax(out) eq 0
      let conveyor_us = 0
    else
      let k           = vecmax(index * out)
      let tcross      = time[k] + (time[k + 1] - time[k]) * apart[k] / (apart[k] - apart[k + 1])
      let conveyor_us = 1e6 * (tcross - trel)
    end
  end
end

if ok
  let margin_us = release_us - conveyor_us
  echo "release_us = $&release_us"
  echo "hold_us = $&hold_us"
  echo "conveyor_us = $&conveyor_us"
  echo "margin_us = $&margin_us"
end
.endc

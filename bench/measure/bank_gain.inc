* ----------------------------------------------------------------------
* bank_gain.inc
* FW current gain on each side of zero
* ----------------------------------------------------------------------
* Needs a DC sweep, rising, that reaches from -16 uA to +16 uA of Z current,
* with the ammeters vz (into Z) and vfw (into the FW load). The slopes are
* taken between 4 and 16 uA on each side, so the standing-current residue
* drops out of them.
.control
let iin  = i(vz)
let iout = i(vfw)
let last = length(iin) - 1

if last lt 1
  echo "bank_gain: no sweep of the Z current, no figure printed"
else
  if (iin[0] gt -15.999u) or (iin[last] lt 15.999u)
    echo "bank_gain: the sweep does not reach -16 to +16 uA rising, no figure printed"
  else

    * FW current at -16, -4, 0, 4 and 16 uA, linear between sweep points
    let target = vector(5)
    let target[0] = -16u
    let target[1] = -4u
    let target[2] = 0
    let target[3] = 4u
    let target[4] = 16u
    let found = vector(5)
    let k = 0
    while k lt 5
      let below = iin lt target[k]
      let j     = floor(mean(below) * length(below) + 0.5) - 1
      if j lt 0
        let j = 0
      end
      if j gt last - 1
        let j = last - 1
      end
      let frac     = (target[k] - iin[j]) / (iin[j + 1] - iin[j])
      let found[k] = iout[j] + frac * (iout[j + 1] - iout[j])
      let k        = k + 1
    end

    let neg_err = 100 * ((found[0] - found[1]) / 12u - 1)
    let pos_err = 100 * ((found[4] - found[3]) / 12u - 1)
    if abs(neg_err) gt abs(pos_err)
      let worst = neg_err
    else
      let worst = pos_err
    end
    let residue = 1e9 * found[2]
    echo "fw_gain_neg_pct = $&neg_err"
    echo "fw_gain_pos_pct = $&pos_err"
    echo "fw_gain_err_pct = $&worst"
    echo "fw_residue_na = $&residue"
  end
end
.endc

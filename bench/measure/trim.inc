* ----------------------------------------------------------------------
* trim.inc
* FW gain of every trim code against 0000
* ----------------------------------------------------------------------
* Needs a DC sweep of the code index (node code, 0 to 15 for the codes -8 to
* 7) inside a sweep of the input over -peak and +peak, the vector peak (input
* level in V), and nodes in, fw and vcm. A sweep that stops at a failed point
* is short, so it prints no figure.
* trim_down_pct is the fall of the gain at 1000 and trim_up_pct its rise at
* 0111, so a trim that moves the wrong way reads negative. trim_step is the
* step between neighbouring codes, in units of 0.4 %, that lies farthest from
* one over both inputs; the first of equal ones in code order is kept.
.control
let points = 0
let points = length(v(code))

if points ne 32
  echo "trim: the sweep does not hold 16 codes at two inputs, no figure printed"
else
  let index  = v(code)
  let input  = v(in) - v(vcm)
  let output = v(fw) - v(vcm)
  let order  = vector(16)
  let ordered = (vecmax(abs(index[0, 15] - order)) lt 0.01) and (vecmax(abs(index[16, 31] - order)) lt 0.01)

  * which half of the sweep has which sign of the input
  let first_pos  = vecmin(input[0, 15]) gt peak / 2
  let first_neg  = vecmax(input[0, 15]) lt -peak / 2
  let second_pos = vecmin(input[16, 31]) gt peak / 2
  let second_neg = vecmax(input[16, 31]) lt -peak / 2
  let read_pos = output[16, 31]
  let read_neg = output[0, 15]
  if first_pos and second_neg
    let read_pos = output[0, 15]
    let read_neg = output[16, 31]
  end

  if not ordered
    echo "trim: the codes are not swept 0 to 15 at each input, no figure printed"
  else
    if not ((first_pos and second_neg) or (first_neg and second_pos))
      echo "trim: the input is not swept to -peak and +peak, no figure printed"
    else
      if (read_pos[8] lt peak / 2) or (read_neg[8] lt peak / 2)
        echo "trim: FW is under half the input level at 0000, no figure printed"
      else

        * gains against 0000, the smaller change at each end
        let gain_pos = read_pos / read_pos[8]
        let gain_neg = read_neg / read_neg[8]
        let down     = 100 * (1 - gain_pos[0])
        let down_neg = 100 * (1 - gain_neg[0])
        if down_neg lt down
          let down = down_neg
        end
        let up     = 100 * (gain_pos[15] - 1)
        let up_neg = 100 * (gain_neg[15] - 1)
        if up_neg lt up
          let up = up_neg
        end

        * step farthest from 0.4 %
        let worst     = 1
        let worst_dev = 0
        let k = 0
        while k lt 15
          let step_pos = (gain_pos[k + 1] - gain_pos[k]) / 0.004
          let step_neg = (gain_neg[k + 1] - gain_neg[k]) / 0.004
          if abs(step_pos - 1) gt worst_dev + 1e-6
            let worst     = step_pos
            let worst_dev = abs(step_pos - 1)
          end
          if abs(step_neg - 1) gt worst_dev + 1e-6
            let worst     = step_neg
            let worst_dev = abs(step_neg - 1)
          end
          let k = k + 1
        end

        echo trim: gains at the positive input from code -8 to 7: $&gain_pos
        echo trim: gains at the negative input from code -8 to 7: $&gain_neg
        echo "trim_down_pct = $&down"
        echo "trim_up_pct = $&up"
        echo "trim_step = $&worst"
      end
    end
  end
end
.endc

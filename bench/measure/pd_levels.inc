* ----------------------------------------------------------------------
* pd_levels.inc
* PD levels from the macro's state on two ramps
* ----------------------------------------------------------------------
* Needs one transient with the vectors level (PD), en, enb, iref and isup
* (supply current), the parameter vmax, and the times up0 and up1 of the
* rising ramp and down0 and down1 of the falling one. en and enb switch at
* vmax/2, and iref at half its awake value, read at up0 for the rising ramp
* and at the end of the run for the falling one. Each of en, enb and iref
* must cross exactly once on each ramp, and isup must cross 200 nA exactly
* once on the falling ramp, or no figure is printed. Each crossing is read
* as the PD level at its time.
.control
let good  = 1
let npts  = length(time)
let half  = vmax / 2
let limit = 200n

if time[npts - 1] lt down1
  echo "pd_levels: the transient ends before the falling ramp, no figure printed"
  let good = 0
end

* ----------------------------------------------------------------------
* Awake reference current
* ----------------------------------------------------------------------
if good
  meas tran awake_up find iref at=up0
  let awake_down = iref[npts - 1]
  let cut_up     = awake_up / 2
  let cut_down   = awake_down / 2
  let ref_ua     = 1e6 * awake_up
  if awake_up le 0 or awake_down le 0
    echo "pd_levels: no reference current before the rising ramp or after the falling one, no figure printed"
    let good = 0
  end
end

* ----------------------------------------------------------------------
* Crossing counts
* ----------------------------------------------------------------------
if good
  let rising    = (time ge up0) and (time le up1)
  let falling   = (time ge down0) and (time le down1)
  let pair_up   = rising[1, npts - 1] * rising[0, npts - 2]
  let pair_down = falling[1, npts - 1] * falling[0, npts - 2]

  let en_hi     = en gt half
  let enb_hi    = enb gt half
  let up_hi     = iref gt cut_up
  let down_hi   = iref gt cut_down
  let isup_hi   = isup gt limit
  let en_edge   = abs(en_hi[1, npts - 1] - en_hi[0, npts - 2])
  let enb_edge  = abs(enb_hi[1, npts - 1] - enb_hi[0, npts - 2])
  let up_edge   = abs(up_hi[1, npts - 1] - up_hi[0, npts - 2])
  let down_edge = abs(down_hi[1, npts - 1] - down_hi[0, npts - 2])
  let isup_edge = abs(isup_hi[1, npts - 1] - isup_hi[0, npts - 2])

  let en_up     = floor((npts - 1) * mean(en_edge * pair_up) + 0.5)
  let enb_up    = floor((npts - 1) * mean(enb_edge * pair_up) + 0.5)
  let ref_up    = floor((npts - 1) * mean(up_edge * pair_up) + 0.5)
  let en_down   = floor((npts - 1) * mean(en_edge * pair_down) + 0.5)
  let enb_down  = floor((npts - 1) * mean(enb_edge * pair_down) + 0.5)
  let ref_down  = floor((npts - 1) * mean(down_edge * pair_down) + 0.5)
  let isup_down = floor((npts - 1) * mean(isup_edge * pair_down) + 0.5)

  if en_up ne 1 or enb_up ne 1 or ref_up ne 1
    echo "pd_levels: rising ramp crosses $&en_up, $&enb_up and $&ref_up times (en, enb, iref), no figure printed"
    let good = 0
  end
  if en_down ne 1 or enb_down ne 1 or ref_down ne 1
    echo "pd_levels: falling ramp crosses $&en_down, $&enb_down and $&ref_down times (en, enb, iref), no figure printed"
    let good = 0
  end
  if isup_down ne 1
    echo "pd_levels: supply current crosses 200 nA $&isup_down times on the falling ramp, no figure printed"
    let good = 0
  end
end

* ----------------------------------------------------------------------
* Switching levels
* ----------------------------------------------------------------------
* The level that powers down is the highest of the three crossings on the
* rising ramp, and the level that wakes is the lowest on the falling one.
if good
  meas tran off_en_t  when en=half fall=1 from=up0 to=up1
  meas tran off_enb_t when enb=half rise=1 from=up0 to=up1
  meas tran off_ref_t when iref=cut_up fall=1 from=up0 to=up1
  meas tran off_en    find level at=off_en_t
  meas tran off_enb   find level at=off_enb_t
  meas tran off_ref   find level at=off_ref_t
  let off_hi     = max(max(off_en, off_enb), off_ref)
  let off_lo     = min(min(off_en, off_enb), off_ref)
  let off_spread = 1e3 * (off_hi - off_lo)

  meas tran on_en_t   when en=half rise=1 from=down0 to=down1
  meas tran on_enb_t  when enb=half fall=1 from=down0 to=down1
  meas tran on_ref_t  when iref=cut_down rise=1 from=down0 to=down1
  meas tran on_en     find level at=on_en_t
  meas tran on_enb    find level at=on_enb_t
  meas tran on_ref    find level at=on_ref_t
  let on_hi     = max(max(on_en, on_enb), on_ref)
  let on_lo     = min(min(on_en, on_enb), on_ref)
  let on_spread = 1e3 * (on_hi - on_lo)
  let wake_t    = min(min(on_en_t, on_enb_t), on_ref_t)
end

* ----------------------------------------------------------------------
* High level for 200 nA
* ----------------------------------------------------------------------
* Where the sleep current stays within 200 nA until the first of en, enb
* and iref moves, the high level is the PD level at that first move.
if good
  meas tran high_t when isup=limit rise=1 from=down0 to=down1
  if high_t lt wake_t
    meas tran high_level find level at=high_t
  else
    let high_level = on_hi
    echo "pd_levels: the sleep current stays within 200 nA until the macro wakes"
  end

  echo "ref_ua = $&ref_ua"
  echo "pd_off_v = $&off_hi"
  echo "pd_off_spread_mv = $&off_spread"
  echo "pd_on_v = $&on_lo"
  echo "pd_on_spread_mv = $&on_spread"
  echo "pd_high_v = $&high_level"
end
.endc

* ----------------------------------------------------------------------
* pd_levels.inc
* PD switching levels from the macro's state
* ----------------------------------------------------------------------
* Needs the variables up_plot and down_plot (a DC sweep of PD up from 0 V
* and one down to 0 V), each plot holding the vectors level, en, enb and
* iref, and the parameter vmax. en and enb switch at vmax/2 and iref at
* half its awake value, read at 0 V on each sweep. Each signal must cross
* exactly once on each sweep, or no figure is printed. The level that
* powers down is the highest of the three crossings on the rising sweep,
* and the level that wakes is the lowest on the falling one.
.control
let good = 0
if $?up_plot and $?down_plot
  let good = 1
else
  echo "pd_levels: up_plot or down_plot not set, no figure printed"
end

* ----------------------------------------------------------------------
* Rising sweep
* ----------------------------------------------------------------------
if good
  setplot $up_plot
  let good  = 1
  let npts  = length(level)
  let half  = vmax / 2
  let awake = iref[0]
  let cut   = awake / 2
  let en_hi   = en gt half
  let enb_hi  = enb gt half
  let ref_hi  = iref gt cut
  let en_x    = (npts - 1) * mean(abs(en_hi[1, npts - 1] - en_hi[0, npts - 2]))
  let enb_x   = (npts - 1) * mean(abs(enb_hi[1, npts - 1] - enb_hi[0, npts - 2]))
  let ref_x   = (npts - 1) * mean(abs(ref_hi[1, npts - 1] - ref_hi[0, npts - 2]))
  let ref_ua  = 1e6 * awake
  if awake le 0
    echo "pd_levels: no reference current at the start of the rising sweep, no figure printed"
    let good = 0
  else
    if en_x ne 1 or enb_x ne 1 or ref_x ne 1
      echo "pd_levels: rising sweep crosses $&en_x, $&enb_x and $&ref_x times (en, enb, iref), no figure printed"
      let good = 0
    else
      meas dc off_en  when en=half fall=1
      meas dc off_enb when enb=half rise=1
      meas dc off_ref when iref=cut fall=1
      let off_hi = max(max(off_en, off_enb), off_ref)
      let off_lo = min(min(off_en, off_enb), off_ref)
      let off_spread = 1e3 * (off_hi - off_lo)
      set ref_text = "$&ref_ua"
      set off_text = "$&off_hi"
      set off_spread_text = "$&off_spread"
    end
  end
end

* ----------------------------------------------------------------------
* Falling sweep
* ----------------------------------------------------------------------
if good
  setplot $down_plot
  let good  = 1
  let npts  = length(level)
  let half  = vmax / 2
  let awake = iref[npts - 1]
  let cut   = awake / 2
  let en_hi   = en gt half
  let enb_hi  = enb gt half
  let ref_hi  = iref gt cut
  let en_x    = (npts - 1) * mean(abs(en_hi[1, npts - 1] - en_hi[0, npts - 2]))
  let enb_x   = (npts - 1) * mean(abs(enb_hi[1, npts - 1] - enb_hi[0, npts - 2]))
  let ref_x   = (npts - 1) * mean(abs(ref_hi[1, npts - 1] - ref_hi[0, npts - 2]))
  if awake le 0
    echo "pd_levels: no reference current at the end of the falling sweep, no figure printed"
    let good = 0
  else
    if en_x ne 1 or enb_x ne 1 or ref_x ne 1
      echo "pd_levels: falling sweep crosses $&en_x, $&enb_x and $&ref_x times (en, enb, iref), no figure printed"
      let good = 0
    else
      meas dc on_en  when en=half rise=1
      meas dc on_enb when enb=half fall=1
      meas dc on_ref when iref=cut rise=1
      let on_hi  = max(max(on_en, on_enb), on_ref)
      let on_lo  = min(min(on_en, on_enb), on_ref)
      let on_spread = 1e3 * (on_hi - on_lo)
      echo "ref_ua = $ref_text"
      echo "pd_off_v = $off_text"
      echo "pd_off_spread_mv = $off_spread_text"
      echo "pd_on_v = $&on_lo"
      echo "pd_on_spread_mv = $&on_spread"
    end
  end
end
.endc

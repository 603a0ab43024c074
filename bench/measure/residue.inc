* ----------------------------------------------------------------------
* residue.inc
* Output currents of the mirror bank at rest
* ----------------------------------------------------------------------
* Needs a transient past 20 us and the 0 V sources vihp, vihn and vifw in
* series with the loads, each positive for current out of the bank. HN's
* residue is printed with the sign of its half-wave, positive below VCM.
.control
let ihp = i(vihp)
let ihn = i(vihn)
let ifw = i(vifw)
linearize ihp ihn ifw
let dt    = time[1] - time[0]
let n0    = floor(18u / dt + 0.5)
let n1    = floor(20u / dt + 0.5)
if length(time) le n1
  echo "residue: the transient ends before 20 us, no figure printed"
else
  let res_hp = 1e9 * mean(ihp[n0, n1 - 1])
  let res_hn = -1e9 * mean(ihn[n0, n1 - 1])
  let res_fw = 1e9 * mean(ifw[n0, n1 - 1])
  echo "hp_na = $&res_hp"
  echo "hn_na = $&res_hn"
  echo "fw_na = $&res_fw"
end
.endc

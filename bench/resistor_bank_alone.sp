* resistor_bank_alone bench
* ----------------------------------------------------------------------
* resistor_bank_alone.sp
* Load to input resistance ratios of the resistor bank alone
* ----------------------------------------------------------------------
.include netlist/resistor_bank.spice

* supply and common mode
vdd    vdd    0      {vdd}
vcm    vcm    0      {vdd/2}

* equal currents into the input, both loads and the top of the FW string
ix     0      x      dc 10u
ihp    0      hp     dc 10u
ihn    0      hn     dc 10u
ifw    0      fwtop  dc 10u

* code 0000, so FW reads tap 8 through the tree
xdut   vdd 0 vcm x hp hn fwtop fw 0 0 0 0   resistor_bank

.control
save v(x) v(hp) v(hn) v(fw) v(vcm)
op
let across   = v(x) - v(vcm)
let hp_pct   = 100 * ((v(hp) - v(vcm)) / across - 1)
let hn_pct   = 100 * ((v(hn) - v(vcm)) / across - 1)
let fw_pct   = 100 * ((v(fw) - v(vcm)) / across - 1)
let worst    = abs(hp_pct)
if abs(hn_pct) > worst
  let worst = abs(hn_pct)
end
if abs(fw_pct) > worst
  let worst = abs(fw_pct)
end
echo "hp_ratio_pct = $&hp_pct"
echo "hn_ratio_pct = $&hn_pct"
echo "fw_ratio_pct = $&fw_pct"
echo "load_ratio_pct = $&worst"
.endc
.end

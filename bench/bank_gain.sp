* bank_gain bench
* ----------------------------------------------------------------------
* bank_gain.sp
* FW current gain of the mirror bank alone
* ----------------------------------------------------------------------
.include netlist/bias.spice
.include netlist/mirror_bank.spice

* supply and common mode
vdd   vdd   0     {vdd}
vmid  mid   0     {vdd/2}
rvcm  mid   vcm   10
vpd   pd    0     0

xbias vdd 0 vcm pd en enb nb pb nc pc              bias
xmb   vdd 0 vcm z hp hn fw nb pb nc pc en enb      mirror_bank

* Z current, positive into the bank
iz    0     zs    dc 0
vz    zs    z     0

* loads, 10 kohm rppd to VCM with an ammeter each
vhp   hp    hpl   0
xrhp1 hpl   hp_1  0     rppd w=7u l=67.15u
xrhp2 hp_1  hp_2  0     rppd w=7u l=67.15u
xrhp3 hp_2  hp_3  0     rppd w=7u l=67.15u
xrhp4 hp_3  vcm   0     rppd w=7u l=67.15u
chp   hp    0     1p

vhn   hn    hnl   0
xrhn1 hnl   hn_1  0     rppd w=7u l=67.15u
xrhn2 hn_1  hn_2  0     rppd w=7u l=67.15u
xrhn3 hn_2  hn_3  0     rppd w=7u l=67.15u
xrhn4 hn_3  vcm   0     rppd w=7u l=67.15u
chn   hn    0     1p

vfw   fw    fwl   0
xrfw1 fwl   fw_1  0     rppd w=7u l=67.15u
xrfw2 fw_1  fw_2  0     rppd w=7u l=67.15u
xrfw3 fw_2  fw_3  0     rppd w=7u l=67.15u
xrfw4 fw_3  vcm   0     rppd w=7u l=67.15u
cfw   fw    0     1p

* The sweep starts past -16 uA, because the first point comes from the
* operating point alone and read 0.4% off the line of the others.
.option reltol=1e-4 klu
.control
save i(vz) i(vfw) i(vhp) i(vhn)
dc iz -17u 17u 0.1u
.endc
.include bench/measure/bank_gain.inc
.end

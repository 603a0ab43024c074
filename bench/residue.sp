* residue bench
* ----------------------------------------------------------------------
* residue.sp
* Standing-current residue of the mirror bank
* ----------------------------------------------------------------------

* supply and common mode
vdd   vdd   0     {vdd}
vmid  mid   0     {vdd/2}
rvcm  mid   vcm   10
vpd   pd    0     0

* bank biased by its own bias cell, Z left to the steering pair
xbias vdd 0 vcm pd en enb nb pb nc pc                 bias
xmb   vdd 0 vcm z hp hn fw nb pb nc pc en enb         mirror_bank
cz    z     0     15f

* loads of four 2.5 kohm rppd units, each current read by a 0 V source
vihp  hp    hpl   0
xrhp1 hpl   hp1   0   rppd w=7u l=67.15u
xrhp2 hp1   hp2   0   rppd w=7u l=67.15u
xrhp3 hp2   hp3   0   rppd w=7u l=67.15u
xrhp4 hp3   vcm   0   rppd w=7u l=67.15u
vihn  hn    hnl   0
xrhn1 hnl   hn1   0   rppd w=7u l=67.15u
xrhn2 hn1   hn2   0   rppd w=7u l=67.15u
xrhn3 hn2   hn3   0   rppd w=7u l=67.15u
xrhn4 hn3   vcm   0   rppd w=7u l=67.15u
vifw  fw    fwl   0
xrfw1 fwl   fw1   0   rppd w=7u l=67.15u
xrfw2 fw1   fw2   0   rppd w=7u l=67.15u
xrfw3 fw2   fw3   0   rppd w=7u l=67.15u
xrfw4 fw3   vcm   0   rppd w=7u l=67.15u
chp   hp    0     1p
chn   hn    0     1p
cfw   fw    0     1p

.option method=gear reltol=1e-4 klu
.control
save i(vihp) i(vihn) i(vifw)
tran 10n 21u 0 50n
.endc
.include bench/measure/residue.inc
.end

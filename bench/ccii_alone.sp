* ccii_alone bench
* ----------------------------------------------------------------------
* ccii_alone.sp
* Loop gain and phase margin of the conveyor alone
* ----------------------------------------------------------------------
.include netlist/bias.spice
.include netlist/ccii.spice

* supply and common mode
* VCM is ideal, because a source resistance there would carry the current
* of Rin back to IN and close a second loop.
vdd    vdd   0     {vdd}
vcm    vcm   0     {vdd/2}
vpd    pd    0     0

xbias  vdd 0 vcm pd en enb nb pb nc pc                bias
xdut   vdd 0 in fb x z nb pb nc pc en enb             ccii

* IN at the common mode through the source resistance
rsrc   vcm   in    1k

* Z held at the common mode
vz     z     vcm   0

* Rin, four 2.5 kohm rppd units from X to VCM
xrin1  x     rin_1 0     rppd w=7u l=67.15u
xrin2  rin_1 rin_2 0     rppd w=7u l=67.15u
xrin3  rin_2 rin_3 0     rppd w=7u l=67.15u
xrin4  rin_3 vcm   0     rppd w=7u l=67.15u

* loop opened between X and FB
* FB is a gate, so the voltage injection alone gives the loop gain. Above a
* few tens of MHz the pair's gate capacitance carries the injection into Rin
* and the ratio rises through one again, so the margin is read at the first
* fall through unity.
vprobe fb    x     dc 0 ac 1

.option method=gear reltol=1e-4 klu
.control
save v(x) v(fb)
ac dec 50 1 1g
let tl   = -v(x) / v(fb)
let tmag = mag(tl)
let tdb  = 20 * log10(tmag)
let tph  = 180 / pi * cph(tl)
if real(tl[0]) le 0
  echo "ccii_alone: the loop gain is not positive at 1 Hz"
  quit 1
end
if tmag[0] le 1
  echo "ccii_alone: the loop gain is below one at 1 Hz"
  quit 1
end
meas ac crossing_hz when tmag=1 fall=1
meas ac phase_deg find tph at=crossing_hz
let pm = 180 + phase_deg
let gain = tdb[0]
echo "pm_deg = $&pm"
echo "loop_gain_db = $&gain"
.endc
.end

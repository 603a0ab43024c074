* wakeup bench
* ----------------------------------------------------------------------
* wakeup.sp
* Full-wave output after power-down is released
* ----------------------------------------------------------------------
.include netlist/rectifier.spice

* released at 10 us, the input's rising zero crossing
vsig  src   mid   dc 0 sin(0 {amp} 50k 0 0 180)
vpd   pd    0     pwl(0 0 1u {vdd} 10u {vdd} 10.01u 0)

.control
save v(fw) v(vcm) v(fwr) v(vcmr) v(vdd) v(xdut.x) v(xref.x)
save v(xdut.xcore.xmb.rel1) v(xdut.xcore.xmb.hold)
tran 10n 41u 0 20n
set release = 10u
.endc
.include bench/wakeup_pair.inc
.end

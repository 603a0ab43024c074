* wakeup restart bench
* ----------------------------------------------------------------------
* wakeup_restart.sp
* Full-wave output after a short wake and a second release
* ----------------------------------------------------------------------
.include netlist/rectifier.spice

* Released at 10 us, powered down again at 11 us while the macro is still
* waking, and released again at 13 us, where the input stands at 54 degrees. The figures are read from the
* second release, so the release sequence must start again from its
* power-down state.
vsig  src   mid   dc 0 sin(0 {amp} 50k 0 0 180)
vpd   pd    0     pwl(0 0 1u {vdd} 10u {vdd} 10.01u 0 11u 0 11.01u {vdd} 13u {vdd} 13.01u 0)

.control
save v(fw) v(vcm) v(fwr) v(vcmr) v(vdd) v(xdut.x) v(xref.x)
save v(xdut.xcore.xmb.rel1) v(xdut.xcore.xmb.hold)
tran 10n 44u 0 20n
set release = 13u
.endc
.include bench/wakeup_pair.inc
.end

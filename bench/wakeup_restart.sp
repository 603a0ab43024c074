* wakeup restart bench
* ----------------------------------------------------------------------
* wakeup_restart.sp
* Full-wave output after a short wake and a second release
* ----------------------------------------------------------------------
.include netlist/rectifier.spice

* Released at 20 us, powered down again at 21 us while the macro is still
* waking, and released again at 23 us. The figures are read from the
* second release, so the release sequence must start again from its
* power-down state.
vsig  src   mid   dc 0 sin(0 {amp} 50k)
vpd   pd    0     pwl(0 0 1u {vdd} 20u {vdd} 20.01u 0 21u 0 21.01u {vdd} 23u {vdd} 23.01u 0)

.control
save v(fw) v(vcm) v(fwr) v(vcmr) v(vdd) v(xdut.x) v(xref.x)
save v(xdut.xcore.xmb.rel1) v(xdut.xcore.xmb.hold)
tran 10n 54u 0 20n
set release = 23u
.endc
.include bench/wakeup_pair.inc
.end

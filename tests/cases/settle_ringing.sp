* settle_ringing
* ----------------------------------------------------------------------
* settle_ringing.sp
* Known-answer case of the settling measurement
* ----------------------------------------------------------------------
* expect none
* A 10 mV ring that never decays must not read as settled.
vwave y 0 dc 0 sin(1.2 10m 1meg)

.control
tran 5n 10u 0 10n
let wave   = v(y)
let tstart = 1u
let tfinal = 9u
let band   = 1m
set figure = settle_us
.endc
.include bench/measure/settle.inc
.end

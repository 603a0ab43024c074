* settle_flat
* ----------------------------------------------------------------------
* settle_flat.sp
* Known-answer case of the settling measurement
* ----------------------------------------------------------------------
* expect settle_us 0 1e-9
vwave y 0 dc 1.2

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

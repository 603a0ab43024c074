* settle_short
* ----------------------------------------------------------------------
* settle_short.sp
* Known-answer case of the settling measurement
* ----------------------------------------------------------------------
* expect none
bwave y 0 v = time > 1u ? 1 - exp(-(time - 1u) / 0.2u) : 0

.control
tran 5n 5u 0 10n
let wave   = v(y)
let tstart = 1u
let tfinal = 9u
let band   = 1m
set figure = settle_us
.endc
.include bench/measure/settle.inc
.end

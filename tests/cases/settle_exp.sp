* settle_exp
* ----------------------------------------------------------------------
* settle_exp.sp
* Known-answer case of the settling measurement
* ----------------------------------------------------------------------
* expect settle_us 1.3816 0.002
* A first-order step of 0.2 us enters a 0.1% band after 0.2 us times ln(1000).
bwave y 0 v = time > 1u ? 1 - exp(-(time - 1u) / 0.2u) : 0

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

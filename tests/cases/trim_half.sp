* trim_half
* ----------------------------------------------------------------------
* trim_half.sp
* Known-answer case of the trim measurement
* ----------------------------------------------------------------------
* expect none

.csparam peak = 0.15

* FW answers only the positive half of the input.

* input about a fixed common mode
vcm   vcm   0     1.65
vsig  in    vcm   dc 0

* code index 0 to 15 for the codes -8 to 7
vcode code  0     0
bt3   t3    0     v = 3.3 * (1 - floor((v(code) + 0.5) / 8))
bt2   t2    0     v = 3.3 * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt1   t1    0     v = 3.3 * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt0   t0    0     v = 3.3 * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))

* full-wave current through the string
bfw   0     top   i = max(v(in) - v(vcm), 0) / 10k

* 15 segments of 40 ohm above a 9680 ohm main part
rseg15  top     tap14   40
rseg14  tap14   tap13   40
rseg13  tap13   tap12   40
rseg12  tap12   tap11   40
rseg11  tap11   tap10   40
rseg10  tap10   tap9    40
rseg9   tap9    tap8    40
rseg8   tap8    tap7    40
rseg7   tap7    tap6    40
rseg6   tap6    tap5    40
rseg5   tap5    tap4    40
rseg4   tap4    tap3    40
rseg3   tap3    tap2    40
rseg2   tap2    tap1    40
rseg1   tap1    tap0    40
rmain   tap0    vcm     9680

* ideal tree, one level per bit
bl0_0   l1_0    0       v = v(t0) > 1.65 ? v(tap1) : v(tap0)
bl0_1   l1_1    0       v = v(t0) > 1.65 ? v(tap3) : v(tap2)
bl0_2   l1_2    0       v = v(t0) > 1.65 ? v(tap5) : v(tap4)
bl0_3   l1_3    0       v = v(t0) > 1.65 ? v(tap7) : v(tap6)
bl0_4   l1_4    0       v = v(t0) > 1.65 ? v(tap9) : v(tap8)
bl0_5   l1_5    0       v = v(t0) > 1.65 ? v(tap11) : v(tap10)
bl0_6   l1_6    0       v = v(t0) > 1.65 ? v(tap13) : v(tap12)
bl0_7   l1_7    0       v = v(t0) > 1.65 ? v(top) : v(tap14)
bl1_0   l2_0    0       v = v(t1) > 1.65 ? v(l1_1) : v(l1_0)
bl1_1   l2_1    0       v = v(t1) > 1.65 ? v(l1_3) : v(l1_2)
bl1_2   l2_2    0       v = v(t1) > 1.65 ? v(l1_5) : v(l1_4)
bl1_3   l2_3    0       v = v(t1) > 1.65 ? v(l1_7) : v(l1_6)
bl2_0   l3_0    0       v = v(t2) > 1.65 ? v(l2_1) : v(l2_0)
bl2_1   l3_1    0       v = v(t2) > 1.65 ? v(l2_3) : v(l2_2)
bl3_0   fw      0       v = v(t3) > 1.65 ? v(l3_0) : v(l3_1)

* Tight tolerances, because the default ones end a point of the sweep up to
* 1.8 mV from its solution, three steps of the trim.
.option reltol=1e-7 vntol=1e-12

.control
dc vcode 0 15 1 vsig -0.15 0.15 0.3
.endc
.include bench/measure/trim.inc
.end

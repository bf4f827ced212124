ub_tms_1 INTA and INTB against Table I of the TMS paper, 8 ns period

* supplies, flip-flop and detector clears
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VRN rn 0 {vdd}
VRNERR rn_err 0 0

* CK rises at 4, 12, 20, 28 and 36 ns, D changes in the middle of a phase and M rises in the low phase at 18 ns
VCK ck 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)
VD d 0 pwl(0 0 6n 0 6.05n {vdd} 14n {vdd} 14.05n 0 26n 0 26.05n {vdd} 34n {vdd} 34.05n 0)
VM m 0 pwl(0 0 18n 0 18.05n {vdd})

Xdut ck d rn rn_err m vgnd vgnd vpwr vpwr q err ub_tms_1
Cq q 0 2f
Cerr err 0 2f

.control
set num_threads=1
save ck d m xdut.inta xdut.intb err

let high = @vpwr[dc]
let upper = 0.9 * high
let lower = 0.1 * high

tran 5p 36n

* A level that the case sets is judged to the end of its half phase, from 1 ns after a CK edge
* and from 1.5 ns after a D edge, since at ss_100C_1v60 D0 takes up to 0.7 ns and INTA or INTB
* then switches for about 0.3 ns against its keeper.
* A held level is judged from the edge that opens its half phase. Each previous entry is shown
* holding both values, the one left by the phase before and the one set earlier in the same phase.

* case0, M=0 CK=1 D=0, INTB held at 0 from 4 ns and at 1 after case1 from 14 ns
meas tran inta_first max v(xdut.inta) from=5n to=5.95n
meas tran intb_first max v(xdut.intb) from=4n to=5.95n
meas tran inta_second max v(xdut.inta) from=15.5n to=15.95n
meas tran intb_second min v(xdut.intb) from=14n to=15.95n
let case0 = (inta_first lt lower) & (intb_first lt lower) & (inta_second lt lower) & (intb_second gt upper)
echo "case0 = $&case0"

* case1, M=0 CK=1 D=1, INTA held at 0 after case0 from 6 ns and at 1 from 12 ns
meas tran inta_first max v(xdut.inta) from=6n to=7.95n
meas tran intb_first min v(xdut.intb) from=7.5n to=7.95n
meas tran inta_second min v(xdut.inta) from=12n to=13.95n
meas tran intb_second min v(xdut.intb) from=13n to=13.95n
let case1 = (inta_first lt lower) & (intb_first gt upper) & (inta_second gt upper) & (intb_second gt upper)
echo "case1 = $&case1"

* case2, M=0 CK=0 D=0
meas tran inta_first min v(xdut.inta) from=17n to=17.95n
meas tran intb_first max v(xdut.intb) from=17n to=17.95n
let case2 = (inta_first gt upper) & (intb_first lt lower)
echo "case2 = $&case2"

* case3, M=0 CK=0 D=1
meas tran inta_first min v(xdut.inta) from=9n to=11.95n
meas tran intb_first max v(xdut.intb) from=9n to=11.95n
let case3 = (inta_first gt upper) & (intb_first lt lower)
echo "case3 = $&case3"

* case4, M=1 CK=1 D=0
meas tran inta_first max v(xdut.inta) from=21n to=23.95n
meas tran intb_first min v(xdut.intb) from=21n to=23.95n
let case4 = (inta_first lt lower) & (intb_first gt upper)
echo "case4 = $&case4"

* case5, M=1 CK=1 D=1
meas tran inta_first max v(xdut.inta) from=29n to=31.95n
meas tran intb_first min v(xdut.intb) from=29n to=31.95n
let case5 = (inta_first lt lower) & (intb_first gt upper)
echo "case5 = $&case5"

* case6, M=1 CK=0 D=0, INTA held at 0 from 24 ns and at 1 after case7 from 34 ns
meas tran inta_first max v(xdut.inta) from=24n to=25.95n
meas tran intb_first max v(xdut.intb) from=25n to=25.95n
meas tran inta_second min v(xdut.inta) from=34n to=35.95n
meas tran intb_second max v(xdut.intb) from=35.5n to=35.95n
let case6 = (inta_first lt lower) & (intb_first lt lower) & (inta_second gt upper) & (intb_second lt lower)
echo "case6 = $&case6"

* case7, M=1 CK=0 D=1, INTB held at 0 after case6 from 26 ns and at 1 from 32 ns
meas tran inta_first min v(xdut.inta) from=27.5n to=27.95n
meas tran intb_first max v(xdut.intb) from=26n to=27.95n
meas tran inta_second min v(xdut.inta) from=33n to=33.95n
meas tran intb_second min v(xdut.intb) from=32n to=33.95n
let case7 = (inta_first gt upper) & (intb_first lt lower) & (inta_second gt upper) & (intb_second gt upper)
echo "case7 = $&case7"
.endc

.end

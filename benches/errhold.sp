ub_tms_1 ERR held, cleared and released by RN_ERR in both detection modes, 8 ns period

* supplies, clock and inputs
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VCK ck 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)
VD d 0 pwl 0 0 1n 0
VM m 0 pwl 0 0 1n 0
VRN rn 0 {vdd}
VRN_ERR rn_err 0 pwl 0 0 1n 0

* cell and loads
Xdut ck d rn rn_err m vgnd vgnd vpwr vpwr q err ub_tms_1
Cq q 0 2f
Cerr err 0 2f

.control
set num_threads=1
save ck d m rn_err err xdut.inta xdut.intb xdut.errn

let high = @vpwr[dc]
let half = high / 2
let above = 0.9 * high
let below = 0.1 * high
let period = 8n
let edge = 50p

* RN_ERR removal after the closing edge of the window, from CK to RN_ERR at half supply.
* The schematic resets INTA and INTB at most 191 ps after the closing edge at tt_025C_1v80 and
* 273 ps at ss_100C_1v60, both in FDM. The limit adds half of that, rounded up to 10 ps.
let release = 0
if abs(high - 1.8) < 1m
  let release = 290p
end
if abs(high - 1.6) < 1m
  let release = 410p
end

* Each cycle starts with the low phase, so CK rises 4 ns into it and falls at its end.
* M changes only while RN_ERR is low, and RN_ERR then stays low for a full cycle.

* FDM from the second cycle, one error, 20 cycles of D in the low phase, clear
let fdm_enable = period + 1n
let fdm_error = 3 * period + 5n
let fdm_clear = 24 * period + 1n

* to BDM in a low phase, which leaves BDM's error condition standing
let to_bdm = 25 * period + 1n
let bdm_enable = 26 * period + 2n

* one BDM error, 20 cycles of D in the high phase, clear
let bdm_error = 27 * period + 1n
let bdm_clear = 48 * period + 1n

* to FDM in a high phase, which leaves FDM's error condition standing
let to_fdm = 48 * period + 5n
let fdm_enable_again = 49 * period + 6n

* FDM error, clear before the closing edge, release after it
let fdm_late_error = 51 * period + 4.5n
let fdm_late_clear = 51 * period + 6.5n
let fdm_close = 52 * period + edge / 2
let fdm_release = fdm_close + release

* to BDM again, BDM error, clear before the closing edge, release after it
let bdm_again_clear = 54 * period + 1n
let to_bdm_again = 54 * period + 2n
let bdm_enable_again = 55 * period + 3n
let bdm_late_error = 56 * period + 0.5n
let bdm_late_clear = 56 * period + 2.5n
let bdm_close = 56 * period + 4n + edge / 2
let bdm_release = bdm_close + release
let stop = 58 * period

* toggle times of D, M and RN_ERR
let d_start = 0
let d_edges = vector(44) * 0
let d_edges[0] = fdm_error
let d_edges[21] = bdm_error
let k = 0
while k < 20
  let d_edges[1 + k] = (4 + k) * period + 2n
  let d_edges[22 + k] = (28 + k) * period + 6n
  let k = k + 1
end
let d_edges[42] = fdm_late_error
let d_edges[43] = bdm_late_error

let m_start = 0
compose m_edges values $&to_bdm $&to_fdm $&to_bdm_again

* The releases are timed at half supply, so their edges start half an edge earlier.
let rn_err_start = 0
let fdm_rise = fdm_release - edge / 2
let bdm_rise = bdm_release - edge / 2
compose rn_err_edges values $&fdm_enable $&fdm_clear $&bdm_enable $&bdm_clear $&fdm_enable_again $&fdm_late_clear $&fdm_rise $&bdm_again_clear $&bdm_enable_again $&bdm_late_clear $&bdm_rise

* piecewise-linear sources from the start level and the toggle times
foreach source d m rn_err
  let edges = {$source}_edges
  let level = {$source}_start
  let count = length(edges)
  let wave = vector(2 + 4 * count) * 0
  let wave[1] = level
  let i = 0
  while i < count
    let wave[2 + 4 * i] = edges[i]
    let wave[3 + 4 * i] = level
    let level = high - level
    let wave[4 + 4 * i] = edges[i] + edge
    let wave[5 + 4 * i] = level
    let i = i + 1
  end
  alter @v{$source}[pwl] = [ $&wave ]
end

* The 10 ps step also caps ngspice's time step.
tran 10p $&stop

* held, from 2 ns after each error to the clear
let fdm_fired = fdm_error + 2n
let bdm_fired = bdm_error + 2n
meas tran fdm_lowest min v(err) from=$&fdm_fired to=$&fdm_clear
meas tran bdm_lowest min v(err) from=$&bdm_fired to=$&bdm_clear
let held = fdm_lowest gt above and bdm_lowest gt above

* cleared, from high at each clear to low 1 ns before the next change of M
let fdm_cleared_at = to_bdm - 1n
let bdm_cleared_at = to_fdm - 1n
meas tran fdm_set find v(err) at=$&fdm_clear
meas tran bdm_set find v(err) at=$&bdm_clear
meas tran fdm_cleared find v(err) at=$&fdm_cleared_at
meas tran bdm_cleared find v(err) at=$&bdm_cleared_at
let cleared = fdm_set gt above and bdm_set gt above and fdm_cleared lt below and bdm_cleared lt below

* cleared under error
* The new mode's error condition must stand on INTA and INTB 1 ns after each change of M,
* and ERR must stay low from the change to the next D edge.
let bdm_standing_at = to_bdm + 1n
let fdm_standing_at = to_fdm + 1n
meas tran bdm_inta find v(xdut.inta) at=$&bdm_standing_at
meas tran bdm_intb find v(xdut.intb) at=$&bdm_standing_at
meas tran fdm_inta find v(xdut.inta) at=$&fdm_standing_at
meas tran fdm_intb find v(xdut.intb) at=$&fdm_standing_at
meas tran bdm_highest max v(err) from=$&to_bdm to=$&bdm_error
meas tran fdm_highest max v(err) from=$&to_fdm to=$&fdm_late_error
let bdm_standing = bdm_inta gt above and bdm_intb lt below
let fdm_standing = fdm_inta lt below and fdm_intb gt above
let cleared_under_error = bdm_standing and fdm_standing and bdm_highest lt below and fdm_highest lt below

* release after close
* The error must have fired, and ERR must be low with the error condition standing
* 100 ps before the closing edge, and stay low from the release on with D still.
let fdm_before_close = fdm_close - 100p
let bdm_before_close = bdm_close - 100p
meas tran fdm_late_set find v(err) at=$&fdm_late_clear
meas tran fdm_close_inta find v(xdut.inta) at=$&fdm_before_close
meas tran fdm_close_intb find v(xdut.intb) at=$&fdm_before_close
meas tran fdm_close_err find v(err) at=$&fdm_before_close
meas tran fdm_after max v(err) from=$&fdm_release to=$&bdm_again_clear
meas tran bdm_late_set find v(err) at=$&bdm_late_clear
meas tran bdm_close_inta find v(xdut.inta) at=$&bdm_before_close
meas tran bdm_close_intb find v(xdut.intb) at=$&bdm_before_close
meas tran bdm_close_err find v(err) at=$&bdm_before_close
meas tran bdm_after max v(err) from=$&bdm_release to=$&stop
let fdm_good = fdm_late_set gt above and fdm_close_inta lt below and fdm_close_intb gt above
let fdm_good = fdm_good and fdm_close_err lt below and fdm_after lt below
let bdm_good = bdm_late_set gt above and bdm_close_inta gt above and bdm_close_intb lt below
let bdm_good = bdm_good and bdm_close_err lt below and bdm_after lt below
let release_after_close = fdm_good and bdm_good

* reset of INTA and INTB after each closing edge, the later of the two at half supply
let fdm_from = fdm_close - 1n
let bdm_from = bdm_close - 1n
meas tran fdm_inta_reset trig v(ck) val=$&half td=$&fdm_from fall=1 targ v(xdut.inta) val=$&half td=$&fdm_from rise=1
meas tran fdm_intb_reset trig v(ck) val=$&half td=$&fdm_from fall=1 targ v(xdut.intb) val=$&half td=$&fdm_from fall=1
meas tran bdm_inta_reset trig v(ck) val=$&half td=$&bdm_from rise=1 targ v(xdut.inta) val=$&half td=$&bdm_from fall=1
meas tran bdm_intb_reset trig v(ck) val=$&half td=$&bdm_from rise=1 targ v(xdut.intb) val=$&half td=$&bdm_from rise=1
compose fdm_resets values $&fdm_inta_reset $&fdm_intb_reset
compose bdm_resets values $&bdm_inta_reset $&bdm_intb_reset
let reset_fdm_ps = vecmax(fdm_resets) * 1e12
let reset_bdm_ps = vecmax(bdm_resets) * 1e12
let release_ps = release * 1e12

echo "held = $&held"
echo "cleared = $&cleared"
echo "cleared_under_error = $&cleared_under_error"
if release > 0
  echo "release_after_close = $&release_after_close"
  echo "release_ps = $&release_ps"
else
  echo "no RN_ERR removal limit for a supply of $&high V"
end
echo "reset_fdm_ps = $&reset_fdm_ps"
echo "reset_bdm_ps = $&reset_bdm_ps"
.endc

.end

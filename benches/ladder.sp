ub_ladder16 delay from CK to CKD at every trim code

.include ../netlists/ub_ladder16.spice

* supplies, clock and trim bits
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VCK ck 0 pwl 0 0 100p 0 150p {vdd}
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
VT5 trim5 0 0
VT6 trim6 0 0
VT7 trim7 0 0
VT8 trim8 0 0
VT9 trim9 0 0
VT10 trim10 0 0
VT11 trim11 0 0
VT12 trim12 0 0
VT13 trim13 0 0
VT14 trim14 0 0

* ladder and load
Xladder ck trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 vgnd vgnd vpwr vpwr ckd ub_ladder16
Cload ckd 0 5f

.control
set num_threads=1
save ck ckd

let high = @vpwr[dc]
let half = high / 2
let level = 0.9 * high
let delay = vector(16) * 0
let measured = vector(16) * 0

* Stop each run once CKD has risen after the clock edge, since most codes arrive long before the end.
* The time condition keeps a CKD that starts high from ending the run at its first point.
stop when time > 150e-12 when v(ckd) > $&level

let code = 0
while code < 16

  * thermometer code
  let bit = 0
  while bit < 15
    if bit < code
      alter vt$&bit dc = $&high
    else
      alter vt$&bit dc = 0
    end
    let bit = bit + 1
  end

  * The 5 ps step also caps ngspice's time step, which keeps the delays within 1 ps of a 2 ps run.
  tran 5p 20n

  * A code counts only where CKD is low before the clock edge and rises after it.
  let before = v(ckd)[0]
  let arrival = -1
  meas tran arrival trig v(ck) val=$&half rise=1 targ v(ckd) val=$&half rise=1
  if before < half
    if arrival > 0
      let delay[code] = arrival * 1e12
      let measured[code] = 1
    end
  end
  let code = code + 1
end

* delays and steps
let codes = 0
let pairs = 0
let total = 0
let least = 0
let code = 0
while code < 16
  if measured[code]
    let codes = codes + 1
    let value = delay[code]
    set n = "$&code"
    echo "delay{$n}_ps = $&value"
    if code > 0
      if measured[code - 1]
        let rise = delay[code] - delay[code - 1]
        if pairs = 0
          let least = rise
        end
        if rise < least
          let least = rise
        end
        let total = total + rise
        let pairs = pairs + 1
      end
    end
  end
  let code = code + 1
end

echo "codes = $&codes"
if pairs > 0
  let mean = total / pairs
  echo "min_step_ps = $&least"
  echo "mean_step_ps = $&mean"
end
.endc

.end

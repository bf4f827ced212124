ub_tms_1 ERR for one D edge inside and outside the detection window, in FDM and BDM, 4 ns period

* supplies and flip-flop clear
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VRN rn 0 {vdd}

* Each case has a 16 ns slot. RN_ERR is low for its first 7 ns, D returns to its starting level at 1 ns,
* and D takes its edge at 8.4, 8.8, 9.9 or 11 ns in FDM and at 10.4, 10.8, 11.9 or 13 ns in BDM,
* that is 0.4, 0.8, 1.9 or 3 ns after the opening edge of the high phase at 8 ns or the low phase at 10 ns.
* The slots run FDM rise, FDM fall, BDM rise and BDM fall, four of each, and M rises at 128.5 ns.
VCK ck 0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)
VRNERR rn_err 0 pulse(0 {vdd} 7n 50p 50p 8.95n 16n)
VM m 0 pwl(0 0 128.5n 0 128.55n {vdd})
VD d 0 pwl(0 0
+ 8.4n 0 8.45n {vdd}
+ 17n {vdd} 17.05n 0 24.8n 0 24.85n {vdd}
+ 33n {vdd} 33.05n 0 41.9n 0 41.95n {vdd}
+ 49n {vdd} 49.05n 0 59n 0 59.05n {vdd}
+ 72.4n {vdd} 72.45n 0
+ 81n 0 81.05n {vdd} 88.8n {vdd} 88.85n 0
+ 97n 0 97.05n {vdd} 105.9n {vdd} 105.95n 0
+ 113n 0 113.05n {vdd} 123n {vdd} 123.05n 0
+ 138.4n 0 138.45n {vdd}
+ 145n {vdd} 145.05n 0 154.8n 0 154.85n {vdd}
+ 161n {vdd} 161.05n 0 171.9n 0 171.95n {vdd}
+ 177n {vdd} 177.05n 0 189n 0 189.05n {vdd}
+ 202.4n {vdd} 202.45n 0
+ 209n 0 209.05n {vdd} 218.8n {vdd} 218.85n 0
+ 225n 0 225.05n {vdd} 235.9n {vdd} 235.95n 0
+ 241n 0 241.05n {vdd} 253n {vdd} 253.05n 0)

Xdut ck d rn rn_err m vgnd vgnd vpwr vpwr q err ub_tms_1
Cq q 0 2f
Cerr err 0 2f

.control
set num_threads=1
save ck d m rn_err err

let high = @vpwr[dc]
let upper = 0.9 * high
let lower = 0.1 * high

tran 5p 256n

* A D edge before the opening edge is not seen, since the old level of DN must last 0.1 to 0.4 ns
* into the phase to flip its node against the keeper, longer than D0 delays it. The early inside
* case is therefore 0.4 ns after the opening edge. The window closes 0.3 to 0.8 ns before the
* phase ends, which puts the late outside case, 0.1 ns before the closing edge, well outside it.

let slot = 0
foreach mode fdm bdm
  let opening = 8e-9
  if slot ge 8
    let opening = 10e-9
  end
  foreach edge rise fall
    let inside = 1
    let outside = 1
    foreach position 0.4 0.8 1.9 3.0
      let start = slot * 16e-9
      let armed = start + 7.5e-9
      let change = start + opening + $position * 1e-9
      let closed = start + opening + 2.5e-9
      let finish = start + 15.95e-9

      * ERR low from the release of RN_ERR to the D edge
      meas tran before max v(err) from=$&armed to=$&change
      if before ge lower
        let inside = 0
        let outside = 0
      end

      * ERR high after the phase, or low to the end of the slot
      if $position lt 1.5
        meas tran after min v(err) from=$&closed to=$&finish
        if after le upper
          let inside = 0
        end
      else
        meas tran after max v(err) from=$&change to=$&finish
        if after ge lower
          let outside = 0
        end
      end

      let slot = slot + 1
    end
    echo "{$mode}_{$edge}_inside = $&inside"
    echo "{$mode}_{$edge}_outside = $&outside"
  end
end
.endc

.end

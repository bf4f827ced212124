ub_tms_1 ERR for one D edge inside and outside the detection window, in FDM and BDM, 4 ns period

* supplies and flip-flop clear
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VRN rn 0 {vdd}

* Each case has a 16 ns slot. RN_ERR is low for its first 7 ns and D returns to its starting level at 1 ns.
* The window is the high phase from 8 ns in FDM and the low phase from 10 ns in BDM. The slots run
* FDM rise, FDM fall, BDM rise and BDM fall, four of each, and M rises at 128.5 ns.
VCK ck 0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)
VRNERR rn_err 0 pulse(0 {vdd} 7n 50p 50p 8.95n 16n)
VM m 0 pwl(0 0 128.5n 0 128.55n {vdd})

* D0 probe, replaced by the cases' wave after the first run
VD d 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)

Xdut ck d rn rn_err m vgnd vgnd vpwr vpwr q err ub_tms_1
Cq q 0 2f
Cerr err 0 2f

.control
set num_threads=1
save ck d m rn_err err xdut.dn

let high = @vpwr[dc]
let half = high / 2
let upper = 0.9 * high
let lower = 0.1 * high
let ramp = 50p
let phase = 2n
let slot_length = 16n

* D0's delay, from the first run
* A vector made after a tran lives in that tran's plot, so all that the second run's checks read is made here.
let d0_rise = 0
let d0_fall = 0

* DN's change in each case, from the opening edge, both at half supply
* The outside cases change DN 0.5 ns before the opening edge and 0.5 ns after the closing edge.
* Each level of DN must last a while into the phase to flip INTA or INTB against its keeper, so the
* window on DN lies within the phase, and a quarter of a phase clears it at both corners. The
* first stage runs from ckd, two inverters behind CK, so the window on DN opens up to 0.5 ns
* after the clock edge at ss_100C_1v60, and the inside cases change DN 0.8 and 1.2 ns after it.
let positions = vector(4) * 0
let positions[0] = 0.8n
let positions[1] = 1.2n
let positions[2] = -0.5n
let positions[3] = phase + 0.5n

let openings = vector(16) * 0
let changes = vector(16) * 0
let falls = vector(16) * 0
let k = 0
while k lt 16
  let openings[k] = k * slot_length + 4 * phase + ramp / 2
  if k ge 8
    let openings[k] = openings[k] + phase
  end
  let changes[k] = openings[k] + positions[k % 4]
  let falls[k] = (k ge 4 and k lt 8) or k ge 12
  let k = k + 1
end

* D0 from D to DN, 50% to 50%
tran 5p 5n
meas tran d0_rise trig v(d) val=$&half rise=1 targ v(xdut.dn) val=$&half fall=1
meas tran d0_fall trig v(d) val=$&half fall=1 targ v(xdut.dn) val=$&half rise=1
let d0_rise_ps = d0_rise * 1e12
let d0_fall_ps = d0_fall * 1e12
echo "d0_rise_ps = $&d0_rise_ps"
echo "d0_fall_ps = $&d0_fall_ps"

* Each D edge leads its change of DN by the delay of its own polarity and half a ramp. The first
* case of each group finds D at the group's starting level, and the others return D to it at 1 ns.
let d_edges = vector(28) * 0
let n = 0
let k = 0
while k lt 16
  if k % 4 gt 0
    let d_edges[n] = k * slot_length + 1n
    let n = n + 1
  end
  let lead = d0_rise
  if falls[k]
    let lead = d0_fall
  end
  let d_edges[n] = changes[k] - lead - ramp / 2
  let n = n + 1
  let k = k + 1
end

* piecewise-linear D from its toggle times
let level = 0
let wave = vector(2 + 4 * n) * 0
let i = 0
while i lt n
  let wave[2 + 4 * i] = d_edges[i]
  let wave[3 + 4 * i] = level
  let level = high - level
  let wave[4 + 4 * i] = d_edges[i] + ramp
  let wave[5 + 4 * i] = level
  let i = i + 1
end
alter @vd[pwl] = [ $&wave ]

tran 5p 256n

* A figure that rests on a failed measure must read 0. A failed meas keeps the value that its
* name held before, so each name is first set to a failing level.
let found = d0_rise gt 0 and d0_fall gt 0

let slot = 0
foreach mode fdm bdm
  foreach edge rise fall
    let inside = found
    let outside = found
    let j = 0
    while j lt 4
      let start = slot * slot_length
      let armed = start + 7.1n
      let change = changes[slot]
      let closed = openings[slot] + phase + 0.5n
      let finish = start + slot_length - 50p

      * ERR low from the release of RN_ERR to the change of DN
      let before = high
      meas tran before max v(err) from=$&armed to=$&change
      if before ge lower
        let inside = 0
        let outside = 0
      end

      * ERR high after the phase, or low to the end of the slot
      if j lt 2
        let after = 0
        meas tran after min v(err) from=$&closed to=$&finish
        if after le upper
          let inside = 0
        end
      else
        let after = high
        meas tran after max v(err) from=$&change to=$&finish
        if after ge lower
          let outside = 0
        end
      end

      let slot = slot + 1
      let j = j + 1
    end
    echo "{$mode}_{$edge}_inside = $&inside"
    echo "{$mode}_{$edge}_outside = $&outside"
  end
end
.endc

.end

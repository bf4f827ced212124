ub_dutytrim_1 high and low phase at every trim code of ub_ladder16, 20 ns period

.include ../netlists/ub_ladder16.spice

* supplies, clock, mode and trim bits
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VCK ck 0 pulse(0 {vdd} 100p 50p 50p 9.95n 20n)
VLOW low 0 0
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

* ladder, trim cell and the clock mux it drives
Xladder ck trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 vgnd vgnd vpwr vpwr ckd ub_ladder16
Xtrim ck ckd low vgnd vgnd vpwr vpwr y ub_dutytrim_1
Xmux y ck vgnd vgnd vgnd vpwr vpwr x sky130_fd_sc_hd__mux2_1
Cload x 0 5f

.control
set num_threads=1
save ck ckd y

let high = @vpwr[dc]
let half = high / 2
let highs = vector(16) * 0
let lows = vector(16) * 0
let high_measured = vector(16) * 0
let low_measured = vector(16) * 0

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

  * Each run starts from the operating point with CK at the level of the measured phase, so that
  * one clock edge comes before it. The operating point lacks the charge that the ladder's stacked
  * inner nodes keep from an edge, so the first edge gave a phase 75 ps short at code 15 and
  * ss_100C_1v60, where after one edge it is within 2 ps of the fifth period.
  * The 20 ps step also caps ngspice's time step, which keeps the phases within 20 ps of a 5 ps run.

  * high phase, LOW low, CK starting high
  alter vlow dc = 0
  alter @vck[pulse] = [ $&high 0 100p 50p 50p 9.95n 20n ]
  tran 20p 20.6n
  let before = v(y)[0]
  let phase = -1
  meas tran phase trig v(y) val=$&half rise=1 targ v(y) val=$&half fall=2
  if before > half
    if phase > 0
      let highs[code] = phase * 1e12
      let high_measured[code] = 1
    end
  end

  * low phase, LOW high, CK starting low
  alter vlow dc = $&high
  alter @vck[pulse] = [ 0 $&high 100p 50p 50p 9.95n 20n ]
  tran 20p 20.6n
  let before = v(y)[0]
  let phase = -1
  meas tran phase trig v(y) val=$&half fall=1 targ v(y) val=$&half rise=2
  if before < half
    if phase > 0
      let lows[code] = phase * 1e12
      let low_measured[code] = 1
    end
  end

  let code = code + 1
end

* phases and their trend
let codes = 0
let high_falls = 1
let low_falls = 1
let code = 0
while code < 16
  set n = "$&code"
  if high_measured[code]
    let value = highs[code]
    echo "high{$n}_ps = $&value"
  else
    let high_falls = 0
  end
  if low_measured[code]
    let value = lows[code]
    echo "low{$n}_ps = $&value"
  else
    let low_falls = 0
  end
  if high_measured[code] & low_measured[code]
    let codes = codes + 1
  end
  if code > 0
    if highs[code] >= highs[code - 1]
      let high_falls = 0
    end
    if lows[code] >= lows[code - 1]
      let low_falls = 0
    end
  end
  let code = code + 1
end

echo "codes = $&codes"
echo "high_falls = $&high_falls"
echo "low_falls = $&low_falls"
.endc

.end

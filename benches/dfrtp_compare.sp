ub_tms_1 against sky130_fd_sc_hd__dfrtp_1, clock-to-Q, leakage, energy per cycle and setup

* benches/dfrtp_compare.py puts the models, both cells and the parameters vdd, ramp, load,
* setup_ck_ramp, setup_d_ramp and degrade after this line

.param period = 5n
.param start = 1n
.param cycles = 8
.csparam period = {period}
.csparam start = {start}
.csparam cycles = {cycles}

* setup runs, the edges of their clock and the limits and halvings of the bisection
.param first_edge = 1.5n
.param falling_edge = 2.5n
.param setup_edge = 5.5n
.param setup_stop = 7n
.param setup_long = 2n
.param setup_short = -0.5n
.param steps = 12
.csparam setup_edge = {setup_edge}
.csparam setup_stop = {setup_stop}
.csparam setup_long = {setup_long}
.csparam setup_short = {setup_short}
.csparam steps = {steps}
.csparam setup_d_ramp = {setup_d_ramp}
.csparam degrade = {degrade}

* inputs, ub_tms_1 in FDM with D moving halfway through the low phase of CK
* A source's dc value is its level for leakage, and its waveform is the one for the transient.
VCK ck 0 dc 0 pulse(0 {vdd} {start} {ramp} {ramp} {period / 2 - ramp} {period})
VRN rn 0 dc {vdd} pwl(0 0 {start / 2} 0 {start / 2 + ramp} {vdd})
VD d_toggle 0 dc {vdd} pulse(0 {vdd} {start + 0.75 * period - ramp / 2} {ramp} {ramp} {period - ramp} {2 * period})
VDI d_idle 0 0
VM m 0 0

* each cell on its own supply, D idle low or toggling every cycle
Vtms_idle pwr_tms_idle 0 {vdd}
Vtms_toggle pwr_tms_toggle 0 {vdd}
Vff_idle pwr_ff_idle 0 {vdd}
Vff_toggle pwr_ff_toggle 0 {vdd}
Xtms_idle ck d_idle rn rn m 0 0 pwr_tms_idle pwr_tms_idle q_tms_idle err_tms_idle ub_tms_1
Xtms_toggle ck d_toggle rn rn m 0 0 pwr_tms_toggle pwr_tms_toggle q_tms_toggle err_tms_toggle ub_tms_1
Xff_idle ck d_idle rn 0 0 pwr_ff_idle pwr_ff_idle q_ff_idle sky130_fd_sc_hd__dfrtp_1
Xff_toggle ck d_toggle rn 0 0 pwr_ff_toggle pwr_ff_toggle q_ff_toggle sky130_fd_sc_hd__dfrtp_1
Ctms_idle q_tms_idle 0 {load}
Ctms_toggle q_tms_toggle 0 {load}
Cff_idle q_ff_idle 0 {load}
Cff_toggle q_ff_toggle 0 {load}

* setup, one cell for each edge of D, with D low or high at the first edge of CK
* The bisection places the D edges before each run.
VCKS ck_setup 0 pwl(0 0 {first_edge - setup_ck_ramp / 2} 0 {first_edge + setup_ck_ramp / 2} {vdd}
+ {falling_edge - setup_ck_ramp / 2} {vdd} {falling_edge + setup_ck_ramp / 2} 0
+ {setup_edge - setup_ck_ramp / 2} 0 {setup_edge + setup_ck_ramp / 2} {vdd})
Vtms_rise d_tms_rise 0 pwl(0 0 1 0)
Vtms_fall d_tms_fall 0 pwl(0 {vdd} 1 {vdd})
Vff_rise d_ff_rise 0 pwl(0 0 1 0)
Vff_fall d_ff_fall 0 pwl(0 {vdd} 1 {vdd})
Vsetup pwr_setup 0 {vdd}
Xtms_rise ck_setup d_tms_rise rn rn m 0 0 pwr_setup pwr_setup q_tms_rise err_tms_rise ub_tms_1
Xtms_fall ck_setup d_tms_fall rn rn m 0 0 pwr_setup pwr_setup q_tms_fall err_tms_fall ub_tms_1
Xff_rise ck_setup d_ff_rise rn 0 0 pwr_setup pwr_setup q_ff_rise sky130_fd_sc_hd__dfrtp_1
Xff_fall ck_setup d_ff_fall rn 0 0 pwr_setup pwr_setup q_ff_fall sky130_fd_sc_hd__dfrtp_1
Ctms_rise q_tms_rise 0 {load}
Ctms_fall q_tms_fall 0 {load}
Cff_rise q_ff_rise 0 {load}
Cff_fall q_ff_fall 0 {load}

* An operating point leaves a holding latch at its midpoint, where it draws microamps.
* The nodesets put Q low in the idle cells and high in the toggling ones, with ERR low.
* ub_tms_1's are on its ports only, since its internal nets change with the circuit and ngspice stops on a missing one.
* At the start of the transient RN is low, which clears both latches whatever the nodesets say.
.nodeset v(q_tms_idle)=0 v(err_tms_idle)=0
.nodeset v(q_tms_toggle)={vdd} v(err_tms_toggle)=0
.nodeset v(q_ff_idle)=0 v(xff_idle.a_1108_47#)=0 v(xff_idle.a_1283_21#)={vdd}
.nodeset v(q_ff_toggle)={vdd} v(xff_toggle.a_1108_47#)={vdd} v(xff_toggle.a_1283_21#)=0

.control
set num_threads=1

let supply = @vtms_idle[dc]
let half = supply / 2
let first = start + 2 * period
let last = first + cycles * period
let rising = start + 3 * period
let falling = start + 4 * period

* leakage, two rounds with D swapped between the idle and the toggling cells
foreach round 1 2
  if $round = 2
    alter vdi dc = $&supply
    alter vd dc = 0
  end
  op
  foreach cell tms ff
    foreach activity idle toggle
      let watts = -i(v{$cell}_{$activity}) * supply * 1e12
      let data = v(d_{$activity})
      let level = v(q_{$cell}_{$activity})
      echo "{$cell}_{$activity}{$round}_leakage_pw = $&watts"
      echo "{$cell}_{$activity}{$round}_d_v = $&data"
      echo "{$cell}_{$activity}{$round}_q_v = $&level"
    end
  end
end
alter vdi dc = 0

* clock-to-Q and energy, after two cycles that settle the start
tran 10p $&last
foreach cell tms ff
  foreach activity idle toggle
    meas tran charge integ i(v{$cell}_{$activity}) from=$&first to=$&last
    let energy = -charge * supply / cycles * 1e15
    echo "{$cell}_{$activity}_energy_fj = $&energy"
  end
  meas tran rise trig v(ck) val=$&half td=$&rising rise=1 targ v(q_{$cell}_toggle) val=$&half td=$&rising rise=1
  meas tran fall trig v(ck) val=$&half td=$&falling rise=1 targ v(q_{$cell}_toggle) val=$&half td=$&falling fall=1
  let rise_ps = rise * 1e12
  let fall_ps = fall * 1e12
  echo "{$cell}_rise_ps = $&rise_ps"
  echo "{$cell}_fall_ps = $&fall_ps"
  meas tran idle_peak max v(q_{$cell}_idle) from=$&first to=$&last
  echo "{$cell}_idle_q_peak_v = $&idle_peak"
end

* D moves outside the FDM window, so no error may fire
meas tran idle_flag max v(err_tms_idle)
meas tran toggle_flag max v(err_tms_toggle)
echo "tms_idle_err_peak_v = $&idle_flag"
echo "tms_toggle_err_peak_v = $&toggle_flag"

* setup by bisection on the time from the D edge to the second CK edge, both at 50%
* The first trial has a long setup and gives the reference clock-to-Q, and the second has D after CK.
* A trial passes when Q takes the new level within 1 + degrade times the reference.
* The search keeps its vectors in the const plot, since each tran makes a new plot and hides those of the last.
setplot const
let target_rise = 1
let target_fall = 0
foreach cell tms ff
  foreach edge rise fall
    let pass_{$cell}_{$edge} = setup_long
    let fail_{$cell}_{$edge} = setup_short
    let trial_{$cell}_{$edge} = 0
    let reference_{$cell}_{$edge} = 0
  end
end
let early = 0
let late = 0
let final = 0
let captured = 0
let verdict = 0
let delay = 0
let trial_ps = 0
let delay_ps = 0
let round = 0
while round lt steps + 2
  foreach cell tms ff
    foreach edge rise fall
      if round = 0
        let trial_{$cell}_{$edge} = setup_long
      else
        if round = 1
          let trial_{$cell}_{$edge} = setup_short
        else
          let trial_{$cell}_{$edge} = (pass_{$cell}_{$edge} + fail_{$cell}_{$edge}) / 2
        end
      end
    end
    let early = setup_edge - trial_{$cell}_rise - setup_d_ramp / 2
    let late = early + setup_d_ramp
    alter @v{$cell}_rise[pwl] = [ 0 0 $&early 0 $&late $&supply ]
    let early = setup_edge - trial_{$cell}_fall - setup_d_ramp / 2
    let late = early + setup_d_ramp
    alter @v{$cell}_fall[pwl] = [ 0 $&supply $&early $&supply $&late 0 ]
  end
  tran 10p $&setup_stop
  foreach cell tms ff
    foreach edge rise fall
      let final = v(q_{$cell}_{$edge})[length(time) - 1]
      let captured = abs(final / supply - target_{$edge}) lt 0.5
      let delay = 0
      * Q's last crossing counts, so that a glitch ahead of it does not pass for a delay.
      if captured
        meas tran clock_to_q trig v(ck_setup) val=$&half rise=2 targ v(q_{$cell}_{$edge}) val=$&half $edge=last
        let delay = clock_to_q
      end
      if round = 0
        let reference_{$cell}_{$edge} = delay
      end
      * Comparisons are written lt and le, since < and > redirect a control line, and an if line
      * does not expand {$cell}, so the verdict is made by let.
      let verdict = captured and (delay le (1 + degrade) * reference_{$cell}_{$edge})
      if verdict
        let pass_{$cell}_{$edge} = trial_{$cell}_{$edge}
      else
        let fail_{$cell}_{$edge} = trial_{$cell}_{$edge}
      end
      let trial_ps = trial_{$cell}_{$edge} * 1e12
      let delay_ps = delay * 1e12
      echo "setup_{$cell}_{$edge} $&trial_ps $&captured $&delay_ps"
    end
  end
  let round = round + 1
end

let period_ns = period * 1e9
echo "period_ns = $&period_ns"
echo "cycles = $&cycles"
.endc

.end

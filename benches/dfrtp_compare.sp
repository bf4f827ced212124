ub_tms_1 against sky130_fd_sc_hd__dfrtp_1, clock-to-Q, leakage and energy per cycle

* benches/dfrtp_compare.py puts the models, both cells and the parameters vdd, ramp and load after this line

.param period = 5n
.param start = 1n
.param cycles = 8
.csparam period = {period}
.csparam start = {start}
.csparam cycles = {cycles}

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

* An operating point leaves a holding latch at its midpoint, where it draws microamps.
* The nodesets put Q low in the idle cells and high in the toggling ones, with ERR low.
* At the start of the transient RN is low, which clears both latches whatever the nodesets say.
.nodeset v(q_tms_idle)=0 v(xtms_idle.s1)={vdd} v(xtms_idle.sf)={vdd} v(xtms_idle.errn)={vdd} v(err_tms_idle)=0
.nodeset v(q_tms_toggle)={vdd} v(xtms_toggle.s1)=0 v(xtms_toggle.sf)=0 v(xtms_toggle.errn)={vdd} v(err_tms_toggle)=0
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

let period_ns = period * 1e9
echo "period_ns = $&period_ns"
echo "cycles = $&cycles"
.endc

.end

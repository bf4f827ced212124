ub_tms_1 keepers of INTA, INTB and ERR_N over four idle periods with the clock stopped, 8 ns period

* supplies and flip-flop clear
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VRN rn 0 {vdd}

* clock and inputs, set in the control block
VCK ck 0 pwl 0 0 1n 0
VD d 0 pwl 0 0 1n 0
VM m 0 pwl 0 0 1n 0
VRN_ERR rn_err 0 pwl 0 0 1n 0

* breakpoints that keep the steps short through the runs, driving nothing
VPACE pace 0 pwl 0 0 1n 0

* cell and loads
Xdut ck d rn rn_err m vgnd vgnd vpwr vpwr q err ub_tms_1
Cq q 0 2f
Cerr err 0 2f

.control
set num_threads=1
save ck d m rn_err err xdut.inta xdut.intb xdut.errn

let high = @vpwr[dc]
let period = 8n
let edge = 50p
let idle = 1000u

* Four runs of the clock, each ending in an idle with every input still. The clock starts low,
* and each run toggles it from its first edge every half period, the last toggle stopping it.
* The toggle counts stop it high after runs 0 and 1 and low after runs 2 and 3.
*   idle 0  FDM, CK high, D low   case 0  ERR_N high
*   idle 1  FDM, CK high, D high  case 1  ERR_N low
*   idle 2  BDM, CK low, D low    case 6  ERR_N high
*   idle 3  BDM, CK low, D high   case 7  ERR_N low
* RN_ERR is high in every idle. ERR_N idles high where D has been still since RN_ERR rose, and
* low after the D rise that takes each mode from its first idle to its second, which comes
* 0.8 ns into a window and flags an error.
compose toggles values 7 8 9 8
let run_start = vector(4) * 0
let idle_start = vector(4) * 0
let idle_end = vector(4) * 0
let ck_edges = vector(length(toggles) * mean(toggles)) * 0
let start = period / 2
let n = 0
let p = 0
while p < 4
  let run_start[p] = start
  let i = 0
  while i < toggles[p]
    let ck_edges[n] = start + i * period / 2
    let n = n + 1
    let i = i + 1
  end
  let idle_start[p] = ck_edges[n - 1] + edge
  let idle_end[p] = idle_start[p] + idle
  let start = idle_end[p]
  let p = p + 1
end

* run 0, FDM with RN_ERR released in the second low phase
let enable = run_start[0] + 5n

* run 1, the FDM error, D rising 0.8 ns into the first high phase
let fdm_error = run_start[1] + 4.8n

* run 2, to BDM as in the errhold bench, with RN_ERR low from before the change of M
* to one and a half cycles after it, and D falling in a high phase
let clear = run_start[2] + 1n
let to_bdm = run_start[2] + 2n
let d_low = run_start[2] + 5n
let enable_bdm = run_start[2] + 13n

* run 3, the BDM error, D rising 0.8 ns into the first low phase
let bdm_error = run_start[3] + 4.8n

let d_edges = vector(3) * 0
let d_edges[0] = fdm_error
let d_edges[1] = d_low
let d_edges[2] = bdm_error
let m_edges = vector(2) * 0
let m_edges[0] = to_bdm
let m_edges[1] = idle_end[3]
let rn_err_edges = vector(3) * 0
let rn_err_edges[0] = enable
let rn_err_edges[1] = clear
let rn_err_edges[2] = enable_bdm

* piecewise-linear sources from toggle times, every source starting low
* A vector of one toggle is a scalar that the loop cannot index, so M falls again at the end of
* the last idle, which also puts a sample there. The waves go in as vectors, since text
* substitution rounds the edge times after the first idle into one another.
foreach source ck d m rn_err
  let edges = {$source}_edges
  let count = length(edges)
  let wave = vector(2 + 4 * count) * 0
  let level = 0
  let i = 0
  while i < count
    let wave[2 + 4 * i] = edges[i]
    let wave[3 + 4 * i] = level
    let level = high - level
    let wave[4 + 4 * i] = edges[i] + edge
    let wave[5 + 4 * i] = level
    let i = i + 1
  end
  alter @v{$source}[pwl] = wave
end

* step control
* VPACE has a corner every 10 ps from the start of each run to 5 ns into its idle, since ngspice
* cuts its step at every breakpoint. Those corners resolve the edges and the settling after the
* clock stops as finely as a 5 ps ceiling would, and the 1 us ceiling sets the step in the rest.
let gap = 10p
let marks = floor((idle_start + 5n - run_start) / gap)
let total = 0
let p = 0
while p < 4
  let total = total + marks[p]
  let p = p + 1
end
let pace = vector(2 + 2 * total) * 0
let k = 1
let p = 0
while p < 4
  let i = 0
  while i < marks[p]
    let pace[2 * k] = run_start[p] + i * gap
    let k = k + 1
    let i = i + 1
  end
  let p = p + 1
end
alter @vpace[pwl] = pace

let stop = idle_end[3] + period / 2
tran 5p $&stop 0 1u

* idle time, zero for an idle that the run does not reach or in which an input moves
* by 1 % of the supply
let shortest = idle
let p = 0
while p < 4
  let outside = (time lt idle_start[p]) | (time gt idle_end[p])
  let span = idle_end[p] - idle_start[p]
  if vecmax(time) lt idle_end[p]
    let span = 0
  end
  foreach source ck d m rn_err
    let moved = vecmax(v({$source}) - 10 * outside) - vecmin(v({$source}) + 10 * outside)
    if moved ge 0.01 * high
      let span = 0
    end
  end
  if span lt shortest
    let shortest = span
  end
  let p = p + 1
end
let idle_us = shortest * 1e6
echo "idle_us = $&idle_us"

* droop over the idles in which each node floats
* A floating node is judged against the rail that it should hold rather than its level at the
* start of the idle, so that an idle entered at the wrong level reads as a large droop.
* Codes per idle are 2 floating high, 1 floating low and 0 driven.
*   INTA floats high in idle 1 and low in idle 2, and is driven in idles 0 and 3
*   INTB floats low in idle 0 and high in idle 3, and is driven in idles 1 and 2
*   ERR_N floats in all four, high in idles 0 and 2 and low in idles 1 and 3
compose inta_float values 0 2 1 0
compose intb_float values 1 0 0 2
compose errn_float values 2 1 2 1
foreach node inta intb errn
  let float = {$node}_float
  let worst = 0
  let p = 0
  while p < 4
    let outside = (time lt idle_start[p]) | (time gt idle_end[p])
    let lowest = vecmin(v(xdut.{$node}) + 10 * outside)
    let highest = vecmax(v(xdut.{$node}) - 10 * outside)
    let change = 0
    if float[p] eq 2
      let change = high - lowest
    end
    if float[p] eq 1
      let change = highest
    end
    if change gt worst
      let worst = change
    end
    let p = p + 1
  end
  let droop = 100 * worst / high
  echo "{$node}_droop_pct = $&droop"
end
.endc

.end

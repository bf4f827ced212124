ub_tms_1 forward-mode coverage, one D edge swept across the CK rise for each D edge, D slew and CK slew

* supplies, clear and mode
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VRN rn 0 {vdd}
VM m 0 0

* Slews are 20% to 80%, as in the kit's Liberty, so a ramp from rail to rail lasts slew / 0.6.
* CK rises at 0.3 ns and at 2.8 ns (50% points). The first edge samples D's old level, and
* RN_ERR is released 0.5 ns after the short first high phase. CK stays high after the second
* edge. The control section sets both slews and D's edge for each point.
VCK ck 0 pwl(0 0 0.26n 0 0.34n {vdd} 0.86n {vdd} 0.94n 0 2.76n 0 2.84n {vdd})
VRNERR rn_err 0 pwl(0 0 1.4n 0 1.45n {vdd})
VD d 0 pwl(0 0 1n 0 1.1n {vdd})

Xdut ck d rn rn_err m vgnd vgnd vpwr vpwr q err ub_tms_1
Cq q 0 2f
Cerr err 0 2f

.control
set num_threads=1
save q err

* A point is covered where Q ends at D's new level or ERR is high, 2.5 ns after the later of the
* CK rise and D's edge. A 1.5 ns ramp at ss_100C_1v60 needs more than 1.6 ns there, and the rest
* is kept for the extracted cell. The coarse sweep runs from 0.8 ns before the CK rise to 0.2 ns
* after it, at least 0.18 ns beyond every boundary found, and each boundary is then bisected
* twice, to 5 ps.
let high = @vpwr[dc]
let upper = 0.9 * high
let lower = 0.1 * high
let points = 51
let step = 20p
let first = 0.8n
let qright = vector(51) * 0
let errhigh = vector(51) * 0
let probe = 0
let probe_q = 0
let probe_err = 0
let qend = 0
let errend = 0
let last = 0
let stop = 0
let right_end = 0
let wrong_end = 0
let high_end = 0
let low_end = 0
let qfail = 0
let errfail = 0
let setup = 0
let detect = 0
let covered = 1
let least_ps = 1e15

foreach rising 1 0
  set edge = fall
  if $rising eq 1
    set edge = rise
  end
  let from = high * (1 - $rising)
  let to = high * $rising
  foreach dslew 10p 1.5n
    set dname = slow
    if $dslew eq 10p
      set dname = sharp
    end
    let dramp = $dslew / 0.6
    foreach ckslew 50p 300p
      set ckname = ckslow
      if $ckslew eq 50p
        set ckname = ckfast
      end
      let ckramp = $ckslew / 0.6
      let rise1 = 0.3n - ckramp / 2
      let top1 = 0.3n + ckramp / 2
      let fall1 = 0.9n - ckramp / 2
      let bottom1 = 0.9n + ckramp / 2
      let rise2 = 2.8n - ckramp / 2
      let top2 = 2.8n + ckramp / 2
      alter @vck[pwl] = [ 0 0 $&rise1 0 $&top1 $&high $&fall1 $&high $&bottom1 0 $&rise2 0 $&top2 $&high ]

      let phase = 0
      let k = 0
      let round = 0
      let missed = 0
      let bounded = 0
      while phase lt 3

        * next point
        if phase eq 0
          let probe = first - k * step
        end
        if phase eq 1
          let probe = (right_end + wrong_end) / 2
        end
        if phase eq 2
          let probe = (high_end + low_end) / 2
        end
        let dstart = 2.8n - probe - dramp / 2
        let dstop = dstart + dramp
        alter @vd[pwl] = [ 0 $&from $&dstart $&from $&dstop $&to ]
        let stop = 5.3n
        if probe lt 0
          let stop = 5.3n - probe
        end
        tran 20p $&stop 0 40p
        let last = length(time) - 1
        let qend = v(q)[last]
        let errend = v(err)[last]
        let probe_q = 0
        if $rising eq 1
          if qend ge upper
            let probe_q = 1
          end
        else
          if qend le lower
            let probe_q = 1
          end
        end
        let probe_err = 0
        if errend ge upper
          let probe_err = 1
        end
        destroy all
        if probe_q + probe_err eq 0
          let missed = missed + 1
        end

        * coarse sweep, then its boundaries: the first point from the early end without
        * Q right and the first from the late end without ERR high
        let current = phase
        if current eq 0
          let qright[k] = probe_q
          let errhigh[k] = probe_err
          let k = k + 1
          if k eq points
            let qfail = -1
            let k = 0
            while k lt points
              if qright[k] eq 0
                let qfail = k
                break
              end
              let k = k + 1
            end
            let errfail = -1
            let k = points - 1
            while k ge 0
              if errhigh[k] eq 0
                let errfail = k
                break
              end
              let k = k - 1
            end
            let phase = 3
            if qfail ge 1
              if errfail ge 0
                if errfail le points - 2
                  let bounded = 1
                  let right_end = first - (qfail - 1) * step
                  let wrong_end = right_end - step
                  let high_end = first - (errfail + 1) * step
                  let low_end = high_end + step
                  let phase = 1
                end
              end
            end
          end
        end

        * setup, the latest D edge with Q right
        if current eq 1
          if probe_q eq 1
            let right_end = probe
          else
            let wrong_end = probe
          end
          let round = round + 1
          if round eq 2
            let round = 0
            let phase = 2
          end
        end

        * offset, the earliest D edge with ERR high
        if current eq 2
          if probe_err eq 1
            let high_end = probe
          else
            let low_end = probe
          end
          let round = round + 1
          if round eq 2
            let phase = 3
          end
        end
      end

      * a boundary outside the sweep leaves the case uncovered
      let setup = 1
      let detect = -1
      if bounded eq 1
        let setup = right_end
        let detect = high_end
      else
        let covered = 0
      end
      let setup_ps = floor(setup * 1e12 + 0.5)
      let offset_ps = floor(detect * 1e12 + 0.5)
      let margin_ps = offset_ps - setup_ps
      if missed gt 0
        let covered = 0
      end
      if margin_ps lt 25
        let covered = 0
      end
      if margin_ps lt least_ps
        let least_ps = margin_ps
      end
      echo "{$edge}_{$dname}_{$ckname}_setup_ps = $&setup_ps"
      echo "{$edge}_{$dname}_{$ckname}_offset_ps = $&offset_ps"
      echo "{$edge}_{$dname}_{$ckname}_margin_ps = $&margin_ps"
      echo "{$edge}_{$dname}_{$ckname}_missed = $&missed"
    end
  end
end

echo "least_margin_ps = $&least_ps"
echo "covered = $&covered"
.endc

.end

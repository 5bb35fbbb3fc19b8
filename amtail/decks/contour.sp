* Amtail setup-hold contour: @CELL@ @CORNER@ captured @CAPTURED@
.lib @MODELS@ mos_@PROCESS@
.include @NETLIST@
.temp @TEMP@
.options num_threads=1

VDD vdd 0 @VDD@
VSS vss 0 0
VCLK clk 0 pwl(0 0 1 0)
VDATA data 0 pwl(0 0 1 0)
@HELD@
XDUT @PORTS@ @CELL@
@LOADS@
.save v(@OUTPUT@)

.control
set noinit

* deck settings
let vdd = @VDD@
let cap = @CAPTURED@
let tc = @CLOCK_RAMP@
let td = @DATA_RAMP@
let fc = @CLOCK_FRACTION@
let fd1 = @DATA_FRACTION_1@
let fd2 = @DATA_FRACTION_2@
let qhalf = @OUTPUT_THRESHOLD@
let relax = @RELAX@
let chigh = @CLOCK_HIGH@
let clow = @CLOCK_LOW@
let push = @PUSHOUT@
let settle = @SETTLE@
let final = @FINAL_LEVEL@
let tol = @TOLERANCE@
let maxstep = @MAX_STEPS@
let maxexp = @MAX_EXPANSIONS@
let maxeval = @MAX_EVALUATIONS@
let tstep = @STEP@
let offset = @ANCHOR_OFFSET@
let dry = @DRY@
let clampf = @SPLIT_CLAMP@
let closef = @SPLIT_CLOSE@
let cref = @FIRST_REFERENCE@

* levels of the data pulse
let base = vdd*(1 - cap)
let peak = vdd*cap

* named states
@STATES@

* Task flags are 1 where the split may come from the push-out of the two ends (secant), where the bracket
* was carried from another corner (scale), and where a bracket that misses widens (widen).
let ntask = @NTASK@
@TASKS@

* state
let dref = 0
let mode = mode_reference
let k = 0
let lo = 0
let hi = 0
let width = 0
let known = 0
let expand = 0
let steps = 0
let s0 = 0
let h0 = 0
let ds = 0
let dh = 0
let anchor_done = 0
let anchor_s = 0
let anchor_h = 0
let s_ind = @S_IND@
let h_ind = @H_IND@
let neval = 0
let running = 1
let u = 0
let limit = 0
let ratio = 1
let split = 0
let late = 0
let dlo = -1
let dhi = -1
let lok = 0
let hok = 0
let wlo = 1
let whi = 1
let lastside = 0
let anchor_delay = -1
let anchor_late = 0

* An unreadable limit ends the loop at once, because ngspice takes a condition it cannot
* evaluate as false.
while running > 0 and neval < maxeval

  * choose the point
  if mode = mode_reference
    let s = relax
    let h = relax
  end
  if mode = mode_anchor
    let s = anchor_s
    let h = anchor_h
  end
  if mode = mode_outer_end
    let u = hi
  end
  if mode = mode_inner_end
    let u = lo
  end
  let split = 0
  if mode = mode_split
    let u = (lo + hi)/2
    * Regula falsi with the Illinois weights on the reciprocal of the push-out beyond the reference,
    * which is close to linear in the skew near the contour. It needs the fail end captured late and
    * the pass end later than the reference.
    if t_secant[k] > 0 and lok > 0 and hok > 0 and dhi > dref
      let gl = -1/(limit - dref)
      let ga = (-1/(dlo - dref) - gl)*wlo
      let gb = (-1/(dhi - dref) - gl)*whi
      let u = (lo*gb - hi*ga)/(gb - ga)
      let reach = abs(ds)
      if abs(dh) > reach
        let reach = abs(dh)
      end
      let tolu = tol/reach
      let cl = clampf*tolu
      if cl > (hi - lo)/2
        let cl = (hi - lo)/2
      end
      if u < lo + cl
        let u = lo + cl
      end
      if u > hi - cl
        let u = hi - cl
      end
      * A split near the pass end moves in to where a failure closes the bracket. Near the fail end it
      * stays at the clamp, because a pass there far from the fail end would be written beyond the
      * crossing.
      let cw = closef*tolu
      if hi - u < cw and u - lo > cw
        let u = hi - cw
      end
      let split = 1
    end
  end
  if mode = mode_outer_end or mode = mode_inner_end or mode = mode_split
    let s = s0 + u*ds
    let h = h0 + u*dh
  end

  * timeline of this evaluation
  let tp0 = tc
  let tp50 = tp0 + fc*tc
  let tf0 = tp0 + tc + chigh
  let tlow = tf0 + tc
  let tmin = tp50 + relax
  if tlow > tmin
    let tmin = tlow
  end
  let tc50 = tmin + s + fd1*td
  if tlow + clow + fc*tc > tc50
    let tc50 = tlow + clow + fc*tc
  end
  let tc0 = tc50 - fc*tc
  let a1 = tc50 - s - fd1*td
  let a2 = tc50 + h - fd2*td
  let tlast = tc0 + tc
  if a2 + td > tlast
    let tlast = a2 + td
  end
  * The reference stops two steps after its data pulse ends, because the output settled long before,
  * and never before the clock edge ends.
  if mode = mode_reference
    let tend = a2 + td + 2*tstep
    if tc0 + tc > tend
      let tend = tc0 + tc
    end
  else
    let tend = tlast + settle*dref
  end
  * "timestep too small" when the stop time falls on a multiple of half a step
  let tend = (ceil(tend/tstep) + 0.37)*tstep

  * clock with its preparatory cycle
  let pc = vector(14)
  let pc[0] = 0
  let pc[1] = 0
  let pc[2] = tp0
  let pc[3] = 0
  let pc[4] = tp0 + tc
  let pc[5] = vdd
  let pc[6] = tf0
  let pc[7] = vdd
  let pc[8] = tf0 + tc
  let pc[9] = 0
  let pc[10] = tc0
  let pc[11] = 0
  let pc[12] = tc0 + tc
  let pc[13] = vdd
  alter @vclk[pwl] = pc

  * data pulse, a runt triangle where its ramps overlap
  if a2 > a1 + td
    let pd = vector(12)
    let pd[0] = 0
    let pd[1] = base
    let pd[2] = a1
    let pd[3] = base
    let pd[4] = a1 + td
    let pd[5] = peak
    let pd[6] = a2
    let pd[7] = peak
    let pd[8] = a2 + td
    let pd[9] = base
    let pd[10] = tend
    let pd[11] = base
  else
    let level = (td + a2 - a1)/(2*td)
    if level*td > 1e-15
      let pd = vector(10)
      let pd[0] = 0
      let pd[1] = base
      let pd[2] = a1
      let pd[3] = base
      let pd[4] = a1 + level*td
      let pd[5] = base + level*(peak - base)
      let pd[6] = a2 + td
      let pd[7] = base
      let pd[8] = tend
      let pd[9] = base
    else
      let pd = vector(4)
      let pd[0] = 0
      let pd[1] = base
      let pd[2] = tend
      let pd[3] = base
    end
  end
  alter @vdata[pwl] = pd

  * simulate
  if dry = dry_transient
    tran $&tstep $&tend
    let last = length(time) - 1
    let tsim = time[last]
    let short = 0
    if tsim < tend - tstep/2
      let short = 1
    end
    let fin = v(@OUTPUT@)[last]
    meas tran qstart find v(@OUTPUT@) at=$&tc50
    meas tran qtop max v(@OUTPUT@) from=$&tc50 to=$&tend
    meas tran qbottom min v(@OUTPUT@) from=$&tc50 to=$&tend
    let crossed = 0
    if cap > 0 and qtop > qhalf
      let crossed = 1
      meas tran tq when v(@OUTPUT@)=$&qhalf rise=1 td=$&tc50
    end
    if cap < 1 and qbottom < qhalf
      let crossed = 1
      meas tran tq when v(@OUTPUT@)=$&qhalf fall=1 td=$&tc50
    end
    let delay = -1
    if crossed > 0
      let delay = tq - tc50
    end
    let qs = qstart
    set r_tsim = "$&tsim"
    set r_fin = "$&fin"
    set r_delay = "$&delay"
    set r_qs = "$&qs"
    set r_short = "$&short"
    setplot const
    destroy all
    let tsim = $r_tsim
    let fin = $r_fin
    let delay = $r_delay
    let qs = $r_qs
    let short = $r_short
    if short > 0
      echo "AMTAIL_ERROR transient stopped at $&tsim of $&tend"
      quit 1
    end
    let startgap = qs - base
    if startgap < 0
      let startgap = -startgap
    end
    if startgap > final*vdd
      echo "AMTAIL_ERROR preparatory cycle left the output at $&qs"
      quit 1
    end
  else
    let npd = length(pd)
    echo "PWL $&mode $&neval $&npd"
    let i = 0
    while i < npd
      let pt = pd[i]*1e12
      let pv = pd[i + 1]
      let pti = floor(pt)
      let ptf = pt - pti
      echo "PWLPOINT $&pti $&ptf $&pv"
      let i = i + 2
    end
    * A dry run stands in 100 ps and the captured rail for the transient's delay and final level, and
    * its analytic model may replace either.
    let delay = 1e-10
    let fin = peak
    if mode <> mode_reference and dry = dry_condition
      let fin = base
      if @ANALYTIC@
        let fin = peak
      end
    end
    if mode <> mode_reference and dry = dry_delay
      let delay = @ANALYTIC_DELAY@
      if delay <= 0 or not (@ANALYTIC_LEVEL@)
        let fin = base
      end
    end
  end

  * judge the evaluation
  let gap = abs(fin - peak)
  let pass = 0
  if delay > 0 and gap <= final*vdd
    if mode = mode_reference or delay <= limit
      let pass = 1
    end
  end
  let neval = neval + 1
  let late = 0
  if mode <> mode_reference and delay > limit and gap <= final*vdd
    let late = 1
  end

  * print the evaluation
  * echo keeps six significant digits, so every time goes out in ps as integer and fraction parts
  let sps = s*1e12
  let hps = h*1e12
  let dps = delay*1e12
  let si = floor(sps)
  let sf = sps - si
  let hi_ = floor(hps)
  let hf = hps - hi_
  let di = floor(dps)
  let df = dps - di
  echo "EVAL $&k $&steps $&mode $&si $&sf $&hi_ $&hf $&di $&df $&fin $&pass $&split"

  * reference delay
  if mode = mode_reference
    if pass < 1
      echo "AMTAIL_ERROR reference evaluation did not capture"
      quit 1
    end
    let dref = delay
    let limit = (1 + push)*dref
    if cref > 0
      let ratio = dref/cref
    end
    echo "REF $&di $&df"
    let mode = mode_outer_end
    let k = -1
    let next = next_first_task
  else
    let next = next_judge
  end

  * anchor must fail
  if mode = mode_anchor
    if pass > 0
      echo "AMTAIL_ERROR anchor passes"
      quit 1
    end
    let anchor_done = 1
    let anchor_delay = delay
    let anchor_late = late
    let mode = mode_outer_end
    let u = 0
    let next = next_again
  end

  * single evaluations are judged by the caller
  if mode = mode_outer_end and next = next_judge and k >= 0
    if t_kind[k] = kind_single
      let next = next_task
    end
  end

  * report an outer end that fails without widening
  if mode = mode_outer_end and next = next_judge and k >= 0
    if pass < 1 and t_widen[k] < 1
      echo "MISS $&k outer"
      let next = next_task
    end
  end

  * outer end must pass, widening outwards
  if mode = mode_outer_end and next = next_judge and k >= 0
    if pass > 0
      let dhi = delay
      let hok = 1
      if known > 0
        let mode = mode_split
        * an inner end at the anchor was simulated once, before the first ray
        if t_kind[k] = kind_from_anchor and lo = 0 and dlo < 0
          let dlo = anchor_delay
          let lok = anchor_late
        end
      else
        let mode = mode_inner_end
      end
    else
      if expand >= maxexp
        echo "AMTAIL_ERROR outer end of task $&k fails after $&expand widenings"
        quit 1
      end
      let lo = hi
      let dlo = delay
      let lok = late
      let known = 1
      let hi = hi + 2*width
      let width = 2*width
      let expand = expand + 1
    end
    let next = next_again
  end

  * report an inner end that passes without widening
  if mode = mode_inner_end and next = next_judge
    if pass > 0 and t_widen[k] < 1
      echo "MISS $&k inner"
      let next = next_task
    end
  end

  * inner end must fail, widening inwards
  if mode = mode_inner_end and next = next_judge
    if pass < 1
      let dlo = delay
      let lok = late
      let mode = mode_split
    else
      if expand >= maxexp
        echo "AMTAIL_ERROR inner end of task $&k passes after $&expand widenings"
        quit 1
      end
      let hi = lo
      let dhi = delay
      let hok = 1
      let lo = lo - 2*width
      let width = 2*width
      if t_kind[k] = kind_from_anchor and lo <= 0
        let lo = 0
        let dlo = anchor_delay
        let lok = anchor_late
        let known = 1
        let mode = mode_split
      end
      let expand = expand + 1
    end
    let next = next_again
  end

  * bisection
  if mode = mode_split and next = next_judge
    if pass > 0
      let hi = u
      let dhi = delay
      let hok = 1
      let whi = 1
      if lastside = 1
        let wlo = wlo/2
      end
      let lastside = 1
    else
      let lo = u
      let dlo = delay
      let lok = late
      let wlo = 1
      if lastside = -1
        let whi = whi/2
      end
      let lastside = -1
    end
    let steps = steps + 1
  end

  * convergence of the current task
  if mode = mode_split and k >= 0
    let ws = (hi - lo)*abs(ds)
    let wh = (hi - lo)*abs(dh)
    let done = 0
    if ws <= tol and wh <= tol
      let done = 1
    end
    if steps >= maxstep
      let done = 1
    end
    if done > 0
      let sl = (s0 + lo*ds)*1e12
      let hl = (h0 + lo*dh)*1e12
      let su = (s0 + hi*ds)*1e12
      let hu = (h0 + hi*dh)*1e12
      let sli = floor(sl)
      let slf = sl - sli
      let hli = floor(hl)
      let hlf = hl - hli
      let sui = floor(su)
      let suf = su - sui
      let hui = floor(hu)
      let huf = hu - hui
      echo "POINT $&k $&steps $&sli $&slf $&hli $&hlf $&sui $&suf $&hui $&huf"
      let t_u[k] = hi
      if t_axis[k] = axis_setup
        let s_ind = s0 + hi*ds
      end
      if t_axis[k] = axis_hold
        let h_ind = h0 + hi*dh
      end
      let next = next_task
    end
  end

  * start the next task
  if next = next_first_task or next = next_task
    let k = k + 1
    if k >= ntask
      let running = 0
    else
      let steps = 0
      let expand = 0
      let lo = t_lo[k]
      let hi = t_hi[k]
      let half = (hi - lo)/2
      let centre = (lo + hi)/2
      if t_scale[k] > 0 and cref > 0
        let centre = ratio*centre
      end
      if t_base[k] >= 0
        let b = t_base[k]
        let centre = centre + t_u[b]
      end
      let lo = centre - half
      let hi = centre + half
      let width = hi - lo
      let known = t_known[k]
      let ds = t_ds[k]
      let dh = t_dh[k]
      let s0 = t_s0[k]
      let h0 = t_h0[k]
      let dlo = -1
      let dhi = -1
      let lok = 0
      let hok = 0
      let wlo = 1
      let whi = 1
      let lastside = 0
      if t_kind[k] = kind_from_anchor and lo <= 0
        let lo = 0
        let known = 1
      end
      let mode = mode_outer_end
      let tli = floor(lo*1e12)
      let tlf = lo*1e12 - tli
      let thi = floor(hi*1e12)
      let thf = hi*1e12 - thi
      echo "TASK $&k $&tli $&tlf $&thi $&thf"
      if t_kind[k] = kind_from_anchor
        if anchor_done < 1
          let anchor_s = s_ind - offset
          let anchor_h = h_ind - offset
          let ai = floor(anchor_s*1e12)
          let af = anchor_s*1e12 - ai
          let bi = floor(anchor_h*1e12)
          let bf = anchor_h*1e12 - bi
          echo "ANCHOR $&ai $&af $&bi $&bf"
          let mode = mode_anchor
        end
        let s0 = anchor_s
        let h0 = anchor_h
      end
    end
  end
end

if running > 0
  echo "AMTAIL_ERROR search stopped at its limit of $&maxeval evaluations"
  quit 1
end

echo "DONE $&neval"
echo "AMTAIL_END"
quit 0
.endc
.end

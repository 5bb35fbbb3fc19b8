* Amtail delay arcs: @CELL@ @CORNER@ @NAME@
.lib @MODELS@ mos_@PROCESS@
.include @NETLIST@
.temp @TEMP@
.options num_threads=1

VDD vdd 0 @VDD@
VSS vss 0 0
VCLK clk 0 pwl(0 0 1 0)
@DATA@
@HELD@
XDUT @PORTS@ @CELL@
@LOADS@

.control
set noinit

* deck settings
* The supply level is not called vdd, because after a transient that name
* reads the node voltage of the tran plot instead.
let supply = @VDD@
let flop = @FLOP@
let fr = @RISE_FRACTION@
let ff = @FALL_FRACTION@
let td = @DATA_RAMP@
let margin = @MARGIN@
let chigh = @CLOCK_HIGH@
let clow = @CLOCK_LOW@
let lead = @LEAD@
let tstep = @STEP@
let maxext = @EXTENSIONS@
let near = @NEAR@
let nearstart = @NEAR_START@

* output thresholds in volts
let o50r = @OUTPUT_RISE@
let o50f = @OUTPUT_FALL@
let olr = @LOWER_RISE@
let olf = @LOWER_FALL@
let our = @UPPER_RISE@
let ouf = @UPPER_FALL@

* tasks, each padded with a dummy entry
let ntask = @NTASK@
compose t_ramp values @T_RAMP@
compose t_load values @T_LOAD@
compose t_value values @T_VALUE@
compose t_window values @T_WINDOW@

let k = 0
let ntran = 0
while k < ntask
  let tc = t_ramp[k]
  let cl = t_load[k]
  let value = t_value[k]
  let window = t_window[k]
  let base = supply*(1 - value)
  let peak = supply*value

  * set the loads
@ALTER_LOADS@

  * simulate, widening the window until every output settles
  let tries = 0
  let done = 0
  * the count sits in the condition, so an unreadable limit ends the loop
  while done < 1 and tries <= maxext
    * build the input waveforms, letting the preparatory edge settle for one window
    if flop > 0
      let relax = tc
      if td > relax
        let relax = td
      end
      let relax = relax + margin
      let tp0 = lead
      let tp50 = tp0 + fr*tc
      let tf0 = tp0 + tc + chigh
      let tlow = tf0 + tc
      let a1 = tp50 + relax
      if tlow > a1
        let a1 = tlow
      end
      let tm50 = a1 + td + relax
      if tlow + clow + fr*tc > tm50
        let tm50 = tlow + clow + fr*tc
      end
      if tp50 + window > tm50
        let tm50 = tp50 + window
      end
      let tm0 = tm50 - fr*tc
      let pc = vector(14)
      let pc[0] = 0
      let pc[1] = 0
      let pc[2] = tp0
      let pc[3] = 0
      let pc[4] = tp0 + tc
      let pc[5] = supply
      let pc[6] = tf0
      let pc[7] = supply
      let pc[8] = tf0 + tc
      let pc[9] = 0
      let pc[10] = tm0
      let pc[11] = 0
      let pc[12] = tm0 + tc
      let pc[13] = supply
      let pd = vector(6)
      let pd[0] = 0
      let pd[1] = base
      let pd[2] = a1
      let pd[3] = base
      let pd[4] = a1 + td
      let pd[5] = peak
      alter @vclk[pwl] = pc
      alter @vdata[pwl] = pd
    else
      let tm0 = lead
      let tm50 = tm0 + (value*fr + (1 - value)*ff)*tc
      let pc = vector(6)
      let pc[0] = 0
      let pc[1] = base
      let pc[2] = tm0
      let pc[3] = base
      let pc[4] = tm0 + tc
      let pc[5] = peak
      alter @vclk[pwl] = pc
    end

    * end the transient off the step grid, because ngspice can stop with
    * "timestep too small" when the stop time falls on a multiple of half a step
    let tend = (ceil((tm0 + tc + window)/tstep) + 0.37)*tstep
    tran $&tstep $&tend
    let last = length(time) - 1
    let tsim = time[last]
    if tsim < tend - tstep/2
      echo "AMTAIL_ERROR task $&k transient stopped at $&tsim of $&tend"
      quit 1
    end
    let reached = 1
@CHECK_OUTPUTS@
    if reached > 0
@MEASURE_OUTPUTS@
    end
    set r_reached = "$&reached"
    setplot const
    destroy all
    let ntran = ntran + 1
    let reached = $r_reached
    if reached > 0
      let done = 1
    else
      let tries = tries + 1
      let window = 2*window
    end
  end
  if done < 1
    echo "AMTAIL_ERROR task $&k output never settled after $&tries windows"
    quit 1
  end
  let k = k + 1
end

echo "DONE $&ntran"
echo "AMTAIL_END"
quit 0
.endc
.end

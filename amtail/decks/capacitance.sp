* Amtail pin capacitance: @CELL@ @CORNER@
.lib @MODELS@ mos_@PROCESS@
.include @NETLIST@
.temp @TEMP@
.options num_threads=1

VDD vdd 0 @VDD@
VSS vss 0 0
@SOURCES@
XDUT @PORTS@ @CELL@
@LOADS@

.control
set noinit

* deck settings
* The supply level is not called vdd, because after a transient that name
* reads the node voltage of the tran plot instead.
let supply = @VDD@
let tc = @RAMP@
let settle = @SETTLE@
let lead = @LEAD@
let tstep = @STEP@
* fraction of each ramp that has passed when the pin crosses its delay threshold
let frise = @FRACTION_RISE@
let ffall = @FRACTION_FALL@

* tasks, each padded with a dummy entry
let ntask = @NTASK@
compose t_pin values @T_PIN@
@LEVELS@

* edges of the driven pin, a preparatory pulse and then the measured rise and fall, each after the pin and
* the cell have come to rest
let t1 = lead
let t2 = t1 + tc + settle
let t3 = t2 + tc + settle
let t4 = t3 + tc + settle

* end the transient off the step grid, because ngspice can stop with
* "timestep too small" when the stop time falls on a multiple of half a step
let tend = (ceil((t4 + tc + settle)/tstep) + 0.37)*tstep
let rise_end = t3 + frise*tc
let fall_end = t4 + ffall*tc
let pw = vector(18)
let pw[0] = 0
let pw[1] = 0
let pw[2] = t1
let pw[3] = 0
let pw[4] = t1 + tc
let pw[5] = supply
let pw[6] = t2
let pw[7] = supply
let pw[8] = t2 + tc
let pw[9] = 0
let pw[10] = t3
let pw[11] = 0
let pw[12] = t3 + tc
let pw[13] = supply
let pw[14] = t4
let pw[15] = supply
let pw[16] = t4 + tc
let pw[17] = 0

let k = 0
let ntran = 0
while k < ntask
  let driven = t_pin[k]

  * drive one pin and hold the others
@ALTER_SOURCES@

  * simulate
  tran $&tstep $&tend
  let last = length(time) - 1
  let tsim = time[last]
  if tsim < tend - tstep/2
    echo "AMTAIL_ERROR task $&k transient stopped at $&tsim of $&tend"
    quit 1
  end

  * integrate the charge of each measured edge from its start until the pin crosses its delay threshold,
  * which is all the charge that the pin draws from its driver before the driver's delay ends
@INTEGRATE@
  let crise = -qrise/(frise*supply)*1e15
  let cfall = qfall/(ffall*supply)*1e15
  let ri = floor(crise)
  let rf = crise - ri
  let fi = floor(cfall)
  let ff = cfall - fi
  echo "CAP $&k $&driven $&ri $&rf $&fi $&ff"

  setplot const
  destroy all
  let ntran = ntran + 1
  let k = k + 1
end

echo "DONE $&ntran"
echo "AMTAIL_END"
quit 0
.endc
.end

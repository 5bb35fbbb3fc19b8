* Amtail pin capacitance chains: @CELL@ @CORNER@
.lib @MODELS@ mos_@PROCESS@
.include @NETLIST@
.temp @TEMP@
.options num_threads=1

* supplies, the ramp into every chain and the levels of the pins that no chain drives
VDD vdd 0 @VDD@
VSS vss 0 0
@SOURCES@

* one chain of the driver for each input pin, into a copy of the cell of its own
@INSTANCES@
@LOADS@

.control
set noinit

* end the transient off the step grid, because ngspice can stop with
* "timestep too small" when the stop time falls on a multiple of half a step
tran @STEP@ @STOP@ 0 @STEP@
let last = length(time) - 1
let tsim = time[last]
if tsim < @STOP@ - @STEP@/2
  echo "AMTAIL_ERROR transient stopped at $&tsim of @STOP@"
  quit 1
end

* time from the ramp's crossing to the crossing of each chain's end, for a rising and a falling pin
@MEASURES@

echo "DONE 1"
echo "AMTAIL_END"
quit 0
.endc
.end

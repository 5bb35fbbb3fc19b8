Amtail capture testbench

* load the corner and the cell
.lib @MODEL_LIBRARY@ mos_@PROCESS@
.include @NETLIST@
.temp @TEMP@
.options num_threads=1

* supply, cell and loads
vsupply vdd 0 dc @VDD@
xcell @PORTS@ @CELL@
@LOADS@

* drive clock and data
vclock @CLOCK_NODE@ 0 pwl(@CLOCK_PWL@)
vdata @DATA_NODE@ 0 pwl(@DATA_PWL@)

* hold the other inputs
@HELD@

.control
* keep only the measured waveforms
save v(@CLOCK_NODE@) v(@DATA_NODE@) v(@OUTPUT_NODE@)

* The largest internal step is given just below the step, because a startup file that sets
* nostepsizelimit would otherwise let ngspice step up to a fiftieth of the run.
tran @STEP@ @STOP@ 0 @MAX_STEP@

* find the clock edge and the output around it
meas tran tclock when v(@CLOCK_NODE@)=@CLOCK_LEVEL@ rise=@CLOCK_RISE@
meas tran qbefore find v(@OUTPUT_NODE@) at=@CLOCK_START@
meas tran qclock find v(@OUTPUT_NODE@) at=@CLOCK_AT@
meas tran qpeak @PEAK@ v(@OUTPUT_NODE@) from=@CLOCK_AT@ to=@WINDOW_END@
meas tran qfinal find v(@OUTPUT_NODE@) at=@WINDOW_END@
meas tran dpeak @PEAK@ v(@DATA_NODE@) from=0 to=@WINDOW_END@
let shift = (tclock - @CLOCK_AT@) * 1e12

* A WHEN that finds no crossing prints an error line, which fails the run. Each crossing is
* therefore measured only after its peak shows that it exists.
let crossed = 0
let latency = 0
if @SIGN@ * (qpeak - @OUTPUT_LEVEL@) > 0
  if @SIGN@ * (qclock - @OUTPUT_LEVEL@) < 0
    meas tran tout when v(@OUTPUT_NODE@)=@OUTPUT_LEVEL@ @TOWARD@=1 td=@CLOCK_AT@
    let crossed = 1
    let latency = (tout - tclock) * 1e12
  end
end

* measure the skews of a pulse that reaches both thresholds
let reached = 0
let lead = 0
let trail = 0
if @SIGN@ * (dpeak - @DATA_REACH@) > 0
  meas tran tfirst when v(@DATA_NODE@)=@FIRST_LEVEL@ @TOWARD@=1
  meas tran tsecond when v(@DATA_NODE@)=@SECOND_LEVEL@ @AWAY@=1
  let reached = 1
  let lead = (tclock - tfirst) * 1e12
  let trail = (tsecond - tclock) * 1e12
end

echo "CAPTURE $&crossed $&reached $&latency $&qbefore $&qfinal $&lead $&trail $&shift"
echo AMTAIL_END
quit
.endc

.end

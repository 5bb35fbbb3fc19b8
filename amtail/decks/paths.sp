* Amtail timed paths: @TOP@ @CORNER@
.lib @MODELS@ mos_@PROCESS@
.include @NETLIST@
.temp @TEMP@
.options num_threads=1

* supplies and stimulus
VDD vdd 0 @VDD@
VSS vss 0 0
VCLK @CLOCK@ 0 pulse(0 @VDD@ @CLOCK_DELAY@ @RAMP@ @RAMP@ @CLOCK_WIDTH@ @PERIOD@)
VRST @RESET@ 0 pwl(0 0 @RESET_START@ 0 @RESET_END@ @VDD@)
VDATA @DATA@ 0 pwl(@DATA_PWL@)

* mapped netlist
@INSTANCES@

.control
set noinit
tran @STEP@ @STOP@ 0 @MAX_STEP@

* crossings of the clock and of every capturing D pin
@MEASURES@

echo "AMTAIL_END"
quit 0
.endc
.end

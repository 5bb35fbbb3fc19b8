* Amtail timed paths: @TOP@ @CORNER@
.lib @MODELS@ mos_@PROCESS@
.include @NETLIST@
.temp @TEMP@
.options num_threads=1

* supplies and stimulus
VDD vdd 0 @VDD@
VSS vss 0 0
@SOURCES@

* netlist
@INSTANCES@

.control
set noinit
tran @STEP@ @STOP@ 0 @MAX_STEP@

* crossings at the start and the end of every path
@MEASURES@

echo "AMTAIL_END"
quit 0
.endc
.end

* tide-mark transient of @CELL@, @RELATED@ switching with @SIDE@ at @CORNER@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.param ramp=@RAMP@ rampfall=@RAMP@ wait=@WAIT@ cload=@CLOAD@

* SUPPLIES AND SIDE INPUTS
VVDD vdd 0 @VDD@
VVSS vss 0 0
@SIDES@

* RELATED INPUT, ONE RISING AND ONE FALLING RAMP
VIN @INPUT@ 0 pwl(0 0 @START@ 0 '@START@+ramp' @VDD@ '@START@+ramp+wait' @VDD@ '@START@+ramp+wait+rampfall' 0)

XDUT @PORTS@ @CELL@
CLOAD @OUTPUT@ 0 'cload'

.control
set num_threads=1
@POINTS@
.endc
.end

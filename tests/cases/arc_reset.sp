* tide-mark transient of @CELL@, @RELATED@ switching with @SIDE@ at @CORNER@, alterparam and reset per point
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.option method=gear
.param from=0 to=@VDD@ ramp=@RAMP@ cload=@CLOAD@

* SUPPLIES AND SIDE INPUTS
VVDD vdd 0 @VDD@
VVSS vss 0 0
@SIDES@

* RELATED INPUT, ONE RAMP FROM ITS DC LEVEL
VIN @INPUT@ 0 pwl(0 'from' @START@ 'from' '@START@+ramp' 'to')

XDUT @PORTS@ @CELL@
CLOAD @OUTPUT@ 0 'cload'
@HOLD@

.control
set num_threads=1
@POINTS@
.endc
.end

* tide-mark transient of @CELL@, @RELATED@ switching with @SIDE@ at @CORNER@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.option method=gear

* SUPPLIES AND SIDE INPUTS
VVDD vdd 0 @VDD@
VVSS vss 0 0
@SIDES@

* RELATED INPUT, ONE RAMP FROM ITS DC LEVEL
* Every point alters the ramp and the load before its transient.
VIN @INPUT@ 0 pwl(0 0 @START@ 0 @END@ @VDD@)

XDUT @PORTS@ @CELL@
CLOAD @OUTPUT@ 0 @CLOAD@
@HOLD@

.control
set num_threads=1
@POINTS@
.endc
.end

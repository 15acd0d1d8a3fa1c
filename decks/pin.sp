* tide-mark charge into @PIN@ of @CELL@ released with @SIDE@ at @CORNER@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.option method=gear
.param from=0 to=@VDD@

* SUPPLIES AND INPUTS
VVDD vdd 0 @VDD@
VVSS vss 0 0
@SIDES@

* OUTPUT DRIVEN FROM OUTSIDE, ONE RAMP FROM ITS DC LEVEL
VPIN out 0 pwl(0 'from' @START@ 'from' @END@ 'to')

XDUT @PORTS@ @CELL@

.control
set num_threads=1
@EDGES@
.endc
.end

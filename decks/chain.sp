* tide-mark chain of @COUNT@ stages, @EDGE@ at its input, at @CORNER@
.lib cornerMOSlv.lib @SECTION@
@INCLUDES@
.temp @TEMP@
.option method=gear

* SUPPLIES
VVDD vdd 0 @VDD@
VVSS vss 0 0

* STAGES, SIDE INPUTS TIED TO THE RAILS
@STAGES@

* INPUT RAMP FROM ITS DC LEVEL, AND LOAD
VIN @INPUT@ 0 pwl(0 @FROM@ @START@ @FROM@ @END@ @TO@)
CLOAD @OUTPUT@ 0 @LOAD@

* Without a guess at the path's levels the operating point takes gmin
* stepping, and ngspice then reports the pause at the stop time as "Too many
* iterations without convergence".
.nodeset @NODESETS@

.control
set num_threads=1
@CONTROL@
.endc
.end

* tide-mark DC states of @CELL@ at @CORNER@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@

* SUPPLIES
VVDD vdd 0 @VDD@
VVSS vss 0 0
VMID mid 0 @HALF@

* INPUTS AND OUTPUT TIES
@SOURCES@

XDUT @PORTS@ @CELL@

.control
set num_threads=1
@STEPS@
.endc
.end

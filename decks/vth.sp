* tide-mark constant-current threshold of the shifted devices of @CELL@ at @CORNER@ @VARIANT@
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@

* RAILS AND DRIVING GATE
VHI hi 0 @VDD@
VGATE gate 0 0

* DEVICES AS WRITTEN, AND FRESH COPIES
@DEVICES@

.control
set num_threads=1
echo TM start gate sweep
dc VGATE 0 @VDD@ 0.001
echo TM stop
echo TM columns @COLUMNS@
let count = length(v(gate))
let k = 0
while k < count
let gate_k = v(gate)[k]
@LETS@
echo TM point $&gate_k @VALUES@
let k = k + 1
end
.endc
.end

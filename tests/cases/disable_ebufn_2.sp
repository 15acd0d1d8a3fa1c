* disable of sg13g2_ebufn_2, written apart from the table decks
.lib cornerMOSlv.lib mos_tt
.include @NETLIST@
.temp 25

* TE_B rises from 200 ps over 549 ps (329.4 ps from 20% to 80%) and crosses
* 0.6 V at 474.5 ps, then over 4.179 ns (2.5074 ns) crossing at 2.2895 ns.
* Z is held near VDD/2 through 100 ohm, so the driver current shows as the
* drop across the resistor.
VVDD vdd 0 1.2
VVSS vss 0 0
VA a 0 0
VTE te_b 0 pwl(0 0 200p 0 749p 1.2)
VMID mid 0 0.6
RSENSE z mid 100
XDUT z a te_b vdd vss sg13g2_ebufn_2

.control
set num_threads=1
tran 0.5p 3n 0 0.5p
meas tran before find v(z) at=150p
let level = 0.6 - 0.1 * (0.6 - before)
meas tran cut when v(z)=$&level cross=1
let delay = cut - 474.5p
echo TM disable A0 $&delay $&before
alter va dc=1.2
tran 0.5p 3n 0 0.5p
meas tran before find v(z) at=150p
let level = 0.6 - 0.1 * (0.6 - before)
meas tran cut when v(z)=$&level cross=1
let delay = cut - 474.5p
echo TM disable A1 $&delay $&before
alter @vte[pwl] = [ 0 0 200p 0 4.379n 1.2 ]
tran 0.5p 8n 0 2p
meas tran before find v(z) at=150p
let level = 0.6 - 0.1 * (0.6 - before)
meas tran cut when v(z)=$&level cross=1
let delay = cut - 2.2895n
echo TM slow A1 $&delay $&before
alter va dc=0
tran 0.5p 8n 0 2p
meas tran before find v(z) at=150p
let level = 0.6 - 0.1 * (0.6 - before)
meas tran cut when v(z)=$&level cross=1
let delay = cut - 2.2895n
echo TM slow A0 $&delay $&before
.endc
.end

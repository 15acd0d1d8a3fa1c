* enable of sg13g2_ebufn_2 after a driven history, written apart from the table decks
.lib cornerMOSlv.lib mos_tt
.include @NETLIST@
.temp 125

* A is high throughout. The driver starts enabled with Z high, TE_B rises at
* 1 ns and Z is then pulled to 0 V through 1 kohm until the enable edge. TE_B
* falls over 549 ps (329.4 ps from 20% to 80%), so it crosses 0.6 V 274.5 ps
* after its edge starts. The load is 2.68724 fF. The first run enables 2 ns
* after the disable edge, the second 40 ns after it.
VVDD vdd 0 1.2
VVSS vss 0 0
VA a 0 1.2
VTE te_b 0 pwl(0 0 1n 0 1.1n 1.2 3.1n 1.2 3.649n 0)
VPULL pull 0 pwl(0 0 1.2n 0 1.21n 1 3.09n 1 3.1n 0)
BPULL z 0 i=v(pull)*v(z)/1000
CLOAD z 0 2.68724f
XDUT z a te_b vdd vss sg13g2_ebufn_2

.control
set num_threads=1
tran 0.5p 6n 0 0.5p
meas tran cut when v(z)=0.6 rise=1 td=3.1n
let delay = cut - 3.3745n
echo TM enable short $&delay
alter @vte[pwl] = [ 0 0 1n 0 1.1n 1.2 41.1n 1.2 41.649n 0 ]
alter @vpull[pwl] = [ 0 0 1.2n 0 1.21n 1 41.09n 1 41.1n 0 ]
tran 0.5p 44n 0 2p
meas tran cut when v(z)=0.6 rise=1 td=41.1n
let delay = cut - 41.3745n
echo TM enable long $&delay
.endc
.end

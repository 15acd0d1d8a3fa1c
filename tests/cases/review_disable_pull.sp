* sg13g2_ebufn_2 driving low against the disable pull, second review case 3
.lib cornerMOSlv.lib mos_tt
.include @NETLIST@
.temp 25

VVDD vdd 0 1.2
VVSS vss 0 0
VA a 0 0
VTE te_b 0 0
XDUT z a te_b vdd vss sg13g2_ebufn_2
RPULL z vdd 10k

.control
set num_threads=1
op
echo TM pull10k $&v(z)
alter rpull 5k
op
echo TM pull5k $&v(z)
alter va dc=1.2
alter rpull 1e15
op
let rise_level = v(z)
echo TM driven_high $&v(z)
.endc
.end

* sg13g2_inv_1 from in to out, written apart from the chain decks
.lib cornerMOSlv.lib mos_tt
.include @NETLIST@
.temp 25

* A rises over 166.667 ps from 100 ps (100 ps from 20% to 80%), crossing
* 0.6 V at 183.333 ps, into 10 fF on Y. Then the same ramp falls.
VVDD vdd 0 1.2
VVSS vss 0 0
VA a 0 pwl(0 0 100p 0 266.667p 1.2)
XINV y a vdd vss sg13g2_inv_1
CY y 0 10f

.control
set num_threads=1
tran 0.25p 1.5n 0 0.25p
meas tran cross when v(y)=0.6 fall=1
meas tran near when v(y)=0.012 fall=1
let delay = cross - 183.333p
echo TM rise $&delay $&near
alter @va[pwl] = [ 0 1.2 100p 1.2 266.667p 0 ]
tran 0.25p 1.5n 0 0.25p
meas tran cross when v(y)=0.6 rise=1
meas tran near when v(y)=1.188 rise=1
let delay = cross - 183.333p
echo TM fall $&delay $&near
.endc
.end

* input capacitance of sg13g2_inv_1, written apart from the table decks
.lib cornerMOSlv.lib mos_tt
.include @NETLIST@
.temp 25

* A rises from 100 ps over 31 ps (18.6 ps from 20% to 80%), falls from 2.131 ns
VVDD vdd 0 1.2
VVSS vss 0 0
VA a 0 pwl(0 0 100p 0 131p 1.2 2.131n 1.2 2.162n 0)
XDUT y a vdd vss sg13g2_inv_1
CLOAD y 0 1f

.control
set num_threads=1
tran 0.2p 4.1n 0 0.2p
meas tran qrise integ i(va) from=0 to=2.131n
meas tran qfall integ i(va) from=2.131n to=4.1n
echo TM charge $&qrise $&qfall
.endc
.end

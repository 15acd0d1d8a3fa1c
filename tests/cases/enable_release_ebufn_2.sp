* enable of sg13g2_ebufn_2 after a release of varied length, written apart from the table decks
.lib cornerMOSlv.lib mos_tt
.include @NETLIST@
.temp 125

* A is high throughout. The DC point has TE_B high and Z floating near VDD.
* From 100 ps Z is held at 0 V through 1 kohm for a time T (0.5, 2, 10, 40
* and 200 ns), let go over 1 ps, and 99 ps later TE_B falls over 549 ps
* (329.4 ps from 20% to 80%). The load is 2.68724 fF.
VVDD vdd 0 1.2
VVSS vss 0 0
VA a 0 1.2
VTE te_b 0 pwl(0 1.2 701p 1.2 1.25n 0)
VHOLD hold 0 pwl(0 0 100p 0 101p 1 601p 1 602p 0)
BHOLD z 0 i=v(hold)*v(z)/1000
CLOAD z 0 2.68724f
XDUT z a te_b vdd vss sg13g2_ebufn_2

* A corner every 2 ps from 50 ps before the enable edge to the end keeps
* each step across the edge that short, while the largest step of the hold
* is T/1000. With steps of at most 1 ps throughout and no corners, T = 200 ns
* gave 56.189 ps against 56.183 ps here.
VTICK tick 0 pwl(0 0 2p 1 4p 0) r=0 td=651p
RTICK tick 0 1meg

.control
set num_threads=1
tran 1p 1.45n 0 1p
meas tran before find v(z) at=701p
meas tran after find v(z) at=1.449n
meas tran delay trig v(te_b) val=0.6 fall=1 targ v(z) val=0.6 rise=1 td=701p
echo TM release 0.5n $&delay $&before $&after
alter @vte[pwl] = [ 0 1.2 2.201n 1.2 2.75n 0 ]
alter @vhold[pwl] = [ 0 0 100p 0 101p 1 2.101n 1 2.102n 0 ]
alter @vtick[td] = 2.151n
tran 1p 2.95n 0 2p
meas tran before find v(z) at=2.201n
meas tran after find v(z) at=2.949n
meas tran delay trig v(te_b) val=0.6 fall=1 targ v(z) val=0.6 rise=1 td=2.201n
echo TM release 2n $&delay $&before $&after
alter @vte[pwl] = [ 0 1.2 10.201n 1.2 10.75n 0 ]
alter @vhold[pwl] = [ 0 0 100p 0 101p 1 10.101n 1 10.102n 0 ]
alter @vtick[td] = 10.151n
tran 1p 10.95n 0 10p
meas tran before find v(z) at=10.201n
meas tran after find v(z) at=10.949n
meas tran delay trig v(te_b) val=0.6 fall=1 targ v(z) val=0.6 rise=1 td=10.201n
echo TM release 10n $&delay $&before $&after
alter @vte[pwl] = [ 0 1.2 40.201n 1.2 40.75n 0 ]
alter @vhold[pwl] = [ 0 0 100p 0 101p 1 40.101n 1 40.102n 0 ]
alter @vtick[td] = 40.151n
tran 1p 40.95n 0 40p
meas tran before find v(z) at=40.201n
meas tran after find v(z) at=40.949n
meas tran delay trig v(te_b) val=0.6 fall=1 targ v(z) val=0.6 rise=1 td=40.201n
echo TM release 40n $&delay $&before $&after
alter @vte[pwl] = [ 0 1.2 200.201n 1.2 200.75n 0 ]
alter @vhold[pwl] = [ 0 0 100p 0 101p 1 200.101n 1 200.102n 0 ]
alter @vtick[td] = 200.151n
tran 1p 200.95n 0 200p
meas tran before find v(z) at=200.201n
meas tran after find v(z) at=200.949n
meas tran delay trig v(te_b) val=0.6 fall=1 targ v(z) val=0.6 rise=1 td=200.201n
echo TM release 200n $&delay $&before $&after
.endc
.end

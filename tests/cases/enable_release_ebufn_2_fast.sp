* enable of sg13g2_ebufn_2 at fast_1p32V_m40C after a release of varied length, written apart from the table decks
.lib cornerMOSlv.lib mos_ff
.include @NETLIST@
.temp -40

* A is high throughout. The DC point has TE_B high and Z floating near VDD.
* From 100 ps Z is held at 0 V through 1 kohm for a time T (0.5, 2, 10, 40,
* 200 and 1000 ns), let go over 1 ps, and 99 ps later TE_B falls over
* 1.5865 ns (951.9 ps from 20% to 80%). The load is 8.362 fF.
VVDD vdd 0 1.32
VVSS vss 0 0
VA a 0 1.32
VTE te_b 0 pwl(0 1.32 701p 1.32 2.2875n 0)
VHOLD hold 0 pwl(0 0 100p 0 101p 1 601p 1 602p 0)
BHOLD z 0 i=v(hold)*v(z)/1000
CLOAD z 0 8.362f
XDUT z a te_b vdd vss sg13g2_ebufn_2

* A corner every 2 ps from 50 ps before the enable edge to the end keeps
* each step across the edge that short, while the largest step of the hold
* is T/1000. With steps of at most 1 ps throughout and no corners, T = 1 us
* gave 18.152 ps against 18.147 ps here.
VTICK tick 0 pwl(0 0 2p 1 4p 0) r=0 td=651p
RTICK tick 0 1meg

.control
set num_threads=1
tran 1p 2.4875n 0 1p
meas tran before find v(z) at=701p
meas tran after find v(z) at=2.4865n
meas tran delay trig v(te_b) val=0.66 fall=1 targ v(z) val=0.66 rise=1 td=701p
echo TM release 0.5n $&delay $&before $&after
alter @vte[pwl] = [ 0 1.32 2.201n 1.32 3.7875n 0 ]
alter @vhold[pwl] = [ 0 0 100p 0 101p 1 2.101n 1 2.102n 0 ]
alter @vtick[td] = 2.151n
tran 1p 3.9875n 0 2p
meas tran before find v(z) at=2.201n
meas tran after find v(z) at=3.9865n
meas tran delay trig v(te_b) val=0.66 fall=1 targ v(z) val=0.66 rise=1 td=2.201n
echo TM release 2n $&delay $&before $&after
alter @vte[pwl] = [ 0 1.32 10.201n 1.32 11.7875n 0 ]
alter @vhold[pwl] = [ 0 0 100p 0 101p 1 10.101n 1 10.102n 0 ]
alter @vtick[td] = 10.151n
tran 1p 11.9875n 0 10p
meas tran before find v(z) at=10.201n
meas tran after find v(z) at=11.9865n
meas tran delay trig v(te_b) val=0.66 fall=1 targ v(z) val=0.66 rise=1 td=10.201n
echo TM release 10n $&delay $&before $&after
alter @vte[pwl] = [ 0 1.32 40.201n 1.32 41.7875n 0 ]
alter @vhold[pwl] = [ 0 0 100p 0 101p 1 40.101n 1 40.102n 0 ]
alter @vtick[td] = 40.151n
tran 1p 41.9875n 0 40p
meas tran before find v(z) at=40.201n
meas tran after find v(z) at=41.9865n
meas tran delay trig v(te_b) val=0.66 fall=1 targ v(z) val=0.66 rise=1 td=40.201n
echo TM release 40n $&delay $&before $&after
alter @vte[pwl] = [ 0 1.32 200.201n 1.32 201.7875n 0 ]
alter @vhold[pwl] = [ 0 0 100p 0 101p 1 200.101n 1 200.102n 0 ]
alter @vtick[td] = 200.151n
tran 1p 201.9875n 0 200p
meas tran before find v(z) at=200.201n
meas tran after find v(z) at=201.9865n
meas tran delay trig v(te_b) val=0.66 fall=1 targ v(z) val=0.66 rise=1 td=200.201n
echo TM release 200n $&delay $&before $&after
alter @vte[pwl] = [ 0 1.32 1000.201n 1.32 1001.7875n 0 ]
alter @vhold[pwl] = [ 0 0 100p 0 101p 1 1000.101n 1 1000.102n 0 ]
alter @vtick[td] = 1000.151n
tran 1p 1001.9875n 0 1n
meas tran before find v(z) at=1000.201n
meas tran after find v(z) at=1001.9865n
meas tran delay trig v(te_b) val=0.66 fall=1 targ v(z) val=0.66 rise=1 td=1000.201n
echo TM release 1u $&delay $&before $&after
.endc
.end

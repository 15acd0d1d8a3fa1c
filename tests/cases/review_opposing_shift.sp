* sg13g2_inv_1 rising output with only the NMOS shifted, second review case 2
.lib cornerMOSlv.lib mos_tt
.include @NETLIST@
.temp 25
.param shift=0

* The NMOS gate is driven through a source that takes |shift| off its overdrive.
.subckt inv_shifted y a vdd vss
XN0 y gn vss vss sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 y a vdd vdd sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
VSHIFT a gn 'shift'
.ends

VVDD vdd 0 1.2
VVSS vss 0 0
VA a 0 pwl(0 1.2 100p 1.2 2.1n 0)
XDUT y a vdd vss inv_shifted
CLOAD y 0 1f

.control
set num_threads=1
tran 1p 6n 0 1p
meas tran fresh trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
set fresh_delay = "$&fresh"
alterparam shift=5m
reset
tran 1p 6n 0 1p
meas tran aged trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
echo TM opposing $fresh_delay $&aged
.endc
.end

* aged leakage of sg13g2_inv_1 with A low, devices and gate sources written apart
.lib cornerMOSlv.lib mos_tt
.temp 125

* P0 sits 39 mV above A and N0 13 mV below it, so both lose overdrive
VVDD vdd 0 1.2
VA a 0 0
XP0 y gp vdd vdd sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
VP gp a dc 0.039
XN0 y gn 0 0 sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
VN gn a dc -0.013

.control
set num_threads=1
op
let supply = -i(vvdd)
echo TM supply $&supply
.endc
.end

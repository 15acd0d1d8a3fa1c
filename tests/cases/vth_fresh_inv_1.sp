* fresh constant-current thresholds of the sg13g2_inv_1 devices at |Vds| = 50 mV, written apart from decks/vth.sp
.lib cornerMOSlv.lib mos_tt
.temp 25

* Source and bulk at their rail, drain 50 mV from the source toward the other rail
VHI hi 0 1.2
VG g 0 0
XP0 dp g hi hi sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
VDP dp 0 1.15
XN0 dn g 0 0 sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
VDN dn 0 0.05

* 100 nA x w / l is 861.538 nA for P0 and 569.231 nA for N0. ngspice's own
* measure finds each crossing, and the thresholds are echoed in microvolts
* because echo prints six digits.
.control
set num_threads=1
echo TM start gate sweep
dc VG 0 1.2 0.001
echo TM stop
let ip = abs(i(vdp))
let in = abs(i(vdn))
meas dc gate_p when ip=861.538461538e-9
meas dc gate_n when in=569.230769231e-9
let pmos_uv = (1.2 - gate_p) * 1e6
let nmos_uv = gate_n * 1e6
echo TM fresh $&pmos_uv $&nmos_uv
.endc
.end

* aged B to Y rise of sg13g2_nand3b_1, written apart from the product's decks
.lib cornerMOSlv.lib mos_tt
.temp 125

* The cell as the kit's SPICE view draws it, with a DC source in series with
* every gate. A PMOS gate sits the shift above its driving net and an NMOS
* gate the shift below it. The shifts come from the test.
.subckt aged_nand3b Y A_N B C VDD VSS
XP0 net1 gP0 VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XP1 Y gP1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP2 Y gP2 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP3 Y gP3 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XN2 net2 gN2 net3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN3 net3 gN3 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN0 net1 gN0 VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN1 Y gN1 net2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
VP0 gP0 A_N dc @P0@
VP1 gP1 net1 dc @P1@
VP2 gP2 B dc @P2@
VP3 gP3 C dc @P3@
VN0 A_N gN0 dc @N0@
VN1 net1 gN1 dc @N1@
VN2 B gN2 dc @N2@
VN3 C gN3 dc @N3@
.ends

* B falls over 549 ps (329.4 ps from 20% to 80%) from 200 ps, crossing 0.6 V
* at 474.5 ps, with A_N low, C high and 23.4 fF on Y.
VVDD vdd 0 1.2
VVSS vss 0 0
VAN an 0 0
VC c 0 1.2
VB b 0 pwl(0 1.2 200p 1.2 749p 0)
XDUT y an b c vdd vss aged_nand3b
CY y 0 23.4f

.control
set num_threads=1
tran 0.5p 3n 0 0.5p
meas tran cross when v(y)=0.6 rise=1
let delay = cross - 474.5p
echo TM rise $&delay
.endc
.end

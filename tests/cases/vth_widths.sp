* devices of one total width split over fingers and multipliers, each shifted by 10 mV
.subckt vth_widths D VDD VSS G
XP1 D bti_P1 VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=1
VBTI_P1 bti_P1 G dc 0.01
XP2 D bti_P2 VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=1 ad=7.616e-13 as=7.616e-13 pd=5.12e-06 ps=5.12e-06 m=1
VBTI_P2 bti_P2 G dc 0.01
XP3 D bti_P3 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=2
VBTI_P3 bti_P3 G dc 0.01
XN1 D bti_N1 VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=1
VBTI_N1 bti_N1 G dc -0.01
XN2 D bti_N2 VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64e-06 ps=3.64e-06 m=1
VBTI_N2 bti_N2 G dc -0.01
XN3 D bti_N3 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=2
VBTI_N3 bti_N3 G dc -0.01
.ends

* Pull-down bridge: N2 joins the middles of the A-D and B-E branches

.SUBCKT switch_bridge Y A B C D E VDD VSS
*.PININFO A:I B:I C:I D:I E:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A a VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 a C b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 a D VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 b E VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* The same without the bridging device

.SUBCKT switch_bridge_cut Y A B C D E VDD VSS
*.PININFO A:I B:I C:I D:I E:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A a VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 a D VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 b E VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

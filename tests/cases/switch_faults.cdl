* Cross-coupled NOR latch

.SUBCKT switch_loop Q QN R S VDD VSS
*.PININFO R:I S:I Q:O QN:O VDD:B VSS:B
MP0 p0 R VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Q QN p0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Q R VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Q QN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 p1 S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 QN Q p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 QN S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 QN Q VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* Gate on a net that nothing drives

.SUBCKT switch_floating Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y nowhere VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* Input on a pass device

.SUBCKT switch_pass Y A S VDD VSS
*.PININFO A:I S:I Y:O VDD:B VSS:B
MN0 Y S A VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

* Output that no device reaches

.SUBCKT switch_undriven Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 n A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 n A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

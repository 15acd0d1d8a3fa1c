* Clocked inverter onto m (released while EN is low), then a second
* clocked stage with separate enables (C for the NMOS, D for the PMOS)

.SUBCKT switch_tristate Y A EN C D VDD VSS
*.PININFO A:I EN:I C:I D:I Y:O VDD:B VSS:B
MP0 enb EN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 enb EN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 p1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 m enb p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 m EN n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 p2 D VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y m p2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN4 Y m n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n2 C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

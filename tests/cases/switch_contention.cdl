* Two inverters driving Y, and an inverter after Y

.SUBCKT switch_contention W A B VDD VSS
*.PININFO A:I B:I W:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 W Y VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 W Y VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

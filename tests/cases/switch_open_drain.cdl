* Open-drain output after an inverter

.SUBCKT switch_open_drain Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 n A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 n A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y n VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

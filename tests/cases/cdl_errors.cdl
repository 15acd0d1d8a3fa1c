* Smaller faults, one subcircuit each

.SUBCKT cdl_bad_value Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00x l=130.00n ng=1
.ENDS

.SUBCKT cdl_node_after_param Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS sg13_lv_nmos m=1 VSS w=740.00n l=130.00n ng=1
.ENDS

.SUBCKT cdl_bad_pininfo Y A VDD VSS
*.PININFO A:I Y:Q VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

.SUBCKT cdl_port_without_pininfo Y A VDD VSS
*.PININFO A:I VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

.SUBCKT cdl_two_wells Y A VDD VDDA VSS
*.PININFO A:I Y:O VDD:B VDDA:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y A VDD VDDA sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

.SUBCKT cdl_diode A VDD VSS
*.PININFO A:I VDD:B VSS:B
DD1 VSS A dantenna m=1 w=780n l=780n a=608.4f p=3.12u
.ENDS

.SUBCKT cdl_twice Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

.SUBCKT cdl_unclosed Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1

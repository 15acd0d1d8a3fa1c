* Continuation lines and suffixes in either case

.SUBCKT cdl_units Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1
+ w=1.12U l=0.13u
+ ng=2
MP1 Y B VDD VDD sg13_lv_pmos w=1120N l=1.3e-7
* a comment between a device and its continuation
+ m=2
MN0 Y A net1 VSS sg13_lv_nmos m=1 w=0.00000074 l=130.00n ng=1
MN1 net1 B VSS VSS sg13_lv_nmos M=1 W=740.00n L=130.00n NG=1
.ENDS

* nand3_sym_1: Y = !(A & B & C), equal rise and fall, K_N/K_P = 3
.SUBCKT nand3_sym_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP0 Y C VDD VDD sg13_lv_pmos m=1 w=530.00n l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=530.00n l=130.00n ng=1
MP2 Y A VDD VDD sg13_lv_pmos m=1 w=530.00n l=130.00n ng=1
MN0 Y A net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 net1 B net2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 net2 C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

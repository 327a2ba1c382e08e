* nor3_sym_1: Y = !(A | B | C), equal rise and fall, K_N/K_P = 1/3
.SUBCKT nor3_sym_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP0 net1 C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 net2 B net1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y A net2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y C VSS VSS sg13_lv_nmos m=1 w=175.00n l=130.00n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=175.00n l=130.00n ng=1
MN2 Y A VSS VSS sg13_lv_nmos m=1 w=175.00n l=130.00n ng=1
.ENDS

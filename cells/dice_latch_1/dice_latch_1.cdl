* dice_latch_1: DICE latch, Q follows D while CLK is high and holds while CLK is low
.SUBCKT dice_latch_1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B

* clock chain 1
MP0 CLK_B1 CLK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN0 CLK_B1 CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 CLK_BB1 CLK_B1 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN1 CLK_BB1 CLK_B1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* clock chain 2
MP2 CLK_B2 CLK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN2 CLK_B2 CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP3 CLK_BB2 CLK_B2 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN3 CLK_BB2 CLK_B2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* buffer D
MP4 D_B D VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN4 D_B D VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP5 D_I D_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN5 D_I D_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1

* write X1
MN6 W1 CLK_BB1 D_B VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP6 W1 CLK_B1 D_B VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN7 X1 CLK_BB2 W1 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP7 X1 CLK_B2 W1 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* write X2
MN8 W2 CLK_BB1 D_I VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP8 W2 CLK_B1 D_I VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN9 X2 CLK_BB2 W2 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP9 X2 CLK_B2 W2 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* write X3
MN10 W3 CLK_BB1 D_B VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP10 W3 CLK_B1 D_B VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN11 X3 CLK_BB2 W3 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP11 X3 CLK_B2 W3 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* write X4
MN12 W4 CLK_BB1 D_I VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP12 W4 CLK_B1 D_I VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN13 X4 CLK_BB2 W4 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP13 X4 CLK_B2 W4 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* DICE ring
MP14 X1 X4 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN14 X1 X2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP15 X2 X1 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN15 X2 X3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP16 X3 X2 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN16 X3 X4 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP17 X4 X3 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN17 X4 X1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1

* drive Q
MP18 Q X1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN18 Q X1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1

.ENDS

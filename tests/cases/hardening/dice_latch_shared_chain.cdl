* dice_latch_shared_chain: DICE latch with chain 2 taken from CLK_B1, Q = D while CLK is high
.SUBCKT dice_latch_shared_chain D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B

* clock chain 1
MP0 CLK_B1 CLK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN0 CLK_B1 CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 CLK_BB1 CLK_B1 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN1 CLK_BB1 CLK_B1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* Chain 2 starts from CLK_B1, and the extra inverter to CLK2 restores its polarity.
MP2 CLK2 CLK_B1 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN2 CLK2 CLK_B1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP3 CLK_B2 CLK2 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN3 CLK_B2 CLK2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP4 CLK_BB2 CLK_B2 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN4 CLK_BB2 CLK_B2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* buffer D
MP5 D_B D VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN5 D_B D VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP6 D_I D_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN6 D_I D_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1

* write X1
MN7 W1 CLK_BB1 D_B VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP7 W1 CLK_B1 D_B VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN8 X1 CLK_BB2 W1 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP8 X1 CLK_B2 W1 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* write X2
MN9 W2 CLK_BB1 D_I VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP9 W2 CLK_B1 D_I VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN10 X2 CLK_BB2 W2 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP10 X2 CLK_B2 W2 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* write X3
MN11 W3 CLK_BB1 D_B VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP11 W3 CLK_B1 D_B VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN12 X3 CLK_BB2 W3 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP12 X3 CLK_B2 W3 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* write X4
MN13 W4 CLK_BB1 D_I VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP13 W4 CLK_B1 D_I VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN14 X4 CLK_BB2 W4 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP14 X4 CLK_B2 W4 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* DICE ring
MP15 X1 X4 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN15 X1 X2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP16 X2 X1 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN16 X2 X3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP17 X3 X2 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN17 X3 X4 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP18 X4 X3 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN18 X4 X1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1

* drive Q
MP19 Q X1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN19 Q X1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1

.ENDS

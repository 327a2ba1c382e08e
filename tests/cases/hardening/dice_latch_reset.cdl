* dice_latch_reset: DICE latch with active-low reset, Q = D while CLK is high, Q = 0 in reset
.SUBCKT dice_latch_reset D CLK RESET_B Q VDD VSS
*.PININFO D:I CLK:I RESET_B:I Q:O VDD:B VSS:B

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

* reset chain 1
MP4 RST1 RESET_B VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN4 RST1 RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP5 RSTB1 RST1 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN5 RSTB1 RST1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* reset chain 2
MP6 RST2 RESET_B VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN6 RST2 RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP7 RSTB2 RST2 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN7 RSTB2 RST2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* buffer D
MP8 D_B D VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN8 D_B D VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP9 D_I D_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN9 D_I D_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1

* write X1
MN10 W1 CLK_BB1 D_B VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP10 W1 CLK_B1 D_B VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN11 X1 CLK_BB2 W1 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP11 X1 CLK_B2 W1 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* write X2
MN12 W2 CLK_BB1 D_I VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP12 W2 CLK_B1 D_I VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN13 X2 CLK_BB2 W2 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP13 X2 CLK_B2 W2 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* write X3
MN14 W3 CLK_BB1 D_B VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP14 W3 CLK_B1 D_B VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN15 X3 CLK_BB2 W3 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP15 X3 CLK_B2 W3 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* write X4
MN16 W4 CLK_BB1 D_I VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP16 W4 CLK_B1 D_I VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN17 X4 CLK_BB2 W4 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP17 X4 CLK_B2 W4 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* Reset pulls X1 and X3 high, so that Q is low in reset. The reset devices are
* at the widest allowed because they must also win against an open write path.
MP18 R1 RSTB1 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP19 X1 RSTB2 R1 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN18 R2 RST1 VSS VSS sg13_lv_nmos m=1 w=1.000u l=130.00n ng=1
MN19 X2 RST2 R2 VSS sg13_lv_nmos m=1 w=1.000u l=130.00n ng=1
MP20 R3 RSTB1 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP21 X3 RSTB2 R3 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN20 R4 RST1 VSS VSS sg13_lv_nmos m=1 w=1.000u l=130.00n ng=1
MN21 X4 RST2 R4 VSS sg13_lv_nmos m=1 w=1.000u l=130.00n ng=1

* DICE ring
MP22 X1 X4 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN22 X1 X2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP23 X2 X1 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN23 X2 X3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP24 X3 X2 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN24 X3 X4 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP25 X4 X3 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN25 X4 X1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1

* drive Q
MP26 Q X1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN26 Q X1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1

.ENDS

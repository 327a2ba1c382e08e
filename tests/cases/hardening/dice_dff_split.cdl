* dice_dff_split: DICE flip-flop with split clocked-inverter transfer, Q = D at the rising CLK edge
.SUBCKT dice_dff_split D CLK Q VDD VSS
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
MP4 D_B D VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN4 D_B D VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP5 D_I D_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN5 D_I D_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1

* write M1
MN6 W1 CLK_B1 D_B VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP6 W1 CLK_BB1 D_B VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN7 M1 CLK_B2 W1 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP7 M1 CLK_BB2 W1 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* write M2
MN8 W2 CLK_B1 D_I VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP8 W2 CLK_BB1 D_I VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN9 M2 CLK_B2 W2 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP9 M2 CLK_BB2 W2 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* write M3
MN10 W3 CLK_B1 D_B VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP10 W3 CLK_BB1 D_B VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN11 M3 CLK_B2 W3 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP11 M3 CLK_BB2 W3 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* write M4
MN12 W4 CLK_B1 D_I VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP12 W4 CLK_BB1 D_I VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN13 M4 CLK_B2 W4 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP13 M4 CLK_BB2 W4 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* master ring
MP14 M1 M4 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN14 M1 M2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP15 M2 M1 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN15 M2 M3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP16 M3 M2 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN16 M3 M4 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP17 M4 M3 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN17 M4 M1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1

* transfer M1 to S1
MP18 U1_PU M1 VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MP19 U1 CLK_B1 U1_PU VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MN18 U1 CLK_BB1 U1_PD VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN19 U1_PD M1 VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN20 S1 CLK_BB2 U1 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP20 S1 CLK_B2 U1 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1

* transfer M2 to S2
MP21 U2_PU M2 VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MP22 U2 CLK_B1 U2_PU VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MN21 U2 CLK_BB1 U2_PD VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN22 U2_PD M2 VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN23 S2 CLK_BB2 U2 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP23 S2 CLK_B2 U2 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1

* transfer M3 to S3
MP24 U3_PU M3 VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MP25 U3 CLK_B1 U3_PU VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MN24 U3 CLK_BB1 U3_PD VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN25 U3_PD M3 VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN26 S3 CLK_BB2 U3 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP26 S3 CLK_B2 U3 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1

* transfer M4 to S4
MP27 U4_PU M4 VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MP28 U4 CLK_B1 U4_PU VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MN27 U4 CLK_BB1 U4_PD VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN28 U4_PD M4 VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN29 S4 CLK_BB2 U4 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP29 S4 CLK_B2 U4 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1

* slave ring
MP30 S1 S4 VDD VDD sg13_lv_pmos m=1 w=200.00n l=130.00n ng=1
MN30 S1 S2 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP31 S2 S1 VDD VDD sg13_lv_pmos m=1 w=200.00n l=130.00n ng=1
MN31 S2 S3 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP32 S3 S2 VDD VDD sg13_lv_pmos m=1 w=200.00n l=130.00n ng=1
MN32 S3 S4 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP33 S4 S3 VDD VDD sg13_lv_pmos m=1 w=200.00n l=130.00n ng=1
MN33 S4 S1 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1

* The slave holds the complement of the master, so Q is taken from S2.
MP34 Q S2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN34 Q S2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1

.ENDS
